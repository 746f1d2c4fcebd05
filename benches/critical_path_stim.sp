* critical_path_stim.sp: written by benches/gen_stimulus.py, do not edit by hand
.param tstop=150.000n

* clock and inputs
Vclk clk_source 0 pwl(0 0 10.000n 0 10.100n {vdd_logic} 20.000n {vdd_logic} 20.100n 0 30.000n 0 30.100n {vdd_logic} 40.000n {vdd_logic} 40.100n 0 50.000n 0 50.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 70.000n 0 70.100n {vdd_logic} 80.000n {vdd_logic} 80.100n 0 90.000n 0 90.100n {vdd_logic} 100.000n {vdd_logic} 100.100n 0 110.000n 0 110.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 130.000n 0 130.100n {vdd_logic} 140.000n {vdd_logic} 140.100n 0 150.000n 0)
Rsource_clk clk_source clk 200
Vce ce_source 0 pwl(0 {vdd_logic} 140.000n {vdd_logic} 140.100n 0 150.000n 0)
Rsource_ce ce_source ce 200
Vwe we_source 0 pwl(0 0 40.000n 0 40.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 150.000n 0)
Rsource_we we_source we 200
Va0 a0_source 0 pwl(0 0 20.000n 0 20.100n {vdd_logic} 100.000n {vdd_logic} 100.100n 0 120.000n 0 120.100n {vdd_logic} 150.000n {vdd_logic})
Rsource_a0 a0_source a0 200
Va1 a1_source 0 pwl(0 0 20.000n 0 20.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 80.000n 0 80.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 150.000n 0)
Rsource_a1 a1_source a1 200
Va2 a2_source 0 pwl(0 0 20.000n 0 20.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 80.000n 0 80.100n {vdd_logic} 150.000n {vdd_logic})
Rsource_a2 a2_source a2 200
Va3 a3_source 0 pwl(0 0 20.000n 0 20.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 80.000n 0 80.100n {vdd_logic} 150.000n {vdd_logic})
Rsource_a3 a3_source a3 200
Vd0 d0_source 0 pwl(0 0 150.000n 0)
Rsource_d0 d0_source d0 200
Vd1 d1_source 0 pwl(0 0 40.000n 0 40.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 150.000n 0)
Rsource_d1 d1_source d1 200
Vd2 d2_source 0 pwl(0 0 150.000n 0)
Rsource_d2 d2_source d2 200
Vd3 d3_source 0 pwl(0 0 40.000n 0 40.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 150.000n 0)
Rsource_d3 d3_source d3 200
Vd4 d4_source 0 pwl(0 0 150.000n 0)
Rsource_d4 d4_source d4 200
Vd5 d5_source 0 pwl(0 0 40.000n 0 40.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 150.000n 0)
Rsource_d5 d5_source d5 200
Vd6 d6_source 0 pwl(0 0 150.000n 0)
Rsource_d6 d6_source d6 200
Vd7 d7_source 0 pwl(0 0 40.000n 0 40.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 150.000n 0)
Rsource_d7 d7_source d7 200
Vd8 d8_source 0 pwl(0 0 150.000n 0)
Rsource_d8 d8_source d8 200
Vd9 d9_source 0 pwl(0 0 40.000n 0 40.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 150.000n 0)
Rsource_d9 d9_source d9 200
Vd10 d10_source 0 pwl(0 0 150.000n 0)
Rsource_d10 d10_source d10 200
Vd11 d11_source 0 pwl(0 0 40.000n 0 40.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 150.000n 0)
Rsource_d11 d11_source d11 200
Vd12 d12_source 0 pwl(0 0 150.000n 0)
Rsource_d12 d12_source d12 200
Vd13 d13_source 0 pwl(0 0 40.000n 0 40.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 150.000n 0)
Rsource_d13 d13_source d13 200
Vd14 d14_source 0 pwl(0 0 150.000n 0)
Rsource_d14 d14_source d14 200
Vd15 d15_source 0 pwl(0 0 40.000n 0 40.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 150.000n 0)
Rsource_d15 d15_source d15 200
Vrst_n rst_n_source 0 pwl(0 {vdd_logic} 150.000n {vdd_logic})
Rsource_rst_n rst_n_source rst_n 200

* output load
Rsource_clk_capture clk_source clk_capture 200
XCload_q0 q0 0 cparasitic c=20f
xcapture0 capture0 capture_n0 clk_capture q0 vdd vdd 0 sg13g2_dfrbp_1
XCload_q1 q1 0 cparasitic c=20f
xcapture1 capture1 capture_n1 clk_capture q1 vdd vdd 0 sg13g2_dfrbp_1
XCload_q2 q2 0 cparasitic c=20f
xcapture2 capture2 capture_n2 clk_capture q2 vdd vdd 0 sg13g2_dfrbp_1
XCload_q3 q3 0 cparasitic c=20f
xcapture3 capture3 capture_n3 clk_capture q3 vdd vdd 0 sg13g2_dfrbp_1
XCload_q4 q4 0 cparasitic c=20f
xcapture4 capture4 capture_n4 clk_capture q4 vdd vdd 0 sg13g2_dfrbp_1
XCload_q5 q5 0 cparasitic c=20f
xcapture5 capture5 capture_n5 clk_capture q5 vdd vdd 0 sg13g2_dfrbp_1
XCload_q6 q6 0 cparasitic c=20f
xcapture6 capture6 capture_n6 clk_capture q6 vdd vdd 0 sg13g2_dfrbp_1
XCload_q7 q7 0 cparasitic c=20f
xcapture7 capture7 capture_n7 clk_capture q7 vdd vdd 0 sg13g2_dfrbp_1
XCload_q8 q8 0 cparasitic c=20f
xcapture8 capture8 capture_n8 clk_capture q8 vdd vdd 0 sg13g2_dfrbp_1
XCload_q9 q9 0 cparasitic c=20f
xcapture9 capture9 capture_n9 clk_capture q9 vdd vdd 0 sg13g2_dfrbp_1
XCload_q10 q10 0 cparasitic c=20f
xcapture10 capture10 capture_n10 clk_capture q10 vdd vdd 0 sg13g2_dfrbp_1
XCload_q11 q11 0 cparasitic c=20f
xcapture11 capture11 capture_n11 clk_capture q11 vdd vdd 0 sg13g2_dfrbp_1
XCload_q12 q12 0 cparasitic c=20f
xcapture12 capture12 capture_n12 clk_capture q12 vdd vdd 0 sg13g2_dfrbp_1
XCload_q13 q13 0 cparasitic c=20f
xcapture13 capture13 capture_n13 clk_capture q13 vdd vdd 0 sg13g2_dfrbp_1
XCload_q14 q14 0 cparasitic c=20f
xcapture14 capture14 capture_n14 clk_capture q14 vdd vdd 0 sg13g2_dfrbp_1
XCload_q15 q15 0 cparasitic c=20f
xcapture15 capture15 capture_n15 clk_capture q15 vdd vdd 0 sg13g2_dfrbp_1

