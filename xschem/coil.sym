v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* coil.sym  spiral inductor, lumped model
* ----------------------------------------------------------------------
}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist coil l=@l"
template="name=L1
l=2n
spiceprefix=X
"
}
V {}
S {}
E {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
L 4 10 0 30 0 {dash=3}
B 5 -2.5 -42.5 2.5 -37.5 {name=a dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=b dir=inout}
B 5 27.5 -2.5 32.5 2.5 {name=vss dir=inout}
A 4 0 -22.5 7.5 270 180 {}
A 4 0 -7.5 7.5 270 180 {}
A 4 0 7.5 7.5 270 180 {}
A 4 0 22.5 7.5 270 180 {}
T {@name} -25 -35 0 1 0.2 0.2 {}
T {coil} -25 -15 0 1 0.2 0.2 {}
T {l=@l} -25 5 0 1 0.2 0.2 {layer=13}
T {a} 5 -42.5 0 0 0.15 0.15 {layer=7}
T {b} 5 32.5 0 0 0.15 0.15 {layer=7}
T {vss} 20 5 0 0 0.15 0.15 {layer=7}
