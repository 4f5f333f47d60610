v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template=""
}
V {}
S {}
E {}
T {StrongARM latch} -1700 -600 0 0 0.3 0.3 {}
T {reset to vdd while clk is low} -960 -480 0 0 0.3 0.3 {}
C {ipin.sym} -1700 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -1700 140 0 0 {name=p2 lab=inn}
C {ipin.sym} -1700 720 0 0 {name=p3 lab=clk}
C {opin.sym} 1220 1380 0 0 {name=p4 lab=out}
C {iopin.sym} -1700 -400 0 1 {name=p5 lab=vdd}
C {iopin.sym} -1700 360 0 1 {name=p6 lab=vss}
T {clock buffer} -1460 460 0 0 0.3 0.3 {}
T {buffers: equal loads on both sides whatever the latch holds} -640 460 0 0 0.3 0.3 {}
T {set-reset latch, holds through reset} 80 410 0 0 0.3 0.3 {}
T {output and a matching load on q} 800 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 240 0 0 {name=MN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {deep triode when on, 60 mV at 0.7 mA} 150 232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 80 0 1 {name=MN2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.5 um for a lower} -350 66 0 1 0.15 0.15 {}
T {threshold at 0.6 V} -350 80 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 80 0 0 {name=MN3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN2} 350 72 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -900 240 0 0 {name=C1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {150 fF: integration time} -1030 226 0 1 0.15 0.15 {}
T {long enough for the noise row at 85 C} -1030 240 0 1 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 240 0 0 {name=C2 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
T {matches C1} 1040 232 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -100 0 1 {name=MN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {decides 0.3 mV in about 1 ns} -370 -108 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -100 0 0 {name=MN5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN4} 370 -108 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -280 0 1 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {decides 0.3 mV in about 1 ns} -180 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -280 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP4} 180 -368 0 1 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1300 30 0 0 {name=C3 w=2.5u l=2.5u m=1 model=cap_cmim spiceprefix=X}
T {10 fF: cancels the tail's kick} -1180 16 0 0 0.15 0.15 {}
T {on the floating top plate} -1180 30 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -1520 170 0 0 {name=C4 w=2.5u l=2.5u m=1 model=cap_cmim spiceprefix=X}
T {matches C3} -1400 164 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -280 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {95% reset in 0.6 ns at ss} -620 -288 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -280 0 1 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP6} 620 -288 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -280 0 0 {name=MP8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {95% reset of C1 in 1.2 ns at ss} -1020 -288 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -280 0 1 {name=MP9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP8} 1020 -288 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 640 0 0 {name=MP20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small load on latch_p} -430 632 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 800 0 0 {name=MN20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP20} -430 792 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1300 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small load on latch_n} -430 1292 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1460 0 0 {name=MN21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP21} -430 1452 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 640 0 0 {name=MP22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} -70 632 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 800 0 0 {name=MN22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP22} -70 792 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 1300 0 0 {name=MP23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} -70 1292 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 1460 0 0 {name=MN23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP23} -70 1452 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 640 0 0 {name=MP10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 290 632 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 640 0 1 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 600 632 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 800 0 0 {name=MN10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 290 792 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 920 0 0 {name=MN11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 290 912 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1300 0 0 {name=MP12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 290 1292 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1300 0 1 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {minimum logic} 600 1292 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1460 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 290 1452 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1580 0 0 {name=MN13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic} 290 1572 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the controller input} 1010 1292 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1460 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP14} 1010 1452 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=MP15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same load as MP14} 1010 632 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 800 0 0 {name=MN15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP15} 1010 792 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1420 640 0 0 {name=MP16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {logic input load} -1250 632 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1420 800 0 0 {name=MN16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP16} -1250 792 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1060 640 0 0 {name=MP17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives 30 fF of tail and reset gates} -890 632 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1060 800 0 0 {name=MN17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP17} -890 792 0 0 0.15 0.15 {}
N -1700 -400 1100 -400 {lab=vdd}
N -1700 360 1100 360 {lab=vss}
N 0 270 0 360 {lab=vss}
N 0 240 120 240 {lab=vss}
N 120 240 120 360 {lab=vss}
C {lab_pin.sym} -40 240 0 0 {name=l1 lab=clk_int}
N 0 210 0 160 {lab=tail}
C {lab_wire.sym} -60 160 0 0 {name=l2 lab=tail}
N -200 110 -200 160 {lab=tail}
N -200 160 200 160 {lab=tail}
N 200 160 200 110 {lab=tail}
C {lab_pin.sym} -160 80 0 1 {name=l3 lab=inp}
C {lab_pin.sym} 160 80 0 0 {name=l4 lab=inn}
N -200 80 -320 80 {lab=vss}
N -320 80 -320 360 {lab=vss}
N 200 80 320 80 {lab=vss}
N 320 80 320 360 {lab=vss}
N -900 270 -900 360 {lab=vss}
N 900 270 900 360 {lab=vss}
N -200 -70 -200 50 {lab=drain_p}
N 200 -70 200 50 {lab=drain_n}
C {lab_wire.sym} -200 20 0 0 {name=l5 lab=drain_p}
C {lab_wire.sym} 200 20 0 1 {name=l6 lab=drain_n}
N -200 -100 -320 -100 {lab=vss}
C {lab_pin.sym} -320 -100 0 0 {name=l7 lab=vss}
N 200 -100 320 -100 {lab=vss}
C {lab_pin.sym} 320 -100 0 1 {name=l8 lab=vss}
N -200 -250 -200 -130 {lab=latch_p}
N 200 -250 200 -130 {lab=latch_n}
C {lab_wire.sym} -200 -142 0 0 {name=l9 lab=latch_p}
C {lab_wire.sym} 200 -142 0 1 {name=l10 lab=latch_n}
N -200 -310 -200 -400 {lab=vdd}
N -200 -280 -320 -280 {lab=vdd}
N -320 -280 -320 -400 {lab=vdd}
N 200 -310 200 -400 {lab=vdd}
N 200 -280 320 -280 {lab=vdd}
N 320 -280 320 -400 {lab=vdd}
N -160 -280 -160 -100 {lab=latch_n}
N 160 -280 160 -100 {lab=latch_p}
N -200 -210 160 -210 {lab=latch_p}
N 200 -160 -160 -160 {lab=latch_n}
N -1700 0 -1300 0 {lab=inp}
N -1700 140 -1520 140 {lab=inn}
N -1300 60 -1300 80 {lab=clk_int}
C {lab_pin.sym} -1300 80 0 0 {name=l11 lab=clk_int}
N -1520 200 -1520 220 {lab=clk_int}
C {lab_pin.sym} -1520 220 0 0 {name=l12 lab=clk_int}
N -500 -250 -500 -185 {lab=latch_p}
N -500 -185 -200 -185 {lab=latch_p}
N 500 -250 500 -185 {lab=latch_n}
N 500 -185 200 -185 {lab=latch_n}
N -900 -250 -900 210 {lab=drain_p}
N 900 -250 900 210 {lab=drain_n}
N -900 -20 -200 -20 {lab=drain_p}
N 900 -20 200 -20 {lab=drain_n}
N -500 -310 -500 -400 {lab=vdd}
N -500 -280 -320 -280 {lab=vdd}
N 500 -310 500 -400 {lab=vdd}
N 500 -280 320 -280 {lab=vdd}
N -900 -310 -900 -400 {lab=vdd}
N -900 -280 -780 -280 {lab=vdd}
N -780 -280 -780 -400 {lab=vdd}
N 900 -310 900 -400 {lab=vdd}
N 900 -280 780 -280 {lab=vdd}
N 780 -280 780 -400 {lab=vdd}
C {lab_pin.sym} -540 -280 0 0 {name=l13 lab=clk_int}
C {lab_pin.sym} 540 -280 0 1 {name=l14 lab=clk_int}
C {lab_pin.sym} -940 -280 0 0 {name=l15 lab=clk_int}
C {lab_pin.sym} 940 -280 0 1 {name=l16 lab=clk_int}
N -1700 520 1100 520 {lab=vdd}
N -1700 1020 1100 1020 {lab=vss}
C {lab_pin.sym} -1700 520 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} -1700 1020 0 0 {name=l18 lab=vss}
N -1700 1180 1100 1180 {lab=vdd}
N -1700 1680 1100 1680 {lab=vss}
C {lab_pin.sym} -1700 1180 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -1700 1680 0 0 {name=l20 lab=vss}
N -580 610 -580 520 {lab=vdd}
N -580 640 -460 640 {lab=vdd}
N -460 640 -460 520 {lab=vdd}
N -580 830 -580 1020 {lab=vss}
N -580 800 -460 800 {lab=vss}
N -460 800 -460 1020 {lab=vss}
N -620 640 -620 800 {lab=latch_p}
N -660 720 -620 720 {lab=latch_p}
C {lab_pin.sym} -660 720 0 0 {name=l21 lab=latch_p}
N -580 670 -580 770 {lab=set}
N -580 720 -260 720 {lab=set}
N -580 1270 -580 1180 {lab=vdd}
N -580 1300 -460 1300 {lab=vdd}
N -460 1300 -460 1180 {lab=vdd}
N -580 1490 -580 1680 {lab=vss}
N -580 1460 -460 1460 {lab=vss}
N -460 1460 -460 1680 {lab=vss}
N -620 1300 -620 1460 {lab=latch_n}
N -660 1380 -620 1380 {lab=latch_n}
C {lab_pin.sym} -660 1380 0 0 {name=l22 lab=latch_n}
N -580 1330 -580 1430 {lab=reset}
N -580 1380 -260 1380 {lab=reset}
C {lab_wire.sym} -500 720 0 1 {name=l23 lab=set}
C {lab_wire.sym} -500 1380 0 1 {name=l24 lab=reset}
N -220 610 -220 520 {lab=vdd}
N -220 640 -100 640 {lab=vdd}
N -100 640 -100 520 {lab=vdd}
N -220 830 -220 1020 {lab=vss}
N -220 800 -100 800 {lab=vss}
N -100 800 -100 1020 {lab=vss}
N -260 640 -260 800 {lab=set}
N -220 670 -220 770 {lab=set_b}
N -220 720 100 720 {lab=set_b}
N -220 1270 -220 1180 {lab=vdd}
N -220 1300 -100 1300 {lab=vdd}
N -100 1300 -100 1180 {lab=vdd}
N -220 1490 -220 1680 {lab=vss}
N -220 1460 -100 1460 {lab=vss}
N -100 1460 -100 1680 {lab=vss}
N -260 1300 -260 1460 {lab=reset}
N -220 1330 -220 1430 {lab=reset_b}
N -220 1380 100 1380 {lab=reset_b}
C {lab_wire.sym} -140 720 0 1 {name=l25 lab=set_b}
C {lab_wire.sym} -140 1380 0 1 {name=l26 lab=reset_b}
N 140 610 140 520 {lab=vdd}
N 140 640 260 640 {lab=vdd}
N 260 640 260 520 {lab=vdd}
N 500 610 500 520 {lab=vdd}
N 500 640 380 640 {lab=vdd}
N 380 640 380 520 {lab=vdd}
N 100 640 100 800 {lab=set_b}
C {lab_pin.sym} 540 640 0 1 {name=l27 lab=qb}
C {lab_pin.sym} 100 920 0 0 {name=l28 lab=qb}
N 140 670 140 770 {lab=q}
N 500 670 500 720 {lab=q}
N 500 720 140 720 {lab=q}
N 140 830 140 890 {lab=set_stack}
C {lab_wire.sym} 140 870 0 1 {name=l29 lab=set_stack}
N 140 950 140 1020 {lab=vss}
N 140 800 260 800 {lab=vss}
N 260 800 260 1020 {lab=vss}
N 140 920 260 920 {lab=vss}
N 140 1270 140 1180 {lab=vdd}
N 140 1300 260 1300 {lab=vdd}
N 260 1300 260 1180 {lab=vdd}
N 500 1270 500 1180 {lab=vdd}
N 500 1300 380 1300 {lab=vdd}
N 380 1300 380 1180 {lab=vdd}
N 100 1300 100 1460 {lab=reset_b}
C {lab_pin.sym} 540 1300 0 1 {name=l30 lab=q}
C {lab_pin.sym} 100 1580 0 0 {name=l31 lab=q}
N 140 1330 140 1430 {lab=qb}
N 500 1330 500 1380 {lab=qb}
N 500 1380 140 1380 {lab=qb}
N 140 1490 140 1550 {lab=reset_stack}
C {lab_wire.sym} 140 1530 0 1 {name=l32 lab=reset_stack}
N 140 1610 140 1680 {lab=vss}
N 140 1460 260 1460 {lab=vss}
N 260 1460 260 1680 {lab=vss}
N 140 1580 260 1580 {lab=vss}
C {lab_wire.sym} 580 720 0 1 {name=l33 lab=q}
C {lab_wire.sym} 580 1380 0 1 {name=l34 lab=qb}
N 500 720 820 720 {lab=q}
N 500 1380 820 1380 {lab=qb}
N 860 1270 860 1180 {lab=vdd}
N 860 1300 980 1300 {lab=vdd}
N 980 1300 980 1180 {lab=vdd}
N 860 1490 860 1680 {lab=vss}
N 860 1460 980 1460 {lab=vss}
N 980 1460 980 1680 {lab=vss}
N 820 1300 820 1460 {lab=qb}
N 860 1330 860 1430 {lab=out}
N 860 1380 1220 1380 {lab=out}
N 860 610 860 520 {lab=vdd}
N 860 640 980 640 {lab=vdd}
N 980 640 980 520 {lab=vdd}
N 860 830 860 1020 {lab=vss}
N 860 800 980 800 {lab=vss}
N 980 800 980 1020 {lab=vss}
N 820 640 820 800 {lab=q}
N 860 670 860 770 {lab=spare}
N 860 720 1060 720 {lab=spare}
C {lab_wire.sym} 1060 720 0 0 {name=l35 lab=spare}
N -1400 610 -1400 520 {lab=vdd}
N -1400 640 -1280 640 {lab=vdd}
N -1280 640 -1280 520 {lab=vdd}
N -1400 830 -1400 1020 {lab=vss}
N -1400 800 -1280 800 {lab=vss}
N -1280 800 -1280 1020 {lab=vss}
N -1440 640 -1440 800 {lab=clk}
N -1700 720 -1440 720 {lab=clk}
N -1400 670 -1400 770 {lab=clk_b}
N -1400 720 -1080 720 {lab=clk_b}
C {lab_wire.sym} -1320 720 0 1 {name=l36 lab=clk_b}
N -1040 610 -1040 520 {lab=vdd}
N -1040 640 -920 640 {lab=vdd}
N -920 640 -920 520 {lab=vdd}
N -1040 830 -1040 1020 {lab=vss}
N -1040 800 -920 800 {lab=vss}
N -920 800 -920 1020 {lab=vss}
N -1080 640 -1080 800 {lab=clk_b}
N -1040 670 -1040 770 {lab=clk_int}
N -1040 720 -840 720 {lab=clk_int}
C {lab_pin.sym} -840 720 0 1 {name=l37 lab=clk_int}
