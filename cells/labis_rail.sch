v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================================
labis_rail.sch        rail switches, drivers, slow ramps, feet and MIM plate
==================================================================} -700 -700 0 0 0.35 0.35 {}
C {iopin.sym} -800 -500 0 1 {name=p1 lab=VDD}
C {iopin.sym} -800 -460 0 1 {name=p2 lab=VSS}
C {iopin.sym} -800 -420 0 1 {name=p3 lab=VVDD}
C {iopin.sym} -800 -380 0 1 {name=p4 lab=VVSS}
C {iopin.sym} -800 -340 0 1 {name=p5 lab=NBIAS}
C {iopin.sym} -800 -300 0 1 {name=p6 lab=HGATE}
C {iopin.sym} -800 -260 0 1 {name=p7 lab=HDR_EN}
C {iopin.sym} -800 -220 0 1 {name=p8 lab=FTR_EN}
C {iopin.sym} -800 -180 0 1 {name=p9 lab=EQ_EN}
C {iopin.sym} -800 -140 0 1 {name=p10 lab=SLOWH_EN}
C {iopin.sym} -800 -100 0 1 {name=p11 lab=SLOWF_EN}
C {iopin.sym} -800 -60 0 1 {name=p12 lab=HOLD_EN}
C {iopin.sym} -800 -20 0 1 {name=p13 lab=VS}
C {iopin.sym} -800 20 0 1 {name=p14 lab=PLATE}
T {main header, footer, equalizer and decoupling} -500 -580 0 0 0.25 0.25 {}
C {cells/labis_rail_switches.sym} -200 -500 0 0 {name=xswitches}
C {lab_pin.sym} -300 -500 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -300 -480 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -300 -460 0 0 {name=l3 lab=VVDD}
C {lab_pin.sym} -300 -440 0 0 {name=l4 lab=VVSS}
C {lab_pin.sym} -300 -420 0 0 {name=l5 lab=mph_g}
C {lab_pin.sym} -300 -400 0 0 {name=l6 lab=mnf_g}
C {lab_pin.sym} -300 -380 0 0 {name=l7 lab=eq}
C {lab_pin.sym} -300 -360 0 0 {name=l8 lab=eq_b}
T {main switch drivers with the VVSS edge current, break-before-make interlock, hold entry} 100 -580 0 0 0.25 0.25 {}
C {cells/labis_rail_drivers.sym} 400 -500 0 0 {name=xdrivers}
C {lab_pin.sym} 300 -500 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 300 -480 0 0 {name=l102 lab=VSS}
C {lab_pin.sym} 300 -460 0 0 {name=l103 lab=NBIAS}
C {lab_pin.sym} 300 -440 0 0 {name=l104 lab=HDR_EN}
C {lab_pin.sym} 300 -420 0 0 {name=l105 lab=FTR_EN}
C {lab_pin.sym} 300 -400 0 0 {name=l106 lab=EQ_EN}
C {lab_pin.sym} 300 -380 0 0 {name=l107 lab=HOLD_EN}
C {lab_pin.sym} 300 -360 0 0 {name=l108 lab=eq_ready_b}
C {lab_pin.sym} 300 -340 0 0 {name=l109 lab=pre_done_h}
C {lab_pin.sym} 300 -320 0 0 {name=l110 lab=rel_h_b}
C {lab_pin.sym} 300 -300 0 0 {name=l111 lab=slowf}
C {lab_pin.sym} 300 -280 0 0 {name=l112 lab=mph_g}
C {lab_pin.sym} 300 -260 0 0 {name=l113 lab=mnf_g}
C {lab_pin.sym} 300 -240 0 0 {name=l114 lab=eq}
C {lab_pin.sym} 300 -220 0 0 {name=l115 lab=eq_b}
T {slow header: MPS, clamp, CM and RZ, starve and pre-slew currents, VVDD bleed, hand-over from hold} -500 -140 0 0 0.25 0.25 {}
C {cells/labis_slow_header.sym} -200 -60 0 0 {name=xslowh}
C {lab_pin.sym} -300 -60 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} -300 -40 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -300 -20 0 0 {name=l15 lab=VVDD}
C {lab_pin.sym} -300 0 0 0 {name=l16 lab=NBIAS}
C {lab_pin.sym} -300 20 0 0 {name=l17 lab=HGATE}
C {lab_pin.sym} -300 40 0 0 {name=l18 lab=SLOWH_EN}
C {lab_pin.sym} -300 60 0 0 {name=l19 lab=HOLD_EN}
C {lab_pin.sym} -300 80 0 0 {name=l20 lab=drv_h}
C {lab_pin.sym} -300 100 0 0 {name=l21 lab=drv_h_b}
C {lab_pin.sym} -300 120 0 0 {name=l22 lab=eq_ready_b}
C {lab_pin.sym} -300 140 0 0 {name=l23 lab=foot_h_en}
C {lab_pin.sym} -300 160 0 0 {name=l24 lab=out_h}
C {lab_pin.sym} -300 180 0 0 {name=l25 lab=pre_done_h}
C {lab_pin.sym} -300 200 0 0 {name=l26 lab=rel_h_b}
T {slow footer: MNS, clamp, CM and RF, starve and pre-slew currents, VVSS bleed} -500 340 0 0 0.25 0.25 {}
C {cells/labis_slow_footer.sym} -200 420 0 0 {name=xslowf}
C {lab_pin.sym} -300 420 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} -300 440 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} -300 460 0 0 {name=l29 lab=VVSS}
C {lab_pin.sym} -300 480 0 0 {name=l30 lab=SLOWF_EN}
C {lab_pin.sym} -300 500 0 0 {name=l31 lab=eq_ready_b}
C {lab_pin.sym} -300 520 0 0 {name=l32 lab=fgate}
C {lab_pin.sym} -300 540 0 0 {name=l33 lab=foot_f_en_b}
C {lab_pin.sym} -300 560 0 0 {name=l34 lab=out_f}
C {lab_pin.sym} -300 580 0 0 {name=l35 lab=pbias}
C {lab_pin.sym} -300 600 0 0 {name=l36 lab=slowf}
C {lab_pin.sym} -300 620 0 0 {name=l37 lab=slowf_b}
T {feet: picoamp foot current from NBIAS, hot-foot junctions, foot comparators, V_F, slow-ramp PMOS bias} -500 760 0 0 0.25 0.25 {}
C {cells/labis_rail_feet.sym} -200 840 0 0 {name=xfeet}
C {lab_pin.sym} -300 840 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} -300 860 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -300 880 0 0 {name=l40 lab=VVDD}
C {lab_pin.sym} -300 900 0 0 {name=l41 lab=VVSS}
C {lab_pin.sym} -300 920 0 0 {name=l42 lab=NBIAS}
C {lab_pin.sym} -300 940 0 0 {name=l43 lab=HGATE}
C {lab_pin.sym} -300 960 0 0 {name=l44 lab=SLOWH_EN}
C {lab_pin.sym} -300 980 0 0 {name=l45 lab=SLOWF_EN}
C {lab_pin.sym} -300 1000 0 0 {name=l46 lab=drv_h}
C {lab_pin.sym} -300 1020 0 0 {name=l47 lab=drv_h_b}
C {lab_pin.sym} -300 1040 0 0 {name=l48 lab=fgate}
C {lab_pin.sym} -300 1060 0 0 {name=l49 lab=foot_f_en_b}
C {lab_pin.sym} -300 1080 0 0 {name=l50 lab=foot_h_en}
C {lab_pin.sym} -300 1100 0 0 {name=l51 lab=out_f}
C {lab_pin.sym} -300 1120 0 0 {name=l52 lab=out_h}
C {lab_pin.sym} -300 1140 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} -300 1160 0 0 {name=l54 lab=slowf}
C {lab_pin.sym} -300 1180 0 0 {name=l55 lab=slowf_b}
T {MIM plate VS: true VSS for fast ramps, VVSS for slow ramps} -500 1320 0 0 0.25 0.25 {}
C {cells/labis_plate_switch.sym} -200 1400 0 0 {name=xplate}
C {lab_pin.sym} -300 1400 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} -300 1420 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} -300 1440 0 0 {name=l58 lab=VVSS}
C {lab_pin.sym} -300 1460 0 0 {name=l59 lab=VS}
C {lab_pin.sym} -300 1480 0 0 {name=l60 lab=PLATE}
