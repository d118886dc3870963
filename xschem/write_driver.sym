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
T {write_driver} -80 -85 0 0 0.25 0.25 {}
T {@name} -20 -10 0 0 0.2 0.2 {}
L 4 -100 -40 -80 -40 {}
T {BL} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=BL dir=inout}
L 4 -100 -20 -80 -20 {}
T {BLB} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=BLB dir=inout}
L 4 -100 0 -80 0 {}
T {WCLK} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=WCLK dir=in}
L 4 -100 20 -80 20 {}
T {D} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=D dir=in}
L 4 -100 40 -80 40 {}
T {DB} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=DB dir=in}
L 4 0 80 0 60 {}
T {VSS} 3 40 0 0 0.15 0.15 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
