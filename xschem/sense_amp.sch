v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {sense_amp - latch-type sense amplifier with isolation (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {iopin.sym} 140 -100 0 0 {name=p0 lab=BL}
C {iopin.sym} 660 -100 0 0 {name=p1 lab=BLB}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=ISO}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=SAE}
C {iopin.sym} 300 0 0 0 {name=p4 lab=SN}
C {iopin.sym} 500 10 0 0 {name=p5 lab=SNB}
C {iopin.sym} -400 -420 0 0 {name=p6 lab=VDDP}
C {iopin.sym} -400 -400 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 280 -60 0 0 {name=MP1 L=0.35 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 300 -90 300 -110 {lab=VDDP}
C {lab_pin.sym} 300 -110 3 0 {name=l1 sig_type=std_logic lab=VDDP}
N 300 -60 320 -60 {lab=VDD}
C {lab_pin.sym} 320 -60 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=MN1 L=0.3 W=1.4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 60 320 60 {lab=VSS}
C {lab_pin.sym} 320 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 -60 0 1 {name=MP2 L=0.35 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 500 -90 500 -110 {lab=VDDP}
C {lab_pin.sym} 500 -110 3 0 {name=l4 sig_type=std_logic lab=VDDP}
N 500 -60 480 -60 {lab=VDD}
C {lab_pin.sym} 480 -60 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 60 0 1 {name=MN2 L=0.3 W=1.4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 60 480 60 {lab=VSS}
C {lab_pin.sym} 480 60 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 120 -30 0 0 {name=MI1 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 140 -30 160 -30 {lab=VDD}
C {lab_pin.sym} 160 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
N 100 -30 80 -30 {lab=ISO}
C {lab_pin.sym} 80 -30 0 0 {name=l8 sig_type=std_logic lab=ISO}
C {sky130_fd_pr/pfet_01v8.sym} 680 -20 0 1 {name=MI2 L=0.15 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 660 -20 640 -20 {lab=VDD}
C {lab_pin.sym} 640 -20 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 700 -20 720 -20 {lab=ISO}
C {lab_pin.sym} 720 -20 0 1 {name=l10 sig_type=std_logic lab=ISO}
C {sky130_fd_pr/nfet_01v8.sym} 380 180 0 0 {name=MT L=0.15 W=0.84 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 180 340 180 {lab=SAE}
C {lab_pin.sym} 340 180 0 0 {name=l11 sig_type=std_logic lab=SAE}
N 400 210 400 230 {lab=VSS}
C {lab_pin.sym} 400 230 3 0 {name=l12 sig_type=std_logic lab=VSS}
N 400 180 420 180 {lab=VSS}
C {lab_pin.sym} 420 180 0 1 {name=l13 sig_type=std_logic lab=VSS}
N 300 -30 300 0 {lab=SN}
N 300 0 300 30 {lab=SN}
N 500 -30 500 10 {lab=SNB}
N 500 10 500 30 {lab=SNB}
N 260 -60 260 10 {lab=SNB}
N 260 10 260 60 {lab=SNB}
N 540 -60 540 0 {lab=SN}
N 540 0 540 60 {lab=SN}
N 140 0 300 0 {lab=SN}
N 300 0 540 0 {lab=SN}
N 260 10 500 10 {lab=SNB}
N 500 10 660 10 {lab=SNB}
N 300 90 300 120 {lab=tail}
N 300 120 400 120 {lab=tail}
N 400 120 500 120 {lab=tail}
N 500 120 500 90 {lab=tail}
N 400 120 400 150 {lab=tail}
C {lab_pin.sym} 400 120 0 1 {name=l14 sig_type=std_logic lab=tail}
N 140 -60 140 -100 {lab=BL}
N 660 -50 660 -100 {lab=BLB}
T {MI1, MI2 0.6 um: small pass gate, ISO closes after the sense node settles} 40 260 0 0 0.2 0.2 {}
T {MP1, MP2 0.6/0.35: restores the high side, light sense node} 40 290 0 0 0.2 0.2 {}
T {MN1, MN2 1.4/0.3 in 2 fingers: 0.42 um2 for offset sigma under 12 mV} 40 320 0 0 0.2 0.2 {}
T {MT 0.84 um in 2 fingers: two fingers under the pair, light SAE line} 40 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 180 0 0 {name=MD1 L=0.3 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 150 220 130 {lab=SN}
C {lab_pin.sym} 220 130 0 0 {name=l15 sig_type=std_logic lab=SN}
N 180 180 160 180 {lab=VSS}
C {lab_pin.sym} 160 180 0 0 {name=l16 sig_type=std_logic lab=VSS}
N 220 180 240 180 {lab=VSS}
C {lab_pin.sym} 240 180 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 220 210 220 230 {lab=VSS}
C {lab_pin.sym} 220 230 3 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 180 0 1 {name=MD2 L=0.3 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 580 150 580 130 {lab=SN}
C {lab_pin.sym} 580 130 0 0 {name=l19 sig_type=std_logic lab=SN}
N 620 180 640 180 {lab=VSS}
C {lab_pin.sym} 640 180 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 580 180 560 180 {lab=VSS}
C {lab_pin.sym} 560 180 0 0 {name=l21 sig_type=std_logic lab=VSS}
N 580 210 580 230 {lab=VSS}
C {lab_pin.sym} 580 230 3 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 180 0 0 {name=MD3 L=0.3 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 780 150 780 130 {lab=SNB}
C {lab_pin.sym} 780 130 0 0 {name=l23 sig_type=std_logic lab=SNB}
N 740 180 720 180 {lab=VSS}
C {lab_pin.sym} 720 180 0 0 {name=l24 sig_type=std_logic lab=VSS}
N 780 180 800 180 {lab=VSS}
C {lab_pin.sym} 800 180 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 780 210 780 230 {lab=VSS}
C {lab_pin.sym} 780 230 3 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 180 0 0 {name=MD4 L=0.3 W=0.7 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 900 150 900 130 {lab=SNB}
C {lab_pin.sym} 900 130 0 0 {name=l27 sig_type=std_logic lab=SNB}
N 860 180 840 180 {lab=VSS}
C {lab_pin.sym} 840 180 0 0 {name=l28 sig_type=std_logic lab=VSS}
N 900 180 920 180 {lab=VSS}
C {lab_pin.sym} 920 180 0 1 {name=l29 sig_type=std_logic lab=VSS}
N 900 210 900 230 {lab=VSS}
C {lab_pin.sym} 900 230 3 0 {name=l30 sig_type=std_logic lab=VSS}
T {MD1, MD2 0.7/0.3: pair dummies, held off, share the outer SN drains of MN1} 40 380 0 0 0.2 0.2 {}
T {MD3, MD4 0.7/0.3: SNB dummy strip, same drain and gate overlap as MD1, MD2 give SN} 40 410 0 0 0.2 0.2 {}
