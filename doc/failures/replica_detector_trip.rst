Replica detector tripped near half the supply
=============================================

The first replica path had six replica cells on rbl and a detector inverter with a 2 um pMOS and a
0.3 um nMOS, meant to trip high so that sae would follow rbl's first few hundred millivolts. In the
column read at tt (benches/sense_column.sp run by hand on the kit's tt models) WL to sae took 327 ps,
and the amplifier inputs held 163 mV when iso closed, about 25 offset sigmas against a ceiling of 20.

Cause
-----

The detector's pMOS only conducts once rbl is a threshold below VDDA, and while rbl fell its
gate-drain capacitance pulled det 40 mV below ground. det therefore started to rise with rbl near
0.5 V, and its 15 fF of gate load (the sae and iso gates) took another 150 ps. The detector waited
for most of rbl's swing, so the driver chain, not the replica cells, set the delay.

Fix
---

Twelve replica cells, so that rbl passes the detector's trip point about 60 ps after the wordline at
tt, a long nMOS in the detector, and gates after it that load det with under 10 um of gate. The
amplifier inputs now hold 79 to 94 mV when iso closes at all five corners in the same column read
(solid zeros beside a column reading the same), against 163 mV.
