v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -10 50 -10 70 {}
L 4 10 50 10 70 {}
L 4 -10 -70 -10 -50 {}
L 4 10 -70 10 -50 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A_N dir=in }
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in }
B 5 -12.5 67.5 -7.5 72.5 {name=VGND dir=in}
B 5 7.5 67.5 12.5 72.5 {name=VNB dir=in}
B 5 -12.5 -72.5 -7.5 -67.5 {name=VPB dir=in}
B 5 7.5 -72.5 12.5 -67.5 {name=VPWR dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out }
L 4 -60 20 -30 20 {}
L 4 -30 -30 -30 30 {}
L 4 -30 30 5 30 {}
L 4 -30 -30 5 -30 {}
L 4 45 0 60 0 {}
L 4 -60 -20 -40 -20 {}
A 4 5 0 30 270 180 {}
A 4 40 0 5 0 360 {}
A 4 -35 -20 5 180 360 {}
T {@name} 0 -70 0 0 0.2 0.2 {}
T {nand2b_1} -20 -10 0 0 0.2 0.2 {}
