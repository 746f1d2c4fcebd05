Model reads with no Q change
============================

The first model bench reported every read of the model as having no Q change.

Cause
-----

Under Verilator 5.046 the testbench's ``always @(q) changed = $realtime;`` never woke, although
Q did change. The same block with a begin and end and a second statement runs.

Fix
---

The block also counts Q's moves, and the bench requires exactly one move in each timed read.
