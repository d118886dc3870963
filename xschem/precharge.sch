v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge - typed out by xschem/draw.py from xschem/cells.py} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=BL}
C {iopin.sym} 0 20 0 0 {name=p1 lab=BLB}
C {ipin.sym} 0 40 0 0 {name=p2 lab=PCH_N}
C {iopin.sym} 0 60 0 0 {name=p3 lab=VDDP}
C {iopin.sym} 0 80 0 0 {name=p4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MP1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l_MP1_D sig_type=std_logic lab=BL}
C {lab_pin.sym} 180 200 0 0 {name=l_MP1_G sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 220 170 0 1 {name=l_MP1_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 220 200 0 1 {name=l_MP1_B sig_type=std_logic lab=VDD}
T {restores a written bitline in 1.5 ns at ss_cold} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MP2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MP2_D sig_type=std_logic lab=BLB}
C {lab_pin.sym} 600 200 0 0 {name=l_MP2_G sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 640 170 0 1 {name=l_MP2_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 200 0 1 {name=l_MP2_B sig_type=std_logic lab=VDD}
T {restores a written bitline in 1.5 ns at ss_cold} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MEQ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l_MEQ_D sig_type=std_logic lab=BL}
C {lab_pin.sym} 1020 200 0 0 {name=l_MEQ_G sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 1060 170 0 1 {name=l_MEQ_S sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1060 200 0 1 {name=l_MEQ_B sig_type=std_logic lab=VDD}
T {equalize, smaller than precharge} 1100 240 0 0 0.2 0.2 {}
