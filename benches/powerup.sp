powerup -- power-up states of 64 cells under the four ramp modes
* ==============================================================================
* powerup.sp        four ramp modes from a cleared array
* ==============================================================================

.param vref = 0.20
.include $ROOT/spice/labis_array.spice
.include $ROOT/spice/labis_control.spice
.include $ROOT/spice/labis_puf256.spice
.include $ROOT/benches/macro_fixture.spice

* ------------------------------------------------------------------------------
* Schedule (20 ns clock grid, clock stopped through dwells and ramps)
*   off-low with 40 cycles of clear, then in turn:
*   fast VSS (after a 30 ms off-high dwell), fast VDD, fast VSS again after
*   the fast-VDD imprint, slow VDD, slow VSS; each from a cleared off-low
* ------------------------------------------------------------------------------
.param period = 20n
.param edge   = 150p

vclkf  clkf   0 pulse 0 {vdd} {10n - edge/2} {edge} {edge} {period/2 - edge} {period}
xgate  clkf gate_s vss vss vdd vdd clk_s sky130_fd_sc_hd__and2_1
vgate gate_s 0 pwl 0 {vdd} 8.25e-07 {vdd} 8.2515e-07 0 0.030000805 0
+ 0.03000080515 {vdd} 0.030000825 {vdd} 0.03000082515 0 0.030001125 0
+ 0.03000112515 {vdd} 0.030001945 {vdd} 0.03000194515 0 0.030002245 0
+ 0.03000224515 {vdd} 0.030003065 {vdd} 0.03000306515 0 0.060003045 0
+ 0.06000304515 {vdd} 0.060003065 {vdd} 0.06000306515 0 0.060003365 0
+ 0.06000336515 {vdd} 0.060004185 {vdd} 0.06000418515 0 0.360004185 0
+ 0.36000418515 {vdd} 0.360005005 {vdd} 0.36000500515 0 0.390004985 0
+ 0.39000498515 {vdd} 0.390005005 {vdd} 0.39000500515 0
vpwr1 pwr1_s 0 pwl 0 0 0.030000805 0 0.03000080515 {vdd} 0.030001125 {vdd}
+ 0.03000112515 0 0.030001925 0 0.03000192515 {vdd} 0.030002245 {vdd}
+ 0.03000224515 0 0.060003045 0 0.06000304515 {vdd} 0.060003365 {vdd}
+ 0.06000336515 0 0.060004165 0 0.06000416515 {vdd} 0.360004185 {vdd}
+ 0.36000418515 0 0.390004985 0 0.39000498515 {vdd}
vpwr0 pwr0_s 0 pwl 0 0 8.05e-07 0 8.0515e-07 {vdd} 0.030000805 {vdd}
+ 0.03000080515 0 0.030003045 0 0.03000304515 {vdd} 0.060003045 {vdd}
+ 0.06000304515 0 0.360004985 0 0.36000498515 {vdd} 0.390004985 {vdd}
+ 0.39000498515 0
vslow slow_s 0 pwl 0 0 0.060004165 0 0.06000416515 {vdd} 0.360004185 {vdd}
+ 0.36000418515 0 0.390004985 0 0.39000498515 {vdd}

* no access in this bench
vce    ce_s 0 0
vwe    we_s 0 0
va0    a0_s 0 0
va1    a1_s 0 0
va2    a2_s 0 0
va3    a3_s 0 0
va4    a4_s 0 0
va5    a5_s 0 0
vdata  d_s  0 0
xbd0   d_s vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbd1   d_s vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbd2   d_s vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbd3   d_s vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2

