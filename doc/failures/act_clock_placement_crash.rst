Resizer crash on the act clock
==============================

With act_clock in the SDC from the start, timing-driven global placement (3_3_place_gp) stopped on
an assertion in OpenSTA's required-time search, called from the resizer's rebuffering, with signal 6.

Cause
-----

We did not find it in the resizer. The crash needs the generated clock on the output port, and the
flow ran to the end without it.

Fix
---

The SDC creates act_clock only when clock_tree_built is set. flow/post_cts.tcl sets it and reads the
SDC again before repair_timing, and the later stages and flow/report.tcl time the skew with it.
Placement runs without the act bound.
