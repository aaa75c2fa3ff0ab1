v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* xfmr.sym  interwound 1:1 transformer, lumped model
* ----------------------------------------------------------------------
}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist xfmr l=@l"
template="name=T1
l=9.5n
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 -40 -40 -15 -40 {}
L 4 -15 -40 -15 -30 {}
L 4 -40 40 -15 40 {}
L 4 -15 30 -15 40 {}
L 4 15 -40 40 -40 {}
L 4 15 -40 15 -30 {}
L 4 15 40 40 40 {}
L 4 15 30 15 40 {}
L 4 0 45 0 60 {dash=3}
B 5 -42.5 -42.5 -37.5 -37.5 {name=p1 dir=inout}
B 5 -42.5 37.5 -37.5 42.5 {name=p2 dir=inout}
B 5 37.5 -42.5 42.5 -37.5 {name=s1 dir=inout}
B 5 37.5 37.5 42.5 42.5 {name=s2 dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
A 4 -15 -22.5 7.5 270 180 {}
A 4 -15 -7.5 7.5 270 180 {}
A 4 -15 7.5 7.5 270 180 {}
A 4 -15 22.5 7.5 270 180 {}
A 4 15 -22.5 7.5 90 180 {}
A 4 15 -7.5 7.5 90 180 {}
A 4 15 7.5 7.5 90 180 {}
A 4 15 22.5 7.5 90 180 {}
A 4 -27.5 -32.5 2.5 0 360 {fill=true}
A 4 27.5 -32.5 2.5 0 360 {fill=true}
T {@name} -15 -65 0 0 0.2 0.2 {}
T {xfmr} 45 -12.5 0 0 0.2 0.2 {}
T {l=@l} 45 2.5 0 0 0.2 0.2 {layer=13}
T {p1} -37.5 -52.5 0 0 0.15 0.15 {layer=7}
T {p2} -37.5 42.5 0 0 0.15 0.15 {layer=7}
T {s1} 37.5 -52.5 0 1 0.15 0.15 {layer=7}
T {s2} 37.5 42.5 0 1 0.15 0.15 {layer=7}
T {vss} 5 47.5 0 0 0.15 0.15 {layer=7}
