* wl_skew_stim.sp: written by benches/gen_stimulus.py, do not edit by hand
* core inputs, through the sequencer's output impedance
Vact act_source 0 pwl(0 0 1.000n 0 1.100n {vdd_logic} 4.000n {vdd_logic} 4.100n 0 7.000n 0 7.100n {vdd_logic} 10.000n {vdd_logic} 10.100n 0 11.000n 0)
Rsource_act act_source act 200
Vwr wr_source 0 pwl(0 {vdd_logic} 5.500n {vdd_logic} 5.600n 0 11.000n 0)
Rsource_wr wr_source wr 200
Vra0 ra0_source 0 pwl(0 0 0.900n 0 1.000n {vdd_logic} 11.000n {vdd_logic})
Rsource_ra0 ra0_source ra0 200
Vra1 ra1_source 0 pwl(0 0 0.900n 0 1.000n {vdd_logic} 11.000n {vdd_logic})
Rsource_ra1 ra1_source ra1 200
Vra2 ra2_source 0 pwl(0 0 0.900n 0 1.000n {vdd_logic} 11.000n {vdd_logic})
Rsource_ra2 ra2_source ra2 200
Vra3 ra3_source 0 pwl(0 0 0.900n 0 1.000n {vdd_logic} 11.000n {vdd_logic})
Rsource_ra3 ra3_source ra3 200
Vwd0 wd0_source 0 pwl(0 0 11.000n 0)
Rsource_wd0 wd0_source wd0 200
Vwd1 wd1_source 0 pwl(0 {vdd_logic} 11.000n {vdd_logic})
Rsource_wd1 wd1_source wd1 200
Vwd2 wd2_source 0 pwl(0 0 11.000n 0)
Rsource_wd2 wd2_source wd2 200
Vwd3 wd3_source 0 pwl(0 {vdd_logic} 11.000n {vdd_logic})
Rsource_wd3 wd3_source wd3 200
Vwd4 wd4_source 0 pwl(0 0 11.000n 0)
Rsource_wd4 wd4_source wd4 200
Vwd5 wd5_source 0 pwl(0 {vdd_logic} 11.000n {vdd_logic})
Rsource_wd5 wd5_source wd5 200
Vwd6 wd6_source 0 pwl(0 0 11.000n 0)
Rsource_wd6 wd6_source wd6 200
Vwd7 wd7_source 0 pwl(0 {vdd_logic} 11.000n {vdd_logic})
Rsource_wd7 wd7_source wd7 200
Vwd8 wd8_source 0 pwl(0 0 11.000n 0)
Rsource_wd8 wd8_source wd8 200
Vwd9 wd9_source 0 pwl(0 {vdd_logic} 11.000n {vdd_logic})
Rsource_wd9 wd9_source wd9 200
Vwd10 wd10_source 0 pwl(0 0 11.000n 0)
Rsource_wd10 wd10_source wd10 200
Vwd11 wd11_source 0 pwl(0 {vdd_logic} 11.000n {vdd_logic})
Rsource_wd11 wd11_source wd11 200
Vwd12 wd12_source 0 pwl(0 0 11.000n 0)
Rsource_wd12 wd12_source wd12 200
Vwd13 wd13_source 0 pwl(0 {vdd_logic} 11.000n {vdd_logic})
Rsource_wd13 wd13_source wd13 200
Vwd14 wd14_source 0 pwl(0 0 11.000n 0)
Rsource_wd14 wd14_source wd14 200
Vwd15 wd15_source 0 pwl(0 {vdd_logic} 11.000n {vdd_logic})
Rsource_wd15 wd15_source wd15 200

