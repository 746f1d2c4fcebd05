Change time lost under Verilator
================================

The first logic bench printed no q_delay_ns under Verilator, although Q changed 2.274 ns after each
read's clock edge and Icarus timed it correctly.

Cause
-----

The bench kept the time of the last change of Q in a one-line block, ``always @(q) changed =
$realtime``. Verilator 5.046 takes such a block for combinational logic and does not run it on the
change, so the time stayed at zero. A minimal module shows the same (0 under Verilator, 1.25 ns
under Icarus).

Fix
---

The block also counts the changes, which makes it sequential, and Verilator then runs it on every
change of Q or q_unknown.
