v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {nand3 - static CMOS nand3 (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} 100 60 0 0 {name=p0 lab=A}
C {ipin.sym} 100 160 0 0 {name=p1 lab=B}
C {ipin.sym} 100 260 0 0 {name=p2 lab=C}
C {opin.sym} 880 0 0 0 {name=p3 lab=Y}
C {iopin.sym} -200 -300 0 0 {name=p4 lab=VPWR}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=VPB}
C {iopin.sym} -200 300 0 0 {name=p6 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=MNA L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 60 320 60 {lab=VGND}
C {lab_pin.sym} 320 60 0 1 {name=l1 sig_type=std_logic lab=VGND}
N 100 60 260 60 {lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 280 160 0 0 {name=MNB L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 160 320 160 {lab=VGND}
C {lab_pin.sym} 320 160 0 1 {name=l2 sig_type=std_logic lab=VGND}
N 100 160 260 160 {lab=B}
N 300 90 300 130 {lab=n0}
C {lab_pin.sym} 300 90 0 1 {name=l3 sig_type=std_logic lab=n0}
C {sky130_fd_pr/nfet_01v8.sym} 280 260 0 0 {name=MNC L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 260 320 260 {lab=VGND}
C {lab_pin.sym} 320 260 0 1 {name=l4 sig_type=std_logic lab=VGND}
N 300 290 300 310 {lab=VGND}
C {lab_pin.sym} 300 310 3 0 {name=l5 sig_type=std_logic lab=VGND}
N 100 260 260 260 {lab=C}
N 300 190 300 230 {lab=n1}
C {lab_pin.sym} 300 190 0 1 {name=l6 sig_type=std_logic lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 280 -60 0 0 {name=MPA L=0.15 W=wp nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 300 -90 300 -110 {lab=VPWR}
C {lab_pin.sym} 300 -110 3 0 {name=l7 sig_type=std_logic lab=VPWR}
N 300 -60 320 -60 {lab=VPB}
C {lab_pin.sym} 320 -60 0 1 {name=l8 sig_type=std_logic lab=VPB}
N 260 -60 260 60 {lab=A}
N 300 -30 300 0 {lab=Y}
N 300 0 300 30 {lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 440 -60 0 0 {name=MPB L=0.15 W=wp nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 460 -90 460 -110 {lab=VPWR}
C {lab_pin.sym} 460 -110 3 0 {name=l9 sig_type=std_logic lab=VPWR}
N 460 -60 480 -60 {lab=VPB}
C {lab_pin.sym} 480 -60 0 1 {name=l10 sig_type=std_logic lab=VPB}
N 420 -60 400 -60 {lab=B}
C {lab_pin.sym} 400 -60 0 0 {name=l11 sig_type=std_logic lab=B}
N 460 -30 460 0 {lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MPC L=0.15 W=wp nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 -90 620 -110 {lab=VPWR}
C {lab_pin.sym} 620 -110 3 0 {name=l12 sig_type=std_logic lab=VPWR}
N 620 -60 640 -60 {lab=VPB}
C {lab_pin.sym} 640 -60 0 1 {name=l13 sig_type=std_logic lab=VPB}
N 580 -60 560 -60 {lab=C}
C {lab_pin.sym} 560 -60 0 0 {name=l14 sig_type=std_logic lab=C}
N 620 -30 620 0 {lab=Y}
N 300 0 460 0 {lab=Y}
N 460 0 620 0 {lab=Y}
N 620 0 880 0 {lab=Y}
