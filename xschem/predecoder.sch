v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predecoder - typed out by xschem/draw.py from xschem/cells.py} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=A0}
C {ipin.sym} 0 20 0 0 {name=p1 lab=A0B}
C {ipin.sym} 0 40 0 0 {name=p2 lab=A1}
C {ipin.sym} 0 60 0 0 {name=p3 lab=A1B}
C {ipin.sym} 0 80 0 0 {name=p4 lab=G}
C {opin.sym} 0 100 0 0 {name=p5 lab=Y0_N}
C {opin.sym} 0 120 0 0 {name=p6 lab=Y1_N}
C {opin.sym} 0 140 0 0 {name=p7 lab=Y2_N}
C {opin.sym} 0 160 0 0 {name=p8 lab=Y3_N}
C {iopin.sym} 0 180 0 0 {name=p9 lab=VDDP}
C {iopin.sym} 0 200 0 0 {name=p10 lab=VDD}
C {iopin.sym} 0 220 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MND0_a L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_MND0_a_D sig_type=std_logic lab=Y0_N}
C {lab_pin.sym} 180 200 0 0 {name=l_MND0_a_G sig_type=std_logic lab=G}
C {lab_pin.sym} 220 230 0 1 {name=l_MND0_a_S sig_type=std_logic lab=D0_n0}
C {lab_pin.sym} 220 200 0 1 {name=l_MND0_a_B sig_type=std_logic lab=VSS}
T {gated by ACLK, shapes the word-line pulse} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=MND0_b L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 170 0 1 {name=l_MND0_b_D sig_type=std_logic lab=D0_n0}
C {lab_pin.sym} 600 200 0 0 {name=l_MND0_b_G sig_type=std_logic lab=A1B}
C {lab_pin.sym} 640 230 0 1 {name=l_MND0_b_S sig_type=std_logic lab=D0_n1}
C {lab_pin.sym} 640 200 0 1 {name=l_MND0_b_B sig_type=std_logic lab=VSS}
T {gated by ACLK, shapes the word-line pulse} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MND0_c L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l_MND0_c_D sig_type=std_logic lab=D0_n1}
C {lab_pin.sym} 1020 200 0 0 {name=l_MND0_c_G sig_type=std_logic lab=A0B}
C {lab_pin.sym} 1060 230 0 1 {name=l_MND0_c_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l_MND0_c_B sig_type=std_logic lab=VSS}
T {gated by ACLK, shapes the word-line pulse} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MPD0_a L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l_MPD0_a_D sig_type=std_logic lab=Y0_N}
C {lab_pin.sym} 1440 200 0 0 {name=l_MPD0_a_G sig_type=std_logic lab=G}
C {lab_pin.sym} 1480 170 0 1 {name=l_MPD0_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 200 0 1 {name=l_MPD0_a_B sig_type=std_logic lab=VDD}
T {gated by ACLK, shapes the word-line pulse} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=MPD0_b L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l_MPD0_b_D sig_type=std_logic lab=Y0_N}
C {lab_pin.sym} 180 460 0 0 {name=l_MPD0_b_G sig_type=std_logic lab=A1B}
C {lab_pin.sym} 220 430 0 1 {name=l_MPD0_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 220 460 0 1 {name=l_MPD0_b_B sig_type=std_logic lab=VDD}
T {gated by ACLK, shapes the word-line pulse} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 460 0 0 {name=MPD0_c L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l_MPD0_c_D sig_type=std_logic lab=Y0_N}
C {lab_pin.sym} 600 460 0 0 {name=l_MPD0_c_G sig_type=std_logic lab=A0B}
C {lab_pin.sym} 640 430 0 1 {name=l_MPD0_c_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 460 0 1 {name=l_MPD0_c_B sig_type=std_logic lab=VDD}
T {gated by ACLK, shapes the word-line pulse} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=MND1_a L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l_MND1_a_D sig_type=std_logic lab=Y1_N}
C {lab_pin.sym} 1020 460 0 0 {name=l_MND1_a_G sig_type=std_logic lab=G}
C {lab_pin.sym} 1060 490 0 1 {name=l_MND1_a_S sig_type=std_logic lab=D1_n0}
C {lab_pin.sym} 1060 460 0 1 {name=l_MND1_a_B sig_type=std_logic lab=VSS}
T {gated by ACLK, shapes the word-line pulse} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 460 0 0 {name=MND1_b L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 430 0 1 {name=l_MND1_b_D sig_type=std_logic lab=D1_n0}
C {lab_pin.sym} 1440 460 0 0 {name=l_MND1_b_G sig_type=std_logic lab=A1B}
C {lab_pin.sym} 1480 490 0 1 {name=l_MND1_b_S sig_type=std_logic lab=D1_n1}
C {lab_pin.sym} 1480 460 0 1 {name=l_MND1_b_B sig_type=std_logic lab=VSS}
T {gated by ACLK, shapes the word-line pulse} 1520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MND1_c L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l_MND1_c_D sig_type=std_logic lab=D1_n1}
C {lab_pin.sym} 180 720 0 0 {name=l_MND1_c_G sig_type=std_logic lab=A0}
C {lab_pin.sym} 220 750 0 1 {name=l_MND1_c_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 720 0 1 {name=l_MND1_c_B sig_type=std_logic lab=VSS}
T {gated by ACLK, shapes the word-line pulse} 260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 720 0 0 {name=MPD1_a L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l_MPD1_a_D sig_type=std_logic lab=Y1_N}
C {lab_pin.sym} 600 720 0 0 {name=l_MPD1_a_G sig_type=std_logic lab=G}
C {lab_pin.sym} 640 690 0 1 {name=l_MPD1_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 720 0 1 {name=l_MPD1_a_B sig_type=std_logic lab=VDD}
T {gated by ACLK, shapes the word-line pulse} 680 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 720 0 0 {name=MPD1_b L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l_MPD1_b_D sig_type=std_logic lab=Y1_N}
C {lab_pin.sym} 1020 720 0 0 {name=l_MPD1_b_G sig_type=std_logic lab=A1B}
C {lab_pin.sym} 1060 690 0 1 {name=l_MPD1_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 720 0 1 {name=l_MPD1_b_B sig_type=std_logic lab=VDD}
T {gated by ACLK, shapes the word-line pulse} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 720 0 0 {name=MPD1_c L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l_MPD1_c_D sig_type=std_logic lab=Y1_N}
C {lab_pin.sym} 1440 720 0 0 {name=l_MPD1_c_G sig_type=std_logic lab=A0}
C {lab_pin.sym} 1480 690 0 1 {name=l_MPD1_c_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 720 0 1 {name=l_MPD1_c_B sig_type=std_logic lab=VDD}
T {gated by ACLK, shapes the word-line pulse} 1520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=MND2_a L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l_MND2_a_D sig_type=std_logic lab=Y2_N}
C {lab_pin.sym} 180 980 0 0 {name=l_MND2_a_G sig_type=std_logic lab=G}
C {lab_pin.sym} 220 1010 0 1 {name=l_MND2_a_S sig_type=std_logic lab=D2_n0}
C {lab_pin.sym} 220 980 0 1 {name=l_MND2_a_B sig_type=std_logic lab=VSS}
T {gated by ACLK, shapes the word-line pulse} 260 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 980 0 0 {name=MND2_b L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 950 0 1 {name=l_MND2_b_D sig_type=std_logic lab=D2_n0}
C {lab_pin.sym} 600 980 0 0 {name=l_MND2_b_G sig_type=std_logic lab=A1}
C {lab_pin.sym} 640 1010 0 1 {name=l_MND2_b_S sig_type=std_logic lab=D2_n1}
C {lab_pin.sym} 640 980 0 1 {name=l_MND2_b_B sig_type=std_logic lab=VSS}
T {gated by ACLK, shapes the word-line pulse} 680 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=MND2_c L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l_MND2_c_D sig_type=std_logic lab=D2_n1}
C {lab_pin.sym} 1020 980 0 0 {name=l_MND2_c_G sig_type=std_logic lab=A0B}
C {lab_pin.sym} 1060 1010 0 1 {name=l_MND2_c_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 980 0 1 {name=l_MND2_c_B sig_type=std_logic lab=VSS}
T {gated by ACLK, shapes the word-line pulse} 1100 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 980 0 0 {name=MPD2_a L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1010 0 1 {name=l_MPD2_a_D sig_type=std_logic lab=Y2_N}
C {lab_pin.sym} 1440 980 0 0 {name=l_MPD2_a_G sig_type=std_logic lab=G}
C {lab_pin.sym} 1480 950 0 1 {name=l_MPD2_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 980 0 1 {name=l_MPD2_a_B sig_type=std_logic lab=VDD}
T {gated by ACLK, shapes the word-line pulse} 1520 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1240 0 0 {name=MPD2_b L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l_MPD2_b_D sig_type=std_logic lab=Y2_N}
C {lab_pin.sym} 180 1240 0 0 {name=l_MPD2_b_G sig_type=std_logic lab=A1}
C {lab_pin.sym} 220 1210 0 1 {name=l_MPD2_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 220 1240 0 1 {name=l_MPD2_b_B sig_type=std_logic lab=VDD}
T {gated by ACLK, shapes the word-line pulse} 260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1240 0 0 {name=MPD2_c L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l_MPD2_c_D sig_type=std_logic lab=Y2_N}
C {lab_pin.sym} 600 1240 0 0 {name=l_MPD2_c_G sig_type=std_logic lab=A0B}
C {lab_pin.sym} 640 1210 0 1 {name=l_MPD2_c_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 1240 0 1 {name=l_MPD2_c_B sig_type=std_logic lab=VDD}
T {gated by ACLK, shapes the word-line pulse} 680 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=MND3_a L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1210 0 1 {name=l_MND3_a_D sig_type=std_logic lab=Y3_N}
C {lab_pin.sym} 1020 1240 0 0 {name=l_MND3_a_G sig_type=std_logic lab=G}
C {lab_pin.sym} 1060 1270 0 1 {name=l_MND3_a_S sig_type=std_logic lab=D3_n0}
C {lab_pin.sym} 1060 1240 0 1 {name=l_MND3_a_B sig_type=std_logic lab=VSS}
T {gated by ACLK, shapes the word-line pulse} 1100 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1240 0 0 {name=MND3_b L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1210 0 1 {name=l_MND3_b_D sig_type=std_logic lab=D3_n0}
C {lab_pin.sym} 1440 1240 0 0 {name=l_MND3_b_G sig_type=std_logic lab=A1}
C {lab_pin.sym} 1480 1270 0 1 {name=l_MND3_b_S sig_type=std_logic lab=D3_n1}
C {lab_pin.sym} 1480 1240 0 1 {name=l_MND3_b_B sig_type=std_logic lab=VSS}
T {gated by ACLK, shapes the word-line pulse} 1520 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MND3_c L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l_MND3_c_D sig_type=std_logic lab=D3_n1}
C {lab_pin.sym} 180 1500 0 0 {name=l_MND3_c_G sig_type=std_logic lab=A0}
C {lab_pin.sym} 220 1530 0 1 {name=l_MND3_c_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=l_MND3_c_B sig_type=std_logic lab=VSS}
T {gated by ACLK, shapes the word-line pulse} 260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1500 0 0 {name=MPD3_a L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1530 0 1 {name=l_MPD3_a_D sig_type=std_logic lab=Y3_N}
C {lab_pin.sym} 600 1500 0 0 {name=l_MPD3_a_G sig_type=std_logic lab=G}
C {lab_pin.sym} 640 1470 0 1 {name=l_MPD3_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 1500 0 1 {name=l_MPD3_a_B sig_type=std_logic lab=VDD}
T {gated by ACLK, shapes the word-line pulse} 680 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1500 0 0 {name=MPD3_b L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 1 {name=l_MPD3_b_D sig_type=std_logic lab=Y3_N}
C {lab_pin.sym} 1020 1500 0 0 {name=l_MPD3_b_G sig_type=std_logic lab=A1}
C {lab_pin.sym} 1060 1470 0 1 {name=l_MPD3_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 1500 0 1 {name=l_MPD3_b_B sig_type=std_logic lab=VDD}
T {gated by ACLK, shapes the word-line pulse} 1100 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1500 0 0 {name=MPD3_c L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1530 0 1 {name=l_MPD3_c_D sig_type=std_logic lab=Y3_N}
C {lab_pin.sym} 1440 1500 0 0 {name=l_MPD3_c_G sig_type=std_logic lab=A0}
C {lab_pin.sym} 1480 1470 0 1 {name=l_MPD3_c_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 1500 0 1 {name=l_MPD3_c_B sig_type=std_logic lab=VDD}
T {gated by ACLK, shapes the word-line pulse} 1520 1540 0 0 0.2 0.2 {}
