v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {labis_replica.sch -- replica column that times sense enable} -400 -500 0 0 0.4 0.4 {}
T {replica cells: 6 cells storing 0 discharge the replica bitline 6 times faster than a read cell} -400 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MNA0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=RBL}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=RWL}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=node0}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MND0 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l5 lab=node0}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} -80 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -80 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l9 lab=RBL}
C {lab_pin.sym} 80 0 0 0 {name=l10 lab=RWL}
C {lab_pin.sym} 120 30 0 1 {name=l11 lab=node1}
C {lab_pin.sym} 120 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MND1 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=node1}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=RBL}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=RWL}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=node2}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MND2 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l21 lab=node2}
C {lab_pin.sym} 680 0 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 720 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 720 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNA3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l25 lab=RBL}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=RWL}
C {lab_pin.sym} 920 30 0 1 {name=l27 lab=node3}
C {lab_pin.sym} 920 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MND3 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l29 lab=node3}
C {lab_pin.sym} 1080 0 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1120 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNA4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l33 lab=RBL}
C {lab_pin.sym} 1280 0 0 0 {name=l34 lab=RWL}
C {lab_pin.sym} 1320 30 0 1 {name=l35 lab=node4}
C {lab_pin.sym} 1320 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MND4 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l37 lab=node4}
C {lab_pin.sym} 1480 0 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1520 30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MNA5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l41 lab=RBL}
C {lab_pin.sym} 1680 0 0 0 {name=l42 lab=RWL}
C {lab_pin.sym} 1720 30 0 1 {name=l43 lab=node5}
C {lab_pin.sym} 1720 0 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MND5 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l45 lab=node5}
C {lab_pin.sym} 1880 0 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 1920 30 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1920 0 0 1 {name=l48 lab=VSS}
T {loads: the other 10 access drains on the bitline, and 26 access gates on the wordline as in a row} -400 140 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MNOFF L=0.15 W=4.20 nf=1 mult=1 ad=1.218 as=1.218 pd=8.98 ps=8.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l49 lab=RBL}
C {lab_pin.sym} -320 200 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -280 230 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} -280 200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=MNGATE L=0.15 W=10.92 nf=1 mult=1 ad=3.167 as=3.167 pd=22.42 ps=22.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} -120 200 0 0 {name=l54 lab=RWL}
C {lab_pin.sym} -80 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -80 200 0 1 {name=l56 lab=VSS}
T {precharge and column switch as on a read column} -400 340 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 400 0 0 {name=MPBL L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} -320 400 0 0 {name=l58 lab=PCH_B}
C {lab_pin.sym} -280 430 0 1 {name=l59 lab=RBL}
C {lab_pin.sym} -280 400 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 400 0 0 {name=MNMUX L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l61 lab=RBL}
C {lab_pin.sym} -120 400 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} -80 430 0 1 {name=l63 lab=RDL}
C {lab_pin.sym} -80 400 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPMUX L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l65 lab=RDL}
C {lab_pin.sym} 80 400 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 120 430 0 1 {name=l67 lab=RBL}
C {lab_pin.sym} 120 400 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPDL L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l70 lab=PCH_B}
C {lab_pin.sym} 320 430 0 1 {name=l71 lab=RDL}
C {lab_pin.sym} 320 400 0 1 {name=l72 lab=VDD}
T {data line load: sense amplifier input gate, other switches and write driver drains} -400 540 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 600 0 0 {name=MNSA L=0.5 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -320 600 0 0 {name=l74 lab=RDL}
C {lab_pin.sym} -280 630 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} -280 600 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 600 0 0 {name=MNDL L=0.15 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 570 0 1 {name=l77 lab=RDL}
C {lab_pin.sym} -120 600 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} -80 630 0 1 {name=l79 lab=RDL}
C {lab_pin.sym} -80 600 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=MPDLL L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l81 lab=RDL}
C {lab_pin.sym} 80 600 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 120 630 0 1 {name=l83 lab=RDL}
C {lab_pin.sym} 120 600 0 1 {name=l84 lab=VDD}
T {detector: PMOS 1 um over NMOS 0.42 um trips near 0.45 V at tt, so the replica swings far more than a read bitline} -400 740 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 800 0 0 {name=MPDET L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 770 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} -320 800 0 0 {name=l86 lab=RDL}
C {lab_pin.sym} -280 830 0 1 {name=l87 lab=READY}
C {lab_pin.sym} -280 800 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 800 0 0 {name=MNDET L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 770 0 1 {name=l89 lab=READY}
C {lab_pin.sym} -120 800 0 0 {name=l90 lab=RDL}
C {lab_pin.sym} -80 830 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} -80 800 0 1 {name=l92 lab=VSS}
C {ipin.sym} -500 1100 0 0 {name=p_RWL lab=RWL}
C {ipin.sym} -500 1140 0 0 {name=p_PCH_B lab=PCH_B}
C {iopin.sym} -500 1180 0 1 {name=p_RBL lab=RBL}
C {iopin.sym} -500 1220 0 1 {name=p_RDL lab=RDL}
C {opin.sym} -500 1260 0 1 {name=p_READY lab=READY}
C {iopin.sym} -500 1300 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -500 1340 0 1 {name=p_VSS lab=VSS}