* initial state
.ic v(xdut.xcore.xarray.xr0c0_q)=0 v(xdut.xcore.xarray.xr0c0_qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c1_q)='vdd' v(xdut.xcore.xarray.xr0c1_qb)=0
.ic v(xdut.xcore.xarray.xr0c2_q)=0 v(xdut.xcore.xarray.xr0c2_qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c3_q)='vdd' v(xdut.xcore.xarray.xr0c3_qb)=0
.ic v(xdut.xcore.xarray.xr0c4_q)=0 v(xdut.xcore.xarray.xr0c4_qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c5_q)='vdd' v(xdut.xcore.xarray.xr0c5_qb)=0
.ic v(xdut.xcore.xarray.xr0c6_q)=0 v(xdut.xcore.xarray.xr0c6_qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c7_q)='vdd' v(xdut.xcore.xarray.xr0c7_qb)=0
.ic v(xdut.xcore.xarray.xr0c8_q)=0 v(xdut.xcore.xarray.xr0c8_qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c9_q)='vdd' v(xdut.xcore.xarray.xr0c9_qb)=0
.ic v(xdut.xcore.xarray.xr0c10_q)=0 v(xdut.xcore.xarray.xr0c10_qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c11_q)='vdd' v(xdut.xcore.xarray.xr0c11_qb)=0
.ic v(xdut.xcore.xarray.xr0c12_q)=0 v(xdut.xcore.xarray.xr0c12_qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c13_q)='vdd' v(xdut.xcore.xarray.xr0c13_qb)=0
.ic v(xdut.xcore.xarray.xr0c14_q)=0 v(xdut.xcore.xarray.xr0c14_qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c15_q)='vdd' v(xdut.xcore.xarray.xr0c15_qb)=0
.ic v(xdut.xcore.xarray.xr1c0_q)='vdd' v(xdut.xcore.xarray.xr1c0_qb)=0
.ic v(xdut.xcore.xarray.xr1c1_q)=0 v(xdut.xcore.xarray.xr1c1_qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c2_q)='vdd' v(xdut.xcore.xarray.xr1c2_qb)=0
.ic v(xdut.xcore.xarray.xr1c3_q)=0 v(xdut.xcore.xarray.xr1c3_qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c4_q)='vdd' v(xdut.xcore.xarray.xr1c4_qb)=0
.ic v(xdut.xcore.xarray.xr1c5_q)=0 v(xdut.xcore.xarray.xr1c5_qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c6_q)='vdd' v(xdut.xcore.xarray.xr1c6_qb)=0
.ic v(xdut.xcore.xarray.xr1c7_q)=0 v(xdut.xcore.xarray.xr1c7_qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c8_q)='vdd' v(xdut.xcore.xarray.xr1c8_qb)=0
.ic v(xdut.xcore.xarray.xr1c9_q)=0 v(xdut.xcore.xarray.xr1c9_qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c10_q)='vdd' v(xdut.xcore.xarray.xr1c10_qb)=0
.ic v(xdut.xcore.xarray.xr1c11_q)=0 v(xdut.xcore.xarray.xr1c11_qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c12_q)='vdd' v(xdut.xcore.xarray.xr1c12_qb)=0
.ic v(xdut.xcore.xarray.xr1c13_q)=0 v(xdut.xcore.xarray.xr1c13_qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c14_q)='vdd' v(xdut.xcore.xarray.xr1c14_qb)=0
.ic v(xdut.xcore.xarray.xr1c15_q)=0 v(xdut.xcore.xarray.xr1c15_qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c0_q)=0 v(xdut.xcore.xarray.xr2c0_qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c1_q)='vdd' v(xdut.xcore.xarray.xr2c1_qb)=0
.ic v(xdut.xcore.xarray.xr2c2_q)=0 v(xdut.xcore.xarray.xr2c2_qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c3_q)='vdd' v(xdut.xcore.xarray.xr2c3_qb)=0
.ic v(xdut.xcore.xarray.xr2c4_q)=0 v(xdut.xcore.xarray.xr2c4_qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c5_q)='vdd' v(xdut.xcore.xarray.xr2c5_qb)=0
.ic v(xdut.xcore.xarray.xr2c6_q)=0 v(xdut.xcore.xarray.xr2c6_qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c7_q)='vdd' v(xdut.xcore.xarray.xr2c7_qb)=0
.ic v(xdut.xcore.xarray.xr2c8_q)=0 v(xdut.xcore.xarray.xr2c8_qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c9_q)='vdd' v(xdut.xcore.xarray.xr2c9_qb)=0
.ic v(xdut.xcore.xarray.xr2c10_q)=0 v(xdut.xcore.xarray.xr2c10_qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c11_q)='vdd' v(xdut.xcore.xarray.xr2c11_qb)=0
.ic v(xdut.xcore.xarray.xr2c12_q)=0 v(xdut.xcore.xarray.xr2c12_qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c13_q)='vdd' v(xdut.xcore.xarray.xr2c13_qb)=0
.ic v(xdut.xcore.xarray.xr2c14_q)=0 v(xdut.xcore.xarray.xr2c14_qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c15_q)='vdd' v(xdut.xcore.xarray.xr2c15_qb)=0
.ic v(xdut.xcore.xarray.xr3c0_q)='vdd' v(xdut.xcore.xarray.xr3c0_qb)=0
.ic v(xdut.xcore.xarray.xr3c1_q)=0 v(xdut.xcore.xarray.xr3c1_qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c2_q)='vdd' v(xdut.xcore.xarray.xr3c2_qb)=0
.ic v(xdut.xcore.xarray.xr3c3_q)=0 v(xdut.xcore.xarray.xr3c3_qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c4_q)='vdd' v(xdut.xcore.xarray.xr3c4_qb)=0
.ic v(xdut.xcore.xarray.xr3c5_q)=0 v(xdut.xcore.xarray.xr3c5_qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c6_q)='vdd' v(xdut.xcore.xarray.xr3c6_qb)=0
.ic v(xdut.xcore.xarray.xr3c7_q)=0 v(xdut.xcore.xarray.xr3c7_qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c8_q)='vdd' v(xdut.xcore.xarray.xr3c8_qb)=0
.ic v(xdut.xcore.xarray.xr3c9_q)=0 v(xdut.xcore.xarray.xr3c9_qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c10_q)='vdd' v(xdut.xcore.xarray.xr3c10_qb)=0
.ic v(xdut.xcore.xarray.xr3c11_q)=0 v(xdut.xcore.xarray.xr3c11_qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c12_q)='vdd' v(xdut.xcore.xarray.xr3c12_qb)=0
.ic v(xdut.xcore.xarray.xr3c13_q)=0 v(xdut.xcore.xarray.xr3c13_qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c14_q)='vdd' v(xdut.xcore.xarray.xr3c14_qb)=0
.ic v(xdut.xcore.xarray.xr3c15_q)=0 v(xdut.xcore.xarray.xr3c15_qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c0_q)=0 v(xdut.xcore.xarray.xr4c0_qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c1_q)='vdd' v(xdut.xcore.xarray.xr4c1_qb)=0
.ic v(xdut.xcore.xarray.xr4c2_q)=0 v(xdut.xcore.xarray.xr4c2_qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c3_q)='vdd' v(xdut.xcore.xarray.xr4c3_qb)=0
.ic v(xdut.xcore.xarray.xr4c4_q)=0 v(xdut.xcore.xarray.xr4c4_qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c5_q)='vdd' v(xdut.xcore.xarray.xr4c5_qb)=0
.ic v(xdut.xcore.xarray.xr4c6_q)=0 v(xdut.xcore.xarray.xr4c6_qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c7_q)='vdd' v(xdut.xcore.xarray.xr4c7_qb)=0
.ic v(xdut.xcore.xarray.xr4c8_q)=0 v(xdut.xcore.xarray.xr4c8_qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c9_q)='vdd' v(xdut.xcore.xarray.xr4c9_qb)=0
.ic v(xdut.xcore.xarray.xr4c10_q)=0 v(xdut.xcore.xarray.xr4c10_qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c11_q)='vdd' v(xdut.xcore.xarray.xr4c11_qb)=0
.ic v(xdut.xcore.xarray.xr4c12_q)=0 v(xdut.xcore.xarray.xr4c12_qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c13_q)='vdd' v(xdut.xcore.xarray.xr4c13_qb)=0
.ic v(xdut.xcore.xarray.xr4c14_q)=0 v(xdut.xcore.xarray.xr4c14_qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c15_q)='vdd' v(xdut.xcore.xarray.xr4c15_qb)=0
.ic v(xdut.xcore.xarray.xr5c0_q)='vdd' v(xdut.xcore.xarray.xr5c0_qb)=0
.ic v(xdut.xcore.xarray.xr5c1_q)=0 v(xdut.xcore.xarray.xr5c1_qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c2_q)='vdd' v(xdut.xcore.xarray.xr5c2_qb)=0
.ic v(xdut.xcore.xarray.xr5c3_q)=0 v(xdut.xcore.xarray.xr5c3_qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c4_q)='vdd' v(xdut.xcore.xarray.xr5c4_qb)=0
.ic v(xdut.xcore.xarray.xr5c5_q)=0 v(xdut.xcore.xarray.xr5c5_qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c6_q)='vdd' v(xdut.xcore.xarray.xr5c6_qb)=0
.ic v(xdut.xcore.xarray.xr5c7_q)=0 v(xdut.xcore.xarray.xr5c7_qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c8_q)='vdd' v(xdut.xcore.xarray.xr5c8_qb)=0
.ic v(xdut.xcore.xarray.xr5c9_q)=0 v(xdut.xcore.xarray.xr5c9_qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c10_q)='vdd' v(xdut.xcore.xarray.xr5c10_qb)=0
.ic v(xdut.xcore.xarray.xr5c11_q)=0 v(xdut.xcore.xarray.xr5c11_qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c12_q)='vdd' v(xdut.xcore.xarray.xr5c12_qb)=0
.ic v(xdut.xcore.xarray.xr5c13_q)=0 v(xdut.xcore.xarray.xr5c13_qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c14_q)='vdd' v(xdut.xcore.xarray.xr5c14_qb)=0
.ic v(xdut.xcore.xarray.xr5c15_q)=0 v(xdut.xcore.xarray.xr5c15_qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c0_q)=0 v(xdut.xcore.xarray.xr6c0_qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c1_q)='vdd' v(xdut.xcore.xarray.xr6c1_qb)=0
.ic v(xdut.xcore.xarray.xr6c2_q)=0 v(xdut.xcore.xarray.xr6c2_qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c3_q)='vdd' v(xdut.xcore.xarray.xr6c3_qb)=0
.ic v(xdut.xcore.xarray.xr6c4_q)=0 v(xdut.xcore.xarray.xr6c4_qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c5_q)='vdd' v(xdut.xcore.xarray.xr6c5_qb)=0
.ic v(xdut.xcore.xarray.xr6c6_q)=0 v(xdut.xcore.xarray.xr6c6_qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c7_q)='vdd' v(xdut.xcore.xarray.xr6c7_qb)=0
.ic v(xdut.xcore.xarray.xr6c8_q)=0 v(xdut.xcore.xarray.xr6c8_qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c9_q)='vdd' v(xdut.xcore.xarray.xr6c9_qb)=0
.ic v(xdut.xcore.xarray.xr6c10_q)=0 v(xdut.xcore.xarray.xr6c10_qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c11_q)='vdd' v(xdut.xcore.xarray.xr6c11_qb)=0
.ic v(xdut.xcore.xarray.xr6c12_q)=0 v(xdut.xcore.xarray.xr6c12_qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c13_q)='vdd' v(xdut.xcore.xarray.xr6c13_qb)=0
.ic v(xdut.xcore.xarray.xr6c14_q)=0 v(xdut.xcore.xarray.xr6c14_qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c15_q)='vdd' v(xdut.xcore.xarray.xr6c15_qb)=0
.ic v(xdut.xcore.xarray.xr7c0_q)='vdd' v(xdut.xcore.xarray.xr7c0_qb)=0
.ic v(xdut.xcore.xarray.xr7c1_q)=0 v(xdut.xcore.xarray.xr7c1_qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c2_q)='vdd' v(xdut.xcore.xarray.xr7c2_qb)=0
.ic v(xdut.xcore.xarray.xr7c3_q)=0 v(xdut.xcore.xarray.xr7c3_qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c4_q)='vdd' v(xdut.xcore.xarray.xr7c4_qb)=0
.ic v(xdut.xcore.xarray.xr7c5_q)=0 v(xdut.xcore.xarray.xr7c5_qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c6_q)='vdd' v(xdut.xcore.xarray.xr7c6_qb)=0
.ic v(xdut.xcore.xarray.xr7c7_q)=0 v(xdut.xcore.xarray.xr7c7_qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c8_q)='vdd' v(xdut.xcore.xarray.xr7c8_qb)=0
.ic v(xdut.xcore.xarray.xr7c9_q)=0 v(xdut.xcore.xarray.xr7c9_qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c10_q)='vdd' v(xdut.xcore.xarray.xr7c10_qb)=0
.ic v(xdut.xcore.xarray.xr7c11_q)=0 v(xdut.xcore.xarray.xr7c11_qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c12_q)='vdd' v(xdut.xcore.xarray.xr7c12_qb)=0
.ic v(xdut.xcore.xarray.xr7c13_q)=0 v(xdut.xcore.xarray.xr7c13_qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c14_q)='vdd' v(xdut.xcore.xarray.xr7c14_qb)=0
.ic v(xdut.xcore.xarray.xr7c15_q)=0 v(xdut.xcore.xarray.xr7c15_qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c0_q)=0 v(xdut.xcore.xarray.xr8c0_qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c1_q)='vdd' v(xdut.xcore.xarray.xr8c1_qb)=0
.ic v(xdut.xcore.xarray.xr8c2_q)=0 v(xdut.xcore.xarray.xr8c2_qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c3_q)='vdd' v(xdut.xcore.xarray.xr8c3_qb)=0
.ic v(xdut.xcore.xarray.xr8c4_q)=0 v(xdut.xcore.xarray.xr8c4_qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c5_q)='vdd' v(xdut.xcore.xarray.xr8c5_qb)=0
.ic v(xdut.xcore.xarray.xr8c6_q)=0 v(xdut.xcore.xarray.xr8c6_qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c7_q)='vdd' v(xdut.xcore.xarray.xr8c7_qb)=0
.ic v(xdut.xcore.xarray.xr8c8_q)=0 v(xdut.xcore.xarray.xr8c8_qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c9_q)='vdd' v(xdut.xcore.xarray.xr8c9_qb)=0
.ic v(xdut.xcore.xarray.xr8c10_q)=0 v(xdut.xcore.xarray.xr8c10_qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c11_q)='vdd' v(xdut.xcore.xarray.xr8c11_qb)=0
.ic v(xdut.xcore.xarray.xr8c12_q)=0 v(xdut.xcore.xarray.xr8c12_qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c13_q)='vdd' v(xdut.xcore.xarray.xr8c13_qb)=0
.ic v(xdut.xcore.xarray.xr8c14_q)=0 v(xdut.xcore.xarray.xr8c14_qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c15_q)='vdd' v(xdut.xcore.xarray.xr8c15_qb)=0
.ic v(xdut.xcore.xarray.xr9c0_q)='vdd' v(xdut.xcore.xarray.xr9c0_qb)=0
.ic v(xdut.xcore.xarray.xr9c1_q)=0 v(xdut.xcore.xarray.xr9c1_qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c2_q)='vdd' v(xdut.xcore.xarray.xr9c2_qb)=0
.ic v(xdut.xcore.xarray.xr9c3_q)=0 v(xdut.xcore.xarray.xr9c3_qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c4_q)='vdd' v(xdut.xcore.xarray.xr9c4_qb)=0
.ic v(xdut.xcore.xarray.xr9c5_q)=0 v(xdut.xcore.xarray.xr9c5_qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c6_q)='vdd' v(xdut.xcore.xarray.xr9c6_qb)=0
.ic v(xdut.xcore.xarray.xr9c7_q)=0 v(xdut.xcore.xarray.xr9c7_qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c8_q)='vdd' v(xdut.xcore.xarray.xr9c8_qb)=0
.ic v(xdut.xcore.xarray.xr9c9_q)=0 v(xdut.xcore.xarray.xr9c9_qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c10_q)='vdd' v(xdut.xcore.xarray.xr9c10_qb)=0
.ic v(xdut.xcore.xarray.xr9c11_q)=0 v(xdut.xcore.xarray.xr9c11_qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c12_q)='vdd' v(xdut.xcore.xarray.xr9c12_qb)=0
.ic v(xdut.xcore.xarray.xr9c13_q)=0 v(xdut.xcore.xarray.xr9c13_qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c14_q)='vdd' v(xdut.xcore.xarray.xr9c14_qb)=0
.ic v(xdut.xcore.xarray.xr9c15_q)=0 v(xdut.xcore.xarray.xr9c15_qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c0_q)=0 v(xdut.xcore.xarray.xr10c0_qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c1_q)='vdd' v(xdut.xcore.xarray.xr10c1_qb)=0
.ic v(xdut.xcore.xarray.xr10c2_q)=0 v(xdut.xcore.xarray.xr10c2_qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c3_q)='vdd' v(xdut.xcore.xarray.xr10c3_qb)=0
.ic v(xdut.xcore.xarray.xr10c4_q)=0 v(xdut.xcore.xarray.xr10c4_qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c5_q)='vdd' v(xdut.xcore.xarray.xr10c5_qb)=0
.ic v(xdut.xcore.xarray.xr10c6_q)=0 v(xdut.xcore.xarray.xr10c6_qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c7_q)='vdd' v(xdut.xcore.xarray.xr10c7_qb)=0
.ic v(xdut.xcore.xarray.xr10c8_q)=0 v(xdut.xcore.xarray.xr10c8_qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c9_q)='vdd' v(xdut.xcore.xarray.xr10c9_qb)=0
.ic v(xdut.xcore.xarray.xr10c10_q)=0 v(xdut.xcore.xarray.xr10c10_qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c11_q)='vdd' v(xdut.xcore.xarray.xr10c11_qb)=0
.ic v(xdut.xcore.xarray.xr10c12_q)=0 v(xdut.xcore.xarray.xr10c12_qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c13_q)='vdd' v(xdut.xcore.xarray.xr10c13_qb)=0
.ic v(xdut.xcore.xarray.xr10c14_q)=0 v(xdut.xcore.xarray.xr10c14_qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c15_q)='vdd' v(xdut.xcore.xarray.xr10c15_qb)=0
.ic v(xdut.xcore.xarray.xr11c0_q)='vdd' v(xdut.xcore.xarray.xr11c0_qb)=0
.ic v(xdut.xcore.xarray.xr11c1_q)=0 v(xdut.xcore.xarray.xr11c1_qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c2_q)='vdd' v(xdut.xcore.xarray.xr11c2_qb)=0
.ic v(xdut.xcore.xarray.xr11c3_q)=0 v(xdut.xcore.xarray.xr11c3_qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c4_q)='vdd' v(xdut.xcore.xarray.xr11c4_qb)=0
.ic v(xdut.xcore.xarray.xr11c5_q)=0 v(xdut.xcore.xarray.xr11c5_qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c6_q)='vdd' v(xdut.xcore.xarray.xr11c6_qb)=0
.ic v(xdut.xcore.xarray.xr11c7_q)=0 v(xdut.xcore.xarray.xr11c7_qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c8_q)='vdd' v(xdut.xcore.xarray.xr11c8_qb)=0
.ic v(xdut.xcore.xarray.xr11c9_q)=0 v(xdut.xcore.xarray.xr11c9_qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c10_q)='vdd' v(xdut.xcore.xarray.xr11c10_qb)=0
.ic v(xdut.xcore.xarray.xr11c11_q)=0 v(xdut.xcore.xarray.xr11c11_qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c12_q)='vdd' v(xdut.xcore.xarray.xr11c12_qb)=0
.ic v(xdut.xcore.xarray.xr11c13_q)=0 v(xdut.xcore.xarray.xr11c13_qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c14_q)='vdd' v(xdut.xcore.xarray.xr11c14_qb)=0
.ic v(xdut.xcore.xarray.xr11c15_q)=0 v(xdut.xcore.xarray.xr11c15_qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c0_q)=0 v(xdut.xcore.xarray.xr12c0_qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c1_q)='vdd' v(xdut.xcore.xarray.xr12c1_qb)=0
.ic v(xdut.xcore.xarray.xr12c2_q)=0 v(xdut.xcore.xarray.xr12c2_qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c3_q)='vdd' v(xdut.xcore.xarray.xr12c3_qb)=0
.ic v(xdut.xcore.xarray.xr12c4_q)=0 v(xdut.xcore.xarray.xr12c4_qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c5_q)='vdd' v(xdut.xcore.xarray.xr12c5_qb)=0
.ic v(xdut.xcore.xarray.xr12c6_q)=0 v(xdut.xcore.xarray.xr12c6_qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c7_q)='vdd' v(xdut.xcore.xarray.xr12c7_qb)=0
.ic v(xdut.xcore.xarray.xr12c8_q)=0 v(xdut.xcore.xarray.xr12c8_qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c9_q)='vdd' v(xdut.xcore.xarray.xr12c9_qb)=0
.ic v(xdut.xcore.xarray.xr12c10_q)=0 v(xdut.xcore.xarray.xr12c10_qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c11_q)='vdd' v(xdut.xcore.xarray.xr12c11_qb)=0
.ic v(xdut.xcore.xarray.xr12c12_q)=0 v(xdut.xcore.xarray.xr12c12_qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c13_q)='vdd' v(xdut.xcore.xarray.xr12c13_qb)=0
.ic v(xdut.xcore.xarray.xr12c14_q)=0 v(xdut.xcore.xarray.xr12c14_qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c15_q)='vdd' v(xdut.xcore.xarray.xr12c15_qb)=0
.ic v(xdut.xcore.xarray.xr13c0_q)=0 v(xdut.xcore.xarray.xr13c0_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c1_q)=0 v(xdut.xcore.xarray.xr13c1_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c2_q)=0 v(xdut.xcore.xarray.xr13c2_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c3_q)=0 v(xdut.xcore.xarray.xr13c3_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c4_q)=0 v(xdut.xcore.xarray.xr13c4_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c5_q)=0 v(xdut.xcore.xarray.xr13c5_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c6_q)=0 v(xdut.xcore.xarray.xr13c6_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c7_q)=0 v(xdut.xcore.xarray.xr13c7_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c8_q)=0 v(xdut.xcore.xarray.xr13c8_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c9_q)=0 v(xdut.xcore.xarray.xr13c9_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c10_q)=0 v(xdut.xcore.xarray.xr13c10_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c11_q)=0 v(xdut.xcore.xarray.xr13c11_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c12_q)=0 v(xdut.xcore.xarray.xr13c12_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c13_q)=0 v(xdut.xcore.xarray.xr13c13_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c14_q)=0 v(xdut.xcore.xarray.xr13c14_qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c15_q)=0 v(xdut.xcore.xarray.xr13c15_qb)='vdd'
.ic v(xdut.xcore.xarray.xr14c0_q)='vdd' v(xdut.xcore.xarray.xr14c0_qb)=0
.ic v(xdut.xcore.xarray.xr14c1_q)='vdd' v(xdut.xcore.xarray.xr14c1_qb)=0
.ic v(xdut.xcore.xarray.xr14c2_q)='vdd' v(xdut.xcore.xarray.xr14c2_qb)=0
.ic v(xdut.xcore.xarray.xr14c3_q)='vdd' v(xdut.xcore.xarray.xr14c3_qb)=0
.ic v(xdut.xcore.xarray.xr14c4_q)='vdd' v(xdut.xcore.xarray.xr14c4_qb)=0
.ic v(xdut.xcore.xarray.xr14c5_q)='vdd' v(xdut.xcore.xarray.xr14c5_qb)=0
.ic v(xdut.xcore.xarray.xr14c6_q)='vdd' v(xdut.xcore.xarray.xr14c6_qb)=0
.ic v(xdut.xcore.xarray.xr14c7_q)='vdd' v(xdut.xcore.xarray.xr14c7_qb)=0
.ic v(xdut.xcore.xarray.xr14c8_q)='vdd' v(xdut.xcore.xarray.xr14c8_qb)=0
.ic v(xdut.xcore.xarray.xr14c9_q)='vdd' v(xdut.xcore.xarray.xr14c9_qb)=0
.ic v(xdut.xcore.xarray.xr14c10_q)='vdd' v(xdut.xcore.xarray.xr14c10_qb)=0
.ic v(xdut.xcore.xarray.xr14c11_q)='vdd' v(xdut.xcore.xarray.xr14c11_qb)=0
.ic v(xdut.xcore.xarray.xr14c12_q)='vdd' v(xdut.xcore.xarray.xr14c12_qb)=0
.ic v(xdut.xcore.xarray.xr14c13_q)='vdd' v(xdut.xcore.xarray.xr14c13_qb)=0
.ic v(xdut.xcore.xarray.xr14c14_q)='vdd' v(xdut.xcore.xarray.xr14c14_qb)=0
.ic v(xdut.xcore.xarray.xr14c15_q)='vdd' v(xdut.xcore.xarray.xr14c15_qb)=0
.ic v(xdut.xcore.xarray.xr15c0_q)='vdd' v(xdut.xcore.xarray.xr15c0_qb)=0
.ic v(xdut.xcore.xarray.xr15c1_q)=0 v(xdut.xcore.xarray.xr15c1_qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c2_q)='vdd' v(xdut.xcore.xarray.xr15c2_qb)=0
.ic v(xdut.xcore.xarray.xr15c3_q)=0 v(xdut.xcore.xarray.xr15c3_qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c4_q)='vdd' v(xdut.xcore.xarray.xr15c4_qb)=0
.ic v(xdut.xcore.xarray.xr15c5_q)=0 v(xdut.xcore.xarray.xr15c5_qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c6_q)='vdd' v(xdut.xcore.xarray.xr15c6_qb)=0
.ic v(xdut.xcore.xarray.xr15c7_q)=0 v(xdut.xcore.xarray.xr15c7_qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c8_q)='vdd' v(xdut.xcore.xarray.xr15c8_qb)=0
.ic v(xdut.xcore.xarray.xr15c9_q)=0 v(xdut.xcore.xarray.xr15c9_qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c10_q)='vdd' v(xdut.xcore.xarray.xr15c10_qb)=0
.ic v(xdut.xcore.xarray.xr15c11_q)=0 v(xdut.xcore.xarray.xr15c11_qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c12_q)='vdd' v(xdut.xcore.xarray.xr15c12_qb)=0
.ic v(xdut.xcore.xarray.xr15c13_q)=0 v(xdut.xcore.xarray.xr15c13_qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c14_q)='vdd' v(xdut.xcore.xarray.xr15c14_qb)=0
.ic v(xdut.xcore.xarray.xr15c15_q)=0 v(xdut.xcore.xarray.xr15c15_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw0_q)='vdd' v(xdut.xcore.xarray.xdw0_qb)=0
.ic v(xdut.xcore.xarray.xde0_q)=0 v(xdut.xcore.xarray.xde0_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw1_q)='vdd' v(xdut.xcore.xarray.xdw1_qb)=0
.ic v(xdut.xcore.xarray.xde1_q)=0 v(xdut.xcore.xarray.xde1_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw2_q)='vdd' v(xdut.xcore.xarray.xdw2_qb)=0
.ic v(xdut.xcore.xarray.xde2_q)=0 v(xdut.xcore.xarray.xde2_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw3_q)='vdd' v(xdut.xcore.xarray.xdw3_qb)=0
.ic v(xdut.xcore.xarray.xde3_q)=0 v(xdut.xcore.xarray.xde3_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw4_q)='vdd' v(xdut.xcore.xarray.xdw4_qb)=0
.ic v(xdut.xcore.xarray.xde4_q)=0 v(xdut.xcore.xarray.xde4_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw5_q)='vdd' v(xdut.xcore.xarray.xdw5_qb)=0
.ic v(xdut.xcore.xarray.xde5_q)=0 v(xdut.xcore.xarray.xde5_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw6_q)='vdd' v(xdut.xcore.xarray.xdw6_qb)=0
.ic v(xdut.xcore.xarray.xde6_q)=0 v(xdut.xcore.xarray.xde6_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw7_q)='vdd' v(xdut.xcore.xarray.xdw7_qb)=0
.ic v(xdut.xcore.xarray.xde7_q)=0 v(xdut.xcore.xarray.xde7_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw8_q)='vdd' v(xdut.xcore.xarray.xdw8_qb)=0
.ic v(xdut.xcore.xarray.xde8_q)=0 v(xdut.xcore.xarray.xde8_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw9_q)='vdd' v(xdut.xcore.xarray.xdw9_qb)=0
.ic v(xdut.xcore.xarray.xde9_q)=0 v(xdut.xcore.xarray.xde9_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw10_q)='vdd' v(xdut.xcore.xarray.xdw10_qb)=0
.ic v(xdut.xcore.xarray.xde10_q)=0 v(xdut.xcore.xarray.xde10_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw11_q)='vdd' v(xdut.xcore.xarray.xdw11_qb)=0
.ic v(xdut.xcore.xarray.xde11_q)=0 v(xdut.xcore.xarray.xde11_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw12_q)='vdd' v(xdut.xcore.xarray.xdw12_qb)=0
.ic v(xdut.xcore.xarray.xde12_q)=0 v(xdut.xcore.xarray.xde12_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw13_q)='vdd' v(xdut.xcore.xarray.xdw13_qb)=0
.ic v(xdut.xcore.xarray.xde13_q)=0 v(xdut.xcore.xarray.xde13_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw14_q)='vdd' v(xdut.xcore.xarray.xdw14_qb)=0
.ic v(xdut.xcore.xarray.xde14_q)=0 v(xdut.xcore.xarray.xde14_qb)='vdd'
.ic v(xdut.xcore.xarray.xdw15_q)='vdd' v(xdut.xcore.xarray.xdw15_qb)=0
.ic v(xdut.xcore.xarray.xde15_q)=0 v(xdut.xcore.xarray.xde15_qb)='vdd'
.ic v(xdut.xcore.xarray.xdt0_q)='vdd' v(xdut.xcore.xarray.xdt0_qb)=0
.ic v(xdut.xcore.xarray.xdt1_q)=0 v(xdut.xcore.xarray.xdt1_qb)='vdd'
.ic v(xdut.xcore.xarray.xdt2_q)='vdd' v(xdut.xcore.xarray.xdt2_qb)=0
.ic v(xdut.xcore.xarray.xdt3_q)=0 v(xdut.xcore.xarray.xdt3_qb)='vdd'
.ic v(xdut.xcore.xarray.xdt4_q)='vdd' v(xdut.xcore.xarray.xdt4_qb)=0
.ic v(xdut.xcore.xarray.xdt5_q)=0 v(xdut.xcore.xarray.xdt5_qb)='vdd'
.ic v(xdut.xcore.xarray.xdt6_q)='vdd' v(xdut.xcore.xarray.xdt6_qb)=0
.ic v(xdut.xcore.xarray.xdt7_q)=0 v(xdut.xcore.xarray.xdt7_qb)='vdd'
.ic v(xdut.xcore.xarray.xdt8_q)='vdd' v(xdut.xcore.xarray.xdt8_qb)=0
.ic v(xdut.xcore.xarray.xdt9_q)=0 v(xdut.xcore.xarray.xdt9_qb)='vdd'
.ic v(xdut.xcore.xarray.xdt10_q)='vdd' v(xdut.xcore.xarray.xdt10_qb)=0
.ic v(xdut.xcore.xarray.xdt11_q)=0 v(xdut.xcore.xarray.xdt11_qb)='vdd'
.ic v(xdut.xcore.xarray.xdt12_q)='vdd' v(xdut.xcore.xarray.xdt12_qb)=0
.ic v(xdut.xcore.xarray.xdt13_q)=0 v(xdut.xcore.xarray.xdt13_qb)='vdd'
.ic v(xdut.xcore.xarray.xdt14_q)='vdd' v(xdut.xcore.xarray.xdt14_qb)=0
.ic v(xdut.xcore.xarray.xdt15_q)=0 v(xdut.xcore.xarray.xdt15_qb)='vdd'
.ic v(xdut.xcore.xarray.xdtw_q)='vdd' v(xdut.xcore.xarray.xdtw_qb)=0
.ic v(xdut.xcore.xarray.xdte_q)=0 v(xdut.xcore.xarray.xdte_qb)='vdd'
.ic v(xdut.xcore.xarray.xdd0_q)='vdd' v(xdut.xcore.xarray.xdd0_qb)=0
.ic v(xdut.xcore.xarray.xdd1_q)=0 v(xdut.xcore.xarray.xdd1_qb)='vdd'
.ic v(xdut.xcore.xarray.xdd2_q)='vdd' v(xdut.xcore.xarray.xdd2_qb)=0
.ic v(xdut.xcore.xarray.xdd3_q)=0 v(xdut.xcore.xarray.xdd3_qb)='vdd'
.ic v(xdut.xcore.xarray.xdd4_q)='vdd' v(xdut.xcore.xarray.xdd4_qb)=0
.ic v(xdut.xcore.xarray.xdd5_q)=0 v(xdut.xcore.xarray.xdd5_qb)='vdd'
.ic v(xdut.xcore.xarray.xdd6_q)='vdd' v(xdut.xcore.xarray.xdd6_qb)=0
.ic v(xdut.xcore.xarray.xdd7_q)=0 v(xdut.xcore.xarray.xdd7_qb)='vdd'
.ic v(xdut.xcore.xarray.xdd8_q)='vdd' v(xdut.xcore.xarray.xdd8_qb)=0
.ic v(xdut.xcore.xarray.xdd9_q)=0 v(xdut.xcore.xarray.xdd9_qb)='vdd'
.ic v(xdut.xcore.xarray.xdd10_q)='vdd' v(xdut.xcore.xarray.xdd10_qb)=0
.ic v(xdut.xcore.xarray.xdd11_q)=0 v(xdut.xcore.xarray.xdd11_qb)='vdd'
.ic v(xdut.xcore.xarray.xdd12_q)='vdd' v(xdut.xcore.xarray.xdd12_qb)=0
.ic v(xdut.xcore.xarray.xdd13_q)=0 v(xdut.xcore.xarray.xdd13_qb)='vdd'
.ic v(xdut.xcore.xarray.xdd14_q)='vdd' v(xdut.xcore.xarray.xdd14_qb)=0
.ic v(xdut.xcore.xarray.xdd15_q)=0 v(xdut.xcore.xarray.xdd15_qb)='vdd'
.ic v(xdut.xcore.xarray.xddw_q)='vdd' v(xdut.xcore.xarray.xddw_qb)=0
.ic v(xdut.xcore.xarray.xdde_q)=0 v(xdut.xcore.xarray.xdde_qb)='vdd'
.ic v(xdut.xcore.xlatch0.state)='vdd' v(xdut.xcore.xlatch0.state_n)=0
.ic v(xdut.xcore.xlatch1.state)=0 v(xdut.xcore.xlatch1.state_n)='vdd'
.ic v(xdut.xcore.xlatch2.state)='vdd' v(xdut.xcore.xlatch2.state_n)=0
.ic v(xdut.xcore.xlatch3.state)=0 v(xdut.xcore.xlatch3.state_n)='vdd'
.ic v(xdut.xcore.xlatch4.state)='vdd' v(xdut.xcore.xlatch4.state_n)=0
.ic v(xdut.xcore.xlatch5.state)=0 v(xdut.xcore.xlatch5.state_n)='vdd'
.ic v(xdut.xcore.xlatch6.state)='vdd' v(xdut.xcore.xlatch6.state_n)=0
.ic v(xdut.xcore.xlatch7.state)=0 v(xdut.xcore.xlatch7.state_n)='vdd'
.ic v(xdut.xcore.xlatch8.state)='vdd' v(xdut.xcore.xlatch8.state_n)=0
.ic v(xdut.xcore.xlatch9.state)=0 v(xdut.xcore.xlatch9.state_n)='vdd'
.ic v(xdut.xcore.xlatch10.state)='vdd' v(xdut.xcore.xlatch10.state_n)=0
.ic v(xdut.xcore.xlatch11.state)=0 v(xdut.xcore.xlatch11.state_n)='vdd'
.ic v(xdut.xcore.xlatch12.state)='vdd' v(xdut.xcore.xlatch12.state_n)=0
.ic v(xdut.xcore.xlatch13.state)=0 v(xdut.xcore.xlatch13.state_n)='vdd'
.ic v(xdut.xcore.xlatch14.state)='vdd' v(xdut.xcore.xlatch14.state_n)=0
.ic v(xdut.xcore.xlatch15.state)=0 v(xdut.xcore.xlatch15.state_n)='vdd'
.ic v(xdut.xseq.x31.net5)=0 v(xdut.xseq.x31.net2)='vdd_logic' v(xdut.xseq.x31.net1)='vdd_logic'
.ic v(xdut.xseq.x32.net5)=0 v(xdut.xseq.x32.net2)='vdd_logic' v(xdut.xseq.x32.net1)='vdd_logic'
.ic v(xdut.xseq.x33.net5)=0 v(xdut.xseq.x33.net2)='vdd_logic' v(xdut.xseq.x33.net1)='vdd_logic'
.ic v(xdut.xseq.x34.net5)=0 v(xdut.xseq.x34.net2)='vdd_logic' v(xdut.xseq.x34.net1)='vdd_logic'
.ic v(xdut.xseq.x35.net5)=0 v(xdut.xseq.x35.net2)='vdd_logic' v(xdut.xseq.x35.net1)='vdd_logic'
.ic v(xdut.xseq.x36.net5)=0 v(xdut.xseq.x36.net2)='vdd_logic' v(xdut.xseq.x36.net1)='vdd_logic'
.ic v(xdut.xseq.x37.net5)=0 v(xdut.xseq.x37.net2)='vdd_logic' v(xdut.xseq.x37.net1)='vdd_logic'
.ic v(xdut.xseq.x38.net5)=0 v(xdut.xseq.x38.net2)='vdd_logic' v(xdut.xseq.x38.net1)='vdd_logic'
.ic v(xdut.xseq.x39.net5)=0 v(xdut.xseq.x39.net2)='vdd_logic' v(xdut.xseq.x39.net1)='vdd_logic'
.ic v(xdut.xseq.x40.net5)=0 v(xdut.xseq.x40.net2)='vdd_logic' v(xdut.xseq.x40.net1)='vdd_logic'
.ic v(xdut.xseq.x41.net5)=0 v(xdut.xseq.x41.net2)='vdd_logic' v(xdut.xseq.x41.net1)='vdd_logic'
.ic v(xdut.xseq.x42.net5)=0 v(xdut.xseq.x42.net2)='vdd_logic' v(xdut.xseq.x42.net1)='vdd_logic'
.ic v(xdut.xseq.x43.net5)=0 v(xdut.xseq.x43.net2)='vdd_logic' v(xdut.xseq.x43.net1)='vdd_logic'
.ic v(xdut.xseq.x44.net5)=0 v(xdut.xseq.x44.net2)='vdd_logic' v(xdut.xseq.x44.net1)='vdd_logic'
.ic v(xdut.xseq.x45.net5)=0 v(xdut.xseq.x45.net2)='vdd_logic' v(xdut.xseq.x45.net1)='vdd_logic'
.ic v(xdut.xseq.x46.net5)=0 v(xdut.xseq.x46.net2)='vdd_logic' v(xdut.xseq.x46.net1)='vdd_logic'
.ic v(xdut.xseq.x47.net5)=0 v(xdut.xseq.x47.net2)='vdd_logic' v(xdut.xseq.x47.net1)='vdd_logic'
.ic v(xdut.xseq.x48.net5)=0 v(xdut.xseq.x48.net2)='vdd_logic' v(xdut.xseq.x48.net1)='vdd_logic'
.ic v(xdut.xseq.x49.net5)=0 v(xdut.xseq.x49.net2)='vdd_logic' v(xdut.xseq.x49.net1)='vdd_logic'
.ic v(xdut.xseq.x50.net5)='vdd_logic' v(xdut.xseq.x50.net2)=0 v(xdut.xseq.x50.net1)=0
.ic v(xdut.xseq.x51.net5)='vdd_logic' v(xdut.xseq.x51.net2)=0 v(xdut.xseq.x51.net1)=0
.ic v(xdut.xseq.x52.net5)=0 v(xdut.xseq.x52.net2)='vdd_logic' v(xdut.xseq.x52.net1)='vdd_logic'
.ic v(xdut.xseq.x53.net5)=0 v(xdut.xseq.x53.net2)='vdd_logic' v(xdut.xseq.x53.net1)='vdd_logic'
.ic v(xdut.xseq.x53.net4)=0 v(xdut.xseq.x53.net6)='vdd_logic'
.ic v(xdut.xseq.x54.net5)=0 v(xdut.xseq.x54.net2)='vdd_logic' v(xdut.xseq.x54.net1)='vdd_logic'
.ic v(xdut.xseq.x55.net5)=0 v(xdut.xseq.x55.net2)='vdd_logic' v(xdut.xseq.x55.net1)='vdd_logic'

