Sense staircase step on the offset
==================================

The first whole run with the three-part sense bench lost 2 of the 500 sense samples, both at
ss_cold. On sample 22 the fine staircase's pulse at -8.0 mV left so and sob only 15 mV apart when
sae fell, and on sample 81 ngspice stopped in the fine staircase with a time step too small on the
amplifier's input, while the latch was deciding.

Cause
-----

The fine staircase steps in 0.5 mV over the coarse bracket, so now and then a step lands within
microvolts of the sample's offset. The latch then starts from almost no imbalance, regenerates
slowly, and either has not resolved within the 1.6 ns pulse or leaves ngspice's Newton iteration
with nothing to hold on to. With the old 3.5 mV steps this was much rarer, and it showed only as a
coarser offset.

Fix
---

A pulse that leaves the latch unresolved at the change of decision, between the last -1 and the
first +1, is the offset: the input sat on it to within the latch's noise. ``poisebank.offset``
accepts one such step there and fails on any other unresolved pulse. A staircase that ngspice
cannot finish is run once more, shifted by a quarter step, and the sample fails if that run stops
too. Sample 22 now gives -8.00 mV and sample 81 13.88 mV.
