Unset dummy cells in the sense column
=====================================

The first sense runs drew 57 uA from the column's supply long after the read had ended.

Cause
-----

The column's 18 dwl cells had no initial condition, so each sat at its metastable point near
VDDA/2 and drew crowbar current, as the kit notes warn for any cell that a bench does not write.

Fix
---

The column's stimulus writer now sets every cell of the column, of row 15 and of the dwl row by .ic.
The supply then settles at a few nanoamperes after the read.
