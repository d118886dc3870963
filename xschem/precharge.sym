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
B 4 -80 -40 80 40 {}
T {precharge} -80 -65 0 0 0.25 0.25 {}
T {@name} -20 -10 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {BL} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BL dir=inout}
L 4 -100 0 -80 0 {}
T {BLB} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=BLB dir=inout}
L 4 -100 20 -80 20 {}
T {PCH_N} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=PCH_N dir=in}
L 4 -40 -60 -40 -40 {}
T {VDDP} -37 -35 0 0 0.15 0.15 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=VDDP dir=inout}
L 4 0 -60 0 -40 {}
T {VDD} 3 -35 0 0 0.15 0.15 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
