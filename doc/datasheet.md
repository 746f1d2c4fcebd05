<!-- written by doc/gen_datasheet.py from doc/datasheet.in.md and a run's values.csv -->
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
| periphery (control, sae timer, decoder, 16 wordline drivers, 16 columns of precharge, write driver, sense amplifier and latch), estimated | about 1500 um² (984 transistors) | the sequencer's 1.53 um² a transistor, applied to the periphery's transistor count in spice/ |
| macro, estimated | about 6200 um² | the sum of the three lines above, before placement and routing |

The periphery is not drawn yet, so the macro's area is an estimate. It sums the drawn array, the
sequencer's standard cells and the periphery at the sequencer's density, and leaves out routing
between the blocks and any power ring. The sequencer alone is placed and routed by the stock OpenROAD
flow at 30% core utilisation (the README gives its figures).

![Corner of the drawn array](tg8t_array_corner.png)

![N-curve of the cell](ncurve.png)

![Read butterfly of the nominal cell at ss_cold (-40 and 85 C) and at ff_hot (85 C), the run of lowest nominal read SNM, with the largest square of the smaller lobe, from `signoff sim signoff/poisebank.toml read_snm --corner tt,ss_cold,sf_cold,fs_hot,ff_hot --samples 0 --at temp=-40,85 -j 2` at revision cab5b3e (`make butterfly-plot`)](butterfly.png)

## Figures

Every row of the specification and of the project's own, at each corner that the row names, from
the clean-clone run of revision 9b1f472 (bash .ci/run). The view is what the bench simulates: the schematic, the schematic with the drawn array's
extraction, the real-number model, or the routed sequencer.

