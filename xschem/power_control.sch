v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power_control - typed out by xschem/draw.py from xschem/cells.py} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=PD}
C {opin.sym} 0 20 0 0 {name=p1 lab=HDR_N}
C {opin.sym} 0 40 0 0 {name=p2 lab=QRST}
C {iopin.sym} 0 60 0 0 {name=p3 lab=VDDP}
C {iopin.sym} 0 80 0 0 {name=p4 lab=WL0}
C {iopin.sym} 0 100 0 0 {name=p5 lab=WL1}
C {iopin.sym} 0 120 0 0 {name=p6 lab=WL2}
C {iopin.sym} 0 140 0 0 {name=p7 lab=WL3}
C {iopin.sym} 0 160 0 0 {name=p8 lab=WL4}
C {iopin.sym} 0 180 0 0 {name=p9 lab=WL5}
C {iopin.sym} 0 200 0 0 {name=p10 lab=WL6}
C {iopin.sym} 0 220 0 0 {name=p11 lab=WL7}
C {iopin.sym} 0 240 0 0 {name=p12 lab=WL8}
C {iopin.sym} 0 260 0 0 {name=p13 lab=WL9}
C {iopin.sym} 0 280 0 0 {name=p14 lab=WL10}
C {iopin.sym} 0 300 0 0 {name=p15 lab=WL11}
C {iopin.sym} 0 320 0 0 {name=p16 lab=WL12}
C {iopin.sym} 0 340 0 0 {name=p17 lab=WL13}
C {iopin.sym} 0 360 0 0 {name=p18 lab=WL14}
C {iopin.sym} 0 380 0 0 {name=p19 lab=WL15}
C {iopin.sym} 0 400 0 0 {name=p20 lab=Q0}
C {iopin.sym} 0 420 0 0 {name=p21 lab=Q1}
C {iopin.sym} 0 440 0 0 {name=p22 lab=Q2}
C {iopin.sym} 0 460 0 0 {name=p23 lab=Q3}
C {iopin.sym} 0 480 0 0 {name=p24 lab=Q4}
C {iopin.sym} 0 500 0 0 {name=p25 lab=Q5}
C {iopin.sym} 0 520 0 0 {name=p26 lab=Q6}
C {iopin.sym} 0 540 0 0 {name=p27 lab=Q7}
C {iopin.sym} 0 560 0 0 {name=p28 lab=Q8}
C {iopin.sym} 0 580 0 0 {name=p29 lab=Q9}
C {iopin.sym} 0 600 0 0 {name=p30 lab=Q10}
C {iopin.sym} 0 620 0 0 {name=p31 lab=Q11}
C {iopin.sym} 0 640 0 0 {name=p32 lab=Q12}
C {iopin.sym} 0 660 0 0 {name=p33 lab=Q13}
C {iopin.sym} 0 680 0 0 {name=p34 lab=Q14}
C {iopin.sym} 0 700 0 0 {name=p35 lab=Q15}
C {iopin.sym} 0 720 0 0 {name=p36 lab=VDD}
C {iopin.sym} 0 740 0 0 {name=p37 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNB0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_MNB0_D sig_type=std_logic lab=pdn}
C {lab_pin.sym} 180 200 0 0 {name=l_MNB0_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 220 230 0 1 {name=l_MNB0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l_MNB0_B sig_type=std_logic lab=VSS}
T {PD buffer} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MPB0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MPB0_D sig_type=std_logic lab=pdn}
C {lab_pin.sym} 600 200 0 0 {name=l_MPB0_G sig_type=std_logic lab=PD}
C {lab_pin.sym} 640 170 0 1 {name=l_MPB0_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 200 0 1 {name=l_MPB0_B sig_type=std_logic lab=VDD}
T {PD buffer} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l_MNB1_D sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1020 200 0 0 {name=l_MNB1_G sig_type=std_logic lab=pdn}
C {lab_pin.sym} 1060 230 0 1 {name=l_MNB1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l_MNB1_B sig_type=std_logic lab=VSS}
T {PD buffer} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MPB1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l_MPB1_D sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1440 200 0 0 {name=l_MPB1_G sig_type=std_logic lab=pdn}
C {lab_pin.sym} 1480 170 0 1 {name=l_MPB1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 200 0 1 {name=l_MPB1_B sig_type=std_logic lab=VDD}
T {PD buffer} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MNX0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l_MNX0_D sig_type=std_logic lab=X0}
C {lab_pin.sym} 180 460 0 0 {name=l_MNX0_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 220 490 0 1 {name=l_MNX0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=l_MNX0_B sig_type=std_logic lab=VSS}
T {holds the header off past the discharge} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 460 0 0 {name=MPX0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l_MPX0_D sig_type=std_logic lab=X0}
C {lab_pin.sym} 600 460 0 0 {name=l_MPX0_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 640 430 0 1 {name=l_MPX0_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 460 0 1 {name=l_MPX0_B sig_type=std_logic lab=VDD}
T {holds the header off past the discharge} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=MNX1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l_MNX1_D sig_type=std_logic lab=pdx}
C {lab_pin.sym} 1020 460 0 0 {name=l_MNX1_G sig_type=std_logic lab=X0}
C {lab_pin.sym} 1060 490 0 1 {name=l_MNX1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 460 0 1 {name=l_MNX1_B sig_type=std_logic lab=VSS}
T {holds the header off past the discharge} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 460 0 0 {name=MPX1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l_MPX1_D sig_type=std_logic lab=pdx}
C {lab_pin.sym} 1440 460 0 0 {name=l_MPX1_G sig_type=std_logic lab=X0}
C {lab_pin.sym} 1480 430 0 1 {name=l_MPX1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 460 0 1 {name=l_MPX1_B sig_type=std_logic lab=VDD}
T {holds the header off past the discharge} 1520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MNDA0 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l_MNDA0_D sig_type=std_logic lab=DA0}
C {lab_pin.sym} 180 720 0 0 {name=l_MNDA0_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 220 750 0 1 {name=l_MNDA0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 720 0 1 {name=l_MNDA0_B sig_type=std_logic lab=VSS}
T {latch reset before the header opens} 260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 720 0 0 {name=MPDA0 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l_MPDA0_D sig_type=std_logic lab=DA0}
C {lab_pin.sym} 600 720 0 0 {name=l_MPDA0_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 640 690 0 1 {name=l_MPDA0_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 720 0 1 {name=l_MPDA0_B sig_type=std_logic lab=VDD}
T {latch reset before the header opens} 680 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=MNDA1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l_MNDA1_D sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 1020 720 0 0 {name=l_MNDA1_G sig_type=std_logic lab=DA0}
C {lab_pin.sym} 1060 750 0 1 {name=l_MNDA1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 720 0 1 {name=l_MNDA1_B sig_type=std_logic lab=VSS}
T {latch reset before the header opens} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 720 0 0 {name=MPDA1 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l_MPDA1_D sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 1440 720 0 0 {name=l_MPDA1_G sig_type=std_logic lab=DA0}
C {lab_pin.sym} 1480 690 0 1 {name=l_MPDA1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 720 0 1 {name=l_MPDA1_B sig_type=std_logic lab=VDD}
T {latch reset before the header opens} 1520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=MNDB0 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 950 0 1 {name=l_MNDB0_D sig_type=std_logic lab=DB0}
C {lab_pin.sym} 180 980 0 0 {name=l_MNDB0_G sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 220 1010 0 1 {name=l_MNDB0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 980 0 1 {name=l_MNDB0_B sig_type=std_logic lab=VSS}
T {discharge after the header is off} 260 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 980 0 0 {name=MPDB0 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l_MPDB0_D sig_type=std_logic lab=DB0}
C {lab_pin.sym} 600 980 0 0 {name=l_MPDB0_G sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 640 950 0 1 {name=l_MPDB0_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 980 0 1 {name=l_MPDB0_B sig_type=std_logic lab=VDD}
T {discharge after the header is off} 680 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=MNDB1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l_MNDB1_D sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1020 980 0 0 {name=l_MNDB1_G sig_type=std_logic lab=DB0}
C {lab_pin.sym} 1060 1010 0 1 {name=l_MNDB1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 980 0 1 {name=l_MNDB1_B sig_type=std_logic lab=VSS}
T {discharge after the header is off} 1100 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 980 0 0 {name=MPDB1 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1010 0 1 {name=l_MPDB1_D sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1440 980 0 0 {name=l_MPDB1_G sig_type=std_logic lab=DB0}
C {lab_pin.sym} 1480 950 0 1 {name=l_MPDB1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 980 0 1 {name=l_MPDB1_B sig_type=std_logic lab=VDD}
T {discharge after the header is off} 1520 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=MNDW0 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1210 0 1 {name=l_MNDW0_D sig_type=std_logic lab=DW0}
C {lab_pin.sym} 180 1240 0 0 {name=l_MNDW0_G sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 220 1270 0 1 {name=l_MNDW0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1240 0 1 {name=l_MNDW0_B sig_type=std_logic lab=VSS}
T {wake delay, six long stages from PD} 260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1240 0 0 {name=MPDW0 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l_MPDW0_D sig_type=std_logic lab=DW0}
C {lab_pin.sym} 600 1240 0 0 {name=l_MPDW0_G sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 640 1210 0 1 {name=l_MPDW0_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 1240 0 1 {name=l_MPDW0_B sig_type=std_logic lab=VDD}
T {wake delay, six long stages from PD} 680 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=MNDW1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1210 0 1 {name=l_MNDW1_D sig_type=std_logic lab=pd_w}
C {lab_pin.sym} 1020 1240 0 0 {name=l_MNDW1_G sig_type=std_logic lab=DW0}
C {lab_pin.sym} 1060 1270 0 1 {name=l_MNDW1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1240 0 1 {name=l_MNDW1_B sig_type=std_logic lab=VSS}
T {wake delay, six long stages from PD} 1100 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1240 0 0 {name=MPDW1 L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 1 {name=l_MPDW1_D sig_type=std_logic lab=pd_w}
C {lab_pin.sym} 1440 1240 0 0 {name=l_MPDW1_G sig_type=std_logic lab=DW0}
C {lab_pin.sym} 1480 1210 0 1 {name=l_MPDW1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 1240 0 1 {name=l_MPDW1_B sig_type=std_logic lab=VDD}
T {wake delay, six long stages from PD} 1520 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MPQR_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l_MPQR_a_D sig_type=std_logic lab=qrst_n}
C {lab_pin.sym} 180 1500 0 0 {name=l_MPQR_a_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 220 1470 0 1 {name=l_MPQR_a_S sig_type=std_logic lab=QR_p0}
C {lab_pin.sym} 220 1500 0 1 {name=l_MPQR_a_B sig_type=std_logic lab=VDD}
T {reset from PD rise to wake end} 260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1500 0 0 {name=MPQR_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1530 0 1 {name=l_MPQR_b_D sig_type=std_logic lab=QR_p0}
C {lab_pin.sym} 600 1500 0 0 {name=l_MPQR_b_G sig_type=std_logic lab=pd_w}
C {lab_pin.sym} 640 1470 0 1 {name=l_MPQR_b_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 1500 0 1 {name=l_MPQR_b_B sig_type=std_logic lab=VDD}
T {reset from PD rise to wake end} 680 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1500 0 0 {name=MNQR_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l_MNQR_a_D sig_type=std_logic lab=qrst_n}
C {lab_pin.sym} 1020 1500 0 0 {name=l_MNQR_a_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1060 1530 0 1 {name=l_MNQR_a_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1500 0 1 {name=l_MNQR_a_B sig_type=std_logic lab=VSS}
T {reset from PD rise to wake end} 1100 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1500 0 0 {name=MNQR_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1470 0 1 {name=l_MNQR_b_D sig_type=std_logic lab=qrst_n}
C {lab_pin.sym} 1440 1500 0 0 {name=l_MNQR_b_G sig_type=std_logic lab=pd_w}
C {lab_pin.sym} 1480 1530 0 1 {name=l_MNQR_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1500 0 1 {name=l_MNQR_b_B sig_type=std_logic lab=VSS}
T {reset from PD rise to wake end} 1520 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1760 0 0 {name=MNQB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1730 0 1 {name=l_MNQB_D sig_type=std_logic lab=QRST}
C {lab_pin.sym} 180 1760 0 0 {name=l_MNQB_G sig_type=std_logic lab=qrst_n}
C {lab_pin.sym} 220 1790 0 1 {name=l_MNQB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1760 0 1 {name=l_MNQB_B sig_type=std_logic lab=VSS}
T {drives 16 latch resets and EN} 260 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1760 0 0 {name=MPQB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1790 0 1 {name=l_MPQB_D sig_type=std_logic lab=QRST}
C {lab_pin.sym} 600 1760 0 0 {name=l_MPQB_G sig_type=std_logic lab=qrst_n}
C {lab_pin.sym} 640 1730 0 1 {name=l_MPQB_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 1760 0 1 {name=l_MPQB_B sig_type=std_logic lab=VDD}
T {drives 16 latch resets and EN} 680 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1760 0 0 {name=MNHN_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1730 0 1 {name=l_MNHN_a_D sig_type=std_logic lab=hdr0}
C {lab_pin.sym} 1020 1760 0 0 {name=l_MNHN_a_G sig_type=std_logic lab=pdx}
C {lab_pin.sym} 1060 1790 0 1 {name=l_MNHN_a_S sig_type=std_logic lab=HN_n0}
C {lab_pin.sym} 1060 1760 0 1 {name=l_MNHN_a_B sig_type=std_logic lab=VSS}
T {header off after reset} 1100 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 1760 0 0 {name=MNHN_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1730 0 1 {name=l_MNHN_b_D sig_type=std_logic lab=HN_n0}
C {lab_pin.sym} 1440 1760 0 0 {name=l_MNHN_b_G sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 1480 1790 0 1 {name=l_MNHN_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 1760 0 1 {name=l_MNHN_b_B sig_type=std_logic lab=VSS}
T {header off after reset} 1520 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2020 0 0 {name=MPHN_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2050 0 1 {name=l_MPHN_a_D sig_type=std_logic lab=hdr0}
C {lab_pin.sym} 180 2020 0 0 {name=l_MPHN_a_G sig_type=std_logic lab=pdx}
C {lab_pin.sym} 220 1990 0 1 {name=l_MPHN_a_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 2020 0 1 {name=l_MPHN_a_B sig_type=std_logic lab=VDD}
T {header off after reset} 260 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2020 0 0 {name=MPHN_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2050 0 1 {name=l_MPHN_b_D sig_type=std_logic lab=hdr0}
C {lab_pin.sym} 600 2020 0 0 {name=l_MPHN_b_G sig_type=std_logic lab=pd_a}
C {lab_pin.sym} 640 1990 0 1 {name=l_MPHN_b_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 2020 0 1 {name=l_MPHN_b_B sig_type=std_logic lab=VDD}
T {header off after reset} 680 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2020 0 0 {name=MNH1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1990 0 1 {name=l_MNH1_D sig_type=std_logic lab=hdr1}
C {lab_pin.sym} 1020 2020 0 0 {name=l_MNH1_G sig_type=std_logic lab=hdr0}
C {lab_pin.sym} 1060 2050 0 1 {name=l_MNH1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2020 0 1 {name=l_MNH1_B sig_type=std_logic lab=VSS}
T {header gate buffer} 1100 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2020 0 0 {name=MPH1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2050 0 1 {name=l_MPH1_D sig_type=std_logic lab=hdr1}
C {lab_pin.sym} 1440 2020 0 0 {name=l_MPH1_G sig_type=std_logic lab=hdr0}
C {lab_pin.sym} 1480 1990 0 1 {name=l_MPH1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 2020 0 1 {name=l_MPH1_B sig_type=std_logic lab=VDD}
T {header gate buffer} 1520 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2280 0 0 {name=MNH2 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2250 0 1 {name=l_MNH2_D sig_type=std_logic lab=hdr2}
C {lab_pin.sym} 180 2280 0 0 {name=l_MNH2_G sig_type=std_logic lab=hdr1}
C {lab_pin.sym} 220 2310 0 1 {name=l_MNH2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2280 0 1 {name=l_MNH2_B sig_type=std_logic lab=VSS}
T {header gate buffer} 260 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2280 0 0 {name=MPH2 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2310 0 1 {name=l_MPH2_D sig_type=std_logic lab=hdr2}
C {lab_pin.sym} 600 2280 0 0 {name=l_MPH2_G sig_type=std_logic lab=hdr1}
C {lab_pin.sym} 640 2250 0 1 {name=l_MPH2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 2280 0 1 {name=l_MPH2_B sig_type=std_logic lab=VDD}
T {header gate buffer} 680 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2280 0 0 {name=MNH3 L=0.15 W=12 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.02417 nrs=0.02417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2250 0 1 {name=l_MNH3_D sig_type=std_logic lab=HDR_N}
C {lab_pin.sym} 1020 2280 0 0 {name=l_MNH3_G sig_type=std_logic lab=hdr2}
C {lab_pin.sym} 1060 2310 0 1 {name=l_MNH3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2280 0 1 {name=l_MNH3_B sig_type=std_logic lab=VSS}
T {drives 400 um of header gate} 1100 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2280 0 0 {name=MPH3 L=0.15 W=24 nf=4 mult=1 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2310 0 1 {name=l_MPH3_D sig_type=std_logic lab=HDR_N}
C {lab_pin.sym} 1440 2280 0 0 {name=l_MPH3_G sig_type=std_logic lab=hdr2}
C {lab_pin.sym} 1480 2250 0 1 {name=l_MPH3_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 2280 0 1 {name=l_MPH3_B sig_type=std_logic lab=VDD}
T {drives 400 um of header gate} 1520 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2540 0 0 {name=MNDS_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2510 0 1 {name=l_MNDS_a_D sig_type=std_logic lab=dis_n}
C {lab_pin.sym} 180 2540 0 0 {name=l_MNDS_a_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 220 2570 0 1 {name=l_MNDS_a_S sig_type=std_logic lab=DS_n0}
C {lab_pin.sym} 220 2540 0 1 {name=l_MNDS_a_B sig_type=std_logic lab=VSS}
T {discharge on after header off} 260 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2540 0 0 {name=MNDS_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2510 0 1 {name=l_MNDS_b_D sig_type=std_logic lab=DS_n0}
C {lab_pin.sym} 600 2540 0 0 {name=l_MNDS_b_G sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 640 2570 0 1 {name=l_MNDS_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 2540 0 1 {name=l_MNDS_b_B sig_type=std_logic lab=VSS}
T {discharge on after header off} 680 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2540 0 0 {name=MPDS_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2570 0 1 {name=l_MPDS_a_D sig_type=std_logic lab=dis_n}
C {lab_pin.sym} 1020 2540 0 0 {name=l_MPDS_a_G sig_type=std_logic lab=pdi}
C {lab_pin.sym} 1060 2510 0 1 {name=l_MPDS_a_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 2540 0 1 {name=l_MPDS_a_B sig_type=std_logic lab=VDD}
T {discharge on after header off} 1100 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2540 0 0 {name=MPDS_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2570 0 1 {name=l_MPDS_b_D sig_type=std_logic lab=dis_n}
C {lab_pin.sym} 1440 2540 0 0 {name=l_MPDS_b_G sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1480 2510 0 1 {name=l_MPDS_b_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 2540 0 1 {name=l_MPDS_b_B sig_type=std_logic lab=VDD}
T {discharge on after header off} 1520 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2800 0 0 {name=MNDI L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2770 0 1 {name=l_MNDI_D sig_type=std_logic lab=dis}
C {lab_pin.sym} 180 2800 0 0 {name=l_MNDI_G sig_type=std_logic lab=dis_n}
C {lab_pin.sym} 220 2830 0 1 {name=l_MNDI_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2800 0 1 {name=l_MNDI_B sig_type=std_logic lab=VSS}
T {discharge gate} 260 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2800 0 0 {name=MPDI L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2830 0 1 {name=l_MPDI_D sig_type=std_logic lab=dis}
C {lab_pin.sym} 600 2800 0 0 {name=l_MPDI_G sig_type=std_logic lab=dis_n}
C {lab_pin.sym} 640 2770 0 1 {name=l_MPDI_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 2800 0 1 {name=l_MPDI_B sig_type=std_logic lab=VDD}
T {discharge gate} 680 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2800 0 0 {name=MPCL_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2830 0 1 {name=l_MPCL_a_D sig_type=std_logic lab=clamp_n}
C {lab_pin.sym} 1020 2800 0 0 {name=l_MPCL_a_G sig_type=std_logic lab=dis}
C {lab_pin.sym} 1060 2770 0 1 {name=l_MPCL_a_S sig_type=std_logic lab=CL_p0}
C {lab_pin.sym} 1060 2800 0 1 {name=l_MPCL_a_B sig_type=std_logic lab=VDD}
T {clamps until the wake delay ends} 1100 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2800 0 0 {name=MPCL_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2830 0 1 {name=l_MPCL_b_D sig_type=std_logic lab=CL_p0}
C {lab_pin.sym} 1440 2800 0 0 {name=l_MPCL_b_G sig_type=std_logic lab=pd_w}
C {lab_pin.sym} 1480 2770 0 1 {name=l_MPCL_b_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 2800 0 1 {name=l_MPCL_b_B sig_type=std_logic lab=VDD}
T {clamps until the wake delay ends} 1520 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3060 0 0 {name=MNCL_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3030 0 1 {name=l_MNCL_a_D sig_type=std_logic lab=clamp_n}
C {lab_pin.sym} 180 3060 0 0 {name=l_MNCL_a_G sig_type=std_logic lab=dis}
C {lab_pin.sym} 220 3090 0 1 {name=l_MNCL_a_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3060 0 1 {name=l_MNCL_a_B sig_type=std_logic lab=VSS}
T {clamps until the wake delay ends} 260 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3060 0 0 {name=MNCL_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3030 0 1 {name=l_MNCL_b_D sig_type=std_logic lab=clamp_n}
C {lab_pin.sym} 600 3060 0 0 {name=l_MNCL_b_G sig_type=std_logic lab=pd_w}
C {lab_pin.sym} 640 3090 0 1 {name=l_MNCL_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3060 0 1 {name=l_MNCL_b_B sig_type=std_logic lab=VSS}
T {clamps until the wake delay ends} 680 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3060 0 0 {name=MNCB L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3030 0 1 {name=l_MNCB_D sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1020 3060 0 0 {name=l_MNCB_G sig_type=std_logic lab=clamp_n}
C {lab_pin.sym} 1060 3090 0 1 {name=l_MNCB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 3060 0 1 {name=l_MNCB_B sig_type=std_logic lab=VSS}
T {drives 32 clamps} 1100 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3060 0 0 {name=MPCB L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3090 0 1 {name=l_MPCB_D sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1440 3060 0 0 {name=l_MPCB_G sig_type=std_logic lab=clamp_n}
C {lab_pin.sym} 1480 3030 0 1 {name=l_MPCB_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 3060 0 1 {name=l_MPCB_B sig_type=std_logic lab=VDD}
T {drives 32 clamps} 1520 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3320 0 0 {name=MDIS L=0.15 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3290 0 1 {name=l_MDIS_D sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 180 3320 0 0 {name=l_MDIS_G sig_type=std_logic lab=dis}
C {lab_pin.sym} 220 3350 0 1 {name=l_MDIS_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3320 0 1 {name=l_MDIS_B sig_type=std_logic lab=VSS}
T {VDDP under 1 mV within 30 ns of PD} 260 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3320 0 0 {name=MCW0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3290 0 1 {name=l_MCW0_D sig_type=std_logic lab=WL0}
C {lab_pin.sym} 600 3320 0 0 {name=l_MCW0_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 640 3350 0 1 {name=l_MCW0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3320 0 1 {name=l_MCW0_B sig_type=std_logic lab=VSS}
T {word line clamp} 680 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3320 0 0 {name=MCW1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3290 0 1 {name=l_MCW1_D sig_type=std_logic lab=WL1}
C {lab_pin.sym} 1020 3320 0 0 {name=l_MCW1_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1060 3350 0 1 {name=l_MCW1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 3320 0 1 {name=l_MCW1_B sig_type=std_logic lab=VSS}
T {word line clamp} 1100 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3320 0 0 {name=MCW2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3290 0 1 {name=l_MCW2_D sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1440 3320 0 0 {name=l_MCW2_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1480 3350 0 1 {name=l_MCW2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 3320 0 1 {name=l_MCW2_B sig_type=std_logic lab=VSS}
T {word line clamp} 1520 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3580 0 0 {name=MCW3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3550 0 1 {name=l_MCW3_D sig_type=std_logic lab=WL3}
C {lab_pin.sym} 180 3580 0 0 {name=l_MCW3_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 220 3610 0 1 {name=l_MCW3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3580 0 1 {name=l_MCW3_B sig_type=std_logic lab=VSS}
T {word line clamp} 260 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3580 0 0 {name=MCW4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3550 0 1 {name=l_MCW4_D sig_type=std_logic lab=WL4}
C {lab_pin.sym} 600 3580 0 0 {name=l_MCW4_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 640 3610 0 1 {name=l_MCW4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3580 0 1 {name=l_MCW4_B sig_type=std_logic lab=VSS}
T {word line clamp} 680 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3580 0 0 {name=MCW5 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3550 0 1 {name=l_MCW5_D sig_type=std_logic lab=WL5}
C {lab_pin.sym} 1020 3580 0 0 {name=l_MCW5_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1060 3610 0 1 {name=l_MCW5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 3580 0 1 {name=l_MCW5_B sig_type=std_logic lab=VSS}
T {word line clamp} 1100 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3580 0 0 {name=MCW6 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3550 0 1 {name=l_MCW6_D sig_type=std_logic lab=WL6}
C {lab_pin.sym} 1440 3580 0 0 {name=l_MCW6_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1480 3610 0 1 {name=l_MCW6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 3580 0 1 {name=l_MCW6_B sig_type=std_logic lab=VSS}
T {word line clamp} 1520 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3840 0 0 {name=MCW7 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3810 0 1 {name=l_MCW7_D sig_type=std_logic lab=WL7}
C {lab_pin.sym} 180 3840 0 0 {name=l_MCW7_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 220 3870 0 1 {name=l_MCW7_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3840 0 1 {name=l_MCW7_B sig_type=std_logic lab=VSS}
T {word line clamp} 260 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3840 0 0 {name=MCW8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3810 0 1 {name=l_MCW8_D sig_type=std_logic lab=WL8}
C {lab_pin.sym} 600 3840 0 0 {name=l_MCW8_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 640 3870 0 1 {name=l_MCW8_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3840 0 1 {name=l_MCW8_B sig_type=std_logic lab=VSS}
T {word line clamp} 680 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3840 0 0 {name=MCW9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3810 0 1 {name=l_MCW9_D sig_type=std_logic lab=WL9}
C {lab_pin.sym} 1020 3840 0 0 {name=l_MCW9_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1060 3870 0 1 {name=l_MCW9_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 3840 0 1 {name=l_MCW9_B sig_type=std_logic lab=VSS}
T {word line clamp} 1100 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 3840 0 0 {name=MCW10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3810 0 1 {name=l_MCW10_D sig_type=std_logic lab=WL10}
C {lab_pin.sym} 1440 3840 0 0 {name=l_MCW10_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1480 3870 0 1 {name=l_MCW10_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 3840 0 1 {name=l_MCW10_B sig_type=std_logic lab=VSS}
T {word line clamp} 1520 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4100 0 0 {name=MCW11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4070 0 1 {name=l_MCW11_D sig_type=std_logic lab=WL11}
C {lab_pin.sym} 180 4100 0 0 {name=l_MCW11_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 220 4130 0 1 {name=l_MCW11_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 4100 0 1 {name=l_MCW11_B sig_type=std_logic lab=VSS}
T {word line clamp} 260 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 4100 0 0 {name=MCW12 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 4070 0 1 {name=l_MCW12_D sig_type=std_logic lab=WL12}
C {lab_pin.sym} 600 4100 0 0 {name=l_MCW12_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 640 4130 0 1 {name=l_MCW12_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 4100 0 1 {name=l_MCW12_B sig_type=std_logic lab=VSS}
T {word line clamp} 680 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4100 0 0 {name=MCW13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4070 0 1 {name=l_MCW13_D sig_type=std_logic lab=WL13}
C {lab_pin.sym} 1020 4100 0 0 {name=l_MCW13_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1060 4130 0 1 {name=l_MCW13_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 4100 0 1 {name=l_MCW13_B sig_type=std_logic lab=VSS}
T {word line clamp} 1100 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 4100 0 0 {name=MCW14 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 4070 0 1 {name=l_MCW14_D sig_type=std_logic lab=WL14}
C {lab_pin.sym} 1440 4100 0 0 {name=l_MCW14_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1480 4130 0 1 {name=l_MCW14_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 4100 0 1 {name=l_MCW14_B sig_type=std_logic lab=VSS}
T {word line clamp} 1520 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4360 0 0 {name=MCW15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4330 0 1 {name=l_MCW15_D sig_type=std_logic lab=WL15}
C {lab_pin.sym} 180 4360 0 0 {name=l_MCW15_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 220 4390 0 1 {name=l_MCW15_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 4360 0 1 {name=l_MCW15_B sig_type=std_logic lab=VSS}
T {word line clamp} 260 4400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 4360 0 0 {name=MCQ0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 4330 0 1 {name=l_MCQ0_D sig_type=std_logic lab=Q0}
C {lab_pin.sym} 600 4360 0 0 {name=l_MCQ0_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 640 4390 0 1 {name=l_MCQ0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 4360 0 1 {name=l_MCQ0_B sig_type=std_logic lab=VSS}
T {Q clamp} 680 4400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4360 0 0 {name=MCQ1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4330 0 1 {name=l_MCQ1_D sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1020 4360 0 0 {name=l_MCQ1_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1060 4390 0 1 {name=l_MCQ1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 4360 0 1 {name=l_MCQ1_B sig_type=std_logic lab=VSS}
T {Q clamp} 1100 4400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 4360 0 0 {name=MCQ2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 4330 0 1 {name=l_MCQ2_D sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1440 4360 0 0 {name=l_MCQ2_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1480 4390 0 1 {name=l_MCQ2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 4360 0 1 {name=l_MCQ2_B sig_type=std_logic lab=VSS}
T {Q clamp} 1520 4400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4620 0 0 {name=MCQ3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4590 0 1 {name=l_MCQ3_D sig_type=std_logic lab=Q3}
C {lab_pin.sym} 180 4620 0 0 {name=l_MCQ3_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 220 4650 0 1 {name=l_MCQ3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 4620 0 1 {name=l_MCQ3_B sig_type=std_logic lab=VSS}
T {Q clamp} 260 4660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 4620 0 0 {name=MCQ4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 4590 0 1 {name=l_MCQ4_D sig_type=std_logic lab=Q4}
C {lab_pin.sym} 600 4620 0 0 {name=l_MCQ4_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 640 4650 0 1 {name=l_MCQ4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 4620 0 1 {name=l_MCQ4_B sig_type=std_logic lab=VSS}
T {Q clamp} 680 4660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4620 0 0 {name=MCQ5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4590 0 1 {name=l_MCQ5_D sig_type=std_logic lab=Q5}
C {lab_pin.sym} 1020 4620 0 0 {name=l_MCQ5_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1060 4650 0 1 {name=l_MCQ5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 4620 0 1 {name=l_MCQ5_B sig_type=std_logic lab=VSS}
T {Q clamp} 1100 4660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 4620 0 0 {name=MCQ6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 4590 0 1 {name=l_MCQ6_D sig_type=std_logic lab=Q6}
C {lab_pin.sym} 1440 4620 0 0 {name=l_MCQ6_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1480 4650 0 1 {name=l_MCQ6_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 4620 0 1 {name=l_MCQ6_B sig_type=std_logic lab=VSS}
T {Q clamp} 1520 4660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4880 0 0 {name=MCQ7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4850 0 1 {name=l_MCQ7_D sig_type=std_logic lab=Q7}
C {lab_pin.sym} 180 4880 0 0 {name=l_MCQ7_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 220 4910 0 1 {name=l_MCQ7_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 4880 0 1 {name=l_MCQ7_B sig_type=std_logic lab=VSS}
T {Q clamp} 260 4920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 4880 0 0 {name=MCQ8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 4850 0 1 {name=l_MCQ8_D sig_type=std_logic lab=Q8}
C {lab_pin.sym} 600 4880 0 0 {name=l_MCQ8_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 640 4910 0 1 {name=l_MCQ8_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 4880 0 1 {name=l_MCQ8_B sig_type=std_logic lab=VSS}
T {Q clamp} 680 4920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 4880 0 0 {name=MCQ9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4850 0 1 {name=l_MCQ9_D sig_type=std_logic lab=Q9}
C {lab_pin.sym} 1020 4880 0 0 {name=l_MCQ9_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1060 4910 0 1 {name=l_MCQ9_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 4880 0 1 {name=l_MCQ9_B sig_type=std_logic lab=VSS}
T {Q clamp} 1100 4920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 4880 0 0 {name=MCQ10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 4850 0 1 {name=l_MCQ10_D sig_type=std_logic lab=Q10}
C {lab_pin.sym} 1440 4880 0 0 {name=l_MCQ10_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1480 4910 0 1 {name=l_MCQ10_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 4880 0 1 {name=l_MCQ10_B sig_type=std_logic lab=VSS}
T {Q clamp} 1520 4920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5140 0 0 {name=MCQ11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 5110 0 1 {name=l_MCQ11_D sig_type=std_logic lab=Q11}
C {lab_pin.sym} 180 5140 0 0 {name=l_MCQ11_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 220 5170 0 1 {name=l_MCQ11_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 5140 0 1 {name=l_MCQ11_B sig_type=std_logic lab=VSS}
T {Q clamp} 260 5180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 5140 0 0 {name=MCQ12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 5110 0 1 {name=l_MCQ12_D sig_type=std_logic lab=Q12}
C {lab_pin.sym} 600 5140 0 0 {name=l_MCQ12_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 640 5170 0 1 {name=l_MCQ12_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 5140 0 1 {name=l_MCQ12_B sig_type=std_logic lab=VSS}
T {Q clamp} 680 5180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 5140 0 0 {name=MCQ13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 5110 0 1 {name=l_MCQ13_D sig_type=std_logic lab=Q13}
C {lab_pin.sym} 1020 5140 0 0 {name=l_MCQ13_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1060 5170 0 1 {name=l_MCQ13_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 5140 0 1 {name=l_MCQ13_B sig_type=std_logic lab=VSS}
T {Q clamp} 1100 5180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 5140 0 0 {name=MCQ14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 5110 0 1 {name=l_MCQ14_D sig_type=std_logic lab=Q14}
C {lab_pin.sym} 1440 5140 0 0 {name=l_MCQ14_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1480 5170 0 1 {name=l_MCQ14_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 5140 0 1 {name=l_MCQ14_B sig_type=std_logic lab=VSS}
T {Q clamp} 1520 5180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 5400 0 0 {name=MCQ15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 5370 0 1 {name=l_MCQ15_D sig_type=std_logic lab=Q15}
C {lab_pin.sym} 180 5400 0 0 {name=l_MCQ15_G sig_type=std_logic lab=clamp}
C {lab_pin.sym} 220 5430 0 1 {name=l_MCQ15_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 5400 0 1 {name=l_MCQ15_B sig_type=std_logic lab=VSS}
T {Q clamp} 260 5440 0 0 0.2 0.2 {}