* cells of rows 0 to 3
.save v(xdut.xarray.xr0c0.q) v(xdut.xarray.xr0c1.q) v(xdut.xarray.xr0c2.q) v(xdut.xarray.xr0c3.q) v(xdut.xarray.xr0c4.q) v(xdut.xarray.xr0c5.q) v(xdut.xarray.xr0c6.q) v(xdut.xarray.xr0c7.q) v(xdut.xarray.xr0c8.q) v(xdut.xarray.xr0c9.q) v(xdut.xarray.xr0c10.q) v(xdut.xarray.xr0c11.q) v(xdut.xarray.xr0c12.q) v(xdut.xarray.xr0c13.q) v(xdut.xarray.xr0c14.q) v(xdut.xarray.xr0c15.q)
.save v(xdut.xarray.xr1c0.q) v(xdut.xarray.xr1c1.q) v(xdut.xarray.xr1c2.q) v(xdut.xarray.xr1c3.q) v(xdut.xarray.xr1c4.q) v(xdut.xarray.xr1c5.q) v(xdut.xarray.xr1c6.q) v(xdut.xarray.xr1c7.q) v(xdut.xarray.xr1c8.q) v(xdut.xarray.xr1c9.q) v(xdut.xarray.xr1c10.q) v(xdut.xarray.xr1c11.q) v(xdut.xarray.xr1c12.q) v(xdut.xarray.xr1c13.q) v(xdut.xarray.xr1c14.q) v(xdut.xarray.xr1c15.q)
.save v(xdut.xarray.xr2c0.q) v(xdut.xarray.xr2c1.q) v(xdut.xarray.xr2c2.q) v(xdut.xarray.xr2c3.q) v(xdut.xarray.xr2c4.q) v(xdut.xarray.xr2c5.q) v(xdut.xarray.xr2c6.q) v(xdut.xarray.xr2c7.q) v(xdut.xarray.xr2c8.q) v(xdut.xarray.xr2c9.q) v(xdut.xarray.xr2c10.q) v(xdut.xarray.xr2c11.q) v(xdut.xarray.xr2c12.q) v(xdut.xarray.xr2c13.q) v(xdut.xarray.xr2c14.q) v(xdut.xarray.xr2c15.q)
.save v(xdut.xarray.xr3c0.q) v(xdut.xarray.xr3c1.q) v(xdut.xarray.xr3c2.q) v(xdut.xarray.xr3c3.q) v(xdut.xarray.xr3c4.q) v(xdut.xarray.xr3c5.q) v(xdut.xarray.xr3c6.q) v(xdut.xarray.xr3c7.q) v(xdut.xarray.xr3c8.q) v(xdut.xarray.xr3c9.q) v(xdut.xarray.xr3c10.q) v(xdut.xarray.xr3c11.q) v(xdut.xarray.xr3c12.q) v(xdut.xarray.xr3c13.q) v(xdut.xarray.xr3c14.q) v(xdut.xarray.xr3c15.q)
.save v(xdut.vvdd) v(xdut.vvss)

* node leakage at ss and -40 C is far below the default gmin
.option klu gmin=1e-15
.control
set noaskquit
let t_fast_vss_first = 0.03000109
let t_fast_vdd = 0.03000221
let t_fast_vss_imprinted = 0.06000333
let t_slow_vdd = 0.36000415
let t_slow_vss = 0.69000497
let tstop = 0.69000501

tran 10n $&tstop 0 1m

* a transient that stops early voids the run
let t_end = time[length(time) - 1]
if t_end lt tstop * 0.9999
  echo "transient stopped early at $&t_end s"
  quit 3
end

let fast_disagree = 0
let slow_disagree = 0
let imprint_changed = 0
let cells = 0
let r = 0
while r lt 4
  set fast_row = ""
  set slow_row = ""
  let c = 0
  while c lt 16
    set rr = $&r
    set cc = $&c
    meas tran fast_vss find v(xdut.xarray.xr{$rr}c{$cc}.q) at=$&t_fast_vss_first
    meas tran fast_vdd find v(xdut.xarray.xr{$rr}c{$cc}.q) at=$&t_fast_vdd
    meas tran fast_vss_again find v(xdut.xarray.xr{$rr}c{$cc}.q) at=$&t_fast_vss_imprinted
    meas tran slow_vdd find v(xdut.xarray.xr{$rr}c{$cc}.q) at=$&t_slow_vdd
    meas tran slow_vss find v(xdut.xarray.xr{$rr}c{$cc}.q) at=$&t_slow_vss
    meas tran rail_vdd find v(xdut.vvdd) at=$&t_slow_vss
    let vss_state = fast_vss / rail_vdd gt 0.5
    let vdd_state = fast_vdd / rail_vdd gt 0.5
    let again_state = fast_vss_again / rail_vdd gt 0.5
    let slow_vdd_state = slow_vdd / rail_vdd gt 0.5
    let slow_vss_state = slow_vss / rail_vdd gt 0.5
    let fast_disagree = fast_disagree + (vss_state ne vdd_state)
    let slow_disagree = slow_disagree + (slow_vdd_state ne slow_vss_state)
    let imprint_changed = imprint_changed + (vss_state ne again_state)
    let cells = cells + 1
    set fast_row = "{$fast_row}$&vdd_state$&vss_state "
    set slow_row = "{$slow_row}$&slow_vdd_state$&slow_vss_state "
    let c = c + 1
  end
  echo "row $rr fast VDD,VSS: $fast_row"
  echo "row $rr slow VDD,VSS: $slow_row"
  let r = r + 1
end
echo "cells = $&cells"
echo "fast_disagree = $&fast_disagree"
echo "slow_disagree = $&slow_disagree"
echo "imprint_changed = $&imprint_changed"
.endc
.end
