Wide single-finger drivers were slow
====================================

The sae driver was first drawn in the schematic as one finger of 24, then 40 and 64 um. Each step
made sae's 10 to 90% edge at ss_cold worse, 128 to 143 ps in the column read, against a row of at
most 100 ps, while its input had a 42 ps edge. These figures, and those below, are from the column read
and a one-driver deck run by hand on the kit's models, on the working tree before revision a05c4b2.

Cause
-----

In the kit's PSP models a single finger of tens of micrometres switches far more slowly than the
same width in fingers, although its DC saturation current is within 10% (1.86 mA for 16 um in one
finger against 1.99 mA in four, ss at -40 C). A 40 um pMOS charging 150 fF at ss_cold took 134 ps
in one finger and 48 ps in eight of 5 um, with junction areas alike.

Fix
---

Every device of the new blocks wider than 6 um is split into fingers of at most 6 um, and so are the
wordline driver's output and select devices, which brought the selected wordline 42 ps earlier at
ss_cold. wl_skew afterwards gave a pair skew of 11.3 ps at fs_hot (16.4 ps before) and 4.7 ps at
ss_cold. The column bench's load for the other columns on sae was raised from 112 to
196 fF for the larger latch and tail, and the sae driver to 48 um in eight fingers.
