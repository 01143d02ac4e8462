ramp bench
* ==============================================================================
* ramp.sp        fast and slow rail ramps into the array
* ==============================================================================

.include $ROOT/build/labis_rail.spice
.include $ROOT/spice/labis_array.spice

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* The ramps of VVSS are left out: with the array's DNW well diodes, ngspice
* finds no operating point in off-high and its time step collapses on the way
* into it, so only the VDD side runs here.
.param tr         = 150p
.param t_fvdd     = 100n
.param t_svdd     = 250n
.param t_slow     = 200u
.csparam vdd_level = {vdd}
.csparam t_fvdd    = {t_fvdd}
.csparam t_svdd    = {t_svdd}
.csparam t_slow    = {t_slow}

* ------------------------------------------------------------------------------
* Supply and reference
* ------------------------------------------------------------------------------
vsupply   supply   0        {vdd}
rsupply   supply   supply_l 0.5
lsupply   supply_l vdd      1n
csupply   vdd      0        200p

iref      vdd      nbias    1u
xref      nbias    nbias    0     0     sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0

* ------------------------------------------------------------------------------
* Controls, through the macro's standard-cell drivers
* ------------------------------------------------------------------------------
vhdr    hdr_src 0
+ pwl(0 0  {t_fvdd+2n} 0  {t_fvdd+2n+tr} {vdd}  {t_fvdd+50n} {vdd}  {t_fvdd+50n+tr} 0)
vftr    ftr_src 0
+ pwl(0 {vdd})
veq     eq_src 0
+ pwl(0 {vdd}  {t_fvdd} {vdd}  {t_fvdd+tr} 0  {t_fvdd+52n} 0  {t_fvdd+52n+tr} {vdd}
+ {t_svdd} {vdd}  {t_svdd+tr} 0)
vslowh  slowh_src 0
+ pwl(0 0  {t_svdd+2n} 0  {t_svdd+2n+tr} {vdd})
vslowf  slowf_src 0
+ pwl(0 0)
vhold   hold_src 0
+ pwl(0 0)

xbuf_hdr   hdr_src   0 0 vdd vdd hdr_en   sky130_fd_sc_hd__buf_2
xbuf_ftr   ftr_src   0 0 vdd vdd ftr_en   sky130_fd_sc_hd__buf_2
xbuf_eq    eq_src    0 0 vdd vdd eq_en    sky130_fd_sc_hd__buf_2
xbuf_slowh slowh_src 0 0 vdd vdd slowh_en sky130_fd_sc_hd__buf_2
xbuf_slowf slowf_src 0 0 vdd vdd slowf_en sky130_fd_sc_hd__buf_2
xbuf_hold  hold_src  0 0 vdd vdd hold_en  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Rail switch and array
* ------------------------------------------------------------------------------
xdut vdd 0 vvdd vvss nbias hgate hdr_en ftr_en eq_en slowh_en slowf_en hold_en labis_rail

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vvdd vvss 0 labis_array

