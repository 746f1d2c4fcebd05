Fourth input on the final gates
===============================

close_n reaches each row through its final gate, which became a four-input NAND with close_n at the
foot of the stack. With the stack kept at the three-input gate's 1.5 um, the critical path at ss_cold
took 2.855 ns at -40 C and 2.845 ns at 85 C (``signoff sim signoff/poisebank.toml critical_path
--corner ss_cold``), over the 2.8 ns of read_access_budget. Its stage split put the loss in wlen to
WL, 0.675 ns against 0.56 ns before. In the column read at ss_cold (benches/sense_column.sp run by
hand), sel_n took 334 ps to fall after wlen, since a fourth device in series adds a third to the
stack's resistance and the close pMOS adds its drain to sel_n.

Fix
---

Every device of the stack is 2 um, so the four in series pull as hard as three of 1.5 um, and wlen's
own pMOS is 1.2 um, since it only closes the row at the end of a write. wlen to WL fell to 0.54 ns in
the column read, and the critical path at ss_cold read in 2.715 ns at -40 C with 0.542 ns from wlen to
WL (``signoff sim ... critical_path`` at the five corners on the working tree). The predecoder lines
carry the wider gates, and skew_address_margin stays at 108 ps or more at ff_hot.
