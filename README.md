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

RESULTS_TABLE

## Set-up

The tools come with the machine: ngspice, Yosys with read_slang, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command, which the project needs and does not
contain. Python needs numpy, scipy, matplotlib, spicelib and pytest (`python3 -m pip install -r
requirements.txt`).

```
make         # builds the netlists and runs the checkerboard bench at tt
make test    # the pytest tests, then signoff run on each configuration in signoff/
```

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason, and that list is printed by every run.

## Layout of the sources

| folder | contents |
|---|---|
| spice/ | one subcircuit a block; tg8t_array and poisebank_core are typed out by the scripts beside them |
| rtl/ | the sequencer, poisebank_seq, in SystemVerilog |
| synth/ | the Yosys script that maps the sequencer onto sg13g2_stdcell and writes it as SPICE |
| benches/ | ngspice decks; the whole-macro stimulus and initial states are typed out by gen_stimulus.py |
| poisebank/ | measurement code that the benches' post scripts run, and the cell sizing script |
| signoff/ | the sign-off configuration, the locked limits copied from the lock, and the pending list |
| doc/ | design review, design notes and failure notes |
| tests/ | pytest tests, with self-made inputs in tests/cases/ |

Other make targets are `make bench BENCH=name CORNER=corner` (one bench at one corner),
`make reset-check` (a read cut short by reset) and `make lock` (copies the locked limits).
