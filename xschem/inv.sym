v {xschem version=3.4.5 file_version=1.2
* made by xschem/place.py
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp l=@l nf=@nf"
template="name=x1 wn=0.42 wp=0.84 l=0.15 nf=1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
A 4 20 0 5 180 360 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -20 {}
L 4 20 -40 20 -20 {}
L 4 0 20 0 40 {}
L 4 -40 0 -20 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VPWR dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=VPB dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VGND dir=inout}
T {@name} 25 -35 0 0 0.2 0.2 {}
T {@wn / @wp} 10 25 0 0 0.15 0.15 {}
