# Sign-off results

Written by doc/gen_results.py from the tables that `make signoff` kept of its last whole run, on
revision 4c382db. Each table is the one that `signoff run` printed for its configuration.

## poisebank

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| clock to valid data, worst bit, extracted critical row and column, both temperature ends at every corner | at most 5 | 2.5338 | ns | ss_cold temp=85 | 1.0434 | 2.5338 | met on the schematic |
| checkerboard and its inverse written and read back, whole macro on transistors | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic |
| checkerboard and its inverse written and read back at every corner | at least 256 | 256 | bits | tt | 256 | 256 | met on the schematic |
| butterfly read SNM, mean minus 3 sigma of 200 fixed-seed samples | at least 80 | 158.54 | mV | ss_cold temp=85, 3sigma of 200 samples | 158.54 | 250.26 | met on the schematic |
| bitline voltage that flips the cell with WL and WLB on, mean minus 3 sigma of the same 200 samples | at least 250 | 558.09 | mV | ss_cold, 3sigma of 200 samples | 558.09 | 939.63 | met on the schematic |
| untrimmed sense-amplifier offset over the bitline split at sense enable; its sigma at most 1/6 | at most 0.1666 | 0.095158 |  | sf_cold, sigma of 100 samples | 0.066349 | 0.095158 | met on the schematic |
| array standby current, every wordline off and bitlines precharged, from a transient | at most 1 | 0.45705 | uA | ff_hot | 0.45705 | 0.45705 | met on the schematic |
| from the macro's analog supply, alternating reads and writes at 50 MHz | at most 200 | 158.22 | uW | tt | 158.22 | 158.22 | met on the schematic |
| model access time against the extracted transistors | at most 15 | 1.507 | % | tt | 1.507 | 1.507 | met on the schematic |
| self-checking bench of the sequencer and the model under Verilator | at most 0 | 0 | failures | tt | 0 | 0 | met |
| bits compared by that bench: the checkerboard and its inverse over all 256 bits | at least 512 | 2304 | bits | tt | 2304 | 2304 | met |
| sequencer outputs that are X or Z after reset | at most 0 | 0 | outputs | tt | 0 | 0 | met |
| detailed-route violations of the sequencer in the stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack, slow corner, 5% derate | at least 0 | 0.231 | ns | tt | 0.231 | 0.231 | met |
| worst hold slack, slow corner, 5% derate | at least 0 | 0.405 | ns | tt | 0.405 | 0.405 | met |
| worst setup slack, fast corner, 5% derate | at least 0 | 0.094 | ns | tt | 0.094 | 0.094 | met |
| worst hold slack, fast corner, 5% derate | at least 0 | 0.141 | ns | tt | 0.141 | 0.141 | met |
| hold SNM at 0.8 V, mean minus 3 sigma | at least 60 | 346.72 | mV | ss_cold vdd=0.8, 3sigma of 200 samples | 346.72 | 377.11 | met on the schematic (stretch) |
| rising edges of wlen, dwl, sae and the 16 wordlines missing or extra over every stretch: one each in a read, of wlen and the row's WL in a write, none elsewhere | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| time with pre_n under 50% of VDDA while any WL or the dummy row's dwl is over 10%, or its complement under 90%, summed over the stretches | at most 0 | 0 | ps | tt | 0 | 0 | met on the schematic |
| clock to valid data, worst of the 32 Q edges of the two reads of row 15, held well inside the locked 5 ns | at most 2.8 | 2.5338 | ns | ss_cold temp=85 | 2.5268 | 2.5338 | met on the schematic |
| 10 to 90% rise of sae, slowest of the six reads | at most 100 | 80.344 | ps | ss_cold temp=85 | 71.749 | 80.344 | met on the schematic |
| rising edges of wlen, dwl, sae and the 16 wordlines missing or extra: one each of wlen, dwl, sae and the row's WL in a read, of wlen and the row's WL in a write, none elsewhere | at most 0 | 0 |  | tt temp=-40 | 0 | 0 | met on the schematic |
| time with pre_n under 50% of VDDA while any WL or the dummy row's dwl is over 10%, or its complement under 90% | at most 0 | 0 | ps | tt temp=-40 | 0 | 0 | met on the schematic |
| iso falling through 90% of VDDA after sae has fallen through 10% at the end of every read, least over the reads; earlier, the latched amplifiers would sink the precharged bitlines | at least 0 | 140.2 | ps | ff_hot temp=-40 | 140.2 | 364.74 | met on the schematic |
| from iso rising through 90% of VDDA to the read row's WL under 10% and WLB over 90%, greatest over the reads | at most 450 | 286.2 | ps | ss_cold temp=85 | 122.75 | 286.2 | met on the schematic |
| split at the amplifier inputs over the split on the bitlines where iso starts to close (10% of VDDA), least over columns 0, 7 and 15 of the alternating and solid words | at least 0.8 | 0.83198 |  | fs_hot temp=85 | 0.83198 | 0.87744 | met on the schematic |
| lowest so or sob of the 16 columns over the write's cycle, far above the output latch's switching point | at least 900 | 1044.9 | mV | sf_cold temp=85 | 1044.9 | 1279.5 | met on the schematic |
| sigma of the untrimmed offset over the split at the amplifier's inputs where iso closes them, at least 0.05, so the split is held to at most 20 offset sigmas while the locked row keeps the floor of 6 | at least 0.05 | 0.066349 |  | fs_hot, sigma of 100 samples | 0.066349 | 0.095158 | met on the schematic |
| split at the amplifier inputs over the split on the bitlines where iso starts to close in the column read, mean minus 3 sigma | at least 0.8 | 0.82134 |  | fs_hot, 3sigma of 100 samples | 0.82134 | 0.89765 | met on the schematic |
| the design's budget, well inside the locked 200 uW, from the macro's analog supply, alternating reads and writes at 50 MHz | at most 120 | 158.22 | uW | tt | 158.22 | 158.22 | missed on the schematic |
| row 0 reads its pattern after a reset 1 ns into a read of row 15 that holds the inverse | at least 16 | 16 | bits | tt | 16 | 16 | met on the schematic |
| peak of WL0 from the reset to the next access, as a share of VDDA | at most 0.1 | 0.001213 |  | sf_cold | 0.00080926 | 0.001213 | met on the schematic |
| precharge off (pre_n at 90%) before either line of any wordline pair leaves its rail by 10%, worst of three accesses | at least 50 | 199.52 | ps | ff_hot | 199.52 | 486.93 | met on the schematic |
| wordline pair back within 10% of its rails before precharge turns on (pre_n at 90%), worst of three accesses | at least 0 | 403.89 | ps | ff_hot | 403.89 | 489.85 | met on the schematic |
| WL and WLB 50% crossings at the array's pins, rising and falling, of row 15 in a write and a read and of the dummy row in the read | at most 30 | 11.686 | ps | ss_cold | 3.2482 | 11.686 | met on the schematic |
| 10 to 90% edge of WL or WLB at the array's pins, both edges, in the same accesses | at most 100 | 81.01 | ps | ss_cold | 52.904 | 81.01 | met on the schematic |
| read SNM at typical, mean minus 3 sigma of 200 samples, at the specification's limit | at least 80 | 128.24 | mV | tt temp=85, 3sigma of 200 samples | 128.24 | 238.34 | met on the schematic |
| read SNM at sf_cold, mean minus 3 sigma of 200 samples, at the specification's limit | at least 80 | 140.82 | mV | sf_cold temp=85, 3sigma of 200 samples | 140.82 | 234.02 | met on the schematic |
| read SNM at fs_hot, mean minus 3 sigma of 200 samples, at the specification's limit | at least 80 | 111.01 | mV | fs_hot temp=85, 3sigma of 200 samples | 111.01 | 231.74 | met on the schematic |
| read SNM at ff_hot, mean minus 3 sigma of 200 samples, at the specification's limit | at least 80 | 89.42 | mV | ff_hot temp=85, 3sigma of 200 samples | 89.42 | 215.1 | met on the schematic |
| static current noise margin, peak current into q between the stable 0 and the metastable point; above 0 the cell keeps its 0 in a read | at least 0 | 44.829 | uA | ss_cold | 44.829 | 66.627 | met on the schematic |
| write trip current, peak current into q between the metastable point and the stable 1; below 0 the bitline can write the cell | at most 0 | -8.3733 | uA | ss_cold | -12.76 | -8.3733 | met on the schematic |
| I_READ from the node-current equations against the whole cell in ngspice; they differ only in V_H, taken as VDDA, and in the interpolation of 2 mV device sweeps | at least -2, at most 2 | 0.14127 | % | ff_hot | 0.0017648 | 0.14127 | met on the schematic |
| I_WRITE from the node-current equations against the whole cell in ngspice, node L held at 0 V | at least -2, at most 2 | -0.00018232 | % | ff_hot | -0.00018232 | 2.2311e-05 | met on the schematic |
| I_READ from the node-current equations, nominal cell, both bitlines at VDDA | at least 20 | 34.848 | uA | ss_cold | 34.848 | 34.848 | met on the schematic |
| routed ra[3:0], latest arrival after the rising edge of clk less the earliest rise of act, slow corner, 5% derate; access_ctrl's replica assumes the address settles before act | at most 0 | -0.208 | ns | tt | -0.208 | -0.208 | met |
| routed wr against the earliest rise of act, slow corner, 5% derate; iso closes on wr and pre_n before wen rises | at most 0 | -0.214 | ns | tt | -0.214 | -0.214 | met |
| routed wd[15:0] against the earliest rise of act, slow corner, 5% derate; the write drivers take wd as soon as wen rises | at most 0 | -0.221 | ns | tt | -0.221 | -0.221 | met |
| routed ra[3:0] against the earliest rise of act, fast corner, 5% derate | at most 0 | -0.085 | ns | tt | -0.085 | -0.085 | met |
| routed wr against the earliest rise of act, fast corner, 5% derate | at most 0 | -0.089 | ns | tt | -0.089 | -0.089 | met |
| routed wd[15:0] against the earliest rise of act, fast corner, 5% derate | at most 0 | -0.089 | ns | tt | -0.089 | -0.089 | met |
| model access time against the extracted transistors at ss_cold, held to the specification's 15% | at most 15 | 2.3678 | % | ss_cold | 2.3678 | 2.3678 | met on the schematic |
| ra changing with act, row 0 to row 15: wlen at 50% after the old row's predecoder lines are under 10% and the new row's over 90% | at least 0 | 97.566 | ps | ff_hot | 97.566 | 234.54 | met on the schematic |
| largest move of WL or WLB of a row while it is not selected, at the driver outputs of all 16 rows, as a share of VDDA | at most 0.1 | 0.017188 |  | ff_hot | 0.014591 | 0.017188 | met on the schematic |
| lowest bl before sae in the read of a 1 after a write of a 0 with wr falling at act's edge, less the same in a read of it alone | at least -5 | 0.21152 | mV | ss_cold | 0.21152 | 0.42765 | met on the schematic |
| column 15's 16 cells at the end of the run, row 0 written to 0 and the rest kept at 1, and Q after both reads of row 15 | at least 18 | 18 | bits | tt | 18 | 18 | met on the schematic |
| column 15's 16 cells at the end of the run and Q after both reads of row 15, with wr 0.25 ns after act's rise in the read that follows the write | at least 18 | 18 | bits | tt | 18 | 18 | met on the schematic |
| lowest bl before sae in the read of a 1 after a write of a 0 with wr 0.25 ns after act's rise, less the same in a read of it alone | at least -5 | -11.912 | mV | ff_hot | -11.912 | 0.21085 | missed on the schematic |
| peak of wen in the read after a write with wr 0.25 ns after act's rise, as a share of VDDA | at most 0.1 | 0.0004188 |  | ss_cold | 0.0003672 | 0.0004188 | met on the schematic |
| split at sae in a read of a 1 alone less the split in the read after a write of a 0 with wr 0.25 ns after act's rise | at most 5 | 2.2526 | mV | ss_cold | -97.428 | 2.2526 | met on the schematic |

## tg8t_array

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| array standby current on the extracted array, every wordline off and bitlines precharged, from a transient | at most 1 | 0.45705 | uA | ff_hot | 0.45705 | 0.45705 | met |
