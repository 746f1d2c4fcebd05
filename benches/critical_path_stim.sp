* critical_path_stim.sp: written by benches/gen_stimulus.py, do not edit by hand
.param tstop=170.000n

* clock and inputs
Vclk clk_source 0 pwl(0 0 10.000n 0 10.100n {vdd_logic} 20.000n {vdd_logic} 20.100n 0 30.000n 0 30.100n {vdd_logic} 40.000n {vdd_logic} 40.100n 0 50.000n 0 50.100n {vdd_logic} 60.000n {vdd_logic} 60.100n 0 70.000n 0 70.100n {vdd_logic} 80.000n {vdd_logic} 80.100n 0 90.000n 0 90.100n {vdd_logic} 100.000n {vdd_logic} 100.100n 0 110.000n 0 110.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 130.000n 0 130.100n {vdd_logic} 140.000n {vdd_logic} 140.100n 0 150.000n 0 150.100n {vdd_logic} 160.000n {vdd_logic} 160.100n 0 170.000n 0)
Rsource_clk clk_source clk 200
Vce ce_source 0 pwl(0 0 60.000n 0 60.100n {vdd_logic} 160.000n {vdd_logic} 160.100n 0 170.000n 0)
Rsource_ce ce_source ce 200
Vwe we_source 0 pwl(0 0 100.000n 0 100.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 170.000n 0)
Rsource_we we_source we 200
Va0 a0_source 0 pwl(0 0 80.000n 0 80.100n {vdd_logic} 170.000n {vdd_logic})
Rsource_a0 a0_source a0 200
Va1 a1_source 0 pwl(0 0 80.000n 0 80.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 140.000n 0 140.100n {vdd_logic} 170.000n {vdd_logic})
Rsource_a1 a1_source a1 200
Va2 a2_source 0 pwl(0 0 80.000n 0 80.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 140.000n 0 140.100n {vdd_logic} 170.000n {vdd_logic})
Rsource_a2 a2_source a2 200
Va3 a3_source 0 pwl(0 0 80.000n 0 80.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 140.000n 0 140.100n {vdd_logic} 170.000n {vdd_logic})
Rsource_a3 a3_source a3 200
Vd0 d0_source 0 pwl(0 0 170.000n 0)
Rsource_d0 d0_source d0 200
Vd1 d1_source 0 pwl(0 0 100.000n 0 100.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 170.000n 0)
Rsource_d1 d1_source d1 200
Vd2 d2_source 0 pwl(0 0 170.000n 0)
Rsource_d2 d2_source d2 200
Vd3 d3_source 0 pwl(0 0 100.000n 0 100.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 170.000n 0)
Rsource_d3 d3_source d3 200
Vd4 d4_source 0 pwl(0 0 170.000n 0)
Rsource_d4 d4_source d4 200
Vd5 d5_source 0 pwl(0 0 100.000n 0 100.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 170.000n 0)
Rsource_d5 d5_source d5 200
Vd6 d6_source 0 pwl(0 0 170.000n 0)
Rsource_d6 d6_source d6 200
Vd7 d7_source 0 pwl(0 0 100.000n 0 100.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 170.000n 0)
Rsource_d7 d7_source d7 200
Vd8 d8_source 0 pwl(0 0 170.000n 0)
Rsource_d8 d8_source d8 200
Vd9 d9_source 0 pwl(0 0 100.000n 0 100.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 170.000n 0)
Rsource_d9 d9_source d9 200
Vd10 d10_source 0 pwl(0 0 170.000n 0)
Rsource_d10 d10_source d10 200
Vd11 d11_source 0 pwl(0 0 100.000n 0 100.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 170.000n 0)
Rsource_d11 d11_source d11 200
Vd12 d12_source 0 pwl(0 0 170.000n 0)
Rsource_d12 d12_source d12 200
Vd13 d13_source 0 pwl(0 0 100.000n 0 100.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 170.000n 0)
Rsource_d13 d13_source d13 200
Vd14 d14_source 0 pwl(0 0 170.000n 0)
Rsource_d14 d14_source d14 200
Vd15 d15_source 0 pwl(0 0 100.000n 0 100.100n {vdd_logic} 120.000n {vdd_logic} 120.100n 0 170.000n 0)
Rsource_d15 d15_source d15 200
Vrst_n rst_n_source 0 pwl(0 0 15.000n 0 15.100n {vdd_logic} 170.000n {vdd_logic})
Rsource_rst_n rst_n_source rst_n 200

* output load
XCload_q0 q0 0 cparasitic c=20f
xcapture0 capture0 capture_n0 clk q0 vdd vdd 0 sg13g2_dfrbp_1
XCload_q1 q1 0 cparasitic c=20f
xcapture1 capture1 capture_n1 clk q1 vdd vdd 0 sg13g2_dfrbp_1
XCload_q2 q2 0 cparasitic c=20f
xcapture2 capture2 capture_n2 clk q2 vdd vdd 0 sg13g2_dfrbp_1
XCload_q3 q3 0 cparasitic c=20f
xcapture3 capture3 capture_n3 clk q3 vdd vdd 0 sg13g2_dfrbp_1
XCload_q4 q4 0 cparasitic c=20f
xcapture4 capture4 capture_n4 clk q4 vdd vdd 0 sg13g2_dfrbp_1
XCload_q5 q5 0 cparasitic c=20f
xcapture5 capture5 capture_n5 clk q5 vdd vdd 0 sg13g2_dfrbp_1
XCload_q6 q6 0 cparasitic c=20f
xcapture6 capture6 capture_n6 clk q6 vdd vdd 0 sg13g2_dfrbp_1
XCload_q7 q7 0 cparasitic c=20f
xcapture7 capture7 capture_n7 clk q7 vdd vdd 0 sg13g2_dfrbp_1
XCload_q8 q8 0 cparasitic c=20f
xcapture8 capture8 capture_n8 clk q8 vdd vdd 0 sg13g2_dfrbp_1
XCload_q9 q9 0 cparasitic c=20f
xcapture9 capture9 capture_n9 clk q9 vdd vdd 0 sg13g2_dfrbp_1
XCload_q10 q10 0 cparasitic c=20f
xcapture10 capture10 capture_n10 clk q10 vdd vdd 0 sg13g2_dfrbp_1
XCload_q11 q11 0 cparasitic c=20f
xcapture11 capture11 capture_n11 clk q11 vdd vdd 0 sg13g2_dfrbp_1
XCload_q12 q12 0 cparasitic c=20f
xcapture12 capture12 capture_n12 clk q12 vdd vdd 0 sg13g2_dfrbp_1
XCload_q13 q13 0 cparasitic c=20f
xcapture13 capture13 capture_n13 clk q13 vdd vdd 0 sg13g2_dfrbp_1
XCload_q14 q14 0 cparasitic c=20f
xcapture14 capture14 capture_n14 clk q14 vdd vdd 0 sg13g2_dfrbp_1
XCload_q15 q15 0 cparasitic c=20f
xcapture15 capture15 capture_n15 clk q15 vdd vdd 0 sg13g2_dfrbp_1

