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
B 4 -80 -90 80 90 {}
T {control} -80 -115 0 0 0.25 0.25 {}
T {@name} -20 -10 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {CLK} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=CLK dir=in}
L 4 -100 -50 -80 -50 {}
T {EN} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=EN dir=in}
L 4 -100 -30 -80 -30 {}
T {WE} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=WE dir=in}
L 4 -100 -10 -80 -10 {}
T {WEB} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=WEB dir=in}
L 4 -100 10 -80 10 {}
T {RD_N} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=RD_N dir=in}
L 4 100 -70 80 -70 {}
T {RCLK} 75 -76 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=RCLK dir=out}
L 4 100 -50 80 -50 {}
T {WCLK} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=WCLK dir=out}
L 4 100 -30 80 -30 {}
T {ACLK} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=ACLK dir=out}
L 4 100 -10 80 -10 {}
T {PCH_N} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=PCH_N dir=out}
L 4 100 10 80 10 {}
T {G} 75 4 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=G dir=out}
L 4 100 30 80 30 {}
T {GB} 75 24 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=GB dir=out}
L 4 100 50 80 50 {}
T {GD} 75 44 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=GD dir=out}
L 4 100 70 80 70 {}
T {GDB} 75 64 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=GDB dir=out}
L 4 -40 -110 -40 -90 {}
T {VDDP} -37 -85 0 0 0.15 0.15 {}
B 5 -42.5 -112.5 -37.5 -107.5 {name=VDDP dir=inout}
L 4 0 -110 0 -90 {}
T {VDD} 3 -85 0 0 0.15 0.15 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDD dir=inout}
L 4 0 110 0 90 {}
T {VSS} 3 70 0 0 0.15 0.15 {}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
