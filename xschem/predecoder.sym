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
B 4 -80 -60 80 60 {}
T {predecoder} -80 -85 0 0 0.25 0.25 {}
T {@name} -20 -10 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {A0} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=A0 dir=in}
L 4 -100 -20 -80 -20 {}
T {A0B} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A0B dir=in}
L 4 -100 0 -80 0 {}
T {A1} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A1 dir=in}
L 4 -100 20 -80 20 {}
T {A1B} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=A1B dir=in}
L 4 -100 40 -80 40 {}
T {G} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=G dir=in}
L 4 100 -40 80 -40 {}
T {Y0_N} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=Y0_N dir=out}
L 4 100 -20 80 -20 {}
T {Y1_N} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=Y1_N dir=out}
L 4 100 0 80 0 {}
T {Y2_N} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=Y2_N dir=out}
L 4 100 20 80 20 {}
T {Y3_N} 75 14 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=Y3_N dir=out}
L 4 -40 -80 -40 -60 {}
T {VDDP} -37 -55 0 0 0.15 0.15 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=VDDP dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} 3 -55 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 80 0 60 {}
T {VSS} 3 40 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
