wordline pair skew and slew of one wl_driver under a row of cells
.include ../spice/wl_driver.spice
.include ../spice/tg8t_cell.spice

* supplies
Vdda vdda 0 {vdd}

* sel_n: select at 1 ns, release at 3 ns
Vsel sel_src 0 PWL(0 {vdd} 1n {vdd} 1.08n 0 3n 0 3.08n {vdd})
Rsel sel_src sel_n 400

* driver under test
xdrv sel_n wl0 wlb0 vdda 0 wl_driver

* Row 15 of the array: the west ring site, 16 cells on precharged bitlines and the east ring site,
* with the wiring of the drawn array split between them (22.8 fF to ground and 10 fF from WL to WLB,
* from its extraction) and 40 ohm of Metal3 on each line. The far end is the east site.
xring_w vdda 0 wl0 wlb0 vdda 0 tg8t_cell
xcell0 vdda vdda wl1 wlb1 vdda 0 tg8t_cell
xcell1 vdda vdda wl2 wlb2 vdda 0 tg8t_cell
xcell2 vdda vdda wl3 wlb3 vdda 0 tg8t_cell
xcell3 vdda vdda wl4 wlb4 vdda 0 tg8t_cell
xcell4 vdda vdda wl5 wlb5 vdda 0 tg8t_cell
xcell5 vdda vdda wl6 wlb6 vdda 0 tg8t_cell
xcell6 vdda vdda wl7 wlb7 vdda 0 tg8t_cell
xcell7 vdda vdda wl8 wlb8 vdda 0 tg8t_cell
xcell8 vdda vdda wl9 wlb9 vdda 0 tg8t_cell
xcell9 vdda vdda wl10 wlb10 vdda 0 tg8t_cell
xcell10 vdda vdda wl11 wlb11 vdda 0 tg8t_cell
xcell11 vdda vdda wl12 wlb12 vdda 0 tg8t_cell
xcell12 vdda vdda wl13 wlb13 vdda 0 tg8t_cell
xcell13 vdda vdda wl14 wlb14 vdda 0 tg8t_cell
xcell14 vdda vdda wl15 wlb15 vdda 0 tg8t_cell
xcell15 vdda vdda wl16 wlb16 vdda 0 tg8t_cell
xring_e vdda 0 wl17 wlb17 vdda 0 tg8t_cell

* wordline wires
XRwl0 wl0 wl1 Rparasitic r=2.2
XRwlb0 wlb0 wlb1 Rparasitic r=2.2
XRwl1 wl1 wl2 Rparasitic r=2.2
XRwlb1 wlb1 wlb2 Rparasitic r=2.2
XRwl2 wl2 wl3 Rparasitic r=2.2
XRwlb2 wlb2 wlb3 Rparasitic r=2.2
XRwl3 wl3 wl4 Rparasitic r=2.2
XRwlb3 wlb3 wlb4 Rparasitic r=2.2
XRwl4 wl4 wl5 Rparasitic r=2.2
XRwlb4 wlb4 wlb5 Rparasitic r=2.2
XRwl5 wl5 wl6 Rparasitic r=2.2
XRwlb5 wlb5 wlb6 Rparasitic r=2.2
XRwl6 wl6 wl7 Rparasitic r=2.2
XRwlb6 wlb6 wlb7 Rparasitic r=2.2
XRwl7 wl7 wl8 Rparasitic r=2.2
XRwlb7 wlb7 wlb8 Rparasitic r=2.2
XRwl8 wl8 wl9 Rparasitic r=2.2
XRwlb8 wlb8 wlb9 Rparasitic r=2.2
XRwl9 wl9 wl10 Rparasitic r=2.2
XRwlb9 wlb9 wlb10 Rparasitic r=2.2
XRwl10 wl10 wl11 Rparasitic r=2.2
XRwlb10 wlb10 wlb11 Rparasitic r=2.2
XRwl11 wl11 wl12 Rparasitic r=2.2
XRwlb11 wlb11 wlb12 Rparasitic r=2.2
XRwl12 wl12 wl13 Rparasitic r=2.2
XRwlb12 wlb12 wlb13 Rparasitic r=2.2
XRwl13 wl13 wl14 Rparasitic r=2.2
XRwlb13 wlb13 wlb14 Rparasitic r=2.2
XRwl14 wl14 wl15 Rparasitic r=2.2
XRwlb14 wlb14 wlb15 Rparasitic r=2.2
XRwl15 wl15 wl16 Rparasitic r=2.2
XRwlb15 wlb15 wlb16 Rparasitic r=2.2
XRwl16 wl16 wl17 Rparasitic r=2.2
XRwlb16 wlb16 wlb17 Rparasitic r=2.2
XCwl0 wl0 0 cparasitic c=1.27f
XCwlb0 wlb0 0 cparasitic c=1.27f
XCwl1 wl1 0 cparasitic c=1.27f
XCwlb1 wlb1 0 cparasitic c=1.27f
XCwl2 wl2 0 cparasitic c=1.27f
XCwlb2 wlb2 0 cparasitic c=1.27f
XCwl3 wl3 0 cparasitic c=1.27f
XCwlb3 wlb3 0 cparasitic c=1.27f
XCwl4 wl4 0 cparasitic c=1.27f
XCwlb4 wlb4 0 cparasitic c=1.27f
XCwl5 wl5 0 cparasitic c=1.27f
XCwlb5 wlb5 0 cparasitic c=1.27f
XCwl6 wl6 0 cparasitic c=1.27f
XCwlb6 wlb6 0 cparasitic c=1.27f
XCwl7 wl7 0 cparasitic c=1.27f
XCwlb7 wlb7 0 cparasitic c=1.27f
XCwl8 wl8 0 cparasitic c=1.27f
XCwlb8 wlb8 0 cparasitic c=1.27f
XCwl9 wl9 0 cparasitic c=1.27f
XCwlb9 wlb9 0 cparasitic c=1.27f
XCwl10 wl10 0 cparasitic c=1.27f
XCwlb10 wlb10 0 cparasitic c=1.27f
XCwl11 wl11 0 cparasitic c=1.27f
XCwlb11 wlb11 0 cparasitic c=1.27f
XCwl12 wl12 0 cparasitic c=1.27f
XCwlb12 wlb12 0 cparasitic c=1.27f
XCwl13 wl13 0 cparasitic c=1.27f
XCwlb13 wlb13 0 cparasitic c=1.27f
XCwl14 wl14 0 cparasitic c=1.27f
XCwlb14 wlb14 0 cparasitic c=1.27f
XCwl15 wl15 0 cparasitic c=1.27f
XCwlb15 wlb15 0 cparasitic c=1.27f
XCwl16 wl16 0 cparasitic c=1.27f
XCwlb16 wlb16 0 cparasitic c=1.27f
XCwl17 wl17 0 cparasitic c=1.27f
XCwlb17 wlb17 0 cparasitic c=1.27f

