v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver - typed out by xschem/draw.py from xschem/cells.py} 0 -120 0 0 0.4 0.4 {}
C {iopin.sym} 0 0 0 0 {name=p0 lab=BL}
C {iopin.sym} 0 20 0 0 {name=p1 lab=BLB}
C {ipin.sym} 0 40 0 0 {name=p2 lab=WCLK}
C {ipin.sym} 0 60 0 0 {name=p3 lab=D}
C {ipin.sym} 0 80 0 0 {name=p4 lab=DB}
C {iopin.sym} 0 100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN1 L=0.15 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_MN1_D sig_type=std_logic lab=BL}
C {lab_pin.sym} 180 200 0 0 {name=l_MN1_G sig_type=std_logic lab=WCLK}
C {lab_pin.sym} 220 230 0 1 {name=l_MN1_S sig_type=std_logic lab=wl_n}
C {lab_pin.sym} 220 200 0 1 {name=l_MN1_B sig_type=std_logic lab=VSS}
T {stack of 2, for a flip well inside 1 ns at sf_cold} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=MN2 L=0.15 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l_MN2_D sig_type=std_logic lab=wl_n}
C {lab_pin.sym} 600 200 0 0 {name=l_MN2_G sig_type=std_logic lab=DB}
C {lab_pin.sym} 640 230 0 1 {name=l_MN2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 200 0 1 {name=l_MN2_B sig_type=std_logic lab=VSS}
T {stack of 2, for a flip well inside 1 ns at sf_cold} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MN3 L=0.15 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l_MN3_D sig_type=std_logic lab=BLB}
C {lab_pin.sym} 1020 200 0 0 {name=l_MN3_G sig_type=std_logic lab=WCLK}
C {lab_pin.sym} 1060 230 0 1 {name=l_MN3_S sig_type=std_logic lab=wr_n}
C {lab_pin.sym} 1060 200 0 1 {name=l_MN3_B sig_type=std_logic lab=VSS}
T {stack of 2, for a flip well inside 1 ns at sf_cold} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=MN4 L=0.15 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l_MN4_D sig_type=std_logic lab=wr_n}
C {lab_pin.sym} 1440 200 0 0 {name=l_MN4_G sig_type=std_logic lab=D}
C {lab_pin.sym} 1480 230 0 1 {name=l_MN4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 200 0 1 {name=l_MN4_B sig_type=std_logic lab=VSS}
T {stack of 2, for a flip well inside 1 ns at sf_cold} 1520 240 0 0 0.2 0.2 {}
