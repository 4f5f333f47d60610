v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 30 -60 30 {}
L 4 60 0 80 0 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 -30 45 -30 70 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -32.5 67.5 -27.5 72.5 {name=pbias dir=in}
T {+} -55 -40 0 0 0.2 0.2 {}
T {-} -55 20 0 0 0.2 0.2 {}
T {@symname} -10 -80 0 0 0.2 0.2 {}
T {@name} 20 40 0 0 0.2 0.2 {}
