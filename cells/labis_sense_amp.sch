v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {labis_sense_amp.sch -- StrongARM latch with SR output latch} -400 -500 0 0 0.4 0.4 {}
T {input pair: W 16 L 0.5, since its mismatch dominates the offset (10 mV sigma at tt); tail W 4 resolves in about 100 ps} -400 -60 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MNTAIL L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=MNIP L=0.5 W=16.0 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 -30 0 1 {name=l5 lab=XP}
C {lab_pin.sym} -120 0 0 0 {name=l6 lab=DL}
C {lab_pin.sym} -80 30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} -80 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MNIN L=0.5 W=16.0 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l9 lab=XN}
C {lab_pin.sym} 80 0 0 0 {name=l10 lab=DLB}
C {lab_pin.sym} 120 30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 120 0 0 1 {name=l12 lab=VSS}
T {cross-coupled pairs: W 2 L 0.3, small against the input pair so their mismatch counts little} -400 140 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 200 0 0 {name=MNLP L=0.3 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 170 0 1 {name=l13 lab=OUTN}
C {lab_pin.sym} -320 200 0 0 {name=l14 lab=OUTP}
C {lab_pin.sym} -280 230 0 1 {name=l15 lab=XP}
C {lab_pin.sym} -280 200 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 200 0 0 {name=MNLN L=0.3 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 170 0 1 {name=l17 lab=OUTP}
C {lab_pin.sym} -120 200 0 0 {name=l18 lab=OUTN}
C {lab_pin.sym} -80 230 0 1 {name=l19 lab=XN}
C {lab_pin.sym} -80 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=MPLP L=0.3 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 80 200 0 0 {name=l22 lab=OUTP}
C {lab_pin.sym} 120 230 0 1 {name=l23 lab=OUTN}
C {lab_pin.sym} 120 200 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPLN L=0.3 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=OUTN}
C {lab_pin.sym} 320 230 0 1 {name=l27 lab=OUTP}
C {lab_pin.sym} 320 200 0 1 {name=l28 lab=VDD}
T {reset: W 0.5 precharges all four nodes within the low phase} -400 340 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 400 0 0 {name=MPRP L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -320 400 0 0 {name=l30 lab=SAE}
C {lab_pin.sym} -280 430 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} -280 400 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 400 0 0 {name=MPRN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 370 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -120 400 0 0 {name=l34 lab=SAE}
C {lab_pin.sym} -80 430 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} -80 400 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPRXP L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 80 400 0 0 {name=l38 lab=SAE}
C {lab_pin.sym} 120 430 0 1 {name=l39 lab=XP}
C {lab_pin.sym} 120 400 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=MPRXN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 320 430 0 1 {name=l43 lab=XN}
C {lab_pin.sym} 320 400 0 1 {name=l44 lab=VDD}
T {SR latch: NAND pair, minimum devices; OUTN low sets Q} -400 540 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 600 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 570 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -320 600 0 0 {name=l46 lab=OUTN}
C {lab_pin.sym} -280 630 0 1 {name=l47 lab=QI}
C {lab_pin.sym} -280 600 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 600 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 570 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} -120 600 0 0 {name=l50 lab=QBI}
C {lab_pin.sym} -80 630 0 1 {name=l51 lab=QI}
C {lab_pin.sym} -80 600 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l53 lab=QI}
C {lab_pin.sym} 80 600 0 0 {name=l54 lab=OUTN}
C {lab_pin.sym} 120 630 0 1 {name=l55 lab=NS}
C {lab_pin.sym} 120 600 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l57 lab=NS}
C {lab_pin.sym} 280 600 0 0 {name=l58 lab=QBI}
C {lab_pin.sym} 320 630 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 320 600 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MPR1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l62 lab=OUTP}
C {lab_pin.sym} 520 630 0 1 {name=l63 lab=QBI}
C {lab_pin.sym} 520 600 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=MPR2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 680 600 0 0 {name=l66 lab=QI}
C {lab_pin.sym} 720 630 0 1 {name=l67 lab=QBI}
C {lab_pin.sym} 720 600 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNR1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l69 lab=QBI}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=OUTP}
C {lab_pin.sym} 920 630 0 1 {name=l71 lab=NR}
C {lab_pin.sym} 920 600 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 600 0 0 {name=MNR2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l73 lab=NR}
C {lab_pin.sym} 1080 600 0 0 {name=l74 lab=QI}
C {lab_pin.sym} 1120 630 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1120 600 0 1 {name=l76 lab=VSS}
T {output buffer: two stages into 20 fF} -400 740 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 800 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 770 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} -320 800 0 0 {name=l78 lab=QI}
C {lab_pin.sym} -280 830 0 1 {name=l79 lab=QX}
C {lab_pin.sym} -280 800 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 800 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -80 770 0 1 {name=l81 lab=QX}
C {lab_pin.sym} -120 800 0 0 {name=l82 lab=QI}
C {lab_pin.sym} -80 830 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} -80 800 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MPB2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 80 800 0 0 {name=l86 lab=QX}
C {lab_pin.sym} 120 830 0 1 {name=l87 lab=Q}
C {lab_pin.sym} 120 800 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNB2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l89 lab=Q}
C {lab_pin.sym} 280 800 0 0 {name=l90 lab=QX}
C {lab_pin.sym} 320 830 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 320 800 0 1 {name=l92 lab=VSS}
C {iopin.sym} -500 1100 0 1 {name=p_DL lab=DL}
C {iopin.sym} -500 1140 0 1 {name=p_DLB lab=DLB}
C {ipin.sym} -500 1180 0 0 {name=p_SAE lab=SAE}
C {opin.sym} -500 1220 0 1 {name=p_Q lab=Q}
C {iopin.sym} -500 1260 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -500 1300 0 1 {name=p_VSS lab=VSS}