* initial state
.ic v(xdut.xcore.xarray.xr0c0.q)=0 v(xdut.xcore.xarray.xr0c0.qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c1.q)='vdd' v(xdut.xcore.xarray.xr0c1.qb)=0
.ic v(xdut.xcore.xarray.xr0c2.q)=0 v(xdut.xcore.xarray.xr0c2.qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c3.q)='vdd' v(xdut.xcore.xarray.xr0c3.qb)=0
.ic v(xdut.xcore.xarray.xr0c4.q)=0 v(xdut.xcore.xarray.xr0c4.qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c5.q)='vdd' v(xdut.xcore.xarray.xr0c5.qb)=0
.ic v(xdut.xcore.xarray.xr0c6.q)=0 v(xdut.xcore.xarray.xr0c6.qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c7.q)='vdd' v(xdut.xcore.xarray.xr0c7.qb)=0
.ic v(xdut.xcore.xarray.xr0c8.q)=0 v(xdut.xcore.xarray.xr0c8.qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c9.q)='vdd' v(xdut.xcore.xarray.xr0c9.qb)=0
.ic v(xdut.xcore.xarray.xr0c10.q)=0 v(xdut.xcore.xarray.xr0c10.qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c11.q)='vdd' v(xdut.xcore.xarray.xr0c11.qb)=0
.ic v(xdut.xcore.xarray.xr0c12.q)=0 v(xdut.xcore.xarray.xr0c12.qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c13.q)='vdd' v(xdut.xcore.xarray.xr0c13.qb)=0
.ic v(xdut.xcore.xarray.xr0c14.q)=0 v(xdut.xcore.xarray.xr0c14.qb)='vdd'
.ic v(xdut.xcore.xarray.xr0c15.q)='vdd' v(xdut.xcore.xarray.xr0c15.qb)=0
.ic v(xdut.xcore.xarray.xr1c0.q)='vdd' v(xdut.xcore.xarray.xr1c0.qb)=0
.ic v(xdut.xcore.xarray.xr1c1.q)=0 v(xdut.xcore.xarray.xr1c1.qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c2.q)='vdd' v(xdut.xcore.xarray.xr1c2.qb)=0
.ic v(xdut.xcore.xarray.xr1c3.q)=0 v(xdut.xcore.xarray.xr1c3.qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c4.q)='vdd' v(xdut.xcore.xarray.xr1c4.qb)=0
.ic v(xdut.xcore.xarray.xr1c5.q)=0 v(xdut.xcore.xarray.xr1c5.qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c6.q)='vdd' v(xdut.xcore.xarray.xr1c6.qb)=0
.ic v(xdut.xcore.xarray.xr1c7.q)=0 v(xdut.xcore.xarray.xr1c7.qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c8.q)='vdd' v(xdut.xcore.xarray.xr1c8.qb)=0
.ic v(xdut.xcore.xarray.xr1c9.q)=0 v(xdut.xcore.xarray.xr1c9.qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c10.q)='vdd' v(xdut.xcore.xarray.xr1c10.qb)=0
.ic v(xdut.xcore.xarray.xr1c11.q)=0 v(xdut.xcore.xarray.xr1c11.qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c12.q)='vdd' v(xdut.xcore.xarray.xr1c12.qb)=0
.ic v(xdut.xcore.xarray.xr1c13.q)=0 v(xdut.xcore.xarray.xr1c13.qb)='vdd'
.ic v(xdut.xcore.xarray.xr1c14.q)='vdd' v(xdut.xcore.xarray.xr1c14.qb)=0
.ic v(xdut.xcore.xarray.xr1c15.q)=0 v(xdut.xcore.xarray.xr1c15.qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c0.q)=0 v(xdut.xcore.xarray.xr2c0.qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c1.q)='vdd' v(xdut.xcore.xarray.xr2c1.qb)=0
.ic v(xdut.xcore.xarray.xr2c2.q)=0 v(xdut.xcore.xarray.xr2c2.qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c3.q)='vdd' v(xdut.xcore.xarray.xr2c3.qb)=0
.ic v(xdut.xcore.xarray.xr2c4.q)=0 v(xdut.xcore.xarray.xr2c4.qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c5.q)='vdd' v(xdut.xcore.xarray.xr2c5.qb)=0
.ic v(xdut.xcore.xarray.xr2c6.q)=0 v(xdut.xcore.xarray.xr2c6.qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c7.q)='vdd' v(xdut.xcore.xarray.xr2c7.qb)=0
.ic v(xdut.xcore.xarray.xr2c8.q)=0 v(xdut.xcore.xarray.xr2c8.qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c9.q)='vdd' v(xdut.xcore.xarray.xr2c9.qb)=0
.ic v(xdut.xcore.xarray.xr2c10.q)=0 v(xdut.xcore.xarray.xr2c10.qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c11.q)='vdd' v(xdut.xcore.xarray.xr2c11.qb)=0
.ic v(xdut.xcore.xarray.xr2c12.q)=0 v(xdut.xcore.xarray.xr2c12.qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c13.q)='vdd' v(xdut.xcore.xarray.xr2c13.qb)=0
.ic v(xdut.xcore.xarray.xr2c14.q)=0 v(xdut.xcore.xarray.xr2c14.qb)='vdd'
.ic v(xdut.xcore.xarray.xr2c15.q)='vdd' v(xdut.xcore.xarray.xr2c15.qb)=0
.ic v(xdut.xcore.xarray.xr3c0.q)='vdd' v(xdut.xcore.xarray.xr3c0.qb)=0
.ic v(xdut.xcore.xarray.xr3c1.q)=0 v(xdut.xcore.xarray.xr3c1.qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c2.q)='vdd' v(xdut.xcore.xarray.xr3c2.qb)=0
.ic v(xdut.xcore.xarray.xr3c3.q)=0 v(xdut.xcore.xarray.xr3c3.qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c4.q)='vdd' v(xdut.xcore.xarray.xr3c4.qb)=0
.ic v(xdut.xcore.xarray.xr3c5.q)=0 v(xdut.xcore.xarray.xr3c5.qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c6.q)='vdd' v(xdut.xcore.xarray.xr3c6.qb)=0
.ic v(xdut.xcore.xarray.xr3c7.q)=0 v(xdut.xcore.xarray.xr3c7.qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c8.q)='vdd' v(xdut.xcore.xarray.xr3c8.qb)=0
.ic v(xdut.xcore.xarray.xr3c9.q)=0 v(xdut.xcore.xarray.xr3c9.qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c10.q)='vdd' v(xdut.xcore.xarray.xr3c10.qb)=0
.ic v(xdut.xcore.xarray.xr3c11.q)=0 v(xdut.xcore.xarray.xr3c11.qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c12.q)='vdd' v(xdut.xcore.xarray.xr3c12.qb)=0
.ic v(xdut.xcore.xarray.xr3c13.q)=0 v(xdut.xcore.xarray.xr3c13.qb)='vdd'
.ic v(xdut.xcore.xarray.xr3c14.q)='vdd' v(xdut.xcore.xarray.xr3c14.qb)=0
.ic v(xdut.xcore.xarray.xr3c15.q)=0 v(xdut.xcore.xarray.xr3c15.qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c0.q)=0 v(xdut.xcore.xarray.xr4c0.qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c1.q)='vdd' v(xdut.xcore.xarray.xr4c1.qb)=0
.ic v(xdut.xcore.xarray.xr4c2.q)=0 v(xdut.xcore.xarray.xr4c2.qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c3.q)='vdd' v(xdut.xcore.xarray.xr4c3.qb)=0
.ic v(xdut.xcore.xarray.xr4c4.q)=0 v(xdut.xcore.xarray.xr4c4.qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c5.q)='vdd' v(xdut.xcore.xarray.xr4c5.qb)=0
.ic v(xdut.xcore.xarray.xr4c6.q)=0 v(xdut.xcore.xarray.xr4c6.qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c7.q)='vdd' v(xdut.xcore.xarray.xr4c7.qb)=0
.ic v(xdut.xcore.xarray.xr4c8.q)=0 v(xdut.xcore.xarray.xr4c8.qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c9.q)='vdd' v(xdut.xcore.xarray.xr4c9.qb)=0
.ic v(xdut.xcore.xarray.xr4c10.q)=0 v(xdut.xcore.xarray.xr4c10.qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c11.q)='vdd' v(xdut.xcore.xarray.xr4c11.qb)=0
.ic v(xdut.xcore.xarray.xr4c12.q)=0 v(xdut.xcore.xarray.xr4c12.qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c13.q)='vdd' v(xdut.xcore.xarray.xr4c13.qb)=0
.ic v(xdut.xcore.xarray.xr4c14.q)=0 v(xdut.xcore.xarray.xr4c14.qb)='vdd'
.ic v(xdut.xcore.xarray.xr4c15.q)='vdd' v(xdut.xcore.xarray.xr4c15.qb)=0
.ic v(xdut.xcore.xarray.xr5c0.q)='vdd' v(xdut.xcore.xarray.xr5c0.qb)=0
.ic v(xdut.xcore.xarray.xr5c1.q)=0 v(xdut.xcore.xarray.xr5c1.qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c2.q)='vdd' v(xdut.xcore.xarray.xr5c2.qb)=0
.ic v(xdut.xcore.xarray.xr5c3.q)=0 v(xdut.xcore.xarray.xr5c3.qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c4.q)='vdd' v(xdut.xcore.xarray.xr5c4.qb)=0
.ic v(xdut.xcore.xarray.xr5c5.q)=0 v(xdut.xcore.xarray.xr5c5.qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c6.q)='vdd' v(xdut.xcore.xarray.xr5c6.qb)=0
.ic v(xdut.xcore.xarray.xr5c7.q)=0 v(xdut.xcore.xarray.xr5c7.qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c8.q)='vdd' v(xdut.xcore.xarray.xr5c8.qb)=0
.ic v(xdut.xcore.xarray.xr5c9.q)=0 v(xdut.xcore.xarray.xr5c9.qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c10.q)='vdd' v(xdut.xcore.xarray.xr5c10.qb)=0
.ic v(xdut.xcore.xarray.xr5c11.q)=0 v(xdut.xcore.xarray.xr5c11.qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c12.q)='vdd' v(xdut.xcore.xarray.xr5c12.qb)=0
.ic v(xdut.xcore.xarray.xr5c13.q)=0 v(xdut.xcore.xarray.xr5c13.qb)='vdd'
.ic v(xdut.xcore.xarray.xr5c14.q)='vdd' v(xdut.xcore.xarray.xr5c14.qb)=0
.ic v(xdut.xcore.xarray.xr5c15.q)=0 v(xdut.xcore.xarray.xr5c15.qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c0.q)=0 v(xdut.xcore.xarray.xr6c0.qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c1.q)='vdd' v(xdut.xcore.xarray.xr6c1.qb)=0
.ic v(xdut.xcore.xarray.xr6c2.q)=0 v(xdut.xcore.xarray.xr6c2.qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c3.q)='vdd' v(xdut.xcore.xarray.xr6c3.qb)=0
.ic v(xdut.xcore.xarray.xr6c4.q)=0 v(xdut.xcore.xarray.xr6c4.qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c5.q)='vdd' v(xdut.xcore.xarray.xr6c5.qb)=0
.ic v(xdut.xcore.xarray.xr6c6.q)=0 v(xdut.xcore.xarray.xr6c6.qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c7.q)='vdd' v(xdut.xcore.xarray.xr6c7.qb)=0
.ic v(xdut.xcore.xarray.xr6c8.q)=0 v(xdut.xcore.xarray.xr6c8.qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c9.q)='vdd' v(xdut.xcore.xarray.xr6c9.qb)=0
.ic v(xdut.xcore.xarray.xr6c10.q)=0 v(xdut.xcore.xarray.xr6c10.qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c11.q)='vdd' v(xdut.xcore.xarray.xr6c11.qb)=0
.ic v(xdut.xcore.xarray.xr6c12.q)=0 v(xdut.xcore.xarray.xr6c12.qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c13.q)='vdd' v(xdut.xcore.xarray.xr6c13.qb)=0
.ic v(xdut.xcore.xarray.xr6c14.q)=0 v(xdut.xcore.xarray.xr6c14.qb)='vdd'
.ic v(xdut.xcore.xarray.xr6c15.q)='vdd' v(xdut.xcore.xarray.xr6c15.qb)=0
.ic v(xdut.xcore.xarray.xr7c0.q)='vdd' v(xdut.xcore.xarray.xr7c0.qb)=0
.ic v(xdut.xcore.xarray.xr7c1.q)=0 v(xdut.xcore.xarray.xr7c1.qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c2.q)='vdd' v(xdut.xcore.xarray.xr7c2.qb)=0
.ic v(xdut.xcore.xarray.xr7c3.q)=0 v(xdut.xcore.xarray.xr7c3.qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c4.q)='vdd' v(xdut.xcore.xarray.xr7c4.qb)=0
.ic v(xdut.xcore.xarray.xr7c5.q)=0 v(xdut.xcore.xarray.xr7c5.qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c6.q)='vdd' v(xdut.xcore.xarray.xr7c6.qb)=0
.ic v(xdut.xcore.xarray.xr7c7.q)=0 v(xdut.xcore.xarray.xr7c7.qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c8.q)='vdd' v(xdut.xcore.xarray.xr7c8.qb)=0
.ic v(xdut.xcore.xarray.xr7c9.q)=0 v(xdut.xcore.xarray.xr7c9.qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c10.q)='vdd' v(xdut.xcore.xarray.xr7c10.qb)=0
.ic v(xdut.xcore.xarray.xr7c11.q)=0 v(xdut.xcore.xarray.xr7c11.qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c12.q)='vdd' v(xdut.xcore.xarray.xr7c12.qb)=0
.ic v(xdut.xcore.xarray.xr7c13.q)=0 v(xdut.xcore.xarray.xr7c13.qb)='vdd'
.ic v(xdut.xcore.xarray.xr7c14.q)='vdd' v(xdut.xcore.xarray.xr7c14.qb)=0
.ic v(xdut.xcore.xarray.xr7c15.q)=0 v(xdut.xcore.xarray.xr7c15.qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c0.q)=0 v(xdut.xcore.xarray.xr8c0.qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c1.q)='vdd' v(xdut.xcore.xarray.xr8c1.qb)=0
.ic v(xdut.xcore.xarray.xr8c2.q)=0 v(xdut.xcore.xarray.xr8c2.qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c3.q)='vdd' v(xdut.xcore.xarray.xr8c3.qb)=0
.ic v(xdut.xcore.xarray.xr8c4.q)=0 v(xdut.xcore.xarray.xr8c4.qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c5.q)='vdd' v(xdut.xcore.xarray.xr8c5.qb)=0
.ic v(xdut.xcore.xarray.xr8c6.q)=0 v(xdut.xcore.xarray.xr8c6.qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c7.q)='vdd' v(xdut.xcore.xarray.xr8c7.qb)=0
.ic v(xdut.xcore.xarray.xr8c8.q)=0 v(xdut.xcore.xarray.xr8c8.qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c9.q)='vdd' v(xdut.xcore.xarray.xr8c9.qb)=0
.ic v(xdut.xcore.xarray.xr8c10.q)=0 v(xdut.xcore.xarray.xr8c10.qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c11.q)='vdd' v(xdut.xcore.xarray.xr8c11.qb)=0
.ic v(xdut.xcore.xarray.xr8c12.q)=0 v(xdut.xcore.xarray.xr8c12.qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c13.q)='vdd' v(xdut.xcore.xarray.xr8c13.qb)=0
.ic v(xdut.xcore.xarray.xr8c14.q)=0 v(xdut.xcore.xarray.xr8c14.qb)='vdd'
.ic v(xdut.xcore.xarray.xr8c15.q)='vdd' v(xdut.xcore.xarray.xr8c15.qb)=0
.ic v(xdut.xcore.xarray.xr9c0.q)='vdd' v(xdut.xcore.xarray.xr9c0.qb)=0
.ic v(xdut.xcore.xarray.xr9c1.q)=0 v(xdut.xcore.xarray.xr9c1.qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c2.q)='vdd' v(xdut.xcore.xarray.xr9c2.qb)=0
.ic v(xdut.xcore.xarray.xr9c3.q)=0 v(xdut.xcore.xarray.xr9c3.qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c4.q)='vdd' v(xdut.xcore.xarray.xr9c4.qb)=0
.ic v(xdut.xcore.xarray.xr9c5.q)=0 v(xdut.xcore.xarray.xr9c5.qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c6.q)='vdd' v(xdut.xcore.xarray.xr9c6.qb)=0
.ic v(xdut.xcore.xarray.xr9c7.q)=0 v(xdut.xcore.xarray.xr9c7.qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c8.q)='vdd' v(xdut.xcore.xarray.xr9c8.qb)=0
.ic v(xdut.xcore.xarray.xr9c9.q)=0 v(xdut.xcore.xarray.xr9c9.qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c10.q)='vdd' v(xdut.xcore.xarray.xr9c10.qb)=0
.ic v(xdut.xcore.xarray.xr9c11.q)=0 v(xdut.xcore.xarray.xr9c11.qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c12.q)='vdd' v(xdut.xcore.xarray.xr9c12.qb)=0
.ic v(xdut.xcore.xarray.xr9c13.q)=0 v(xdut.xcore.xarray.xr9c13.qb)='vdd'
.ic v(xdut.xcore.xarray.xr9c14.q)='vdd' v(xdut.xcore.xarray.xr9c14.qb)=0
.ic v(xdut.xcore.xarray.xr9c15.q)=0 v(xdut.xcore.xarray.xr9c15.qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c0.q)=0 v(xdut.xcore.xarray.xr10c0.qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c1.q)='vdd' v(xdut.xcore.xarray.xr10c1.qb)=0
.ic v(xdut.xcore.xarray.xr10c2.q)=0 v(xdut.xcore.xarray.xr10c2.qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c3.q)='vdd' v(xdut.xcore.xarray.xr10c3.qb)=0
.ic v(xdut.xcore.xarray.xr10c4.q)=0 v(xdut.xcore.xarray.xr10c4.qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c5.q)='vdd' v(xdut.xcore.xarray.xr10c5.qb)=0
.ic v(xdut.xcore.xarray.xr10c6.q)=0 v(xdut.xcore.xarray.xr10c6.qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c7.q)='vdd' v(xdut.xcore.xarray.xr10c7.qb)=0
.ic v(xdut.xcore.xarray.xr10c8.q)=0 v(xdut.xcore.xarray.xr10c8.qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c9.q)='vdd' v(xdut.xcore.xarray.xr10c9.qb)=0
.ic v(xdut.xcore.xarray.xr10c10.q)=0 v(xdut.xcore.xarray.xr10c10.qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c11.q)='vdd' v(xdut.xcore.xarray.xr10c11.qb)=0
.ic v(xdut.xcore.xarray.xr10c12.q)=0 v(xdut.xcore.xarray.xr10c12.qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c13.q)='vdd' v(xdut.xcore.xarray.xr10c13.qb)=0
.ic v(xdut.xcore.xarray.xr10c14.q)=0 v(xdut.xcore.xarray.xr10c14.qb)='vdd'
.ic v(xdut.xcore.xarray.xr10c15.q)='vdd' v(xdut.xcore.xarray.xr10c15.qb)=0
.ic v(xdut.xcore.xarray.xr11c0.q)='vdd' v(xdut.xcore.xarray.xr11c0.qb)=0
.ic v(xdut.xcore.xarray.xr11c1.q)=0 v(xdut.xcore.xarray.xr11c1.qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c2.q)='vdd' v(xdut.xcore.xarray.xr11c2.qb)=0
.ic v(xdut.xcore.xarray.xr11c3.q)=0 v(xdut.xcore.xarray.xr11c3.qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c4.q)='vdd' v(xdut.xcore.xarray.xr11c4.qb)=0
.ic v(xdut.xcore.xarray.xr11c5.q)=0 v(xdut.xcore.xarray.xr11c5.qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c6.q)='vdd' v(xdut.xcore.xarray.xr11c6.qb)=0
.ic v(xdut.xcore.xarray.xr11c7.q)=0 v(xdut.xcore.xarray.xr11c7.qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c8.q)='vdd' v(xdut.xcore.xarray.xr11c8.qb)=0
.ic v(xdut.xcore.xarray.xr11c9.q)=0 v(xdut.xcore.xarray.xr11c9.qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c10.q)='vdd' v(xdut.xcore.xarray.xr11c10.qb)=0
.ic v(xdut.xcore.xarray.xr11c11.q)=0 v(xdut.xcore.xarray.xr11c11.qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c12.q)='vdd' v(xdut.xcore.xarray.xr11c12.qb)=0
.ic v(xdut.xcore.xarray.xr11c13.q)=0 v(xdut.xcore.xarray.xr11c13.qb)='vdd'
.ic v(xdut.xcore.xarray.xr11c14.q)='vdd' v(xdut.xcore.xarray.xr11c14.qb)=0
.ic v(xdut.xcore.xarray.xr11c15.q)=0 v(xdut.xcore.xarray.xr11c15.qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c0.q)=0 v(xdut.xcore.xarray.xr12c0.qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c1.q)='vdd' v(xdut.xcore.xarray.xr12c1.qb)=0
.ic v(xdut.xcore.xarray.xr12c2.q)=0 v(xdut.xcore.xarray.xr12c2.qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c3.q)='vdd' v(xdut.xcore.xarray.xr12c3.qb)=0
.ic v(xdut.xcore.xarray.xr12c4.q)=0 v(xdut.xcore.xarray.xr12c4.qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c5.q)='vdd' v(xdut.xcore.xarray.xr12c5.qb)=0
.ic v(xdut.xcore.xarray.xr12c6.q)=0 v(xdut.xcore.xarray.xr12c6.qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c7.q)='vdd' v(xdut.xcore.xarray.xr12c7.qb)=0
.ic v(xdut.xcore.xarray.xr12c8.q)=0 v(xdut.xcore.xarray.xr12c8.qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c9.q)='vdd' v(xdut.xcore.xarray.xr12c9.qb)=0
.ic v(xdut.xcore.xarray.xr12c10.q)=0 v(xdut.xcore.xarray.xr12c10.qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c11.q)='vdd' v(xdut.xcore.xarray.xr12c11.qb)=0
.ic v(xdut.xcore.xarray.xr12c12.q)=0 v(xdut.xcore.xarray.xr12c12.qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c13.q)='vdd' v(xdut.xcore.xarray.xr12c13.qb)=0
.ic v(xdut.xcore.xarray.xr12c14.q)=0 v(xdut.xcore.xarray.xr12c14.qb)='vdd'
.ic v(xdut.xcore.xarray.xr12c15.q)='vdd' v(xdut.xcore.xarray.xr12c15.qb)=0
.ic v(xdut.xcore.xarray.xr13c0.q)='vdd' v(xdut.xcore.xarray.xr13c0.qb)=0
.ic v(xdut.xcore.xarray.xr13c1.q)=0 v(xdut.xcore.xarray.xr13c1.qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c2.q)='vdd' v(xdut.xcore.xarray.xr13c2.qb)=0
.ic v(xdut.xcore.xarray.xr13c3.q)=0 v(xdut.xcore.xarray.xr13c3.qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c4.q)='vdd' v(xdut.xcore.xarray.xr13c4.qb)=0
.ic v(xdut.xcore.xarray.xr13c5.q)=0 v(xdut.xcore.xarray.xr13c5.qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c6.q)='vdd' v(xdut.xcore.xarray.xr13c6.qb)=0
.ic v(xdut.xcore.xarray.xr13c7.q)=0 v(xdut.xcore.xarray.xr13c7.qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c8.q)='vdd' v(xdut.xcore.xarray.xr13c8.qb)=0
.ic v(xdut.xcore.xarray.xr13c9.q)=0 v(xdut.xcore.xarray.xr13c9.qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c10.q)='vdd' v(xdut.xcore.xarray.xr13c10.qb)=0
.ic v(xdut.xcore.xarray.xr13c11.q)=0 v(xdut.xcore.xarray.xr13c11.qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c12.q)='vdd' v(xdut.xcore.xarray.xr13c12.qb)=0
.ic v(xdut.xcore.xarray.xr13c13.q)=0 v(xdut.xcore.xarray.xr13c13.qb)='vdd'
.ic v(xdut.xcore.xarray.xr13c14.q)='vdd' v(xdut.xcore.xarray.xr13c14.qb)=0
.ic v(xdut.xcore.xarray.xr13c15.q)=0 v(xdut.xcore.xarray.xr13c15.qb)='vdd'
.ic v(xdut.xcore.xarray.xr14c0.q)=0 v(xdut.xcore.xarray.xr14c0.qb)='vdd'
.ic v(xdut.xcore.xarray.xr14c1.q)='vdd' v(xdut.xcore.xarray.xr14c1.qb)=0
.ic v(xdut.xcore.xarray.xr14c2.q)=0 v(xdut.xcore.xarray.xr14c2.qb)='vdd'
.ic v(xdut.xcore.xarray.xr14c3.q)='vdd' v(xdut.xcore.xarray.xr14c3.qb)=0
.ic v(xdut.xcore.xarray.xr14c4.q)=0 v(xdut.xcore.xarray.xr14c4.qb)='vdd'
.ic v(xdut.xcore.xarray.xr14c5.q)='vdd' v(xdut.xcore.xarray.xr14c5.qb)=0
.ic v(xdut.xcore.xarray.xr14c6.q)=0 v(xdut.xcore.xarray.xr14c6.qb)='vdd'
.ic v(xdut.xcore.xarray.xr14c7.q)='vdd' v(xdut.xcore.xarray.xr14c7.qb)=0
.ic v(xdut.xcore.xarray.xr14c8.q)=0 v(xdut.xcore.xarray.xr14c8.qb)='vdd'
.ic v(xdut.xcore.xarray.xr14c9.q)='vdd' v(xdut.xcore.xarray.xr14c9.qb)=0
.ic v(xdut.xcore.xarray.xr14c10.q)=0 v(xdut.xcore.xarray.xr14c10.qb)='vdd'
.ic v(xdut.xcore.xarray.xr14c11.q)='vdd' v(xdut.xcore.xarray.xr14c11.qb)=0
.ic v(xdut.xcore.xarray.xr14c12.q)=0 v(xdut.xcore.xarray.xr14c12.qb)='vdd'
.ic v(xdut.xcore.xarray.xr14c13.q)='vdd' v(xdut.xcore.xarray.xr14c13.qb)=0
.ic v(xdut.xcore.xarray.xr14c14.q)=0 v(xdut.xcore.xarray.xr14c14.qb)='vdd'
.ic v(xdut.xcore.xarray.xr14c15.q)='vdd' v(xdut.xcore.xarray.xr14c15.qb)=0
.ic v(xdut.xcore.xarray.xr15c0.q)='vdd' v(xdut.xcore.xarray.xr15c0.qb)=0
.ic v(xdut.xcore.xarray.xr15c1.q)=0 v(xdut.xcore.xarray.xr15c1.qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c2.q)='vdd' v(xdut.xcore.xarray.xr15c2.qb)=0
.ic v(xdut.xcore.xarray.xr15c3.q)=0 v(xdut.xcore.xarray.xr15c3.qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c4.q)='vdd' v(xdut.xcore.xarray.xr15c4.qb)=0
.ic v(xdut.xcore.xarray.xr15c5.q)=0 v(xdut.xcore.xarray.xr15c5.qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c6.q)='vdd' v(xdut.xcore.xarray.xr15c6.qb)=0
.ic v(xdut.xcore.xarray.xr15c7.q)=0 v(xdut.xcore.xarray.xr15c7.qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c8.q)='vdd' v(xdut.xcore.xarray.xr15c8.qb)=0
.ic v(xdut.xcore.xarray.xr15c9.q)=0 v(xdut.xcore.xarray.xr15c9.qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c10.q)='vdd' v(xdut.xcore.xarray.xr15c10.qb)=0
.ic v(xdut.xcore.xarray.xr15c11.q)=0 v(xdut.xcore.xarray.xr15c11.qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c12.q)='vdd' v(xdut.xcore.xarray.xr15c12.qb)=0
.ic v(xdut.xcore.xarray.xr15c13.q)=0 v(xdut.xcore.xarray.xr15c13.qb)='vdd'
.ic v(xdut.xcore.xarray.xr15c14.q)='vdd' v(xdut.xcore.xarray.xr15c14.qb)=0
.ic v(xdut.xcore.xarray.xr15c15.q)=0 v(xdut.xcore.xarray.xr15c15.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw0.q)='vdd' v(xdut.xcore.xarray.xdw0.qb)=0
.ic v(xdut.xcore.xarray.xde0.q)=0 v(xdut.xcore.xarray.xde0.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw1.q)='vdd' v(xdut.xcore.xarray.xdw1.qb)=0
.ic v(xdut.xcore.xarray.xde1.q)=0 v(xdut.xcore.xarray.xde1.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw2.q)='vdd' v(xdut.xcore.xarray.xdw2.qb)=0
.ic v(xdut.xcore.xarray.xde2.q)=0 v(xdut.xcore.xarray.xde2.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw3.q)='vdd' v(xdut.xcore.xarray.xdw3.qb)=0
.ic v(xdut.xcore.xarray.xde3.q)=0 v(xdut.xcore.xarray.xde3.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw4.q)='vdd' v(xdut.xcore.xarray.xdw4.qb)=0
.ic v(xdut.xcore.xarray.xde4.q)=0 v(xdut.xcore.xarray.xde4.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw5.q)='vdd' v(xdut.xcore.xarray.xdw5.qb)=0
.ic v(xdut.xcore.xarray.xde5.q)=0 v(xdut.xcore.xarray.xde5.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw6.q)='vdd' v(xdut.xcore.xarray.xdw6.qb)=0
.ic v(xdut.xcore.xarray.xde6.q)=0 v(xdut.xcore.xarray.xde6.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw7.q)='vdd' v(xdut.xcore.xarray.xdw7.qb)=0
.ic v(xdut.xcore.xarray.xde7.q)=0 v(xdut.xcore.xarray.xde7.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw8.q)='vdd' v(xdut.xcore.xarray.xdw8.qb)=0
.ic v(xdut.xcore.xarray.xde8.q)=0 v(xdut.xcore.xarray.xde8.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw9.q)='vdd' v(xdut.xcore.xarray.xdw9.qb)=0
.ic v(xdut.xcore.xarray.xde9.q)=0 v(xdut.xcore.xarray.xde9.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw10.q)='vdd' v(xdut.xcore.xarray.xdw10.qb)=0
.ic v(xdut.xcore.xarray.xde10.q)=0 v(xdut.xcore.xarray.xde10.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw11.q)='vdd' v(xdut.xcore.xarray.xdw11.qb)=0
.ic v(xdut.xcore.xarray.xde11.q)=0 v(xdut.xcore.xarray.xde11.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw12.q)='vdd' v(xdut.xcore.xarray.xdw12.qb)=0
.ic v(xdut.xcore.xarray.xde12.q)=0 v(xdut.xcore.xarray.xde12.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw13.q)='vdd' v(xdut.xcore.xarray.xdw13.qb)=0
.ic v(xdut.xcore.xarray.xde13.q)=0 v(xdut.xcore.xarray.xde13.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw14.q)='vdd' v(xdut.xcore.xarray.xdw14.qb)=0
.ic v(xdut.xcore.xarray.xde14.q)=0 v(xdut.xcore.xarray.xde14.qb)='vdd'
.ic v(xdut.xcore.xarray.xdw15.q)='vdd' v(xdut.xcore.xarray.xdw15.qb)=0
.ic v(xdut.xcore.xarray.xde15.q)=0 v(xdut.xcore.xarray.xde15.qb)='vdd'
.ic v(xdut.xcore.xarray.xdt0.q)='vdd' v(xdut.xcore.xarray.xdt0.qb)=0
.ic v(xdut.xcore.xarray.xdt1.q)=0 v(xdut.xcore.xarray.xdt1.qb)='vdd'
.ic v(xdut.xcore.xarray.xdt2.q)='vdd' v(xdut.xcore.xarray.xdt2.qb)=0
.ic v(xdut.xcore.xarray.xdt3.q)=0 v(xdut.xcore.xarray.xdt3.qb)='vdd'
.ic v(xdut.xcore.xarray.xdt4.q)='vdd' v(xdut.xcore.xarray.xdt4.qb)=0
.ic v(xdut.xcore.xarray.xdt5.q)=0 v(xdut.xcore.xarray.xdt5.qb)='vdd'
.ic v(xdut.xcore.xarray.xdt6.q)='vdd' v(xdut.xcore.xarray.xdt6.qb)=0
.ic v(xdut.xcore.xarray.xdt7.q)=0 v(xdut.xcore.xarray.xdt7.qb)='vdd'
.ic v(xdut.xcore.xarray.xdt8.q)='vdd' v(xdut.xcore.xarray.xdt8.qb)=0
.ic v(xdut.xcore.xarray.xdt9.q)=0 v(xdut.xcore.xarray.xdt9.qb)='vdd'
.ic v(xdut.xcore.xarray.xdt10.q)='vdd' v(xdut.xcore.xarray.xdt10.qb)=0
.ic v(xdut.xcore.xarray.xdt11.q)=0 v(xdut.xcore.xarray.xdt11.qb)='vdd'
.ic v(xdut.xcore.xarray.xdt12.q)='vdd' v(xdut.xcore.xarray.xdt12.qb)=0
.ic v(xdut.xcore.xarray.xdt13.q)=0 v(xdut.xcore.xarray.xdt13.qb)='vdd'
.ic v(xdut.xcore.xarray.xdt14.q)='vdd' v(xdut.xcore.xarray.xdt14.qb)=0
.ic v(xdut.xcore.xarray.xdt15.q)=0 v(xdut.xcore.xarray.xdt15.qb)='vdd'
.ic v(xdut.xcore.xarray.xdtw.q)='vdd' v(xdut.xcore.xarray.xdtw.qb)=0
.ic v(xdut.xcore.xarray.xdte.q)=0 v(xdut.xcore.xarray.xdte.qb)='vdd'
.ic v(xdut.xcore.xarray.xdd0.q)='vdd' v(xdut.xcore.xarray.xdd0.qb)=0
.ic v(xdut.xcore.xarray.xdd1.q)=0 v(xdut.xcore.xarray.xdd1.qb)='vdd'
.ic v(xdut.xcore.xarray.xdd2.q)='vdd' v(xdut.xcore.xarray.xdd2.qb)=0
.ic v(xdut.xcore.xarray.xdd3.q)=0 v(xdut.xcore.xarray.xdd3.qb)='vdd'
.ic v(xdut.xcore.xarray.xdd4.q)='vdd' v(xdut.xcore.xarray.xdd4.qb)=0
.ic v(xdut.xcore.xarray.xdd5.q)=0 v(xdut.xcore.xarray.xdd5.qb)='vdd'
.ic v(xdut.xcore.xarray.xdd6.q)='vdd' v(xdut.xcore.xarray.xdd6.qb)=0
.ic v(xdut.xcore.xarray.xdd7.q)=0 v(xdut.xcore.xarray.xdd7.qb)='vdd'
.ic v(xdut.xcore.xarray.xdd8.q)='vdd' v(xdut.xcore.xarray.xdd8.qb)=0
.ic v(xdut.xcore.xarray.xdd9.q)=0 v(xdut.xcore.xarray.xdd9.qb)='vdd'
.ic v(xdut.xcore.xarray.xdd10.q)='vdd' v(xdut.xcore.xarray.xdd10.qb)=0
.ic v(xdut.xcore.xarray.xdd11.q)=0 v(xdut.xcore.xarray.xdd11.qb)='vdd'
.ic v(xdut.xcore.xarray.xdd12.q)='vdd' v(xdut.xcore.xarray.xdd12.qb)=0
.ic v(xdut.xcore.xarray.xdd13.q)=0 v(xdut.xcore.xarray.xdd13.qb)='vdd'
.ic v(xdut.xcore.xarray.xdd14.q)='vdd' v(xdut.xcore.xarray.xdd14.qb)=0
.ic v(xdut.xcore.xarray.xdd15.q)=0 v(xdut.xcore.xarray.xdd15.qb)='vdd'
.ic v(xdut.xcore.xarray.xddw.q)='vdd' v(xdut.xcore.xarray.xddw.qb)=0
.ic v(xdut.xcore.xarray.xdde.q)=0 v(xdut.xcore.xarray.xdde.qb)='vdd'
.ic v(xdut.xcore.xlatch0.state)=0 v(xdut.xcore.xlatch0.state_n)='vdd'
.ic v(xdut.xcore.xlatch1.state)=0 v(xdut.xcore.xlatch1.state_n)='vdd'
.ic v(xdut.xcore.xlatch2.state)=0 v(xdut.xcore.xlatch2.state_n)='vdd'
.ic v(xdut.xcore.xlatch3.state)=0 v(xdut.xcore.xlatch3.state_n)='vdd'
.ic v(xdut.xcore.xlatch4.state)=0 v(xdut.xcore.xlatch4.state_n)='vdd'
.ic v(xdut.xcore.xlatch5.state)=0 v(xdut.xcore.xlatch5.state_n)='vdd'
.ic v(xdut.xcore.xlatch6.state)=0 v(xdut.xcore.xlatch6.state_n)='vdd'
.ic v(xdut.xcore.xlatch7.state)=0 v(xdut.xcore.xlatch7.state_n)='vdd'
.ic v(xdut.xcore.xlatch8.state)=0 v(xdut.xcore.xlatch8.state_n)='vdd'
.ic v(xdut.xcore.xlatch9.state)=0 v(xdut.xcore.xlatch9.state_n)='vdd'
.ic v(xdut.xcore.xlatch10.state)=0 v(xdut.xcore.xlatch10.state_n)='vdd'
.ic v(xdut.xcore.xlatch11.state)=0 v(xdut.xcore.xlatch11.state_n)='vdd'
.ic v(xdut.xcore.xlatch12.state)=0 v(xdut.xcore.xlatch12.state_n)='vdd'
.ic v(xdut.xcore.xlatch13.state)=0 v(xdut.xcore.xlatch13.state_n)='vdd'
.ic v(xdut.xcore.xlatch14.state)=0 v(xdut.xcore.xlatch14.state_n)='vdd'
.ic v(xdut.xcore.xlatch15.state)=0 v(xdut.xcore.xlatch15.state_n)='vdd'

