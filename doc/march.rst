March C-
========

The whole macro on transistors, with the extracted array, runs March C- over its 16 words with
the all-zero and all-one words: a write of 0 to every word, then (read 0, write 1) and (read 1,
write 0) upwards, the same two downwards, and a read of 0 from every word, one access a cycle at
50 MHz. The 160 accesses run in ten stretches of 16 (poisebank/stretches.py), each started from
the levels that the one before left. A cell fails when any of its reads gives a wrong Q bit, Q
being sampled 0.5 ns before the next rising edge.

Written by doc/gen_march.py from ``make march`` on revision 9b1f472.

.. list-table::
   :header-rows: 1

   * - corner
     - result
     - accesses
     - bits read
     - cells failed
     - ngspice minutes, elapsed
     - note
   * - ss_cold
     - pass
     - 160
     - 1280
     - 0
     - 99
     - 0 reruns
   * - tt
     - pass
     - 160
     - 1280
     - 0
     - 96
     - 0 reruns
