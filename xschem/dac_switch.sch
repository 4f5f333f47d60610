v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
template="wp=24u wn=10u ngp=6 ngn=3 wd=1u"
}
V {}
S {}
E {}
T {reference switches} 980 -1100 0 0 0.3 0.3 {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=track}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=bit}
C {iopin.sym} 2820 -880 0 0 {name=p3 lab=bottom}
C {iopin.sym} -400 -1000 0 1 {name=p4 lab=vrefp}
C {iopin.sym} -400 -760 0 1 {name=p5 lab=vrefn}
C {iopin.sym} -400 -640 0 1 {name=p6 lab=vdd}
C {iopin.sym} -400 -140 0 1 {name=p7 lab=vss}
T {track delay taps} -160 -700 0 0 0.3 0.3 {}
T {bit buffer} 1740 -700 0 0 0.3 0.3 {}
T {vrefp gate: off at once on tap1, on only after tap5} -160 0 0 0 0.3 0.3 {}
T {vrefn gate: the same timing through one more stage} 1120 -50 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -940 0 0 {name=MP1 l=0.13u w=\{wp\} ng=\{ngp\} m=1 model=sg13_lv_pmos spiceprefix=X}
T {R C of the bit near 0.2 ns at ss} 1370 -948 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -820 0 0 {name=MN1 l=0.13u w=\{wn\} ng=\{ngn\} m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.84 V of gate drive at} 1370 -834 0 0 0.15 0.15 {}
T {vrefn, so narrower than MP1} 1370 -820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -520 0 0 {name=MP2 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives both gate stacks} 50 -528 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -360 0 0 {name=MN2 l=0.13u w=\{wd/2\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP2} 50 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -520 0 0 {name=MP3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5 um: delay for break-before-make} 410 -528 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -360 0 0 {name=MN3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MP3} 410 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -520 0 0 {name=MP4 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5 um: delay for break-before-make} 770 -528 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -360 0 0 {name=MN4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MP4} 770 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -520 0 0 {name=MP5 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.5 um: delay for break-before-make} 1130 -528 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -360 0 0 {name=MN5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MP5} 1130 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -520 0 0 {name=MP6 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives both gate stacks} 1490 -528 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -360 0 0 {name=MN6 l=0.13u w=\{wd/2\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP6} 1490 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -520 0 0 {name=MP7 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives MP8 and one gate stack} 1950 -528 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -360 0 0 {name=MN7 l=0.13u w=\{wd/2\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP7} 1950 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -520 0 0 {name=MP8 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives one gate stack} 2310 -528 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -360 0 0 {name=MN8 l=0.13u w=\{wd/2\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half of MP8} 2310 -368 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 180 0 0 {name=MP9 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {opens MP1 fast on the} 50 166 0 0 0.15 0.15 {}
T {rising track edge} 50 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 180 0 0 {name=MP10 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP9} 490 172 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 180 0 0 {name=MP11 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP9} 930 172 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 340 0 0 {name=MN9 l=0.13u w=\{3*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series} 50 332 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 460 0 0 {name=MN10 l=0.13u w=\{3*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN9} 50 452 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 580 0 0 {name=MN11 l=0.13u w=\{3*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN9} 50 572 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 180 0 0 {name=MP12 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the inverter MP15 and MN15} 1330 172 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 180 0 0 {name=MP13 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP12} 1770 172 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 180 0 0 {name=MP14 l=0.13u w=\{wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP12} 2210 172 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 340 0 0 {name=MN12 l=0.13u w=\{1.5*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three in series} 1330 332 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 460 0 0 {name=MN13 l=0.13u w=\{1.5*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN12} 1330 452 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 580 0 0 {name=MN14 l=0.13u w=\{1.5*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN12} 1330 572 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 180 0 0 {name=MP15 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives the gate of MN1} 2570 172 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 340 0 0 {name=MN15 l=0.13u w=\{2*wd\} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {opens MN1 fast on the} 2570 326 0 0 0.15 0.15 {}
T {rising track edge} 2570 340 0 0 0.15 0.15 {}
C {lab_pin.sym} 1140 -940 0 0 {name=l1 lab=pgate}
C {lab_pin.sym} 1140 -820 0 0 {name=l2 lab=ngate}
N 1180 -940 1300 -940 {lab=vdd}
C {lab_pin.sym} 1300 -940 0 1 {name=l3 lab=vdd}
N 1180 -820 1300 -820 {lab=vss}
C {lab_pin.sym} 1300 -820 0 1 {name=l4 lab=vss}
N 1180 -910 1180 -850 {lab=bottom}
N -400 -640 2700 -640 {lab=vdd}
N -400 -140 2700 -140 {lab=vss}
N -400 60 2700 60 {lab=vdd}
N -400 800 2700 800 {lab=vss}
C {lab_pin.sym} -400 60 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -400 800 0 0 {name=l6 lab=vss}
N -400 -1000 1180 -1000 {lab=vrefp}
N 1180 -1000 1180 -970 {lab=vrefp}
N -400 -760 1180 -760 {lab=vrefn}
N 1180 -760 1180 -790 {lab=vrefn}
N 1180 -880 2820 -880 {lab=bottom}
N -100 -550 -100 -640 {lab=vdd}
N -100 -520 20 -520 {lab=vdd}
N 20 -520 20 -640 {lab=vdd}
N -100 -330 -100 -140 {lab=vss}
N -100 -360 20 -360 {lab=vss}
N 20 -360 20 -140 {lab=vss}
N -140 -520 -140 -360 {lab=track}
N -400 -440 -140 -440 {lab=track}
N -100 -490 -100 -390 {lab=tap1}
N -100 -440 220 -440 {lab=tap1}
C {lab_wire.sym} -20 -440 0 1 {name=l7 lab=tap1}
N 260 -550 260 -640 {lab=vdd}
N 260 -520 380 -520 {lab=vdd}
N 380 -520 380 -640 {lab=vdd}
N 260 -330 260 -140 {lab=vss}
N 260 -360 380 -360 {lab=vss}
N 380 -360 380 -140 {lab=vss}
N 220 -520 220 -360 {lab=tap1}
N 260 -490 260 -390 {lab=tap2}
N 260 -440 580 -440 {lab=tap2}
C {lab_wire.sym} 340 -440 0 1 {name=l8 lab=tap2}
N 620 -550 620 -640 {lab=vdd}
N 620 -520 740 -520 {lab=vdd}
N 740 -520 740 -640 {lab=vdd}
N 620 -330 620 -140 {lab=vss}
N 620 -360 740 -360 {lab=vss}
N 740 -360 740 -140 {lab=vss}
N 580 -520 580 -360 {lab=tap2}
N 620 -490 620 -390 {lab=tap3}
N 620 -440 940 -440 {lab=tap3}
C {lab_wire.sym} 700 -440 0 1 {name=l9 lab=tap3}
N 980 -550 980 -640 {lab=vdd}
N 980 -520 1100 -520 {lab=vdd}
N 1100 -520 1100 -640 {lab=vdd}
N 980 -330 980 -140 {lab=vss}
N 980 -360 1100 -360 {lab=vss}
N 1100 -360 1100 -140 {lab=vss}
N 940 -520 940 -360 {lab=tap3}
N 980 -490 980 -390 {lab=tap4}
N 980 -440 1300 -440 {lab=tap4}
C {lab_wire.sym} 1060 -440 0 1 {name=l10 lab=tap4}
N 1340 -550 1340 -640 {lab=vdd}
N 1340 -520 1460 -520 {lab=vdd}
N 1460 -520 1460 -640 {lab=vdd}
N 1340 -330 1340 -140 {lab=vss}
N 1340 -360 1460 -360 {lab=vss}
N 1460 -360 1460 -140 {lab=vss}
N 1300 -520 1300 -360 {lab=tap4}
N 1340 -490 1340 -390 {lab=tap5}
N 1340 -440 1540 -440 {lab=tap5}
C {lab_wire.sym} 1420 -440 0 1 {name=l11 lab=tap5}
N 1800 -550 1800 -640 {lab=vdd}
N 1800 -520 1920 -520 {lab=vdd}
N 1920 -520 1920 -640 {lab=vdd}
N 1800 -330 1800 -140 {lab=vss}
N 1800 -360 1920 -360 {lab=vss}
N 1920 -360 1920 -140 {lab=vss}
N 1760 -520 1760 -360 {lab=bit}
N 1720 -440 1760 -440 {lab=bit}
C {lab_pin.sym} 1720 -440 0 0 {name=l12 lab=bit}
N 1800 -490 1800 -390 {lab=bit_b}
N 1800 -440 2120 -440 {lab=bit_b}
C {lab_wire.sym} 1880 -440 0 1 {name=l13 lab=bit_b}
N 2160 -550 2160 -640 {lab=vdd}
N 2160 -520 2280 -520 {lab=vdd}
N 2280 -520 2280 -640 {lab=vdd}
N 2160 -330 2160 -140 {lab=vss}
N 2160 -360 2280 -360 {lab=vss}
N 2280 -360 2280 -140 {lab=vss}
N 2120 -520 2120 -360 {lab=bit_b}
N 2160 -490 2160 -390 {lab=bit_buf}
N 2160 -440 2360 -440 {lab=bit_buf}
C {lab_wire.sym} 2360 -440 0 0 {name=l14 lab=bit_buf}
N -100 150 -100 60 {lab=vdd}
N -100 180 20 180 {lab=vdd}
N 20 180 20 60 {lab=vdd}
N 340 150 340 60 {lab=vdd}
N 340 180 460 180 {lab=vdd}
N 460 180 460 60 {lab=vdd}
N 780 150 780 60 {lab=vdd}
N 780 180 900 180 {lab=vdd}
N 900 180 900 60 {lab=vdd}
N -140 180 -140 340 {lab=bit_buf}
N -180 260 -140 260 {lab=bit_buf}
C {lab_pin.sym} -180 260 0 0 {name=l15 lab=bit_buf}
C {lab_pin.sym} 300 180 0 0 {name=l16 lab=tap1}
C {lab_pin.sym} -140 460 0 0 {name=l17 lab=tap1}
C {lab_pin.sym} 740 180 0 0 {name=l18 lab=tap5}
C {lab_pin.sym} -140 580 0 0 {name=l19 lab=tap5}
N -100 210 -100 310 {lab=pgate}
N 340 210 340 260 {lab=pgate}
N 340 260 -100 260 {lab=pgate}
N 780 210 780 260 {lab=pgate}
N 780 260 340 260 {lab=pgate}
N -100 370 -100 430 {lab=pstack1}
C {lab_wire.sym} -100 410 0 1 {name=l20 lab=pstack1}
N -100 490 -100 550 {lab=pstack2}
C {lab_wire.sym} -100 530 0 1 {name=l21 lab=pstack2}
N -100 610 -100 800 {lab=vss}
N -100 340 20 340 {lab=vss}
N 20 340 20 800 {lab=vss}
N -100 460 20 460 {lab=vss}
N -100 580 20 580 {lab=vss}
N 780 260 980 260 {lab=pgate}
C {lab_wire.sym} 980 260 0 0 {name=l22 lab=pgate}
N 1180 150 1180 60 {lab=vdd}
N 1180 180 1300 180 {lab=vdd}
N 1300 180 1300 60 {lab=vdd}
N 1620 150 1620 60 {lab=vdd}
N 1620 180 1740 180 {lab=vdd}
N 1740 180 1740 60 {lab=vdd}
N 2060 150 2060 60 {lab=vdd}
N 2060 180 2180 180 {lab=vdd}
N 2180 180 2180 60 {lab=vdd}
N 1140 180 1140 340 {lab=bit_b}
N 1100 260 1140 260 {lab=bit_b}
C {lab_pin.sym} 1100 260 0 0 {name=l23 lab=bit_b}
C {lab_pin.sym} 1580 180 0 0 {name=l24 lab=tap1}
C {lab_pin.sym} 1140 460 0 0 {name=l25 lab=tap1}
C {lab_pin.sym} 2020 180 0 0 {name=l26 lab=tap5}
C {lab_pin.sym} 1140 580 0 0 {name=l27 lab=tap5}
N 1180 210 1180 310 {lab=ngate_b}
N 1620 210 1620 260 {lab=ngate_b}
N 1620 260 1180 260 {lab=ngate_b}
N 2060 210 2060 260 {lab=ngate_b}
N 2060 260 1620 260 {lab=ngate_b}
N 1180 370 1180 430 {lab=nstack1}
C {lab_wire.sym} 1180 410 0 1 {name=l28 lab=nstack1}
N 1180 490 1180 550 {lab=nstack2}
C {lab_wire.sym} 1180 530 0 1 {name=l29 lab=nstack2}
N 1180 610 1180 800 {lab=vss}
N 1180 340 1300 340 {lab=vss}
N 1300 340 1300 800 {lab=vss}
N 1180 460 1300 460 {lab=vss}
N 1180 580 1300 580 {lab=vss}
C {lab_wire.sym} 2140 260 0 1 {name=l30 lab=ngate_b}
N 2420 150 2420 60 {lab=vdd}
N 2420 180 2540 180 {lab=vdd}
N 2540 180 2540 60 {lab=vdd}
N 2420 370 2420 800 {lab=vss}
N 2420 340 2540 340 {lab=vss}
N 2540 340 2540 800 {lab=vss}
N 2380 180 2380 340 {lab=ngate_b}
N 2060 260 2380 260 {lab=ngate_b}
N 2420 210 2420 310 {lab=ngate}
N 2420 260 2620 260 {lab=ngate}
C {lab_wire.sym} 2620 260 0 0 {name=l31 lab=ngate}
