Input share taken at iso's half swing
=====================================

The amplifier inputs are meant to carry at least 80% of the bitline split when iso closes. Taken at
iso's 50% rise, as the split itself is, the share barely moved with the isolation width. In the
schematic column read at tt (benches/sense_column.sp run by hand on the working tree before revision
cb272bf), widening the isolation pMOS from 0.4 to
1.2 um raised it from about 0.5 to 0.54, a faster iso edge to 0.70, and 2 um to 0.74 to 0.77.

Cause
-----

Just before iso moves, with 2 um isolation pMOS, so trails bl by 17 mV on a bitline falling 1.3 mV/ps,
a lag of about 14 ps, and the inputs carry 0.87 of the split. iso's rising edge then couples into both
sides of each isolation pMOS. The high bitline, still connected to sob, rises by 45 mV in the 30 ps
that iso takes to reach half the supply, while the cell holds the low bitline down, so the bitline
split at that moment has grown by the kick and the share falls to 0.74. The lag that the 80% bound is
about is the isolation's time constant, which a wider device does shorten.

Fix
---

The share is taken where iso first rises through 10% of VDDA, both splits at the same moment, in the
column read of the sense bench (``sense.input_share``) and on the critical path
(``critical_path.input_share``). The split that the sense margin uses is still taken at iso's 50%
rise. With 2.6 um isolation devices and iso's driver at 24 um the share is 0.84 (fs_hot) to 0.88
(ss_cold) in the column read.
