# poisebank

poisebank is a 256-bit SRAM macro, 16 words of 16 bits, for the packet and coefficient buffers of a
low-power 2.4 GHz transceiver on IHP SG13G2. Its bitcell is the transmission-gate-access 8T cell
(TG8T): a cross-coupled inverter pair whose nMOS access devices each have a pMOS in parallel, driven
by a complementary wordline pair WL and WLB. Every device is sg13_lv. The macro runs from 1.08 to
1.32 V over -40 to 85 C at a 50 MHz clock, and every access reads or writes a whole word, so no cell
is ever half-selected.

```
            CLK RST_N CE WE A[3:0] D[15:0]
                        |
                 +--------------+  act wr ra[3:0] wd[15:0]
                 | poisebank_seq|-------------------------------+
                 +--------------+   (sg13g2_stdcell, VDD)       |
                                                                 v
   +-------------+   +---------+   +---------------+----------------------+
   | access_ctrl |-->| row_    |-->| wl_driver x16 |  tg8t_array 16x16    |
   | pre_n wlen  |   | decoder |   | wl[i] wlb[i]  |  (+ dummy edge ring) |
   | wen         |   +---------+   +---------------+----------------------+
   +-------------+     ^ close_n   | wl_driver     |  dummy row dwl dwlb  |
      ^ done  | wlen, wr, pre_n    +---------------+----------------------+
      |       v        | dsel_n          ^         | precharge x16 (top)  |
   +-----------+-------+-----------------+         | write_driver x16     |
   | sae_timer |<-- rbl -- replica_column          | sense_amp x16        |
   |           |------------ sae, iso ------------>| dout_latch x16       |
   +-----------+                                   |         Q[15:0]      |
                                                   +----------------------+
```

An access takes the high phase of CLK and precharge takes the low phase. The sequencer registers the
inputs at the rising edge and raises act until the falling edge. access_ctrl turns precharge off,
then enables the decoder once the address has settled, and the selected row's driver raises WL and
lowers WLB together.

On a read, sae_timer also selects the dummy row, whose own wl_driver raises the dummy wordline pair
dwl and dwlb with the live pair's edges. The pair opens sixteen replica cells that hold a fixed 0 and
discharge the replica bitline rbl, which carries a live bitline's devices and wire. When rbl has
fallen by a pMOS threshold, a detector fires three things at once. iso closes the 16 latch-type sense
amplifiers' inputs, sae fires them a few picoseconds later, and close_n closes the read row and the
dummy row through a fourth input of their final gates, two gates after the detector as iso is. The
delay from the wordline to sae therefore follows the cells' read current, and the split at the
amplifier inputs stays within 11 to 15 offset sigmas at every corner. The detector's edge also sets
a read-done latch, which drops wlen and lets precharge restore the bitlines while act is still high,
so at tt the low bitline stops near 0.7 V. The latch holds close_n low and sae high until act falls,
because rbl recovers with the precharge and would otherwise let the wordline open again. iso opens
only once sae has fallen after act, so the amplifiers let go of so and sob before the precharged
bitlines reach them again.

The output latches are set-reset latches driven by so and sob themselves, which rest high outside a
read's sense window. While an amplifier regenerates, its high side dips to about half of VDDA, so
each latch gate switches well below that.

On a write, wen is wlen and wr, so no write driver pulls a bitline before the address has settled,
and the NMOS write drivers pull one bitline of each column low through the cells' transmission
gates. iso closes once precharge turns off and stays closed until precharge has restored the written
bitlines in the low phase, so so and sob never follow a written bitline and Q holds through the write.

## Blocks

Each block is one subcircuit in spice/, with the reason for each size beside the device.

| block | ports | contents |
|---|---|---|
| tg8t_cell | bl blb wl wlb vddc vss | the bitcell, as two halves |
| tg8t_array | bl[15:0] blb[15:0] wl[15:0] wlb[15:0] dwl dwlb vddc vss | 16x16 cells in a ring of dummy cells, drawn |
| row_decoder | ra[3:0] wlen close_n sel_n[15:0] vdda vss | two 2-to-4 predecoders and 16 final gates with wlen and close_n |
| wl_driver | sel_n wl wlb vdda vss | one row's pair driver, also the dummy row's |
| precharge | bl blb pre_n vdda | precharge, equaliser and keepers of one column |
| write_driver | bl blb wd wen vdda vss | NMOS pull-down of one column |
| sense_amp | bl blb sae iso so sob vdda vss | latch-type amplifier, pMOS input isolation on iso |
| dout_latch | so sob q vdda vss | NAND set-reset latch set and reset by so and sob |
| access_ctrl | act wr done pre_n wlen wen vdda vss | address replica, wlen, wen and pre_n |
| sae_timer | act wlen wr pre_n rbl dsel_n done close_n sae iso vdda vss | dummy row select, replica detector, read-done latch, row close, sae and iso drivers |
| replica_column | rbl dwl dwlb pre_n vddc vdda vss | 16 replica cells and 1 load cell on rbl, with a live column's precharge, junctions and wire |

