Array layout
============

The bitcell and the array are drawn by hand on the kit's layers by one short KLayout script,
``layout/tg8t_array.py``, which writes ``build/layout/tg8t_cell.gds`` and
``build/layout/tg8t_array.gds`` (``make layout``). No PCell is used. ``make layout-plots`` redraws
the two pictures below from the built GDS.

Bitcell
-------

The cell is 4.07 um wide and 2.195 um tall (8.93 um²). It holds two diffusion strips that run along
the row. The nMOS strip lies along the bottom edge in the substrate, and the pMOS strip along the top
edge in the well. The left half of the cell is the bl side (tg8t_half ``xbl``, out node q) and the
right half is its mirror image (``xblb``, out node qb), so the two halves match device for device.
Reading each strip from the cell's edge to its centre gives the bitline contact, the access gate, the
out contact, the inverter gate and the rail contact. The rail contacts of the two halves are one
contact on the centre line.

.. list-table::
   :header-rows: 1

   * - device
     - strip
     - W / L (um)
     - gate
   * - pull-down
     - nMOS
     - 0.30 / 0.13
     - the other half's out node
   * - access nMOS
     - nMOS
     - 0.15 / 0.13
     - wl
   * - pull-up
     - pMOS
     - 0.15 / 0.50
     - the other half's out node
   * - access pMOS
     - pMOS
     - 0.15 / 0.40
     - wlb

The 0.15 um devices sit on a narrowed neck of the strip, with 0.30 um contacted pads on both sides,
as the kit's own transistors are drawn. Each inverter gate runs up from the nMOS strip to the pMOS
strip and widens from 0.13 to 0.5 um on the way. The cross-coupling uses two Metal1 tracks in the gap
between the strips, q on the upper track to the right-hand gate and qb on the lower track to the
left-hand gate, so the two wires never cross. This is the only part of the cell that is not
mirrored.

.. image:: tg8t_cell.png

The wiring layers are assigned as follows.

.. list-table::
   :header-rows: 1

   * - layer
     - carries
   * - Metal1
     - vss rail along the bottom edge, vddc rail along the top edge, the out nodes and the
       cross-coupling
   * - Metal2
     - bl and blb, vertical, one line at each side of the cell
   * - Metal3
     - wl over the nMOS strip and wlb over the pMOS strip, horizontal, reached from each access gate
       through landings on Metal1 and Metal2

wl and wlb switch in opposite directions, so the coupling between them counts twice in the wordline
driver's load. They are kept 1.2 um apart for that reason. In the first draw they ran 0.3 um apart
through the middle of the cell and coupled 18 fF along a row, against 10 fF now.

Rows are mirrored in turn, so each rail and each well band is shared by two rows. The bitline
contacts are not shared, because the rails take the row edges where a shared contact would sit.

Array
-----

The array has 18 by 18 sites: the 16 by 16 bitcells, a ring column on each side, the top ring row
on the real bitlines and the dwl row at the bottom. It is 73.8 um wide (18 sites and a tie column)
and 39.5 um tall. Three variants of the cell are placed.

.. list-table::
   :header-rows: 1

   * - variant
     - sites
     - bl side
     - blb side
   * - ``tg8t_bit``
     - bitcells and the top ring row
     - bl
     - blb
   * - ``tg8t_bit_dummy``
     - side columns and the dwl row
     - vddc
     - vss
   * - ``tg8t_bit_dummy_high``
     - the two corners of the top ring row
     - vddc
     - vddc

A dummy has no Via1 to a bitline. Its bitline contacts are joined by Metal1 to the rail instead, and
it has no Metal2 bitline over it. The top ring row's wl is tied to vss and its wlb to vddc at the
array's sides. The dwl row's pair, dwl and dwlb, has pins on the left like a live row's, since the
dummy row's wl_driver drives both lines with a live pair's edges for the replica cells.

The wells run the whole width of the array, so a tie column 0.51 um wide sits between the ninth and
tenth sites, with an N+ tie on every vddc rail and a P+ tie on every vss rail. The wells also have an
N+ tie at each end, and a contacted P+ row runs above and below the array. A vss spine on the left
joins every vss rail and both tie rows, and a vddc spine on the right joins every vddc rail.

.. image:: tg8t_array_corner.png

The picture shows the bottom left corner: the vss spine, the lower tie row, the dwl row and the first
two rows of bitcells.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - wl0 to wl15, wlb0 to wlb15, dwl, dwlb
     - Metal3
     - left edge
   * - bl0 to bl15, blb0 to blb15
     - Metal2
     - top edge
   * - vss
     - Metal1
     - left spine
   * - vddc
     - Metal1
     - right spine

Every storage node carries a Metal1 text label in the top cell with the schematic's net name
(``xr0c0_q``, ``xdw0_qb``). The tied ring cells are wired alike, so
without these labels the extraction could not tell them apart (see the failure note on ring cell
names).

Checks
------

``signoff run signoff/tg8t_array.toml`` runs the kit's KLayout deck (no density rules), LVS and a
capacitance-only extraction on both the bitcell and the array, then the leakage bench on the
extracted array at ff_hot. The bitcell is checked with a tie column of its own beside it, so its
layout measures 5.18 by 3.40 um.

The schematic builds every site of the array from the cell's two halves, with the storage nodes as
nets of the array (``xr0c0_q``), so the benches' .ic lines and probes reach the same names on the
schematic and on the flat extraction. The results of ``signoff run signoff/tg8t_array.toml`` in the
clean-clone run of revision 017fb94 are below.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, kit deck without density
     - no violation on the bitcell or the array
   * - LVS
     - 2592 devices and 68 ports match (array), 8 devices and 6 ports (bitcell)
   * - extraction
     - 1605 fF of wiring in the array, 20.5 fF on an inner bitline, 32.8 fF on a wordline (10.0 fF of
       it to its own wlb)
   * - area
     - 3153.6 um² for the array with its spines, tie rows and pins, 17.586 um² for the bitcell test
       layout
   * - array standby leakage, ff_hot
     - 0.457 uA on the extracted array against the specification's 1.0 uA (0.459 uA on the schematic),
       256 of 256 cells resolved
