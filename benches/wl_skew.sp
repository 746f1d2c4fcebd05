wordline pair skew and slew of one wl_driver
.include ../spice/wl_driver.spice

* supplies
Vdda vdda 0 {vdd}

* sel_n: select at 1 ns, release at 3 ns
Vsel sel_src 0 PWL(0 {vdd} 1n {vdd} 1.08n 0 3n 0 3.08n {vdd})
Rsel sel_src sel_n 400

* driver under test
xdrv sel_n wl wlb vdda 0 wl_driver

* wordline pair of 16 cells and 2 ring cells, gates lumped at the far end
Cwire_wl_near wl 0 7f
Rwire_wl wl wl_far 40
Cwire_wl_far wl_far 0 7f
Cgate_wl wl_far 0 16f
Cwire_wlb_near wlb 0 7f
Rwire_wlb wlb wlb_far 40
Cwire_wlb_far wlb_far 0 7f
Cgate_wlb wlb_far 0 16f

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1p 5n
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
meas tran wl_on when v(wl_far)=$&half rise=1
meas tran wlb_on when v(wlb_far)=$&half fall=1
meas tran wl_off when v(wl_far)=$&half fall=1
meas tran wlb_off when v(wlb_far)=$&half rise=1

* 10-90% edges at the far end
let wl_r10 = -1
let wl_r90 = -1
let wl_f90 = -1
let wl_f10 = -1
let wlb_r10 = -1
let wlb_r90 = -1
let wlb_f90 = -1
let wlb_f10 = -1
meas tran wl_r10 when v(wl_far)=$&low rise=1
meas tran wl_r90 when v(wl_far)=$&high rise=1
meas tran wl_f90 when v(wl_far)=$&high fall=1
meas tran wl_f10 when v(wl_far)=$&low fall=1
meas tran wlb_r10 when v(wlb_far)=$&low rise=1
meas tran wlb_r90 when v(wlb_far)=$&high rise=1
meas tran wlb_f90 when v(wlb_far)=$&high fall=1
meas tran wlb_f10 when v(wlb_far)=$&low fall=1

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