The read-done latch, the row close and the iso driver sit in sae_timer beside the detector, since all
three start from its edge, and access_ctrl takes done from there. The replica column is a schematic with the extracted
bitline's wire until the ring is drawn again with it, so its 17 cells are not in the leakage bench's
array figure; at the array's 1.4 nA a cell at ff_hot they would add about 0.02 uA (an estimate, not a
run).

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | clock; a rising edge launches an access |
| RST_N | input | asynchronous reset of the sequencer, active low; no access is accepted while it is low or on the first two rising edges after it rises |
| CE | input | access enable, sampled at the rising edge |
| WE | input | 1 writes and 0 reads, sampled at the rising edge |
| A[3:0] | input | word address, sampled at the rising edge |
| D[15:0] | input | write data, sampled at the rising edge |
| Q[15:0] | output | read data, valid one access time after the rising edge and held until the next read completes; a write leaves Q unchanged, and Q is undefined from power-up until the first read |
| VDDA | supply | array and periphery, 1.08 to 1.32 V |
| VDD | supply | sequencer logic, at the same voltage as VDDA |
| VSS | ground | common |

RST_N is released through a two-flop synchroniser, so the first access accepted is the one sampled
on the third rising edge of CLK after RST_N rises. Accesses on the first and second edges are
dropped without any sign on Q.

```
CLK     __/‾‾\__/‾‾\__/‾‾\__/‾‾\__
RST_N   ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
edge            1     2     3
accepted        no    no    yes
```

## Results

The datasheet, doc/datasheet.md, gives every row at every corner from one whole run (`make datasheet`).
For a row judged over mismatch samples it gives the figure that sign-off judges (mean minus 3 sigma for
a lower bound), with the mean, the sigma and the least and greatest sample beside it.

