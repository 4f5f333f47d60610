v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
B 5 -22.5 37.5 -17.5 42.5 {name=clk dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -40 10 0 0 0.2 0.2 {}
