Data check against act took the falling edge
============================================

The first SDC bounded ra, wr and wd with set_data_check -rise_from act, and every one of them showed
about -10 ns of setup slack on the synthesised sequencer.

Cause
-----

act is the XOR of a posedge and a negedge flop, so OpenSTA sees a rise of act from both clock edges.
The data check took the rise from the falling edge (10.3 ns) as its reference and checked ra,
launched at the next rising edge (20.3 ns), against it. False paths on the act port do not reach a
data check's reference.

Fix
---

act is a generated clock on its port with edges 1, 2 and 3 of clk, so its latency only counts paths
from the rising edge. ra, wr and wd have output delays of 0 against it with a setup multicycle of 0.
