hold regulator operating point
* ==============================================================================
* hold.sp        hold rail error against VREF
* ==============================================================================

.include $ROOT/spice/labis_array.spice
.include $ROOT/spice/labis_array_load.spice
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

xcore VDD 0 VVDD VVSS IREF VREF HDR_EN FTR_EN EQ_EN SLOWH_EN SLOWF_EN HOLD_EN VS 0 labis_core

* ------------------------------------------------------------------------------
* Array load
* ------------------------------------------------------------------------------
* The array is only a DC load in hold, so its equivalent stands in: a run costs
* about 30 CPU-s with the whole array and 1.5 CPU-s with the equivalent.
xload VVDD VVSS 0 labis_array_load

* ------------------------------------------------------------------------------
* Nodesets from a settled hold
* ------------------------------------------------------------------------------
* Every node of the rail's logic sits at a rail, so its nodeset is {vdd} or 0 at
* every corner. The analog nodes of the rail and the OTA are set from the mean of
* 30 mismatch samples at each corner, fitted in vdd (the corners put -40 C at the
* low supply and 105 C at the high one), so a nodeset has no process of its own.
* A node that mismatch moves by more than 50 mV has no nodeset (NBIAS and the
* bleed gate neither, as ss and sf put them 48 mV apart at one supply): from such
* a start Newton swung and 1 to 19 runs of 90 a corner stepped gmin. The fits are
* expressions, which stop the run on a node that a flattened core lacks. From
* these nodesets Newton needs more than 100 iterations at some points, the
* default limit. The bench's op_fallbacks figure counts the log's notes of gmin or
* source stepping and of the transient operating point, so a run that needed any
* of them fails.
* At -40 C the default gmin (1e-12 S) across each junction outweighs the load's
* own device currents, so its written state was lost and Newton from a written
* start stepped gmin in some samples at sf; gmin is 1e-15 S, as in the ramp and
* powerup benches.
.option itl1=500 gmin=1e-15
.nodeset v(VVDD)={vref}
.nodeset v(VVSS)=0
.nodeset v(VS)=0
.nodeset v(xload.q)={vref}
.nodeset v(xload.qb)=0
.nodeset v(xcore.hgate)={0.793+1.874*(vdd-1.8)+0.26*(vdd-1.8)**2}

