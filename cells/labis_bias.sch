v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================
labis_bias.sch        NBIAS reference from IREF
==========================================================} -420 -420 0 0 0.35 0.35 {}
T {reference: W 2 L 2 diode, every mirror copies it at L 2} -420 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -160 0 0 {name=MREF L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -190 0 1 {name=l1 lab=NBIAS}
C {lab_pin.sym} -320 -160 0 0 {name=l2 lab=NBIAS}
C {lab_pin.sym} -280 -130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -280 -160 0 1 {name=l4 lab=VSS}
T {input resistor and MIM: a low-pass for noise coupled onto the reference line} -420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -160 0 0 {name=RIN W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -190 0 1 {name=l5 lab=IREF}
C {lab_pin.sym} -100 -130 0 1 {name=l6 lab=NBIAS}
C {lab_pin.sym} -120 -160 0 0 {name=l7 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -160 0 0 {name=CBIAS model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -190 0 1 {name=l8 lab=NBIAS}
C {lab_pin.sym} 100 -130 0 1 {name=l9 lab=VSS}
C {iopin.sym} -400 100 0 1 {name=p1 lab=VDD}
C {iopin.sym} -400 140 0 1 {name=p2 lab=VSS}
C {iopin.sym} -400 180 0 1 {name=p3 lab=IREF}
C {iopin.sym} -400 220 0 1 {name=p4 lab=NBIAS}
