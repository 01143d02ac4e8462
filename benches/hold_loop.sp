hold regulator loop gain
* ==============================================================================
* hold_loop.sp   hold loop gain by Tian's method
* ==============================================================================

.include $ROOT/spice/labis_array.spice
* The core's blocks are instantiated one by one to open the loop at HGATE, so
* the core netlist that defines them is included here.
.include $ROOT/build/labis_core.spice
.param vref=0.26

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
* Core controls, logic levels through sc_hd buffers
* ------------------------------------------------------------------------------
vhdr_en   shdr_en    0   0
vftr_en   sftr_en    0   {vdd}
veq_en    seq_en     0   0
vslowh_en sslowh_en  0   0
vslowf_en sslowf_en  0   0
vhold_en  shold_en   0   {vdd}

xbhdr_en   shdr_en    0 0 VDD VDD HDR_EN   sky130_fd_sc_hd__buf_2
xbftr_en   sftr_en    0 0 VDD VDD FTR_EN   sky130_fd_sc_hd__buf_2
xbeq_en    seq_en     0 0 VDD VDD EQ_EN    sky130_fd_sc_hd__buf_2
xbslowh_en sslowh_en  0 0 VDD VDD SLOWH_EN sky130_fd_sc_hd__buf_2
xbslowf_en sslowf_en  0 0 VDD VDD SLOWF_EN sky130_fd_sc_hd__buf_2
xbhold_en  shold_en   0 0 VDD VDD HOLD_EN  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Core blocks, loop broken between the amplifier and HGATE
* ------------------------------------------------------------------------------
xbias VDD 0 IREF NBIAS labis_bias
xrail VDD 0 VVDD VVSS NBIAS HGATE HDR_EN FTR_EN EQ_EN SLOWH_EN SLOWF_EN HOLD_EN VS 0 labis_rail
xhold VDD 0 VREF VVDD NBIAS HOUT HOLD_EN SLOWH_EN labis_hold_ota
vprobe HOUT HGATE dc 0 ac 1
iprobe 0    HOUT  dc 0 ac 0

* ------------------------------------------------------------------------------
* Array, bitlines and wordlines parked at VVSS
* ------------------------------------------------------------------------------
xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VVDD VVSS 0 VS labis_array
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

* nodesets from a settled hold, as in the hold bench
* Dynamic gmin stepping finds every point from these. Nodesets on the OTA's own
* nodes brought some points to one Newton solve but made others several times
* slower, since the runs put -40 C and 105 C at every supply and a nodeset has
* no temperature; the cells' 512 storage nodes made a solve 12 times slower.
.nodeset v(VVDD)={vref} v(HGATE)=0.79 v(HOUT)=0.79
.nodeset v(xrail.xslowh.sense_h)=1.7 v(xrail.pre_done_h)=1.7 v(xrail.xslowh.pre_wait_h)=0
.nodeset v(xrail.xdrivers.hdr_req)=0 v(xrail.xdrivers.hdr_go)=0 v(xrail.mph_g)=1.7
.control
save v(VVDD) v(VREF) v(HOUT) i(vprobe)
op
let error_mv = 1000*(v(VVDD)-v(VREF))
echo "error_mv = $&error_mv"
let hgate_leak_na = 1e9*i(vprobe)
echo "hgate_leak_na = $&hgate_leak_na"

* The sweeps start at 1 mHz, two decades below the dominant pole at -40 C, so
* their first point gives the DC loop gain.
ac dec 20 1m 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1m 100meg

let ip11 = ac1.i(vprobe)
let ip12 = ac2.i(vprobe)
let vp11 = ac1.v(HOUT)
let vp12 = ac2.v(HOUT)
let loop = 1/(1/(2*(ip11*vp12-vp11*ip12)+vp11+ip12)-1)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf_hz
let phase_margin_deg = 180 + phase_ugf
let dc_gain_db = loop_db[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
