Write margin read low by the ramp
=================================

The first write_margin bench ramped the bitline from VDDA to 0 V in 40 ns and took the bitline
voltage at the moment q and qb crossed. On sample 1 at tt that gave 663 mV on the bl side. The same
sample with a 160 ns ramp gave 683 mV, and a DC sweep gave 697 mV.

Cause
-----

Near the trip the cell moves slowly, because its loop gain there is close to one, so the nodes cross
well after the bitline has passed the level that flips the cell. The transient figure therefore
depended on the ramp rate and sat about 35 mV below the static trip that the specification's row
describes.

Fix
---

write_margin is now a DC sweep. The cell starts from a .nodeset state, bl ramps down in steps of
0.5% of VDDA, comes back to VDDA, and blb ramps down, with each point solved from the one before, so
the cell keeps its state until that state stops existing. ``poisebank.post.write_margin`` takes the
trip on each side from that sweep. Over seeds 1 to 200 the figure moved up by 31 mV on average at tt
and 39 mV at ss_cold, and a run costs 0.49 s of CPU against 0.81 s for the two transients.
