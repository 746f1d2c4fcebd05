Write isolation held into the next read
=======================================

The output latch is set by so and sob themselves, so iso must keep them off a written bitline. The
first design held iso closed on wr alone, from a write's clock edge to the next read's, and opened it
through three 1 um pMOS in series on iso_n.

Reads after a write
-------------------

``signoff sim signoff/poisebank.toml skew --corner ff_hot,tt`` on the working tree before revision
cb272bf (schematic) read a 0 from a cell that holds a 1
in the read after the write (skew_column_bits 17 of 18 at both corners), and the power bench at tt (extracted
array) read 4 of its 8 words wrong. In the skew run at ff_hot, wr fell at act's edge, but iso was still at
1.29 V when the wordline rose 0.5 ns later. The amplifier then fired on so and sob as the write had
left them, floating 4 mV apart, and the read took that offset for its data.

Widening the three pMOS to 3 um and iso's pull-down to 6 um opened iso within 0.1 ns, and every bit
read right. The same run then gave skew_late_write_bitline -124 mV at ff_hot, -96 mV at tt and -73 mV
at ss_cold against at least -5 mV. The 32 isolation pMOS, now 2.6 um wide, pull both bitlines down
through their gates when iso falls, and here it fell after precharge had turned off at act's rise,
so nothing restored the lines before the wordline opened.

Fix
---

In a write, iso is now held by wr and pre_d, a copy of pre_n whose fall is delayed by a long, weak
pMOS. iso closes about 0.2 ns after act rises, before wen, and opens once precharge has been on for
about the time it takes to restore a written bitline (0.26 to 0.59 ns to 90% of VDDA at ff_hot, tt
and ss_cold), so so and sob never see the written line low and the kick lands while precharge is on.
A read that follows a write finds iso already open. The same skew run then gave skew_late_write_bitline
+0.30 mV (ff_hot), +0.24 mV (tt) and +0.17 mV (ss_cold), and 18 of 18 bits at the three corners.