XCpair0 wl0 wlb0 cparasitic c=0.56f
XCpair1 wl1 wlb1 cparasitic c=0.56f
XCpair2 wl2 wlb2 cparasitic c=0.56f
XCpair3 wl3 wlb3 cparasitic c=0.56f
XCpair4 wl4 wlb4 cparasitic c=0.56f
XCpair5 wl5 wlb5 cparasitic c=0.56f
XCpair6 wl6 wlb6 cparasitic c=0.56f
XCpair7 wl7 wlb7 cparasitic c=0.56f
XCpair8 wl8 wlb8 cparasitic c=0.56f
XCpair9 wl9 wlb9 cparasitic c=0.56f
XCpair10 wl10 wlb10 cparasitic c=0.56f
XCpair11 wl11 wlb11 cparasitic c=0.56f
XCpair12 wl12 wlb12 cparasitic c=0.56f
XCpair13 wl13 wlb13 cparasitic c=0.56f
XCpair14 wl14 wlb14 cparasitic c=0.56f
XCpair15 wl15 wlb15 cparasitic c=0.56f
XCpair16 wl16 wlb16 cparasitic c=0.56f
XCpair17 wl17 wlb17 cparasitic c=0.56f

* cells hold alternate data, the ring sites a 1
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)={vdd} v(xcell1.qb)=0
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)={vdd} v(xcell3.qb)=0
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)={vdd} v(xcell5.qb)=0
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)={vdd} v(xcell7.qb)=0
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)={vdd} v(xcell9.qb)=0
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)={vdd} v(xcell11.qb)=0
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)={vdd} v(xcell13.qb)=0
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0
.ic v(xring_w.q)={vdd} v(xring_w.qb)=0
.ic v(xring_e.q)={vdd} v(xring_e.qb)=0

.control
set num_threads=1
option method=gear reltol=1e-4
* a 5 ps largest step moves the skew by 0.2 ps against 1 ps, in a fifth of the time
tran 1p 5n 0 5p
meas tran vtop max v(vdda)
let half = vtop / 2
let low = vtop * 0.1
let high = vtop * 0.9
let failed = 0

* 50% crossings at the far end
let wl_on = -1
let wlb_on = -1
let wl_off = -1
let wlb_off = -1
meas tran wl_on when v(wl17)=$&half rise=1
meas tran wlb_on when v(wlb17)=$&half fall=1
meas tran wl_off when v(wl17)=$&half fall=1
meas tran wlb_off when v(wlb17)=$&half rise=1

* 10-90% edges at the far end
let wl_r10 = -1
let wl_r90 = -1
let wl_f90 = -1
let wl_f10 = -1
let wlb_r10 = -1
let wlb_r90 = -1
let wlb_f90 = -1
let wlb_f10 = -1
meas tran wl_r10 when v(wl17)=$&low rise=1
meas tran wl_r90 when v(wl17)=$&high rise=1
meas tran wl_f90 when v(wl17)=$&high fall=1
meas tran wl_f10 when v(wl17)=$&low fall=1
meas tran wlb_r10 when v(wlb17)=$&low rise=1
meas tran wlb_r90 when v(wlb17)=$&high rise=1
meas tran wlb_f90 when v(wlb17)=$&high fall=1
meas tran wlb_f10 when v(wlb17)=$&low fall=1

foreach name wl_on wlb_on wl_off wlb_off wl_r10 wl_r90 wl_f90 wl_f10 wlb_r10 wlb_r90 wlb_f90 wlb_f10
  if $name < 0
    echo measurement $name failed
    let failed = 1
  end
end

if failed = 0
  let skew_on = abs(wl_on - wlb_on)
  let skew_off = abs(wl_off - wlb_off)
  let wl_skew_ps = 1e12 * max(skew_on, skew_off)
  let slew_wl = max(wl_r90 - wl_r10, wl_f10 - wl_f90)
  let slew_wlb = max(wlb_r90 - wlb_r10, wlb_f10 - wlb_f90)
  let wl_slew_ps = 1e12 * max(slew_wl, slew_wlb)
  echo "wl_skew_ps = $&wl_skew_ps"
  echo "wl_slew_ps = $&wl_slew_ps"
end
.endc
.end
