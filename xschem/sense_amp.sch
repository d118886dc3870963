v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense_amp - typed out by xschem/draw.py from xschem/cells.py} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=BL}
C {iopin.sym} 0 20 0 0 {name=p1 lab=BLB}
C {ipin.sym} 0 40 0 0 {name=p2 lab=ISO}
C {ipin.sym} 0 60 0 0 {name=p3 lab=SAE}
C {iopin.sym} 0 80 0 0 {name=p4 lab=SN}
C {iopin.sym} 0 100 0 0 {name=p5 lab=SNB}
C {iopin.sym} 0 120 0 0 {name=p6 lab=VDDP}
C {iopin.sym} 0 140 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 160 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MI1 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l_MI1_D sig_type=std_logic lab=SN}
C {lab_pin.sym} 180 200 0 0 {name=l_MI1_G sig_type=std_logic lab=ISO}
C {lab_pin.sym} 220 170 0 1 {name=l_MI1_S sig_type=std_logic lab=BL}
C {lab_pin.sym} 220 200 0 1 {name=l_MI1_B sig_type=std_logic lab=VDD}
T {small pass gate, ISO closes after the sense node settles} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MI2 L=0.15 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MI2_D sig_type=std_logic lab=SNB}
C {lab_pin.sym} 600 200 0 0 {name=l_MI2_G sig_type=std_logic lab=ISO}
C {lab_pin.sym} 640 170 0 1 {name=l_MI2_S sig_type=std_logic lab=BLB}
C {lab_pin.sym} 640 200 0 1 {name=l_MI2_B sig_type=std_logic lab=VDD}
T {small pass gate, ISO closes after the sense node settles} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MP1 L=0.35 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l_MP1_D sig_type=std_logic lab=SN}
C {lab_pin.sym} 1020 200 0 0 {name=l_MP1_G sig_type=std_logic lab=SNB}
C {lab_pin.sym} 1060 170 0 1 {name=l_MP1_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 200 0 1 {name=l_MP1_B sig_type=std_logic lab=VDD}
T {restores the high side, light sense node} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MP2 L=0.35 W=0.6 nf=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l_MP2_D sig_type=std_logic lab=SNB}
C {lab_pin.sym} 1440 200 0 0 {name=l_MP2_G sig_type=std_logic lab=SN}
C {lab_pin.sym} 1480 170 0 1 {name=l_MP2_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 200 0 1 {name=l_MP2_B sig_type=std_logic lab=VDD}
T {restores the high side, light sense node} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MN1 L=0.3 W=1.4 nf=2 mult=1 ad=0.203 as=0.406 pd=1.98 ps=3.96 nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l_MN1_D sig_type=std_logic lab=SN}
C {lab_pin.sym} 180 460 0 0 {name=l_MN1_G sig_type=std_logic lab=SNB}
C {lab_pin.sym} 220 490 0 1 {name=l_MN1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 460 0 1 {name=l_MN1_B sig_type=std_logic lab=VSS}
T {0.42 um2 for offset sigma under 12 mV} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 460 0 0 {name=MN2 L=0.3 W=1.4 nf=2 mult=1 ad=0.203 as=0.406 pd=1.98 ps=3.96 nrd=0.2071 nrs=0.2071 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 430 0 1 {name=l_MN2_D sig_type=std_logic lab=SNB}
C {lab_pin.sym} 600 460 0 0 {name=l_MN2_G sig_type=std_logic lab=SN}
C {lab_pin.sym} 640 490 0 1 {name=l_MN2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 460 0 1 {name=l_MN2_B sig_type=std_logic lab=VSS}
T {0.42 um2 for offset sigma under 12 mV} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=MT L=0.15 W=0.84 nf=2 mult=1 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l_MT_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 1020 460 0 0 {name=l_MT_G sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1060 490 0 1 {name=l_MT_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 460 0 1 {name=l_MT_B sig_type=std_logic lab=VSS}
T {two fingers under the pair, light SAE line} 1100 500 0 0 0.2 0.2 {}
