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
B 4 -80 -50 80 50 {}
T {sense_amp} -80 -75 0 0 0.25 0.25 {}
T {@name} -20 -10 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {BL} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=BL dir=inout}
L 4 -100 -10 -80 -10 {}
T {BLB} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=BLB dir=inout}
L 4 -100 10 -80 10 {}
T {ISO} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=ISO dir=in}
L 4 -100 30 -80 30 {}
T {SAE} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=SAE dir=in}
L 4 100 -30 80 -30 {}
T {SN} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=SN dir=inout}
L 4 100 -10 80 -10 {}
T {SNB} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=SNB dir=inout}
L 4 -40 -70 -40 -50 {}
T {VDDP} -37 -45 0 0 0.15 0.15 {}
B 5 -42.5 -72.5 -37.5 -67.5 {name=VDDP dir=inout}
L 4 0 -70 0 -50 {}
T {VDD} 3 -45 0 0 0.15 0.15 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 70 0 50 {}
T {VSS} 3 30 0 0 0.15 0.15 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