The array is drawn (layout/, doc/layout.rst), and every bench that holds it simulates its
capacitance-only extraction: critical_path, checkerboard, power, reset_access and leakage. The rest
of the macro is schematic with estimated wire loads. `make test` runs `signoff run` on
signoff/poisebank.toml (every locked row and the project's own) and signoff/tg8t_array.toml (DRC,
LVS, extraction and the array's own leakage row), and `make results` keeps the tables of the last
whole run, with its revision, in doc/results.md.

The figures below are those of the clean-clone run of revision 4c382db (`bash .ci/run`, which runs
`make test`), the run that doc/datasheet.md and doc/results.md give in full: schematic periphery, with
the extracted array where the bench holds it. tg8t_array ended SIGNOFF PASS. poisebank ended SIGNOFF
OPEN, open only on the two rows of the project's own that stand in signoff/pending with their
attempts, average_power_budget and skew_late_wr_bitline; every locked row is met.

| row | specification | figure | where | view |
|---|---|---|---|---|
| read_access | at most 5.0 ns | 2.534 ns worst, 1.547 ns (-40 C) and 1.621 ns (85 C) at tt | ss_cold at 85 C | extracted array |
| checkerboard | 256 bits at every corner | 256 bits at every corner | no stretch rerun | extracted array |
| read_snm | at least 80 mV, mean - 3 sigma | 158.5 mV | ss_cold at 85 C, 200 samples | schematic |
| write_margin | at least 250 mV, mean - 3 sigma | 558.1 mV | ss_cold, 200 samples, DC trip | schematic |
| sense_margin | sigma of offset over split at most 0.1666 | 0.0952, a split of 10.5 offset sigmas | sf_cold, 100 samples | schematic |
| array_leakage | at most 1 uA at ff_hot | 0.457 uA | signoff/tg8t_array.toml | extracted array |
| average_power | at most 200 uW at tt | 158.2 uW | tt | extracted array |
| model_agreement | at most 15% at tt | 1.51% (2.37% at ss_cold) | against the extracted critical path | model |
| hold_snm_low_vdd (stretch) | at least 60 mV at 0.8 V | 346.7 mV | ss_cold at 0.8 V, 200 samples | schematic |

Read access on the schematic with the plan's estimated wire loads (revision ac093d0, the first
landing) was 3.34 ns at ss_cold and 85 C and 2.16 ns at tt and 85 C. On the extracted array it was
3.53 ns and 2.27 ns (revision 553308c), since the drawn bitline carries 20.5 fF of wire against the
10 fF estimate and the drawn wordline 32.8 fF against 13 fF. With sense enable timed by the replica
bitline it became 2.74 ns and 1.74 ns at those corners (revision 017fb94), and with the read ended at
sense enable it was 2.71 ns and 1.73 ns (revision a3a9fbb). With the wordline driver's input on one
inverter, so that the decoder's final gate drives a third of the load it did, it is 2.53 ns and 1.62
ns, 2.534 ns at ss_cold and 85 C. There the read splits as 0.67 ns from clock to act, 0.66 ns from act
to wlen, 0.38 ns from wlen to the wordline, 0.27 ns from the wordline to sae and 0.55 ns from sae to Q
(critical_path's stage figures). The split at the amplifier inputs is 10.5 (sf_cold) to 15.1
(fs_hot) offset sigmas over 100 samples a corner, with an offset sigma of 9.3 to 9.6 mV, and the
inputs carry 0.83 to 0.88 of the bitline split where iso starts to close. Power fell from 185.4 uW to
152.9 uW when the read was ended at sense enable and is 158.2 uW with the new wordline driver, still
over the design's own 120 uW, for the reasons in doc/failures/power_budget.rst.

The project's own rows from the same run, at all five corners unless noted, on the schematic periphery
(critical_path, checkerboard, power, reset_access and wl_skew on the extracted array;
doc/crossings.rst gives the read path's benches at eight more crossings of the ranges):

| row | bound | worst |
|---|---|---|
| read_access_budget | at most 2.8 ns at ss_cold, both temperature ends | 2.534 ns (85 C) |
| sae_edge | at most 100 ps at ss_cold, both temperature ends | 80.3 ps (85 C) |
| read_single_edges, precharge_wordline_overlap | 0 edges missing or extra, 0 ps, both temperature ends | 0, 0 ps |
| iso_after_sae | iso opens at least 0 ps after sae is down, both temperature ends | 140.2 ps (ff_hot, -40 C) |
| read_close | at most 450 ps from iso to the row closed, both temperature ends | 286.2 ps (ss_cold, 85 C) |
| input_share, sense_input_share | at least 0.8, both temperature ends; mean - 3 sigma of 100 samples | 0.832 (fs_hot, 85 C); 0.821 (fs_hot) |
| write_inputs_high | so and sob at least 900 mV through a write, both temperature ends | 1044.9 mV (sf_cold, 85 C) |
| checkerboard_single_edges, checkerboard_precharge_overlap | 0, 0 ps over the 64 accesses | 0, 0 ps |
| sense_split_ceiling | sigma of offset over split at least 0.05 (split at most 20 sigmas) | 0.0663 (fs_hot) |
| average_power_budget | at most 120 uW at tt | 158.2 uW, unmet, in signoff/pending |
| wordline_pair_skew | at most 30 ps | 11.7 ps (ss_cold) |
| wordline_far_slew | at most 100 ps | 81.0 ps (ss_cold) |
| precharge_off_before_wordline | at least 50 ps | 200 ps (ff_hot) |
| precharge_on_after_wordline | at least 0 ps | 404 ps (ff_hot) |
| reset_row0_kept, reset_wl0_quiet | 16 bits, WL0 under 10% of VDDA | 16 bits, 0.0012 of VDDA (sf_cold) |
| read_snm at tt, sf_cold, fs_hot, ff_hot | at least 80 mV, mean - 3 sigma, both temperature ends | 89.4 mV (ff_hot, 85 C) |
| ncurve_sinm, ncurve_wti | above 0, below 0 | 44.8 uA, -8.4 uA (ss_cold) |
| node_current errors, cell_read_current | within 2%, at least 20 uA at ss_cold | 0.14%, 34.8 uA |
| skew_address_margin, skew_wordline_quiet | at least 0 ps, at most 0.1 of VDDA | 98 ps (ff_hot), 0.017 |
| skew_late_write_bitline, skew_column_bits | at least -5 mV, 18 bits | +0.21 mV (ss_cold), 18 bits |
| skew_late_wr_column_bits, skew_late_wr_wen_quiet, skew_late_wr_split | 18 bits, at most 0.1 of VDDA, at most 5 mV | 18 bits, 0.0004, 2.3 mV (ss_cold) |
| skew_late_wr_bitline | at least -5 mV | -11.9 mV (ff_hot), unmet, in signoff/pending |

critical_path also prints, on the extracted array, the lowest bitline of each read (610 mV at worst,
ss_cold at -40 C, against 117 to 153 mV before the read was ended at sense enable) and the high
amplifier input's lowest level while it regenerates (684 mV at worst, sf_cold at 85 C).

From revision 12493ed on, reset_access judges WL0 from the moment RST_N falls instead of from its
release, because a reset that clears the address could pulse WL0 there. At that revision,
`signoff sim signoff/poisebank.toml reset_access --corner tt,ss_cold,sf_cold,fs_hot,ff_hot` gave a peak
of 0.0026 of VDDA at worst (ff_hot) and 16 bits at every corner.

The drawn bitcell is 4.07 by 2.195 um (8.93 um²). Sign-off reports `tg8t_cell.area_um2` = 17.586
um² for the cell's own test layout, which adds a tie column and completed rails so that it passes DRC
and LVS alone, and `tg8t_array.area_um2` = 3153.6 um² for the array with its ring, tie rows, spines
and pins.

### Energy by block

The power bench meters each block group's VDDA branch through a 50 mOhm resistor in its own copy of
the core (benches/power_core.sp, typed out with the core), and prints each group's energy, averaged
over its four reads and its four writes, each from its clock edge to the next. At tt, in the
clean-clone run of revision 4c382db (schematic periphery with the extracted array), the macro drew
158.2 uW:

| block group | pJ a read | pJ a write |
|---|---|---|
| precharge (16 columns) | 0.569 | 0.754 |
| sae_timer | 1.005 | 0.345 |
| access_ctrl | 0.502 | 0.619 |
| dummy row's wl_driver | 0.416 | 0.000 |
| the 16 rows' wl_drivers | 0.409 | 0.401 |
| dout_latch (16) | 0.398 | 0.003 |
| sense_amp (16) | 0.256 | 0.000 |
| row_decoder | 0.138 | 0.163 |
| replica_column | 0.074 | 0.000 |
| write_driver (16) | 0.035 | -0.003 |
| array | 0.016 | 0.230 |
| all of VDDA | 3.818 | 2.511 |

A write's precharge restores the 16 bitlines that the write drivers pulled to 0 V, and sae_timer
closes and reopens iso on 32 isolation gates in both. Each wl_driver that switches takes about 0.41
pJ, 0.11 pJ more than before its input went onto one inverter, since its own inverter now charges the
WL inverter's gates that the decoder's final gate charged before. The dummy row costs a read about
0.7 pJ in all: its wordline driver, the replica column, and the dummy row select and detector in
sae_timer (0.12 and 0.10 pJ in a hand run of the power deck on revision cb272bf with a meter on each
stage). It keeps a load at least as heavy
as a live wordline's, 18 ring cells and 16 replica cells on 26 fF of extracted wire, because the
replica has to follow the live wordline's edge. doc/failures/power_budget.rst gives the rest of the
split and why the design's own 120 uW is out of reach.

## Sequencer flow

The sequencer goes through the kit's stock OpenROAD flow (`$FLOW_HOME`, platform ihp-sg13g2) from
flow/run.sh, with the slow and fast Liberty corners, a 5% derate and a 20 ns clock. `make flow` runs
it as the command bench flow. After routing, flow/report.tcl times the design at each corner alone
with the flow's RCX parasitics, and poisebank.flow prints the route violations, the worst slacks and
the skew of ra, wr and wd against the rising edge of act. Once the clock tree is built, the SDC makes
act a generated clock and requires the three groups to arrive before it in the same cycle, because
access_ctrl's replica assumes that the address and write data have settled when act rises. The
flow's own `make lvs` fails as installed and is not used.

| figure | bound | slow | fast |
|---|---|---|---|
| route_violations | 0 | 0 | |
| worst setup slack | at least 0 ns | 0.231 ns | 0.094 ns |
| worst hold slack | at least 0 ns | 0.405 ns | 0.141 ns |
| skew of ra, wr, wd against act | at most 0 ns | -0.208, -0.214, -0.221 ns | -0.085, -0.089, -0.089 ns |
| earliest rise of act after clk | | 0.978 ns | 0.412 ns |

These figures are the routed sequencer's, from the clean-clone run of revision 9888a6b (`bash .ci/run`).

## Model and logic benches

model/poisebank_model.sv is a real-number SystemVerilog model of the macro with the macro's pins. It
instantiates the sequencer's RTL, so it accepts exactly the accesses that rtl/poisebank_seq.sv does,
and it describes the core behind it by four stage delays and the bitline split. The access time is
t_seq + t_wordline + t_sae + t_sense (clock to act, act to the wordline pair, wordline to sae, sae to
Q), and the split at sae is I_READ times t_sae over the bitline capacitance. A read whose split is
under six offset sigma drives Q unknown. Read SNM, write margin and leakage are parameters that the
model reports as given when it is run with +poisebank_report. The defaults are typical figures from
the project's runs (2.274 ns access at tt), and every parameter can be set on a bench with -G under
Verilator or -P under Icarus. Q is unknown from power-up until the first read, and after a read of a
word never written. Verilator is two-state, so the model also raises q_unknown, which the benches
check together with Q.

The model bench, `python3 -m poisebank.model_bench`, sets the model's parameters from simulations of
each block on its own at the corner being run. The synthesised sequencer gives clk to act.
access_ctrl, the row decoder and the wordline drivers driving the extracted array give act to row
15's pair at the array's pins, with act to wlen and wlen to the wordline printed apart. sae_timer
with the dummy row's wl_driver and cells, the replica column and the sae and iso gates of 16 columns
gives wordline to sae, and the cell's node-current equations give I_READ. C_BL comes from a charge simulation of bitline 15 in the extracted array together with
its column's periphery. The sense amplifier and output latch, driven by the split that the model
computes, give sae to Q. The amplifier's offset sigma cannot come from a single run, so the bench
holds the sense bench's figure for each corner as a constant, and the margins and leakage are passed
through as given. We then run the model under Verilator, read row 15 in both polarities, and compare
its access time with the extracted critical path that the bench simulates itself. In the whole run of
revision 4c382db the model read in 1.558 ns against 1.582 ns on the transistors at tt (1.51%), and
in 2.467 ns against 2.527 ns at ss_cold (2.37%). The planted fault
tests/faults/cell_pulldown_narrow.patch draws the cell's pull-down at the access width, which drops
I_READ from 61.2 to 53.5 uA at tt and the read SNM at ff_hot, 85 C, to 18.9 mV, so read_snm_ff_hot
fails.

The whole-macro checkerboard runs as five stretches of 8 to 16 accesses (poisebank/stretches.py).
The first starts from reset, and each later one starts from the levels that the stretch before it
left in every cell, output latch and sequencer flop. ngspice stops some whole-macro transients with a
time step too small at a point that moves with the settings, so a stretch that stops is run again
from the same start with a smaller largest step, on the sparse solver, or with a tighter chgtol, and
the bench prints how many reruns it took. `make march` runs March C- the same way, in ten stretches,
and at revision 9b1f472 it read all 1280 bits right at tt and at ss_cold with no rerun (doc/march.rst).

The skew bench drives the core's blocks with ra and wr changing at act's own edge, the latest that
the flow's constraints allow, from a write of row 0 into a read of row 15, and runs the same again
with ra at act's edge and wr 0.25 ns later. In the first run wlen still rises 144 ps (tt) and 98 ps
(ff_hot) after the address has settled, and the read's high bitline is within 0.5 mV of a read alone.
In the second, wen stays under 0.001 of VDDA in the read at every corner and the split at sae is no
smaller than a lone read's, but at ff_hot the high bitline sits 11.9 mV lower before sae, because the
late wr holds back the dummy row select and sae fires late (doc/failures/late_wr_bitline.rst, whose
59 ps is from `signoff sim` at the five corners on revision cb272bf; schematic, the clean-clone run of
revision 4c382db).

The planted fault tests/faults/wlb_pulldown_digit.patch draws the wordline driver's WLB pull-down at
0.84 um instead of 8.4 um. WLB then falls through 50% long after WL rises, and in a read it stops
short of 10% of VDDA before the row closes, so wl_skew leaves out the edge times and
wordline_pair_skew fails on its skew: 113.7 to 231.5 ps at the five corners in the fault's rerun in
the whole run of revision 4c382db (extracted array), against at most 11.7 ps unpatched.

tb/logic_bench.sv runs under Verilator at 50 MHz. It checks that the first access taken after RST_N
rises is the one on the third edge, writes and reads the checkerboard and its inverse, writes and
reads the same word on consecutive edges in both polarities, and resets again with every word known.
tb/logic_reset.sv runs under Icarus with every input unknown during reset, and counts the bits of
act, wr, ra, wd, and of Q after the first read, that are ever X or Z once reset has been held for
three cycles.

| bench | make target | figures | result |
|---|---|---|---|
| logic | `make logic` | checked_bits, failures | 2304 bits, 0 failures |
| logic_reset | `make logic-reset` | unknown_outputs | 0 of 38 bits over 680 samples |

Both are the model's figures from the clean-clone run of revision 9888a6b.

The planted fault tests/faults/sync_one_flop_short.patch takes one flop out of the release
synchroniser, and the logic bench then reports 48 failures. The benches need Verilator 5.046 or later
and Icarus Verilog 13 or later first on PATH, and poisebank.logic refuses older ones.

## Measurement tests

Every figure that sign-off judges is computed by the Python in poisebank/, so a slip there would sign
off a macro that fails. Each measurement has known-answer tests in tests/, with cases just inside and
just outside every bound that it applies, and each command bench runs whole in a test on faked ngspice
(a behavioural macro for the checkerboard and March C-, a fake latch for the sense staircases, linear
devices for the node-current check, synthetic block runs for the model bench), including runs that must
fail. tests/test_asserts.py fails on a `pytest.approx` without an absolute tolerance, whose default of
1e-12 lets any capacitance in farads pass.

`make mutants` tries each slip listed in tests/mutants/ (a unit, a sign, an edge, a pick or a bound
changed in one line) against the whole pytest suite, each on a copy of the tree, and doc/mutants.rst
records which test caught it. At revision f8d1798 (with the crossing record still uncommitted) all
173 mutants were caught, in about 23 minutes on seven jobs, outside CI. The three mutants of the sense
bench's input share came after that run, and each was tried by hand against tests/test_sense.py,
which caught it. The eight mutants of wl_skew's post came later still, and `python3
tests/mutants/run.py` with their names caught all eight on revision 4c382db.

## Set-up

The tools come with the machine: ngspice, Yosys with read_slang, OpenROAD with its flow scripts
under `$FLOW_HOME`, Verilator, Icarus Verilog, KLayout with its Python module (`$PYTHON_EXE`), the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command, which the project
needs and does not contain. The Python packages (numpy, scipy, spicelib, pytest and matplotlib) are
installed from requirements.txt by the first `make`.

```
make         # installs the Python packages, builds the netlists and the array's GDS, runs checkerboard at tt
make test    # the pytest tests, then signoff run on each configuration in signoff/
```

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason, and that list is printed by every run.

## Layout of the sources

| folder | contents |
|---|---|
| spice/ | one subcircuit a block; tg8t_array and poisebank_core are typed out by the scripts beside them |
| layout/ | the KLayout script that draws the bitcell and the array, and the one that draws their pictures |
| rtl/ | the sequencer, poisebank_seq, in SystemVerilog |
| synth/ | the Yosys script that maps the sequencer onto sg13g2_stdcell and writes it as SPICE |
| flow/ | the sequencer's ORFS configuration, SDC, flow hooks, the run script and the report of each corner |
| model/ | the real-number model of the macro, around the sequencer's RTL |
| tb/ | the Verilator bench and the Icarus reset test of the model |
| benches/ | ngspice decks; the whole-macro stimulus and initial states are typed out by gen_stimulus.py |
| poisebank/ | measurement code that the benches' post scripts run, and the command benches (sense, node_current, cell_sizing, model, checkerboard, march, skew) |
| signoff/ | the two configurations, the locked limits copied from the lock, the pending list, and the crossing corners |
| doc/ | design review, design notes, failure notes, the CPU budget, the crossings and the last run's results |
| tests/ | pytest tests, with self-made inputs in tests/cases/, the planted faults in tests/faults/ and the measurement code's mutants in tests/mutants/ |

Other make targets are `make bench BENCH=name CORNER=corner` (one bench at one corner),
`make reset-check` (a read cut short by reset), `make layout` and `make layout-plots` (the array's GDS
and its pictures), `make sizing` (the cell's sizing candidates under mismatch), `make ncurve-plot`
(doc/ncurve.png), `make butterfly-plot` (doc/butterfly.png, the nominal read butterfly at ss_cold and
the weakest corner), `make march` (March C- at tt and ss_cold, recorded in doc/march.rst), `make crossings` (each block's shortest bench at the crossings of the ranges),
`make results` (doc/results.md from the last `make signoff`), `make mutants` (the mutation run, outside CI) and
`make lock` (copies the locked limits).
