v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {bitcell - 6T cell (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} 140 -100 0 0 {name=p0 lab=BL}
C {iopin.sym} 660 -100 0 0 {name=p1 lab=BLB}
C {ipin.sym} 40 -30 0 0 {name=p2 lab=WL}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 280 -60 0 0 {name=MU1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 300 -90 300 -110 {lab=VDD}
C {lab_pin.sym} 300 -110 3 0 {name=l1 sig_type=std_logic lab=VDD}
N 300 -60 320 -60 {lab=VDD}
C {lab_pin.sym} 320 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=MD1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 90 300 110 {lab=VSS}
C {lab_pin.sym} 300 110 3 0 {name=l3 sig_type=std_logic lab=VSS}
N 300 60 320 60 {lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 -60 0 1 {name=MU2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 500 -90 500 -110 {lab=VDD}
C {lab_pin.sym} 500 -110 3 0 {name=l5 sig_type=std_logic lab=VDD}
N 500 -60 480 -60 {lab=VDD}
C {lab_pin.sym} 480 -60 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 1 {name=MD2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 90 500 110 {lab=VSS}
C {lab_pin.sym} 500 110 3 0 {name=l7 sig_type=std_logic lab=VSS}
N 500 60 480 60 {lab=VSS}
C {lab_pin.sym} 480 60 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 120 -30 0 0 {name=MA1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 140 -30 160 -30 {lab=VSS}
C {lab_pin.sym} 160 -30 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 -20 0 1 {name=MA2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 660 -20 640 -20 {lab=VSS}
C {lab_pin.sym} 640 -20 0 0 {name=l10 sig_type=std_logic lab=VSS}
N 700 -20 720 -20 {lab=WL}
C {lab_pin.sym} 720 -20 0 1 {name=l11 sig_type=std_logic lab=WL}
N 300 -30 300 0 {lab=q}
N 300 0 300 30 {lab=q}
N 500 -30 500 10 {lab=qb}
N 500 10 500 30 {lab=qb}
N 260 -60 260 10 {lab=qb}
N 260 10 260 60 {lab=qb}
N 540 -60 540 0 {lab=q}
N 540 0 540 60 {lab=q}
N 140 0 300 0 {lab=q}
N 300 0 540 0 {lab=q}
N 260 10 500 10 {lab=qb}
N 500 10 660 10 {lab=qb}
C {lab_pin.sym} 300 0 0 0 {name=l12 sig_type=std_logic lab=q}
C {lab_pin.sym} 500 10 0 1 {name=l13 sig_type=std_logic lab=qb}
N 140 -60 140 -100 {lab=BL}
N 660 -50 660 -100 {lab=BLB}
N 40 -30 100 -30 {lab=WL}
T {MD1, MD2 0.84 um: cell ratio 2 for read SNM} 40 160 0 0 0.2 0.2 {}
T {MA1, MA2 0.42 um: minimum access, sets read current} 40 190 0 0 0.2 0.2 {}
T {MU1, MU2 0.42 um: minimum pull-up, weak against access for write} 40 220 0 0 0.2 0.2 {}
