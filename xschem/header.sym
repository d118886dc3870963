v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -30 80 30 {}
T {header} -80 -55 0 0 0.25 0.25 {}
T {@name} -20 -10 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {HDR_N} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=HDR_N dir=in}
L 4 -100 10 -80 10 {}
T {HDRS_N} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=HDRS_N dir=in}
L 4 -40 -50 -40 -30 {}
T {VDDP} -37 -25 0 0 0.15 0.15 {}
B 5 -42.5 -52.5 -37.5 -47.5 {name=VDDP dir=inout}
L 4 0 -50 0 -30 {}
T {VDD} 3 -25 0 0 0.15 0.15 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
L 4 0 50 0 30 {}
T {VSS} 3 10 0 0 0.15 0.15 {}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
