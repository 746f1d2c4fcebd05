Time step too small on the clock
================================

Three whole-macro runs stopped in ngspice with ``Timestep too small ... trouble with node "clk"``:
checkerboard at tt (472 ns, with an earlier wordline driver), critical_path at ff, 1.08 V and 85 C
(12 ns), and checkerboard at ss_cold in a whole CI run (1233 ns). Each stop came about 2 ns after a
rising edge of CLK in a read, as sae rose and the 16 sense amplifiers regenerated.

Cause
-----

The macro's CLK net carried, besides the sequencer's flops, the 16 capture flops that load Q. Their
inputs switch together a few hundred picoseconds after sae, and their clock inverters couple that
into CLK through its 200 ohm source. The circuit did nothing wrong up to the stop, and ngspice could
not find a step small enough to follow that node. On the critical_path case, which stops within
16 ns of simulated time, the run went through with the capture flops removed, with a 50 ohm clock
source, with chgtol 1e-15, with reltol 1e-4, with the trapezoidal method, and with the capture flops
on a clock net of their own. abstol 1e-11 did not help.

Fix
---

The capture flops take the clock from the same source through a 200 ohm resistor of their own, since
a flop downstream of the macro is clocked from its own buffer and not through the macro's CLK pin.
The critical_path case then ran through (2.203 ns). In the next whole run (revision e6ba020, a clean
clone) every critical_path, power and reset_access run went through, but checkerboard stopped the same
way at tt (552 ns, on node we) and sf_cold (612 ns, on node ce), again about 2 ns after a rising edge
of a read. On the critical_path case the run also went through with chgtol 1e-15, so checkerboard now
runs at chgtol 1e-15. A whole run of that revision had not finished when this note was written.
