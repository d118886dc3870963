v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {output_latch - SAE-enabled latch and Q buffer (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -120 -160 0 0 {name=p0 lab=SN}
C {ipin.sym} -120 160 0 0 {name=p1 lab=SNB}
C {ipin.sym} -400 -460 0 0 {name=p2 lab=SAE}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=QRST}
C {opin.sym} 700 -80 0 0 {name=p4 lab=Q}
C {iopin.sym} -400 -420 0 0 {name=p5 lab=VDDP}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p7 lab=VSS}
C {inv.sym} 0 -160 0 0 {name=XR wn=0.42 wp=0.42 l=0.15 nf=1}
N 0 -200 0 -220 {lab=VDDP}
C {lab_pin.sym} 0 -220 3 0 {name=l1 sig_type=std_logic lab=VDDP}
N 20 -200 20 -220 {lab=VDD}
C {lab_pin.sym} 20 -220 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 0 -120 0 -100 {lab=VSS}
C {lab_pin.sym} 0 -100 3 0 {name=l3 sig_type=std_logic lab=VSS}
T {trips low, so the common dip is ignored} -40 -90 0 0 0.15 0.15 {}
N -120 -160 -40 -160 {lab=SN}
C {inv.sym} 0 160 0 0 {name=XS wn=0.42 wp=0.42 l=0.15 nf=1}
N 0 120 0 100 {lab=VDDP}
C {lab_pin.sym} 0 100 3 0 {name=l4 sig_type=std_logic lab=VDDP}
N 20 120 20 100 {lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 0 200 0 220 {lab=VSS}
C {lab_pin.sym} 0 220 3 0 {name=l6 sig_type=std_logic lab=VSS}
T {trips low, so the common dip is ignored} -40 230 0 0 0.15 0.15 {}
N -120 160 -40 160 {lab=SNB}
C {lab_pin.sym} 40 160 0 1 {name=l7 sig_type=std_logic lab=set}
C {inv.sym} 400 -80 0 0 {name=XXB wn=0.42 wp=0.42 l=0.15 nf=1}
N 400 -120 400 -140 {lab=VDDP}
C {lab_pin.sym} 400 -140 3 0 {name=l8 sig_type=std_logic lab=VDDP}
N 420 -120 420 -140 {lab=VDD}
C {lab_pin.sym} 420 -140 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 400 -40 400 -20 {lab=VSS}
C {lab_pin.sym} 400 -20 3 0 {name=l10 sig_type=std_logic lab=VSS}
T {minimum keeper pair} 360 -10 0 0 0.15 0.15 {}
C {inv.sym} 400 80 0 1 {name=XX wn=0.42 wp=0.42 l=0.15 nf=1}
N 400 40 400 20 {lab=VDDP}
C {lab_pin.sym} 400 20 3 0 {name=l11 sig_type=std_logic lab=VDDP}
N 380 40 380 20 {lab=VDD}
C {lab_pin.sym} 380 20 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 400 120 400 140 {lab=VSS}
C {lab_pin.sym} 400 140 3 0 {name=l13 sig_type=std_logic lab=VSS}
N 360 -80 340 -80 {lab=x}
N 340 -80 340 80 {lab=x}
N 340 80 340 100 {lab=x}
N 340 100 340 190 {lab=x}
N 360 80 340 80 {lab=x}
N 440 -80 460 -80 {lab=xb}
N 460 -80 460 80 {lab=xb}
N 460 80 460 190 {lab=xb}
N 440 80 460 80 {lab=xb}
C {lab_pin.sym} 340 -80 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 460 -80 0 1 {name=l15 sig_type=std_logic lab=xb}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MNRE L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 340 220 360 220 {lab=VSS}
C {lab_pin.sym} 360 220 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 220 0 1 {name=MNSE L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 460 220 440 220 {lab=VSS}
C {lab_pin.sym} 440 220 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 500 220 520 220 {lab=set}
C {lab_pin.sym} 520 220 0 1 {name=l18 sig_type=std_logic lab=set}
C {sky130_fd_pr/nfet_01v8.sym} 380 340 0 0 {name=MNF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 360 340 340 340 {lab=SAE}
C {lab_pin.sym} 340 340 0 0 {name=l19 sig_type=std_logic lab=SAE}
N 400 370 400 390 {lab=VSS}
C {lab_pin.sym} 400 390 3 0 {name=l20 sig_type=std_logic lab=VSS}
N 400 340 420 340 {lab=VSS}
C {lab_pin.sym} 420 340 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {MNF: writes the latch only while SAE is high} 440 360 0 0 0.2 0.2 {}
T {MNSE, MNRE 0.84 um: overpower the latch pull-up} 560 200 0 0 0.2 0.2 {}
N 40 -160 120 -160 {lab=reset}
N 120 -160 120 220 {lab=reset}
N 120 220 300 220 {lab=reset}
C {lab_pin.sym} 40 -160 0 1 {name=l22 sig_type=std_logic lab=reset}
N 340 250 340 280 {lab=foot}
N 340 280 400 280 {lab=foot}
N 400 280 460 280 {lab=foot}
N 460 280 460 250 {lab=foot}
N 400 280 400 310 {lab=foot}
C {lab_pin.sym} 400 280 0 1 {name=l23 sig_type=std_logic lab=foot}
C {sky130_fd_pr/nfet_01v8.sym} 240 130 0 1 {name=MNQR L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 220 160 220 180 {lab=VSS}
C {lab_pin.sym} 220 180 3 0 {name=l24 sig_type=std_logic lab=VSS}
N 220 130 200 130 {lab=VSS}
C {lab_pin.sym} 200 130 0 0 {name=l25 sig_type=std_logic lab=VSS}
N 260 130 280 130 {lab=QRST}
C {lab_pin.sym} 280 130 0 1 {name=l26 sig_type=std_logic lab=QRST}
N 220 100 340 100 {lab=x}
T {MNQR: QRST clears the latch} 120 40 0 0 0.15 0.15 {}
C {inv.sym} 560 -80 0 0 {name=XB wn=0.42 wp=0.84 l=0.15 nf=1}
N 560 -120 560 -140 {lab=VDDP}
C {lab_pin.sym} 560 -140 3 0 {name=l27 sig_type=std_logic lab=VDDP}
N 580 -120 580 -140 {lab=VDD}
C {lab_pin.sym} 580 -140 0 1 {name=l28 sig_type=std_logic lab=VDD}
N 560 -40 560 -20 {lab=VSS}
C {lab_pin.sym} 560 -20 3 0 {name=l29 sig_type=std_logic lab=VSS}
T {drives inv_2 and 20 fF within budget at ss_cold} 520 -10 0 0 0.15 0.15 {}
N 460 -80 520 -80 {lab=xb}
N 600 -80 700 -80 {lab=Q}
