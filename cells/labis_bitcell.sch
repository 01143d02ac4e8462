v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {labis_bitcell.sch -- 6T PUF cell in deep n-well} -420 -420 0 0 0.4 0.4 {}
T {near-minimum logic-rule devices keep mismatch large} -420 -370 0 0 0.25 0.25 {}
T {pull-up: L 0.23 makes it weaker than access; W*L 0.097 um2 matches the pull-down} -420 -300 0 0 0.2 0.2 {}
T {pull-down: W 0.64 gives a ratio of 1.5 to access for read stability} -420 -60 0 0 0.2 0.2 {}
T {access: minimum W and L} 160 -60 0 0 0.2 0.2 {}
T {bodies on VPB and VNB, the cell's rungs of the array's well ladders; VS on true VSS} -420 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=MPL L=0.23 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -230 0 1 {name=l1 lab=VVDD}
C {lab_pin.sym} -320 -200 0 0 {name=l2 lab=QB}
C {lab_pin.sym} -280 -170 0 1 {name=l3 lab=Q}
C {lab_pin.sym} -280 -200 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} -100 -200 0 0 {name=MPR L=0.23 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -230 0 1 {name=l5 lab=VVDD}
C {lab_pin.sym} -120 -200 0 0 {name=l6 lab=Q}
C {lab_pin.sym} -80 -170 0 1 {name=l7 lab=QB}
C {lab_pin.sym} -80 -200 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MNL L=0.15 W=0.64 nf=1 mult=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l9 lab=Q}
C {lab_pin.sym} -320 0 0 0 {name=l10 lab=QB}
C {lab_pin.sym} -280 30 0 1 {name=l11 lab=VVSS}
C {lab_pin.sym} -280 0 0 1 {name=l12 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MNR L=0.15 W=0.64 nf=1 mult=1 ad=0.186 as=0.186 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l13 lab=QB}
C {lab_pin.sym} -120 0 0 0 {name=l14 lab=Q}
C {lab_pin.sym} -80 30 0 1 {name=l15 lab=VVSS}
C {lab_pin.sym} -80 0 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MAL L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l17 lab=BL}
C {lab_pin.sym} 180 -200 0 0 {name=l18 lab=WL}
C {lab_pin.sym} 220 -170 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 220 -200 0 1 {name=l20 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MAR L=0.15 W=0.42 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l21 lab=BLB}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=WL}
C {lab_pin.sym} 220 30 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 220 0 0 1 {name=l24 lab=VNB}
C {ipin.sym} -400 100 0 0 {name=p1 lab=WL}
C {iopin.sym} -400 140 0 1 {name=p2 lab=BL}
C {iopin.sym} -400 180 0 1 {name=p3 lab=BLB}
C {iopin.sym} -400 220 0 1 {name=p4 lab=VVDD}
C {iopin.sym} -400 260 0 1 {name=p5 lab=VVSS}
C {iopin.sym} -400 300 0 1 {name=p6 lab=VPB}
C {iopin.sym} -400 340 0 1 {name=p7 lab=VNB}
T {static node caps: MIM at minimum size (1 x 1 um, about 2.6 fF) to true VSS; a fast ramp drags} 380 -300 0 0 0.2 0.2 {}
T {a node only through capacitance to the moving rail, so without a static share both fast ramps} 380 -280 0 0 0.2 0.2 {}
T {leave the nodes at one level and the cell decides alike (fast_ramp_node_coupling note)} 380 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -160 0 0 {name=CSQ model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 -190 0 1 {name=l25 lab=Q}
C {lab_pin.sym} 420 -130 0 1 {name=l26 lab=VS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -160 0 0 {name=CSQB model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 560 -190 0 1 {name=l27 lab=QB}
C {lab_pin.sym} 560 -130 0 1 {name=l28 lab=VS}
C {iopin.sym} -400 380 0 1 {name=p8 lab=VS}
