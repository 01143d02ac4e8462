v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {===========================================================================
labis_rail_switches.sch        main header, footer, equalizer and decoupling
===========================================================================} -1800 -1800 0 0 0.35 0.35 {}
C {iopin.sym} -1900 -1400 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1900 -1360 0 1 {name=p2 lab=VSS}
C {iopin.sym} -1900 -1320 0 1 {name=p3 lab=VVDD}
C {iopin.sym} -1900 -1280 0 1 {name=p4 lab=VVSS}
C {iopin.sym} -1900 -1240 0 1 {name=p5 lab=mph_g}
C {iopin.sym} -1900 -1200 0 1 {name=p6 lab=mnf_g}
C {iopin.sym} -1900 -1160 0 1 {name=p7 lab=eq}
C {iopin.sym} -1900 -1120 0 1 {name=p8 lab=eq_b}
T {main header MPH: W 700 carries the cells crowbar as they resolve in a fast VSS ramp; L 0.25 leaks 280x less than L 0.18 at ff, 105 C} -1440 -1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -1320 0 0 {name=MPH L=0.25 W=700 nf=1 mult=1 ad=203 as=203 pd=1400.58 ps=1400.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 -1290 0 1 {name=l1 lab=VVDD}
C {lab_pin.sym} -1420 -1320 0 0 {name=l2 lab=mph_g}
C {lab_pin.sym} -1380 -1350 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} -1380 -1320 0 1 {name=l4 lab=VDD}
T {main footer MNF: W 200 keeps VVSS within 50 mV as resolving cells empty their MIMs into it in a fast VDD ramp (fs); L 0.18 leaks 250x less than L 0.15 at ff, 105 C} -1440 -1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -920 0 0 {name=MNF L=0.18 W=200 nf=1 mult=1 ad=58 as=58 pd=400.58 ps=400.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 -950 0 1 {name=l25 lab=VVSS}
C {lab_pin.sym} -1420 -920 0 0 {name=l26 lab=mnf_g}
C {lab_pin.sym} -1380 -890 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -1380 -920 0 1 {name=l28 lab=VSS}
T {equalizer EQ: NMOS 4 um and PMOS 8 um, under 1 kOhm across the swing} -1440 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -520 0 0 {name=MEQN L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1380 -550 0 1 {name=l43 lab=VVDD}
C {lab_pin.sym} -1420 -520 0 0 {name=l44 lab=eq}
C {lab_pin.sym} -1380 -490 0 1 {name=l45 lab=VVSS}
C {lab_pin.sym} -1380 -520 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1140 -520 0 0 {name=MEQP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -1120 -490 0 1 {name=l47 lab=VVSS}
C {lab_pin.sym} -1160 -520 0 0 {name=l48 lab=eq_b}
C {lab_pin.sym} -1120 -550 0 1 {name=l49 lab=VVDD}
C {lab_pin.sym} -1120 -520 0 1 {name=l50 lab=VDD}
T {decoupling: 12 x 2.1 pF MIM, 20 pF or more at the low cap corner} -1440 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 1080 0 0 {name=CD1 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} -1400 1050 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} -1400 1110 0 1 {name=l217 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1140 1080 0 0 {name=CD2 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} -1140 1050 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} -1140 1110 0 1 {name=l219 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 1080 0 0 {name=CD3 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} -880 1050 0 1 {name=l220 lab=VDD}
C {lab_pin.sym} -880 1110 0 1 {name=l221 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -620 1080 0 0 {name=CD4 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} -620 1050 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} -620 1110 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 1080 0 0 {name=CD5 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} -360 1050 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} -360 1110 0 1 {name=l225 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 1080 0 0 {name=CD6 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 1050 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} -100 1110 0 1 {name=l227 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 1080 0 0 {name=CD7 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 1050 0 1 {name=l228 lab=VDD}
C {lab_pin.sym} 160 1110 0 1 {name=l229 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1080 0 0 {name=CD8 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1050 0 1 {name=l230 lab=VDD}
C {lab_pin.sym} 420 1110 0 1 {name=l231 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1400 1280 0 0 {name=CD9 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} -1400 1250 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} -1400 1310 0 1 {name=l233 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -1140 1280 0 0 {name=CD10 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} -1140 1250 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} -1140 1310 0 1 {name=l235 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -880 1280 0 0 {name=CD11 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} -880 1250 0 1 {name=l236 lab=VDD}
C {lab_pin.sym} -880 1310 0 1 {name=l237 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -620 1280 0 0 {name=CD12 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} -620 1250 0 1 {name=l238 lab=VDD}
C {lab_pin.sym} -620 1310 0 1 {name=l239 lab=VSS}
