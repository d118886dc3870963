v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sae_chain - typed out by xschem/draw.py from xschem/cells.py} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=RCLK}
C {ipin.sym} 0 20 0 0 {name=p1 lab=MODE}
C {opin.sym} 0 40 0 0 {name=p2 lab=RD_N}
C {opin.sym} 0 60 0 0 {name=p3 lab=ISO}
C {opin.sym} 0 80 0 0 {name=p4 lab=SAE}
C {iopin.sym} 0 100 0 0 {name=p5 lab=VDDP}
C {iopin.sym} 0 120 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 140 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNF0 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l_MNF0_D sig_type=std_logic lab=F0}
C {lab_pin.sym} 180 200 0 0 {name=l_MNF0_G sig_type=std_logic lab=RCLK}
C {lab_pin.sym} 220 230 0 1 {name=l_MNF0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l_MNF0_B sig_type=std_logic lab=VSS}
T {FAST pulse long enough for the cold corners} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 200 0 0 {name=MPF0 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MPF0_D sig_type=std_logic lab=F0}
C {lab_pin.sym} 600 200 0 0 {name=l_MPF0_G sig_type=std_logic lab=RCLK}
C {lab_pin.sym} 640 170 0 1 {name=l_MPF0_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 200 0 1 {name=l_MPF0_B sig_type=std_logic lab=VDD}
T {FAST pulse long enough for the cold corners} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MNF1 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l_MNF1_D sig_type=std_logic lab=fast}
C {lab_pin.sym} 1020 200 0 0 {name=l_MNF1_G sig_type=std_logic lab=F0}
C {lab_pin.sym} 1060 230 0 1 {name=l_MNF1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l_MNF1_B sig_type=std_logic lab=VSS}
T {FAST pulse long enough for the cold corners} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 200 0 0 {name=MPF1 L=0.3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l_MPF1_D sig_type=std_logic lab=fast}
C {lab_pin.sym} 1440 200 0 0 {name=l_MPF1_G sig_type=std_logic lab=F0}
C {lab_pin.sym} 1480 170 0 1 {name=l_MPF1_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 200 0 1 {name=l_MPF1_B sig_type=std_logic lab=VDD}
T {FAST pulse long enough for the cold corners} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MNM L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l_MNM_D sig_type=std_logic lab=modeb}
C {lab_pin.sym} 180 460 0 0 {name=l_MNM_G sig_type=std_logic lab=MODE}
C {lab_pin.sym} 220 490 0 1 {name=l_MNM_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=l_MNM_B sig_type=std_logic lab=VSS}
T {mode select} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 460 0 0 {name=MPM L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l_MPM_D sig_type=std_logic lab=modeb}
C {lab_pin.sym} 600 460 0 0 {name=l_MPM_G sig_type=std_logic lab=MODE}
C {lab_pin.sym} 640 430 0 1 {name=l_MPM_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 460 0 1 {name=l_MPM_B sig_type=std_logic lab=VDD}
T {mode select} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=MNHF_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l_MNHF_a_D sig_type=std_logic lab=hold_fast}
C {lab_pin.sym} 1020 460 0 0 {name=l_MNHF_a_G sig_type=std_logic lab=fast}
C {lab_pin.sym} 1060 490 0 1 {name=l_MNHF_a_S sig_type=std_logic lab=HF_n0}
C {lab_pin.sym} 1060 460 0 1 {name=l_MNHF_a_B sig_type=std_logic lab=VSS}
T {FAST release} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 460 0 0 {name=MNHF_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 430 0 1 {name=l_MNHF_b_D sig_type=std_logic lab=HF_n0}
C {lab_pin.sym} 1440 460 0 0 {name=l_MNHF_b_G sig_type=std_logic lab=MODE}
C {lab_pin.sym} 1480 490 0 1 {name=l_MNHF_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 460 0 1 {name=l_MNHF_b_B sig_type=std_logic lab=VSS}
T {FAST release} 1520 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MPHF_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l_MPHF_a_D sig_type=std_logic lab=hold_fast}
C {lab_pin.sym} 180 720 0 0 {name=l_MPHF_a_G sig_type=std_logic lab=fast}
C {lab_pin.sym} 220 690 0 1 {name=l_MPHF_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 220 720 0 1 {name=l_MPHF_a_B sig_type=std_logic lab=VDD}
T {FAST release} 260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 720 0 0 {name=MPHF_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l_MPHF_b_D sig_type=std_logic lab=hold_fast}
C {lab_pin.sym} 600 720 0 0 {name=l_MPHF_b_G sig_type=std_logic lab=MODE}
C {lab_pin.sym} 640 690 0 1 {name=l_MPHF_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 720 0 1 {name=l_MPHF_b_B sig_type=std_logic lab=VDD}
T {FAST release} 680 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=MNSI_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l_MNSI_a_D sig_type=std_logic lab=safe_in}
C {lab_pin.sym} 1020 720 0 0 {name=l_MNSI_a_G sig_type=std_logic lab=fast}
C {lab_pin.sym} 1060 750 0 1 {name=l_MNSI_a_S sig_type=std_logic lab=SI_n0}
C {lab_pin.sym} 1060 720 0 1 {name=l_MNSI_a_B sig_type=std_logic lab=VSS}
T {SAFE extension idle in FAST reads} 1100 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 720 0 0 {name=MNSI_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 690 0 1 {name=l_MNSI_b_D sig_type=std_logic lab=SI_n0}
C {lab_pin.sym} 1440 720 0 0 {name=l_MNSI_b_G sig_type=std_logic lab=modeb}
C {lab_pin.sym} 1480 750 0 1 {name=l_MNSI_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 720 0 1 {name=l_MNSI_b_B sig_type=std_logic lab=VSS}
T {SAFE extension idle in FAST reads} 1520 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=MPSI_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l_MPSI_a_D sig_type=std_logic lab=safe_in}
C {lab_pin.sym} 180 980 0 0 {name=l_MPSI_a_G sig_type=std_logic lab=fast}
C {lab_pin.sym} 220 950 0 1 {name=l_MPSI_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 220 980 0 1 {name=l_MPSI_a_B sig_type=std_logic lab=VDD}
T {SAFE extension idle in FAST reads} 260 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 980 0 0 {name=MPSI_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l_MPSI_b_D sig_type=std_logic lab=safe_in}
C {lab_pin.sym} 600 980 0 0 {name=l_MPSI_b_G sig_type=std_logic lab=modeb}
C {lab_pin.sym} 640 950 0 1 {name=l_MPSI_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 980 0 1 {name=l_MPSI_b_B sig_type=std_logic lab=VDD}
T {SAFE extension idle in FAST reads} 680 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 980 0 0 {name=MNS0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 950 0 1 {name=l_MNS0_D sig_type=std_logic lab=S0}
C {lab_pin.sym} 1020 980 0 0 {name=l_MNS0_G sig_type=std_logic lab=safe_in}
C {lab_pin.sym} 1060 1010 0 1 {name=l_MNS0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 980 0 1 {name=l_MNS0_B sig_type=std_logic lab=VSS}
T {SAFE pulse more than twice FAST} 1100 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 980 0 0 {name=MPS0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1010 0 1 {name=l_MPS0_D sig_type=std_logic lab=S0}
C {lab_pin.sym} 1440 980 0 0 {name=l_MPS0_G sig_type=std_logic lab=safe_in}
C {lab_pin.sym} 1480 950 0 1 {name=l_MPS0_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 980 0 1 {name=l_MPS0_B sig_type=std_logic lab=VDD}
T {SAFE pulse more than twice FAST} 1520 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1240 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1210 0 1 {name=l_MNS1_D sig_type=std_logic lab=S1}
C {lab_pin.sym} 180 1240 0 0 {name=l_MNS1_G sig_type=std_logic lab=S0}
C {lab_pin.sym} 220 1270 0 1 {name=l_MNS1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1240 0 1 {name=l_MNS1_B sig_type=std_logic lab=VSS}
T {SAFE pulse more than twice FAST} 260 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1240 0 0 {name=MPS1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l_MPS1_D sig_type=std_logic lab=S1}
C {lab_pin.sym} 600 1240 0 0 {name=l_MPS1_G sig_type=std_logic lab=S0}
C {lab_pin.sym} 640 1210 0 1 {name=l_MPS1_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 1240 0 1 {name=l_MPS1_B sig_type=std_logic lab=VDD}
T {SAFE pulse more than twice FAST} 680 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1240 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1210 0 1 {name=l_MNS2_D sig_type=std_logic lab=S2}
C {lab_pin.sym} 1020 1240 0 0 {name=l_MNS2_G sig_type=std_logic lab=S1}
C {lab_pin.sym} 1060 1270 0 1 {name=l_MNS2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1240 0 1 {name=l_MNS2_B sig_type=std_logic lab=VSS}
T {SAFE pulse more than twice FAST} 1100 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1240 0 0 {name=MPS2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 1 {name=l_MPS2_D sig_type=std_logic lab=S2}
C {lab_pin.sym} 1440 1240 0 0 {name=l_MPS2_G sig_type=std_logic lab=S1}
C {lab_pin.sym} 1480 1210 0 1 {name=l_MPS2_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 1240 0 1 {name=l_MPS2_B sig_type=std_logic lab=VDD}
T {SAFE pulse more than twice FAST} 1520 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l_MNS3_D sig_type=std_logic lab=S3}
C {lab_pin.sym} 180 1500 0 0 {name=l_MNS3_G sig_type=std_logic lab=S2}
C {lab_pin.sym} 220 1530 0 1 {name=l_MNS3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1500 0 1 {name=l_MNS3_B sig_type=std_logic lab=VSS}
T {SAFE pulse more than twice FAST} 260 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1500 0 0 {name=MPS3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1530 0 1 {name=l_MPS3_D sig_type=std_logic lab=S3}
C {lab_pin.sym} 600 1500 0 0 {name=l_MPS3_G sig_type=std_logic lab=S2}
C {lab_pin.sym} 640 1470 0 1 {name=l_MPS3_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 1500 0 1 {name=l_MPS3_B sig_type=std_logic lab=VDD}
T {SAFE pulse more than twice FAST} 680 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1500 0 0 {name=MNS4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 1 {name=l_MNS4_D sig_type=std_logic lab=safe}
C {lab_pin.sym} 1020 1500 0 0 {name=l_MNS4_G sig_type=std_logic lab=S3}
C {lab_pin.sym} 1060 1530 0 1 {name=l_MNS4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 1500 0 1 {name=l_MNS4_B sig_type=std_logic lab=VSS}
T {SAFE pulse more than twice FAST} 1100 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1500 0 0 {name=MPS4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1530 0 1 {name=l_MPS4_D sig_type=std_logic lab=safe}
C {lab_pin.sym} 1440 1500 0 0 {name=l_MPS4_G sig_type=std_logic lab=S3}
C {lab_pin.sym} 1480 1470 0 1 {name=l_MPS4_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 1500 0 1 {name=l_MPS4_B sig_type=std_logic lab=VDD}
T {SAFE pulse more than twice FAST} 1520 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1760 0 0 {name=MNHS_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1730 0 1 {name=l_MNHS_a_D sig_type=std_logic lab=hold_safe}
C {lab_pin.sym} 180 1760 0 0 {name=l_MNHS_a_G sig_type=std_logic lab=safe}
C {lab_pin.sym} 220 1790 0 1 {name=l_MNHS_a_S sig_type=std_logic lab=HS_n0}
C {lab_pin.sym} 220 1760 0 1 {name=l_MNHS_a_B sig_type=std_logic lab=VSS}
T {SAFE release} 260 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1760 0 0 {name=MNHS_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1730 0 1 {name=l_MNHS_b_D sig_type=std_logic lab=HS_n0}
C {lab_pin.sym} 600 1760 0 0 {name=l_MNHS_b_G sig_type=std_logic lab=modeb}
C {lab_pin.sym} 640 1790 0 1 {name=l_MNHS_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1760 0 1 {name=l_MNHS_b_B sig_type=std_logic lab=VSS}
T {SAFE release} 680 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1760 0 0 {name=MPHS_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1790 0 1 {name=l_MPHS_a_D sig_type=std_logic lab=hold_safe}
C {lab_pin.sym} 1020 1760 0 0 {name=l_MPHS_a_G sig_type=std_logic lab=safe}
C {lab_pin.sym} 1060 1730 0 1 {name=l_MPHS_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 1760 0 1 {name=l_MPHS_a_B sig_type=std_logic lab=VDD}
T {SAFE release} 1100 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1760 0 0 {name=MPHS_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1790 0 1 {name=l_MPHS_b_D sig_type=std_logic lab=hold_safe}
C {lab_pin.sym} 1440 1760 0 0 {name=l_MPHS_b_G sig_type=std_logic lab=modeb}
C {lab_pin.sym} 1480 1730 0 1 {name=l_MPHS_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 1760 0 1 {name=l_MPHS_b_B sig_type=std_logic lab=VDD}
T {SAFE release} 1520 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2020 0 0 {name=MNW_a L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1990 0 1 {name=l_MNW_a_D sig_type=std_logic lab=RD_N}
C {lab_pin.sym} 180 2020 0 0 {name=l_MNW_a_G sig_type=std_logic lab=RCLK}
C {lab_pin.sym} 220 2050 0 1 {name=l_MNW_a_S sig_type=std_logic lab=W_n0}
C {lab_pin.sym} 220 2020 0 1 {name=l_MNW_a_B sig_type=std_logic lab=VSS}
T {read word-line window to ACLK} 260 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2020 0 0 {name=MNW_b L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1990 0 1 {name=l_MNW_b_D sig_type=std_logic lab=W_n0}
C {lab_pin.sym} 600 2020 0 0 {name=l_MNW_b_G sig_type=std_logic lab=hold_fast}
C {lab_pin.sym} 640 2050 0 1 {name=l_MNW_b_S sig_type=std_logic lab=W_n1}
C {lab_pin.sym} 640 2020 0 1 {name=l_MNW_b_B sig_type=std_logic lab=VSS}
T {read word-line window to ACLK} 680 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2020 0 0 {name=MNW_c L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1990 0 1 {name=l_MNW_c_D sig_type=std_logic lab=W_n1}
C {lab_pin.sym} 1020 2020 0 0 {name=l_MNW_c_G sig_type=std_logic lab=hold_safe}
C {lab_pin.sym} 1060 2050 0 1 {name=l_MNW_c_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2020 0 1 {name=l_MNW_c_B sig_type=std_logic lab=VSS}
T {read word-line window to ACLK} 1100 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2020 0 0 {name=MPW_a L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2050 0 1 {name=l_MPW_a_D sig_type=std_logic lab=RD_N}
C {lab_pin.sym} 1440 2020 0 0 {name=l_MPW_a_G sig_type=std_logic lab=RCLK}
C {lab_pin.sym} 1480 1990 0 1 {name=l_MPW_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 2020 0 1 {name=l_MPW_a_B sig_type=std_logic lab=VDD}
T {read word-line window to ACLK} 1520 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2280 0 0 {name=MPW_b L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2310 0 1 {name=l_MPW_b_D sig_type=std_logic lab=RD_N}
C {lab_pin.sym} 180 2280 0 0 {name=l_MPW_b_G sig_type=std_logic lab=hold_fast}
C {lab_pin.sym} 220 2250 0 1 {name=l_MPW_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 220 2280 0 1 {name=l_MPW_b_B sig_type=std_logic lab=VDD}
T {read word-line window to ACLK} 260 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2280 0 0 {name=MPW_c L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2310 0 1 {name=l_MPW_c_D sig_type=std_logic lab=RD_N}
C {lab_pin.sym} 600 2280 0 0 {name=l_MPW_c_G sig_type=std_logic lab=hold_safe}
C {lab_pin.sym} 640 2250 0 1 {name=l_MPW_c_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 2280 0 1 {name=l_MPW_c_B sig_type=std_logic lab=VDD}
T {read word-line window to ACLK} 680 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2280 0 0 {name=MNR_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2250 0 1 {name=l_MNR_a_D sig_type=std_logic lab=released}
C {lab_pin.sym} 1020 2280 0 0 {name=l_MNR_a_G sig_type=std_logic lab=hold_fast}
C {lab_pin.sym} 1060 2310 0 1 {name=l_MNR_a_S sig_type=std_logic lab=R_n0}
C {lab_pin.sym} 1060 2280 0 1 {name=l_MNR_a_B sig_type=std_logic lab=VSS}
T {word line released} 1100 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 2280 0 0 {name=MNR_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2250 0 1 {name=l_MNR_b_D sig_type=std_logic lab=R_n0}
C {lab_pin.sym} 1440 2280 0 0 {name=l_MNR_b_G sig_type=std_logic lab=hold_safe}
C {lab_pin.sym} 1480 2310 0 1 {name=l_MNR_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 2280 0 1 {name=l_MNR_b_B sig_type=std_logic lab=VSS}
T {word line released} 1520 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2540 0 0 {name=MPR_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2570 0 1 {name=l_MPR_a_D sig_type=std_logic lab=released}
C {lab_pin.sym} 180 2540 0 0 {name=l_MPR_a_G sig_type=std_logic lab=hold_fast}
C {lab_pin.sym} 220 2510 0 1 {name=l_MPR_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 220 2540 0 1 {name=l_MPR_a_B sig_type=std_logic lab=VDD}
T {word line released} 260 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2540 0 0 {name=MPR_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2570 0 1 {name=l_MPR_b_D sig_type=std_logic lab=released}
C {lab_pin.sym} 600 2540 0 0 {name=l_MPR_b_G sig_type=std_logic lab=hold_safe}
C {lab_pin.sym} 640 2510 0 1 {name=l_MPR_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 2540 0 1 {name=l_MPR_b_B sig_type=std_logic lab=VDD}
T {word line released} 680 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2540 0 0 {name=MND0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2510 0 1 {name=l_MND0_D sig_type=std_logic lab=D0}
C {lab_pin.sym} 1020 2540 0 0 {name=l_MND0_G sig_type=std_logic lab=released}
C {lab_pin.sym} 1060 2570 0 1 {name=l_MND0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2540 0 1 {name=l_MND0_B sig_type=std_logic lab=VSS}
T {word line falls, sense nodes settle} 1100 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2540 0 0 {name=MPD0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2570 0 1 {name=l_MPD0_D sig_type=std_logic lab=D0}
C {lab_pin.sym} 1440 2540 0 0 {name=l_MPD0_G sig_type=std_logic lab=released}
C {lab_pin.sym} 1480 2510 0 1 {name=l_MPD0_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 2540 0 1 {name=l_MPD0_B sig_type=std_logic lab=VDD}
T {word line falls, sense nodes settle} 1520 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2800 0 0 {name=MND1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2770 0 1 {name=l_MND1_D sig_type=std_logic lab=D1}
C {lab_pin.sym} 180 2800 0 0 {name=l_MND1_G sig_type=std_logic lab=D0}
C {lab_pin.sym} 220 2830 0 1 {name=l_MND1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 2800 0 1 {name=l_MND1_B sig_type=std_logic lab=VSS}
T {word line falls, sense nodes settle} 260 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2800 0 0 {name=MPD1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2830 0 1 {name=l_MPD1_D sig_type=std_logic lab=D1}
C {lab_pin.sym} 600 2800 0 0 {name=l_MPD1_G sig_type=std_logic lab=D0}
C {lab_pin.sym} 640 2770 0 1 {name=l_MPD1_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 2800 0 1 {name=l_MPD1_B sig_type=std_logic lab=VDD}
T {word line falls, sense nodes settle} 680 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2800 0 0 {name=MND2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2770 0 1 {name=l_MND2_D sig_type=std_logic lab=D2}
C {lab_pin.sym} 1020 2800 0 0 {name=l_MND2_G sig_type=std_logic lab=D1}
C {lab_pin.sym} 1060 2830 0 1 {name=l_MND2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 2800 0 1 {name=l_MND2_B sig_type=std_logic lab=VSS}
T {word line falls, sense nodes settle} 1100 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2800 0 0 {name=MPD2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2830 0 1 {name=l_MPD2_D sig_type=std_logic lab=D2}
C {lab_pin.sym} 1440 2800 0 0 {name=l_MPD2_G sig_type=std_logic lab=D1}
C {lab_pin.sym} 1480 2770 0 1 {name=l_MPD2_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 2800 0 1 {name=l_MPD2_B sig_type=std_logic lab=VDD}
T {word line falls, sense nodes settle} 1520 2840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3060 0 0 {name=MND3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3030 0 1 {name=l_MND3_D sig_type=std_logic lab=D3}
C {lab_pin.sym} 180 3060 0 0 {name=l_MND3_G sig_type=std_logic lab=D2}
C {lab_pin.sym} 220 3090 0 1 {name=l_MND3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3060 0 1 {name=l_MND3_B sig_type=std_logic lab=VSS}
T {word line falls, sense nodes settle} 260 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3060 0 0 {name=MPD3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3090 0 1 {name=l_MPD3_D sig_type=std_logic lab=D3}
C {lab_pin.sym} 600 3060 0 0 {name=l_MPD3_G sig_type=std_logic lab=D2}
C {lab_pin.sym} 640 3030 0 1 {name=l_MPD3_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 3060 0 1 {name=l_MPD3_B sig_type=std_logic lab=VDD}
T {word line falls, sense nodes settle} 680 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3060 0 0 {name=MND4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3030 0 1 {name=l_MND4_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 1020 3060 0 0 {name=l_MND4_G sig_type=std_logic lab=D3}
C {lab_pin.sym} 1060 3090 0 1 {name=l_MND4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 3060 0 1 {name=l_MND4_B sig_type=std_logic lab=VSS}
T {word line falls, sense nodes settle} 1100 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3060 0 0 {name=MPD4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3090 0 1 {name=l_MPD4_D sig_type=std_logic lab=D4}
C {lab_pin.sym} 1440 3060 0 0 {name=l_MPD4_G sig_type=std_logic lab=D3}
C {lab_pin.sym} 1480 3030 0 1 {name=l_MPD4_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 3060 0 1 {name=l_MPD4_B sig_type=std_logic lab=VDD}
T {word line falls, sense nodes settle} 1520 3100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3320 0 0 {name=MND5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3290 0 1 {name=l_MND5_D sig_type=std_logic lab=settled}
C {lab_pin.sym} 180 3320 0 0 {name=l_MND5_G sig_type=std_logic lab=D4}
C {lab_pin.sym} 220 3350 0 1 {name=l_MND5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3320 0 1 {name=l_MND5_B sig_type=std_logic lab=VSS}
T {word line falls, sense nodes settle} 260 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3320 0 0 {name=MPD5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3350 0 1 {name=l_MPD5_D sig_type=std_logic lab=settled}
C {lab_pin.sym} 600 3320 0 0 {name=l_MPD5_G sig_type=std_logic lab=D4}
C {lab_pin.sym} 640 3290 0 1 {name=l_MPD5_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 3320 0 1 {name=l_MPD5_B sig_type=std_logic lab=VDD}
T {word line falls, sense nodes settle} 680 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 3320 0 0 {name=MPI_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3350 0 1 {name=l_MPI_a_D sig_type=std_logic lab=isob}
C {lab_pin.sym} 1020 3320 0 0 {name=l_MPI_a_G sig_type=std_logic lab=settled}
C {lab_pin.sym} 1060 3290 0 1 {name=l_MPI_a_S sig_type=std_logic lab=I_p0}
C {lab_pin.sym} 1060 3320 0 1 {name=l_MPI_a_B sig_type=std_logic lab=VDD}
T {ISO holds until SAE has fallen} 1100 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3320 0 0 {name=MPI_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3350 0 1 {name=l_MPI_b_D sig_type=std_logic lab=I_p0}
C {lab_pin.sym} 1440 3320 0 0 {name=l_MPI_b_G sig_type=std_logic lab=SAE}
C {lab_pin.sym} 1480 3290 0 1 {name=l_MPI_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 3320 0 1 {name=l_MPI_b_B sig_type=std_logic lab=VDD}
T {ISO holds until SAE has fallen} 1520 3360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3580 0 0 {name=MNI_a L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3550 0 1 {name=l_MNI_a_D sig_type=std_logic lab=isob}
C {lab_pin.sym} 180 3580 0 0 {name=l_MNI_a_G sig_type=std_logic lab=settled}
C {lab_pin.sym} 220 3610 0 1 {name=l_MNI_a_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3580 0 1 {name=l_MNI_a_B sig_type=std_logic lab=VSS}
T {ISO holds until SAE has fallen} 260 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3580 0 0 {name=MNI_b L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3550 0 1 {name=l_MNI_b_D sig_type=std_logic lab=isob}
C {lab_pin.sym} 600 3580 0 0 {name=l_MNI_b_G sig_type=std_logic lab=SAE}
C {lab_pin.sym} 640 3610 0 1 {name=l_MNI_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 3580 0 1 {name=l_MNI_b_B sig_type=std_logic lab=VSS}
T {ISO holds until SAE has fallen} 680 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3580 0 0 {name=MNIB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3550 0 1 {name=l_MNIB_D sig_type=std_logic lab=ISO}
C {lab_pin.sym} 1020 3580 0 0 {name=l_MNIB_G sig_type=std_logic lab=isob}
C {lab_pin.sym} 1060 3610 0 1 {name=l_MNIB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 3580 0 1 {name=l_MNIB_B sig_type=std_logic lab=VSS}
T {drives 32 pass gates of 0.6 um and wire} 1100 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3580 0 0 {name=MPIB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3610 0 1 {name=l_MPIB_D sig_type=std_logic lab=ISO}
C {lab_pin.sym} 1440 3580 0 0 {name=l_MPIB_G sig_type=std_logic lab=isob}
C {lab_pin.sym} 1480 3550 0 1 {name=l_MPIB_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 3580 0 1 {name=l_MPIB_B sig_type=std_logic lab=VDD}
T {drives 32 pass gates of 0.6 um and wire} 1520 3620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3840 0 0 {name=MNID0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3810 0 1 {name=l_MNID0_D sig_type=std_logic lab=ID0}
C {lab_pin.sym} 180 3840 0 0 {name=l_MNID0_G sig_type=std_logic lab=ISO}
C {lab_pin.sym} 220 3870 0 1 {name=l_MNID0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 3840 0 1 {name=l_MNID0_B sig_type=std_logic lab=VSS}
T {SAE waits for ISO at the line end} 260 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 3840 0 0 {name=MPID0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3870 0 1 {name=l_MPID0_D sig_type=std_logic lab=ID0}
C {lab_pin.sym} 600 3840 0 0 {name=l_MPID0_G sig_type=std_logic lab=ISO}
C {lab_pin.sym} 640 3810 0 1 {name=l_MPID0_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 3840 0 1 {name=l_MPID0_B sig_type=std_logic lab=VDD}
T {SAE waits for ISO at the line end} 680 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3840 0 0 {name=MNID1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3810 0 1 {name=l_MNID1_D sig_type=std_logic lab=iso_late}
C {lab_pin.sym} 1020 3840 0 0 {name=l_MNID1_G sig_type=std_logic lab=ID0}
C {lab_pin.sym} 1060 3870 0 1 {name=l_MNID1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 3840 0 1 {name=l_MNID1_B sig_type=std_logic lab=VSS}
T {SAE waits for ISO at the line end} 1100 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3840 0 0 {name=MPID1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3870 0 1 {name=l_MPID1_D sig_type=std_logic lab=iso_late}
C {lab_pin.sym} 1440 3840 0 0 {name=l_MPID1_G sig_type=std_logic lab=ID0}
C {lab_pin.sym} 1480 3810 0 1 {name=l_MPID1_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 3840 0 1 {name=l_MPID1_B sig_type=std_logic lab=VDD}
T {SAE waits for ISO at the line end} 1520 3880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4100 0 0 {name=MNE_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4070 0 1 {name=l_MNE_a_D sig_type=std_logic lab=saeb}
C {lab_pin.sym} 180 4100 0 0 {name=l_MNE_a_G sig_type=std_logic lab=released}
C {lab_pin.sym} 220 4130 0 1 {name=l_MNE_a_S sig_type=std_logic lab=E_n0}
C {lab_pin.sym} 220 4100 0 1 {name=l_MNE_a_B sig_type=std_logic lab=VSS}
T {SAE falls first with RCLK} 260 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 4100 0 0 {name=MNE_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 4070 0 1 {name=l_MNE_b_D sig_type=std_logic lab=E_n0}
C {lab_pin.sym} 600 4100 0 0 {name=l_MNE_b_G sig_type=std_logic lab=iso_late}
C {lab_pin.sym} 640 4130 0 1 {name=l_MNE_b_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 4100 0 1 {name=l_MNE_b_B sig_type=std_logic lab=VSS}
T {SAE falls first with RCLK} 680 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 4100 0 0 {name=MPE_a L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 4130 0 1 {name=l_MPE_a_D sig_type=std_logic lab=saeb}
C {lab_pin.sym} 1020 4100 0 0 {name=l_MPE_a_G sig_type=std_logic lab=released}
C {lab_pin.sym} 1060 4070 0 1 {name=l_MPE_a_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 4100 0 1 {name=l_MPE_a_B sig_type=std_logic lab=VDD}
T {SAE falls first with RCLK} 1100 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 4100 0 0 {name=MPE_b L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 4130 0 1 {name=l_MPE_b_D sig_type=std_logic lab=saeb}
C {lab_pin.sym} 1440 4100 0 0 {name=l_MPE_b_G sig_type=std_logic lab=iso_late}
C {lab_pin.sym} 1480 4070 0 1 {name=l_MPE_b_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 4100 0 1 {name=l_MPE_b_B sig_type=std_logic lab=VDD}
T {SAE falls first with RCLK} 1520 4140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4360 0 0 {name=MNEB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4330 0 1 {name=l_MNEB_D sig_type=std_logic lab=SAE}
C {lab_pin.sym} 180 4360 0 0 {name=l_MNEB_G sig_type=std_logic lab=saeb}
C {lab_pin.sym} 220 4390 0 1 {name=l_MNEB_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 4360 0 1 {name=l_MNEB_B sig_type=std_logic lab=VSS}
T {drives 16 tails and latch feet} 260 4400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 4360 0 0 {name=MPEB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 4390 0 1 {name=l_MPEB_D sig_type=std_logic lab=SAE}
C {lab_pin.sym} 600 4360 0 0 {name=l_MPEB_G sig_type=std_logic lab=saeb}
C {lab_pin.sym} 640 4330 0 1 {name=l_MPEB_S sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 4360 0 1 {name=l_MPEB_B sig_type=std_logic lab=VDD}
T {drives 16 tails and latch feet} 680 4400 0 0 0.2 0.2 {}