* initial state
.ic v(xcore.xarray.xr0c0_q)=0 v(xcore.xarray.xr0c0_qb)='vdd'
.ic v(xcore.xarray.xr0c1_q)='vdd' v(xcore.xarray.xr0c1_qb)=0
.ic v(xcore.xarray.xr0c2_q)=0 v(xcore.xarray.xr0c2_qb)='vdd'
.ic v(xcore.xarray.xr0c3_q)='vdd' v(xcore.xarray.xr0c3_qb)=0
.ic v(xcore.xarray.xr0c4_q)=0 v(xcore.xarray.xr0c4_qb)='vdd'
.ic v(xcore.xarray.xr0c5_q)='vdd' v(xcore.xarray.xr0c5_qb)=0
.ic v(xcore.xarray.xr0c6_q)=0 v(xcore.xarray.xr0c6_qb)='vdd'
.ic v(xcore.xarray.xr0c7_q)='vdd' v(xcore.xarray.xr0c7_qb)=0
.ic v(xcore.xarray.xr0c8_q)=0 v(xcore.xarray.xr0c8_qb)='vdd'
.ic v(xcore.xarray.xr0c9_q)='vdd' v(xcore.xarray.xr0c9_qb)=0
.ic v(xcore.xarray.xr0c10_q)=0 v(xcore.xarray.xr0c10_qb)='vdd'
.ic v(xcore.xarray.xr0c11_q)='vdd' v(xcore.xarray.xr0c11_qb)=0
.ic v(xcore.xarray.xr0c12_q)=0 v(xcore.xarray.xr0c12_qb)='vdd'
.ic v(xcore.xarray.xr0c13_q)='vdd' v(xcore.xarray.xr0c13_qb)=0
.ic v(xcore.xarray.xr0c14_q)=0 v(xcore.xarray.xr0c14_qb)='vdd'
.ic v(xcore.xarray.xr0c15_q)='vdd' v(xcore.xarray.xr0c15_qb)=0
.ic v(xcore.xarray.xr1c0_q)='vdd' v(xcore.xarray.xr1c0_qb)=0
.ic v(xcore.xarray.xr1c1_q)=0 v(xcore.xarray.xr1c1_qb)='vdd'
.ic v(xcore.xarray.xr1c2_q)='vdd' v(xcore.xarray.xr1c2_qb)=0
.ic v(xcore.xarray.xr1c3_q)=0 v(xcore.xarray.xr1c3_qb)='vdd'
.ic v(xcore.xarray.xr1c4_q)='vdd' v(xcore.xarray.xr1c4_qb)=0
.ic v(xcore.xarray.xr1c5_q)=0 v(xcore.xarray.xr1c5_qb)='vdd'
.ic v(xcore.xarray.xr1c6_q)='vdd' v(xcore.xarray.xr1c6_qb)=0
.ic v(xcore.xarray.xr1c7_q)=0 v(xcore.xarray.xr1c7_qb)='vdd'
.ic v(xcore.xarray.xr1c8_q)='vdd' v(xcore.xarray.xr1c8_qb)=0
.ic v(xcore.xarray.xr1c9_q)=0 v(xcore.xarray.xr1c9_qb)='vdd'
.ic v(xcore.xarray.xr1c10_q)='vdd' v(xcore.xarray.xr1c10_qb)=0
.ic v(xcore.xarray.xr1c11_q)=0 v(xcore.xarray.xr1c11_qb)='vdd'
.ic v(xcore.xarray.xr1c12_q)='vdd' v(xcore.xarray.xr1c12_qb)=0
.ic v(xcore.xarray.xr1c13_q)=0 v(xcore.xarray.xr1c13_qb)='vdd'
.ic v(xcore.xarray.xr1c14_q)='vdd' v(xcore.xarray.xr1c14_qb)=0
.ic v(xcore.xarray.xr1c15_q)=0 v(xcore.xarray.xr1c15_qb)='vdd'
.ic v(xcore.xarray.xr2c0_q)=0 v(xcore.xarray.xr2c0_qb)='vdd'
.ic v(xcore.xarray.xr2c1_q)='vdd' v(xcore.xarray.xr2c1_qb)=0
.ic v(xcore.xarray.xr2c2_q)=0 v(xcore.xarray.xr2c2_qb)='vdd'
.ic v(xcore.xarray.xr2c3_q)='vdd' v(xcore.xarray.xr2c3_qb)=0
.ic v(xcore.xarray.xr2c4_q)=0 v(xcore.xarray.xr2c4_qb)='vdd'
.ic v(xcore.xarray.xr2c5_q)='vdd' v(xcore.xarray.xr2c5_qb)=0
.ic v(xcore.xarray.xr2c6_q)=0 v(xcore.xarray.xr2c6_qb)='vdd'
.ic v(xcore.xarray.xr2c7_q)='vdd' v(xcore.xarray.xr2c7_qb)=0
.ic v(xcore.xarray.xr2c8_q)=0 v(xcore.xarray.xr2c8_qb)='vdd'
.ic v(xcore.xarray.xr2c9_q)='vdd' v(xcore.xarray.xr2c9_qb)=0
.ic v(xcore.xarray.xr2c10_q)=0 v(xcore.xarray.xr2c10_qb)='vdd'
.ic v(xcore.xarray.xr2c11_q)='vdd' v(xcore.xarray.xr2c11_qb)=0
.ic v(xcore.xarray.xr2c12_q)=0 v(xcore.xarray.xr2c12_qb)='vdd'
.ic v(xcore.xarray.xr2c13_q)='vdd' v(xcore.xarray.xr2c13_qb)=0
.ic v(xcore.xarray.xr2c14_q)=0 v(xcore.xarray.xr2c14_qb)='vdd'
.ic v(xcore.xarray.xr2c15_q)='vdd' v(xcore.xarray.xr2c15_qb)=0
.ic v(xcore.xarray.xr3c0_q)='vdd' v(xcore.xarray.xr3c0_qb)=0
.ic v(xcore.xarray.xr3c1_q)=0 v(xcore.xarray.xr3c1_qb)='vdd'
.ic v(xcore.xarray.xr3c2_q)='vdd' v(xcore.xarray.xr3c2_qb)=0
.ic v(xcore.xarray.xr3c3_q)=0 v(xcore.xarray.xr3c3_qb)='vdd'
.ic v(xcore.xarray.xr3c4_q)='vdd' v(xcore.xarray.xr3c4_qb)=0
.ic v(xcore.xarray.xr3c5_q)=0 v(xcore.xarray.xr3c5_qb)='vdd'
.ic v(xcore.xarray.xr3c6_q)='vdd' v(xcore.xarray.xr3c6_qb)=0
.ic v(xcore.xarray.xr3c7_q)=0 v(xcore.xarray.xr3c7_qb)='vdd'
.ic v(xcore.xarray.xr3c8_q)='vdd' v(xcore.xarray.xr3c8_qb)=0
.ic v(xcore.xarray.xr3c9_q)=0 v(xcore.xarray.xr3c9_qb)='vdd'
.ic v(xcore.xarray.xr3c10_q)='vdd' v(xcore.xarray.xr3c10_qb)=0
.ic v(xcore.xarray.xr3c11_q)=0 v(xcore.xarray.xr3c11_qb)='vdd'
.ic v(xcore.xarray.xr3c12_q)='vdd' v(xcore.xarray.xr3c12_qb)=0
.ic v(xcore.xarray.xr3c13_q)=0 v(xcore.xarray.xr3c13_qb)='vdd'
.ic v(xcore.xarray.xr3c14_q)='vdd' v(xcore.xarray.xr3c14_qb)=0
.ic v(xcore.xarray.xr3c15_q)=0 v(xcore.xarray.xr3c15_qb)='vdd'
.ic v(xcore.xarray.xr4c0_q)=0 v(xcore.xarray.xr4c0_qb)='vdd'
.ic v(xcore.xarray.xr4c1_q)='vdd' v(xcore.xarray.xr4c1_qb)=0
.ic v(xcore.xarray.xr4c2_q)=0 v(xcore.xarray.xr4c2_qb)='vdd'
.ic v(xcore.xarray.xr4c3_q)='vdd' v(xcore.xarray.xr4c3_qb)=0
.ic v(xcore.xarray.xr4c4_q)=0 v(xcore.xarray.xr4c4_qb)='vdd'
.ic v(xcore.xarray.xr4c5_q)='vdd' v(xcore.xarray.xr4c5_qb)=0
.ic v(xcore.xarray.xr4c6_q)=0 v(xcore.xarray.xr4c6_qb)='vdd'
.ic v(xcore.xarray.xr4c7_q)='vdd' v(xcore.xarray.xr4c7_qb)=0
.ic v(xcore.xarray.xr4c8_q)=0 v(xcore.xarray.xr4c8_qb)='vdd'
.ic v(xcore.xarray.xr4c9_q)='vdd' v(xcore.xarray.xr4c9_qb)=0
.ic v(xcore.xarray.xr4c10_q)=0 v(xcore.xarray.xr4c10_qb)='vdd'
.ic v(xcore.xarray.xr4c11_q)='vdd' v(xcore.xarray.xr4c11_qb)=0
.ic v(xcore.xarray.xr4c12_q)=0 v(xcore.xarray.xr4c12_qb)='vdd'
.ic v(xcore.xarray.xr4c13_q)='vdd' v(xcore.xarray.xr4c13_qb)=0
.ic v(xcore.xarray.xr4c14_q)=0 v(xcore.xarray.xr4c14_qb)='vdd'
.ic v(xcore.xarray.xr4c15_q)='vdd' v(xcore.xarray.xr4c15_qb)=0
.ic v(xcore.xarray.xr5c0_q)='vdd' v(xcore.xarray.xr5c0_qb)=0
.ic v(xcore.xarray.xr5c1_q)=0 v(xcore.xarray.xr5c1_qb)='vdd'
.ic v(xcore.xarray.xr5c2_q)='vdd' v(xcore.xarray.xr5c2_qb)=0
.ic v(xcore.xarray.xr5c3_q)=0 v(xcore.xarray.xr5c3_qb)='vdd'
.ic v(xcore.xarray.xr5c4_q)='vdd' v(xcore.xarray.xr5c4_qb)=0
.ic v(xcore.xarray.xr5c5_q)=0 v(xcore.xarray.xr5c5_qb)='vdd'
.ic v(xcore.xarray.xr5c6_q)='vdd' v(xcore.xarray.xr5c6_qb)=0
.ic v(xcore.xarray.xr5c7_q)=0 v(xcore.xarray.xr5c7_qb)='vdd'
.ic v(xcore.xarray.xr5c8_q)='vdd' v(xcore.xarray.xr5c8_qb)=0
.ic v(xcore.xarray.xr5c9_q)=0 v(xcore.xarray.xr5c9_qb)='vdd'
.ic v(xcore.xarray.xr5c10_q)='vdd' v(xcore.xarray.xr5c10_qb)=0
.ic v(xcore.xarray.xr5c11_q)=0 v(xcore.xarray.xr5c11_qb)='vdd'
.ic v(xcore.xarray.xr5c12_q)='vdd' v(xcore.xarray.xr5c12_qb)=0
.ic v(xcore.xarray.xr5c13_q)=0 v(xcore.xarray.xr5c13_qb)='vdd'
.ic v(xcore.xarray.xr5c14_q)='vdd' v(xcore.xarray.xr5c14_qb)=0
.ic v(xcore.xarray.xr5c15_q)=0 v(xcore.xarray.xr5c15_qb)='vdd'
.ic v(xcore.xarray.xr6c0_q)=0 v(xcore.xarray.xr6c0_qb)='vdd'
.ic v(xcore.xarray.xr6c1_q)='vdd' v(xcore.xarray.xr6c1_qb)=0
.ic v(xcore.xarray.xr6c2_q)=0 v(xcore.xarray.xr6c2_qb)='vdd'
.ic v(xcore.xarray.xr6c3_q)='vdd' v(xcore.xarray.xr6c3_qb)=0
.ic v(xcore.xarray.xr6c4_q)=0 v(xcore.xarray.xr6c4_qb)='vdd'
.ic v(xcore.xarray.xr6c5_q)='vdd' v(xcore.xarray.xr6c5_qb)=0
.ic v(xcore.xarray.xr6c6_q)=0 v(xcore.xarray.xr6c6_qb)='vdd'
.ic v(xcore.xarray.xr6c7_q)='vdd' v(xcore.xarray.xr6c7_qb)=0
.ic v(xcore.xarray.xr6c8_q)=0 v(xcore.xarray.xr6c8_qb)='vdd'
.ic v(xcore.xarray.xr6c9_q)='vdd' v(xcore.xarray.xr6c9_qb)=0
.ic v(xcore.xarray.xr6c10_q)=0 v(xcore.xarray.xr6c10_qb)='vdd'
.ic v(xcore.xarray.xr6c11_q)='vdd' v(xcore.xarray.xr6c11_qb)=0
.ic v(xcore.xarray.xr6c12_q)=0 v(xcore.xarray.xr6c12_qb)='vdd'
.ic v(xcore.xarray.xr6c13_q)='vdd' v(xcore.xarray.xr6c13_qb)=0
.ic v(xcore.xarray.xr6c14_q)=0 v(xcore.xarray.xr6c14_qb)='vdd'
.ic v(xcore.xarray.xr6c15_q)='vdd' v(xcore.xarray.xr6c15_qb)=0
.ic v(xcore.xarray.xr7c0_q)='vdd' v(xcore.xarray.xr7c0_qb)=0
.ic v(xcore.xarray.xr7c1_q)=0 v(xcore.xarray.xr7c1_qb)='vdd'
.ic v(xcore.xarray.xr7c2_q)='vdd' v(xcore.xarray.xr7c2_qb)=0
.ic v(xcore.xarray.xr7c3_q)=0 v(xcore.xarray.xr7c3_qb)='vdd'
.ic v(xcore.xarray.xr7c4_q)='vdd' v(xcore.xarray.xr7c4_qb)=0
.ic v(xcore.xarray.xr7c5_q)=0 v(xcore.xarray.xr7c5_qb)='vdd'
.ic v(xcore.xarray.xr7c6_q)='vdd' v(xcore.xarray.xr7c6_qb)=0
.ic v(xcore.xarray.xr7c7_q)=0 v(xcore.xarray.xr7c7_qb)='vdd'
.ic v(xcore.xarray.xr7c8_q)='vdd' v(xcore.xarray.xr7c8_qb)=0
.ic v(xcore.xarray.xr7c9_q)=0 v(xcore.xarray.xr7c9_qb)='vdd'
.ic v(xcore.xarray.xr7c10_q)='vdd' v(xcore.xarray.xr7c10_qb)=0
.ic v(xcore.xarray.xr7c11_q)=0 v(xcore.xarray.xr7c11_qb)='vdd'
.ic v(xcore.xarray.xr7c12_q)='vdd' v(xcore.xarray.xr7c12_qb)=0
.ic v(xcore.xarray.xr7c13_q)=0 v(xcore.xarray.xr7c13_qb)='vdd'
.ic v(xcore.xarray.xr7c14_q)='vdd' v(xcore.xarray.xr7c14_qb)=0
.ic v(xcore.xarray.xr7c15_q)=0 v(xcore.xarray.xr7c15_qb)='vdd'
.ic v(xcore.xarray.xr8c0_q)=0 v(xcore.xarray.xr8c0_qb)='vdd'
.ic v(xcore.xarray.xr8c1_q)='vdd' v(xcore.xarray.xr8c1_qb)=0
.ic v(xcore.xarray.xr8c2_q)=0 v(xcore.xarray.xr8c2_qb)='vdd'
.ic v(xcore.xarray.xr8c3_q)='vdd' v(xcore.xarray.xr8c3_qb)=0
.ic v(xcore.xarray.xr8c4_q)=0 v(xcore.xarray.xr8c4_qb)='vdd'
.ic v(xcore.xarray.xr8c5_q)='vdd' v(xcore.xarray.xr8c5_qb)=0
.ic v(xcore.xarray.xr8c6_q)=0 v(xcore.xarray.xr8c6_qb)='vdd'
.ic v(xcore.xarray.xr8c7_q)='vdd' v(xcore.xarray.xr8c7_qb)=0
.ic v(xcore.xarray.xr8c8_q)=0 v(xcore.xarray.xr8c8_qb)='vdd'
.ic v(xcore.xarray.xr8c9_q)='vdd' v(xcore.xarray.xr8c9_qb)=0
.ic v(xcore.xarray.xr8c10_q)=0 v(xcore.xarray.xr8c10_qb)='vdd'
.ic v(xcore.xarray.xr8c11_q)='vdd' v(xcore.xarray.xr8c11_qb)=0
.ic v(xcore.xarray.xr8c12_q)=0 v(xcore.xarray.xr8c12_qb)='vdd'
.ic v(xcore.xarray.xr8c13_q)='vdd' v(xcore.xarray.xr8c13_qb)=0
.ic v(xcore.xarray.xr8c14_q)=0 v(xcore.xarray.xr8c14_qb)='vdd'
.ic v(xcore.xarray.xr8c15_q)='vdd' v(xcore.xarray.xr8c15_qb)=0
.ic v(xcore.xarray.xr9c0_q)='vdd' v(xcore.xarray.xr9c0_qb)=0
.ic v(xcore.xarray.xr9c1_q)=0 v(xcore.xarray.xr9c1_qb)='vdd'
.ic v(xcore.xarray.xr9c2_q)='vdd' v(xcore.xarray.xr9c2_qb)=0
.ic v(xcore.xarray.xr9c3_q)=0 v(xcore.xarray.xr9c3_qb)='vdd'
.ic v(xcore.xarray.xr9c4_q)='vdd' v(xcore.xarray.xr9c4_qb)=0
.ic v(xcore.xarray.xr9c5_q)=0 v(xcore.xarray.xr9c5_qb)='vdd'
.ic v(xcore.xarray.xr9c6_q)='vdd' v(xcore.xarray.xr9c6_qb)=0
.ic v(xcore.xarray.xr9c7_q)=0 v(xcore.xarray.xr9c7_qb)='vdd'
.ic v(xcore.xarray.xr9c8_q)='vdd' v(xcore.xarray.xr9c8_qb)=0
.ic v(xcore.xarray.xr9c9_q)=0 v(xcore.xarray.xr9c9_qb)='vdd'
.ic v(xcore.xarray.xr9c10_q)='vdd' v(xcore.xarray.xr9c10_qb)=0
.ic v(xcore.xarray.xr9c11_q)=0 v(xcore.xarray.xr9c11_qb)='vdd'
.ic v(xcore.xarray.xr9c12_q)='vdd' v(xcore.xarray.xr9c12_qb)=0
.ic v(xcore.xarray.xr9c13_q)=0 v(xcore.xarray.xr9c13_qb)='vdd'
.ic v(xcore.xarray.xr9c14_q)='vdd' v(xcore.xarray.xr9c14_qb)=0
.ic v(xcore.xarray.xr9c15_q)=0 v(xcore.xarray.xr9c15_qb)='vdd'
.ic v(xcore.xarray.xr10c0_q)=0 v(xcore.xarray.xr10c0_qb)='vdd'
.ic v(xcore.xarray.xr10c1_q)='vdd' v(xcore.xarray.xr10c1_qb)=0
.ic v(xcore.xarray.xr10c2_q)=0 v(xcore.xarray.xr10c2_qb)='vdd'
.ic v(xcore.xarray.xr10c3_q)='vdd' v(xcore.xarray.xr10c3_qb)=0
.ic v(xcore.xarray.xr10c4_q)=0 v(xcore.xarray.xr10c4_qb)='vdd'
.ic v(xcore.xarray.xr10c5_q)='vdd' v(xcore.xarray.xr10c5_qb)=0
.ic v(xcore.xarray.xr10c6_q)=0 v(xcore.xarray.xr10c6_qb)='vdd'
.ic v(xcore.xarray.xr10c7_q)='vdd' v(xcore.xarray.xr10c7_qb)=0
.ic v(xcore.xarray.xr10c8_q)=0 v(xcore.xarray.xr10c8_qb)='vdd'
.ic v(xcore.xarray.xr10c9_q)='vdd' v(xcore.xarray.xr10c9_qb)=0
.ic v(xcore.xarray.xr10c10_q)=0 v(xcore.xarray.xr10c10_qb)='vdd'
.ic v(xcore.xarray.xr10c11_q)='vdd' v(xcore.xarray.xr10c11_qb)=0
.ic v(xcore.xarray.xr10c12_q)=0 v(xcore.xarray.xr10c12_qb)='vdd'
.ic v(xcore.xarray.xr10c13_q)='vdd' v(xcore.xarray.xr10c13_qb)=0
.ic v(xcore.xarray.xr10c14_q)=0 v(xcore.xarray.xr10c14_qb)='vdd'
.ic v(xcore.xarray.xr10c15_q)='vdd' v(xcore.xarray.xr10c15_qb)=0
.ic v(xcore.xarray.xr11c0_q)='vdd' v(xcore.xarray.xr11c0_qb)=0
.ic v(xcore.xarray.xr11c1_q)=0 v(xcore.xarray.xr11c1_qb)='vdd'
.ic v(xcore.xarray.xr11c2_q)='vdd' v(xcore.xarray.xr11c2_qb)=0
.ic v(xcore.xarray.xr11c3_q)=0 v(xcore.xarray.xr11c3_qb)='vdd'
.ic v(xcore.xarray.xr11c4_q)='vdd' v(xcore.xarray.xr11c4_qb)=0
.ic v(xcore.xarray.xr11c5_q)=0 v(xcore.xarray.xr11c5_qb)='vdd'
.ic v(xcore.xarray.xr11c6_q)='vdd' v(xcore.xarray.xr11c6_qb)=0
.ic v(xcore.xarray.xr11c7_q)=0 v(xcore.xarray.xr11c7_qb)='vdd'
.ic v(xcore.xarray.xr11c8_q)='vdd' v(xcore.xarray.xr11c8_qb)=0
.ic v(xcore.xarray.xr11c9_q)=0 v(xcore.xarray.xr11c9_qb)='vdd'
.ic v(xcore.xarray.xr11c10_q)='vdd' v(xcore.xarray.xr11c10_qb)=0
.ic v(xcore.xarray.xr11c11_q)=0 v(xcore.xarray.xr11c11_qb)='vdd'
.ic v(xcore.xarray.xr11c12_q)='vdd' v(xcore.xarray.xr11c12_qb)=0
.ic v(xcore.xarray.xr11c13_q)=0 v(xcore.xarray.xr11c13_qb)='vdd'
.ic v(xcore.xarray.xr11c14_q)='vdd' v(xcore.xarray.xr11c14_qb)=0
.ic v(xcore.xarray.xr11c15_q)=0 v(xcore.xarray.xr11c15_qb)='vdd'
.ic v(xcore.xarray.xr12c0_q)=0 v(xcore.xarray.xr12c0_qb)='vdd'
.ic v(xcore.xarray.xr12c1_q)='vdd' v(xcore.xarray.xr12c1_qb)=0
.ic v(xcore.xarray.xr12c2_q)=0 v(xcore.xarray.xr12c2_qb)='vdd'
.ic v(xcore.xarray.xr12c3_q)='vdd' v(xcore.xarray.xr12c3_qb)=0
.ic v(xcore.xarray.xr12c4_q)=0 v(xcore.xarray.xr12c4_qb)='vdd'
.ic v(xcore.xarray.xr12c5_q)='vdd' v(xcore.xarray.xr12c5_qb)=0
.ic v(xcore.xarray.xr12c6_q)=0 v(xcore.xarray.xr12c6_qb)='vdd'
.ic v(xcore.xarray.xr12c7_q)='vdd' v(xcore.xarray.xr12c7_qb)=0
.ic v(xcore.xarray.xr12c8_q)=0 v(xcore.xarray.xr12c8_qb)='vdd'
.ic v(xcore.xarray.xr12c9_q)='vdd' v(xcore.xarray.xr12c9_qb)=0
.ic v(xcore.xarray.xr12c10_q)=0 v(xcore.xarray.xr12c10_qb)='vdd'
.ic v(xcore.xarray.xr12c11_q)='vdd' v(xcore.xarray.xr12c11_qb)=0
.ic v(xcore.xarray.xr12c12_q)=0 v(xcore.xarray.xr12c12_qb)='vdd'
.ic v(xcore.xarray.xr12c13_q)='vdd' v(xcore.xarray.xr12c13_qb)=0
.ic v(xcore.xarray.xr12c14_q)=0 v(xcore.xarray.xr12c14_qb)='vdd'
.ic v(xcore.xarray.xr12c15_q)='vdd' v(xcore.xarray.xr12c15_qb)=0
.ic v(xcore.xarray.xr13c0_q)=0 v(xcore.xarray.xr13c0_qb)='vdd'
.ic v(xcore.xarray.xr13c1_q)=0 v(xcore.xarray.xr13c1_qb)='vdd'
.ic v(xcore.xarray.xr13c2_q)=0 v(xcore.xarray.xr13c2_qb)='vdd'
.ic v(xcore.xarray.xr13c3_q)=0 v(xcore.xarray.xr13c3_qb)='vdd'
.ic v(xcore.xarray.xr13c4_q)=0 v(xcore.xarray.xr13c4_qb)='vdd'
.ic v(xcore.xarray.xr13c5_q)=0 v(xcore.xarray.xr13c5_qb)='vdd'
.ic v(xcore.xarray.xr13c6_q)=0 v(xcore.xarray.xr13c6_qb)='vdd'
.ic v(xcore.xarray.xr13c7_q)=0 v(xcore.xarray.xr13c7_qb)='vdd'
.ic v(xcore.xarray.xr13c8_q)=0 v(xcore.xarray.xr13c8_qb)='vdd'
.ic v(xcore.xarray.xr13c9_q)=0 v(xcore.xarray.xr13c9_qb)='vdd'
.ic v(xcore.xarray.xr13c10_q)=0 v(xcore.xarray.xr13c10_qb)='vdd'
.ic v(xcore.xarray.xr13c11_q)=0 v(xcore.xarray.xr13c11_qb)='vdd'
.ic v(xcore.xarray.xr13c12_q)=0 v(xcore.xarray.xr13c12_qb)='vdd'
.ic v(xcore.xarray.xr13c13_q)=0 v(xcore.xarray.xr13c13_qb)='vdd'
.ic v(xcore.xarray.xr13c14_q)=0 v(xcore.xarray.xr13c14_qb)='vdd'
.ic v(xcore.xarray.xr13c15_q)=0 v(xcore.xarray.xr13c15_qb)='vdd'
.ic v(xcore.xarray.xr14c0_q)='vdd' v(xcore.xarray.xr14c0_qb)=0
.ic v(xcore.xarray.xr14c1_q)='vdd' v(xcore.xarray.xr14c1_qb)=0
.ic v(xcore.xarray.xr14c2_q)='vdd' v(xcore.xarray.xr14c2_qb)=0
.ic v(xcore.xarray.xr14c3_q)='vdd' v(xcore.xarray.xr14c3_qb)=0
.ic v(xcore.xarray.xr14c4_q)='vdd' v(xcore.xarray.xr14c4_qb)=0
.ic v(xcore.xarray.xr14c5_q)='vdd' v(xcore.xarray.xr14c5_qb)=0
.ic v(xcore.xarray.xr14c6_q)='vdd' v(xcore.xarray.xr14c6_qb)=0
.ic v(xcore.xarray.xr14c7_q)='vdd' v(xcore.xarray.xr14c7_qb)=0
.ic v(xcore.xarray.xr14c8_q)='vdd' v(xcore.xarray.xr14c8_qb)=0
.ic v(xcore.xarray.xr14c9_q)='vdd' v(xcore.xarray.xr14c9_qb)=0
.ic v(xcore.xarray.xr14c10_q)='vdd' v(xcore.xarray.xr14c10_qb)=0
.ic v(xcore.xarray.xr14c11_q)='vdd' v(xcore.xarray.xr14c11_qb)=0
.ic v(xcore.xarray.xr14c12_q)='vdd' v(xcore.xarray.xr14c12_qb)=0
.ic v(xcore.xarray.xr14c13_q)='vdd' v(xcore.xarray.xr14c13_qb)=0
.ic v(xcore.xarray.xr14c14_q)='vdd' v(xcore.xarray.xr14c14_qb)=0
.ic v(xcore.xarray.xr14c15_q)='vdd' v(xcore.xarray.xr14c15_qb)=0
.ic v(xcore.xarray.xr15c0_q)='vdd' v(xcore.xarray.xr15c0_qb)=0
.ic v(xcore.xarray.xr15c1_q)=0 v(xcore.xarray.xr15c1_qb)='vdd'
.ic v(xcore.xarray.xr15c2_q)='vdd' v(xcore.xarray.xr15c2_qb)=0
.ic v(xcore.xarray.xr15c3_q)=0 v(xcore.xarray.xr15c3_qb)='vdd'
.ic v(xcore.xarray.xr15c4_q)='vdd' v(xcore.xarray.xr15c4_qb)=0
.ic v(xcore.xarray.xr15c5_q)=0 v(xcore.xarray.xr15c5_qb)='vdd'
.ic v(xcore.xarray.xr15c6_q)='vdd' v(xcore.xarray.xr15c6_qb)=0
.ic v(xcore.xarray.xr15c7_q)=0 v(xcore.xarray.xr15c7_qb)='vdd'
.ic v(xcore.xarray.xr15c8_q)='vdd' v(xcore.xarray.xr15c8_qb)=0
.ic v(xcore.xarray.xr15c9_q)=0 v(xcore.xarray.xr15c9_qb)='vdd'
.ic v(xcore.xarray.xr15c10_q)='vdd' v(xcore.xarray.xr15c10_qb)=0
.ic v(xcore.xarray.xr15c11_q)=0 v(xcore.xarray.xr15c11_qb)='vdd'
.ic v(xcore.xarray.xr15c12_q)='vdd' v(xcore.xarray.xr15c12_qb)=0
.ic v(xcore.xarray.xr15c13_q)=0 v(xcore.xarray.xr15c13_qb)='vdd'
.ic v(xcore.xarray.xr15c14_q)='vdd' v(xcore.xarray.xr15c14_qb)=0
.ic v(xcore.xarray.xr15c15_q)=0 v(xcore.xarray.xr15c15_qb)='vdd'
.ic v(xcore.xarray.xdw0_q)='vdd' v(xcore.xarray.xdw0_qb)=0
.ic v(xcore.xarray.xde0_q)=0 v(xcore.xarray.xde0_qb)='vdd'
.ic v(xcore.xarray.xdw1_q)='vdd' v(xcore.xarray.xdw1_qb)=0
.ic v(xcore.xarray.xde1_q)=0 v(xcore.xarray.xde1_qb)='vdd'
.ic v(xcore.xarray.xdw2_q)='vdd' v(xcore.xarray.xdw2_qb)=0
.ic v(xcore.xarray.xde2_q)=0 v(xcore.xarray.xde2_qb)='vdd'
.ic v(xcore.xarray.xdw3_q)='vdd' v(xcore.xarray.xdw3_qb)=0
.ic v(xcore.xarray.xde3_q)=0 v(xcore.xarray.xde3_qb)='vdd'
.ic v(xcore.xarray.xdw4_q)='vdd' v(xcore.xarray.xdw4_qb)=0
.ic v(xcore.xarray.xde4_q)=0 v(xcore.xarray.xde4_qb)='vdd'
.ic v(xcore.xarray.xdw5_q)='vdd' v(xcore.xarray.xdw5_qb)=0
.ic v(xcore.xarray.xde5_q)=0 v(xcore.xarray.xde5_qb)='vdd'
.ic v(xcore.xarray.xdw6_q)='vdd' v(xcore.xarray.xdw6_qb)=0
.ic v(xcore.xarray.xde6_q)=0 v(xcore.xarray.xde6_qb)='vdd'
.ic v(xcore.xarray.xdw7_q)='vdd' v(xcore.xarray.xdw7_qb)=0
.ic v(xcore.xarray.xde7_q)=0 v(xcore.xarray.xde7_qb)='vdd'
.ic v(xcore.xarray.xdw8_q)='vdd' v(xcore.xarray.xdw8_qb)=0
.ic v(xcore.xarray.xde8_q)=0 v(xcore.xarray.xde8_qb)='vdd'
.ic v(xcore.xarray.xdw9_q)='vdd' v(xcore.xarray.xdw9_qb)=0
.ic v(xcore.xarray.xde9_q)=0 v(xcore.xarray.xde9_qb)='vdd'
.ic v(xcore.xarray.xdw10_q)='vdd' v(xcore.xarray.xdw10_qb)=0
.ic v(xcore.xarray.xde10_q)=0 v(xcore.xarray.xde10_qb)='vdd'
.ic v(xcore.xarray.xdw11_q)='vdd' v(xcore.xarray.xdw11_qb)=0
.ic v(xcore.xarray.xde11_q)=0 v(xcore.xarray.xde11_qb)='vdd'
.ic v(xcore.xarray.xdw12_q)='vdd' v(xcore.xarray.xdw12_qb)=0
.ic v(xcore.xarray.xde12_q)=0 v(xcore.xarray.xde12_qb)='vdd'
.ic v(xcore.xarray.xdw13_q)='vdd' v(xcore.xarray.xdw13_qb)=0
.ic v(xcore.xarray.xde13_q)=0 v(xcore.xarray.xde13_qb)='vdd'
.ic v(xcore.xarray.xdw14_q)='vdd' v(xcore.xarray.xdw14_qb)=0
.ic v(xcore.xarray.xde14_q)=0 v(xcore.xarray.xde14_qb)='vdd'
.ic v(xcore.xarray.xdw15_q)='vdd' v(xcore.xarray.xdw15_qb)=0
.ic v(xcore.xarray.xde15_q)=0 v(xcore.xarray.xde15_qb)='vdd'
.ic v(xcore.xarray.xdt0_q)='vdd' v(xcore.xarray.xdt0_qb)=0
.ic v(xcore.xarray.xdt1_q)=0 v(xcore.xarray.xdt1_qb)='vdd'
.ic v(xcore.xarray.xdt2_q)='vdd' v(xcore.xarray.xdt2_qb)=0
.ic v(xcore.xarray.xdt3_q)=0 v(xcore.xarray.xdt3_qb)='vdd'
.ic v(xcore.xarray.xdt4_q)='vdd' v(xcore.xarray.xdt4_qb)=0
.ic v(xcore.xarray.xdt5_q)=0 v(xcore.xarray.xdt5_qb)='vdd'
.ic v(xcore.xarray.xdt6_q)='vdd' v(xcore.xarray.xdt6_qb)=0
.ic v(xcore.xarray.xdt7_q)=0 v(xcore.xarray.xdt7_qb)='vdd'
.ic v(xcore.xarray.xdt8_q)='vdd' v(xcore.xarray.xdt8_qb)=0
.ic v(xcore.xarray.xdt9_q)=0 v(xcore.xarray.xdt9_qb)='vdd'
.ic v(xcore.xarray.xdt10_q)='vdd' v(xcore.xarray.xdt10_qb)=0
.ic v(xcore.xarray.xdt11_q)=0 v(xcore.xarray.xdt11_qb)='vdd'
.ic v(xcore.xarray.xdt12_q)='vdd' v(xcore.xarray.xdt12_qb)=0
.ic v(xcore.xarray.xdt13_q)=0 v(xcore.xarray.xdt13_qb)='vdd'
.ic v(xcore.xarray.xdt14_q)='vdd' v(xcore.xarray.xdt14_qb)=0
.ic v(xcore.xarray.xdt15_q)=0 v(xcore.xarray.xdt15_qb)='vdd'
.ic v(xcore.xarray.xdtw_q)='vdd' v(xcore.xarray.xdtw_qb)=0
.ic v(xcore.xarray.xdte_q)=0 v(xcore.xarray.xdte_qb)='vdd'
.ic v(xcore.xarray.xdd0_q)='vdd' v(xcore.xarray.xdd0_qb)=0
.ic v(xcore.xarray.xdd1_q)=0 v(xcore.xarray.xdd1_qb)='vdd'
.ic v(xcore.xarray.xdd2_q)='vdd' v(xcore.xarray.xdd2_qb)=0
.ic v(xcore.xarray.xdd3_q)=0 v(xcore.xarray.xdd3_qb)='vdd'
.ic v(xcore.xarray.xdd4_q)='vdd' v(xcore.xarray.xdd4_qb)=0
.ic v(xcore.xarray.xdd5_q)=0 v(xcore.xarray.xdd5_qb)='vdd'
.ic v(xcore.xarray.xdd6_q)='vdd' v(xcore.xarray.xdd6_qb)=0
.ic v(xcore.xarray.xdd7_q)=0 v(xcore.xarray.xdd7_qb)='vdd'
.ic v(xcore.xarray.xdd8_q)='vdd' v(xcore.xarray.xdd8_qb)=0
.ic v(xcore.xarray.xdd9_q)=0 v(xcore.xarray.xdd9_qb)='vdd'
.ic v(xcore.xarray.xdd10_q)='vdd' v(xcore.xarray.xdd10_qb)=0
.ic v(xcore.xarray.xdd11_q)=0 v(xcore.xarray.xdd11_qb)='vdd'
.ic v(xcore.xarray.xdd12_q)='vdd' v(xcore.xarray.xdd12_qb)=0
.ic v(xcore.xarray.xdd13_q)=0 v(xcore.xarray.xdd13_qb)='vdd'
.ic v(xcore.xarray.xdd14_q)='vdd' v(xcore.xarray.xdd14_qb)=0
.ic v(xcore.xarray.xdd15_q)=0 v(xcore.xarray.xdd15_qb)='vdd'
.ic v(xcore.xarray.xddw_q)='vdd' v(xcore.xarray.xddw_qb)=0
.ic v(xcore.xarray.xdde_q)=0 v(xcore.xarray.xdde_qb)='vdd'
.ic v(xcore.xlatch0.state)='vdd' v(xcore.xlatch0.state_n)=0
.ic v(xcore.xlatch1.state)=0 v(xcore.xlatch1.state_n)='vdd'
.ic v(xcore.xlatch2.state)='vdd' v(xcore.xlatch2.state_n)=0
.ic v(xcore.xlatch3.state)=0 v(xcore.xlatch3.state_n)='vdd'
.ic v(xcore.xlatch4.state)='vdd' v(xcore.xlatch4.state_n)=0
.ic v(xcore.xlatch5.state)=0 v(xcore.xlatch5.state_n)='vdd'
.ic v(xcore.xlatch6.state)='vdd' v(xcore.xlatch6.state_n)=0
.ic v(xcore.xlatch7.state)=0 v(xcore.xlatch7.state_n)='vdd'
.ic v(xcore.xlatch8.state)='vdd' v(xcore.xlatch8.state_n)=0
.ic v(xcore.xlatch9.state)=0 v(xcore.xlatch9.state_n)='vdd'
.ic v(xcore.xlatch10.state)='vdd' v(xcore.xlatch10.state_n)=0
.ic v(xcore.xlatch11.state)=0 v(xcore.xlatch11.state_n)='vdd'
.ic v(xcore.xlatch12.state)='vdd' v(xcore.xlatch12.state_n)=0
.ic v(xcore.xlatch13.state)=0 v(xcore.xlatch13.state_n)='vdd'
.ic v(xcore.xlatch14.state)='vdd' v(xcore.xlatch14.state_n)=0
.ic v(xcore.xlatch15.state)=0 v(xcore.xlatch15.state_n)='vdd'

