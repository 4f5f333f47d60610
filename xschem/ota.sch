v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-stage Miller driver: telescopic first stage, PMOS pair at 0.4 V} -2120 -960 0 0 0.3 0.3 {}
T {sources mirrored from the 10 uA bias unit (8u/1u)} -1460 -880 0 0 0.2 0.2 {}
C {iopin.sym} -2120 -760 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2120 240 0 1 {name=p2 lab=vss}
C {ipin.sym} -2120 -340 0 0 {name=p3 lab=inp}
C {ipin.sym} -2120 -380 0 0 {name=p4 lab=inn}
C {opin.sym} 1520 -130 0 0 {name=p5 lab=out}
C {ipin.sym} -2120 -580 0 0 {name=p6 lab=pbias}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -580 0 0 {name=M5 l=1u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail, 20 units: 200 uA} 150 -588 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -940 -580 0 0 {name=M12 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit for the NMOS cascode bias} -770 -588 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1420 -580 0 0 {name=M15 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit for the PMOS cascode bias} -1250 -588 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -580 0 0 {name=M7 l=1u w=320u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
T {40 units: 400 uA, slews} 1310 -594 0 0 0.15 0.15 {}
T {the DAC at the slow corner} 1310 -580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -380 0 0 {name=M1 l=0.5u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion: most} -350 -394 0 1 0.15 0.15 {}
T {gm per tail current} -350 -380 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -380 0 1 {name=M2 l=0.5u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M1} 350 -388 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -220 0 0 {name=M8 l=0.5u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode; well on the} -350 -234 0 1 0.15 0.15 {}
T {tail keeps Vsg near M1's} -350 -220 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -220 0 1 {name=M9 l=0.5u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M8} 350 -228 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 -40 0 1 {name=M10 l=1u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode: wide for a low Vdsat} -350 -54 0 1 0.15 0.15 {}
T {at 85 C, long for gm ro} -350 -40 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -40 0 0 {name=M11 l=1u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M10} 350 -48 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 -40 0 0 {name=M13 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode replica, twice M10's density} -770 -48 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 120 0 1 {name=M3 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: low mirror noise, Vdsat held} -350 106 0 1 0.15 0.15 {}
T {near 0.2 V at 85 C for the stack} -350 120 0 1 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 120 0 0 {name=M4 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M3} 350 112 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -940 120 0 0 {name=M14 l=2u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {triode replica of M3: sets} -770 106 0 0 0.15 0.15 {}
T {M3 and M4 just above Vdsat} -770 120 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 120 0 0 {name=M6 l=0.5u w=27u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow enough that Vgs6 holds} 1310 106 0 0 0.15 0.15 {}
T {out1 above the NMOS stack at 85 C} 1310 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 680 -580 3 0 {name=R1 w=5e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.12 kOhm: the output's kick through} 580 -674 0 0 0.15 0.15 {}
T {M7's Cgd drops little across it} 580 -660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 860 -670 2 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
T {3 pF to vdd: the output's kick} 970 -684 0 0 0.15 0.15 {}
T {through M7's Cgd divides against it} 970 -670 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 640 -70 0 0 {name=R2 w=1e-6 l=3.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {Rz 1.0 kOhm: zero above crossover} 770 -90 0 0 0.15 0.15 {}
T {when cold, margin kept when hot} 770 -76 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 640 30 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
T {Cc 2 pF: the pair's} 770 10 0 0 0.15 0.15 {}
T {noise goes as kT/Cc} 770 24 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -1400 120 0 0 {name=R3 w=1e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {19 kOhm: vpc near 0.19 V,} -1250 106 0 0 0.15 0.15 {}
T {leaves M9 in saturation at 85 C} -1250 120 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -1980 -580 3 0 {name=R4 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {5 kOhm into M16: the output's kick} -2080 -680 0 0 0.15 0.15 {}
T {through M7's Cgd stays small and} -2080 -666 0 0 0.15 0.15 {}
T {decays far slower than the track window} -2080 -652 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1760 -580 0 0 {name=M16 l=25u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MOS capacitor, about 24 pF to vdd} -1780 -508 0 0 0.15 0.15 {}
N -2120 -760 1420 -760 {lab=vdd}
N -2120 240 1420 240 {lab=vss}
N 0 -610 0 -760 {lab=vdd}
N 0 -580 120 -580 {lab=vdd}
N 120 -580 120 -760 {lab=vdd}
C {lab_pin.sym} -40 -580 0 0 {name=l1 lab=pbias_filtered}
N 0 -550 0 -480 {lab=tail}
N -200 -480 200 -480 {lab=tail}
C {lab_wire.sym} -60 -480 0 0 {name=l2 lab=tail}
N -920 -610 -920 -760 {lab=vdd}
N -920 -580 -800 -580 {lab=vdd}
N -800 -580 -800 -760 {lab=vdd}
C {lab_pin.sym} -960 -580 0 0 {name=l3 lab=pbias_filtered}
N -1400 -610 -1400 -760 {lab=vdd}
N -1400 -580 -1280 -580 {lab=vdd}
N -1280 -580 -1280 -760 {lab=vdd}
C {lab_pin.sym} -1440 -580 0 0 {name=l4 lab=pbias_filtered}
N 1160 -610 1160 -760 {lab=vdd}
N 1160 -580 1280 -580 {lab=vdd}
N 1280 -580 1280 -760 {lab=vdd}
N -200 -480 -200 -410 {lab=tail}
N 200 -480 200 -410 {lab=tail}
C {lab_pin.sym} -240 -380 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 240 -380 0 1 {name=l6 lab=inp}
N -200 -350 -200 -250 {lab=d1}
N 200 -350 200 -250 {lab=d2}
C {lab_wire.sym} -200 -300 0 0 {name=l7 lab=d1}
C {lab_wire.sym} 200 -300 0 1 {name=l8 lab=d2}
C {lab_pin.sym} -240 -220 0 0 {name=l9 lab=vpc}
C {lab_pin.sym} 240 -220 0 1 {name=l10 lab=vpc}
N -200 -380 -80 -380 {lab=tail}
N -200 -220 -80 -220 {lab=tail}
N -80 -480 -80 -220 {lab=tail}
N 200 -380 80 -380 {lab=tail}
N 200 -220 80 -220 {lab=tail}
N 80 -480 80 -220 {lab=tail}
N -200 -190 -200 -70 {lab=mirror_gate}
N 200 -190 200 -70 {lab=out1}
C {lab_pin.sym} -160 -40 0 1 {name=l11 lab=vnc}
C {lab_pin.sym} 160 -40 0 0 {name=l12 lab=vnc}
N -920 -550 -920 -70 {lab=vnc}
N -920 -130 -960 -130 {lab=vnc}
N -960 -130 -960 -40 {lab=vnc}
C {lab_wire.sym} -920 -220 0 1 {name=l13 lab=vnc}
N -200 -10 -200 90 {lab=mirror_ref}
N 200 -10 200 90 {lab=mirror_out}
C {lab_wire.sym} -200 80 0 0 {name=l14 lab=mirror_ref}
C {lab_wire.sym} 200 80 0 1 {name=l15 lab=mirror_out}
N -160 120 160 120 {lab=mirror_gate}
N -200 -130 -100 -130 {lab=mirror_gate}
N -100 -130 -100 120 {lab=mirror_gate}
C {lab_wire.sym} -100 -130 0 1 {name=l16 lab=mirror_gate}
N -200 150 -200 240 {lab=vss}
N 200 150 200 240 {lab=vss}
N -200 -40 -320 -40 {lab=vss}
N -320 -40 -320 240 {lab=vss}
N -200 120 -320 120 {lab=vss}
N 200 -40 320 -40 {lab=vss}
N 320 -40 320 240 {lab=vss}
N 200 120 320 120 {lab=vss}
N -920 -10 -920 90 {lab=replica_mid}
C {lab_wire.sym} -920 80 0 0 {name=l17 lab=replica_mid}
N -960 -40 -960 120 {lab=vnc}
N -920 150 -920 240 {lab=vss}
N -920 -40 -800 -40 {lab=vss}
N -800 -40 -800 240 {lab=vss}
N -920 120 -800 120 {lab=vss}
N 1160 -550 1160 90 {lab=out}
N 1160 150 1160 240 {lab=vss}
N 1160 120 1280 120 {lab=vss}
N 1280 120 1280 240 {lab=vss}
N 1160 -130 1520 -130 {lab=out}
C {lab_pin.sym} 650 -580 0 0 {name=l18 lab=pbias_filtered}
N 710 -580 1120 -580 {lab=source_gate}
N 860 -640 860 -580 {lab=source_gate}
C {lab_wire.sym} 1060 -580 0 0 {name=l19 lab=source_gate}
N 860 -700 860 -760 {lab=vdd}
N 200 -130 640 -130 {lab=out1}
N 640 -130 640 -100 {lab=out1}
C {lab_wire.sym} 260 -130 0 1 {name=l20 lab=out1}
N 640 -40 640 0 {lab=rz_cc}
C {lab_wire.sym} 640 -30 0 0 {name=l21 lab=rz_cc}
N 640 60 1160 60 {lab=out}
N 520 -130 520 120 {lab=out1}
N 520 120 1120 120 {lab=out1}
N -1400 -550 -1400 90 {lab=vpc}
C {lab_wire.sym} -1400 -130 0 1 {name=l22 lab=vpc}
N -1400 150 -1400 240 {lab=vss}
N -2120 -580 -2010 -580 {lab=pbias}
N -1950 -580 -1780 -580 {lab=pbias_filtered}
C {lab_wire.sym} -1930 -580 0 1 {name=l23 lab=pbias_filtered}
N -1740 -610 -1740 -760 {lab=vdd}
N -1740 -580 -1620 -580 {lab=vdd}
N -1740 -550 -1740 -530 {lab=vdd}
N -1740 -530 -1620 -530 {lab=vdd}
N -1620 -530 -1620 -760 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1140 -300 0 0 {name=M17 l=10u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOS capacitor, about 4 pF: holds vnc} -1110 -354 0 0 0.15 0.15 {}
T {against the kick of the mirror's sources} -1110 -340 0 0 0.15 0.15 {}
C {lab_pin.sym} -1160 -300 0 0 {name=l24 lab=vnc}
C {lab_pin.sym} -1120 -330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -1120 -270 0 1 {name=l26 lab=vss}
C {lab_pin.sym} -1120 -300 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1560 -300 0 0 {name=M18 l=9u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {MOS capacitor, about 1.8 pF: holds vpc} -1530 -354 0 0 0.15 0.15 {}
T {against the pair's kick and filters R3} -1530 -340 0 0 0.15 0.15 {}
C {lab_pin.sym} -1580 -300 0 0 {name=l28 lab=vpc}
C {lab_pin.sym} -1540 -330 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -1540 -270 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} -1540 -300 0 1 {name=l31 lab=vdd}
