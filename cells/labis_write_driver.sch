v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {labis_write_driver.sch -- data-line precharge and write pull-down} -400 -500 0 0 0.4 0.4 {}
T {data-line precharge: matches the bitline precharge} -400 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=MPDL L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=PCH_B}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=DL}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 0 0 0 {name=MPDLB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=PCH_B}
C {lab_pin.sym} -80 30 0 1 {name=l7 lab=DLB}
C {lab_pin.sym} -80 0 0 1 {name=l8 lab=VDD}
T {data inverter: minimum, it drives two gates} -400 140 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 200 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -320 200 0 0 {name=l10 lab=DIN}
C {lab_pin.sym} -280 230 0 1 {name=l11 lab=DINB}
C {lab_pin.sym} -280 200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l13 lab=DINB}
C {lab_pin.sym} -120 200 0 0 {name=l14 lab=DIN}
C {lab_pin.sym} -80 230 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -80 200 0 1 {name=l16 lab=VSS}
T {write pull-downs: W 2 stacks pull a bitline through the mux below the cell trip point within 2 ns} -400 340 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=MNWL L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l17 lab=DL}
C {lab_pin.sym} -320 400 0 0 {name=l18 lab=DINB}
C {lab_pin.sym} -280 430 0 1 {name=l19 lab=NL}
C {lab_pin.sym} -280 400 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 400 0 0 {name=MNWLE L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l21 lab=NL}
C {lab_pin.sym} -120 400 0 0 {name=l22 lab=WEN}
C {lab_pin.sym} -80 430 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -80 400 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MNWR L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l25 lab=DLB}
C {lab_pin.sym} 80 400 0 0 {name=l26 lab=DIN}
C {lab_pin.sym} 120 430 0 1 {name=l27 lab=NR}
C {lab_pin.sym} 120 400 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNWRE L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l29 lab=NR}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=WEN}
C {lab_pin.sym} 320 430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l32 lab=VSS}
C {ipin.sym} -500 700 0 0 {name=p_DIN lab=DIN}
C {ipin.sym} -500 740 0 0 {name=p_WEN lab=WEN}
C {ipin.sym} -500 780 0 0 {name=p_PCH_B lab=PCH_B}
C {iopin.sym} -500 820 0 1 {name=p_DL lab=DL}
C {iopin.sym} -500 860 0 1 {name=p_DLB lab=DLB}
C {iopin.sym} -500 900 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -500 940 0 1 {name=p_VSS lab=VSS}
