v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header - typed out by xschem/draw.py from xschem/cells.py} 0 -120 0 0 0.4 0.4 {}
C {ipin.sym} 0 0 0 0 {name=p0 lab=HDR_N}
C {ipin.sym} 0 20 0 0 {name=p1 lab=HDRS_N}
C {iopin.sym} 0 40 0 0 {name=p2 lab=VDDP}
C {iopin.sym} 0 60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 80 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 200 0 0 {name=MHS L=0.15 W=48 nf=8 mult=1 ad=6.96 as=8.7 pd=50.32 ps=62.9 nrd=0.006042 nrs=0.006042 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 1 {name=l_MHS_D sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 180 200 0 0 {name=l_MHS_G sig_type=std_logic lab=HDRS_N}
C {lab_pin.sym} 220 170 0 1 {name=l_MHS_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 1 {name=l_MHS_B sig_type=std_logic lab=VDD}
T {6 mA saturated at ff_hot bounds the wake current} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 200 0 0 {name=MH L=0.15 W=400 nf=40 mult=1 ad=58 as=60.9 pd=411.6 ps=432.2 nrd=0.000725 nrs=0.000725 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l_MH_D sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 600 200 0 0 {name=l_MH_G sig_type=std_logic lab=HDR_N}
C {lab_pin.sym} 640 170 0 1 {name=l_MH_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 200 0 1 {name=l_MH_B sig_type=std_logic lab=VDD}
T {13 ohm at ss_cold carries the read mean, hvt for leakage} 680 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 200 0 0 {name=MC0 L=10 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 170 0 1 {name=l_MC0_D sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l_MC0_G sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 230 0 1 {name=l_MC0_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l_MC0_B sig_type=std_logic lab=VSS}
T {0.85 pF each, six hold the busiest 0.1 ns of a read (0.5 pC) within 5%} 1100 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=MC1 L=10 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 170 0 1 {name=l_MC1_D sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 200 0 0 {name=l_MC1_G sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 230 0 1 {name=l_MC1_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 200 0 1 {name=l_MC1_B sig_type=std_logic lab=VSS}
T {0.85 pF each, six hold the busiest 0.1 ns of a read (0.5 pC) within 5%} 1520 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MC2 L=10 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 430 0 1 {name=l_MC2_D sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 460 0 0 {name=l_MC2_G sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 220 490 0 1 {name=l_MC2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 460 0 1 {name=l_MC2_B sig_type=std_logic lab=VSS}
T {0.85 pF each, six hold the busiest 0.1 ns of a read (0.5 pC) within 5%} 260 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 460 0 0 {name=MC3 L=10 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 430 0 1 {name=l_MC3_D sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 460 0 0 {name=l_MC3_G sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 640 490 0 1 {name=l_MC3_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 460 0 1 {name=l_MC3_B sig_type=std_logic lab=VSS}
T {0.85 pF each, six hold the busiest 0.1 ns of a read (0.5 pC) within 5%} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 460 0 0 {name=MC4 L=10 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 430 0 1 {name=l_MC4_D sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 460 0 0 {name=l_MC4_G sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1060 490 0 1 {name=l_MC4_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 460 0 1 {name=l_MC4_B sig_type=std_logic lab=VSS}
T {0.85 pF each, six hold the busiest 0.1 ns of a read (0.5 pC) within 5%} 1100 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 460 0 0 {name=MC5 L=10 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 430 0 1 {name=l_MC5_D sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 460 0 0 {name=l_MC5_G sig_type=std_logic lab=VDDP}
C {lab_pin.sym} 1480 490 0 1 {name=l_MC5_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 460 0 1 {name=l_MC5_B sig_type=std_logic lab=VSS}
T {0.85 pF each, six hold the busiest 0.1 ns of a read (0.5 pC) within 5%} 1520 500 0 0 0.2 0.2 {}
