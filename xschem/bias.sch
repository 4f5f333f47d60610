v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier with a CTAT share, 10 uA unit} -40 -190 0 0 0.3 0.3 {}
C {iopin.sym} -400 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p2 lab=vss}
C {opin.sym} -400 20 0 0 {name=p3 lab=pbias}
T {beta multiplier} -40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbeta}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pbeta}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {diode of the PTAT loop} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pbeta}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {matches M1} 160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l9 lab=unit_drain}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
T {unit NMOS} 160 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=ratio_drain}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=degeneration}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {four units} -40 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=1e-6 l=37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=degeneration}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=vss}
T {9.6 kOhm: 7 uA in each branch at tt} -40 445 0 0 0.15 0.15 {}
T {cascodes: long L puts the threshold near 0.2 V, so both} 300 -130 0 0 0.15 0.15 {}
T {mirror drains sit 0.25 V up and the current moves 3 percent} 300 -110 0 0 0.15 0.15 {}
T {over the top 10 percent of the supply} 300 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M8 l=5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l31 lab=pbeta}
C {lab_pin.sym} 380 0 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 420 30 0 0 {name=l33 lab=ratio_drain}
C {lab_pin.sym} 420 0 0 0 {name=l34 lab=vss}
T {cascode of M4} 360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M9 l=5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 380 200 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 420 230 0 0 {name=l37 lab=unit_drain}
C {lab_pin.sym} 420 200 0 0 {name=l38 lab=vss}
T {matches M8, holds M3 at M4's drain voltage} 360 245 0 0 0.15 0.15 {}
T {start-up} 700 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=start_gate}
C {lab_pin.sym} 820 0 0 0 {name=l22 lab=vdd}
T {weak pull-up, 0.6 uA} 760 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l23 lab=start_gate}
C {lab_pin.sym} 780 200 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 820 230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=vss}
T {pulls start_gate low once nbias is up} 760 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l27 lab=pbeta}
C {lab_pin.sym} 980 200 0 0 {name=l28 lab=start_gate}
C {lab_pin.sym} 1020 230 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 1020 200 0 0 {name=l30 lab=vss}
T {start-up device: off once running, its source sits at nbias} 960 245 0 0 0.15 0.15 {}
T {CTAT share: Vgs of MA across RC} 1300 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1380 0 0 0 {name=l40 lab=pbeta}
C {lab_pin.sym} 1420 30 0 0 {name=l41 lab=ctat_drain}
C {lab_pin.sym} 1420 0 0 0 {name=l42 lab=vdd}
T {biases MA with the PTAT unit} 1360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MA l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l43 lab=ctat_drain}
C {lab_pin.sym} 1380 200 0 0 {name=l44 lab=ctat_gate}
C {lab_pin.sym} 1420 230 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1420 200 0 0 {name=l46 lab=vss}
T {wide and short: weak inversion, Vgs 0.23 V falling 0.7 mV/K} 1360 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} 1580 200 0 0 {name=l48 lab=ctat_drain}
C {lab_pin.sym} 1620 230 0 0 {name=l49 lab=ctat_gate}
C {lab_pin.sym} 1620 200 0 0 {name=l50 lab=vss}
T {follower: holds ctat_gate where MA takes the unit} 1560 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RC w=1e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l51 lab=ctat_gate}
C {lab_pin.sym} 1400 430 0 0 {name=l52 lab=vss}
T {13 kOhm on the same rppd as R1, so the res corner moves both shares alike} 1360 445 0 0 0.15 0.15 {}
T {sum into the output diode} 1900 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MX l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l53 lab=copy_drain}
C {lab_pin.sym} 1780 200 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 1820 230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1820 200 0 0 {name=l56 lab=vss}
T {PTAT share, copy of M3} 1760 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MY l=5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l57 lab=pbias}
C {lab_pin.sym} 1780 0 0 0 {name=l58 lab=nbias}
C {lab_pin.sym} 1820 30 0 0 {name=l59 lab=copy_drain}
C {lab_pin.sym} 1820 0 0 0 {name=l60 lab=vss}
T {copy of M9} 1760 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MO l=1u w=20.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 2020 30 0 0 {name=l63 lab=pbias}
C {lab_pin.sym} 2020 0 0 0 {name=l64 lab=vdd}
T {2.6 units wide: 26 uA in it gives the 10 uA unit at tt} 1960 45 0 0 0.15 0.15 {}
