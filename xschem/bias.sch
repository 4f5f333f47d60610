v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier, 10 uA} -40 -150 0 0 0.3 0.3 {}
C {iopin.sym} -400 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p2 lab=vss}
C {opin.sym} -400 20 0 0 {name=p3 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {the unit every source copies} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {matches M1} 160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l9 lab=x3}
C {lab_pin.sym} 180 200 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 220 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
T {unit NMOS} 160 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M4 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=x4}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=ns}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {four units} -40 245 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=1e-6 l=26e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 0 430 0 0 {name=l18 lab=vss}
T {6.8 kOhm sets 10 uA at tt} -40 445 0 0 0.15 0.15 {}
T {cascodes: long L puts the threshold near 0.2 V, so both} 300 -130 0 0 0.15 0.15 {}
T {mirror drains sit 0.25 V up and the current moves 3 percent} 300 -110 0 0 0.15 0.15 {}
T {over the top 10 percent of the supply} 300 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M8 l=5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 380 0 0 0 {name=l32 lab=nbias}
C {lab_pin.sym} 420 30 0 0 {name=l33 lab=x4}
C {lab_pin.sym} 420 0 0 0 {name=l34 lab=vss}
T {cascode of M4} 360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M9 l=5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l35 lab=nbias}
C {lab_pin.sym} 380 200 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 420 230 0 0 {name=l37 lab=x3}
C {lab_pin.sym} 420 200 0 0 {name=l38 lab=vss}
T {matches M8, holds M3 at M4's drain voltage} 360 245 0 0 0.15 0.15 {}
T {start-up} 700 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 820 30 0 0 {name=l21 lab=sense}
C {lab_pin.sym} 820 0 0 0 {name=l22 lab=vdd}
T {weak pull-up, 0.6 uA} 760 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l23 lab=sense}
C {lab_pin.sym} 780 200 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 820 230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l26 lab=vss}
T {pulls sense low once nbias is up} 760 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l27 lab=pbias}
C {lab_pin.sym} 980 200 0 0 {name=l28 lab=sense}
C {lab_pin.sym} 1020 230 0 0 {name=l29 lab=nbias}
C {lab_pin.sym} 1020 200 0 0 {name=l30 lab=vss}
T {start-up device: off once running, its source sits at nbias} 960 245 0 0 0.15 0.15 {}
