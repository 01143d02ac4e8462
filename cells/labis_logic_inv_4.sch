v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {labis_logic_inv_4.sch -- inv gate in kit devices} -400 -500 0 0 0.4 0.4 {}
T {inverter, four times the drive: sized as the library's drive-1 gate, W 0.65 N and 1.0 P} -400 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MP L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=VPWR}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MN L=0.15 W=2.6 nf=1 mult=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} -80 30 0 1 {name=l7 lab=VGND}
C {lab_pin.sym} -80 0 0 1 {name=l8 lab=VNB}
C {ipin.sym} -500 300 0 0 {name=p_A lab=A}
C {ipin.sym} -500 340 0 0 {name=p_VGND lab=VGND}
C {ipin.sym} -500 380 0 0 {name=p_VNB lab=VNB}
C {ipin.sym} -500 420 0 0 {name=p_VPB lab=VPB}
C {ipin.sym} -500 460 0 0 {name=p_VPWR lab=VPWR}
C {opin.sym} -500 500 0 1 {name=p_Y lab=Y}
