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
| periphery (control, sae timer, replica column, decoder, 17 wordline drivers with the dummy row's, 16 columns of precharge, write driver, sense amplifier and latch), estimated | about 1590 um² (1039 transistors) | the sequencer's 1.53 um² a transistor, applied to the periphery's transistor count in spice/ |
| macro, estimated | about 6300 um² | the sum of the three lines above, before placement and routing |

The periphery is not drawn yet, so the macro's area is an estimate. It sums the drawn array, the
sequencer's standard cells and the periphery at the sequencer's density, and leaves out routing
between the blocks and any power ring. The sequencer alone is placed and routed by the stock OpenROAD
flow at 30% core utilisation (the README gives its figures).

![Corner of the drawn array](tg8t_array_corner.png)

![N-curve of the cell](ncurve.png)

![Read butterfly of the nominal cell at ss_cold (-40 and 85 C) and at ff_hot (85 C), the run of lowest nominal read SNM, with the largest square of the smaller lobe, from `signoff sim signoff/poisebank.toml read_snm --corner tt,ss_cold,sf_cold,fs_hot,ff_hot --samples 0 --at temp=-40,85 -j 2` at revision cab5b3e (`make butterfly-plot`)](butterfly.png)

## Figures

Every row of the specification and of the project's own, at each corner that the row names, from
the clean-clone run of revision 4c382db (bash .ci/run). The view is what the bench simulates: the schematic, the schematic with the drawn array's
extraction, the real-number model, or the routed sequencer.

A sampled row gives the figure that sign-off judges, mean minus 3 sigma for a lower bound and mean
plus 3 sigma for an upper one, or the sigma itself where the bound is on the sigma. Beside it stand
the mean and sigma of the samples and the least and greatest sample, as each sample's bench printed
it.

| row | limit | unit | corner | figure | statistic | mean | sigma | samples, least to greatest | view |
|---|---|---|---|---|---|---|---|---|---|
| read_access | at most 5 | ns | tt temp=-40 | 1.547 | one run | | | | extracted |
| read_access | at most 5 | ns | tt temp=85 | 1.621 | one run | | | | extracted |
| read_access | at most 5 | ns | ss_cold temp=-40 | 2.527 | one run | | | | extracted |
| read_access | at most 5 | ns | ss_cold temp=85 | 2.534 | one run | | | | extracted |
| read_access | at most 5 | ns | sf_cold temp=-40 | 1.99 | one run | | | | extracted |
| read_access | at most 5 | ns | sf_cold temp=85 | 1.993 | one run | | | | extracted |
| read_access | at most 5 | ns | fs_hot temp=-40 | 1.264 | one run | | | | extracted |
| read_access | at most 5 | ns | fs_hot temp=85 | 1.375 | one run | | | | extracted |
| read_access | at most 5 | ns | ff_hot temp=-40 | 1.043 | one run | | | | extracted |
| read_access | at most 5 | ns | ff_hot temp=85 | 1.129 | one run | | | | extracted |
| checkerboard_tt | at least 256 | bits | tt | 256 | one run | | | | extracted |
| checkerboard | at least 256 | bits | tt | 256 | one run | | | | extracted |
| checkerboard | at least 256 | bits | ss_cold | 256 | one run | | | | extracted |
| checkerboard | at least 256 | bits | sf_cold | 256 | one run | | | | extracted |
| checkerboard | at least 256 | bits | fs_hot | 256 | one run | | | | extracted |
| checkerboard | at least 256 | bits | ff_hot | 256 | one run | | | | extracted |
| read_snm | at least 80 | mV | ss_cold temp=-40 | 180.2 | mean - 3 sigma of 200 | 215.2 | 11.67 | 170.8 to 237.9 | schematic |
| read_snm | at least 80 | mV | ss_cold temp=85 | 158.5 | mean - 3 sigma of 200 | 195.1 | 12.18 | 150.4 to 219.9 | schematic |
| write_margin | at least 250 | mV | tt | 586.6 | mean - 3 sigma of 200 | 682.3 | 31.91 | 565.9 to 775.6 | schematic |
| write_margin | at least 250 | mV | ss_cold | 558.1 | mean - 3 sigma of 200 | 700.4 | 47.43 | 396.4 to 779.9 | schematic |
| write_margin | at least 250 | mV | sf_cold | 573.5 | mean - 3 sigma of 200 | 681.1 | 35.88 | 434.4 to 758.1 | schematic |
| write_margin | at least 250 | mV | fs_hot | 732.9 | mean - 3 sigma of 200 | 820.6 | 29.24 | 714.2 to 897 | schematic |
| write_margin | at least 250 | mV | ff_hot | 759 | mean - 3 sigma of 200 | 849.3 | 30.11 | 740.1 to 923 | schematic |
| sense_margin | at most 0.1666 |  | tt | 0.07813 | sigma of 100 | 0.01079 | 0.07813 | -0.1933 to 0.1611 | schematic |
| sense_margin | at most 0.1666 |  | ss_cold | 0.09049 | sigma of 100 | 0.01436 | 0.09049 | -0.2135 to 0.2123 | schematic |
| sense_margin | at most 0.1666 |  | sf_cold | 0.09516 | sigma of 100 | 0.01456 | 0.09516 | -0.2308 to 0.211 | schematic |
| sense_margin | at most 0.1666 |  | fs_hot | 0.06635 | sigma of 100 | 0.008344 | 0.06635 | -0.1621 to 0.1293 | schematic |
| sense_margin | at most 0.1666 |  | ff_hot | 0.07006 | sigma of 100 | 0.00818 | 0.07006 | -0.1806 to 0.1303 | schematic |
| array_leakage | at most 1 | uA | ff_hot | 0.4571 | one run | | | | extracted |
| average_power | at most 200 | uW | tt | 158.2 | one run | | | | extracted |
| model_agreement | at most 15 | % | tt | 1.507 | one run | | | | model |
| logic_bench | at most 0 | failures | tt | 0 | one run | | | | model |
| logic_checked | at least 512 | bits | tt | 2304 | one run | | | | model |
| logic_reset | at most 0 | outputs | tt | 0 | one run | | | | model |
| flow_violations | at most 0 |  | tt | 0 | one run | | | | routed sequencer |
| flow_setup_slow | at least 0 | ns | tt | 0.231 | one run | | | | routed sequencer |
| flow_hold_slow | at least 0 | ns | tt | 0.405 | one run | | | | routed sequencer |
| flow_setup_fast | at least 0 | ns | tt | 0.094 | one run | | | | routed sequencer |
| flow_hold_fast | at least 0 | ns | tt | 0.141 | one run | | | | routed sequencer |
| hold_snm_low_vdd (stretch) | at least 60 | mV | ss_cold vdd=0.8 | 346.7 | mean - 3 sigma of 200 | 361.9 | 5.065 | 343.3 to 368.9 | schematic |
| checkerboard_single_edges | at most 0 |  | tt | 0 | one run | | | | extracted |
| checkerboard_single_edges | at most 0 |  | ss_cold | 0 | one run | | | | extracted |
| checkerboard_single_edges | at most 0 |  | sf_cold | 0 | one run | | | | extracted |
| checkerboard_single_edges | at most 0 |  | fs_hot | 0 | one run | | | | extracted |
| checkerboard_single_edges | at most 0 |  | ff_hot | 0 | one run | | | | extracted |
| checkerboard_precharge_overlap | at most 0 | ps | tt | 0 | one run | | | | extracted |
| checkerboard_precharge_overlap | at most 0 | ps | ss_cold | 0 | one run | | | | extracted |
| checkerboard_precharge_overlap | at most 0 | ps | sf_cold | 0 | one run | | | | extracted |
| checkerboard_precharge_overlap | at most 0 | ps | fs_hot | 0 | one run | | | | extracted |
| checkerboard_precharge_overlap | at most 0 | ps | ff_hot | 0 | one run | | | | extracted |
| read_access_budget | at most 2.8 | ns | ss_cold temp=-40 | 2.527 | one run | | | | extracted |
| read_access_budget | at most 2.8 | ns | ss_cold temp=85 | 2.534 | one run | | | | extracted |
| sae_edge | at most 100 | ps | ss_cold temp=-40 | 71.75 | one run | | | | extracted |
| sae_edge | at most 100 | ps | ss_cold temp=85 | 80.34 | one run | | | | extracted |
| read_single_edges | at most 0 |  | tt temp=-40 | 0 | one run | | | | extracted |
| read_single_edges | at most 0 |  | tt temp=85 | 0 | one run | | | | extracted |
| read_single_edges | at most 0 |  | ss_cold temp=-40 | 0 | one run | | | | extracted |
| read_single_edges | at most 0 |  | ss_cold temp=85 | 0 | one run | | | | extracted |
| read_single_edges | at most 0 |  | sf_cold temp=-40 | 0 | one run | | | | extracted |
| read_single_edges | at most 0 |  | sf_cold temp=85 | 0 | one run | | | | extracted |
| read_single_edges | at most 0 |  | fs_hot temp=-40 | 0 | one run | | | | extracted |
| read_single_edges | at most 0 |  | fs_hot temp=85 | 0 | one run | | | | extracted |
| read_single_edges | at most 0 |  | ff_hot temp=-40 | 0 | one run | | | | extracted |
| read_single_edges | at most 0 |  | ff_hot temp=85 | 0 | one run | | | | extracted |
| precharge_wordline_overlap | at most 0 | ps | tt temp=-40 | 0 | one run | | | | extracted |
| precharge_wordline_overlap | at most 0 | ps | tt temp=85 | 0 | one run | | | | extracted |
| precharge_wordline_overlap | at most 0 | ps | ss_cold temp=-40 | 0 | one run | | | | extracted |
| precharge_wordline_overlap | at most 0 | ps | ss_cold temp=85 | 0 | one run | | | | extracted |
| precharge_wordline_overlap | at most 0 | ps | sf_cold temp=-40 | 0 | one run | | | | extracted |
| precharge_wordline_overlap | at most 0 | ps | sf_cold temp=85 | 0 | one run | | | | extracted |
| precharge_wordline_overlap | at most 0 | ps | fs_hot temp=-40 | 0 | one run | | | | extracted |
| precharge_wordline_overlap | at most 0 | ps | fs_hot temp=85 | 0 | one run | | | | extracted |
| precharge_wordline_overlap | at most 0 | ps | ff_hot temp=-40 | 0 | one run | | | | extracted |
| precharge_wordline_overlap | at most 0 | ps | ff_hot temp=85 | 0 | one run | | | | extracted |
| iso_after_sae | at least 0 | ps | tt temp=-40 | 216.6 | one run | | | | extracted |
| iso_after_sae | at least 0 | ps | tt temp=85 | 213 | one run | | | | extracted |
| iso_after_sae | at least 0 | ps | ss_cold temp=-40 | 364.7 | one run | | | | extracted |
| iso_after_sae | at least 0 | ps | ss_cold temp=85 | 356.9 | one run | | | | extracted |
| iso_after_sae | at least 0 | ps | sf_cold temp=-40 | 265.8 | one run | | | | extracted |
| iso_after_sae | at least 0 | ps | sf_cold temp=85 | 249.4 | one run | | | | extracted |
| iso_after_sae | at least 0 | ps | fs_hot temp=-40 | 180.2 | one run | | | | extracted |
| iso_after_sae | at least 0 | ps | fs_hot temp=85 | 186.1 | one run | | | | extracted |
| iso_after_sae | at least 0 | ps | ff_hot temp=-40 | 140.2 | one run | | | | extracted |
| iso_after_sae | at least 0 | ps | ff_hot temp=85 | 141.2 | one run | | | | extracted |
| read_close | at most 450 | ps | tt temp=-40 | 177.2 | one run | | | | extracted |
| read_close | at most 450 | ps | tt temp=85 | 186.9 | one run | | | | extracted |
| read_close | at most 450 | ps | ss_cold temp=-40 | 277.9 | one run | | | | extracted |
| read_close | at most 450 | ps | ss_cold temp=85 | 286.2 | one run | | | | extracted |
| read_close | at most 450 | ps | sf_cold temp=-40 | 227.6 | one run | | | | extracted |
| read_close | at most 450 | ps | sf_cold temp=85 | 229.8 | one run | | | | extracted |
| read_close | at most 450 | ps | fs_hot temp=-40 | 146.3 | one run | | | | extracted |
| read_close | at most 450 | ps | fs_hot temp=85 | 161.2 | one run | | | | extracted |
| read_close | at most 450 | ps | ff_hot temp=-40 | 122.8 | one run | | | | extracted |
| read_close | at most 450 | ps | ff_hot temp=85 | 134.8 | one run | | | | extracted |
| input_share | at least 0.8 |  | tt temp=-40 | 0.8552 | one run | | | | extracted |
| input_share | at least 0.8 |  | tt temp=85 | 0.8507 | one run | | | | extracted |
| input_share | at least 0.8 |  | ss_cold temp=-40 | 0.8597 | one run | | | | extracted |
| input_share | at least 0.8 |  | ss_cold temp=85 | 0.8608 | one run | | | | extracted |
| input_share | at least 0.8 |  | sf_cold temp=-40 | 0.8774 | one run | | | | extracted |
| input_share | at least 0.8 |  | sf_cold temp=85 | 0.8751 | one run | | | | extracted |
| input_share | at least 0.8 |  | fs_hot temp=-40 | 0.8348 | one run | | | | extracted |
| input_share | at least 0.8 |  | fs_hot temp=85 | 0.832 | one run | | | | extracted |
| input_share | at least 0.8 |  | ff_hot temp=-40 | 0.847 | one run | | | | extracted |
| input_share | at least 0.8 |  | ff_hot temp=85 | 0.8485 | one run | | | | extracted |
| write_inputs_high | at least 900 | mV | tt temp=-40 | 1168 | one run | | | | extracted |
| write_inputs_high | at least 900 | mV | tt temp=85 | 1158 | one run | | | | extracted |
| write_inputs_high | at least 900 | mV | ss_cold temp=-40 | 1056 | one run | | | | extracted |
| write_inputs_high | at least 900 | mV | ss_cold temp=85 | 1051 | one run | | | | extracted |
| write_inputs_high | at least 900 | mV | sf_cold temp=-40 | 1051 | one run | | | | extracted |
| write_inputs_high | at least 900 | mV | sf_cold temp=85 | 1045 | one run | | | | extracted |
| write_inputs_high | at least 900 | mV | fs_hot temp=-40 | 1280 | one run | | | | extracted |
| write_inputs_high | at least 900 | mV | fs_hot temp=85 | 1274 | one run | | | | extracted |
| write_inputs_high | at least 900 | mV | ff_hot temp=-40 | 1278 | one run | | | | extracted |
| write_inputs_high | at least 900 | mV | ff_hot temp=85 | 1267 | one run | | | | extracted |
| sense_split_ceiling | at least 0.05 |  | tt | 0.07813 | sigma of 100 | 0.01079 | 0.07813 | -0.1933 to 0.1611 | schematic |
| sense_split_ceiling | at least 0.05 |  | ss_cold | 0.09049 | sigma of 100 | 0.01436 | 0.09049 | -0.2135 to 0.2123 | schematic |
| sense_split_ceiling | at least 0.05 |  | sf_cold | 0.09516 | sigma of 100 | 0.01456 | 0.09516 | -0.2308 to 0.211 | schematic |
| sense_split_ceiling | at least 0.05 |  | fs_hot | 0.06635 | sigma of 100 | 0.008344 | 0.06635 | -0.1621 to 0.1293 | schematic |
| sense_split_ceiling | at least 0.05 |  | ff_hot | 0.07006 | sigma of 100 | 0.00818 | 0.07006 | -0.1806 to 0.1303 | schematic |
| sense_input_share | at least 0.8 |  | tt | 0.8414 | mean - 3 sigma of 100 | 0.8561 | 0.00492 | 0.8425 to 0.8669 | schematic |
| sense_input_share | at least 0.8 |  | ss_cold | 0.8627 | mean - 3 sigma of 100 | 0.8743 | 0.003877 | 0.8642 to 0.8859 | schematic |
| sense_input_share | at least 0.8 |  | sf_cold | 0.8695 | mean - 3 sigma of 100 | 0.8836 | 0.004685 | 0.8701 to 0.8948 | schematic |
| sense_input_share | at least 0.8 |  | fs_hot | 0.8213 | mean - 3 sigma of 100 | 0.8364 | 0.005024 | 0.8231 to 0.8464 | schematic |
| sense_input_share | at least 0.8 |  | ff_hot | 0.8316 | mean - 3 sigma of 100 | 0.8498 | 0.006074 | 0.8338 to 0.862 | schematic |
| average_power_budget | at most 120 | uW | tt | 158.2 | one run | | | | extracted |
| reset_row0_kept | at least 16 | bits | tt | 16 | one run | | | | extracted |
| reset_row0_kept | at least 16 | bits | ss_cold | 16 | one run | | | | extracted |
| reset_row0_kept | at least 16 | bits | sf_cold | 16 | one run | | | | extracted |
| reset_row0_kept | at least 16 | bits | fs_hot | 16 | one run | | | | extracted |
| reset_row0_kept | at least 16 | bits | ff_hot | 16 | one run | | | | extracted |
| reset_wl0_quiet | at most 0.1 |  | tt | 0.00118 | one run | | | | extracted |
| reset_wl0_quiet | at most 0.1 |  | ss_cold | 0.0008093 | one run | | | | extracted |
| reset_wl0_quiet | at most 0.1 |  | sf_cold | 0.001213 | one run | | | | extracted |
| reset_wl0_quiet | at most 0.1 |  | fs_hot | 0.001188 | one run | | | | extracted |
| reset_wl0_quiet | at most 0.1 |  | ff_hot | 0.00109 | one run | | | | extracted |
| precharge_off_before_wordline | at least 50 | ps | tt | 282.4 | one run | | | | schematic |
| precharge_off_before_wordline | at least 50 | ps | ss_cold | 486.9 | one run | | | | schematic |
| precharge_off_before_wordline | at least 50 | ps | sf_cold | 405.5 | one run | | | | schematic |
| precharge_off_before_wordline | at least 50 | ps | fs_hot | 224.1 | one run | | | | schematic |
| precharge_off_before_wordline | at least 50 | ps | ff_hot | 199.5 | one run | | | | schematic |
| precharge_on_after_wordline | at least 0 | ps | tt | 435.3 | one run | | | | schematic |
| precharge_on_after_wordline | at least 0 | ps | ss_cold | 489.8 | one run | | | | schematic |
| precharge_on_after_wordline | at least 0 | ps | sf_cold | 427.7 | one run | | | | schematic |
| precharge_on_after_wordline | at least 0 | ps | fs_hot | 440.2 | one run | | | | schematic |
| precharge_on_after_wordline | at least 0 | ps | ff_hot | 403.9 | one run | | | | schematic |
| wordline_pair_skew | at most 30 | ps | tt | 3.248 | one run | | | | extracted |
| wordline_pair_skew | at most 30 | ps | ss_cold | 11.69 | one run | | | | extracted |
| wordline_pair_skew | at most 30 | ps | sf_cold | 6.657 | one run | | | | extracted |
| wordline_pair_skew | at most 30 | ps | fs_hot | 6.051 | one run | | | | extracted |
| wordline_pair_skew | at most 30 | ps | ff_hot | 4.991 | one run | | | | extracted |
| wordline_far_slew | at most 100 | ps | tt | 62.72 | one run | | | | extracted |
| wordline_far_slew | at most 100 | ps | ss_cold | 81.01 | one run | | | | extracted |
| wordline_far_slew | at most 100 | ps | sf_cold | 71.12 | one run | | | | extracted |
| wordline_far_slew | at most 100 | ps | fs_hot | 61.89 | one run | | | | extracted |
| wordline_far_slew | at most 100 | ps | ff_hot | 52.9 | one run | | | | extracted |
| read_snm_tt | at least 80 | mV | tt temp=-40 | 164.8 | mean - 3 sigma of 200 | 201.6 | 12.26 | 158.1 to 227.4 | schematic |
| read_snm_tt | at least 80 | mV | tt temp=85 | 128.2 | mean - 3 sigma of 200 | 165.6 | 12.44 | 124.7 to 191.3 | schematic |
| read_snm_sf_cold | at least 80 | mV | sf_cold temp=-40 | 164 | mean - 3 sigma of 200 | 199 | 11.67 | 154.6 to 221.9 | schematic |
| read_snm_sf_cold | at least 80 | mV | sf_cold temp=85 | 140.8 | mean - 3 sigma of 200 | 177 | 12.07 | 133 to 201.4 | schematic |
| read_snm_fs_hot | at least 80 | mV | fs_hot temp=-40 | 157.5 | mean - 3 sigma of 200 | 194.6 | 12.36 | 154.5 to 221.4 | schematic |
| read_snm_fs_hot | at least 80 | mV | fs_hot temp=85 | 111 | mean - 3 sigma of 200 | 148.7 | 12.55 | 106.7 to 179.1 | schematic |
| read_snm_ff_hot | at least 80 | mV | ff_hot temp=-40 | 140.8 | mean - 3 sigma of 200 | 178 | 12.38 | 138.1 to 204.1 | schematic |
| read_snm_ff_hot | at least 80 | mV | ff_hot temp=85 | 89.42 | mean - 3 sigma of 200 | 127.1 | 12.56 | 85 to 158.4 | schematic |
| ncurve_sinm | at least 0 | uA | tt | 66.63 | one run | | | | schematic |
| ncurve_sinm | at least 0 | uA | ss_cold | 44.83 | one run | | | | schematic |
| ncurve_sinm | at least 0 | uA | sf_cold | 48.59 | one run | | | | schematic |
| ncurve_sinm | at least 0 | uA | fs_hot | 61.82 | one run | | | | schematic |
| ncurve_sinm | at least 0 | uA | ff_hot | 57.55 | one run | | | | schematic |
| ncurve_wti | at most 0 | uA | tt | -11.79 | one run | | | | schematic |
| ncurve_wti | at most 0 | uA | ss_cold | -8.373 | one run | | | | schematic |
| ncurve_wti | at most 0 | uA | sf_cold | -10.76 | one run | | | | schematic |
| ncurve_wti | at most 0 | uA | fs_hot | -11.52 | one run | | | | schematic |
| ncurve_wti | at most 0 | uA | ff_hot | -12.76 | one run | | | | schematic |
| node_current_read_error | from -2 to 2 | % | tt | 0.001867 | one run | | | | schematic |
| node_current_read_error | from -2 to 2 | % | ss_cold | 0.002134 | one run | | | | schematic |
| node_current_read_error | from -2 to 2 | % | sf_cold | 0.001765 | one run | | | | schematic |
| node_current_read_error | from -2 to 2 | % | fs_hot | 0.04487 | one run | | | | schematic |
| node_current_read_error | from -2 to 2 | % | ff_hot | 0.1413 | one run | | | | schematic |
| node_current_write_error | from -2 to 2 | % | tt | -1.788e-05 | one run | | | | schematic |
| node_current_write_error | from -2 to 2 | % | ss_cold | -5.621e-05 | one run | | | | schematic |
| node_current_write_error | from -2 to 2 | % | sf_cold | 2.231e-05 | one run | | | | schematic |
| node_current_write_error | from -2 to 2 | % | fs_hot | -5.009e-05 | one run | | | | schematic |
| node_current_write_error | from -2 to 2 | % | ff_hot | -0.0001823 | one run | | | | schematic |
| cell_read_current | at least 20 | uA | ss_cold | 34.85 | one run | | | | schematic |
| seq_skew_ra_slow | at most 0 | ns | tt | -0.208 | one run | | | | routed sequencer |
| seq_skew_wr_slow | at most 0 | ns | tt | -0.214 | one run | | | | routed sequencer |
| seq_skew_wd_slow | at most 0 | ns | tt | -0.221 | one run | | | | routed sequencer |
| seq_skew_ra_fast | at most 0 | ns | tt | -0.085 | one run | | | | routed sequencer |
| seq_skew_wr_fast | at most 0 | ns | tt | -0.089 | one run | | | | routed sequencer |
| seq_skew_wd_fast | at most 0 | ns | tt | -0.089 | one run | | | | routed sequencer |
| model_agreement_ss_cold | at most 15 | % | ss_cold | 2.368 | one run | | | | model |
| skew_address_margin | at least 0 | ps | tt | 143.6 | one run | | | | schematic |
| skew_address_margin | at least 0 | ps | ss_cold | 234.5 | one run | | | | schematic |
| skew_address_margin | at least 0 | ps | sf_cold | 170.4 | one run | | | | schematic |
| skew_address_margin | at least 0 | ps | fs_hot | 115.1 | one run | | | | schematic |
| skew_address_margin | at least 0 | ps | ff_hot | 97.57 | one run | | | | schematic |
| skew_wordline_quiet | at most 0.1 |  | tt | 0.01539 | one run | | | | schematic |
| skew_wordline_quiet | at most 0.1 |  | ss_cold | 0.01541 | one run | | | | schematic |
| skew_wordline_quiet | at most 0.1 |  | sf_cold | 0.01459 | one run | | | | schematic |
| skew_wordline_quiet | at most 0.1 |  | fs_hot | 0.01534 | one run | | | | schematic |
| skew_wordline_quiet | at most 0.1 |  | ff_hot | 0.01719 | one run | | | | schematic |
| skew_late_write_bitline | at least -5 | mV | tt | 0.2727 | one run | | | | schematic |
| skew_late_write_bitline | at least -5 | mV | ss_cold | 0.2115 | one run | | | | schematic |
| skew_late_write_bitline | at least -5 | mV | sf_cold | 0.2309 | one run | | | | schematic |
| skew_late_write_bitline | at least -5 | mV | fs_hot | 0.4276 | one run | | | | schematic |
| skew_late_write_bitline | at least -5 | mV | ff_hot | 0.3769 | one run | | | | schematic |
| skew_column_bits | at least 18 | bits | tt | 18 | one run | | | | schematic |
| skew_column_bits | at least 18 | bits | ss_cold | 18 | one run | | | | schematic |
| skew_column_bits | at least 18 | bits | sf_cold | 18 | one run | | | | schematic |
| skew_column_bits | at least 18 | bits | fs_hot | 18 | one run | | | | schematic |
| skew_column_bits | at least 18 | bits | ff_hot | 18 | one run | | | | schematic |
| skew_late_wr_column_bits | at least 18 | bits | tt | 18 | one run | | | | schematic |
| skew_late_wr_column_bits | at least 18 | bits | ss_cold | 18 | one run | | | | schematic |
| skew_late_wr_column_bits | at least 18 | bits | sf_cold | 18 | one run | | | | schematic |
| skew_late_wr_column_bits | at least 18 | bits | fs_hot | 18 | one run | | | | schematic |
| skew_late_wr_column_bits | at least 18 | bits | ff_hot | 18 | one run | | | | schematic |
| skew_late_wr_bitline | at least -5 | mV | tt | -0.7708 | one run | | | | schematic |
| skew_late_wr_bitline | at least -5 | mV | ss_cold | 0.2109 | one run | | | | schematic |
| skew_late_wr_bitline | at least -5 | mV | sf_cold | 0.1757 | one run | | | | schematic |
| skew_late_wr_bitline | at least -5 | mV | fs_hot | -4.266 | one run | | | | schematic |
| skew_late_wr_bitline | at least -5 | mV | ff_hot | -11.91 | one run | | | | schematic |
| skew_late_wr_wen_quiet | at most 0.1 |  | tt | 0.0003863 | one run | | | | schematic |
| skew_late_wr_wen_quiet | at most 0.1 |  | ss_cold | 0.0004188 | one run | | | | schematic |
| skew_late_wr_wen_quiet | at most 0.1 |  | sf_cold | 0.0003696 | one run | | | | schematic |
| skew_late_wr_wen_quiet | at most 0.1 |  | fs_hot | 0.0003672 | one run | | | | schematic |
| skew_late_wr_wen_quiet | at most 0.1 |  | ff_hot | 0.0003787 | one run | | | | schematic |
| skew_late_wr_split | at most 5 | mV | tt | -8.607 | one run | | | | schematic |
| skew_late_wr_split | at most 5 | mV | ss_cold | 2.253 | one run | | | | schematic |
| skew_late_wr_split | at most 5 | mV | sf_cold | 0.9323 | one run | | | | schematic |
| skew_late_wr_split | at most 5 | mV | fs_hot | -44.42 | one run | | | | schematic |
| skew_late_wr_split | at most 5 | mV | ff_hot | -97.43 | one run | | | | schematic |

![Read access at each corner](access_corners.png)
