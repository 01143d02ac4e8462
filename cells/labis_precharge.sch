v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {labis_precharge.sch -- bitline precharge and park} -400 -500 0 0 0.4 0.4 {}
T {precharge and equalize: W 1 restores 30 fF bitlines within the 10 ns low phase} -400 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MPBL L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=PCH_B}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=MPBLB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=PCH_B}
C {lab_pin.sym} -80 30 0 1 {name=l7 lab=BLB}
C {lab_pin.sym} -80 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MPEQ L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 80 0 0 0 {name=l10 lab=PCH_B}
C {lab_pin.sym} 120 30 0 1 {name=l11 lab=BL}
C {lab_pin.sym} 120 0 0 1 {name=l12 lab=VDD}
T {park to VVSS: transmission gates, since VVSS spans 0 to VDD in the ramps; W 1 settles 30 fF in well under a ns} -400 140 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MNPK L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l13 lab=BL}
C {lab_pin.sym} -320 200 0 0 {name=l14 lab=PARK}
C {lab_pin.sym} -280 230 0 1 {name=l15 lab=VVSS}
C {lab_pin.sym} -280 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 200 0 0 {name=MPPK L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l17 lab=VVSS}
C {lab_pin.sym} -120 200 0 0 {name=l18 lab=PARK_B}
C {lab_pin.sym} -80 230 0 1 {name=l19 lab=BL}
C {lab_pin.sym} -80 200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=MNPKB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 80 200 0 0 {name=l22 lab=PARK}
C {lab_pin.sym} 120 230 0 1 {name=l23 lab=VVSS}
C {lab_pin.sym} 120 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPPKB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l25 lab=VVSS}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=PARK_B}
C {lab_pin.sym} 320 230 0 1 {name=l27 lab=BLB}
C {lab_pin.sym} 320 200 0 1 {name=l28 lab=VDD}
C {iopin.sym} -500 500 0 1 {name=p_BL lab=BL}
C {iopin.sym} -500 540 0 1 {name=p_BLB lab=BLB}
C {ipin.sym} -500 580 0 0 {name=p_PCH_B lab=PCH_B}
C {ipin.sym} -500 620 0 0 {name=p_PARK lab=PARK}
C {ipin.sym} -500 660 0 0 {name=p_PARK_B lab=PARK_B}
C {iopin.sym} -500 700 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -500 740 0 1 {name=p_VSS lab=VSS}
C {iopin.sym} -500 780 0 1 {name=p_VVSS lab=VVSS}