| row | limit | unit | corner | figure | view |
|---|---|---|---|---|---|
| read_access | at most 5 | ns | tt temp=-40 | 2.11422 | extracted |
| read_access | at most 5 | ns | tt temp=85 | 2.27414 | extracted |
| read_access | at most 5 | ns | ss_cold temp=-40 | 3.4283 | extracted |
| read_access | at most 5 | ns | ss_cold temp=85 | 3.52919 | extracted |
| read_access | at most 5 | ns | sf_cold temp=-40 | 2.68312 | extracted |
| read_access | at most 5 | ns | sf_cold temp=85 | 2.75525 | extracted |
| read_access | at most 5 | ns | fs_hot temp=-40 | 1.73537 | extracted |
| read_access | at most 5 | ns | fs_hot temp=85 | 1.94851 | extracted |
| read_access | at most 5 | ns | ff_hot temp=-40 | 1.44247 | extracted |
| read_access | at most 5 | ns | ff_hot temp=85 | 1.60121 | extracted |
| checkerboard_tt | at least 256 | bits | tt | 256.0 | extracted |
| checkerboard | at least 256 | bits | tt | 256.0 | extracted |
| checkerboard | at least 256 | bits | ss_cold | 256.0 | extracted |
| checkerboard | at least 256 | bits | sf_cold | 256.0 | extracted |
| checkerboard | at least 256 | bits | fs_hot | 256.0 | extracted |
| checkerboard | at least 256 | bits | ff_hot | 256.0 | extracted |
| read_snm | at least 80 | mV | ss_cold temp=-40, 3sigma of 200 samples | 180.2362476518805 | schematic |
| read_snm | at least 80 | mV | ss_cold temp=-40, 3sigma of 200 samples | 250.25543234811948 | schematic |
| read_snm | at least 80 | mV | ss_cold temp=85, 3sigma of 200 samples | 158.53806247119073 | schematic |
| read_snm | at least 80 | mV | ss_cold temp=85, 3sigma of 200 samples | 231.64617752880926 | schematic |
| write_margin | at least 250 | mV | tt, 3sigma of 200 samples | 586.5968914015516 | schematic |
| write_margin | at least 250 | mV | tt, 3sigma of 200 samples | 778.0489785984485 | schematic |
| write_margin | at least 250 | mV | ss_cold, 3sigma of 200 samples | 558.0891001711308 | schematic |
| write_margin | at least 250 | mV | ss_cold, 3sigma of 200 samples | 842.6575398288691 | schematic |
| write_margin | at least 250 | mV | sf_cold, 3sigma of 200 samples | 573.4917482741391 | schematic |
| write_margin | at least 250 | mV | sf_cold, 3sigma of 200 samples | 788.798891725861 | schematic |
| write_margin | at least 250 | mV | fs_hot, 3sigma of 200 samples | 732.9145674774447 | schematic |
| write_margin | at least 250 | mV | fs_hot, 3sigma of 200 samples | 908.3750625225553 | schematic |
| write_margin | at least 250 | mV | ff_hot, 3sigma of 200 samples | 758.9790135994837 | schematic |
| write_margin | at least 250 | mV | ff_hot, 3sigma of 200 samples | 939.6284964005162 | schematic |
| sense_margin | at most 0.1666 |  | tt, sigma of 100 samples | 0.011383543081611677 | schematic |
| sense_margin | at most 0.1666 |  | ss_cold, sigma of 100 samples | 0.014817402224302601 | schematic |
| sense_margin | at most 0.1666 |  | sf_cold, sigma of 100 samples | 0.018109110803709003 | schematic |
| sense_margin | at most 0.1666 |  | fs_hot, sigma of 100 samples | 0.008946075997753192 | schematic |
| sense_margin | at most 0.1666 |  | ff_hot, sigma of 100 samples | 0.01051915275806349 | schematic |
| array_leakage | at most 1 | uA | ff_hot | 0.457071 | extracted |
| average_power | at most 200 | uW | tt | 139.222 | extracted |
| model_agreement | at most 15 | % | tt | 1.54409 | model |
| logic_bench | at most 0 | failures | tt | 0.0 | model |
| logic_checked | at least 512 | bits | tt | 2304.0 | model |
| logic_reset | at most 0 | outputs | tt | 0.0 | model |
| flow_violations | at most 0 |  | tt | 0.0 | routed sequencer |
| flow_setup_slow | at least 0 | ns | tt | 0.231 | routed sequencer |
| flow_hold_slow | at least 0 | ns | tt | 0.405 | routed sequencer |
| flow_setup_fast | at least 0 | ns | tt | 0.094 | routed sequencer |
| flow_hold_fast | at least 0 | ns | tt | 0.141 | routed sequencer |
| hold_snm_low_vdd (stretch) | at least 60 | mV | ss_cold vdd=0.8, 3sigma of 200 samples | 346.7199615292545 | schematic |
| hold_snm_low_vdd (stretch) | at least 60 | mV | ss_cold vdd=0.8, 3sigma of 200 samples | 377.11214847074547 | schematic |
| reset_row0_kept | at least 16 | bits | tt | 16.0 | extracted |
| reset_row0_kept | at least 16 | bits | ss_cold | 16.0 | extracted |
| reset_row0_kept | at least 16 | bits | sf_cold | 16.0 | extracted |
| reset_row0_kept | at least 16 | bits | fs_hot | 16.0 | extracted |
| reset_row0_kept | at least 16 | bits | ff_hot | 16.0 | extracted |
| reset_wl0_quiet | at most 0.1 |  | tt | 4.98064e-08 | extracted |
| reset_wl0_quiet | at most 0.1 |  | ss_cold | 1.13747e-08 | extracted |
| reset_wl0_quiet | at most 0.1 |  | sf_cold | 1.32863e-08 | extracted |
| reset_wl0_quiet | at most 0.1 |  | fs_hot | 2.12543e-07 | extracted |
| reset_wl0_quiet | at most 0.1 |  | ff_hot | 2.88819e-06 | extracted |
| precharge_off_before_wordline | at least 50 | ps | tt | 491.317 | schematic |
| precharge_off_before_wordline | at least 50 | ps | ss_cold | 845.13 | schematic |
| precharge_off_before_wordline | at least 50 | ps | sf_cold | 704.948 | schematic |
| precharge_off_before_wordline | at least 50 | ps | fs_hot | 404.062 | schematic |
| precharge_off_before_wordline | at least 50 | ps | ff_hot | 352.728 | schematic |
| precharge_on_after_wordline | at least 0 | ps | tt | 234.915 | schematic |
| precharge_on_after_wordline | at least 0 | ps | ss_cold | 157.37 | schematic |
| precharge_on_after_wordline | at least 0 | ps | sf_cold | 200.291 | schematic |
| precharge_on_after_wordline | at least 0 | ps | fs_hot | 263.86 | schematic |
| precharge_on_after_wordline | at least 0 | ps | ff_hot | 270.198 | schematic |
| wordline_pair_skew | at most 30 | ps | tt | 9.391 | schematic |
| wordline_pair_skew | at most 30 | ps | ss_cold | 3.271 | schematic |
| wordline_pair_skew | at most 30 | ps | sf_cold | 10.04 | schematic |
| wordline_pair_skew | at most 30 | ps | fs_hot | 16.392 | schematic |
| wordline_pair_skew | at most 30 | ps | ff_hot | 14.239 | schematic |
| wordline_far_slew | at most 100 | ps | tt | 67.754 | schematic |
| wordline_far_slew | at most 100 | ps | ss_cold | 90.22 | schematic |
| wordline_far_slew | at most 100 | ps | sf_cold | 76.872 | schematic |
| wordline_far_slew | at most 100 | ps | fs_hot | 63.424 | schematic |
| wordline_far_slew | at most 100 | ps | ff_hot | 56.315 | schematic |
| read_snm_tt | at least 80 | mV | tt temp=-40, 3sigma of 200 samples | 164.7868468456075 | schematic |
| read_snm_tt | at least 80 | mV | tt temp=-40, 3sigma of 200 samples | 238.34474315439252 | schematic |
| read_snm_tt | at least 80 | mV | tt temp=85, 3sigma of 200 samples | 128.2360314032721 | schematic |
| read_snm_tt | at least 80 | mV | tt temp=85, 3sigma of 200 samples | 202.86560859672787 | schematic |
| read_snm_sf_cold | at least 80 | mV | sf_cold temp=-40, 3sigma of 200 samples | 164.02783575877282 | schematic |
| read_snm_sf_cold | at least 80 | mV | sf_cold temp=-40, 3sigma of 200 samples | 234.0193242412272 | schematic |
| read_snm_sf_cold | at least 80 | mV | sf_cold temp=85, 3sigma of 200 samples | 140.81733165612343 | schematic |
| read_snm_sf_cold | at least 80 | mV | sf_cold temp=85, 3sigma of 200 samples | 213.26103834387658 | schematic |
| read_snm_fs_hot | at least 80 | mV | fs_hot temp=-40, 3sigma of 200 samples | 157.54863711937534 | schematic |
| read_snm_fs_hot | at least 80 | mV | fs_hot temp=-40, 3sigma of 200 samples | 231.73806288062465 | schematic |
| read_snm_fs_hot | at least 80 | mV | fs_hot temp=85, 3sigma of 200 samples | 111.01334024757932 | schematic |
| read_snm_fs_hot | at least 80 | mV | fs_hot temp=85, 3sigma of 200 samples | 186.30300975242068 | schematic |
| read_snm_ff_hot | at least 80 | mV | ff_hot temp=-40, 3sigma of 200 samples | 140.8121080187177 | schematic |
| read_snm_ff_hot | at least 80 | mV | ff_hot temp=-40, 3sigma of 200 samples | 215.10210198128232 | schematic |
| read_snm_ff_hot | at least 80 | mV | ff_hot temp=85, 3sigma of 200 samples | 89.4201931257271 | schematic |
| read_snm_ff_hot | at least 80 | mV | ff_hot temp=85, 3sigma of 200 samples | 164.7702118742729 | schematic |
| ncurve_sinm | at least 0 | uA | tt | 66.6274 | schematic |
| ncurve_sinm | at least 0 | uA | ss_cold | 44.8286 | schematic |
| ncurve_sinm | at least 0 | uA | sf_cold | 48.5881 | schematic |
| ncurve_sinm | at least 0 | uA | fs_hot | 61.8151 | schematic |
| ncurve_sinm | at least 0 | uA | ff_hot | 57.5489 | schematic |
| ncurve_wti | at most 0 | uA | tt | -11.7943 | schematic |
| ncurve_wti | at most 0 | uA | ss_cold | -8.37333 | schematic |
| ncurve_wti | at most 0 | uA | sf_cold | -10.7566 | schematic |
| ncurve_wti | at most 0 | uA | fs_hot | -11.5152 | schematic |
| ncurve_wti | at most 0 | uA | ff_hot | -12.7604 | schematic |
| node_current_read_error | from -2 to 2 | % | tt | 0.00186726 | schematic |
| node_current_read_error | from -2 to 2 | % | ss_cold | 0.00213439 | schematic |
| node_current_read_error | from -2 to 2 | % | sf_cold | 0.00176484 | schematic |
| node_current_read_error | from -2 to 2 | % | fs_hot | 0.0448705 | schematic |
| node_current_read_error | from -2 to 2 | % | ff_hot | 0.141269 | schematic |
| node_current_write_error | from -2 to 2 | % | tt | -1.78842e-05 | schematic |
| node_current_write_error | from -2 to 2 | % | ss_cold | -5.62069e-05 | schematic |
| node_current_write_error | from -2 to 2 | % | sf_cold | 2.23108e-05 | schematic |
| node_current_write_error | from -2 to 2 | % | fs_hot | -5.00867e-05 | schematic |
| node_current_write_error | from -2 to 2 | % | ff_hot | -0.000182321 | schematic |
| cell_read_current | at least 20 | uA | ss_cold | 34.8477 | schematic |
| seq_skew_ra_slow | at most 0 | ns | tt | -0.208 | routed sequencer |
| seq_skew_wr_slow | at most 0 | ns | tt | -0.214 | routed sequencer |
| seq_skew_wd_slow | at most 0 | ns | tt | -0.221 | routed sequencer |
| seq_skew_ra_fast | at most 0 | ns | tt | -0.085 | routed sequencer |
| seq_skew_wr_fast | at most 0 | ns | tt | -0.089 | routed sequencer |
| seq_skew_wd_fast | at most 0 | ns | tt | -0.089 | routed sequencer |
| model_agreement_ss_cold | at most 15 | % | ss_cold | 1.23399 | model |
| skew_address_margin | at least 0 | ps | tt | 265.345 | schematic |
| skew_address_margin | at least 0 | ps | ss_cold | 420.749 | schematic |
| skew_address_margin | at least 0 | ps | sf_cold | 324.031 | schematic |
| skew_address_margin | at least 0 | ps | fs_hot | 226.17 | schematic |
| skew_address_margin | at least 0 | ps | ff_hot | 185.581 | schematic |
| skew_wordline_quiet | at most 0.1 |  | tt | 0.00406048 | schematic |
| skew_wordline_quiet | at most 0.1 |  | ss_cold | 0.0036104 | schematic |
| skew_wordline_quiet | at most 0.1 |  | sf_cold | 0.00404944 | schematic |
| skew_wordline_quiet | at most 0.1 |  | fs_hot | 0.00381837 | schematic |
| skew_wordline_quiet | at most 0.1 |  | ff_hot | 0.00428175 | schematic |
| skew_late_write_bitline | at least -5 | mV | tt | -0.0380454 | schematic |
| skew_late_write_bitline | at least -5 | mV | ss_cold | -0.0986706 | schematic |
| skew_late_write_bitline | at least -5 | mV | sf_cold | -0.0522242 | schematic |
| skew_late_write_bitline | at least -5 | mV | fs_hot | 0.0267165 | schematic |
| skew_late_write_bitline | at least -5 | mV | ff_hot | 0.0568708 | schematic |
| skew_column_bits | at least 18 | bits | tt | 18.0 | schematic |
| skew_column_bits | at least 18 | bits | ss_cold | 18.0 | schematic |
| skew_column_bits | at least 18 | bits | sf_cold | 18.0 | schematic |
| skew_column_bits | at least 18 | bits | fs_hot | 18.0 | schematic |
| skew_column_bits | at least 18 | bits | ff_hot | 18.0 | schematic |

![Read access at each corner](access_corners.png)
