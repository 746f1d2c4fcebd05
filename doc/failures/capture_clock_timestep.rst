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
of a read. On the critical_path case the run also went through with chgtol 1e-15, so checkerboard then
ran at chgtol 1e-15.

That doubled the checkerboard's time points. Its five runs took about 55 CPU minutes each, and in CI
on two cores they ran into the bench's 60-minute limit, so the whole run failed. The checkerboard
was then run by hand, whole (1350 ns), from the decks that signoff assembled at revision a999fd5,
with the settings below. Every stop was ``Timestep too small`` at a step of 1e-21 s on an input pin
(clk, ce, we, clk_capture) or on q0, 1.5 to 3 ns after a clock edge.

.. list-table::
   :header-rows: 1

   * - settings
     - went through
     - stopped
   * - gear, reltol 1e-3 (revision e6ba020)
     - ss_cold, fs_hot, ff_hot
     - tt (552 ns), sf_cold (612 ns)
   * - trapezoidal, reltol 2e-3, trtol 14, chgtol 1e-15
     - ss_cold (23 min)
     - tt (1292 ns), sf_cold (613 ns)
   * - trapezoidal, reltol 2e-3, trtol 14
     -
     - tt (392 ns), sf_cold (402 ns)
   * - gear, reltol 2e-3, trtol 14
     -
     - tt (592 ns)
   * - gear, reltol 2e-3, trtol 14, 10 fF on every input pin
     - tt (20 min), sf_cold (23 min)
     - fs_hot (500 ns)
   * - gear, reltol 1e-3, 10 fF on every input pin
     - tt (30 min)
     - ss_cold (513 ns) and fs_hot (432 ns), in the clean-clone run of revision 9888a6b
   * - the same as the fifth row, capture flops replaced by their D pin capacitance
     - tt, ff_hot (19 to 20 min)
     - ss_cold (693 ns), sf_cold (1172 ns), fs_hot (1252 ns)
   * - the seventh row with cshunt 1e-17
     -
     - ss_cold (473 ns), fs_hot (592 ns)
   * - the fifth row with a maximum step of 0.5 ns
     -
     - ss_cold (280 ns), sf_cold (492 ns)
   * - the trapezoidal case of the third row with 10 fF on every input pin, with itl4 100 or with gmin 1e-10
     -
     - tt at 182 ns in each, with the same time points and iterations as without the option

The stops follow no setting: a change that lets one corner through stops another at a different
time, and the same deck stops at the same point each time it is run. itl4 and gmin left the stop
unchanged to the iteration, so it is the step control and not a Newton iteration that gives up. We
did not find the cause.

In the clean-clone run of revision 9888a6b, with the wire load on every input pin, power also
stopped at tt (93 ns, on clk_capture), where it had gone through without it in the runs of e6ba020
and a999fd5. The wire load is taken out again, and checkerboard stays at gear and reltol 1e-3
without chgtol, the setting of e6ba020. No setting tried goes through at every corner, so the
checkerboard rows are unmet. What is left is a bench that survives a stop: the checkerboard as a
command bench through the sign-off's header and netlist, run as four stretches of 16 accesses, each
preset to the cell states that the one before left in its raw file, which reruns a stretch that
stops with a shifted setting.

Stretches with reruns
---------------------

The checkerboard is now a command bench (poisebank/checkerboard.py on poisebank/stretches.py) that
runs its 64 accesses as five stretches of 8 to 16 accesses. The first starts from reset, and each
later one starts from the levels that the one before left in every cell, ring cell, output latch and
sequencer flop. A stretch that ngspice stops is run again from the same start with a largest step of
1 ns, then on the sparse solver in place of KLU, then with chgtol 1e-15. None of these loosens a
tolerance.

In the first runs of the bench (``signoff sim signoff/poisebank.toml checkerboard`` at the five
corners, on the working tree that became the next commit), fs_hot, sf_cold and ff_hot read 256 of 256
bits with no rerun. The second stretch at ss_cold stopped at 312.6 ns of 330 ns (node we) and went
through with the 1 ns step; the fifth stretch at tt stopped and went through with the 1 ns step. Run
by hand on the sparse solver, the ss_cold stretch that had stopped went through as well (687 s against
512 s with KLU), so the sparse solver is the second rerun. The bench costs what the whole deck did,
about 32 CPU minutes a corner.
