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
B 4 -80 -360 80 360 {}
T {power_control} -80 -385 0 0 0.25 0.25 {}
T {@name} -20 -10 0 0 0.2 0.2 {}
L 4 -100 -340 -80 -340 {}
T {PD} -75 -346 0 0 0.15 0.15 {}
B 5 -102.5 -342.5 -97.5 -337.5 {name=PD dir=in}
L 4 100 -340 80 -340 {}
T {HDR_N} 75 -346 0 1 0.15 0.15 {}
B 5 97.5 -342.5 102.5 -337.5 {name=HDR_N dir=out}
L 4 100 -320 80 -320 {}
T {HDRS_N} 75 -326 0 1 0.15 0.15 {}
B 5 97.5 -322.5 102.5 -317.5 {name=HDRS_N dir=out}
L 4 100 -300 80 -300 {}
T {QRST} 75 -306 0 1 0.15 0.15 {}
B 5 97.5 -302.5 102.5 -297.5 {name=QRST dir=out}
L 4 -40 -380 -40 -360 {}
T {VDDP} -37 -355 0 0 0.15 0.15 {}
B 5 -42.5 -382.5 -37.5 -377.5 {name=VDDP dir=inout}
L 4 100 -280 80 -280 {}
T {WL0} 75 -286 0 1 0.15 0.15 {}
B 5 97.5 -282.5 102.5 -277.5 {name=WL0 dir=inout}
L 4 100 -260 80 -260 {}
T {WL1} 75 -266 0 1 0.15 0.15 {}
B 5 97.5 -262.5 102.5 -257.5 {name=WL1 dir=inout}
L 4 100 -240 80 -240 {}
T {WL2} 75 -246 0 1 0.15 0.15 {}
B 5 97.5 -242.5 102.5 -237.5 {name=WL2 dir=inout}
L 4 100 -220 80 -220 {}
T {WL3} 75 -226 0 1 0.15 0.15 {}
B 5 97.5 -222.5 102.5 -217.5 {name=WL3 dir=inout}
L 4 100 -200 80 -200 {}
T {WL4} 75 -206 0 1 0.15 0.15 {}
B 5 97.5 -202.5 102.5 -197.5 {name=WL4 dir=inout}
L 4 100 -180 80 -180 {}
T {WL5} 75 -186 0 1 0.15 0.15 {}
B 5 97.5 -182.5 102.5 -177.5 {name=WL5 dir=inout}
L 4 100 -160 80 -160 {}
T {WL6} 75 -166 0 1 0.15 0.15 {}
B 5 97.5 -162.5 102.5 -157.5 {name=WL6 dir=inout}
L 4 100 -140 80 -140 {}
T {WL7} 75 -146 0 1 0.15 0.15 {}
B 5 97.5 -142.5 102.5 -137.5 {name=WL7 dir=inout}
L 4 100 -120 80 -120 {}
T {WL8} 75 -126 0 1 0.15 0.15 {}
B 5 97.5 -122.5 102.5 -117.5 {name=WL8 dir=inout}
L 4 100 -100 80 -100 {}
T {WL9} 75 -106 0 1 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=WL9 dir=inout}
L 4 100 -80 80 -80 {}
T {WL10} 75 -86 0 1 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=WL10 dir=inout}
L 4 100 -60 80 -60 {}
T {WL11} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=WL11 dir=inout}
L 4 100 -40 80 -40 {}
T {WL12} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=WL12 dir=inout}
L 4 100 -20 80 -20 {}
T {WL13} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=WL13 dir=inout}
L 4 100 0 80 0 {}
T {WL14} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=WL14 dir=inout}
L 4 100 20 80 20 {}
T {WL15} 75 14 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=WL15 dir=inout}
L 4 100 40 80 40 {}
T {Q0} 75 34 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=Q0 dir=inout}
L 4 100 60 80 60 {}
T {Q1} 75 54 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=Q1 dir=inout}
L 4 100 80 80 80 {}
T {Q2} 75 74 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=Q2 dir=inout}
L 4 100 100 80 100 {}
T {Q3} 75 94 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=Q3 dir=inout}
L 4 100 120 80 120 {}
T {Q4} 75 114 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=Q4 dir=inout}
L 4 100 140 80 140 {}
T {Q5} 75 134 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=Q5 dir=inout}
L 4 100 160 80 160 {}
T {Q6} 75 154 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=Q6 dir=inout}
L 4 100 180 80 180 {}
T {Q7} 75 174 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=Q7 dir=inout}
L 4 100 200 80 200 {}
T {Q8} 75 194 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=Q8 dir=inout}
L 4 100 220 80 220 {}
T {Q9} 75 214 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=Q9 dir=inout}
L 4 100 240 80 240 {}
T {Q10} 75 234 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=Q10 dir=inout}
L 4 100 260 80 260 {}
T {Q11} 75 254 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=Q11 dir=inout}
L 4 100 280 80 280 {}
T {Q12} 75 274 0 1 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=Q12 dir=inout}
L 4 100 300 80 300 {}
T {Q13} 75 294 0 1 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=Q13 dir=inout}
L 4 100 320 80 320 {}
T {Q14} 75 314 0 1 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=Q14 dir=inout}
L 4 100 340 80 340 {}
T {Q15} 75 334 0 1 0.15 0.15 {}
B 5 97.5 337.5 102.5 342.5 {name=Q15 dir=inout}
L 4 0 -380 0 -360 {}
T {VDD} 3 -355 0 0 0.15 0.15 {}
B 5 -2.5 -382.5 2.5 -377.5 {name=VDD dir=inout}
L 4 0 380 0 360 {}
T {VSS} 3 340 0 0 0.15 0.15 {}
B 5 -2.5 377.5 2.5 382.5 {name=VSS dir=inout}
