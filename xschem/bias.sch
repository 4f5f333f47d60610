v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier with a CTAT share, 10 uA unit} -1040 -600 0 0 0.3 0.3 {}
T {beta multiplier} -260 -480 0 0 0.2 0.2 {}
T {start-up} -820 -480 0 0 0.3 0.3 {}
T {CTAT share: Vgs of MA across RC} 640 -480 0 0 0.3 0.3 {}
T {sum into the output diode} 1340 -480 0 0 0.3 0.3 {}
T {cascodes: long L puts the threshold near 0.2 V, so both} -260 380 0 0 0.15 0.15 {}
T {mirror drains sit 0.25 V up and the current moves 3 percent} -260 396 0 0 0.15 0.15 {}
T {over the top 10 percent of the supply} -260 412 0 0 0.15 0.15 {}
C {iopin.sym} -1040 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1040 340 0 1 {name=p2 lab=vss}
C {opin.sym} 1780 -180 0 0 {name=p3 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -280 0 1 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode of the PTAT loop} -350 -288 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -280 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M1} 350 -288 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 140 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit NMOS} 350 132 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 140 0 1 {name=M4 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {four units} -350 132 0 1 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -200 250 0 0 {name=R1 w=1e-6 l=37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {9.6 kOhm: 7 uA in each branch at tt} -350 244 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -20 0 1 {name=M8 l=5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode of M4} -350 -28 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -20 0 0 {name=M9 l=5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M8, holds M3} 350 -34 0 0 0.15 0.15 {}
T {at M4's drain voltage} 350 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 -280 0 0 {name=M5 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up, 0.6 uA} -610 -288 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 140 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pulls start_gate low once nbias is up} -610 132 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -160 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {start-up device: off once} 60 -234 0 0 0.15 0.15 {}
T {running, its source sits at nbias} 60 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -280 0 0 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {biases MA with the PTAT unit} 850 -288 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 140 0 1 {name=MA l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide and short: weak inversion,} 550 126 0 1 0.15 0.15 {}
T {Vgs 0.23 V falling 0.7 mV/K} 550 140 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -20 0 0 {name=MB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower: holds ctat_gate} 1150 -34 0 0 0.15 0.15 {}
T {where MA takes the unit} 1150 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=RC w=1e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {13 kOhm on the same rppd as R1, so the} 1150 186 0 0 0.15 0.15 {}
T {res corner moves both shares alike} 1150 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 140 0 1 {name=MX l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PTAT share, copy of M3} 1550 132 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 -20 0 1 {name=MY l=5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M9} 1550 -28 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -280 0 1 {name=MO l=1u w=20.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2.6 units wide: 26 uA in it} 1550 -294 0 0 0.15 0.15 {}
T {gives the 10 uA unit at tt} 1550 -280 0 0 0.15 0.15 {}
N -1040 -400 1680 -400 {lab=vdd}
N -1040 340 1680 340 {lab=vss}
N -200 -310 -200 -400 {lab=vdd}
N -200 -280 -320 -280 {lab=vdd}
N -320 -280 -320 -400 {lab=vdd}
N 200 -310 200 -400 {lab=vdd}
N 200 -280 320 -280 {lab=vdd}
N 320 -280 320 -400 {lab=vdd}
N -160 -280 160 -280 {lab=pbeta}
N -200 -220 -120 -220 {lab=pbeta}
N -120 -220 -120 -280 {lab=pbeta}
C {lab_wire.sym} -120 -220 0 1 {name=l1 lab=pbeta}
N -200 170 -200 220 {lab=degeneration}
C {lab_wire.sym} -200 210 0 0 {name=l2 lab=degeneration}
N -200 280 -200 340 {lab=vss}
N 200 170 200 340 {lab=vss}
N -160 140 160 140 {lab=nbias}
N -200 -250 -200 -50 {lab=pbeta}
N 200 -250 200 -50 {lab=nbias}
N -200 10 -200 110 {lab=ratio_drain}
N 200 10 200 110 {lab=unit_drain}
C {lab_wire.sym} -200 90 0 0 {name=l3 lab=ratio_drain}
C {lab_wire.sym} 200 90 0 1 {name=l4 lab=unit_drain}
N -160 -20 160 -20 {lab=nbias}
N 0 -20 0 140 {lab=nbias}
N 200 -120 120 -120 {lab=nbias}
N 120 -120 120 -20 {lab=nbias}
C {lab_wire.sym} 120 -120 0 1 {name=l5 lab=nbias}
N -200 -20 -320 -20 {lab=vss}
N -320 -20 -320 340 {lab=vss}
N -200 140 -320 140 {lab=vss}
N 200 -20 320 -20 {lab=vss}
N 320 -20 320 340 {lab=vss}
N 200 140 320 140 {lab=vss}
N -760 -310 -760 -400 {lab=vdd}
N -760 -280 -640 -280 {lab=vdd}
N -640 -280 -640 -400 {lab=vdd}
N -800 -280 -900 -280 {lab=vss}
N -900 -280 -900 340 {lab=vss}
N -760 -250 -760 110 {lab=start_gate}
C {lab_wire.sym} -760 -20 0 1 {name=l6 lab=start_gate}
C {lab_pin.sym} -800 140 0 0 {name=l7 lab=nbias}
N -760 170 -760 340 {lab=vss}
N -760 140 -640 140 {lab=vss}
N -640 140 -640 340 {lab=vss}
N 0 -190 0 -280 {lab=pbeta}
N 0 -130 0 -20 {lab=nbias}
C {lab_pin.sym} -40 -160 0 0 {name=l8 lab=start_gate}
N 0 -160 120 -160 {lab=vss}
C {lab_pin.sym} 120 -160 0 1 {name=l9 lab=vss}
N 700 -310 700 -400 {lab=vdd}
N 700 -280 820 -280 {lab=vdd}
N 820 -280 820 -400 {lab=vdd}
C {lab_pin.sym} 660 -280 0 0 {name=l10 lab=pbeta}
N 700 -250 700 110 {lab=ctat_drain}
C {lab_wire.sym} 700 -80 0 0 {name=l11 lab=ctat_drain}
N 700 170 700 340 {lab=vss}
N 700 140 580 140 {lab=vss}
N 580 140 580 340 {lab=vss}
N 960 -20 700 -20 {lab=ctat_drain}
N 1000 -20 1120 -20 {lab=vss}
N 1120 -20 1120 340 {lab=vss}
N 1000 10 1000 170 {lab=ctat_gate}
N 740 140 1000 140 {lab=ctat_gate}
C {lab_wire.sym} 1000 90 0 1 {name=l12 lab=ctat_gate}
N 1000 230 1000 340 {lab=vss}
N 1400 10 1400 110 {lab=copy_drain}
C {lab_wire.sym} 1400 90 0 0 {name=l13 lab=copy_drain}
C {lab_pin.sym} 1440 140 0 1 {name=l14 lab=nbias}
C {lab_pin.sym} 1440 -20 0 1 {name=l15 lab=nbias}
N 1400 170 1400 340 {lab=vss}
N 1400 -20 1280 -20 {lab=vss}
N 1280 -20 1280 340 {lab=vss}
N 1400 140 1280 140 {lab=vss}
N 1400 -310 1400 -400 {lab=vdd}
N 1400 -280 1280 -280 {lab=vdd}
N 1280 -280 1280 -400 {lab=vdd}
N 1400 -250 1400 -50 {lab=pbias}
N 1000 -50 1000 -180 {lab=pbias}
N 1000 -180 1400 -180 {lab=pbias}
N 1400 -180 1780 -180 {lab=pbias}
N 1460 -180 1460 -280 {lab=pbias}
N 1460 -280 1440 -280 {lab=pbias}
