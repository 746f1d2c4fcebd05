Stimulus times that did not increase
====================================

The first stimulus files for the whole-macro benches held PWL sources whose time points did not always
increase, which ngspice does not accept.

Cause
-----

The stimulus writer printed times with four significant digits, so an edge at 1,010 ns and its end
100 ps later printed as the same number. It also appended a level change at the same moment where one
access ended as the next began.

Fix
---

benches/gen_stimulus.py writes every time in nanoseconds with three decimals, keeps one level for
each moment (the next access's), and skips changes to the level already standing.
