v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_latch - typed out by xschem/draw.py from xschem/cells.py} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=D}
C {ipin.sym} 0 20 0 0 {name=p1 lab=G}
C {ipin.sym} 0 40 0 0 {name=p2 lab=GB}
C {ipin.sym} 0 60 0 0 {name=p3 lab=RST}
C {opin.sym} 0 80 0 0 {name=p4 lab=Q}
C {opin.sym} 0 100 0 0 {name=p5 lab=QB}
C {iopin.sym} 0 120 0 0 {name=p6 lab=VDDP}
C {iopin.sym} 0 140 0 0 {name=p7 lab=VDD}
C {iopin.sym} 0 160 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNIN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_MNIN_D sig_type=std_logic lab=din1}
C {lab_pin.sym} 180 200 0 0 {name=l_MNIN_G sig_type=std_logic lab=D}
C {lab_pin.sym} 220 230 0 1 {name=l_MNIN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l_MNIN_B sig_type=std_logic lab=VSS}
T {input stage, small pin load} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MPIN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MPIN_D sig_type=std_logic lab=din1}
C {lab_pin.sym} 600 200 0 0 {name=l_MPIN_G sig_type=std_logic lab=D}
C {lab_pin.sym} 640 170 0 1 {name=l_MPIN_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 200 0 1 {name=l_MPIN_B sig_type=std_logic lab=VDD}
T {input stage, small pin load} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNID0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l_MNID0_D sig_type=std_logic lab=ID0}
C {lab_pin.sym} 1020 200 0 0 {name=l_MNID0_G sig_type=std_logic lab=din1}
C {lab_pin.sym} 1060 230 0 1 {name=l_MNID0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l_MNID0_B sig_type=std_logic lab=VSS}
T {delays D past the latch closing, negative hold} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MPID0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l_MPID0_D sig_type=std_logic lab=ID0}
C {lab_pin.sym} 1440 200 0 0 {name=l_MPID0_G sig_type=std_logic lab=din1}
C {lab_pin.sym} 1480 170 0 1 {name=l_MPID0_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 200 0 1 {name=l_MPID0_B sig_type=std_logic lab=VDD}
T {delays D past the latch closing, negative hold} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MNID1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l_MNID1_D sig_type=std_logic lab=ID1}
C {lab_pin.sym} 180 460 0 0 {name=l_MNID1_G sig_type=std_logic lab=ID0}
C {lab_pin.sym} 220 490 0 1 {name=l_MNID1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=l_MNID1_B sig_type=std_logic lab=VSS}
T {delays D past the latch closing, negative hold} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 460 0 0 {name=MPID1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l_MPID1_D sig_type=std_logic lab=ID1}
C {lab_pin.sym} 600 460 0 0 {name=l_MPID1_G sig_type=std_logic lab=ID0}
C {lab_pin.sym} 640 430 0 1 {name=l_MPID1_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 460 0 1 {name=l_MPID1_B sig_type=std_logic lab=VDD}
T {delays D past the latch closing, negative hold} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=MNID2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l_MNID2_D sig_type=std_logic lab=ID2}
C {lab_pin.sym} 1020 460 0 0 {name=l_MNID2_G sig_type=std_logic lab=ID1}
C {lab_pin.sym} 1060 490 0 1 {name=l_MNID2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 460 0 1 {name=l_MNID2_B sig_type=std_logic lab=VSS}
T {delays D past the latch closing, negative hold} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 460 0 0 {name=MPID2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l_MPID2_D sig_type=std_logic lab=ID2}
C {lab_pin.sym} 1440 460 0 0 {name=l_MPID2_G sig_type=std_logic lab=ID1}
C {lab_pin.sym} 1480 430 0 1 {name=l_MPID2_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 460 0 1 {name=l_MPID2_B sig_type=std_logic lab=VDD}
T {delays D past the latch closing, negative hold} 1520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MNID3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l_MNID3_D sig_type=std_logic lab=din}
C {lab_pin.sym} 180 720 0 0 {name=l_MNID3_G sig_type=std_logic lab=ID2}
C {lab_pin.sym} 220 750 0 1 {name=l_MNID3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 720 0 1 {name=l_MNID3_B sig_type=std_logic lab=VSS}
T {delays D past the latch closing, negative hold} 260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 720 0 0 {name=MPID3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l_MPID3_D sig_type=std_logic lab=din}
C {lab_pin.sym} 600 720 0 0 {name=l_MPID3_G sig_type=std_logic lab=ID2}
C {lab_pin.sym} 640 690 0 1 {name=l_MPID3_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 720 0 1 {name=l_MPID3_B sig_type=std_logic lab=VDD}
T {delays D past the latch closing, negative hold} 680 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=MNT L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l_MNT_D sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 720 0 0 {name=l_MNT_G sig_type=std_logic lab=G}
C {lab_pin.sym} 1060 750 0 1 {name=l_MNT_S sig_type=std_logic lab=din}
C {lab_pin.sym} 1060 720 0 1 {name=l_MNT_B sig_type=std_logic lab=VSS}
T {transmission gate} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 720 0 0 {name=MPT L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l_MPT_D sig_type=std_logic lab=x}
C {lab_pin.sym} 1440 720 0 0 {name=l_MPT_G sig_type=std_logic lab=GB}
C {lab_pin.sym} 1480 690 0 1 {name=l_MPT_S sig_type=std_logic lab=din}
C {lab_pin.sym} 1480 720 0 1 {name=l_MPT_B sig_type=std_logic lab=VDD}
T {transmission gate} 1520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=MPS_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l_MPS_a_D sig_type=std_logic lab=y}
C {lab_pin.sym} 180 980 0 0 {name=l_MPS_a_G sig_type=std_logic lab=x}
C {lab_pin.sym} 220 950 0 1 {name=l_MPS_a_S sig_type=std_logic lab=S_p0}
C {lab_pin.sym} 220 980 0 1 {name=l_MPS_a_B sig_type=std_logic lab=VDD}
T {storage NOR, RST forces Q low} 260 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 980 0 0 {name=MPS_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l_MPS_b_D sig_type=std_logic lab=S_p0}
C {lab_pin.sym} 600 980 0 0 {name=l_MPS_b_G sig_type=std_logic lab=RST}
C {lab_pin.sym} 640 950 0 1 {name=l_MPS_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 980 0 1 {name=l_MPS_b_B sig_type=std_logic lab=VDD}
T {storage NOR, RST forces Q low} 680 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=MNS_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l_MNS_a_D sig_type=std_logic lab=y}
C {lab_pin.sym} 1020 980 0 0 {name=l_MNS_a_G sig_type=std_logic lab=x}
C {lab_pin.sym} 1060 1010 0 1 {name=l_MNS_a_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 980 0 1 {name=l_MNS_a_B sig_type=std_logic lab=VSS}
T {storage NOR, RST forces Q low} 1100 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 980 0 0 {name=MNS_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 950 0 1 {name=l_MNS_b_D sig_type=std_logic lab=y}
C {lab_pin.sym} 1440 980 0 0 {name=l_MNS_b_G sig_type=std_logic lab=RST}
C {lab_pin.sym} 1480 1010 0 1 {name=l_MNS_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 980 0 1 {name=l_MNS_b_B sig_type=std_logic lab=VSS}
T {storage NOR, RST forces Q low} 1520 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1240 0 0 {name=MPF1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l_MPF1_D sig_type=std_logic lab=f1}
C {lab_pin.sym} 180 1240 0 0 {name=l_MPF1_G sig_type=std_logic lab=y}
C {lab_pin.sym} 220 1210 0 1 {name=l_MPF1_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 220 1240 0 1 {name=l_MPF1_B sig_type=std_logic lab=VDD}
T {keeper, on only when closed} 260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1240 0 0 {name=MPF2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l_MPF2_D sig_type=std_logic lab=x}
C {lab_pin.sym} 600 1240 0 0 {name=l_MPF2_G sig_type=std_logic lab=G}
C {lab_pin.sym} 640 1210 0 1 {name=l_MPF2_S sig_type=std_logic lab=f1}
C {lab_pin.sym} 640 1240 0 1 {name=l_MPF2_B sig_type=std_logic lab=VDD}
T {keeper, on only when closed} 680 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=MNF2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1210 0 1 {name=l_MNF2_D sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 1240 0 0 {name=l_MNF2_G sig_type=std_logic lab=GB}
C {lab_pin.sym} 1060 1270 0 1 {name=l_MNF2_S sig_type=std_logic lab=f2}
C {lab_pin.sym} 1060 1240 0 1 {name=l_MNF2_B sig_type=std_logic lab=VSS}
T {keeper, on only when closed} 1100 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1240 0 0 {name=MNF1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1210 0 1 {name=l_MNF1_D sig_type=std_logic lab=f2}
C {lab_pin.sym} 1440 1240 0 0 {name=l_MNF1_G sig_type=std_logic lab=y}
C {lab_pin.sym} 1480 1270 0 1 {name=l_MNF1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1240 0 1 {name=l_MNF1_B sig_type=std_logic lab=VSS}
T {keeper, on only when closed} 1520 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MNB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l_MNB_D sig_type=std_logic lab=QB}
C {lab_pin.sym} 180 1500 0 0 {name=l_MNB_G sig_type=std_logic lab=y}
C {lab_pin.sym} 220 1530 0 1 {name=l_MNB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=l_MNB_B sig_type=std_logic lab=VSS}
T {drives two decoder gates} 260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1500 0 0 {name=MPB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1530 0 1 {name=l_MPB_D sig_type=std_logic lab=QB}
C {lab_pin.sym} 600 1500 0 0 {name=l_MPB_G sig_type=std_logic lab=y}
C {lab_pin.sym} 640 1470 0 1 {name=l_MPB_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 1500 0 1 {name=l_MPB_B sig_type=std_logic lab=VDD}
T {drives two decoder gates} 680 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1500 0 0 {name=MNO L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l_MNO_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 1500 0 0 {name=l_MNO_G sig_type=std_logic lab=QB}
C {lab_pin.sym} 1060 1530 0 1 {name=l_MNO_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1500 0 1 {name=l_MNO_B sig_type=std_logic lab=VSS}
T {drives two decoder gates} 1100 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1500 0 0 {name=MPO L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1530 0 1 {name=l_MPO_D sig_type=std_logic lab=Q}
C {lab_pin.sym} 1440 1500 0 0 {name=l_MPO_G sig_type=std_logic lab=QB}
C {lab_pin.sym} 1480 1470 0 1 {name=l_MPO_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 1500 0 1 {name=l_MPO_B sig_type=std_logic lab=VDD}
T {drives two decoder gates} 1520 1540 0 0 0.2 0.2 {}
