v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {===========================================================================
labis_rail_drivers.sch        main switch drivers, interlock and edge current
===========================================================================} -1800 -1800 0 0 0.35 0.35 {}
C {iopin.sym} -1900 -1400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1900 -1360 0 1 {name=p2 lab=VSS}
C {iopin.sym} -1900 -1320 0 1 {name=p3 lab=NBIAS}
C {iopin.sym} -1900 -1280 0 1 {name=p4 lab=HDR_EN}
C {iopin.sym} -1900 -1240 0 1 {name=p5 lab=FTR_EN}
C {iopin.sym} -1900 -1200 0 1 {name=p6 lab=EQ_EN}
C {iopin.sym} -1900 -1160 0 1 {name=p7 lab=HOLD_EN}
C {iopin.sym} -1900 -1120 0 1 {name=p8 lab=eq_ready_b}
C {iopin.sym} -1900 -1080 0 1 {name=p9 lab=pre_done_h}
C {iopin.sym} -1900 -1040 0 1 {name=p10 lab=rel_h_b}
C {iopin.sym} -1900 -1000 0 1 {name=p11 lab=slowf}
C {iopin.sym} -1900 -960 0 1 {name=p12 lab=mph_g}
C {iopin.sym} -1900 -920 0 1 {name=p13 lab=mnf_g}
C {iopin.sym} -1900 -880 0 1 {name=p14 lab=eq}
C {iopin.sym} -1900 -840 0 1 {name=p15 lab=eq_b}
T {shaped driver: 1.2/0.6 pull-down sets the 1.5 ns VVDD edge, strong pull-up opens MPH fast} -1440 -1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -1120 0 0 {name=MDHP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 -1090 0 1 {name=l5 lab=mph_g}
C {lab_pin.sym} -1420 -1120 0 0 {name=l6 lab=hdr}
C {lab_pin.sym} -1380 -1150 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} -1380 -1120 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1140 -1120 0 0 {name=MDHN L=0.6 W=1.2 nf=1 mult=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -1150 0 1 {name=l9 lab=mph_g}
C {lab_pin.sym} -1160 -1120 0 0 {name=l10 lab=hdr}
C {lab_pin.sym} -1120 -1090 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -1120 -1120 0 1 {name=l12 lab=VSS}
C {cells/labis_logic_inv_2.sym} -880 -1120 0 0 {name=x1}
C {lab_pin.sym} -920 -1120 0 0 {name=l13 lab=hdr_go}
C {lab_pin.sym} -840 -1120 0 1 {name=l14 lab=hdr_b}
C {lab_pin.sym} -890 -1050 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} -870 -1050 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} -890 -1190 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} -870 -1190 0 0 {name=l18 lab=VDD}
C {cells/labis_logic_inv_4.sym} -620 -1120 0 0 {name=x2}
C {lab_pin.sym} -660 -1120 0 0 {name=l19 lab=hdr_b}
C {lab_pin.sym} -580 -1120 0 1 {name=l20 lab=hdr}
C {lab_pin.sym} -630 -1050 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -610 -1050 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -630 -1190 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -610 -1190 0 0 {name=l24 lab=VDD}
T {shaped driver: MDFP 8/0.15 is a plain switch, small against RSHAPE; strong pull-down opens MNF fast} -1440 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -720 0 0 {name=MDFP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 -690 0 1 {name=l29 lab=mnf_drive}
C {lab_pin.sym} -1420 -720 0 0 {name=l30 lab=ftr_b}
C {lab_pin.sym} -1380 -750 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -1380 -720 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1140 -720 0 0 {name=MDFN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -750 0 1 {name=l33 lab=mnf_g}
C {lab_pin.sym} -1160 -720 0 0 {name=l34 lab=ftr_b}
C {lab_pin.sym} -1120 -690 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -1120 -720 0 1 {name=l36 lab=VSS}
C {cells/labis_logic_inv_2.sym} -880 -720 0 0 {name=x3}
C {lab_pin.sym} -920 -720 0 0 {name=l37 lab=ftr_go}
C {lab_pin.sym} -840 -720 0 1 {name=l38 lab=ftr_b}
C {lab_pin.sym} -890 -650 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -870 -650 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} -890 -790 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -870 -790 0 0 {name=l42 lab=VDD}
T {RSHAPE: 140 um of 48 Ohm/sq poly, about 20 kOhm, carries the part of the VVSS edge current that follows VDD less the MNF gate plateau, and closes MNF without IREF} -620 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} -360 -720 0 0 {name=RSHAPE W=0.33 L=140 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} -360 -750 0 1 {name=l3131 lab=mnf_drive}
C {lab_pin.sym} -360 -690 0 1 {name=l3132 lab=mnf_g}
T {edge current: MFBN copies NBIAS (1 uA) into MFBP 1/1; MFI is 28 fingers of 1/1, the same finger width, so 28 uA that does not follow VDD} -1440 -1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -920 0 0 {name=MFBN L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 -950 0 1 {name=l_MFBN_d lab=fpb}
C {lab_pin.sym} -1420 -920 0 0 {name=l_MFBN_g lab=NBIAS}
C {lab_pin.sym} -1380 -890 0 1 {name=l_MFBN_s lab=VSS}
C {lab_pin.sym} -1380 -920 0 1 {name=l_MFBN_b lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1140 -920 0 0 {name=MFBP L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -890 0 1 {name=l_MFBP_d lab=fpb}
C {lab_pin.sym} -1160 -920 0 0 {name=l_MFBP_g lab=fpb}
C {lab_pin.sym} -1120 -950 0 1 {name=l_MFBP_s lab=VDD}
C {lab_pin.sym} -1120 -920 0 1 {name=l_MFBP_b lab=VDD}
T {CFB 1 pF holds fpb when the drain of MFI drops at turn-on; 8 fF let the kick double the edge current} -1440 -1030 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 -920 0 0 {name=CFB model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} -880 -950 0 1 {name=l_CFB_t lab=fpb}
C {lab_pin.sym} -880 -890 0 1 {name=l_CFB_b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -620 -920 0 0 {name=MFI L=1 W=28 nf=28 mult=1 ad=4.06 as=4.35 pd=36.12 ps=38.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -600 -890 0 1 {name=l_MFI_d lab=fi}
C {lab_pin.sym} -640 -920 0 0 {name=l_MFI_g lab=fpb}
C {lab_pin.sym} -600 -950 0 1 {name=l_MFI_s lab=VDD}
C {lab_pin.sym} -600 -920 0 1 {name=l_MFI_b lab=VDD}
T {MFS 2/0.15 switches the drain side, so the gate line sees only the overlap of MFI; its 0.2 to 0.33 V drop at 28 uA leaves MFI saturated} -1440 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 -920 0 0 {name=MFS L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -340 -890 0 1 {name=l_MFS_d lab=mnf_g}
C {lab_pin.sym} -380 -920 0 0 {name=l_MFS_g lab=ftr_b}
C {lab_pin.sym} -340 -950 0 1 {name=l_MFS_s lab=fi}
C {lab_pin.sym} -340 -920 0 1 {name=l_MFS_b lab=VDD}
T {equalizer driver: NMOS gate eq last off, PMOS gate eq_b} -1440 -600 0 0 0.2 0.2 {}
C {cells/labis_logic_inv_2.sym} -880 -520 0 0 {name=x4}
C {lab_pin.sym} -920 -520 0 0 {name=l51 lab=eq_go}
C {lab_pin.sym} -840 -520 0 1 {name=l52 lab=eq_b}
C {lab_pin.sym} -890 -450 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} -870 -450 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} -890 -590 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} -870 -590 0 0 {name=l56 lab=VDD}
C {cells/labis_logic_inv_2.sym} -620 -520 0 0 {name=x5}
C {lab_pin.sym} -660 -520 0 0 {name=l57 lab=eq_b}
C {lab_pin.sym} -580 -520 0 1 {name=l58 lab=eq}
C {lab_pin.sym} -630 -450 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} -610 -450 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} -630 -590 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} -610 -590 0 0 {name=l62 lab=VDD}
T {header sense: skewed nand, weak L 1 pull-down reads mph_g off only above about 1.2 V; the slow header counts as live while released} -1440 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -320 0 0 {name=MSHP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 -290 0 1 {name=l63 lab=hside_live}
C {lab_pin.sym} -1420 -320 0 0 {name=l64 lab=mph_g}
C {lab_pin.sym} -1380 -350 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -1380 -320 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1140 -320 0 0 {name=MSHP2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -290 0 1 {name=l67 lab=hside_live}
C {lab_pin.sym} -1160 -320 0 0 {name=l68 lab=rel_h_b}
C {lab_pin.sym} -1120 -350 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} -1120 -320 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -880 -320 0 0 {name=MSHN1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -860 -350 0 1 {name=l71 lab=hside_live}
C {lab_pin.sym} -900 -320 0 0 {name=l72 lab=mph_g}
C {lab_pin.sym} -860 -290 0 1 {name=l73 lab=hsn1}
C {lab_pin.sym} -860 -320 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -620 -320 0 0 {name=MSHN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -600 -350 0 1 {name=l75 lab=hsn1}
C {lab_pin.sym} -640 -320 0 0 {name=l76 lab=rel_h_b}
C {lab_pin.sym} -600 -290 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} -600 -320 0 1 {name=l78 lab=VSS}
C {cells/labis_logic_nor2_1.sym} -360 -320 0 0 {name=x6}
C {lab_pin.sym} -420 -340 0 0 {name=l79 lab=hdr_req}
C {lab_pin.sym} -420 -300 0 0 {name=l80 lab=hside_live}
C {lab_pin.sym} -300 -320 0 1 {name=l81 lab=hdr_off}
C {lab_pin.sym} -370 -250 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} -350 -250 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} -370 -390 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} -350 -390 0 0 {name=l85 lab=VDD}
T {footer sense: skewed nor, weak L 1 pull-up reads mnf_g off only below about 0.6 V; the slow footer counts as live while released} -1440 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -120 0 0 {name=MSFP1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 -90 0 1 {name=l86 lab=fsn1}
C {lab_pin.sym} -1420 -120 0 0 {name=l87 lab=mnf_g}
C {lab_pin.sym} -1380 -150 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} -1380 -120 0 1 {name=l89 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1140 -120 0 0 {name=MSFP2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -90 0 1 {name=l90 lab=fside_dead}
C {lab_pin.sym} -1160 -120 0 0 {name=l91 lab=slowf}
C {lab_pin.sym} -1120 -150 0 1 {name=l92 lab=fsn1}
C {lab_pin.sym} -1120 -120 0 1 {name=l93 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -880 -120 0 0 {name=MSFN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -860 -150 0 1 {name=l94 lab=fside_dead}
C {lab_pin.sym} -900 -120 0 0 {name=l95 lab=mnf_g}
C {lab_pin.sym} -860 -90 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} -860 -120 0 1 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -620 -120 0 0 {name=MSFN2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -600 -150 0 1 {name=l98 lab=fside_dead}
C {lab_pin.sym} -640 -120 0 0 {name=l99 lab=slowf}
C {lab_pin.sym} -600 -90 0 1 {name=l100 lab=VSS}
C {lab_pin.sym} -600 -120 0 1 {name=l101 lab=VSS}
C {cells/labis_logic_and2b_1.sym} -360 -120 0 0 {name=x7}
C {lab_pin.sym} -420 -140 0 0 {name=l102 lab=FTR_EN}
C {lab_pin.sym} -420 -100 0 0 {name=l103 lab=fside_dead}
C {lab_pin.sym} -300 -120 0 1 {name=l104 lab=ftr_off}
C {lab_pin.sym} -370 -50 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} -350 -50 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} -370 -190 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} -350 -190 0 0 {name=l108 lab=VDD}
T {equalizer sense on the NMOS gate, which turns off last; weak L 1 pull-up reads it off only below about 0.6 V} -1440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 80 0 0 {name=MSEP L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 110 0 1 {name=l109 lab=eq_dead}
C {lab_pin.sym} -1420 80 0 0 {name=l110 lab=eq}
C {lab_pin.sym} -1380 50 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} -1380 80 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -1140 80 0 0 {name=MSEN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 50 0 1 {name=l113 lab=eq_dead}
C {lab_pin.sym} -1160 80 0 0 {name=l114 lab=eq}
C {lab_pin.sym} -1120 110 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} -1120 80 0 1 {name=l116 lab=VSS}
C {cells/labis_logic_and2b_1.sym} -880 80 0 0 {name=x8}
C {lab_pin.sym} -940 60 0 0 {name=l117 lab=EQ_EN}
C {lab_pin.sym} -940 100 0 0 {name=l118 lab=eq_dead}
C {lab_pin.sym} -820 80 0 1 {name=l119 lab=eq_off}
C {lab_pin.sym} -890 150 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} -870 150 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} -890 10 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} -870 10 0 0 {name=l123 lab=VDD}
T {break-before-make delay: 30 kOhm and 98 fF, about 2 ns from a switch read off to the next release; set by kit poly and MIM, so it holds at every corner} -1440 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -1400 280 0 0 {name=RDH W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -1400 250 0 1 {name=l124 lab=hdr_off}
C {lab_pin.sym} -1400 310 0 1 {name=l125 lab=hdr_dly}
C {lab_pin.sym} -1420 280 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1140 280 0 0 {name=CDH model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -1140 250 0 1 {name=l127 lab=hdr_dly}
C {lab_pin.sym} -1140 310 0 1 {name=l128 lab=VSS}
C {cells/labis_logic_nand2_1.sym} -880 280 0 0 {name=x9}
C {lab_pin.sym} -940 260 0 0 {name=l129 lab=hdr_off}
C {lab_pin.sym} -940 300 0 0 {name=l130 lab=hdr_dly}
C {lab_pin.sym} -820 280 0 1 {name=l131 lab=hdr_ready_b}
C {lab_pin.sym} -890 350 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} -870 350 0 0 {name=l133 lab=VSS}
C {lab_pin.sym} -890 210 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} -870 210 0 0 {name=l135 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} -620 280 0 0 {name=RDF W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -620 250 0 1 {name=l136 lab=ftr_off}
C {lab_pin.sym} -620 310 0 1 {name=l137 lab=ftr_dly}
C {lab_pin.sym} -640 280 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 280 0 0 {name=CDF model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} -360 250 0 1 {name=l139 lab=ftr_dly}
C {lab_pin.sym} -360 310 0 1 {name=l140 lab=VSS}
C {cells/labis_logic_nand2_1.sym} -100 280 0 0 {name=x10}
C {lab_pin.sym} -160 260 0 0 {name=l141 lab=ftr_off}
C {lab_pin.sym} -160 300 0 0 {name=l142 lab=ftr_dly}
C {lab_pin.sym} -40 280 0 1 {name=l143 lab=ftr_ready_b}
C {lab_pin.sym} -110 350 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} -90 350 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} -110 210 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} -90 210 0 0 {name=l147 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 160 280 0 0 {name=RDE W=0.35 L=32 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 160 250 0 1 {name=l148 lab=eq_off}
C {lab_pin.sym} 160 310 0 1 {name=l149 lab=eq_dly}
C {lab_pin.sym} 140 280 0 0 {name=l150 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 280 0 0 {name=CDE model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l151 lab=eq_dly}
C {lab_pin.sym} 420 310 0 1 {name=l152 lab=VSS}
C {cells/labis_logic_nand2_1.sym} -1400 480 0 0 {name=x11}
C {lab_pin.sym} -1460 460 0 0 {name=l153 lab=eq_off}
C {lab_pin.sym} -1460 500 0 0 {name=l154 lab=eq_dly}
C {lab_pin.sym} -1340 480 0 1 {name=l155 lab=eq_ready_b}
C {lab_pin.sym} -1410 550 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} -1390 550 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} -1410 410 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} -1390 410 0 0 {name=l159 lab=VDD}
T {release: each main switch closes only while another one is off and requested off, and stays closed while requested} -1440 600 0 0 0.2 0.2 {}
C {cells/labis_logic_nand3b_1.sym} -1400 680 0 0 {name=x12}
C {lab_pin.sym} -1460 640 0 0 {name=l808 lab=hside_live}
C {lab_pin.sym} -1460 680 0 0 {name=l160 lab=eq_ready_b}
C {lab_pin.sym} -1460 720 0 0 {name=l161 lab=ftr_ready_b}
C {lab_pin.sym} -1340 680 0 1 {name=l162 lab=hdr_allow}
C {lab_pin.sym} -1410 750 0 0 {name=l163 lab=VSS}
C {lab_pin.sym} -1390 750 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} -1410 610 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} -1390 610 0 0 {name=l166 lab=VDD}
C {cells/labis_logic_and2_1.sym} -1140 680 0 0 {name=x13}
C {lab_pin.sym} -1200 660 0 0 {name=l167 lab=hdr_req}
C {lab_pin.sym} -1200 700 0 0 {name=l168 lab=hdr_allow}
C {lab_pin.sym} -1080 680 0 1 {name=l169 lab=hdr_go}
C {lab_pin.sym} -1150 750 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} -1130 750 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} -1150 610 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} -1130 610 0 0 {name=l173 lab=VDD}
C {cells/labis_logic_nand3b_1.sym} -880 680 0 0 {name=x14}
C {lab_pin.sym} -940 640 0 0 {name=l809 lab=fside_live}
C {lab_pin.sym} -940 680 0 0 {name=l174 lab=eq_ready_b}
C {lab_pin.sym} -940 720 0 0 {name=l175 lab=hdr_ready_b}
C {lab_pin.sym} -820 680 0 1 {name=l176 lab=ftr_allow}
C {lab_pin.sym} -890 750 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} -870 750 0 0 {name=l178 lab=VSS}
C {lab_pin.sym} -890 610 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} -870 610 0 0 {name=l180 lab=VDD}
C {cells/labis_logic_and2_1.sym} -620 680 0 0 {name=x15}
C {lab_pin.sym} -680 660 0 0 {name=l181 lab=FTR_EN}
C {lab_pin.sym} -680 700 0 0 {name=l182 lab=ftr_allow}
C {lab_pin.sym} -560 680 0 1 {name=l183 lab=ftr_go}
C {lab_pin.sym} -630 750 0 0 {name=l184 lab=VSS}
C {lab_pin.sym} -610 750 0 0 {name=l185 lab=VSS}
C {lab_pin.sym} -630 610 0 0 {name=l186 lab=VDD}
C {lab_pin.sym} -610 610 0 0 {name=l187 lab=VDD}
C {cells/labis_logic_nand3b_1.sym} -360 680 0 0 {name=x16}
C {lab_pin.sym} -420 640 0 0 {name=l810 lab=eq}
C {lab_pin.sym} -420 680 0 0 {name=l188 lab=hdr_ready_b}
C {lab_pin.sym} -420 720 0 0 {name=l189 lab=ftr_ready_b}
C {lab_pin.sym} -300 680 0 1 {name=l190 lab=eq_allow}
C {lab_pin.sym} -370 750 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} -350 750 0 0 {name=l192 lab=VSS}
C {lab_pin.sym} -370 610 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} -350 610 0 0 {name=l194 lab=VDD}
C {cells/labis_logic_and2_1.sym} -100 680 0 0 {name=x17}
C {lab_pin.sym} -160 660 0 0 {name=l195 lab=EQ_EN}
C {lab_pin.sym} -160 700 0 0 {name=l196 lab=eq_allow}
C {lab_pin.sym} -40 680 0 1 {name=l197 lab=eq_go}
C {lab_pin.sym} -110 750 0 0 {name=l198 lab=VSS}
C {lab_pin.sym} -90 750 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} -110 610 0 0 {name=l200 lab=VDD}
C {lab_pin.sym} -90 610 0 0 {name=l201 lab=VDD}
T {hold entry: MPH stays closed until HGATE reaches MPS conduction} -1440 800 0 0 0.2 0.2 {}
C {cells/labis_logic_nand2b_1.sym} -1400 880 0 0 {name=x18}
C {lab_pin.sym} -1460 860 0 0 {name=l202 lab=pre_done_h}
C {lab_pin.sym} -1460 900 0 0 {name=l203 lab=HOLD_EN}
C {lab_pin.sym} -1340 880 0 1 {name=l204 lab=hold_keep_b}
C {lab_pin.sym} -1410 950 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} -1390 950 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} -1410 810 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} -1390 810 0 0 {name=l208 lab=VDD}
C {cells/labis_logic_nand2b_1.sym} -1140 880 0 0 {name=x19}
C {lab_pin.sym} -1200 860 0 0 {name=l209 lab=HDR_EN}
C {lab_pin.sym} -1200 900 0 0 {name=l210 lab=hold_keep_b}
C {lab_pin.sym} -1080 880 0 1 {name=l211 lab=hdr_req}
C {lab_pin.sym} -1150 950 0 0 {name=l212 lab=VSS}
C {lab_pin.sym} -1130 950 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} -1150 810 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} -1130 810 0 0 {name=l215 lab=VDD}
C {cells/labis_logic_inv_1.sym} -620 880 0 0 {name=x49}
C {lab_pin.sym} -660 880 0 0 {name=l811 lab=fside_dead}
C {lab_pin.sym} -580 880 0 1 {name=l812 lab=fside_live}
C {lab_pin.sym} -630 950 0 0 {name=l813 lab=VSS}
C {lab_pin.sym} -610 950 0 0 {name=l814 lab=VSS}
C {lab_pin.sym} -630 810 0 0 {name=l815 lab=VDD}
C {lab_pin.sym} -610 810 0 0 {name=l816 lab=VDD}