* saved nodes
.save v(xcore.xarray.xr0c0_q) v(xcore.xarray.xr0c0_qb) v(xcore.xarray.xr0c1_q) v(xcore.xarray.xr0c1_qb) v(xcore.xarray.xr0c2_q) v(xcore.xarray.xr0c2_qb) v(xcore.xarray.xr0c3_q) v(xcore.xarray.xr0c3_qb)
.save v(xcore.xarray.xr0c4_q) v(xcore.xarray.xr0c4_qb) v(xcore.xarray.xr0c5_q) v(xcore.xarray.xr0c5_qb) v(xcore.xarray.xr0c6_q) v(xcore.xarray.xr0c6_qb) v(xcore.xarray.xr0c7_q) v(xcore.xarray.xr0c7_qb)
.save v(xcore.xarray.xr0c8_q) v(xcore.xarray.xr0c8_qb) v(xcore.xarray.xr0c9_q) v(xcore.xarray.xr0c9_qb) v(xcore.xarray.xr0c10_q) v(xcore.xarray.xr0c10_qb) v(xcore.xarray.xr0c11_q) v(xcore.xarray.xr0c11_qb)
.save v(xcore.xarray.xr0c12_q) v(xcore.xarray.xr0c12_qb) v(xcore.xarray.xr0c13_q) v(xcore.xarray.xr0c13_qb) v(xcore.xarray.xr0c14_q) v(xcore.xarray.xr0c14_qb) v(xcore.xarray.xr0c15_q) v(xcore.xarray.xr0c15_qb)
.save v(xcore.xarray.xr1c0_q) v(xcore.xarray.xr1c0_qb) v(xcore.xarray.xr1c1_q) v(xcore.xarray.xr1c1_qb) v(xcore.xarray.xr1c2_q) v(xcore.xarray.xr1c2_qb) v(xcore.xarray.xr1c3_q) v(xcore.xarray.xr1c3_qb)
.save v(xcore.xarray.xr1c4_q) v(xcore.xarray.xr1c4_qb) v(xcore.xarray.xr1c5_q) v(xcore.xarray.xr1c5_qb) v(xcore.xarray.xr1c6_q) v(xcore.xarray.xr1c6_qb) v(xcore.xarray.xr1c7_q) v(xcore.xarray.xr1c7_qb)
.save v(xcore.xarray.xr1c8_q) v(xcore.xarray.xr1c8_qb) v(xcore.xarray.xr1c9_q) v(xcore.xarray.xr1c9_qb) v(xcore.xarray.xr1c10_q) v(xcore.xarray.xr1c10_qb) v(xcore.xarray.xr1c11_q) v(xcore.xarray.xr1c11_qb)
.save v(xcore.xarray.xr1c12_q) v(xcore.xarray.xr1c12_qb) v(xcore.xarray.xr1c13_q) v(xcore.xarray.xr1c13_qb) v(xcore.xarray.xr1c14_q) v(xcore.xarray.xr1c14_qb) v(xcore.xarray.xr1c15_q) v(xcore.xarray.xr1c15_qb)
.save v(xcore.xarray.xr2c0_q) v(xcore.xarray.xr2c0_qb) v(xcore.xarray.xr2c1_q) v(xcore.xarray.xr2c1_qb) v(xcore.xarray.xr2c2_q) v(xcore.xarray.xr2c2_qb) v(xcore.xarray.xr2c3_q) v(xcore.xarray.xr2c3_qb)
.save v(xcore.xarray.xr2c4_q) v(xcore.xarray.xr2c4_qb) v(xcore.xarray.xr2c5_q) v(xcore.xarray.xr2c5_qb) v(xcore.xarray.xr2c6_q) v(xcore.xarray.xr2c6_qb) v(xcore.xarray.xr2c7_q) v(xcore.xarray.xr2c7_qb)
.save v(xcore.xarray.xr2c8_q) v(xcore.xarray.xr2c8_qb) v(xcore.xarray.xr2c9_q) v(xcore.xarray.xr2c9_qb) v(xcore.xarray.xr2c10_q) v(xcore.xarray.xr2c10_qb) v(xcore.xarray.xr2c11_q) v(xcore.xarray.xr2c11_qb)
.save v(xcore.xarray.xr2c12_q) v(xcore.xarray.xr2c12_qb) v(xcore.xarray.xr2c13_q) v(xcore.xarray.xr2c13_qb) v(xcore.xarray.xr2c14_q) v(xcore.xarray.xr2c14_qb) v(xcore.xarray.xr2c15_q) v(xcore.xarray.xr2c15_qb)
.save v(xcore.xarray.xr3c0_q) v(xcore.xarray.xr3c0_qb) v(xcore.xarray.xr3c1_q) v(xcore.xarray.xr3c1_qb) v(xcore.xarray.xr3c2_q) v(xcore.xarray.xr3c2_qb) v(xcore.xarray.xr3c3_q) v(xcore.xarray.xr3c3_qb)
.save v(xcore.xarray.xr3c4_q) v(xcore.xarray.xr3c4_qb) v(xcore.xarray.xr3c5_q) v(xcore.xarray.xr3c5_qb) v(xcore.xarray.xr3c6_q) v(xcore.xarray.xr3c6_qb) v(xcore.xarray.xr3c7_q) v(xcore.xarray.xr3c7_qb)
.save v(xcore.xarray.xr3c8_q) v(xcore.xarray.xr3c8_qb) v(xcore.xarray.xr3c9_q) v(xcore.xarray.xr3c9_qb) v(xcore.xarray.xr3c10_q) v(xcore.xarray.xr3c10_qb) v(xcore.xarray.xr3c11_q) v(xcore.xarray.xr3c11_qb)
.save v(xcore.xarray.xr3c12_q) v(xcore.xarray.xr3c12_qb) v(xcore.xarray.xr3c13_q) v(xcore.xarray.xr3c13_qb) v(xcore.xarray.xr3c14_q) v(xcore.xarray.xr3c14_qb) v(xcore.xarray.xr3c15_q) v(xcore.xarray.xr3c15_qb)
.save v(xcore.xarray.xr4c0_q) v(xcore.xarray.xr4c0_qb) v(xcore.xarray.xr4c1_q) v(xcore.xarray.xr4c1_qb) v(xcore.xarray.xr4c2_q) v(xcore.xarray.xr4c2_qb) v(xcore.xarray.xr4c3_q) v(xcore.xarray.xr4c3_qb)
.save v(xcore.xarray.xr4c4_q) v(xcore.xarray.xr4c4_qb) v(xcore.xarray.xr4c5_q) v(xcore.xarray.xr4c5_qb) v(xcore.xarray.xr4c6_q) v(xcore.xarray.xr4c6_qb) v(xcore.xarray.xr4c7_q) v(xcore.xarray.xr4c7_qb)
.save v(xcore.xarray.xr4c8_q) v(xcore.xarray.xr4c8_qb) v(xcore.xarray.xr4c9_q) v(xcore.xarray.xr4c9_qb) v(xcore.xarray.xr4c10_q) v(xcore.xarray.xr4c10_qb) v(xcore.xarray.xr4c11_q) v(xcore.xarray.xr4c11_qb)
.save v(xcore.xarray.xr4c12_q) v(xcore.xarray.xr4c12_qb) v(xcore.xarray.xr4c13_q) v(xcore.xarray.xr4c13_qb) v(xcore.xarray.xr4c14_q) v(xcore.xarray.xr4c14_qb) v(xcore.xarray.xr4c15_q) v(xcore.xarray.xr4c15_qb)
.save v(xcore.xarray.xr5c0_q) v(xcore.xarray.xr5c0_qb) v(xcore.xarray.xr5c1_q) v(xcore.xarray.xr5c1_qb) v(xcore.xarray.xr5c2_q) v(xcore.xarray.xr5c2_qb) v(xcore.xarray.xr5c3_q) v(xcore.xarray.xr5c3_qb)
.save v(xcore.xarray.xr5c4_q) v(xcore.xarray.xr5c4_qb) v(xcore.xarray.xr5c5_q) v(xcore.xarray.xr5c5_qb) v(xcore.xarray.xr5c6_q) v(xcore.xarray.xr5c6_qb) v(xcore.xarray.xr5c7_q) v(xcore.xarray.xr5c7_qb)
.save v(xcore.xarray.xr5c8_q) v(xcore.xarray.xr5c8_qb) v(xcore.xarray.xr5c9_q) v(xcore.xarray.xr5c9_qb) v(xcore.xarray.xr5c10_q) v(xcore.xarray.xr5c10_qb) v(xcore.xarray.xr5c11_q) v(xcore.xarray.xr5c11_qb)
.save v(xcore.xarray.xr5c12_q) v(xcore.xarray.xr5c12_qb) v(xcore.xarray.xr5c13_q) v(xcore.xarray.xr5c13_qb) v(xcore.xarray.xr5c14_q) v(xcore.xarray.xr5c14_qb) v(xcore.xarray.xr5c15_q) v(xcore.xarray.xr5c15_qb)
.save v(xcore.xarray.xr6c0_q) v(xcore.xarray.xr6c0_qb) v(xcore.xarray.xr6c1_q) v(xcore.xarray.xr6c1_qb) v(xcore.xarray.xr6c2_q) v(xcore.xarray.xr6c2_qb) v(xcore.xarray.xr6c3_q) v(xcore.xarray.xr6c3_qb)
.save v(xcore.xarray.xr6c4_q) v(xcore.xarray.xr6c4_qb) v(xcore.xarray.xr6c5_q) v(xcore.xarray.xr6c5_qb) v(xcore.xarray.xr6c6_q) v(xcore.xarray.xr6c6_qb) v(xcore.xarray.xr6c7_q) v(xcore.xarray.xr6c7_qb)
.save v(xcore.xarray.xr6c8_q) v(xcore.xarray.xr6c8_qb) v(xcore.xarray.xr6c9_q) v(xcore.xarray.xr6c9_qb) v(xcore.xarray.xr6c10_q) v(xcore.xarray.xr6c10_qb) v(xcore.xarray.xr6c11_q) v(xcore.xarray.xr6c11_qb)
.save v(xcore.xarray.xr6c12_q) v(xcore.xarray.xr6c12_qb) v(xcore.xarray.xr6c13_q) v(xcore.xarray.xr6c13_qb) v(xcore.xarray.xr6c14_q) v(xcore.xarray.xr6c14_qb) v(xcore.xarray.xr6c15_q) v(xcore.xarray.xr6c15_qb)
.save v(xcore.xarray.xr7c0_q) v(xcore.xarray.xr7c0_qb) v(xcore.xarray.xr7c1_q) v(xcore.xarray.xr7c1_qb) v(xcore.xarray.xr7c2_q) v(xcore.xarray.xr7c2_qb) v(xcore.xarray.xr7c3_q) v(xcore.xarray.xr7c3_qb)
.save v(xcore.xarray.xr7c4_q) v(xcore.xarray.xr7c4_qb) v(xcore.xarray.xr7c5_q) v(xcore.xarray.xr7c5_qb) v(xcore.xarray.xr7c6_q) v(xcore.xarray.xr7c6_qb) v(xcore.xarray.xr7c7_q) v(xcore.xarray.xr7c7_qb)
.save v(xcore.xarray.xr7c8_q) v(xcore.xarray.xr7c8_qb) v(xcore.xarray.xr7c9_q) v(xcore.xarray.xr7c9_qb) v(xcore.xarray.xr7c10_q) v(xcore.xarray.xr7c10_qb) v(xcore.xarray.xr7c11_q) v(xcore.xarray.xr7c11_qb)
.save v(xcore.xarray.xr7c12_q) v(xcore.xarray.xr7c12_qb) v(xcore.xarray.xr7c13_q) v(xcore.xarray.xr7c13_qb) v(xcore.xarray.xr7c14_q) v(xcore.xarray.xr7c14_qb) v(xcore.xarray.xr7c15_q) v(xcore.xarray.xr7c15_qb)
.save v(xcore.xarray.xr8c0_q) v(xcore.xarray.xr8c0_qb) v(xcore.xarray.xr8c1_q) v(xcore.xarray.xr8c1_qb) v(xcore.xarray.xr8c2_q) v(xcore.xarray.xr8c2_qb) v(xcore.xarray.xr8c3_q) v(xcore.xarray.xr8c3_qb)
.save v(xcore.xarray.xr8c4_q) v(xcore.xarray.xr8c4_qb) v(xcore.xarray.xr8c5_q) v(xcore.xarray.xr8c5_qb) v(xcore.xarray.xr8c6_q) v(xcore.xarray.xr8c6_qb) v(xcore.xarray.xr8c7_q) v(xcore.xarray.xr8c7_qb)
.save v(xcore.xarray.xr8c8_q) v(xcore.xarray.xr8c8_qb) v(xcore.xarray.xr8c9_q) v(xcore.xarray.xr8c9_qb) v(xcore.xarray.xr8c10_q) v(xcore.xarray.xr8c10_qb) v(xcore.xarray.xr8c11_q) v(xcore.xarray.xr8c11_qb)
.save v(xcore.xarray.xr8c12_q) v(xcore.xarray.xr8c12_qb) v(xcore.xarray.xr8c13_q) v(xcore.xarray.xr8c13_qb) v(xcore.xarray.xr8c14_q) v(xcore.xarray.xr8c14_qb) v(xcore.xarray.xr8c15_q) v(xcore.xarray.xr8c15_qb)
.save v(xcore.xarray.xr9c0_q) v(xcore.xarray.xr9c0_qb) v(xcore.xarray.xr9c1_q) v(xcore.xarray.xr9c1_qb) v(xcore.xarray.xr9c2_q) v(xcore.xarray.xr9c2_qb) v(xcore.xarray.xr9c3_q) v(xcore.xarray.xr9c3_qb)
.save v(xcore.xarray.xr9c4_q) v(xcore.xarray.xr9c4_qb) v(xcore.xarray.xr9c5_q) v(xcore.xarray.xr9c5_qb) v(xcore.xarray.xr9c6_q) v(xcore.xarray.xr9c6_qb) v(xcore.xarray.xr9c7_q) v(xcore.xarray.xr9c7_qb)
.save v(xcore.xarray.xr9c8_q) v(xcore.xarray.xr9c8_qb) v(xcore.xarray.xr9c9_q) v(xcore.xarray.xr9c9_qb) v(xcore.xarray.xr9c10_q) v(xcore.xarray.xr9c10_qb) v(xcore.xarray.xr9c11_q) v(xcore.xarray.xr9c11_qb)
.save v(xcore.xarray.xr9c12_q) v(xcore.xarray.xr9c12_qb) v(xcore.xarray.xr9c13_q) v(xcore.xarray.xr9c13_qb) v(xcore.xarray.xr9c14_q) v(xcore.xarray.xr9c14_qb) v(xcore.xarray.xr9c15_q) v(xcore.xarray.xr9c15_qb)
.save v(xcore.xarray.xr10c0_q) v(xcore.xarray.xr10c0_qb) v(xcore.xarray.xr10c1_q) v(xcore.xarray.xr10c1_qb) v(xcore.xarray.xr10c2_q) v(xcore.xarray.xr10c2_qb) v(xcore.xarray.xr10c3_q) v(xcore.xarray.xr10c3_qb)
.save v(xcore.xarray.xr10c4_q) v(xcore.xarray.xr10c4_qb) v(xcore.xarray.xr10c5_q) v(xcore.xarray.xr10c5_qb) v(xcore.xarray.xr10c6_q) v(xcore.xarray.xr10c6_qb) v(xcore.xarray.xr10c7_q) v(xcore.xarray.xr10c7_qb)
.save v(xcore.xarray.xr10c8_q) v(xcore.xarray.xr10c8_qb) v(xcore.xarray.xr10c9_q) v(xcore.xarray.xr10c9_qb) v(xcore.xarray.xr10c10_q) v(xcore.xarray.xr10c10_qb) v(xcore.xarray.xr10c11_q) v(xcore.xarray.xr10c11_qb)
.save v(xcore.xarray.xr10c12_q) v(xcore.xarray.xr10c12_qb) v(xcore.xarray.xr10c13_q) v(xcore.xarray.xr10c13_qb) v(xcore.xarray.xr10c14_q) v(xcore.xarray.xr10c14_qb) v(xcore.xarray.xr10c15_q) v(xcore.xarray.xr10c15_qb)
.save v(xcore.xarray.xr11c0_q) v(xcore.xarray.xr11c0_qb) v(xcore.xarray.xr11c1_q) v(xcore.xarray.xr11c1_qb) v(xcore.xarray.xr11c2_q) v(xcore.xarray.xr11c2_qb) v(xcore.xarray.xr11c3_q) v(xcore.xarray.xr11c3_qb)
.save v(xcore.xarray.xr11c4_q) v(xcore.xarray.xr11c4_qb) v(xcore.xarray.xr11c5_q) v(xcore.xarray.xr11c5_qb) v(xcore.xarray.xr11c6_q) v(xcore.xarray.xr11c6_qb) v(xcore.xarray.xr11c7_q) v(xcore.xarray.xr11c7_qb)
.save v(xcore.xarray.xr11c8_q) v(xcore.xarray.xr11c8_qb) v(xcore.xarray.xr11c9_q) v(xcore.xarray.xr11c9_qb) v(xcore.xarray.xr11c10_q) v(xcore.xarray.xr11c10_qb) v(xcore.xarray.xr11c11_q) v(xcore.xarray.xr11c11_qb)
.save v(xcore.xarray.xr11c12_q) v(xcore.xarray.xr11c12_qb) v(xcore.xarray.xr11c13_q) v(xcore.xarray.xr11c13_qb) v(xcore.xarray.xr11c14_q) v(xcore.xarray.xr11c14_qb) v(xcore.xarray.xr11c15_q) v(xcore.xarray.xr11c15_qb)
.save v(xcore.xarray.xr12c0_q) v(xcore.xarray.xr12c0_qb) v(xcore.xarray.xr12c1_q) v(xcore.xarray.xr12c1_qb) v(xcore.xarray.xr12c2_q) v(xcore.xarray.xr12c2_qb) v(xcore.xarray.xr12c3_q) v(xcore.xarray.xr12c3_qb)
.save v(xcore.xarray.xr12c4_q) v(xcore.xarray.xr12c4_qb) v(xcore.xarray.xr12c5_q) v(xcore.xarray.xr12c5_qb) v(xcore.xarray.xr12c6_q) v(xcore.xarray.xr12c6_qb) v(xcore.xarray.xr12c7_q) v(xcore.xarray.xr12c7_qb)
.save v(xcore.xarray.xr12c8_q) v(xcore.xarray.xr12c8_qb) v(xcore.xarray.xr12c9_q) v(xcore.xarray.xr12c9_qb) v(xcore.xarray.xr12c10_q) v(xcore.xarray.xr12c10_qb) v(xcore.xarray.xr12c11_q) v(xcore.xarray.xr12c11_qb)
.save v(xcore.xarray.xr12c12_q) v(xcore.xarray.xr12c12_qb) v(xcore.xarray.xr12c13_q) v(xcore.xarray.xr12c13_qb) v(xcore.xarray.xr12c14_q) v(xcore.xarray.xr12c14_qb) v(xcore.xarray.xr12c15_q) v(xcore.xarray.xr12c15_qb)
.save v(xcore.xarray.xr13c0_q) v(xcore.xarray.xr13c0_qb) v(xcore.xarray.xr13c1_q) v(xcore.xarray.xr13c1_qb) v(xcore.xarray.xr13c2_q) v(xcore.xarray.xr13c2_qb) v(xcore.xarray.xr13c3_q) v(xcore.xarray.xr13c3_qb)
.save v(xcore.xarray.xr13c4_q) v(xcore.xarray.xr13c4_qb) v(xcore.xarray.xr13c5_q) v(xcore.xarray.xr13c5_qb) v(xcore.xarray.xr13c6_q) v(xcore.xarray.xr13c6_qb) v(xcore.xarray.xr13c7_q) v(xcore.xarray.xr13c7_qb)
.save v(xcore.xarray.xr13c8_q) v(xcore.xarray.xr13c8_qb) v(xcore.xarray.xr13c9_q) v(xcore.xarray.xr13c9_qb) v(xcore.xarray.xr13c10_q) v(xcore.xarray.xr13c10_qb) v(xcore.xarray.xr13c11_q) v(xcore.xarray.xr13c11_qb)
.save v(xcore.xarray.xr13c12_q) v(xcore.xarray.xr13c12_qb) v(xcore.xarray.xr13c13_q) v(xcore.xarray.xr13c13_qb) v(xcore.xarray.xr13c14_q) v(xcore.xarray.xr13c14_qb) v(xcore.xarray.xr13c15_q) v(xcore.xarray.xr13c15_qb)
.save v(xcore.xarray.xr14c0_q) v(xcore.xarray.xr14c0_qb) v(xcore.xarray.xr14c1_q) v(xcore.xarray.xr14c1_qb) v(xcore.xarray.xr14c2_q) v(xcore.xarray.xr14c2_qb) v(xcore.xarray.xr14c3_q) v(xcore.xarray.xr14c3_qb)
.save v(xcore.xarray.xr14c4_q) v(xcore.xarray.xr14c4_qb) v(xcore.xarray.xr14c5_q) v(xcore.xarray.xr14c5_qb) v(xcore.xarray.xr14c6_q) v(xcore.xarray.xr14c6_qb) v(xcore.xarray.xr14c7_q) v(xcore.xarray.xr14c7_qb)
.save v(xcore.xarray.xr14c8_q) v(xcore.xarray.xr14c8_qb) v(xcore.xarray.xr14c9_q) v(xcore.xarray.xr14c9_qb) v(xcore.xarray.xr14c10_q) v(xcore.xarray.xr14c10_qb) v(xcore.xarray.xr14c11_q) v(xcore.xarray.xr14c11_qb)
.save v(xcore.xarray.xr14c12_q) v(xcore.xarray.xr14c12_qb) v(xcore.xarray.xr14c13_q) v(xcore.xarray.xr14c13_qb) v(xcore.xarray.xr14c14_q) v(xcore.xarray.xr14c14_qb) v(xcore.xarray.xr14c15_q) v(xcore.xarray.xr14c15_qb)
.save v(xcore.xarray.xr15c0_q) v(xcore.xarray.xr15c0_qb) v(xcore.xarray.xr15c1_q) v(xcore.xarray.xr15c1_qb) v(xcore.xarray.xr15c2_q) v(xcore.xarray.xr15c2_qb) v(xcore.xarray.xr15c3_q) v(xcore.xarray.xr15c3_qb)
.save v(xcore.xarray.xr15c4_q) v(xcore.xarray.xr15c4_qb) v(xcore.xarray.xr15c5_q) v(xcore.xarray.xr15c5_qb) v(xcore.xarray.xr15c6_q) v(xcore.xarray.xr15c6_qb) v(xcore.xarray.xr15c7_q) v(xcore.xarray.xr15c7_qb)
.save v(xcore.xarray.xr15c8_q) v(xcore.xarray.xr15c8_qb) v(xcore.xarray.xr15c9_q) v(xcore.xarray.xr15c9_qb) v(xcore.xarray.xr15c10_q) v(xcore.xarray.xr15c10_qb) v(xcore.xarray.xr15c11_q) v(xcore.xarray.xr15c11_qb)
.save v(xcore.xarray.xr15c12_q) v(xcore.xarray.xr15c12_qb) v(xcore.xarray.xr15c13_q) v(xcore.xarray.xr15c13_qb) v(xcore.xarray.xr15c14_q) v(xcore.xarray.xr15c14_qb) v(xcore.xarray.xr15c15_q) v(xcore.xarray.xr15c15_qb)
