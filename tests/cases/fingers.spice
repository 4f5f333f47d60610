* driver_core, extracted by Magic
.subckt core vdd vss a b y
X0 y a vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.2u w=1u l=0.5u pre_layout=0
X1 vss a y vss sg13_lv_nmos ad=0.5p pd=3.0u as=0.4p ps=2.6u w=1u l=0.5u pre_layout=0
X2 y b vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0
X3 y a vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=0.5u pre_layout=0
X4 y a vdd vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u
+ w=1u l=0.5u pre_layout=0
X5 y a vdd vdd sg13_lv_pmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0
X8 b a vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u m=1
X9 b a vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u
X10 b y vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u m=2
X6 a y vss rppd l=3.48u w=1u
X7 a y vss rppd l=3.48u w=1u
C0 y vss 1.5e-15
.ends
