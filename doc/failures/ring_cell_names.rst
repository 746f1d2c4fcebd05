Ring cells without names in the extraction
==========================================

The first leakage run on the extracted array (``signoff sim signoff/tg8t_array.toml leakage --corner
ff_hot``) stopped at once with ``.ic syntax error`` on ``v(xarray.xdw0_q)``.

Cause
-----

LVS matched all 2592 devices, but only the 256 bitcells and the 16 top ring cells on the real
bitlines came out with the schematic's net names. The side cells of one row (dw and de) are wired
exactly alike, and so are the 18 cells of the dwl row, so the match cannot tell which drawn cell is
which schematic instance, and their storage nodes kept Magic's own names. The benches set every ring
cell by .ic, so every one of those names must exist.

Fix
---

The array script puts a Metal1 text label on both storage nodes of every site in the top cell,
named as the extraction names the schematic's nets (``xdw0_q``, ``xdw0_qb``). All 648 storage nodes
now carry their schematic names, and the bl side of ``xdw0`` is the one tied to vddc, as the
schematic has it.
