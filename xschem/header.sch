v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {header - power headers and VDDP decoupling (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} 400 -60 0 0 {name=p0 lab=HDR_N}
C {ipin.sym} 0 -60 0 0 {name=p1 lab=HDRS_N}
C {iopin.sym} 1980 0 0 0 {name=p2 lab=VDDP}
C {iopin.sym} -400 -460 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -440 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 180 -60 0 0 {name=MHS L=0.15 W=48 nf=8 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 200 -90 200 -110 {lab=VDD}
C {lab_pin.sym} 200 -110 3 0 {name=l1 sig_type=std_logic lab=VDD}
N 200 -60 220 -60 {lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
T {MHS: 6 mA saturated at ff_hot bounds the wake current} 240 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 580 -60 0 0 {name=MH L=0.15 W=400 nf=40 mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 600 -90 600 -110 {lab=VDD}
C {lab_pin.sym} 600 -110 3 0 {name=l3 sig_type=std_logic lab=VDD}
N 600 -60 620 -60 {lab=VDD}
C {lab_pin.sym} 620 -60 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {MH: 13 ohm at ss_cold carries the read mean, hvt for leakage} 640 -40 0 0 0.2 0.2 {}
N 0 -60 160 -60 {lab=HDRS_N}
N 400 -60 560 -60 {lab=HDR_N}
N 200 -30 200 0 {lab=VDDP}
N 200 0 600 0 {lab=VDDP}
N 600 -30 600 0 {lab=VDDP}
C {sky130_fd_pr/nfet_01v8.sym} 800 80 0 0 {name=MC0 L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 820 110 820 130 {lab=VSS}
C {lab_pin.sym} 820 130 3 0 {name=l5 sig_type=std_logic lab=VSS}
N 600 0 780 0 {lab=VDDP}
N 780 0 780 80 {lab=VDDP}
N 820 50 840 50 {lab=VSS}
N 840 50 840 80 {lab=VSS}
N 840 80 840 110 {lab=VSS}
N 840 110 820 110 {lab=VSS}
N 820 80 840 80 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 80 0 0 {name=MC1 L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1020 110 1020 130 {lab=VSS}
C {lab_pin.sym} 1020 130 3 0 {name=l6 sig_type=std_logic lab=VSS}
N 780 0 980 0 {lab=VDDP}
N 980 0 980 80 {lab=VDDP}
N 1020 50 1040 50 {lab=VSS}
N 1040 50 1040 80 {lab=VSS}
N 1040 80 1040 110 {lab=VSS}
N 1040 110 1020 110 {lab=VSS}
N 1020 80 1040 80 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=MC2 L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1220 110 1220 130 {lab=VSS}
C {lab_pin.sym} 1220 130 3 0 {name=l7 sig_type=std_logic lab=VSS}
N 980 0 1180 0 {lab=VDDP}
N 1180 0 1180 80 {lab=VDDP}
N 1220 50 1240 50 {lab=VSS}
N 1240 50 1240 80 {lab=VSS}
N 1240 80 1240 110 {lab=VSS}
N 1240 110 1220 110 {lab=VSS}
N 1220 80 1240 80 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=MC3 L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1420 110 1420 130 {lab=VSS}
C {lab_pin.sym} 1420 130 3 0 {name=l8 sig_type=std_logic lab=VSS}
N 1180 0 1380 0 {lab=VDDP}
N 1380 0 1380 80 {lab=VDDP}
N 1420 50 1440 50 {lab=VSS}
N 1440 50 1440 80 {lab=VSS}
N 1440 80 1440 110 {lab=VSS}
N 1440 110 1420 110 {lab=VSS}
N 1420 80 1440 80 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 80 0 0 {name=MC4 L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1620 110 1620 130 {lab=VSS}
C {lab_pin.sym} 1620 130 3 0 {name=l9 sig_type=std_logic lab=VSS}
N 1380 0 1580 0 {lab=VDDP}
N 1580 0 1580 80 {lab=VDDP}
N 1620 50 1640 50 {lab=VSS}
N 1640 50 1640 80 {lab=VSS}
N 1640 80 1640 110 {lab=VSS}
N 1640 110 1620 110 {lab=VSS}
N 1620 80 1640 80 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 80 0 0 {name=MC5 L=10 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 110 1820 130 {lab=VSS}
C {lab_pin.sym} 1820 130 3 0 {name=l10 sig_type=std_logic lab=VSS}
N 1580 0 1780 0 {lab=VDDP}
N 1780 0 1780 80 {lab=VDDP}
N 1820 50 1840 50 {lab=VSS}
N 1840 50 1840 80 {lab=VSS}
N 1840 80 1840 110 {lab=VSS}
N 1840 110 1820 110 {lab=VSS}
N 1820 80 1840 80 {lab=VSS}
N 1780 0 1980 0 {lab=VDDP}
T {MC0 to MC5 10/10: 0.85 pF each, six hold the busiest 0.1 ns of a read (0.5 pC) within 5%} 780 160 0 0 0.2 0.2 {}
