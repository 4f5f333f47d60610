v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-stage Miller driver: telescopic first stage, PMOS pair at 0.4 V} -40 -150 0 0 0.3 0.3 {}
C {iopin.sym} -400 -60 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 20 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 60 0 0 {name=p4 lab=inn}
C {opin.sym} -400 100 0 0 {name=p5 lab=out}
C {ipin.sym} -400 140 0 0 {name=p6 lab=pbias}
T {sources mirrored from the 10 uA bias unit (8u/1u)} -40 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=1u w=160u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias_filtered}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {tail, 20 units: 200 uA} -40 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M12 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=pbias_filtered}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=vnc}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
T {one unit for the NMOS cascode bias} 160 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M15 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=pbias_filtered}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=vpc}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
T {one unit for the PMOS cascode bias} 360 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=1u w=320u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=source_gate}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=out}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {40 units: 400 uA, slews the DAC at the slow corner} 560 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M1 l=0.5u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=d1}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=tail}
T {weak inversion: most gm per tail current} -40 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M2 l=0.5u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 220 230 0 0 {name=l23 lab=d2}
C {lab_pin.sym} 220 200 0 0 {name=l24 lab=tail}
T {matches M1} 160 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M8 l=0.5u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=d1}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=vpc}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=mirror_gate}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=tail}
T {cascode; well on the tail keeps Vsg near M1's} -40 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M9 l=0.5u w=96u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l29 lab=d2}
C {lab_pin.sym} 180 400 0 0 {name=l30 lab=vpc}
C {lab_pin.sym} 220 430 0 0 {name=l31 lab=out1}
C {lab_pin.sym} 220 400 0 0 {name=l32 lab=tail}
T {matches M8} 160 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M10 l=1u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=mirror_gate}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=vnc}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=mirror_ref}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
T {cascode: wide for a low Vdsat at 85 C, long for gm ro} -40 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M11 l=1u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l37 lab=out1}
C {lab_pin.sym} 180 600 0 0 {name=l38 lab=vnc}
C {lab_pin.sym} 220 630 0 0 {name=l39 lab=mirror_out}
C {lab_pin.sym} 220 600 0 0 {name=l40 lab=vss}
T {matches M10} 160 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M13 l=1u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=vnc}
C {lab_pin.sym} 380 600 0 0 {name=l42 lab=vnc}
C {lab_pin.sym} 420 630 0 0 {name=l43 lab=replica_mid}
C {lab_pin.sym} 420 600 0 0 {name=l44 lab=vss}
T {cascode replica, twice M10's density} 360 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M3 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l45 lab=mirror_ref}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=mirror_gate}
C {lab_pin.sym} 20 830 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l48 lab=vss}
T {long: low mirror noise, Vdsat held near 0.2 V at 85 C for the stack} -40 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M4 l=2u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l49 lab=mirror_out}
C {lab_pin.sym} 180 800 0 0 {name=l50 lab=mirror_gate}
C {lab_pin.sym} 220 830 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 220 800 0 0 {name=l52 lab=vss}
T {matches M3} 160 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M14 l=2u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l53 lab=replica_mid}
C {lab_pin.sym} 380 800 0 0 {name=l54 lab=vnc}
C {lab_pin.sym} 420 830 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l56 lab=vss}
T {triode replica of M3: sets M3 and M4 just above Vdsat} 360 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M6 l=0.5u w=27u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l57 lab=out}
C {lab_pin.sym} 580 800 0 0 {name=l58 lab=out1}
C {lab_pin.sym} 620 830 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l60 lab=vss}
T {narrow enough that Vgs6 holds out1 above the NMOS stack at 85 C} 560 845 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R1 w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l61 lab=pbias_filtered}
C {lab_pin.sym} 0 1030 0 0 {name=l62 lab=source_gate}
T {0.6 kOhm: M7's gate returns to the stiff filtered line within a few ns} -40 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=C1 model=cap_cmim w=45e-6 l=45e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 0 {name=l63 lab=source_gate}
C {lab_pin.sym} 200 1030 0 0 {name=l64 lab=vdd}
T {3 pF to vdd: the output's kick through M7's Cgd divides against it} 160 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=R2 w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 970 0 0 {name=l65 lab=out1}
C {lab_pin.sym} 400 1030 0 0 {name=l66 lab=rz_cc}
T {Rz 1.4 kOhm: LHP zero for the margin at 0.9 V out when hot} 360 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=C2 model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l67 lab=rz_cc}
C {lab_pin.sym} 600 1030 0 0 {name=l68 lab=out}
T {Cc 2 pF: the pair's noise goes as kT/Cc} 560 1085 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=R3 w=1e-6 l=72e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 0 {name=l69 lab=vpc}
C {lab_pin.sym} 800 1030 0 0 {name=l70 lab=vss}
T {19 kOhm: vpc near 0.19 V, leaves M9 in saturation at 85 C} 760 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 1000 0 0 {name=R4 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 970 0 0 {name=l71 lab=pbias}
C {lab_pin.sym} 1000 1030 0 0 {name=l72 lab=pbias_filtered}
T {20 kOhm into M16: the output's kick through M7's Cgd} 960 1045 0 0 0.15 0.15 {}
T {decays over 200 ns, far slower than the track window} 960 1065 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M16 l=10u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l74 lab=pbias_filtered}
C {lab_pin.sym} 1220 1030 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1220 1000 0 0 {name=l76 lab=vdd}
T {MOS capacitor, about 6 pF to vdd} 1160 1045 0 0 0.15 0.15 {}
