v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {control - typed out by xschem/draw.py from xschem/cells.py} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=CLK}
C {ipin.sym} 0 20 0 0 {name=p1 lab=EN}
C {ipin.sym} 0 40 0 0 {name=p2 lab=WE}
C {ipin.sym} 0 60 0 0 {name=p3 lab=WEB}
C {ipin.sym} 0 80 0 0 {name=p4 lab=RD_N}
C {opin.sym} 0 100 0 0 {name=p5 lab=RCLK}
C {opin.sym} 0 120 0 0 {name=p6 lab=WCLK}
C {opin.sym} 0 140 0 0 {name=p7 lab=ACLK}
C {opin.sym} 0 160 0 0 {name=p8 lab=PCH_N}
C {opin.sym} 0 180 0 0 {name=p9 lab=G}
C {opin.sym} 0 200 0 0 {name=p10 lab=GB}
C {opin.sym} 0 220 0 0 {name=p11 lab=GD}
C {opin.sym} 0 240 0 0 {name=p12 lab=GDB}
C {iopin.sym} 0 260 0 0 {name=p13 lab=VDDP}
C {iopin.sym} 0 280 0 0 {name=p14 lab=VDD}
C {iopin.sym} 0 300 0 0 {name=p15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNC L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_MNC_D sig_type=std_logic lab=clkn}
C {lab_pin.sym} 180 200 0 0 {name=l_MNC_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 220 230 0 1 {name=l_MNC_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l_MNC_B sig_type=std_logic lab=VSS}
T {short path closes the latches} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MPC L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MPC_D sig_type=std_logic lab=clkn}
C {lab_pin.sym} 600 200 0 0 {name=l_MPC_G sig_type=std_logic lab=CLK}
C {lab_pin.sym} 640 170 0 1 {name=l_MPC_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 200 0 1 {name=l_MPC_B sig_type=std_logic lab=VDD}
T {short path closes the latches} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNC2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l_MNC2_D sig_type=std_logic lab=clki}
C {lab_pin.sym} 1020 200 0 0 {name=l_MNC2_G sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1060 230 0 1 {name=l_MNC2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l_MNC2_B sig_type=std_logic lab=VSS}
T {gating clock} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MPC2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l_MPC2_D sig_type=std_logic lab=clki}
C {lab_pin.sym} 1440 200 0 0 {name=l_MPC2_G sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1480 170 0 1 {name=l_MPC2_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 200 0 1 {name=l_MPC2_B sig_type=std_logic lab=VDD}
T {gating clock} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MNR_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l_MNR_a_D sig_type=std_logic lab=rclk_n}
C {lab_pin.sym} 180 460 0 0 {name=l_MNR_a_G sig_type=std_logic lab=clki}
C {lab_pin.sym} 220 490 0 1 {name=l_MNR_a_S sig_type=std_logic lab=R_n0}
C {lab_pin.sym} 220 460 0 1 {name=l_MNR_a_B sig_type=std_logic lab=VSS}
T {read clock gate} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 460 0 0 {name=MNR_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 430 0 1 {name=l_MNR_b_D sig_type=std_logic lab=R_n0}
C {lab_pin.sym} 600 460 0 0 {name=l_MNR_b_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 640 490 0 1 {name=l_MNR_b_S sig_type=std_logic lab=R_n1}
C {lab_pin.sym} 640 460 0 1 {name=l_MNR_b_B sig_type=std_logic lab=VSS}
T {read clock gate} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=MNR_c L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l_MNR_c_D sig_type=std_logic lab=R_n1}
C {lab_pin.sym} 1020 460 0 0 {name=l_MNR_c_G sig_type=std_logic lab=WEB}
C {lab_pin.sym} 1060 490 0 1 {name=l_MNR_c_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 460 0 1 {name=l_MNR_c_B sig_type=std_logic lab=VSS}
T {read clock gate} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 460 0 0 {name=MPR_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l_MPR_a_D sig_type=std_logic lab=rclk_n}
C {lab_pin.sym} 1440 460 0 0 {name=l_MPR_a_G sig_type=std_logic lab=clki}
C {lab_pin.sym} 1480 430 0 1 {name=l_MPR_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 460 0 1 {name=l_MPR_a_B sig_type=std_logic lab=VDD}
T {read clock gate} 1520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MPR_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l_MPR_b_D sig_type=std_logic lab=rclk_n}
C {lab_pin.sym} 180 720 0 0 {name=l_MPR_b_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 690 0 1 {name=l_MPR_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 220 720 0 1 {name=l_MPR_b_B sig_type=std_logic lab=VDD}
T {read clock gate} 260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 720 0 0 {name=MPR_c L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l_MPR_c_D sig_type=std_logic lab=rclk_n}
C {lab_pin.sym} 600 720 0 0 {name=l_MPR_c_G sig_type=std_logic lab=WEB}
C {lab_pin.sym} 640 690 0 1 {name=l_MPR_c_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 720 0 1 {name=l_MPR_c_B sig_type=std_logic lab=VDD}
T {read clock gate} 680 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=MNW_a L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l_MNW_a_D sig_type=std_logic lab=wclk_n}
C {lab_pin.sym} 1020 720 0 0 {name=l_MNW_a_G sig_type=std_logic lab=clki}
C {lab_pin.sym} 1060 750 0 1 {name=l_MNW_a_S sig_type=std_logic lab=W_n0}
C {lab_pin.sym} 1060 720 0 1 {name=l_MNW_a_B sig_type=std_logic lab=VSS}
T {write clock gate} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 720 0 0 {name=MNW_b L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 690 0 1 {name=l_MNW_b_D sig_type=std_logic lab=W_n0}
C {lab_pin.sym} 1440 720 0 0 {name=l_MNW_b_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1480 750 0 1 {name=l_MNW_b_S sig_type=std_logic lab=W_n1}
C {lab_pin.sym} 1480 720 0 1 {name=l_MNW_b_B sig_type=std_logic lab=VSS}
T {write clock gate} 1520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=MNW_c L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l_MNW_c_D sig_type=std_logic lab=W_n1}
C {lab_pin.sym} 180 980 0 0 {name=l_MNW_c_G sig_type=std_logic lab=WE}
C {lab_pin.sym} 220 1010 0 1 {name=l_MNW_c_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 980 0 1 {name=l_MNW_c_B sig_type=std_logic lab=VSS}
T {write clock gate} 260 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 980 0 0 {name=MPW_a L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l_MPW_a_D sig_type=std_logic lab=wclk_n}
C {lab_pin.sym} 600 980 0 0 {name=l_MPW_a_G sig_type=std_logic lab=clki}
C {lab_pin.sym} 640 950 0 1 {name=l_MPW_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 980 0 1 {name=l_MPW_a_B sig_type=std_logic lab=VDD}
T {write clock gate} 680 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 980 0 0 {name=MPW_b L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l_MPW_b_D sig_type=std_logic lab=wclk_n}
C {lab_pin.sym} 1020 980 0 0 {name=l_MPW_b_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 1060 950 0 1 {name=l_MPW_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 980 0 1 {name=l_MPW_b_B sig_type=std_logic lab=VDD}
T {write clock gate} 1100 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 980 0 0 {name=MPW_c L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1010 0 1 {name=l_MPW_c_D sig_type=std_logic lab=wclk_n}
C {lab_pin.sym} 1440 980 0 0 {name=l_MPW_c_G sig_type=std_logic lab=WE}
C {lab_pin.sym} 1480 950 0 1 {name=l_MPW_c_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 980 0 1 {name=l_MPW_c_B sig_type=std_logic lab=VDD}
T {write clock gate} 1520 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=MNRB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1210 0 1 {name=l_MNRB_D sig_type=std_logic lab=RCLK}
C {lab_pin.sym} 180 1240 0 0 {name=l_MNRB_G sig_type=std_logic lab=rclk_n}
C {lab_pin.sym} 220 1270 0 1 {name=l_MNRB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1240 0 1 {name=l_MNRB_B sig_type=std_logic lab=VSS}
T {drives the SAE chain} 260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1240 0 0 {name=MPRB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l_MPRB_D sig_type=std_logic lab=RCLK}
C {lab_pin.sym} 600 1240 0 0 {name=l_MPRB_G sig_type=std_logic lab=rclk_n}
C {lab_pin.sym} 640 1210 0 1 {name=l_MPRB_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 1240 0 1 {name=l_MPRB_B sig_type=std_logic lab=VDD}
T {drives the SAE chain} 680 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=MNWB L=0.15 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1210 0 1 {name=l_MNWB_D sig_type=std_logic lab=WCLK}
C {lab_pin.sym} 1020 1240 0 0 {name=l_MNWB_G sig_type=std_logic lab=wclk_n}
C {lab_pin.sym} 1060 1270 0 1 {name=l_MNWB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1240 0 1 {name=l_MNWB_B sig_type=std_logic lab=VSS}
T {drives 16 write drivers} 1100 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1240 0 0 {name=MPWB L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 1 {name=l_MPWB_D sig_type=std_logic lab=WCLK}
C {lab_pin.sym} 1440 1240 0 0 {name=l_MPWB_G sig_type=std_logic lab=wclk_n}
C {lab_pin.sym} 1480 1210 0 1 {name=l_MPWB_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 1240 0 1 {name=l_MPWB_B sig_type=std_logic lab=VDD}
T {drives 16 write drivers} 1520 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MNA_a L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l_MNA_a_D sig_type=std_logic lab=ACLK}
C {lab_pin.sym} 180 1500 0 0 {name=l_MNA_a_G sig_type=std_logic lab=RD_N}
C {lab_pin.sym} 220 1530 0 1 {name=l_MNA_a_S sig_type=std_logic lab=A_n0}
C {lab_pin.sym} 220 1500 0 1 {name=l_MNA_a_B sig_type=std_logic lab=VSS}
T {drives the gated predecoder} 260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1500 0 0 {name=MNA_b L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1470 0 1 {name=l_MNA_b_D sig_type=std_logic lab=A_n0}
C {lab_pin.sym} 600 1500 0 0 {name=l_MNA_b_G sig_type=std_logic lab=wclk_n}
C {lab_pin.sym} 640 1530 0 1 {name=l_MNA_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1500 0 1 {name=l_MNA_b_B sig_type=std_logic lab=VSS}
T {drives the gated predecoder} 680 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1500 0 0 {name=MPA_a L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1530 0 1 {name=l_MPA_a_D sig_type=std_logic lab=ACLK}
C {lab_pin.sym} 1020 1500 0 0 {name=l_MPA_a_G sig_type=std_logic lab=RD_N}
C {lab_pin.sym} 1060 1470 0 1 {name=l_MPA_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 1500 0 1 {name=l_MPA_a_B sig_type=std_logic lab=VDD}
T {drives the gated predecoder} 1100 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1500 0 0 {name=MPA_b L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1530 0 1 {name=l_MPA_b_D sig_type=std_logic lab=ACLK}
C {lab_pin.sym} 1440 1500 0 0 {name=l_MPA_b_G sig_type=std_logic lab=wclk_n}
C {lab_pin.sym} 1480 1470 0 1 {name=l_MPA_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 1500 0 1 {name=l_MPA_b_B sig_type=std_logic lab=VDD}
T {drives the gated predecoder} 1520 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1760 0 0 {name=MNP1_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1730 0 1 {name=l_MNP1_a_D sig_type=std_logic lab=busy}
C {lab_pin.sym} 180 1760 0 0 {name=l_MNP1_a_G sig_type=std_logic lab=rclk_n}
C {lab_pin.sym} 220 1790 0 1 {name=l_MNP1_a_S sig_type=std_logic lab=P1_n0}
C {lab_pin.sym} 220 1760 0 1 {name=l_MNP1_a_B sig_type=std_logic lab=VSS}
T {precharge off in any access} 260 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1760 0 0 {name=MNP1_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1730 0 1 {name=l_MNP1_b_D sig_type=std_logic lab=P1_n0}
C {lab_pin.sym} 600 1760 0 0 {name=l_MNP1_b_G sig_type=std_logic lab=wclk_n}
C {lab_pin.sym} 640 1790 0 1 {name=l_MNP1_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1760 0 1 {name=l_MNP1_b_B sig_type=std_logic lab=VSS}
T {precharge off in any access} 680 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1760 0 0 {name=MPP1_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 1 {name=l_MPP1_a_D sig_type=std_logic lab=busy}
C {lab_pin.sym} 1020 1760 0 0 {name=l_MPP1_a_G sig_type=std_logic lab=rclk_n}
C {lab_pin.sym} 1060 1730 0 1 {name=l_MPP1_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 1760 0 1 {name=l_MPP1_a_B sig_type=std_logic lab=VDD}
T {precharge off in any access} 1100 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1760 0 0 {name=MPP1_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1790 0 1 {name=l_MPP1_b_D sig_type=std_logic lab=busy}
C {lab_pin.sym} 1440 1760 0 0 {name=l_MPP1_b_G sig_type=std_logic lab=wclk_n}
C {lab_pin.sym} 1480 1730 0 1 {name=l_MPP1_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 1760 0 1 {name=l_MPP1_b_B sig_type=std_logic lab=VDD}
T {precharge off in any access} 1520 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2020 0 0 {name=MNP2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1990 0 1 {name=l_MNP2_D sig_type=std_logic lab=idle}
C {lab_pin.sym} 180 2020 0 0 {name=l_MNP2_G sig_type=std_logic lab=busy}
C {lab_pin.sym} 220 2050 0 1 {name=l_MNP2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2020 0 1 {name=l_MNP2_B sig_type=std_logic lab=VSS}
T {precharge buffer} 260 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2020 0 0 {name=MPP2 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2050 0 1 {name=l_MPP2_D sig_type=std_logic lab=idle}
C {lab_pin.sym} 600 2020 0 0 {name=l_MPP2_G sig_type=std_logic lab=busy}
C {lab_pin.sym} 640 1990 0 1 {name=l_MPP2_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 2020 0 1 {name=l_MPP2_B sig_type=std_logic lab=VDD}
T {precharge buffer} 680 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2020 0 0 {name=MNP3 L=0.15 W=1.5 nf=2 mult=1 ad=0.2175 as=0.435 pd=2.08 ps=4.16 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1990 0 1 {name=l_MNP3_D sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 1020 2020 0 0 {name=l_MNP3_G sig_type=std_logic lab=idle}
C {lab_pin.sym} 1060 2050 0 1 {name=l_MNP3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2020 0 1 {name=l_MNP3_B sig_type=std_logic lab=VSS}
T {drives 16 precharge cells ahead of the word line} 1100 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2020 0 0 {name=MPP3 L=0.15 W=3 nf=2 mult=1 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2050 0 1 {name=l_MPP3_D sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 1440 2020 0 0 {name=l_MPP3_G sig_type=std_logic lab=idle}
C {lab_pin.sym} 1480 1990 0 1 {name=l_MPP3_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 2020 0 1 {name=l_MPP3_B sig_type=std_logic lab=VDD}
T {drives 16 precharge cells ahead of the word line} 1520 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2280 0 0 {name=MNH0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2250 0 1 {name=l_MNH0_D sig_type=std_logic lab=H0}
C {lab_pin.sym} 180 2280 0 0 {name=l_MNH0_G sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 220 2310 0 1 {name=l_MNH0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2280 0 1 {name=l_MNH0_B sig_type=std_logic lab=VSS}
T {outlasts the word line fall} 260 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2280 0 0 {name=MPH0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2310 0 1 {name=l_MPH0_D sig_type=std_logic lab=H0}
C {lab_pin.sym} 600 2280 0 0 {name=l_MPH0_G sig_type=std_logic lab=PCH_N}
C {lab_pin.sym} 640 2250 0 1 {name=l_MPH0_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 2280 0 1 {name=l_MPH0_B sig_type=std_logic lab=VDD}
T {outlasts the word line fall} 680 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2280 0 0 {name=MNH1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2250 0 1 {name=l_MNH1_D sig_type=std_logic lab=H1}
C {lab_pin.sym} 1020 2280 0 0 {name=l_MNH1_G sig_type=std_logic lab=H0}
C {lab_pin.sym} 1060 2310 0 1 {name=l_MNH1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2280 0 1 {name=l_MNH1_B sig_type=std_logic lab=VSS}
T {outlasts the word line fall} 1100 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2280 0 0 {name=MPH1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2310 0 1 {name=l_MPH1_D sig_type=std_logic lab=H1}
C {lab_pin.sym} 1440 2280 0 0 {name=l_MPH1_G sig_type=std_logic lab=H0}
C {lab_pin.sym} 1480 2250 0 1 {name=l_MPH1_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 2280 0 1 {name=l_MPH1_B sig_type=std_logic lab=VDD}
T {outlasts the word line fall} 1520 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2540 0 0 {name=MNH2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2510 0 1 {name=l_MNH2_D sig_type=std_logic lab=H2}
C {lab_pin.sym} 180 2540 0 0 {name=l_MNH2_G sig_type=std_logic lab=H1}
C {lab_pin.sym} 220 2570 0 1 {name=l_MNH2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2540 0 1 {name=l_MNH2_B sig_type=std_logic lab=VSS}
T {outlasts the word line fall} 260 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2540 0 0 {name=MPH2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2570 0 1 {name=l_MPH2_D sig_type=std_logic lab=H2}
C {lab_pin.sym} 600 2540 0 0 {name=l_MPH2_G sig_type=std_logic lab=H1}
C {lab_pin.sym} 640 2510 0 1 {name=l_MPH2_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 2540 0 1 {name=l_MPH2_B sig_type=std_logic lab=VDD}
T {outlasts the word line fall} 680 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2540 0 0 {name=MNH3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2510 0 1 {name=l_MNH3_D sig_type=std_logic lab=busy_late}
C {lab_pin.sym} 1020 2540 0 0 {name=l_MNH3_G sig_type=std_logic lab=H2}
C {lab_pin.sym} 1060 2570 0 1 {name=l_MNH3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2540 0 1 {name=l_MNH3_B sig_type=std_logic lab=VSS}
T {outlasts the word line fall} 1100 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2540 0 0 {name=MPH3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2570 0 1 {name=l_MPH3_D sig_type=std_logic lab=busy_late}
C {lab_pin.sym} 1440 2540 0 0 {name=l_MPH3_G sig_type=std_logic lab=H2}
C {lab_pin.sym} 1480 2510 0 1 {name=l_MPH3_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 2540 0 1 {name=l_MPH3_B sig_type=std_logic lab=VDD}
T {outlasts the word line fall} 1520 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2800 0 0 {name=MNH4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2770 0 1 {name=l_MNH4_D sig_type=std_logic lab=done}
C {lab_pin.sym} 180 2800 0 0 {name=l_MNH4_G sig_type=std_logic lab=busy_late}
C {lab_pin.sym} 220 2830 0 1 {name=l_MNH4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2800 0 1 {name=l_MNH4_B sig_type=std_logic lab=VSS}
T {latch reopen} 260 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2800 0 0 {name=MPH4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2830 0 1 {name=l_MPH4_D sig_type=std_logic lab=done}
C {lab_pin.sym} 600 2800 0 0 {name=l_MPH4_G sig_type=std_logic lab=busy_late}
C {lab_pin.sym} 640 2770 0 1 {name=l_MPH4_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 2800 0 1 {name=l_MPH4_B sig_type=std_logic lab=VDD}
T {latch reopen} 680 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2800 0 0 {name=MNG_a L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 1 {name=l_MNG_a_D sig_type=std_logic lab=GB}
C {lab_pin.sym} 1020 2800 0 0 {name=l_MNG_a_G sig_type=std_logic lab=clkn}
C {lab_pin.sym} 1060 2830 0 1 {name=l_MNG_a_S sig_type=std_logic lab=G_n0}
C {lab_pin.sym} 1060 2800 0 1 {name=l_MNG_a_B sig_type=std_logic lab=VSS}
T {closes 22 latches in writes, six in reads} 1100 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2800 0 0 {name=MNG_b L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2770 0 1 {name=l_MNG_b_D sig_type=std_logic lab=G_n0}
C {lab_pin.sym} 1440 2800 0 0 {name=l_MNG_b_G sig_type=std_logic lab=done}
C {lab_pin.sym} 1480 2830 0 1 {name=l_MNG_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2800 0 1 {name=l_MNG_b_B sig_type=std_logic lab=VSS}
T {closes 22 latches in writes, six in reads} 1520 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3060 0 0 {name=MPG_a L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3090 0 1 {name=l_MPG_a_D sig_type=std_logic lab=GB}
C {lab_pin.sym} 180 3060 0 0 {name=l_MPG_a_G sig_type=std_logic lab=clkn}
C {lab_pin.sym} 220 3030 0 1 {name=l_MPG_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 220 3060 0 1 {name=l_MPG_a_B sig_type=std_logic lab=VDD}
T {closes 22 latches in writes, six in reads} 260 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3060 0 0 {name=MPG_b L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3090 0 1 {name=l_MPG_b_D sig_type=std_logic lab=GB}
C {lab_pin.sym} 600 3060 0 0 {name=l_MPG_b_G sig_type=std_logic lab=done}
C {lab_pin.sym} 640 3030 0 1 {name=l_MPG_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 3060 0 1 {name=l_MPG_b_B sig_type=std_logic lab=VDD}
T {closes 22 latches in writes, six in reads} 680 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3060 0 0 {name=MNGI L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3030 0 1 {name=l_MNGI_D sig_type=std_logic lab=G}
C {lab_pin.sym} 1020 3060 0 0 {name=l_MNGI_G sig_type=std_logic lab=GB}
C {lab_pin.sym} 1060 3090 0 1 {name=l_MNGI_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 3060 0 1 {name=l_MNGI_B sig_type=std_logic lab=VSS}
T {closes 22 latches in writes, six in reads} 1100 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3060 0 0 {name=MPGI L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3090 0 1 {name=l_MPGI_D sig_type=std_logic lab=G}
C {lab_pin.sym} 1440 3060 0 0 {name=l_MPGI_G sig_type=std_logic lab=GB}
C {lab_pin.sym} 1480 3030 0 1 {name=l_MPGI_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 3060 0 1 {name=l_MPGI_B sig_type=std_logic lab=VDD}
T {closes 22 latches in writes, six in reads} 1520 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3320 0 0 {name=MNGT L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3290 0 1 {name=l_MNGT_D sig_type=std_logic lab=GDB}
C {lab_pin.sym} 180 3320 0 0 {name=l_MNGT_G sig_type=std_logic lab=WE}
C {lab_pin.sym} 220 3350 0 1 {name=l_MNGT_S sig_type=std_logic lab=GB}
C {lab_pin.sym} 220 3320 0 1 {name=l_MNGT_B sig_type=std_logic lab=VSS}
T {GB passed to the data latches in writes} 260 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3320 0 0 {name=MPGT L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3350 0 1 {name=l_MPGT_D sig_type=std_logic lab=GDB}
C {lab_pin.sym} 600 3320 0 0 {name=l_MPGT_G sig_type=std_logic lab=WEB}
C {lab_pin.sym} 640 3290 0 1 {name=l_MPGT_S sig_type=std_logic lab=GB}
C {lab_pin.sym} 640 3320 0 1 {name=l_MPGT_B sig_type=std_logic lab=VDD}
T {GB passed to the data latches in writes} 680 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3320 0 0 {name=MNGO L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3290 0 1 {name=l_MNGO_D sig_type=std_logic lab=GDB}
C {lab_pin.sym} 1020 3320 0 0 {name=l_MNGO_G sig_type=std_logic lab=WEB}
C {lab_pin.sym} 1060 3350 0 1 {name=l_MNGO_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 3320 0 1 {name=l_MNGO_B sig_type=std_logic lab=VSS}
T {data latches held open in reads} 1100 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3320 0 0 {name=MNDT L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3290 0 1 {name=l_MNDT_D sig_type=std_logic lab=GD}
C {lab_pin.sym} 1440 3320 0 0 {name=l_MNDT_G sig_type=std_logic lab=WE}
C {lab_pin.sym} 1480 3350 0 1 {name=l_MNDT_S sig_type=std_logic lab=G}
C {lab_pin.sym} 1480 3320 0 1 {name=l_MNDT_B sig_type=std_logic lab=VSS}
T {G passed to the data latches in writes} 1520 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3580 0 0 {name=MPDT L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3610 0 1 {name=l_MPDT_D sig_type=std_logic lab=GD}
C {lab_pin.sym} 180 3580 0 0 {name=l_MPDT_G sig_type=std_logic lab=WEB}
C {lab_pin.sym} 220 3550 0 1 {name=l_MPDT_S sig_type=std_logic lab=G}
C {lab_pin.sym} 220 3580 0 1 {name=l_MPDT_B sig_type=std_logic lab=VDD}
T {G passed to the data latches in writes} 260 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3580 0 0 {name=MPDO L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3610 0 1 {name=l_MPDO_D sig_type=std_logic lab=GD}
C {lab_pin.sym} 600 3580 0 0 {name=l_MPDO_G sig_type=std_logic lab=WE}
C {lab_pin.sym} 640 3550 0 1 {name=l_MPDO_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 3580 0 1 {name=l_MPDO_B sig_type=std_logic lab=VDD}
T {data latches held open in reads} 680 3620 0 0 0.2 0.2 {}