* bitline and wordline park
rbl0   bl0    vvss  2k
rbl1   bl1    vvss  2k
rbl2   bl2    vvss  2k
rbl3   bl3    vvss  2k
rbl4   bl4    vvss  2k
rbl5   bl5    vvss  2k
rbl6   bl6    vvss  2k
rbl7   bl7    vvss  2k
rbl8   bl8    vvss  2k
rbl9   bl9    vvss  2k
rbl10  bl10   vvss  2k
rbl11  bl11   vvss  2k
rbl12  bl12   vvss  2k
rbl13  bl13   vvss  2k
rbl14  bl14   vvss  2k
rbl15  bl15   vvss  2k
rblb0   blb0    vvss  2k
rblb1   blb1    vvss  2k
rblb2   blb2    vvss  2k
rblb3   blb3    vvss  2k
rblb4   blb4    vvss  2k
rblb5   blb5    vvss  2k
rblb6   blb6    vvss  2k
rblb7   blb7    vvss  2k
rblb8   blb8    vvss  2k
rblb9   blb9    vvss  2k
rblb10  blb10   vvss  2k
rblb11  blb11   vvss  2k
rblb12  blb12   vvss  2k
rblb13  blb13   vvss  2k
rblb14  blb14   vvss  2k
rblb15  blb15   vvss  2k
rwl0   wl0    vvss  2k
rwl1   wl1    vvss  2k
rwl2   wl2    vvss  2k
rwl3   wl3    vvss  2k
rwl4   wl4    vvss  2k
rwl5   wl5    vvss  2k
rwl6   wl6    vvss  2k
rwl7   wl7    vvss  2k
rwl8   wl8    vvss  2k
rwl9   wl9    vvss  2k
rwl10  wl10   vvss  2k
rwl11  wl11   vvss  2k
rwl12  wl12   vvss  2k
rwl13  wl13   vvss  2k
rwl14  wl14   vvss  2k
rwl15  wl15   vvss  2k

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
* A failed measure keeps the value its vector had, so every measure starts
* from a sentinel and no figure is printed while one is left.
let v10  = 0.1 * vdd_level
let v90  = 0.9 * vdd_level
let vmid = 0.5 * vdd_level

save vdd vvdd vvss hgate xdut.fgate slowh_en
let t_stop = t_svdd + t_slow
tran 20p $&t_stop 0 200n
let gate_drop_h = v(vdd) - v(hgate)
let gate_rise_f = v(xdut.fgate)

* fast VDD ramp
let w0 = t_fvdd
let w1 = t_fvdd + 50n
let fvdd_t10 = -1e9
meas tran fvdd_t10 when v(vvdd)=$&v10 rise=1 from=$&w0 to=$&w1
let fvdd_t90 = -1e9
meas tran fvdd_t90 when v(vvdd)=$&v90 rise=1 from=$&w0 to=$&w1
let fvdd_held0 = -1e9
meas tran fvdd_held0 find v(vvss) at=$&w0
let fvdd_held_min = -1e9
meas tran fvdd_held_min min v(vvss) from=$&w0 to=$&w1
let fvdd_held_max = -1e9
meas tran fvdd_held_max max v(vvss) from=$&w0 to=$&w1
let fvdd_gate_h = -1e9
meas tran fvdd_gate_h max gate_drop_h from=$&w0 to=$&w1
let fvdd_gate_f = -1e9
meas tran fvdd_gate_f max gate_rise_f from=$&w0 to=$&w1

* slow VDD ramp
let w0 = t_svdd
let w1 = t_stop
let svdd_enable = -1e9
meas tran svdd_enable when v(slowh_en)=$&vmid rise=1 from=$&w0 to=$&w1
let svdd_t10 = -1e9
meas tran svdd_t10 when v(vvdd)=$&v10 rise=1 from=$&w0 to=$&w1
let svdd_t90 = -1e9
meas tran svdd_t90 when v(vvdd)=$&v90 rise=1 from=$&w0 to=$&w1

* figures
let missing = 0
foreach name fvdd_t10 fvdd_t90 fvdd_held0 fvdd_held_min fvdd_held_max fvdd_gate_h fvdd_gate_f svdd_enable svdd_t10 svdd_t90
  if $name < -1e8
    echo measure failed: $name
    let missing = missing + 1
  end
end
if missing = 0
  let fast_vdd_ns = (fvdd_t90 - fvdd_t10) * 1e9
  let held_rail_mv = 1e3 * max(fvdd_held_max - fvdd_held0, fvdd_held0 - fvdd_held_min)
  let slow_gate_mv = 1e3 * max(fvdd_gate_h, fvdd_gate_f)
  let slow_vdd_us = (svdd_t90 - svdd_t10) * 1e6
  let slow_vdd_start_us = (svdd_t10 - svdd_enable) * 1e6
  echo fast_vdd_ns = $&fast_vdd_ns
  echo held_rail_mv = $&held_rail_mv
  echo slow_gate_mv = $&slow_gate_mv
  echo slow_vdd_us = $&slow_vdd_us
  echo slow_vdd_start_us = $&slow_vdd_start_us
end
.endc

.end
