Fourth input on the final gates
===============================

close_n reaches each row through its final gate, which became a four-input NAND with close_n at the
foot of the stack. With the stack kept at the three-input gate's 1.5 um, the critical path at ss_cold
took 2.855 ns at -40 C and 2.845 ns at 85 C (``signoff sim signoff/poisebank.toml critical_path
--corner ss_cold`` on the working tree before revision cb272bf, extracted array with the schematic
periphery), over the 2.8 ns of read_access_budget. Its stage split put the loss in wlen to
WL, 0.675 ns against 0.56 ns before. In the schematic column read at ss_cold (benches/sense_column.sp run by
hand), sel_n took 334 ps to fall after wlen, since a fourth device in series adds a third to the
stack's resistance and the close pMOS adds its drain to sel_n.

Fix
---

Every device of the stack is 2 um, so the four in series pull as hard as three of 1.5 um, and wlen's
own pMOS is 1.2 um, since it only closes the row at the end of a write. wlen to WL fell to 0.54 ns in
the column read, and the critical path at ss_cold read in 2.715 ns at -40 C with 0.542 ns from wlen to
WL (``signoff sim ... critical_path`` at the five corners on the circuit of revision cb272bf, extracted
array with the schematic periphery).

The predecoder lines carry the wider gates, but the skew bench at ff_hot still saw the address settle
158 ps after act with 1.5 um and with 2 um stacks. skew_address_margin fell from 108 to 98 ps at
ff_hot only once wlen's own pMOS in the final gates was halved, since the lighter wlen rises 11 ps
sooner after act (skew runs at ff_hot before and after that change, schematic).
