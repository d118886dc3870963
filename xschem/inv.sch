v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {}
V {}
S {}
E {}
T {inv - static CMOS inv (made by xschem/place.py)} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} 100 60 0 0 {name=p0 lab=A}
C {opin.sym} 560 0 0 0 {name=p1 lab=Y}
C {iopin.sym} -200 -300 0 0 {name=p2 lab=VPWR}
C {iopin.sym} -200 -280 0 0 {name=p3 lab=VPB}
C {iopin.sym} -200 300 0 0 {name=p4 lab=VGND}
C {sky130_fd_pr/nfet_01v8.sym} 280 60 0 0 {name=MN L=l W=wn nf=nf mult=1 model=nfet_01v8 spiceprefix=X}
N 300 60 320 60 {lab=VGND}
C {lab_pin.sym} 320 60 0 1 {name=l1 sig_type=std_logic lab=VGND}
N 300 90 300 110 {lab=VGND}
C {lab_pin.sym} 300 110 3 0 {name=l2 sig_type=std_logic lab=VGND}
N 100 60 260 60 {lab=A}
C {sky130_fd_pr/pfet_01v8.sym} 280 -60 0 0 {name=MP L=l W=wp nf=nf mult=1 model=pfet_01v8 spiceprefix=X}
N 300 -90 300 -110 {lab=VPWR}
C {lab_pin.sym} 300 -110 3 0 {name=l3 sig_type=std_logic lab=VPWR}
N 300 -60 320 -60 {lab=VPB}
C {lab_pin.sym} 320 -60 0 1 {name=l4 sig_type=std_logic lab=VPB}
N 260 -60 260 60 {lab=A}
N 300 -30 300 0 {lab=Y}
N 300 0 300 30 {lab=Y}
N 300 0 560 0 {lab=Y}
