Read cell counted as unresolved
===============================

The first whole sign-off run failed 51 sense samples at sf_cold, and a few at ss_cold, with "15 of 16
column cells hold a rail at sae, row 15 at 0.11 V".

Cause
-----

The sense post script counted the column's cells at the rise of sae, in the middle of the read. The
cell being read has its 0 node lifted by the bitline through the open access devices (the read
disturb that the read SNM bench measures), which at sf_cold reaches just over 10% of VDDA, the limit
of the count.

Fix
---

The cells are counted where the read starts (act rising), which is where the measurement window
opens, and the read cell must still hold its 0 at the end of the run.
