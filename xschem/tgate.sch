v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="wn=64u wp=128u l_n=0.3u l_p=0.13u ngn=16 ngp=32 wd=4u"
}
V {}
S {}
E {}
T {switch pair} -40 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=\{l_n\} w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ngate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {L 0.3 um: the reverse short-channel effect lowers the threshold} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MP1 l=\{l_p\} w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=b}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vdd}
T {body on vdd, since neither side is a fixed source} 360 45 0 0 0.15 0.15 {}
T {input inverter and delay taps} -40 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=on}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=tap1}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
T {one standard-cell load} -40 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l13 lab=tap1}
C {lab_pin.sym} -20 500 0 0 {name=l14 lab=on}
C {lab_pin.sym} 20 530 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l16 lab=vss}
T {half of MP2 for a centred threshold} -40 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MP3 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=tap1}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=tap2}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=vdd}
T {drives the gate NAND} 160 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MN3 l=0.13u w=\{wd/2\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l21 lab=tap2}
C {lab_pin.sym} 180 500 0 0 {name=l22 lab=tap1}
C {lab_pin.sym} 220 530 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l24 lab=vss}
T {half of MP3} 160 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=tap2}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=tap3}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vdd}
T {L 0.5 um delays the closing edge} 360 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MN4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l29 lab=tap3}
C {lab_pin.sym} 380 500 0 0 {name=l30 lab=tap2}
C {lab_pin.sym} 420 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l32 lab=vss}
T {matches MP4} 360 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP5 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=tap3}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=tap4}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vdd}
T {drives the gate NAND} 560 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MN5 l=0.13u w=\{wd/2\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l37 lab=tap4}
C {lab_pin.sym} 580 500 0 0 {name=l38 lab=tap3}
C {lab_pin.sym} 620 530 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l40 lab=vss}
T {half of MP5} 560 545 0 0 0.15 0.15 {}
T {gate drive: closes after tap4, opens on tap2} -40 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP6 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=tap2}
C {lab_pin.sym} 20 830 0 0 {name=l43 lab=pgate}
C {lab_pin.sym} 20 800 0 0 {name=l44 lab=vdd}
T {opens MP1 fast on the falling edge} -40 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP7 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l46 lab=tap4}
C {lab_pin.sym} 220 830 0 0 {name=l47 lab=pgate}
C {lab_pin.sym} 220 800 0 0 {name=l48 lab=vdd}
T {matches MP6} 160 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN6 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l49 lab=pgate}
C {lab_pin.sym} -20 1000 0 0 {name=l50 lab=tap2}
C {lab_pin.sym} 20 1030 0 0 {name=l51 lab=stack}
C {lab_pin.sym} 20 1000 0 0 {name=l52 lab=vss}
T {series pair, closing edge is not critical} -40 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MN7 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l53 lab=stack}
C {lab_pin.sym} 180 1000 0 0 {name=l54 lab=tap4}
C {lab_pin.sym} 220 1030 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l56 lab=vss}
T {matches MN6} 160 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP8 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l58 lab=pgate}
C {lab_pin.sym} 420 830 0 0 {name=l59 lab=ngate}
C {lab_pin.sym} 420 800 0 0 {name=l60 lab=vdd}
T {drives the gate of MN1} 360 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MN8 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l61 lab=ngate}
C {lab_pin.sym} 380 1000 0 0 {name=l62 lab=pgate}
C {lab_pin.sym} 420 1030 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l64 lab=vss}
T {turns MN1 off before the reference switch closes} 360 1045 0 0 0.15 0.15 {}
C {ipin.sym} 900 0 0 0 {name=p1 lab=on}
C {iopin.sym} 900 60 0 0 {name=p2 lab=a}
C {iopin.sym} 900 120 0 0 {name=p3 lab=b}
C {iopin.sym} 900 180 0 0 {name=p4 lab=vdd}
C {iopin.sym} 900 240 0 0 {name=p5 lab=vss}
