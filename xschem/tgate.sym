v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname wn=@wn wp=@wp l_n=@l_n l_p=@l_p ngn=@ngn ngp=@ngp wd=@wd"
template="name=x1 spiceprefix=X wn=64u wp=128u l_n=0.3u l_p=0.13u ngn=16 ngp=32 wd=4u"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -22.5 37.5 -17.5 42.5 {name=on dir=in}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 10 0 0 0.2 0.2 {}
