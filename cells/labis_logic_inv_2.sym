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
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in }
B 5 -12.5 67.5 -7.5 72.5 {name=VGND dir=in}
B 5 7.5 67.5 12.5 72.5 {name=VNB dir=in}
B 5 -12.5 -72.5 -7.5 -67.5 {name=VPB dir=in}
B 5 7.5 -72.5 12.5 -67.5 {name=VPWR dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out }
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 30 0 40 0 {}
L 4 -40 0 -20 0 {}
A 4 25 0 5 180 360 {}
T {@name} 0 -70 0 0 0.2 0.2 {}
T {inv_2} -20 -10 0 0 0.2 0.2 {}
