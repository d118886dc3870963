v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitcell - typed out by xschem/draw.py from xschem/cells.py} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=BL}
C {iopin.sym} 0 20 0 0 {name=p1 lab=BLB}
C {ipin.sym} 0 40 0 0 {name=p2 lab=WL}
C {iopin.sym} 0 60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MD1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_MD1_D sig_type=std_logic lab=q}
C {lab_pin.sym} 180 200 0 0 {name=l_MD1_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 230 0 1 {name=l_MD1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l_MD1_B sig_type=std_logic lab=VSS}
T {cell ratio 2 for read SNM} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=MD2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l_MD2_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 600 200 0 0 {name=l_MD2_G sig_type=std_logic lab=q}
C {lab_pin.sym} 640 230 0 1 {name=l_MD2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 200 0 1 {name=l_MD2_B sig_type=std_logic lab=VSS}
T {cell ratio 2 for read SNM} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MA1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l_MA1_D sig_type=std_logic lab=BL}
C {lab_pin.sym} 1020 200 0 0 {name=l_MA1_G sig_type=std_logic lab=WL}
C {lab_pin.sym} 1060 230 0 1 {name=l_MA1_S sig_type=std_logic lab=q}
C {lab_pin.sym} 1060 200 0 1 {name=l_MA1_B sig_type=std_logic lab=VSS}
T {minimum access, sets read current} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=MA2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l_MA2_D sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1440 200 0 0 {name=l_MA2_G sig_type=std_logic lab=WL}
C {lab_pin.sym} 1480 230 0 1 {name=l_MA2_S sig_type=std_logic lab=qb}
C {lab_pin.sym} 1480 200 0 1 {name=l_MA2_B sig_type=std_logic lab=VSS}
T {minimum access, sets read current} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=MU1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l_MU1_D sig_type=std_logic lab=q}
C {lab_pin.sym} 180 460 0 0 {name=l_MU1_G sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 430 0 1 {name=l_MU1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 460 0 1 {name=l_MU1_B sig_type=std_logic lab=VDD}
T {minimum pull-up, weak against access for write} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 460 0 0 {name=MU2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l_MU2_D sig_type=std_logic lab=qb}
C {lab_pin.sym} 600 460 0 0 {name=l_MU2_G sig_type=std_logic lab=q}
C {lab_pin.sym} 640 430 0 1 {name=l_MU2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 460 0 1 {name=l_MU2_B sig_type=std_logic lab=VDD}
T {minimum pull-up, weak against access for write} 680 500 0 0 0.2 0.2 {}