* saved nodes
.save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.save v(xdut.xcore.xarray.xr0c0.q) v(xdut.xcore.xarray.xr0c0.qb) v(xdut.xcore.xarray.xr0c1.q) v(xdut.xcore.xarray.xr0c1.qb) v(xdut.xcore.xarray.xr0c2.q) v(xdut.xcore.xarray.xr0c2.qb) v(xdut.xcore.xarray.xr0c3.q) v(xdut.xcore.xarray.xr0c3.qb)
.save v(xdut.xcore.xarray.xr0c4.q) v(xdut.xcore.xarray.xr0c4.qb) v(xdut.xcore.xarray.xr0c5.q) v(xdut.xcore.xarray.xr0c5.qb) v(xdut.xcore.xarray.xr0c6.q) v(xdut.xcore.xarray.xr0c6.qb) v(xdut.xcore.xarray.xr0c7.q) v(xdut.xcore.xarray.xr0c7.qb)
.save v(xdut.xcore.xarray.xr0c8.q) v(xdut.xcore.xarray.xr0c8.qb) v(xdut.xcore.xarray.xr0c9.q) v(xdut.xcore.xarray.xr0c9.qb) v(xdut.xcore.xarray.xr0c10.q) v(xdut.xcore.xarray.xr0c10.qb) v(xdut.xcore.xarray.xr0c11.q) v(xdut.xcore.xarray.xr0c11.qb)
.save v(xdut.xcore.xarray.xr0c12.q) v(xdut.xcore.xarray.xr0c12.qb) v(xdut.xcore.xarray.xr0c13.q) v(xdut.xcore.xarray.xr0c13.qb) v(xdut.xcore.xarray.xr0c14.q) v(xdut.xcore.xarray.xr0c14.qb) v(xdut.xcore.xarray.xr0c15.q) v(xdut.xcore.xarray.xr0c15.qb)
.save v(xdut.xcore.xarray.xr1c0.q) v(xdut.xcore.xarray.xr1c0.qb) v(xdut.xcore.xarray.xr1c1.q) v(xdut.xcore.xarray.xr1c1.qb) v(xdut.xcore.xarray.xr1c2.q) v(xdut.xcore.xarray.xr1c2.qb) v(xdut.xcore.xarray.xr1c3.q) v(xdut.xcore.xarray.xr1c3.qb)
.save v(xdut.xcore.xarray.xr1c4.q) v(xdut.xcore.xarray.xr1c4.qb) v(xdut.xcore.xarray.xr1c5.q) v(xdut.xcore.xarray.xr1c5.qb) v(xdut.xcore.xarray.xr1c6.q) v(xdut.xcore.xarray.xr1c6.qb) v(xdut.xcore.xarray.xr1c7.q) v(xdut.xcore.xarray.xr1c7.qb)
.save v(xdut.xcore.xarray.xr1c8.q) v(xdut.xcore.xarray.xr1c8.qb) v(xdut.xcore.xarray.xr1c9.q) v(xdut.xcore.xarray.xr1c9.qb) v(xdut.xcore.xarray.xr1c10.q) v(xdut.xcore.xarray.xr1c10.qb) v(xdut.xcore.xarray.xr1c11.q) v(xdut.xcore.xarray.xr1c11.qb)
.save v(xdut.xcore.xarray.xr1c12.q) v(xdut.xcore.xarray.xr1c12.qb) v(xdut.xcore.xarray.xr1c13.q) v(xdut.xcore.xarray.xr1c13.qb) v(xdut.xcore.xarray.xr1c14.q) v(xdut.xcore.xarray.xr1c14.qb) v(xdut.xcore.xarray.xr1c15.q) v(xdut.xcore.xarray.xr1c15.qb)
.save v(xdut.xcore.xarray.xr2c0.q) v(xdut.xcore.xarray.xr2c0.qb) v(xdut.xcore.xarray.xr2c1.q) v(xdut.xcore.xarray.xr2c1.qb) v(xdut.xcore.xarray.xr2c2.q) v(xdut.xcore.xarray.xr2c2.qb) v(xdut.xcore.xarray.xr2c3.q) v(xdut.xcore.xarray.xr2c3.qb)
.save v(xdut.xcore.xarray.xr2c4.q) v(xdut.xcore.xarray.xr2c4.qb) v(xdut.xcore.xarray.xr2c5.q) v(xdut.xcore.xarray.xr2c5.qb) v(xdut.xcore.xarray.xr2c6.q) v(xdut.xcore.xarray.xr2c6.qb) v(xdut.xcore.xarray.xr2c7.q) v(xdut.xcore.xarray.xr2c7.qb)
.save v(xdut.xcore.xarray.xr2c8.q) v(xdut.xcore.xarray.xr2c8.qb) v(xdut.xcore.xarray.xr2c9.q) v(xdut.xcore.xarray.xr2c9.qb) v(xdut.xcore.xarray.xr2c10.q) v(xdut.xcore.xarray.xr2c10.qb) v(xdut.xcore.xarray.xr2c11.q) v(xdut.xcore.xarray.xr2c11.qb)
.save v(xdut.xcore.xarray.xr2c12.q) v(xdut.xcore.xarray.xr2c12.qb) v(xdut.xcore.xarray.xr2c13.q) v(xdut.xcore.xarray.xr2c13.qb) v(xdut.xcore.xarray.xr2c14.q) v(xdut.xcore.xarray.xr2c14.qb) v(xdut.xcore.xarray.xr2c15.q) v(xdut.xcore.xarray.xr2c15.qb)
.save v(xdut.xcore.xarray.xr3c0.q) v(xdut.xcore.xarray.xr3c0.qb) v(xdut.xcore.xarray.xr3c1.q) v(xdut.xcore.xarray.xr3c1.qb) v(xdut.xcore.xarray.xr3c2.q) v(xdut.xcore.xarray.xr3c2.qb) v(xdut.xcore.xarray.xr3c3.q) v(xdut.xcore.xarray.xr3c3.qb)
.save v(xdut.xcore.xarray.xr3c4.q) v(xdut.xcore.xarray.xr3c4.qb) v(xdut.xcore.xarray.xr3c5.q) v(xdut.xcore.xarray.xr3c5.qb) v(xdut.xcore.xarray.xr3c6.q) v(xdut.xcore.xarray.xr3c6.qb) v(xdut.xcore.xarray.xr3c7.q) v(xdut.xcore.xarray.xr3c7.qb)
.save v(xdut.xcore.xarray.xr3c8.q) v(xdut.xcore.xarray.xr3c8.qb) v(xdut.xcore.xarray.xr3c9.q) v(xdut.xcore.xarray.xr3c9.qb) v(xdut.xcore.xarray.xr3c10.q) v(xdut.xcore.xarray.xr3c10.qb) v(xdut.xcore.xarray.xr3c11.q) v(xdut.xcore.xarray.xr3c11.qb)
.save v(xdut.xcore.xarray.xr3c12.q) v(xdut.xcore.xarray.xr3c12.qb) v(xdut.xcore.xarray.xr3c13.q) v(xdut.xcore.xarray.xr3c13.qb) v(xdut.xcore.xarray.xr3c14.q) v(xdut.xcore.xarray.xr3c14.qb) v(xdut.xcore.xarray.xr3c15.q) v(xdut.xcore.xarray.xr3c15.qb)
.save v(xdut.xcore.xarray.xr4c0.q) v(xdut.xcore.xarray.xr4c0.qb) v(xdut.xcore.xarray.xr4c1.q) v(xdut.xcore.xarray.xr4c1.qb) v(xdut.xcore.xarray.xr4c2.q) v(xdut.xcore.xarray.xr4c2.qb) v(xdut.xcore.xarray.xr4c3.q) v(xdut.xcore.xarray.xr4c3.qb)
.save v(xdut.xcore.xarray.xr4c4.q) v(xdut.xcore.xarray.xr4c4.qb) v(xdut.xcore.xarray.xr4c5.q) v(xdut.xcore.xarray.xr4c5.qb) v(xdut.xcore.xarray.xr4c6.q) v(xdut.xcore.xarray.xr4c6.qb) v(xdut.xcore.xarray.xr4c7.q) v(xdut.xcore.xarray.xr4c7.qb)
.save v(xdut.xcore.xarray.xr4c8.q) v(xdut.xcore.xarray.xr4c8.qb) v(xdut.xcore.xarray.xr4c9.q) v(xdut.xcore.xarray.xr4c9.qb) v(xdut.xcore.xarray.xr4c10.q) v(xdut.xcore.xarray.xr4c10.qb) v(xdut.xcore.xarray.xr4c11.q) v(xdut.xcore.xarray.xr4c11.qb)
.save v(xdut.xcore.xarray.xr4c12.q) v(xdut.xcore.xarray.xr4c12.qb) v(xdut.xcore.xarray.xr4c13.q) v(xdut.xcore.xarray.xr4c13.qb) v(xdut.xcore.xarray.xr4c14.q) v(xdut.xcore.xarray.xr4c14.qb) v(xdut.xcore.xarray.xr4c15.q) v(xdut.xcore.xarray.xr4c15.qb)
.save v(xdut.xcore.xarray.xr5c0.q) v(xdut.xcore.xarray.xr5c0.qb) v(xdut.xcore.xarray.xr5c1.q) v(xdut.xcore.xarray.xr5c1.qb) v(xdut.xcore.xarray.xr5c2.q) v(xdut.xcore.xarray.xr5c2.qb) v(xdut.xcore.xarray.xr5c3.q) v(xdut.xcore.xarray.xr5c3.qb)
.save v(xdut.xcore.xarray.xr5c4.q) v(xdut.xcore.xarray.xr5c4.qb) v(xdut.xcore.xarray.xr5c5.q) v(xdut.xcore.xarray.xr5c5.qb) v(xdut.xcore.xarray.xr5c6.q) v(xdut.xcore.xarray.xr5c6.qb) v(xdut.xcore.xarray.xr5c7.q) v(xdut.xcore.xarray.xr5c7.qb)
.save v(xdut.xcore.xarray.xr5c8.q) v(xdut.xcore.xarray.xr5c8.qb) v(xdut.xcore.xarray.xr5c9.q) v(xdut.xcore.xarray.xr5c9.qb) v(xdut.xcore.xarray.xr5c10.q) v(xdut.xcore.xarray.xr5c10.qb) v(xdut.xcore.xarray.xr5c11.q) v(xdut.xcore.xarray.xr5c11.qb)
.save v(xdut.xcore.xarray.xr5c12.q) v(xdut.xcore.xarray.xr5c12.qb) v(xdut.xcore.xarray.xr5c13.q) v(xdut.xcore.xarray.xr5c13.qb) v(xdut.xcore.xarray.xr5c14.q) v(xdut.xcore.xarray.xr5c14.qb) v(xdut.xcore.xarray.xr5c15.q) v(xdut.xcore.xarray.xr5c15.qb)
.save v(xdut.xcore.xarray.xr6c0.q) v(xdut.xcore.xarray.xr6c0.qb) v(xdut.xcore.xarray.xr6c1.q) v(xdut.xcore.xarray.xr6c1.qb) v(xdut.xcore.xarray.xr6c2.q) v(xdut.xcore.xarray.xr6c2.qb) v(xdut.xcore.xarray.xr6c3.q) v(xdut.xcore.xarray.xr6c3.qb)
.save v(xdut.xcore.xarray.xr6c4.q) v(xdut.xcore.xarray.xr6c4.qb) v(xdut.xcore.xarray.xr6c5.q) v(xdut.xcore.xarray.xr6c5.qb) v(xdut.xcore.xarray.xr6c6.q) v(xdut.xcore.xarray.xr6c6.qb) v(xdut.xcore.xarray.xr6c7.q) v(xdut.xcore.xarray.xr6c7.qb)
.save v(xdut.xcore.xarray.xr6c8.q) v(xdut.xcore.xarray.xr6c8.qb) v(xdut.xcore.xarray.xr6c9.q) v(xdut.xcore.xarray.xr6c9.qb) v(xdut.xcore.xarray.xr6c10.q) v(xdut.xcore.xarray.xr6c10.qb) v(xdut.xcore.xarray.xr6c11.q) v(xdut.xcore.xarray.xr6c11.qb)
.save v(xdut.xcore.xarray.xr6c12.q) v(xdut.xcore.xarray.xr6c12.qb) v(xdut.xcore.xarray.xr6c13.q) v(xdut.xcore.xarray.xr6c13.qb) v(xdut.xcore.xarray.xr6c14.q) v(xdut.xcore.xarray.xr6c14.qb) v(xdut.xcore.xarray.xr6c15.q) v(xdut.xcore.xarray.xr6c15.qb)
.save v(xdut.xcore.xarray.xr7c0.q) v(xdut.xcore.xarray.xr7c0.qb) v(xdut.xcore.xarray.xr7c1.q) v(xdut.xcore.xarray.xr7c1.qb) v(xdut.xcore.xarray.xr7c2.q) v(xdut.xcore.xarray.xr7c2.qb) v(xdut.xcore.xarray.xr7c3.q) v(xdut.xcore.xarray.xr7c3.qb)
.save v(xdut.xcore.xarray.xr7c4.q) v(xdut.xcore.xarray.xr7c4.qb) v(xdut.xcore.xarray.xr7c5.q) v(xdut.xcore.xarray.xr7c5.qb) v(xdut.xcore.xarray.xr7c6.q) v(xdut.xcore.xarray.xr7c6.qb) v(xdut.xcore.xarray.xr7c7.q) v(xdut.xcore.xarray.xr7c7.qb)
.save v(xdut.xcore.xarray.xr7c8.q) v(xdut.xcore.xarray.xr7c8.qb) v(xdut.xcore.xarray.xr7c9.q) v(xdut.xcore.xarray.xr7c9.qb) v(xdut.xcore.xarray.xr7c10.q) v(xdut.xcore.xarray.xr7c10.qb) v(xdut.xcore.xarray.xr7c11.q) v(xdut.xcore.xarray.xr7c11.qb)
.save v(xdut.xcore.xarray.xr7c12.q) v(xdut.xcore.xarray.xr7c12.qb) v(xdut.xcore.xarray.xr7c13.q) v(xdut.xcore.xarray.xr7c13.qb) v(xdut.xcore.xarray.xr7c14.q) v(xdut.xcore.xarray.xr7c14.qb) v(xdut.xcore.xarray.xr7c15.q) v(xdut.xcore.xarray.xr7c15.qb)
.save v(xdut.xcore.xarray.xr8c0.q) v(xdut.xcore.xarray.xr8c0.qb) v(xdut.xcore.xarray.xr8c1.q) v(xdut.xcore.xarray.xr8c1.qb) v(xdut.xcore.xarray.xr8c2.q) v(xdut.xcore.xarray.xr8c2.qb) v(xdut.xcore.xarray.xr8c3.q) v(xdut.xcore.xarray.xr8c3.qb)
.save v(xdut.xcore.xarray.xr8c4.q) v(xdut.xcore.xarray.xr8c4.qb) v(xdut.xcore.xarray.xr8c5.q) v(xdut.xcore.xarray.xr8c5.qb) v(xdut.xcore.xarray.xr8c6.q) v(xdut.xcore.xarray.xr8c6.qb) v(xdut.xcore.xarray.xr8c7.q) v(xdut.xcore.xarray.xr8c7.qb)
.save v(xdut.xcore.xarray.xr8c8.q) v(xdut.xcore.xarray.xr8c8.qb) v(xdut.xcore.xarray.xr8c9.q) v(xdut.xcore.xarray.xr8c9.qb) v(xdut.xcore.xarray.xr8c10.q) v(xdut.xcore.xarray.xr8c10.qb) v(xdut.xcore.xarray.xr8c11.q) v(xdut.xcore.xarray.xr8c11.qb)
.save v(xdut.xcore.xarray.xr8c12.q) v(xdut.xcore.xarray.xr8c12.qb) v(xdut.xcore.xarray.xr8c13.q) v(xdut.xcore.xarray.xr8c13.qb) v(xdut.xcore.xarray.xr8c14.q) v(xdut.xcore.xarray.xr8c14.qb) v(xdut.xcore.xarray.xr8c15.q) v(xdut.xcore.xarray.xr8c15.qb)
.save v(xdut.xcore.xarray.xr9c0.q) v(xdut.xcore.xarray.xr9c0.qb) v(xdut.xcore.xarray.xr9c1.q) v(xdut.xcore.xarray.xr9c1.qb) v(xdut.xcore.xarray.xr9c2.q) v(xdut.xcore.xarray.xr9c2.qb) v(xdut.xcore.xarray.xr9c3.q) v(xdut.xcore.xarray.xr9c3.qb)
.save v(xdut.xcore.xarray.xr9c4.q) v(xdut.xcore.xarray.xr9c4.qb) v(xdut.xcore.xarray.xr9c5.q) v(xdut.xcore.xarray.xr9c5.qb) v(xdut.xcore.xarray.xr9c6.q) v(xdut.xcore.xarray.xr9c6.qb) v(xdut.xcore.xarray.xr9c7.q) v(xdut.xcore.xarray.xr9c7.qb)
.save v(xdut.xcore.xarray.xr9c8.q) v(xdut.xcore.xarray.xr9c8.qb) v(xdut.xcore.xarray.xr9c9.q) v(xdut.xcore.xarray.xr9c9.qb) v(xdut.xcore.xarray.xr9c10.q) v(xdut.xcore.xarray.xr9c10.qb) v(xdut.xcore.xarray.xr9c11.q) v(xdut.xcore.xarray.xr9c11.qb)
.save v(xdut.xcore.xarray.xr9c12.q) v(xdut.xcore.xarray.xr9c12.qb) v(xdut.xcore.xarray.xr9c13.q) v(xdut.xcore.xarray.xr9c13.qb) v(xdut.xcore.xarray.xr9c14.q) v(xdut.xcore.xarray.xr9c14.qb) v(xdut.xcore.xarray.xr9c15.q) v(xdut.xcore.xarray.xr9c15.qb)
.save v(xdut.xcore.xarray.xr10c0.q) v(xdut.xcore.xarray.xr10c0.qb) v(xdut.xcore.xarray.xr10c1.q) v(xdut.xcore.xarray.xr10c1.qb) v(xdut.xcore.xarray.xr10c2.q) v(xdut.xcore.xarray.xr10c2.qb) v(xdut.xcore.xarray.xr10c3.q) v(xdut.xcore.xarray.xr10c3.qb)
.save v(xdut.xcore.xarray.xr10c4.q) v(xdut.xcore.xarray.xr10c4.qb) v(xdut.xcore.xarray.xr10c5.q) v(xdut.xcore.xarray.xr10c5.qb) v(xdut.xcore.xarray.xr10c6.q) v(xdut.xcore.xarray.xr10c6.qb) v(xdut.xcore.xarray.xr10c7.q) v(xdut.xcore.xarray.xr10c7.qb)
.save v(xdut.xcore.xarray.xr10c8.q) v(xdut.xcore.xarray.xr10c8.qb) v(xdut.xcore.xarray.xr10c9.q) v(xdut.xcore.xarray.xr10c9.qb) v(xdut.xcore.xarray.xr10c10.q) v(xdut.xcore.xarray.xr10c10.qb) v(xdut.xcore.xarray.xr10c11.q) v(xdut.xcore.xarray.xr10c11.qb)
.save v(xdut.xcore.xarray.xr10c12.q) v(xdut.xcore.xarray.xr10c12.qb) v(xdut.xcore.xarray.xr10c13.q) v(xdut.xcore.xarray.xr10c13.qb) v(xdut.xcore.xarray.xr10c14.q) v(xdut.xcore.xarray.xr10c14.qb) v(xdut.xcore.xarray.xr10c15.q) v(xdut.xcore.xarray.xr10c15.qb)
.save v(xdut.xcore.xarray.xr11c0.q) v(xdut.xcore.xarray.xr11c0.qb) v(xdut.xcore.xarray.xr11c1.q) v(xdut.xcore.xarray.xr11c1.qb) v(xdut.xcore.xarray.xr11c2.q) v(xdut.xcore.xarray.xr11c2.qb) v(xdut.xcore.xarray.xr11c3.q) v(xdut.xcore.xarray.xr11c3.qb)
.save v(xdut.xcore.xarray.xr11c4.q) v(xdut.xcore.xarray.xr11c4.qb) v(xdut.xcore.xarray.xr11c5.q) v(xdut.xcore.xarray.xr11c5.qb) v(xdut.xcore.xarray.xr11c6.q) v(xdut.xcore.xarray.xr11c6.qb) v(xdut.xcore.xarray.xr11c7.q) v(xdut.xcore.xarray.xr11c7.qb)
.save v(xdut.xcore.xarray.xr11c8.q) v(xdut.xcore.xarray.xr11c8.qb) v(xdut.xcore.xarray.xr11c9.q) v(xdut.xcore.xarray.xr11c9.qb) v(xdut.xcore.xarray.xr11c10.q) v(xdut.xcore.xarray.xr11c10.qb) v(xdut.xcore.xarray.xr11c11.q) v(xdut.xcore.xarray.xr11c11.qb)
.save v(xdut.xcore.xarray.xr11c12.q) v(xdut.xcore.xarray.xr11c12.qb) v(xdut.xcore.xarray.xr11c13.q) v(xdut.xcore.xarray.xr11c13.qb) v(xdut.xcore.xarray.xr11c14.q) v(xdut.xcore.xarray.xr11c14.qb) v(xdut.xcore.xarray.xr11c15.q) v(xdut.xcore.xarray.xr11c15.qb)
.save v(xdut.xcore.xarray.xr12c0.q) v(xdut.xcore.xarray.xr12c0.qb) v(xdut.xcore.xarray.xr12c1.q) v(xdut.xcore.xarray.xr12c1.qb) v(xdut.xcore.xarray.xr12c2.q) v(xdut.xcore.xarray.xr12c2.qb) v(xdut.xcore.xarray.xr12c3.q) v(xdut.xcore.xarray.xr12c3.qb)
.save v(xdut.xcore.xarray.xr12c4.q) v(xdut.xcore.xarray.xr12c4.qb) v(xdut.xcore.xarray.xr12c5.q) v(xdut.xcore.xarray.xr12c5.qb) v(xdut.xcore.xarray.xr12c6.q) v(xdut.xcore.xarray.xr12c6.qb) v(xdut.xcore.xarray.xr12c7.q) v(xdut.xcore.xarray.xr12c7.qb)
.save v(xdut.xcore.xarray.xr12c8.q) v(xdut.xcore.xarray.xr12c8.qb) v(xdut.xcore.xarray.xr12c9.q) v(xdut.xcore.xarray.xr12c9.qb) v(xdut.xcore.xarray.xr12c10.q) v(xdut.xcore.xarray.xr12c10.qb) v(xdut.xcore.xarray.xr12c11.q) v(xdut.xcore.xarray.xr12c11.qb)
.save v(xdut.xcore.xarray.xr12c12.q) v(xdut.xcore.xarray.xr12c12.qb) v(xdut.xcore.xarray.xr12c13.q) v(xdut.xcore.xarray.xr12c13.qb) v(xdut.xcore.xarray.xr12c14.q) v(xdut.xcore.xarray.xr12c14.qb) v(xdut.xcore.xarray.xr12c15.q) v(xdut.xcore.xarray.xr12c15.qb)
.save v(xdut.xcore.xarray.xr13c0.q) v(xdut.xcore.xarray.xr13c0.qb) v(xdut.xcore.xarray.xr13c1.q) v(xdut.xcore.xarray.xr13c1.qb) v(xdut.xcore.xarray.xr13c2.q) v(xdut.xcore.xarray.xr13c2.qb) v(xdut.xcore.xarray.xr13c3.q) v(xdut.xcore.xarray.xr13c3.qb)
.save v(xdut.xcore.xarray.xr13c4.q) v(xdut.xcore.xarray.xr13c4.qb) v(xdut.xcore.xarray.xr13c5.q) v(xdut.xcore.xarray.xr13c5.qb) v(xdut.xcore.xarray.xr13c6.q) v(xdut.xcore.xarray.xr13c6.qb) v(xdut.xcore.xarray.xr13c7.q) v(xdut.xcore.xarray.xr13c7.qb)
.save v(xdut.xcore.xarray.xr13c8.q) v(xdut.xcore.xarray.xr13c8.qb) v(xdut.xcore.xarray.xr13c9.q) v(xdut.xcore.xarray.xr13c9.qb) v(xdut.xcore.xarray.xr13c10.q) v(xdut.xcore.xarray.xr13c10.qb) v(xdut.xcore.xarray.xr13c11.q) v(xdut.xcore.xarray.xr13c11.qb)
.save v(xdut.xcore.xarray.xr13c12.q) v(xdut.xcore.xarray.xr13c12.qb) v(xdut.xcore.xarray.xr13c13.q) v(xdut.xcore.xarray.xr13c13.qb) v(xdut.xcore.xarray.xr13c14.q) v(xdut.xcore.xarray.xr13c14.qb) v(xdut.xcore.xarray.xr13c15.q) v(xdut.xcore.xarray.xr13c15.qb)
.save v(xdut.xcore.xarray.xr14c0.q) v(xdut.xcore.xarray.xr14c0.qb) v(xdut.xcore.xarray.xr14c1.q) v(xdut.xcore.xarray.xr14c1.qb) v(xdut.xcore.xarray.xr14c2.q) v(xdut.xcore.xarray.xr14c2.qb) v(xdut.xcore.xarray.xr14c3.q) v(xdut.xcore.xarray.xr14c3.qb)
.save v(xdut.xcore.xarray.xr14c4.q) v(xdut.xcore.xarray.xr14c4.qb) v(xdut.xcore.xarray.xr14c5.q) v(xdut.xcore.xarray.xr14c5.qb) v(xdut.xcore.xarray.xr14c6.q) v(xdut.xcore.xarray.xr14c6.qb) v(xdut.xcore.xarray.xr14c7.q) v(xdut.xcore.xarray.xr14c7.qb)
.save v(xdut.xcore.xarray.xr14c8.q) v(xdut.xcore.xarray.xr14c8.qb) v(xdut.xcore.xarray.xr14c9.q) v(xdut.xcore.xarray.xr14c9.qb) v(xdut.xcore.xarray.xr14c10.q) v(xdut.xcore.xarray.xr14c10.qb) v(xdut.xcore.xarray.xr14c11.q) v(xdut.xcore.xarray.xr14c11.qb)
.save v(xdut.xcore.xarray.xr14c12.q) v(xdut.xcore.xarray.xr14c12.qb) v(xdut.xcore.xarray.xr14c13.q) v(xdut.xcore.xarray.xr14c13.qb) v(xdut.xcore.xarray.xr14c14.q) v(xdut.xcore.xarray.xr14c14.qb) v(xdut.xcore.xarray.xr14c15.q) v(xdut.xcore.xarray.xr14c15.qb)
.save v(xdut.xcore.xarray.xr15c0.q) v(xdut.xcore.xarray.xr15c0.qb) v(xdut.xcore.xarray.xr15c1.q) v(xdut.xcore.xarray.xr15c1.qb) v(xdut.xcore.xarray.xr15c2.q) v(xdut.xcore.xarray.xr15c2.qb) v(xdut.xcore.xarray.xr15c3.q) v(xdut.xcore.xarray.xr15c3.qb)
.save v(xdut.xcore.xarray.xr15c4.q) v(xdut.xcore.xarray.xr15c4.qb) v(xdut.xcore.xarray.xr15c5.q) v(xdut.xcore.xarray.xr15c5.qb) v(xdut.xcore.xarray.xr15c6.q) v(xdut.xcore.xarray.xr15c6.qb) v(xdut.xcore.xarray.xr15c7.q) v(xdut.xcore.xarray.xr15c7.qb)
.save v(xdut.xcore.xarray.xr15c8.q) v(xdut.xcore.xarray.xr15c8.qb) v(xdut.xcore.xarray.xr15c9.q) v(xdut.xcore.xarray.xr15c9.qb) v(xdut.xcore.xarray.xr15c10.q) v(xdut.xcore.xarray.xr15c10.qb) v(xdut.xcore.xarray.xr15c11.q) v(xdut.xcore.xarray.xr15c11.qb)
.save v(xdut.xcore.xarray.xr15c12.q) v(xdut.xcore.xarray.xr15c12.qb) v(xdut.xcore.xarray.xr15c13.q) v(xdut.xcore.xarray.xr15c13.qb) v(xdut.xcore.xarray.xr15c14.q) v(xdut.xcore.xarray.xr15c14.qb) v(xdut.xcore.xarray.xr15c15.q) v(xdut.xcore.xarray.xr15c15.qb)
