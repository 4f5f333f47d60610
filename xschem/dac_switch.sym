v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname wp=@wp wn=@wn ngp=@ngp ngn=@ngn wd=@wd"
template="name=x1 spiceprefix=X wp=24u wn=10u ngp=6 ngn=3 wd=1u"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=bottom dir=inout}
B 5 -42.5 -42.5 -37.5 -37.5 {name=vrefp dir=inout}
B 5 -42.5 -22.5 -37.5 -17.5 {name=vrefn dir=inout}
B 5 -42.5 17.5 -37.5 22.5 {name=track dir=in}
B 5 -42.5 37.5 -37.5 42.5 {name=bit dir=in}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 10 0 0 0.2 0.2 {}
