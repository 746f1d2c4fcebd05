Well ties too far from the middle of the array
==============================================

The first draw of the array had one N+ well tie at the right-hand end of each NWell band, in the
ring, and its substrate ties in rows above and below it. The kit's KLayout deck (``run_drc.py
--no_density``) flagged 720 pMOS diffusions of the array under LU.a, every one more than 20 um from
the right-hand end.

Cause
-----

A well band runs the whole width of the array, 18 sites of 4.07 um, and LU.a allows at most 20 um
from any P+ diffusion in the well to an N+ well tie. Ties at both ends would still leave the middle
of a band about 37 um from either. The substrate side (LU.b) passed only because the array is 39.5 um
tall and has a tie row on each side.

Fix
---

Each band now has an N+ tie at both ends, and a tie column, 0.51 um wide, sits between the ninth and
tenth sites. It holds an N+ tie on every vddc rail and a P+ tie on every vss rail inside the array,
with the well's pSD cut open around each N+ tie, and the rails and wordlines run straight through
it. The deck passes, and the farthest diffusion is now about 18.6 um from its tie on both rules.
