v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {wordline_driver - word-line NOR (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} 0 -10 0 0 {name=p0 lab=PA_N}
C {ipin.sym} 0 10 0 0 {name=p1 lab=PB_N}
C {opin.sym} 400 0 0 0 {name=p2 lab=WL}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=VDDP}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=VSS}
C {nor2.sym} 200 0 0 0 {name=XW wn=4 wp=20}
N 200 -40 200 -60 {lab=VDDP}
C {lab_pin.sym} 200 -60 3 0 {name=l1 sig_type=std_logic lab=VDDP}
N 220 -40 220 -60 {lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 200 40 200 60 {lab=VSS}
C {lab_pin.sym} 200 60 3 0 {name=l3 sig_type=std_logic lab=VSS}
T {series 20 um pull-up: 10-90% rise under a third of the FAST window at sf_cold; 4 um pull-down ends the pulse sharply} 160 70 0 0 0.15 0.15 {}
N 0 -10 160 -10 {lab=PA_N}
N 0 10 160 10 {lab=PB_N}
N 240 0 400 0 {lab=WL}
