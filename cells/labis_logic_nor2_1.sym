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
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in }
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in }
B 5 -12.5 67.5 -7.5 72.5 {name=VGND dir=in}
B 5 7.5 67.5 12.5 72.5 {name=VNB dir=in}
B 5 -12.5 -72.5 -7.5 -67.5 {name=VPB dir=in}
B 5 7.5 -72.5 12.5 -67.5 {name=VPWR dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out }
L 4 -60 -20 -25 -20 {}
L 4 -60 20 -25 20 {}
L 4 45 0 60 0 {}
L 4 -30 -30 -15 -30 {}
L 4 -30 30 -15 30 {}
A 4 40 0 5 0 360 {}
A 4 -77.5 0 56.18051263561058 327.7243556854224 64.55128862915524 {}
A 4 -21.07142857142857 36.78571428571428 67.06112046149408 33.26691584358777 51.53865524867743 {}
A 4 -21.07142857142857 -36.78571428571428 67.06112046149408 275.1944289077348 51.53865524867743 {}
T {@name} 0 -70 0 0 0.2 0.2 {}
T {nor2_1} -20 -10 0 0 0.2 0.2 {}
