v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wordline_driver - typed out by xschem/draw.py from xschem/cells.py} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=PA_N}
C {ipin.sym} 0 20 0 0 {name=p1 lab=PB_N}
C {opin.sym} 0 40 0 0 {name=p2 lab=WL}
C {iopin.sym} 0 60 0 0 {name=p3 lab=VDDP}
C {iopin.sym} 0 80 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 100 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=MPW_a L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l_MPW_a_D sig_type=std_logic lab=WL}
C {lab_pin.sym} 180 200 0 0 {name=l_MPW_a_G sig_type=std_logic lab=PA_N}
C {lab_pin.sym} 220 170 0 1 {name=l_MPW_a_S sig_type=std_logic lab=W_p0}
C {lab_pin.sym} 220 200 0 1 {name=l_MPW_a_B sig_type=std_logic lab=VDD}
T {for a WL rise of 0.3 ns into 16 cells at ss_cold} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MPW_b L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MPW_b_D sig_type=std_logic lab=W_p0}
C {lab_pin.sym} 600 200 0 0 {name=l_MPW_b_G sig_type=std_logic lab=PB_N}
C {lab_pin.sym} 640 170 0 1 {name=l_MPW_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 200 0 1 {name=l_MPW_b_B sig_type=std_logic lab=VDD}
T {for a WL rise of 0.3 ns into 16 cells at ss_cold} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNW_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l_MNW_a_D sig_type=std_logic lab=WL}
C {lab_pin.sym} 1020 200 0 0 {name=l_MNW_a_G sig_type=std_logic lab=PA_N}
C {lab_pin.sym} 1060 230 0 1 {name=l_MNW_a_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l_MNW_a_B sig_type=std_logic lab=VSS}
T {for a WL rise of 0.3 ns into 16 cells at ss_cold} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=MNW_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l_MNW_b_D sig_type=std_logic lab=WL}
C {lab_pin.sym} 1440 200 0 0 {name=l_MNW_b_G sig_type=std_logic lab=PB_N}
C {lab_pin.sym} 1480 230 0 1 {name=l_MNW_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 200 0 1 {name=l_MNW_b_B sig_type=std_logic lab=VSS}
T {for a WL rise of 0.3 ns into 16 cells at ss_cold} 1520 240 0 0 0.2 0.2 {}
