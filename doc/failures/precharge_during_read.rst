Precharge started to turn on with the wordline open
===================================================

With the read-done latch first in place, the column read at tt (benches/sense_column.sp run by hand on
the kit's tt models, on the working tree before revision a05c4b2) showed pre_n falling from 1.2 to
1.0 V while the selected wordline was still fully up, 0.1 to 0.3 ns after done rose.

Cause
-----

pre_n falls when late_n is high and either act is low or done is high. late_n followed wlen through
five inverters, three of them long, so after wlen rose it stayed high for about 0.5 ns at tt. A read
sets done about 0.55 ns after wlen rises, so for a moment both terms held and pre_n's pull-down
conducted with the wordline open. The row precharge_wordline_overlap, which counts pre_n under 50%,
would not have caught the partial dip, nor its growth at a faster corner.

Fix
---

The last stage of the chain is a NOR with wlen itself, so late_n falls as soon as wlen rises and
rises only after wlen has fallen and passed the delay. In the same column read pre_n then stayed at
1.199 V while the wordline was above 10% of VDDA.
