iso closing after sae
=====================

iso must close the amplifier inputs before sae fires them, or the regenerating latch pulls on the
bitlines through the isolation pMOS. With the isolation devices at 2.6 um, iso carries about 140 fF,
and in the schematic column read at tt (benches/sense_column.sp run by hand on the working tree before
revision cb272bf) iso crossed half the supply 78 ps after the detector against 76 ps for sae. Cutting
iso's driver from 36 to 24 um for power, with a 6 um pull-down on iso_n, left iso 2 ps behind sae at
tt and at fs_hot.

Fix
---

iso_n's pull-down from the detector is 8 um in two fingers, so iso crosses half the supply 6 ps ahead
of sae at fs_hot in the same column read.