* rail logic at its rails
.nodeset v(xcore.xrail.drv_h_b)={vdd}
.nodeset v(xcore.xrail.foot_f_en_b)={vdd}
.nodeset v(xcore.xrail.out_h)={vdd}
.nodeset v(xcore.xrail.pbias)={vdd}
.nodeset v(xcore.xrail.pre_done_h)={vdd}
.nodeset v(xcore.xrail.slowf_b)={vdd}
.nodeset v(xcore.xrail.xfeet.cmp_f_b)={vdd}
.nodeset v(xcore.xrail.xfeet.floor_n1_1)={vdd}
.nodeset v(xcore.xrail.xfeet.floor_n1_2)={vdd}
.nodeset v(xcore.xrail.xfeet.floor_n1_3)={vdd}
.nodeset v(xcore.xrail.xfeet.out_h1)={vdd}
.nodeset v(xcore.xrail.xfeet.vf_f)={vdd}
.nodeset v(xcore.xrail.xplate.plate_b)={vdd}
.nodeset v(xcore.xrail.xslowf.bleed_f_g)={vdd}
.nodeset v(xcore.xrail.xslowf.is_f1)={vdd}
.nodeset v(xcore.xrail.xslowf.is_f10)={vdd}
.nodeset v(xcore.xrail.xslowf.is_f11)={vdd}
.nodeset v(xcore.xrail.xslowf.is_f12)={vdd}
.nodeset v(xcore.xrail.xslowf.is_f2)={vdd}
.nodeset v(xcore.xrail.xslowf.is_f3)={vdd}
.nodeset v(xcore.xrail.xslowf.is_f4)={vdd}
.nodeset v(xcore.xrail.xslowf.is_f5)={vdd}
.nodeset v(xcore.xrail.xslowf.is_f6)={vdd}
.nodeset v(xcore.xrail.xslowf.is_f7)={vdd}
.nodeset v(xcore.xrail.xslowf.is_f8)={vdd}
.nodeset v(xcore.xrail.xslowf.is_f9)={vdd}
.nodeset v(xcore.xrail.xslowf.is_f_en_b)={vdd}
.nodeset v(xcore.xrail.xslowf.out_f_b)={vdd}
.nodeset v(xcore.xrail.xslowf.pre_f1)={vdd}
.nodeset v(xcore.xrail.xslowf.pre_f_en_b)={vdd}
.nodeset v(xcore.xrail.xslowf.pre_wait_f)={vdd}
.nodeset v(xcore.xrail.xslowf.sense_f)={vdd}
.nodeset v(xcore.xrail.xslowf.sense_f1)={vdd}
.nodeset v(xcore.xrail.xslowf.sense_f2)={vdd}
.nodeset v(xcore.xrail.xslowf.sense_f3)={vdd}
.nodeset v(xcore.xrail.xslowf.sense_f4)={vdd}
.nodeset v(xcore.xrail.xslowf.sense_f5)={vdd}
.nodeset v(xcore.xrail.xslowf.sense_f6)={vdd}
.nodeset v(xcore.xrail.xslowf.slowf_en_b)={vdd}
.nodeset v(xcore.xrail.xslowh.foot_skip_h)={vdd}
.nodeset v(xcore.xrail.xslowh.from_hold)={vdd}
.nodeset v(xcore.xrail.xslowh.hold_dly)={vdd}
.nodeset v(xcore.xrail.xslowh.rel_h)={vdd}
.nodeset v(xcore.xrail.xslowh.rel_req)={vdd}
.nodeset v(xcore.xrail.xslowh.sense_h)={vdd}
.nodeset v(xcore.xrail.xslowh.sense_h_s)={vdd}
.nodeset v(xcore.xrail.xslowh.slowh_rel_b)={vdd}
.nodeset v(xcore.xrail.eq_b)={vdd}
.nodeset v(xcore.xrail.xdrivers.eq_dead)={vdd}
.nodeset v(xcore.xrail.xdrivers.eq_dly)={vdd}
.nodeset v(xcore.xrail.xdrivers.eq_off)={vdd}
.nodeset v(xcore.xrail.xdrivers.fside_live)={vdd}
.nodeset v(xcore.xrail.xdrivers.ftr_allow)={vdd}
.nodeset v(xcore.xrail.xdrivers.ftr_go)={vdd}
.nodeset v(xcore.xrail.xdrivers.fi)={vdd}
.nodeset v(xcore.xrail.xdrivers.ftr_ready_b)={vdd}
.nodeset v(xcore.xrail.xdrivers.hdr_allow)={vdd}
.nodeset v(xcore.xrail.xdrivers.hdr_b)={vdd}
.nodeset v(xcore.xrail.xdrivers.hdr_ready_b)={vdd}
.nodeset v(xcore.xrail.xdrivers.hold_keep_b)={vdd}
.nodeset v(xcore.xrail.xdrivers.hside_live)={vdd}
.nodeset v(xcore.xrail.xdrivers.mnf_drive)={vdd}
.nodeset v(xcore.xrail.mnf_g)={vdd}
.nodeset v(xcore.xrail.mph_g)={vdd}
.nodeset v(xcore.xrail.drv_h)=0
.nodeset v(xcore.xrail.eq_ready_b)=0
.nodeset v(xcore.xrail.fgate)=0
.nodeset v(xcore.xrail.foot_h_en)=0
.nodeset v(xcore.xrail.out_f)=0
.nodeset v(xcore.xrail.rel_h_b)=0
.nodeset v(xcore.xrail.slowf)=0
.nodeset v(xcore.xrail.xfeet.cmp_f_r1)=0
.nodeset v(xcore.xrail.xfeet.cmp_h_b)=0
.nodeset v(xcore.xrail.xfeet.out_f1)=0
.nodeset v(xcore.xrail.xfeet.pbias_n)=0
.nodeset v(xcore.xrail.xfeet.slow_any)=0
.nodeset v(xcore.xrail.xfeet.vf_f1)=0
.nodeset v(xcore.xrail.xfeet.vf_h)=0
.nodeset v(xcore.xrail.xplate.plate_buf)=0
.nodeset v(xcore.xrail.xslowf.cm_f)=0
.nodeset v(xcore.xrail.xslowf.foot_done_f)=0
.nodeset v(xcore.xrail.xslowf.pre_done_f)=0
.nodeset v(xcore.xrail.xslowf.sensed_f)=0
.nodeset v(xcore.xrail.xslowh.foot_done_h)=0
.nodeset v(xcore.xrail.xslowh.from_hold_keep_b)=0
.nodeset v(xcore.xrail.xslowh.hold_b)=0
.nodeset v(xcore.xrail.xslowh.hold_ext_b)=0
.nodeset v(xcore.xrail.xslowh.is_h1)=0
.nodeset v(xcore.xrail.xslowh.is_h2)=0
.nodeset v(xcore.xrail.xslowh.is_h3)=0
.nodeset v(xcore.xrail.xslowh.is_h4)=0
.nodeset v(xcore.xrail.xslowh.is_h5)=0
.nodeset v(xcore.xrail.xslowh.is_h6)=0
.nodeset v(xcore.xrail.xslowh.is_h_en)=0
.nodeset v(xcore.xrail.xslowh.pre_h1)=0
.nodeset v(xcore.xrail.xslowh.pre_h_en)=0
.nodeset v(xcore.xrail.xslowh.pre_k1)=0
.nodeset v(xcore.xrail.xslowh.pre_k_en)=0
.nodeset v(xcore.xrail.xslowh.pre_wait_h)=0
.nodeset v(xcore.xrail.xslowh.rel_req_b)=0
.nodeset v(xcore.xrail.eq)=0
.nodeset v(xcore.xrail.xdrivers.eq_allow)=0
.nodeset v(xcore.xrail.xdrivers.eq_go)=0
.nodeset v(xcore.xrail.xdrivers.fside_dead)=0
.nodeset v(xcore.xrail.xdrivers.ftr_b)=0
.nodeset v(xcore.xrail.xdrivers.ftr_dly)=0
.nodeset v(xcore.xrail.xdrivers.ftr_off)=0
.nodeset v(xcore.xrail.xdrivers.hdr)=0
.nodeset v(xcore.xrail.xdrivers.hdr_dly)=0
.nodeset v(xcore.xrail.xdrivers.hdr_go)=0
.nodeset v(xcore.xrail.xdrivers.hdr_off)=0
.nodeset v(xcore.xrail.xdrivers.hdr_req)=0

