Power window one step short
===========================

The power post script refused its first run at tt with "the run does not cover 70.0 to 230.0 ns".

Cause
-----

The window ends at the deck's tstop, and ngspice's last time point can fall a rounding step short of
it, so the check that the run covers the window failed on a complete run.

Fix
---

The check allows 1 ps at both ends of the window. A run that stops early still fails.
