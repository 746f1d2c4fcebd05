Dummy cells drew read current
=============================

The first power run at tt (``signoff sim signoff/poisebank.toml power --corner tt``) gave 476 uW,
9.5 pJ a cycle, against the specification's 200 uW. The supply current at the end of each high phase
showed why. It stayed at 1.09 mA through a read and at 146 uA through a write, long after the
bitlines had settled.

Cause
-----

The ring's side cells sit on the real wordlines, and the dwl row's cells on the dummy wordline. Both
had the outer diffusions of their access devices tied to vddc. Whatever state such a cell holds, one
of its nodes is at 0 V, so while its wordline is up the access device on that side conducts a full
read current from vddc into the pull-down. Two side cells per row gave the 146 uA of every access,
and the 18 dwl cells the remaining 0.94 mA of every read.

Fix
---

The bl-side diffusions of those cells now go to vddc and the blb-side diffusions to vss. A wordline
pulse then forces q high and qb low, after which both access devices see equal voltages on their two
sides and carry no current. The dwl row still touches no bitline, and its gate load is now closer to
that of a real row, where one access device of each cell conducts and the other does not. A cell
preset the other way is simply written on its first wordline pulse.

The array generator (spice/gen_tg8t_array.py) and the sense bench's column carry the change.