* rail analog nodes
.nodeset v(xcore.xrail.xdrivers.fpb)={0.702+1.773*(vdd-1.8)+0.30*(vdd-1.8)**2}
.nodeset v(xcore.xrail.xfeet.cmp_h_a)={0.139-0.561*(vdd-1.8)+0.62*(vdd-1.8)**2}
.nodeset v(xcore.xrail.xfeet.fc_n2)={0.433-0.410*(vdd-1.8)-0.25*(vdd-1.8)**2}
.nodeset v(xcore.xrail.xfeet.fc_n4)={0.237-0.644*(vdd-1.8)-0.41*(vdd-1.8)**2}
.nodeset v(xcore.xrail.xfeet.fc_n6)={0.106-0.575*(vdd-1.8)+0.33*(vdd-1.8)**2}
.nodeset v(xcore.xrail.xfeet.fc_p1)={0.908+1.896*(vdd-1.8)+0.41*(vdd-1.8)**2}
.nodeset v(xcore.xrail.xfeet.floor_n1)={0.036-0.420*(vdd-1.8)+1.29*(vdd-1.8)**2}
.nodeset v(xcore.xrail.xfeet.tail_h)={0.725-0.600*(vdd-1.8)+0.51*(vdd-1.8)**2}
.nodeset v(xcore.xrail.xslowf.sense_f_s)={0.031+0.068*(vdd-1.8)-0.57*(vdd-1.8)**2}
.nodeset v(xcore.xrail.xslowh.cm_h)={0.793+1.874*(vdd-1.8)+0.26*(vdd-1.8)**2}
.nodeset v(xcore.xrail.xslowh.sense_h2)={0.056+0.046*(vdd-1.8)}
.nodeset v(xcore.xrail.xslowh.sense_h3)={0.022+0.018*(vdd-1.8)}

* hold OTA and its bias
.nodeset v(xcore.xhold.pbias)={0.724+1.746*(vdd-1.8)+0.29*(vdd-1.8)**2}
.nodeset v(xcore.xhold.x)={0.645+1.683*(vdd-1.8)+0.21*(vdd-1.8)**2}
.nodeset v(xcore.xhold.pcs1)={1.665+0.938*(vdd-1.8)}
.nodeset v(xcore.xhold.f1)={0.259+0.240*(vdd-1.8)+0.06*(vdd-1.8)**2}
.nodeset v(xcore.xhold.f2)={0.260+0.239*(vdd-1.8)+0.07*(vdd-1.8)**2}
.nodeset v(xcore.xhold.f1s1)={0.049+0.060*(vdd-1.8)}
.nodeset v(xcore.xhold.f2s1)={0.049+0.060*(vdd-1.8)}
.nodeset v(xcore.xhold.nfs1)={0.049+0.060*(vdd-1.8)}
.nodeset v(xcore.xhold.ncs1)={0.113+0.107*(vdd-1.8)}
.nodeset v(xcore.xhold.ncs2)={0.048+0.046*(vdd-1.8)}
.nodeset v(xcore.xhold.ncas)={0.843+0.012*(vdd-1.8)+0.06*(vdd-1.8)**2}
.nodeset v(xcore.xhold.nfold)={0.712-0.057*(vdd-1.8)}
.nodeset v(xcore.xhold.outi)={0.793+1.874*(vdd-1.8)+0.26*(vdd-1.8)**2}

.control
save v(VVDD) v(VVSS) v(VREF) v(xcore.HGATE) v(xload.q) v(xload.qb)
op
let error_mv = 1000*(v(VVDD)-v(VREF))
let hgate_v = v(xcore.HGATE)
let load_split_pct = 100*abs(v(xload.q)-v(xload.qb))/(v(VVDD)-v(VVSS))
echo "error_mv = $&error_mv"
echo "hgate_v = $&hgate_v"
echo "load_split_pct = $&load_split_pct"
.endc
.end
