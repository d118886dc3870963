v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_latch - typed out by xschem/draw.py from xschem/cells.py} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=SN}
C {ipin.sym} 0 20 0 0 {name=p1 lab=SNB}
C {ipin.sym} 0 40 0 0 {name=p2 lab=SAE}
C {ipin.sym} 0 60 0 0 {name=p3 lab=QRST}
C {opin.sym} 0 80 0 0 {name=p4 lab=Q}
C {iopin.sym} 0 100 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 0 120 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 140 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNR L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_MNR_D sig_type=std_logic lab=reset}
C {lab_pin.sym} 180 200 0 0 {name=l_MNR_G sig_type=std_logic lab=SN}
C {lab_pin.sym} 220 230 0 1 {name=l_MNR_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l_MNR_B sig_type=std_logic lab=VSS}
T {skewed low, so the common dip is ignored} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MPR L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MPR_D sig_type=std_logic lab=reset}
C {lab_pin.sym} 600 200 0 0 {name=l_MPR_G sig_type=std_logic lab=SN}
C {lab_pin.sym} 640 170 0 1 {name=l_MPR_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 200 0 1 {name=l_MPR_B sig_type=std_logic lab=VDD}
T {skewed low, so the common dip is ignored} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNS L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l_MNS_D sig_type=std_logic lab=set}
C {lab_pin.sym} 1020 200 0 0 {name=l_MNS_G sig_type=std_logic lab=SNB}
C {lab_pin.sym} 1060 230 0 1 {name=l_MNS_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l_MNS_B sig_type=std_logic lab=VSS}
T {skewed low, so the common dip is ignored} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MPS L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l_MPS_D sig_type=std_logic lab=set}
C {lab_pin.sym} 1440 200 0 0 {name=l_MPS_G sig_type=std_logic lab=SNB}
C {lab_pin.sym} 1480 170 0 1 {name=l_MPS_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 200 0 1 {name=l_MPS_B sig_type=std_logic lab=VDD}
T {skewed low, so the common dip is ignored} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MNSE_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l_MNSE_a_D sig_type=std_logic lab=set_n}
C {lab_pin.sym} 180 460 0 0 {name=l_MNSE_a_G sig_type=std_logic lab=set}
C {lab_pin.sym} 220 490 0 1 {name=l_MNSE_a_S sig_type=std_logic lab=SE_n0}
C {lab_pin.sym} 220 460 0 1 {name=l_MNSE_a_B sig_type=std_logic lab=VSS}
T {set only while SAE is high} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 460 0 0 {name=MNSE_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 430 0 1 {name=l_MNSE_b_D sig_type=std_logic lab=SE_n0}
C {lab_pin.sym} 600 460 0 0 {name=l_MNSE_b_G sig_type=std_logic lab=SAE}
C {lab_pin.sym} 640 490 0 1 {name=l_MNSE_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 460 0 1 {name=l_MNSE_b_B sig_type=std_logic lab=VSS}
T {set only while SAE is high} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 460 0 0 {name=MPSE_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l_MPSE_a_D sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1020 460 0 0 {name=l_MPSE_a_G sig_type=std_logic lab=set}
C {lab_pin.sym} 1060 430 0 1 {name=l_MPSE_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 460 0 1 {name=l_MPSE_a_B sig_type=std_logic lab=VDD}
T {set only while SAE is high} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 460 0 0 {name=MPSE_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l_MPSE_b_D sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1440 460 0 0 {name=l_MPSE_b_G sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1480 430 0 1 {name=l_MPSE_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 460 0 1 {name=l_MPSE_b_B sig_type=std_logic lab=VDD}
T {set only while SAE is high} 1520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MNRE_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l_MNRE_a_D sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 180 720 0 0 {name=l_MNRE_a_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 220 750 0 1 {name=l_MNRE_a_S sig_type=std_logic lab=re_n}
C {lab_pin.sym} 220 720 0 1 {name=l_MNRE_a_B sig_type=std_logic lab=VSS}
T {reset only while SAE is high} 260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 720 0 0 {name=MNRE_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 690 0 1 {name=l_MNRE_b_D sig_type=std_logic lab=re_n}
C {lab_pin.sym} 600 720 0 0 {name=l_MNRE_b_G sig_type=std_logic lab=SAE}
C {lab_pin.sym} 640 750 0 1 {name=l_MNRE_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 720 0 1 {name=l_MNRE_b_B sig_type=std_logic lab=VSS}
T {reset only while SAE is high} 680 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=MNRE_c L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l_MNRE_c_D sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1020 720 0 0 {name=l_MNRE_c_G sig_type=std_logic lab=QRST}
C {lab_pin.sym} 1060 750 0 1 {name=l_MNRE_c_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 720 0 1 {name=l_MNRE_c_B sig_type=std_logic lab=VSS}
T {QRST clears the latch} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 720 0 0 {name=MPRE_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l_MPRE_a_D sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1440 720 0 0 {name=l_MPRE_a_G sig_type=std_logic lab=reset}
C {lab_pin.sym} 1480 690 0 1 {name=l_MPRE_a_S sig_type=std_logic lab=re_p}
C {lab_pin.sym} 1480 720 0 1 {name=l_MPRE_a_B sig_type=std_logic lab=VDD}
T {reset only while SAE is high} 1520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=MPRE_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l_MPRE_b_D sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 180 980 0 0 {name=l_MPRE_b_G sig_type=std_logic lab=SAE}
C {lab_pin.sym} 220 950 0 1 {name=l_MPRE_b_S sig_type=std_logic lab=re_p}
C {lab_pin.sym} 220 980 0 1 {name=l_MPRE_b_B sig_type=std_logic lab=VDD}
T {reset only while SAE is high} 260 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 980 0 0 {name=MPRE_c L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l_MPRE_c_D sig_type=std_logic lab=re_p}
C {lab_pin.sym} 600 980 0 0 {name=l_MPRE_c_G sig_type=std_logic lab=QRST}
C {lab_pin.sym} 640 950 0 1 {name=l_MPRE_c_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 980 0 1 {name=l_MPRE_c_B sig_type=std_logic lab=VDD}
T {QRST clears the latch} 680 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=MNX_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l_MNX_a_D sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 980 0 0 {name=l_MNX_a_G sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1060 1010 0 1 {name=l_MNX_a_S sig_type=std_logic lab=X_n0}
C {lab_pin.sym} 1060 980 0 1 {name=l_MNX_a_B sig_type=std_logic lab=VSS}
T {NAND latch, both nodes driven} 1100 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 980 0 0 {name=MNX_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 950 0 1 {name=l_MNX_b_D sig_type=std_logic lab=X_n0}
C {lab_pin.sym} 1440 980 0 0 {name=l_MNX_b_G sig_type=std_logic lab=xb}
C {lab_pin.sym} 1480 1010 0 1 {name=l_MNX_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 980 0 1 {name=l_MNX_b_B sig_type=std_logic lab=VSS}
T {NAND latch, both nodes driven} 1520 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1240 0 0 {name=MPX_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l_MPX_a_D sig_type=std_logic lab=x}
C {lab_pin.sym} 180 1240 0 0 {name=l_MPX_a_G sig_type=std_logic lab=set_n}
C {lab_pin.sym} 220 1210 0 1 {name=l_MPX_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 220 1240 0 1 {name=l_MPX_a_B sig_type=std_logic lab=VDD}
T {NAND latch, both nodes driven} 260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1240 0 0 {name=MPX_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l_MPX_b_D sig_type=std_logic lab=x}
C {lab_pin.sym} 600 1240 0 0 {name=l_MPX_b_G sig_type=std_logic lab=xb}
C {lab_pin.sym} 640 1210 0 1 {name=l_MPX_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 1240 0 1 {name=l_MPX_b_B sig_type=std_logic lab=VDD}
T {NAND latch, both nodes driven} 680 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=MNXB_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1210 0 1 {name=l_MNXB_a_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 1020 1240 0 0 {name=l_MNXB_a_G sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 1060 1270 0 1 {name=l_MNXB_a_S sig_type=std_logic lab=XB_n0}
C {lab_pin.sym} 1060 1240 0 1 {name=l_MNXB_a_B sig_type=std_logic lab=VSS}
T {NAND latch, both nodes driven} 1100 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1240 0 0 {name=MNXB_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1210 0 1 {name=l_MNXB_b_D sig_type=std_logic lab=XB_n0}
C {lab_pin.sym} 1440 1240 0 0 {name=l_MNXB_b_G sig_type=std_logic lab=x}
C {lab_pin.sym} 1480 1270 0 1 {name=l_MNXB_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1240 0 1 {name=l_MNXB_b_B sig_type=std_logic lab=VSS}
T {NAND latch, both nodes driven} 1520 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MPXB_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l_MPXB_a_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 180 1500 0 0 {name=l_MPXB_a_G sig_type=std_logic lab=reset_n}
C {lab_pin.sym} 220 1470 0 1 {name=l_MPXB_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 220 1500 0 1 {name=l_MPXB_a_B sig_type=std_logic lab=VDD}
T {NAND latch, both nodes driven} 260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1500 0 0 {name=MPXB_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1530 0 1 {name=l_MPXB_b_D sig_type=std_logic lab=xb}
C {lab_pin.sym} 600 1500 0 0 {name=l_MPXB_b_G sig_type=std_logic lab=x}
C {lab_pin.sym} 640 1470 0 1 {name=l_MPXB_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 1500 0 1 {name=l_MPXB_b_B sig_type=std_logic lab=VDD}
T {NAND latch, both nodes driven} 680 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1500 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l_MNB_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 1500 0 0 {name=l_MNB_G sig_type=std_logic lab=xb}
C {lab_pin.sym} 1060 1530 0 1 {name=l_MNB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1500 0 1 {name=l_MNB_B sig_type=std_logic lab=VSS}
T {drives inv_2 and 20 fF} 1100 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1500 0 0 {name=MPB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1530 0 1 {name=l_MPB_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 1440 1500 0 0 {name=l_MPB_G sig_type=std_logic lab=xb}
C {lab_pin.sym} 1480 1470 0 1 {name=l_MPB_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 1500 0 1 {name=l_MPB_B sig_type=std_logic lab=VDD}
T {drives inv_2 and 20 fF} 1520 1540 0 0 0.2 0.2 {}
