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
   +-------------+   +---------+   +--------------------------------------+
   | access_ctrl |-->| row_    |-->| wl_driver x16 |  tg8t_array 16x16    |
   | pre_n wlen  |   | decoder |   | wl[i] wlb[i]  |  (+ dummy edge ring) |
   | wen         |   +---------+   +---------------+----------------------+
   +-------------+                                 | precharge x16 (top)  |
        |  wlen, wr                                | write_driver x16     |
        v                                          | sense_amp x16        |
   +-----------+  dwl (dummy wordline along edge)  | dout_latch x16       |
   | sae_timer |---------------- sae ------------->|         Q[15:0]      |
   +-----------+                                   +----------------------+
```

An access takes the high phase of CLK and precharge takes the low phase. The sequencer registers the
inputs at the rising edge and raises act until the falling edge. access_ctrl turns precharge off,
then enables the decoder once the address has settled, and the selected row's driver raises WL and
lowers WLB together. On a read, sae_timer fires a dummy wordline that touches no bitline, and its
delay chain fires the 16 latch-type sense amplifiers. The output latches take the result only while
sae is high, so Q holds through writes and precharge. On a write the NMOS write drivers pull one
bitline of each column low through the cells' transmission gates.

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

Every figure below is from the schematic with estimated wire loads, since nothing is drawn yet. Each
was printed by `signoff sim signoff/poisebank.toml BENCH --corner tt` on the sources of this
revision, one run a bench, so it is the typical corner only. The other corners are run by
`signoff run` in `make test`, which leaves the whole table in spec/table.md.

| row | specification | figure at tt | bench |
|---|---|---|---|
| checkerboard_tt | 256 bits | 256 bits, 256 of 256 cells resolved | checkerboard |
| read_access | at most 5.0 ns | 2.16 ns at 85 C, 2.01 ns at -40 C | critical_path |
| read_snm | at least 80 mV, mean - 3 sigma | 128.2 mV at 85 C, 164.8 mV at -40 C (200 samples) | read_snm |
| write_margin | at least 250 mV, mean - 3 sigma | 556 mV (200 samples) | write_margin |
| sense_margin | offset sigma over split at most 0.1666 | 0.0071 (offset sigma 6.4 mV, split 812 to 950 mV, 100 samples) | sense |
| array_leakage | at most 1 uA at ff_hot | 0.0071 uA at tt, ring 0.0012 uA of it | leakage |
| average_power | at most 200 uW | 121.0 uW, 2.42 pJ a cycle | power |
| hold_snm_low_vdd (stretch) | at least 60 mV at 0.8 V | 318.7 mV at 0.8 V (200 samples) | hold_snm |

The rows are judged at the corners that the specification names (read SNM and hold SNM at ss_cold,
leakage at ff_hot), so the tt figures of those three are for orientation only.

The critical path at tt, 85 C, splits into 0.31 ns from CLK to act, 0.72 ns from act to the wordline,
0.61 ns from the wordline to sae and 0.43 ns from sae to Q. The project's own benches give the
following at tt.

| bench | what it shows | figure at tt |
|---|---|---|
| reset_access | RST_N asserted 1 ns into a read of row 15, then row 0 read back | row 0 reads its pattern (16 of 16 bits), WL0 peaks at 0.12% of VDDA |
| decoder_path | precharge and wordline overlap over three accesses | precharge off 379 ps before any wordline, on 255 ps after the last, stray wordline 0.3 mV |
| wl_skew | WL and WLB of one driver at the far end | 12 ps between the 50% crossings, 68 ps 10-90% |

## Set-up

The tools come with the machine: ngspice, Yosys with read_slang, KLayout with its Python module
(`$PYTHON_EXE`), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command,
which the project needs and does not contain. The Python packages (numpy, scipy, spicelib, pytest and
matplotlib) are installed from requirements.txt by the first `make`.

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
| benches/ | ngspice decks; the whole-macro stimulus and initial states are typed out by gen_stimulus.py |
| poisebank/ | measurement code that the benches' post scripts run, and the command benches (sense, node_current, cell_sizing) |
| signoff/ | the two configurations, the locked limits copied from the lock, the pending list, and the crossing corners |
| doc/ | design review, design notes, failure notes, the CPU budget, the crossings and the last run's results |
| tests/ | pytest tests, with self-made inputs in tests/cases/ and the planted faults in tests/faults/ |

Other make targets are `make bench BENCH=name CORNER=corner` (one bench at one corner),
`make reset-check` (a read cut short by reset), `make layout` and `make layout-plots` (the array's GDS
and its pictures), `make sizing` (the cell's sizing candidates under mismatch), `make ncurve-plot`
(doc/ncurve.png), `make crossings` (each block's shortest bench at the crossings of the ranges),
`make results` (doc/results.md from the last `make signoff`) and `make lock` (copies the locked limits).
