# poisebank datasheet

poisebank is a 256-bit SRAM macro, 16 words of 16 bits, for the packet and coefficient buffers of a
low-power 2.4 GHz transceiver on IHP SG13G2. Every device is sg13_lv. The bitcell is the
transmission-gate-access 8T cell, whose nMOS access devices each have a pMOS in parallel driven by a
complementary wordline pair. A row is one word, so every access reads or writes all 16 columns and no
cell is half-selected. The macro is specified at a 50 MHz clock.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | clock; a rising edge launches an access |
| RST_N | input | asynchronous reset of the sequencer, active low |
| CE | input | access enable, sampled at the rising edge |
| WE | input | 1 writes and 0 reads, sampled at the rising edge |
| A[3:0] | input | word address, sampled at the rising edge |
| D[15:0] | input | write data, sampled at the rising edge |
| Q[15:0] | output | read data, valid one access time after the rising edge, held until the next read completes |
| VDDA | supply | array and periphery |
| VDD | supply | sequencer logic, at the same voltage as VDDA |
| VSS | ground | common |

Q drives up to 20 fF plus one sg13g2 flip-flop input. A write leaves Q unchanged, and Q is undefined
from power-up until the first read.

## Timing

An access takes the high phase of CLK and precharge takes the low phase. CE, WE, A and D are sampled
at the rising edge and must meet the setup and hold of the sequencer's flip-flops. Q takes the word
read one access time (t_acc) after the edge.

```
             edge 1              edge 2              edge 3
CLK   __________/‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾\_________/‾‾‾‾‾‾‾‾‾\_________
CE    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
WE    __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________________________________
A     ==X row 5 ============X row 5 ============X row 9 ============X  =====
D     ==X 0xA5A5 ===========X  =============================================
Q     === old word =====================X 0xA5A5 ===========X word 9 =======
                                    |<->| t_acc
```

Edge 1 writes 0xA5A5 to row 5 and leaves Q unchanged. Edge 2 reads row 5, and edge 3 reads row 9.

RST_N is released through a two-flop synchroniser. After RST_N rises, accesses on the first and
second rising edges are dropped, and the first access accepted is the one on the third.

```
CLK     __/‾‾\__/‾‾\__/‾‾\__/‾‾\__
RST_N   ___/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
edge            1     2     3
accepted        no    no    yes
```

## Operating range

| parameter | range |
|---|---|
| VDDA, VDD | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| clock | 50 MHz |
| process corners judged | tt at 1.2 V and 27 C; ss and sf at 1.08 V and -40 C; fs and ff at 1.32 V and 85 C |

## Function

The whole macro on transistors, with the extracted array, writes and reads the checkerboard and its
inverse at every corner (the rows checkerboard_tt and checkerboard below). March C- over the 16
words, with the all-zero and all-one words in both address orders, read all 1280 bits right at tt
and at ss_cold in `make march` on revision 9b1f472 (doc/march.rst).

## Area

| part | area | from |
|---|---|---|
| bitcell, as drawn in the array | 4.07 by 2.195 um (8.93 um²) | layout/tg8t_array.py |
| 16x16 array with its dummy ring, tie rows, spines and pins | 3153.6 um² | `signoff run signoff/tg8t_array.toml` (tg8t_array.area_um2) |
| sequencer, standard-cell area | 1558.6 um² (57 cells, 1018 transistors) | Yosys statistics of `make seq` (build/seq/stat.txt) |
| periphery (control, sae timer, replica column, decoder, 17 wordline drivers with the dummy row's, 16 columns of precharge, write driver, sense amplifier and latch), estimated | about 1590 um² (1039 transistors) | the sequencer's 1.53 um² a transistor, applied to the periphery's transistor count in spice/ |
| macro, estimated | about 6300 um² | the sum of the three lines above, before placement and routing |

The periphery is not drawn yet, so the macro's area is an estimate. It sums the drawn array, the
sequencer's standard cells and the periphery at the sequencer's density, and leaves out routing
between the blocks and any power ring. The sequencer alone is placed and routed by the stock OpenROAD
flow at 30% core utilisation (the README gives its figures).

![Corner of the drawn array](tg8t_array_corner.png)

![N-curve of the cell](ncurve.png)

![Read butterfly of the nominal cell at ss_cold (-40 and 85 C) and at ff_hot (85 C), the run of lowest nominal read SNM, with the largest square of the smaller lobe, from `signoff sim signoff/poisebank.toml read_snm --corner tt,ss_cold,sf_cold,fs_hot,ff_hot --samples 0 --at temp=-40,85 -j 2` at revision cab5b3e (`make butterfly-plot`)](butterfly.png)
