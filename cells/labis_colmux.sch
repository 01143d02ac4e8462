v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {labis_colmux.sch -- 4:1 column mux for one bit} -400 -500 0 0 0.4 0.4 {}
T {transmission gates: the PMOS passes the read split near VDD, the NMOS the write low; W 1 keeps the data-line load small} -400 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MNT0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=BL0}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=SEL0}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=DL}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=MPT0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l5 lab=DL}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=SEL_B0}
C {lab_pin.sym} -80 30 0 1 {name=l7 lab=BL0}
C {lab_pin.sym} -80 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNC0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l9 lab=BLB0}
C {lab_pin.sym} 80 0 0 0 {name=l10 lab=SEL0}
C {lab_pin.sym} 120 30 0 1 {name=l11 lab=DLB}
C {lab_pin.sym} 120 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPC0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=DLB}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=SEL_B0}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=BLB0}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNT1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=BL1}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=SEL1}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=DL}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPT1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l21 lab=DL}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=SEL_B1}
C {lab_pin.sym} 720 30 0 1 {name=l23 lab=BL1}
C {lab_pin.sym} 720 0 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNC1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=BLB1}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=SEL1}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=DLB}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPC1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l29 lab=DLB}
C {lab_pin.sym} 1080 0 0 0 {name=l30 lab=SEL_B1}
C {lab_pin.sym} 1120 30 0 1 {name=l31 lab=BLB1}
C {lab_pin.sym} 1120 0 0 1 {name=l32 lab=VDD}
T {} -400 140 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MNT2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l33 lab=BL2}
C {lab_pin.sym} -320 200 0 0 {name=l34 lab=SEL2}
C {lab_pin.sym} -280 230 0 1 {name=l35 lab=DL}
C {lab_pin.sym} -280 200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 200 0 0 {name=MPT2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l37 lab=DL}
C {lab_pin.sym} -120 200 0 0 {name=l38 lab=SEL_B2}
C {lab_pin.sym} -80 230 0 1 {name=l39 lab=BL2}
C {lab_pin.sym} -80 200 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MNC2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l41 lab=BLB2}
C {lab_pin.sym} 80 200 0 0 {name=l42 lab=SEL2}
C {lab_pin.sym} 120 230 0 1 {name=l43 lab=DLB}
C {lab_pin.sym} 120 200 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPC2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l45 lab=DLB}
C {lab_pin.sym} 280 200 0 0 {name=l46 lab=SEL_B2}
C {lab_pin.sym} 320 230 0 1 {name=l47 lab=BLB2}
C {lab_pin.sym} 320 200 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MNT3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l49 lab=BL3}
C {lab_pin.sym} 480 200 0 0 {name=l50 lab=SEL3}
C {lab_pin.sym} 520 230 0 1 {name=l51 lab=DL}
C {lab_pin.sym} 520 200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MPT3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l53 lab=DL}
C {lab_pin.sym} 680 200 0 0 {name=l54 lab=SEL_B3}
C {lab_pin.sym} 720 230 0 1 {name=l55 lab=BL3}
C {lab_pin.sym} 720 200 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNC3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l57 lab=BLB3}
C {lab_pin.sym} 880 200 0 0 {name=l58 lab=SEL3}
C {lab_pin.sym} 920 230 0 1 {name=l59 lab=DLB}
C {lab_pin.sym} 920 200 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=MPC3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 1 {name=l61 lab=DLB}
C {lab_pin.sym} 1080 200 0 0 {name=l62 lab=SEL_B3}
C {lab_pin.sym} 1120 230 0 1 {name=l63 lab=BLB3}
C {lab_pin.sym} 1120 200 0 1 {name=l64 lab=VDD}
C {iopin.sym} -500 500 0 1 {name=p_BL0 lab=BL0}
C {iopin.sym} -500 540 0 1 {name=p_BL1 lab=BL1}
C {iopin.sym} -500 580 0 1 {name=p_BL2 lab=BL2}
C {iopin.sym} -500 620 0 1 {name=p_BL3 lab=BL3}
C {iopin.sym} -500 660 0 1 {name=p_BLB0 lab=BLB0}
C {iopin.sym} -500 700 0 1 {name=p_BLB1 lab=BLB1}
C {iopin.sym} -500 740 0 1 {name=p_BLB2 lab=BLB2}
C {iopin.sym} -500 780 0 1 {name=p_BLB3 lab=BLB3}
C {iopin.sym} -500 820 0 1 {name=p_DL lab=DL}
C {iopin.sym} -500 860 0 1 {name=p_DLB lab=DLB}
C {ipin.sym} -500 900 0 0 {name=p_SEL0 lab=SEL0}
C {ipin.sym} -500 940 0 0 {name=p_SEL1 lab=SEL1}
C {ipin.sym} -500 980 0 0 {name=p_SEL2 lab=SEL2}
C {ipin.sym} -500 1020 0 0 {name=p_SEL3 lab=SEL3}
C {ipin.sym} -500 1060 0 0 {name=p_SEL_B0 lab=SEL_B0}
C {ipin.sym} -500 1100 0 0 {name=p_SEL_B1 lab=SEL_B1}
C {ipin.sym} -500 1140 0 0 {name=p_SEL_B2 lab=SEL_B2}
C {ipin.sym} -500 1180 0 0 {name=p_SEL_B3 lab=SEL_B3}
C {iopin.sym} -500 1220 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -500 1260 0 1 {name=p_VSS lab=VSS}
