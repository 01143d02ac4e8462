hold entry transient
* ==============================================================================
* hold_entry.sp  on to hold, undershoot below VREF
* ==============================================================================

.include $ROOT/spice/labis_array.spice
.param vref=0.12

* ------------------------------------------------------------------------------
* Supply, reference current and hold target
* ------------------------------------------------------------------------------
vsupply vsup   0    {vdd}
rsupply vsup   vsl  0.5
lsupply vsl    VDD  1n
csupply VDD    0    200p

iref    VDD    IREF 1u
vtarget vtgt   0    {vref}
rtarget vtgt   VREF 10k
ctarget VREF   0    1p

* ------------------------------------------------------------------------------
* Core controls: main header opens at 1 us, hold starts at 1.1 us
* ------------------------------------------------------------------------------
vhdr_en   shdr_en    0   pwl(0 {vdd} 1u {vdd} 1.00015u 0)
vftr_en   sftr_en    0   {vdd}
veq_en    seq_en     0   0
vslowh_en sslowh_en  0   0
vslowf_en sslowf_en  0   0
vhold_en  shold_en   0   pwl(0 0 1.1u 0 1.10015u {vdd})

xbhdr_en   shdr_en    0 0 VDD VDD HDR_EN   sky130_fd_sc_hd__buf_2
xbftr_en   sftr_en    0 0 VDD VDD FTR_EN   sky130_fd_sc_hd__buf_2
xbeq_en    seq_en     0 0 VDD VDD EQ_EN    sky130_fd_sc_hd__buf_2
xbslowh_en sslowh_en  0 0 VDD VDD SLOWH_EN sky130_fd_sc_hd__buf_2
xbslowf_en sslowf_en  0 0 VDD VDD SLOWF_EN sky130_fd_sc_hd__buf_2
xbhold_en  shold_en   0 0 VDD VDD HOLD_EN  sky130_fd_sc_hd__buf_2

xcore VDD 0 VVDD VVSS IREF VREF HDR_EN FTR_EN EQ_EN SLOWH_EN SLOWF_EN HOLD_EN labis_core

* ------------------------------------------------------------------------------
* Array, bitlines and wordlines parked at VVSS
* ------------------------------------------------------------------------------
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VVDD VVSS 0 labis_array
rpbl0   BL0    VVSS 2k
rpblb0  BLB0   VVSS 2k
rpbl1   BL1    VVSS 2k
rpblb1  BLB1   VVSS 2k
rpbl2   BL2    VVSS 2k
rpblb2  BLB2   VVSS 2k
rpbl3   BL3    VVSS 2k
rpblb3  BLB3   VVSS 2k
rpbl4   BL4    VVSS 2k
rpblb4  BLB4   VVSS 2k
rpbl5   BL5    VVSS 2k
rpblb5  BLB5   VVSS 2k
rpbl6   BL6    VVSS 2k
rpblb6  BLB6   VVSS 2k
rpbl7   BL7    VVSS 2k
rpblb7  BLB7   VVSS 2k
rpbl8   BL8    VVSS 2k
rpblb8  BLB8   VVSS 2k
rpbl9   BL9    VVSS 2k
rpblb9  BLB9   VVSS 2k
rpbl10  BL10   VVSS 2k
rpblb10 BLB10  VVSS 2k
rpbl11  BL11   VVSS 2k
rpblb11 BLB11  VVSS 2k
rpbl12  BL12   VVSS 2k
rpblb12 BLB12  VVSS 2k
rpbl13  BL13   VVSS 2k
rpblb13 BLB13  VVSS 2k
rpbl14  BL14   VVSS 2k
rpblb14 BLB14  VVSS 2k
rpbl15  BL15   VVSS 2k
rpblb15 BLB15  VVSS 2k
rpwl0   WL0    VVSS 2k
rpwl1   WL1    VVSS 2k
rpwl2   WL2    VVSS 2k
rpwl3   WL3    VVSS 2k
rpwl4   WL4    VVSS 2k
rpwl5   WL5    VVSS 2k
rpwl6   WL6    VVSS 2k
rpwl7   WL7    VVSS 2k
rpwl8   WL8    VVSS 2k
rpwl9   WL9    VVSS 2k
rpwl10  WL10   VVSS 2k
rpwl11  WL11   VVSS 2k
rpwl12  WL12   VVSS 2k
rpwl13  WL13   VVSS 2k
rpwl14  WL14   VVSS 2k
rpwl15  WL15   VVSS 2k

.option gmin=1e-15
.control
save v(VVDD) v(VREF) v(xcore.HGATE)
tran 20n 16u 0 20n

meas tran vvdd_min min v(VVDD) from=1.1u to=16u
meas tran vref_end find v(VREF) at=16u
meas tran vvdd_end avg v(VVDD) from=15u to=16u
meas tran t_high when v(VVDD)=1.4 fall=1
meas tran t_low when v(VVDD)=0.6 fall=1
let undershoot_mv = 1000*(vref_end - vvdd_min)
let slew_v_per_us = 0.8/((t_low - t_high)*1e6)
let settle_error = abs(v(VVDD) - vvdd_end)
meas tran t_settle when settle_error=2m cross=last
let settle_us = (t_settle - 1.1u)*1e6
let error_mv = 1000*(vvdd_end - vref_end)

echo "undershoot_mv = $&undershoot_mv"
echo "settle_us = $&settle_us"
echo "slew_v_per_us = $&slew_v_per_us"
echo "error_mv = $&error_mv"
.endc
.end
