v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="wp=24u wn=10u ngp=6 ngn=3 wd=1u"
}
V {}
S {}
E {}
T {reference switches} -40 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=0.13u w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vrefp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=bottom}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {R C of the bit near 0.2 ns at ss} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN1 l=0.13u w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=bottom}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ngate}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vrefn}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {0.84 V of gate drive at vrefn, so narrower than MP1} 360 45 0 0 0.15 0.15 {}
T {track delay taps} -40 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP2 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=track}
C {lab_pin.sym} 20 330 0 0 {name=l11 lab=tap1}
C {lab_pin.sym} 20 300 0 0 {name=l12 lab=vdd}
T {drives both gate stacks} -40 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MN2 l=0.13u w=\{wd/2\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l13 lab=tap1}
C {lab_pin.sym} -20 500 0 0 {name=l14 lab=track}
C {lab_pin.sym} 20 530 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l16 lab=vss}
T {half of MP2} -40 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=MP3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=tap1}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=tap2}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=vdd}
T {L 0.5 um: delay for break-before-make} 160 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MN3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l21 lab=tap2}
C {lab_pin.sym} 180 500 0 0 {name=l22 lab=tap1}
C {lab_pin.sym} 220 530 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 500 0 0 {name=l24 lab=vss}
T {matches MP3} 160 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=tap2}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=tap3}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=vdd}
T {L 0.5 um: delay for break-before-make} 360 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MN4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l29 lab=tap3}
C {lab_pin.sym} 380 500 0 0 {name=l30 lab=tap2}
C {lab_pin.sym} 420 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 500 0 0 {name=l32 lab=vss}
T {matches MP4} 360 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP5 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=tap3}
C {lab_pin.sym} 620 330 0 0 {name=l35 lab=tap4}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vdd}
T {L 0.5 um: delay for break-before-make} 560 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MN5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l37 lab=tap4}
C {lab_pin.sym} 580 500 0 0 {name=l38 lab=tap3}
C {lab_pin.sym} 620 530 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 500 0 0 {name=l40 lab=vss}
T {matches MP5} 560 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP6 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=tap4}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=tap5}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vdd}
T {drives both gate stacks} 760 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN6 l=0.13u w=\{wd/2\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l45 lab=tap5}
C {lab_pin.sym} 780 500 0 0 {name=l46 lab=tap4}
C {lab_pin.sym} 820 530 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 820 500 0 0 {name=l48 lab=vss}
T {half of MP6} 760 545 0 0 0.15 0.15 {}
T {bit buffer} 1000 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MP7 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l50 lab=bit}
C {lab_pin.sym} 1020 330 0 0 {name=l51 lab=bit_b}
C {lab_pin.sym} 1020 300 0 0 {name=l52 lab=vdd}
T {drives MP8 and one gate stack} 960 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=MN7 l=0.13u w=\{wd/2\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l53 lab=bit_b}
C {lab_pin.sym} 980 500 0 0 {name=l54 lab=bit}
C {lab_pin.sym} 1020 530 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l56 lab=vss}
T {half of MP7} 960 545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MP8 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l58 lab=bit_b}
C {lab_pin.sym} 1220 330 0 0 {name=l59 lab=bit_buf}
C {lab_pin.sym} 1220 300 0 0 {name=l60 lab=vdd}
T {drives one gate stack} 1160 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MN8 l=0.13u w=\{wd/2\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l61 lab=bit_buf}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=bit_b}
C {lab_pin.sym} 1220 530 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l64 lab=vss}
T {half of MP8} 1160 545 0 0 0.15 0.15 {}
T {vrefp gate: off at once on tap1, on only after tap5} -40 700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP9 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=bit_buf}
C {lab_pin.sym} 20 830 0 0 {name=l67 lab=pgate}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vdd}
T {opens MP1 fast on the rising track edge} -40 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP10 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l70 lab=tap1}
C {lab_pin.sym} 220 830 0 0 {name=l71 lab=pgate}
C {lab_pin.sym} 220 800 0 0 {name=l72 lab=vdd}
T {matches MP9} 160 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP11 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 380 800 0 0 {name=l74 lab=tap5}
C {lab_pin.sym} 420 830 0 0 {name=l75 lab=pgate}
C {lab_pin.sym} 420 800 0 0 {name=l76 lab=vdd}
T {matches MP9} 360 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN9 l=0.13u w=\{3*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l77 lab=pgate}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=bit_buf}
C {lab_pin.sym} 20 1030 0 0 {name=l79 lab=pstack1}
C {lab_pin.sym} 20 1000 0 0 {name=l80 lab=vss}
T {three in series} -40 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MN10 l=0.13u w=\{3*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l81 lab=pstack1}
C {lab_pin.sym} 180 1000 0 0 {name=l82 lab=tap1}
C {lab_pin.sym} 220 1030 0 0 {name=l83 lab=pstack2}
C {lab_pin.sym} 220 1000 0 0 {name=l84 lab=vss}
T {matches MN9} 160 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MN11 l=0.13u w=\{3*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l85 lab=pstack2}
C {lab_pin.sym} 380 1000 0 0 {name=l86 lab=tap5}
C {lab_pin.sym} 420 1030 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l88 lab=vss}
T {matches MN9} 360 1045 0 0 0.15 0.15 {}
T {vrefn gate: the same timing through one more stage} -40 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP12 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l90 lab=bit_b}
C {lab_pin.sym} 20 1330 0 0 {name=l91 lab=ngate_b}
C {lab_pin.sym} 20 1300 0 0 {name=l92 lab=vdd}
T {drives the inverter MP15 and MN15} -40 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1300 0 0 {name=MP13 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 180 1300 0 0 {name=l94 lab=tap1}
C {lab_pin.sym} 220 1330 0 0 {name=l95 lab=ngate_b}
C {lab_pin.sym} 220 1300 0 0 {name=l96 lab=vdd}
T {matches MP12} 160 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MP14 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 380 1300 0 0 {name=l98 lab=tap5}
C {lab_pin.sym} 420 1330 0 0 {name=l99 lab=ngate_b}
C {lab_pin.sym} 420 1300 0 0 {name=l100 lab=vdd}
T {matches MP12} 360 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MN12 l=0.13u w=\{1.5*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l101 lab=ngate_b}
C {lab_pin.sym} -20 1500 0 0 {name=l102 lab=bit_b}
C {lab_pin.sym} 20 1530 0 0 {name=l103 lab=nstack1}
C {lab_pin.sym} 20 1500 0 0 {name=l104 lab=vss}
T {three in series} -40 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MN13 l=0.13u w=\{1.5*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l105 lab=nstack1}
C {lab_pin.sym} 180 1500 0 0 {name=l106 lab=tap1}
C {lab_pin.sym} 220 1530 0 0 {name=l107 lab=nstack2}
C {lab_pin.sym} 220 1500 0 0 {name=l108 lab=vss}
T {matches MN12} 160 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MN14 l=0.13u w=\{1.5*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l109 lab=nstack2}
C {lab_pin.sym} 380 1500 0 0 {name=l110 lab=tap5}
C {lab_pin.sym} 420 1530 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l112 lab=vss}
T {matches MN12} 360 1545 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=MP15 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 580 1300 0 0 {name=l114 lab=ngate_b}
C {lab_pin.sym} 620 1330 0 0 {name=l115 lab=ngate}
C {lab_pin.sym} 620 1300 0 0 {name=l116 lab=vdd}
T {drives the gate of MN1} 560 1345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MN15 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l117 lab=ngate}
C {lab_pin.sym} 580 1500 0 0 {name=l118 lab=ngate_b}
C {lab_pin.sym} 620 1530 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l120 lab=vss}
T {opens MN1 fast on the rising track edge} 560 1545 0 0 0.15 0.15 {}
C {ipin.sym} 1400 0 0 0 {name=p1 lab=track}
C {ipin.sym} 1400 60 0 0 {name=p2 lab=bit}
C {iopin.sym} 1400 120 0 0 {name=p3 lab=bottom}
C {iopin.sym} 1400 180 0 0 {name=p4 lab=vrefp}
C {iopin.sym} 1400 240 0 0 {name=p5 lab=vrefn}
C {iopin.sym} 1400 300 0 0 {name=p6 lab=vdd}
C {iopin.sym} 1400 360 0 0 {name=p7 lab=vss}
