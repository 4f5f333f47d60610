v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="wn=64u wp=128u l_n=0.3u l_p=0.13u ngn=16 ngp=32 wd=4u"
}
V {}
S {}
E {}
T {switch pair} 1140 -800 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=on}
C {iopin.sym} -400 -700 0 1 {name=p2 lab=a}
C {iopin.sym} 2540 -580 0 0 {name=p3 lab=b}
C {iopin.sym} -400 -400 0 1 {name=p4 lab=vdd}
C {iopin.sym} -400 220 0 1 {name=p5 lab=vss}
T {input inverter and delay taps} -160 -460 0 0 0.3 0.3 {}
T {gate drive: closes after tap4, opens on tap2} 1280 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -640 0 0 {name=MN1 l=\{l_n\} w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.3 um: the reverse short-channel} 1190 -654 0 1 0.15 0.15 {}
T {effect lowers the threshold} 1190 -640 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -640 0 1 {name=MP1 l=\{l_p\} w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
T {body on vdd, since neither} 1890 -654 0 0 0.15 0.15 {}
T {side is a fixed source} 1890 -640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -280 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one standard-cell load} 50 -288 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -120 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP2 for a centred threshold} 50 -128 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -280 0 0 {name=MP3 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the gate NAND} 410 -288 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -120 0 0 {name=MN3 l=0.13u w=\{wd/2\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP3} 410 -128 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -280 0 0 {name=MP4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5 um delays the closing edge} 770 -288 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -120 0 0 {name=MN4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MP4} 770 -128 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -280 0 0 {name=MP5 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the gate NAND} 1130 -288 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -120 0 0 {name=MN5 l=0.13u w=\{wd/2\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP5} 1130 -128 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -280 0 0 {name=MP6 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens MP1 fast on the falling edge} 1490 -288 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -280 0 0 {name=MP7 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP6} 1930 -288 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -120 0 0 {name=MN6 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {series pair, closing} 1490 -134 0 0 0.15 0.15 {}
T {edge is not critical} 1490 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MN7 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN6} 1490 -8 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2120 -280 0 0 {name=MP8 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the gate of MN1} 2290 -288 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 -120 0 0 {name=MN8 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns MN1 off before the} 2290 -134 0 0 0.15 0.15 {}
T {reference switch closes} 2290 -120 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 -640 0 0 {name=l1 lab=ngate}
C {lab_pin.sym} 1780 -640 0 1 {name=l2 lab=pgate}
N 1340 -640 1460 -640 {lab=vss}
C {lab_pin.sym} 1460 -640 0 1 {name=l3 lab=vss}
N 1740 -640 1620 -640 {lab=vdd}
C {lab_pin.sym} 1620 -640 0 0 {name=l4 lab=vdd}
N -400 -400 2420 -400 {lab=vdd}
N -400 220 2420 220 {lab=vss}
N -400 -700 1340 -700 {lab=a}
N 1340 -700 1340 -670 {lab=a}
N 1340 -700 1740 -700 {lab=a}
N 1740 -700 1740 -670 {lab=a}
N 1340 -610 1340 -580 {lab=b}
N 1340 -580 1740 -580 {lab=b}
N 1740 -580 1740 -610 {lab=b}
N 1740 -580 2540 -580 {lab=b}
N -100 -310 -100 -400 {lab=vdd}
N -100 -280 20 -280 {lab=vdd}
N 20 -280 20 -400 {lab=vdd}
N -100 -90 -100 220 {lab=vss}
N -100 -120 20 -120 {lab=vss}
N 20 -120 20 220 {lab=vss}
N -140 -280 -140 -120 {lab=on}
N -400 -200 -140 -200 {lab=on}
N -100 -250 -100 -150 {lab=tap1}
N -100 -200 220 -200 {lab=tap1}
N 260 -310 260 -400 {lab=vdd}
N 260 -280 380 -280 {lab=vdd}
N 380 -280 380 -400 {lab=vdd}
N 260 -90 260 220 {lab=vss}
N 260 -120 380 -120 {lab=vss}
N 380 -120 380 220 {lab=vss}
N 220 -280 220 -120 {lab=tap1}
N 260 -250 260 -150 {lab=tap2}
N 260 -200 580 -200 {lab=tap2}
N 620 -310 620 -400 {lab=vdd}
N 620 -280 740 -280 {lab=vdd}
N 740 -280 740 -400 {lab=vdd}
N 620 -90 620 220 {lab=vss}
N 620 -120 740 -120 {lab=vss}
N 740 -120 740 220 {lab=vss}
N 580 -280 580 -120 {lab=tap2}
N 620 -250 620 -150 {lab=tap3}
N 620 -200 940 -200 {lab=tap3}
N 980 -310 980 -400 {lab=vdd}
N 980 -280 1100 -280 {lab=vdd}
N 1100 -280 1100 -400 {lab=vdd}
N 980 -90 980 220 {lab=vss}
N 980 -120 1100 -120 {lab=vss}
N 1100 -120 1100 220 {lab=vss}
N 940 -280 940 -120 {lab=tap3}
N 980 -250 980 -150 {lab=tap4}
N 980 -200 1240 -200 {lab=tap4}
C {lab_wire.sym} -20 -200 0 1 {name=l5 lab=tap1}
C {lab_wire.sym} 340 -200 0 1 {name=l6 lab=tap2}
C {lab_wire.sym} 700 -200 0 1 {name=l7 lab=tap3}
C {lab_wire.sym} 1060 -200 0 1 {name=l8 lab=tap4}
N 1340 -310 1340 -400 {lab=vdd}
N 1340 -280 1460 -280 {lab=vdd}
N 1460 -280 1460 -400 {lab=vdd}
N 1780 -310 1780 -400 {lab=vdd}
N 1780 -280 1900 -280 {lab=vdd}
N 1900 -280 1900 -400 {lab=vdd}
N 1300 -280 1300 -120 {lab=tap2}
C {lab_pin.sym} 1740 -280 0 0 {name=l9 lab=tap4}
N 1240 -200 1240 0 {lab=tap4}
N 1240 0 1300 0 {lab=tap4}
N 1340 -250 1340 -150 {lab=pgate}
N 1780 -250 1780 -200 {lab=pgate}
N 1780 -200 1340 -200 {lab=pgate}
N 1340 -90 1340 -30 {lab=stack}
C {lab_wire.sym} 1340 -50 0 1 {name=l10 lab=stack}
N 1340 30 1340 220 {lab=vss}
N 1340 -120 1460 -120 {lab=vss}
N 1460 -120 1460 220 {lab=vss}
N 1340 0 1460 0 {lab=vss}
C {lab_wire.sym} 1300 -240 0 0 {name=l11 lab=tap2}
N 2140 -310 2140 -400 {lab=vdd}
N 2140 -280 2260 -280 {lab=vdd}
N 2260 -280 2260 -400 {lab=vdd}
N 2140 -90 2140 220 {lab=vss}
N 2140 -120 2260 -120 {lab=vss}
N 2260 -120 2260 220 {lab=vss}
N 2100 -280 2100 -120 {lab=pgate}
N 1780 -200 2100 -200 {lab=pgate}
N 2140 -250 2140 -150 {lab=ngate}
N 2140 -200 2340 -200 {lab=ngate}
C {lab_wire.sym} 1860 -200 0 1 {name=l12 lab=pgate}
C {lab_wire.sym} 2340 -200 0 0 {name=l13 lab=ngate}