* saved nodes
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xdut.xcore.xarray.xr0c0_q) v(xdut.xcore.xarray.xr0c0_qb) v(xdut.xcore.xarray.xr0c1_q) v(xdut.xcore.xarray.xr0c1_qb) v(xdut.xcore.xarray.xr0c2_q) v(xdut.xcore.xarray.xr0c2_qb) v(xdut.xcore.xarray.xr0c3_q) v(xdut.xcore.xarray.xr0c3_qb)
.save v(xdut.xcore.xarray.xr0c4_q) v(xdut.xcore.xarray.xr0c4_qb) v(xdut.xcore.xarray.xr0c5_q) v(xdut.xcore.xarray.xr0c5_qb) v(xdut.xcore.xarray.xr0c6_q) v(xdut.xcore.xarray.xr0c6_qb) v(xdut.xcore.xarray.xr0c7_q) v(xdut.xcore.xarray.xr0c7_qb)
.save v(xdut.xcore.xarray.xr0c8_q) v(xdut.xcore.xarray.xr0c8_qb) v(xdut.xcore.xarray.xr0c9_q) v(xdut.xcore.xarray.xr0c9_qb) v(xdut.xcore.xarray.xr0c10_q) v(xdut.xcore.xarray.xr0c10_qb) v(xdut.xcore.xarray.xr0c11_q) v(xdut.xcore.xarray.xr0c11_qb)
.save v(xdut.xcore.xarray.xr0c12_q) v(xdut.xcore.xarray.xr0c12_qb) v(xdut.xcore.xarray.xr0c13_q) v(xdut.xcore.xarray.xr0c13_qb) v(xdut.xcore.xarray.xr0c14_q) v(xdut.xcore.xarray.xr0c14_qb) v(xdut.xcore.xarray.xr0c15_q) v(xdut.xcore.xarray.xr0c15_qb)
.save v(xdut.xcore.xarray.xr1c0_q) v(xdut.xcore.xarray.xr1c0_qb) v(xdut.xcore.xarray.xr1c1_q) v(xdut.xcore.xarray.xr1c1_qb) v(xdut.xcore.xarray.xr1c2_q) v(xdut.xcore.xarray.xr1c2_qb) v(xdut.xcore.xarray.xr1c3_q) v(xdut.xcore.xarray.xr1c3_qb)
.save v(xdut.xcore.xarray.xr1c4_q) v(xdut.xcore.xarray.xr1c4_qb) v(xdut.xcore.xarray.xr1c5_q) v(xdut.xcore.xarray.xr1c5_qb) v(xdut.xcore.xarray.xr1c6_q) v(xdut.xcore.xarray.xr1c6_qb) v(xdut.xcore.xarray.xr1c7_q) v(xdut.xcore.xarray.xr1c7_qb)
.save v(xdut.xcore.xarray.xr1c8_q) v(xdut.xcore.xarray.xr1c8_qb) v(xdut.xcore.xarray.xr1c9_q) v(xdut.xcore.xarray.xr1c9_qb) v(xdut.xcore.xarray.xr1c10_q) v(xdut.xcore.xarray.xr1c10_qb) v(xdut.xcore.xarray.xr1c11_q) v(xdut.xcore.xarray.xr1c11_qb)
.save v(xdut.xcore.xarray.xr1c12_q) v(xdut.xcore.xarray.xr1c12_qb) v(xdut.xcore.xarray.xr1c13_q) v(xdut.xcore.xarray.xr1c13_qb) v(xdut.xcore.xarray.xr1c14_q) v(xdut.xcore.xarray.xr1c14_qb) v(xdut.xcore.xarray.xr1c15_q) v(xdut.xcore.xarray.xr1c15_qb)
.save v(xdut.xcore.xarray.xr2c0_q) v(xdut.xcore.xarray.xr2c0_qb) v(xdut.xcore.xarray.xr2c1_q) v(xdut.xcore.xarray.xr2c1_qb) v(xdut.xcore.xarray.xr2c2_q) v(xdut.xcore.xarray.xr2c2_qb) v(xdut.xcore.xarray.xr2c3_q) v(xdut.xcore.xarray.xr2c3_qb)
.save v(xdut.xcore.xarray.xr2c4_q) v(xdut.xcore.xarray.xr2c4_qb) v(xdut.xcore.xarray.xr2c5_q) v(xdut.xcore.xarray.xr2c5_qb) v(xdut.xcore.xarray.xr2c6_q) v(xdut.xcore.xarray.xr2c6_qb) v(xdut.xcore.xarray.xr2c7_q) v(xdut.xcore.xarray.xr2c7_qb)
.save v(xdut.xcore.xarray.xr2c8_q) v(xdut.xcore.xarray.xr2c8_qb) v(xdut.xcore.xarray.xr2c9_q) v(xdut.xcore.xarray.xr2c9_qb) v(xdut.xcore.xarray.xr2c10_q) v(xdut.xcore.xarray.xr2c10_qb) v(xdut.xcore.xarray.xr2c11_q) v(xdut.xcore.xarray.xr2c11_qb)
.save v(xdut.xcore.xarray.xr2c12_q) v(xdut.xcore.xarray.xr2c12_qb) v(xdut.xcore.xarray.xr2c13_q) v(xdut.xcore.xarray.xr2c13_qb) v(xdut.xcore.xarray.xr2c14_q) v(xdut.xcore.xarray.xr2c14_qb) v(xdut.xcore.xarray.xr2c15_q) v(xdut.xcore.xarray.xr2c15_qb)
.save v(xdut.xcore.xarray.xr3c0_q) v(xdut.xcore.xarray.xr3c0_qb) v(xdut.xcore.xarray.xr3c1_q) v(xdut.xcore.xarray.xr3c1_qb) v(xdut.xcore.xarray.xr3c2_q) v(xdut.xcore.xarray.xr3c2_qb) v(xdut.xcore.xarray.xr3c3_q) v(xdut.xcore.xarray.xr3c3_qb)
.save v(xdut.xcore.xarray.xr3c4_q) v(xdut.xcore.xarray.xr3c4_qb) v(xdut.xcore.xarray.xr3c5_q) v(xdut.xcore.xarray.xr3c5_qb) v(xdut.xcore.xarray.xr3c6_q) v(xdut.xcore.xarray.xr3c6_qb) v(xdut.xcore.xarray.xr3c7_q) v(xdut.xcore.xarray.xr3c7_qb)
.save v(xdut.xcore.xarray.xr3c8_q) v(xdut.xcore.xarray.xr3c8_qb) v(xdut.xcore.xarray.xr3c9_q) v(xdut.xcore.xarray.xr3c9_qb) v(xdut.xcore.xarray.xr3c10_q) v(xdut.xcore.xarray.xr3c10_qb) v(xdut.xcore.xarray.xr3c11_q) v(xdut.xcore.xarray.xr3c11_qb)
.save v(xdut.xcore.xarray.xr3c12_q) v(xdut.xcore.xarray.xr3c12_qb) v(xdut.xcore.xarray.xr3c13_q) v(xdut.xcore.xarray.xr3c13_qb) v(xdut.xcore.xarray.xr3c14_q) v(xdut.xcore.xarray.xr3c14_qb) v(xdut.xcore.xarray.xr3c15_q) v(xdut.xcore.xarray.xr3c15_qb)
.save v(xdut.xcore.xarray.xr4c0_q) v(xdut.xcore.xarray.xr4c0_qb) v(xdut.xcore.xarray.xr4c1_q) v(xdut.xcore.xarray.xr4c1_qb) v(xdut.xcore.xarray.xr4c2_q) v(xdut.xcore.xarray.xr4c2_qb) v(xdut.xcore.xarray.xr4c3_q) v(xdut.xcore.xarray.xr4c3_qb)
.save v(xdut.xcore.xarray.xr4c4_q) v(xdut.xcore.xarray.xr4c4_qb) v(xdut.xcore.xarray.xr4c5_q) v(xdut.xcore.xarray.xr4c5_qb) v(xdut.xcore.xarray.xr4c6_q) v(xdut.xcore.xarray.xr4c6_qb) v(xdut.xcore.xarray.xr4c7_q) v(xdut.xcore.xarray.xr4c7_qb)
.save v(xdut.xcore.xarray.xr4c8_q) v(xdut.xcore.xarray.xr4c8_qb) v(xdut.xcore.xarray.xr4c9_q) v(xdut.xcore.xarray.xr4c9_qb) v(xdut.xcore.xarray.xr4c10_q) v(xdut.xcore.xarray.xr4c10_qb) v(xdut.xcore.xarray.xr4c11_q) v(xdut.xcore.xarray.xr4c11_qb)
.save v(xdut.xcore.xarray.xr4c12_q) v(xdut.xcore.xarray.xr4c12_qb) v(xdut.xcore.xarray.xr4c13_q) v(xdut.xcore.xarray.xr4c13_qb) v(xdut.xcore.xarray.xr4c14_q) v(xdut.xcore.xarray.xr4c14_qb) v(xdut.xcore.xarray.xr4c15_q) v(xdut.xcore.xarray.xr4c15_qb)
.save v(xdut.xcore.xarray.xr5c0_q) v(xdut.xcore.xarray.xr5c0_qb) v(xdut.xcore.xarray.xr5c1_q) v(xdut.xcore.xarray.xr5c1_qb) v(xdut.xcore.xarray.xr5c2_q) v(xdut.xcore.xarray.xr5c2_qb) v(xdut.xcore.xarray.xr5c3_q) v(xdut.xcore.xarray.xr5c3_qb)
.save v(xdut.xcore.xarray.xr5c4_q) v(xdut.xcore.xarray.xr5c4_qb) v(xdut.xcore.xarray.xr5c5_q) v(xdut.xcore.xarray.xr5c5_qb) v(xdut.xcore.xarray.xr5c6_q) v(xdut.xcore.xarray.xr5c6_qb) v(xdut.xcore.xarray.xr5c7_q) v(xdut.xcore.xarray.xr5c7_qb)
.save v(xdut.xcore.xarray.xr5c8_q) v(xdut.xcore.xarray.xr5c8_qb) v(xdut.xcore.xarray.xr5c9_q) v(xdut.xcore.xarray.xr5c9_qb) v(xdut.xcore.xarray.xr5c10_q) v(xdut.xcore.xarray.xr5c10_qb) v(xdut.xcore.xarray.xr5c11_q) v(xdut.xcore.xarray.xr5c11_qb)
.save v(xdut.xcore.xarray.xr5c12_q) v(xdut.xcore.xarray.xr5c12_qb) v(xdut.xcore.xarray.xr5c13_q) v(xdut.xcore.xarray.xr5c13_qb) v(xdut.xcore.xarray.xr5c14_q) v(xdut.xcore.xarray.xr5c14_qb) v(xdut.xcore.xarray.xr5c15_q) v(xdut.xcore.xarray.xr5c15_qb)
.save v(xdut.xcore.xarray.xr6c0_q) v(xdut.xcore.xarray.xr6c0_qb) v(xdut.xcore.xarray.xr6c1_q) v(xdut.xcore.xarray.xr6c1_qb) v(xdut.xcore.xarray.xr6c2_q) v(xdut.xcore.xarray.xr6c2_qb) v(xdut.xcore.xarray.xr6c3_q) v(xdut.xcore.xarray.xr6c3_qb)
.save v(xdut.xcore.xarray.xr6c4_q) v(xdut.xcore.xarray.xr6c4_qb) v(xdut.xcore.xarray.xr6c5_q) v(xdut.xcore.xarray.xr6c5_qb) v(xdut.xcore.xarray.xr6c6_q) v(xdut.xcore.xarray.xr6c6_qb) v(xdut.xcore.xarray.xr6c7_q) v(xdut.xcore.xarray.xr6c7_qb)
.save v(xdut.xcore.xarray.xr6c8_q) v(xdut.xcore.xarray.xr6c8_qb) v(xdut.xcore.xarray.xr6c9_q) v(xdut.xcore.xarray.xr6c9_qb) v(xdut.xcore.xarray.xr6c10_q) v(xdut.xcore.xarray.xr6c10_qb) v(xdut.xcore.xarray.xr6c11_q) v(xdut.xcore.xarray.xr6c11_qb)
.save v(xdut.xcore.xarray.xr6c12_q) v(xdut.xcore.xarray.xr6c12_qb) v(xdut.xcore.xarray.xr6c13_q) v(xdut.xcore.xarray.xr6c13_qb) v(xdut.xcore.xarray.xr6c14_q) v(xdut.xcore.xarray.xr6c14_qb) v(xdut.xcore.xarray.xr6c15_q) v(xdut.xcore.xarray.xr6c15_qb)
.save v(xdut.xcore.xarray.xr7c0_q) v(xdut.xcore.xarray.xr7c0_qb) v(xdut.xcore.xarray.xr7c1_q) v(xdut.xcore.xarray.xr7c1_qb) v(xdut.xcore.xarray.xr7c2_q) v(xdut.xcore.xarray.xr7c2_qb) v(xdut.xcore.xarray.xr7c3_q) v(xdut.xcore.xarray.xr7c3_qb)
.save v(xdut.xcore.xarray.xr7c4_q) v(xdut.xcore.xarray.xr7c4_qb) v(xdut.xcore.xarray.xr7c5_q) v(xdut.xcore.xarray.xr7c5_qb) v(xdut.xcore.xarray.xr7c6_q) v(xdut.xcore.xarray.xr7c6_qb) v(xdut.xcore.xarray.xr7c7_q) v(xdut.xcore.xarray.xr7c7_qb)
.save v(xdut.xcore.xarray.xr7c8_q) v(xdut.xcore.xarray.xr7c8_qb) v(xdut.xcore.xarray.xr7c9_q) v(xdut.xcore.xarray.xr7c9_qb) v(xdut.xcore.xarray.xr7c10_q) v(xdut.xcore.xarray.xr7c10_qb) v(xdut.xcore.xarray.xr7c11_q) v(xdut.xcore.xarray.xr7c11_qb)
.save v(xdut.xcore.xarray.xr7c12_q) v(xdut.xcore.xarray.xr7c12_qb) v(xdut.xcore.xarray.xr7c13_q) v(xdut.xcore.xarray.xr7c13_qb) v(xdut.xcore.xarray.xr7c14_q) v(xdut.xcore.xarray.xr7c14_qb) v(xdut.xcore.xarray.xr7c15_q) v(xdut.xcore.xarray.xr7c15_qb)
.save v(xdut.xcore.xarray.xr8c0_q) v(xdut.xcore.xarray.xr8c0_qb) v(xdut.xcore.xarray.xr8c1_q) v(xdut.xcore.xarray.xr8c1_qb) v(xdut.xcore.xarray.xr8c2_q) v(xdut.xcore.xarray.xr8c2_qb) v(xdut.xcore.xarray.xr8c3_q) v(xdut.xcore.xarray.xr8c3_qb)
.save v(xdut.xcore.xarray.xr8c4_q) v(xdut.xcore.xarray.xr8c4_qb) v(xdut.xcore.xarray.xr8c5_q) v(xdut.xcore.xarray.xr8c5_qb) v(xdut.xcore.xarray.xr8c6_q) v(xdut.xcore.xarray.xr8c6_qb) v(xdut.xcore.xarray.xr8c7_q) v(xdut.xcore.xarray.xr8c7_qb)
.save v(xdut.xcore.xarray.xr8c8_q) v(xdut.xcore.xarray.xr8c8_qb) v(xdut.xcore.xarray.xr8c9_q) v(xdut.xcore.xarray.xr8c9_qb) v(xdut.xcore.xarray.xr8c10_q) v(xdut.xcore.xarray.xr8c10_qb) v(xdut.xcore.xarray.xr8c11_q) v(xdut.xcore.xarray.xr8c11_qb)
.save v(xdut.xcore.xarray.xr8c12_q) v(xdut.xcore.xarray.xr8c12_qb) v(xdut.xcore.xarray.xr8c13_q) v(xdut.xcore.xarray.xr8c13_qb) v(xdut.xcore.xarray.xr8c14_q) v(xdut.xcore.xarray.xr8c14_qb) v(xdut.xcore.xarray.xr8c15_q) v(xdut.xcore.xarray.xr8c15_qb)
.save v(xdut.xcore.xarray.xr9c0_q) v(xdut.xcore.xarray.xr9c0_qb) v(xdut.xcore.xarray.xr9c1_q) v(xdut.xcore.xarray.xr9c1_qb) v(xdut.xcore.xarray.xr9c2_q) v(xdut.xcore.xarray.xr9c2_qb) v(xdut.xcore.xarray.xr9c3_q) v(xdut.xcore.xarray.xr9c3_qb)
.save v(xdut.xcore.xarray.xr9c4_q) v(xdut.xcore.xarray.xr9c4_qb) v(xdut.xcore.xarray.xr9c5_q) v(xdut.xcore.xarray.xr9c5_qb) v(xdut.xcore.xarray.xr9c6_q) v(xdut.xcore.xarray.xr9c6_qb) v(xdut.xcore.xarray.xr9c7_q) v(xdut.xcore.xarray.xr9c7_qb)
.save v(xdut.xcore.xarray.xr9c8_q) v(xdut.xcore.xarray.xr9c8_qb) v(xdut.xcore.xarray.xr9c9_q) v(xdut.xcore.xarray.xr9c9_qb) v(xdut.xcore.xarray.xr9c10_q) v(xdut.xcore.xarray.xr9c10_qb) v(xdut.xcore.xarray.xr9c11_q) v(xdut.xcore.xarray.xr9c11_qb)
.save v(xdut.xcore.xarray.xr9c12_q) v(xdut.xcore.xarray.xr9c12_qb) v(xdut.xcore.xarray.xr9c13_q) v(xdut.xcore.xarray.xr9c13_qb) v(xdut.xcore.xarray.xr9c14_q) v(xdut.xcore.xarray.xr9c14_qb) v(xdut.xcore.xarray.xr9c15_q) v(xdut.xcore.xarray.xr9c15_qb)
.save v(xdut.xcore.xarray.xr10c0_q) v(xdut.xcore.xarray.xr10c0_qb) v(xdut.xcore.xarray.xr10c1_q) v(xdut.xcore.xarray.xr10c1_qb) v(xdut.xcore.xarray.xr10c2_q) v(xdut.xcore.xarray.xr10c2_qb) v(xdut.xcore.xarray.xr10c3_q) v(xdut.xcore.xarray.xr10c3_qb)
.save v(xdut.xcore.xarray.xr10c4_q) v(xdut.xcore.xarray.xr10c4_qb) v(xdut.xcore.xarray.xr10c5_q) v(xdut.xcore.xarray.xr10c5_qb) v(xdut.xcore.xarray.xr10c6_q) v(xdut.xcore.xarray.xr10c6_qb) v(xdut.xcore.xarray.xr10c7_q) v(xdut.xcore.xarray.xr10c7_qb)
.save v(xdut.xcore.xarray.xr10c8_q) v(xdut.xcore.xarray.xr10c8_qb) v(xdut.xcore.xarray.xr10c9_q) v(xdut.xcore.xarray.xr10c9_qb) v(xdut.xcore.xarray.xr10c10_q) v(xdut.xcore.xarray.xr10c10_qb) v(xdut.xcore.xarray.xr10c11_q) v(xdut.xcore.xarray.xr10c11_qb)
.save v(xdut.xcore.xarray.xr10c12_q) v(xdut.xcore.xarray.xr10c12_qb) v(xdut.xcore.xarray.xr10c13_q) v(xdut.xcore.xarray.xr10c13_qb) v(xdut.xcore.xarray.xr10c14_q) v(xdut.xcore.xarray.xr10c14_qb) v(xdut.xcore.xarray.xr10c15_q) v(xdut.xcore.xarray.xr10c15_qb)
.save v(xdut.xcore.xarray.xr11c0_q) v(xdut.xcore.xarray.xr11c0_qb) v(xdut.xcore.xarray.xr11c1_q) v(xdut.xcore.xarray.xr11c1_qb) v(xdut.xcore.xarray.xr11c2_q) v(xdut.xcore.xarray.xr11c2_qb) v(xdut.xcore.xarray.xr11c3_q) v(xdut.xcore.xarray.xr11c3_qb)
.save v(xdut.xcore.xarray.xr11c4_q) v(xdut.xcore.xarray.xr11c4_qb) v(xdut.xcore.xarray.xr11c5_q) v(xdut.xcore.xarray.xr11c5_qb) v(xdut.xcore.xarray.xr11c6_q) v(xdut.xcore.xarray.xr11c6_qb) v(xdut.xcore.xarray.xr11c7_q) v(xdut.xcore.xarray.xr11c7_qb)
.save v(xdut.xcore.xarray.xr11c8_q) v(xdut.xcore.xarray.xr11c8_qb) v(xdut.xcore.xarray.xr11c9_q) v(xdut.xcore.xarray.xr11c9_qb) v(xdut.xcore.xarray.xr11c10_q) v(xdut.xcore.xarray.xr11c10_qb) v(xdut.xcore.xarray.xr11c11_q) v(xdut.xcore.xarray.xr11c11_qb)
.save v(xdut.xcore.xarray.xr11c12_q) v(xdut.xcore.xarray.xr11c12_qb) v(xdut.xcore.xarray.xr11c13_q) v(xdut.xcore.xarray.xr11c13_qb) v(xdut.xcore.xarray.xr11c14_q) v(xdut.xcore.xarray.xr11c14_qb) v(xdut.xcore.xarray.xr11c15_q) v(xdut.xcore.xarray.xr11c15_qb)
.save v(xdut.xcore.xarray.xr12c0_q) v(xdut.xcore.xarray.xr12c0_qb) v(xdut.xcore.xarray.xr12c1_q) v(xdut.xcore.xarray.xr12c1_qb) v(xdut.xcore.xarray.xr12c2_q) v(xdut.xcore.xarray.xr12c2_qb) v(xdut.xcore.xarray.xr12c3_q) v(xdut.xcore.xarray.xr12c3_qb)
.save v(xdut.xcore.xarray.xr12c4_q) v(xdut.xcore.xarray.xr12c4_qb) v(xdut.xcore.xarray.xr12c5_q) v(xdut.xcore.xarray.xr12c5_qb) v(xdut.xcore.xarray.xr12c6_q) v(xdut.xcore.xarray.xr12c6_qb) v(xdut.xcore.xarray.xr12c7_q) v(xdut.xcore.xarray.xr12c7_qb)
.save v(xdut.xcore.xarray.xr12c8_q) v(xdut.xcore.xarray.xr12c8_qb) v(xdut.xcore.xarray.xr12c9_q) v(xdut.xcore.xarray.xr12c9_qb) v(xdut.xcore.xarray.xr12c10_q) v(xdut.xcore.xarray.xr12c10_qb) v(xdut.xcore.xarray.xr12c11_q) v(xdut.xcore.xarray.xr12c11_qb)
.save v(xdut.xcore.xarray.xr12c12_q) v(xdut.xcore.xarray.xr12c12_qb) v(xdut.xcore.xarray.xr12c13_q) v(xdut.xcore.xarray.xr12c13_qb) v(xdut.xcore.xarray.xr12c14_q) v(xdut.xcore.xarray.xr12c14_qb) v(xdut.xcore.xarray.xr12c15_q) v(xdut.xcore.xarray.xr12c15_qb)
.save v(xdut.xcore.xarray.xr13c0_q) v(xdut.xcore.xarray.xr13c0_qb) v(xdut.xcore.xarray.xr13c1_q) v(xdut.xcore.xarray.xr13c1_qb) v(xdut.xcore.xarray.xr13c2_q) v(xdut.xcore.xarray.xr13c2_qb) v(xdut.xcore.xarray.xr13c3_q) v(xdut.xcore.xarray.xr13c3_qb)
.save v(xdut.xcore.xarray.xr13c4_q) v(xdut.xcore.xarray.xr13c4_qb) v(xdut.xcore.xarray.xr13c5_q) v(xdut.xcore.xarray.xr13c5_qb) v(xdut.xcore.xarray.xr13c6_q) v(xdut.xcore.xarray.xr13c6_qb) v(xdut.xcore.xarray.xr13c7_q) v(xdut.xcore.xarray.xr13c7_qb)
.save v(xdut.xcore.xarray.xr13c8_q) v(xdut.xcore.xarray.xr13c8_qb) v(xdut.xcore.xarray.xr13c9_q) v(xdut.xcore.xarray.xr13c9_qb) v(xdut.xcore.xarray.xr13c10_q) v(xdut.xcore.xarray.xr13c10_qb) v(xdut.xcore.xarray.xr13c11_q) v(xdut.xcore.xarray.xr13c11_qb)
.save v(xdut.xcore.xarray.xr13c12_q) v(xdut.xcore.xarray.xr13c12_qb) v(xdut.xcore.xarray.xr13c13_q) v(xdut.xcore.xarray.xr13c13_qb) v(xdut.xcore.xarray.xr13c14_q) v(xdut.xcore.xarray.xr13c14_qb) v(xdut.xcore.xarray.xr13c15_q) v(xdut.xcore.xarray.xr13c15_qb)
.save v(xdut.xcore.xarray.xr14c0_q) v(xdut.xcore.xarray.xr14c0_qb) v(xdut.xcore.xarray.xr14c1_q) v(xdut.xcore.xarray.xr14c1_qb) v(xdut.xcore.xarray.xr14c2_q) v(xdut.xcore.xarray.xr14c2_qb) v(xdut.xcore.xarray.xr14c3_q) v(xdut.xcore.xarray.xr14c3_qb)
.save v(xdut.xcore.xarray.xr14c4_q) v(xdut.xcore.xarray.xr14c4_qb) v(xdut.xcore.xarray.xr14c5_q) v(xdut.xcore.xarray.xr14c5_qb) v(xdut.xcore.xarray.xr14c6_q) v(xdut.xcore.xarray.xr14c6_qb) v(xdut.xcore.xarray.xr14c7_q) v(xdut.xcore.xarray.xr14c7_qb)
.save v(xdut.xcore.xarray.xr14c8_q) v(xdut.xcore.xarray.xr14c8_qb) v(xdut.xcore.xarray.xr14c9_q) v(xdut.xcore.xarray.xr14c9_qb) v(xdut.xcore.xarray.xr14c10_q) v(xdut.xcore.xarray.xr14c10_qb) v(xdut.xcore.xarray.xr14c11_q) v(xdut.xcore.xarray.xr14c11_qb)
.save v(xdut.xcore.xarray.xr14c12_q) v(xdut.xcore.xarray.xr14c12_qb) v(xdut.xcore.xarray.xr14c13_q) v(xdut.xcore.xarray.xr14c13_qb) v(xdut.xcore.xarray.xr14c14_q) v(xdut.xcore.xarray.xr14c14_qb) v(xdut.xcore.xarray.xr14c15_q) v(xdut.xcore.xarray.xr14c15_qb)
.save v(xdut.xcore.xarray.xr15c0_q) v(xdut.xcore.xarray.xr15c0_qb) v(xdut.xcore.xarray.xr15c1_q) v(xdut.xcore.xarray.xr15c1_qb) v(xdut.xcore.xarray.xr15c2_q) v(xdut.xcore.xarray.xr15c2_qb) v(xdut.xcore.xarray.xr15c3_q) v(xdut.xcore.xarray.xr15c3_qb)
.save v(xdut.xcore.xarray.xr15c4_q) v(xdut.xcore.xarray.xr15c4_qb) v(xdut.xcore.xarray.xr15c5_q) v(xdut.xcore.xarray.xr15c5_qb) v(xdut.xcore.xarray.xr15c6_q) v(xdut.xcore.xarray.xr15c6_qb) v(xdut.xcore.xarray.xr15c7_q) v(xdut.xcore.xarray.xr15c7_qb)
.save v(xdut.xcore.xarray.xr15c8_q) v(xdut.xcore.xarray.xr15c8_qb) v(xdut.xcore.xarray.xr15c9_q) v(xdut.xcore.xarray.xr15c9_qb) v(xdut.xcore.xarray.xr15c10_q) v(xdut.xcore.xarray.xr15c10_qb) v(xdut.xcore.xarray.xr15c11_q) v(xdut.xcore.xarray.xr15c11_qb)
.save v(xdut.xcore.xarray.xr15c12_q) v(xdut.xcore.xarray.xr15c12_qb) v(xdut.xcore.xarray.xr15c13_q) v(xdut.xcore.xarray.xr15c13_qb) v(xdut.xcore.xarray.xr15c14_q) v(xdut.xcore.xarray.xr15c14_qb) v(xdut.xcore.xarray.xr15c15_q) v(xdut.xcore.xarray.xr15c15_qb)
