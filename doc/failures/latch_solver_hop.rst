Output latch flipped by a long time step
========================================

critical_path at tt and -40 C failed its held check: half of the Q bits rose during the write of row
15, about 3 ns into the high phase, while sae stayed low. It failed the same way on the schematic
array and on the extracted one.

Cause
-----

Nothing in the circuit drove the latch. Its set and reset inputs stayed within 15 mV of VDDA, and
with the same netlist and a maximum step of 0.25 ns the latch held to 0.5 mV. With the bench's
maximum step of 2 ns, ngspice took a 0.67 ns step across the idle part of the write, while the
amplifier's low output decayed slowly behind its isolation pMOS, and its Newton iteration settled
on the latch's other stable state.

Fix
---

critical_path steps at 0.25 ns at most, which costs about 17% more time points. checkerboard, power
and reset_access keep 2 ns, since a latch or cell that changed state there would show as a wrong word
and fail the run rather than pass it.
