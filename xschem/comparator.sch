v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template=""
}
V {}
S {}
E {}
T {StrongARM latch} -40 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk_int}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {deep triode when on, 60 mV at 0.7 mA} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=drain_p}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
T {L 0.5 um for a lower threshold at 0.6 V} 160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=drain_n}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {matches MN2} 360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=drain_p}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=vss}
T {150 fF: integration time for about 0.12 mV at 85 C} 560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C2 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l15 lab=drain_n}
C {lab_pin.sym} 800 30 0 0 {name=l16 lab=vss}
T {matches C1} 760 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=latch_p}
C {lab_pin.sym} 180 300 0 0 {name=l18 lab=latch_n}
C {lab_pin.sym} 220 330 0 0 {name=l19 lab=drain_p}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=vss}
T {decides 0.3 mV in about 1 ns} 160 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=latch_n}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=latch_p}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=drain_n}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=vss}
T {matches MN4} 360 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l26 lab=latch_n}
C {lab_pin.sym} 220 630 0 0 {name=l27 lab=latch_p}
C {lab_pin.sym} 220 600 0 0 {name=l28 lab=vdd}
T {decides 0.3 mV in about 1 ns} 160 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l30 lab=latch_p}
C {lab_pin.sym} 420 630 0 0 {name=l31 lab=latch_n}
C {lab_pin.sym} 420 600 0 0 {name=l32 lab=vdd}
T {matches MP4} 360 645 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=C3 w=2.5u l=2.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l33 lab=inp}
C {lab_pin.sym} 1000 30 0 0 {name=l34 lab=clk_int}
T {10 fF: cancels the tail's kick on the floating top plate} 960 45 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C4 w=2.5u l=2.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 1200 30 0 0 {name=l36 lab=clk_int}
T {matches C3} 1160 45 0 0 0.15 0.15 {}
T {reset to vdd while clk is low} 600 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=clk_int}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=latch_p}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=vdd}
T {95% reset in 0.6 ns at ss} 560 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=clk_int}
C {lab_pin.sym} 820 330 0 0 {name=l43 lab=latch_n}
C {lab_pin.sym} 820 300 0 0 {name=l44 lab=vdd}
T {matches MP6} 760 345 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=clk_int}
C {lab_pin.sym} 620 630 0 0 {name=l47 lab=drain_p}
C {lab_pin.sym} 620 600 0 0 {name=l48 lab=vdd}
T {95% reset of C1 in 1.2 ns at ss} 560 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l50 lab=clk_int}
C {lab_pin.sym} 820 630 0 0 {name=l51 lab=drain_n}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=vdd}
T {matches MP8} 760 645 0 0 0.15 0.15 {}
T {buffers: equal loads on both sides whatever the latch holds} -40 850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l54 lab=latch_p}
C {lab_pin.sym} 20 1030 0 0 {name=l55 lab=set}
C {lab_pin.sym} 20 1000 0 0 {name=l56 lab=vdd}
T {small load on latch_p} -40 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l57 lab=set}
C {lab_pin.sym} -20 1200 0 0 {name=l58 lab=latch_p}
C {lab_pin.sym} 20 1230 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l60 lab=vss}
T {half of MP20} -40 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 180 1000 0 0 {name=l62 lab=latch_n}
C {lab_pin.sym} 220 1030 0 0 {name=l63 lab=reset}
C {lab_pin.sym} 220 1000 0 0 {name=l64 lab=vdd}
T {small load on latch_n} 160 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l65 lab=reset}
C {lab_pin.sym} 180 1200 0 0 {name=l66 lab=latch_n}
C {lab_pin.sym} 220 1230 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l68 lab=vss}
T {half of MP21} 160 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MP22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 380 1000 0 0 {name=l70 lab=set}
C {lab_pin.sym} 420 1030 0 0 {name=l71 lab=set_b}
C {lab_pin.sym} 420 1000 0 0 {name=l72 lab=vdd}
T {minimum logic} 360 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l73 lab=set_b}
C {lab_pin.sym} 380 1200 0 0 {name=l74 lab=set}
C {lab_pin.sym} 420 1230 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l76 lab=vss}
T {half of MP22} 360 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MP23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 620 1030 0 0 {name=l79 lab=reset_b}
C {lab_pin.sym} 620 1000 0 0 {name=l80 lab=vdd}
T {minimum logic} 560 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l81 lab=reset_b}
C {lab_pin.sym} 580 1200 0 0 {name=l82 lab=reset}
C {lab_pin.sym} 620 1230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l84 lab=vss}
T {half of MP23} 560 1245 0 0 0.15 0.15 {}
T {set-reset latch, holds through reset} -40 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l86 lab=set_b}
C {lab_pin.sym} 20 1630 0 0 {name=l87 lab=q}
C {lab_pin.sym} 20 1600 0 0 {name=l88 lab=vdd}
T {minimum logic} -40 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1600 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 180 1600 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 220 1630 0 0 {name=l91 lab=q}
C {lab_pin.sym} 220 1600 0 0 {name=l92 lab=vdd}
T {minimum logic} 160 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l93 lab=q}
C {lab_pin.sym} -20 1800 0 0 {name=l94 lab=set_b}
C {lab_pin.sym} 20 1830 0 0 {name=l95 lab=set_stack}
C {lab_pin.sym} 20 1800 0 0 {name=l96 lab=vss}
T {minimum logic} -40 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l97 lab=set_stack}
C {lab_pin.sym} 180 1800 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 220 1830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l100 lab=vss}
T {minimum logic} 160 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l102 lab=reset_b}
C {lab_pin.sym} 420 1630 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 420 1600 0 0 {name=l104 lab=vdd}
T {minimum logic} 360 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 580 1600 0 0 {name=l106 lab=q}
C {lab_pin.sym} 620 1630 0 0 {name=l107 lab=qb}
C {lab_pin.sym} 620 1600 0 0 {name=l108 lab=vdd}
T {minimum logic} 560 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l109 lab=qb}
C {lab_pin.sym} 380 1800 0 0 {name=l110 lab=reset_b}
C {lab_pin.sym} 420 1830 0 0 {name=l111 lab=reset_stack}
C {lab_pin.sym} 420 1800 0 0 {name=l112 lab=vss}
T {minimum logic} 360 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MN13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l113 lab=reset_stack}
C {lab_pin.sym} 580 1800 0 0 {name=l114 lab=q}
C {lab_pin.sym} 620 1830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 620 1800 0 0 {name=l116 lab=vss}
T {minimum logic} 560 1845 0 0 0.15 0.15 {}
T {output and a matching load on q} 800 1450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 780 1600 0 0 {name=l118 lab=qb}
C {lab_pin.sym} 820 1630 0 0 {name=l119 lab=out}
C {lab_pin.sym} 820 1600 0 0 {name=l120 lab=vdd}
T {drives the controller input} 760 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l121 lab=out}
C {lab_pin.sym} 780 1800 0 0 {name=l122 lab=qb}
C {lab_pin.sym} 820 1830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l124 lab=vss}
T {half of MP14} 760 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1600 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 980 1600 0 0 {name=l126 lab=q}
C {lab_pin.sym} 1020 1630 0 0 {name=l127 lab=spare}
C {lab_pin.sym} 1020 1600 0 0 {name=l128 lab=vdd}
T {same load as MP14} 960 1645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l129 lab=spare}
C {lab_pin.sym} 980 1800 0 0 {name=l130 lab=q}
C {lab_pin.sym} 1020 1830 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l132 lab=vss}
T {half of MP15} 960 1845 0 0 0.15 0.15 {}
T {clock buffer} 1000 850 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l134 lab=clk}
C {lab_pin.sym} 1020 1030 0 0 {name=l135 lab=clk_b}
C {lab_pin.sym} 1020 1000 0 0 {name=l136 lab=vdd}
T {logic input load} 960 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l137 lab=clk_b}
C {lab_pin.sym} 980 1200 0 0 {name=l138 lab=clk}
C {lab_pin.sym} 1020 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l140 lab=vss}
T {half of MP16} 960 1245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MP17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l142 lab=clk_b}
C {lab_pin.sym} 1220 1030 0 0 {name=l143 lab=clk_int}
C {lab_pin.sym} 1220 1000 0 0 {name=l144 lab=vdd}
T {drives 30 fF of tail and reset gates} 1160 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l145 lab=clk_int}
C {lab_pin.sym} 1180 1200 0 0 {name=l146 lab=clk_b}
C {lab_pin.sym} 1220 1230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l148 lab=vss}
T {half of MP17} 1160 1245 0 0 0.15 0.15 {}
C {ipin.sym} 1500 0 0 0 {name=p1 lab=inp}
C {ipin.sym} 1500 60 0 0 {name=p2 lab=inn}
C {ipin.sym} 1500 120 0 0 {name=p3 lab=clk}
C {opin.sym} 1500 180 0 0 {name=p4 lab=out}
C {iopin.sym} 1500 240 0 0 {name=p5 lab=vdd}
C {iopin.sym} 1500 300 0 0 {name=p6 lab=vss}
