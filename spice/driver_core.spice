* driver core: bias, ota and the feedback network with its gain trim

* The amplifier's inverting input senses one of eight taps on a continuous string from sense to col.
* No DC current flows through the tap switches, so their on-resistance never enters the gain.
* A 50 Ohm step between taps moves the gain by about 2.5 percent, and code 4 gives Rf 6 kOhm against
* Rin 1 kOhm, so 2.0 with the column's 2 kOhm.

.subckt trim_inverter vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends

.subckt driver_network vdd vss col sense inn gain2 gain1 gain0

* string, sense to col
* Rf in six equal segments, as drawn to interleave with the steps. Each segment's two contact ends
* add 70 Ohm, so the bodies are shorter than one piece of the same value.
xrf1 sense rf1 vss rppd w=1e-6 l=3.48e-6 m=1 b=0
xrf2 rf1 rf2 vss rppd w=1e-6 l=3.48e-6 m=1 b=0
xrf3 rf2 rf3 vss rppd w=1e-6 l=3.48e-6 m=1 b=0
xrf4 rf3 rf4 vss rppd w=1e-6 l=3.48e-6 m=1 b=0
xrf5 rf4 rf5 vss rppd w=1e-6 l=3.48e-6 m=1 b=0
xrf6 rf5 tap0 vss rppd w=1e-6 l=3.48e-6 m=1 b=0
xstep1 tap0 tap1 vss rppd w=4e-6 l=0.5e-6 m=1 b=0
xstep2 tap1 tap2 vss rppd w=4e-6 l=0.5e-6 m=1 b=0
xstep3 tap2 tap3 vss rppd w=4e-6 l=0.5e-6 m=1 b=0
xstep4 tap3 tap4 vss rppd w=4e-6 l=0.5e-6 m=1 b=0
xstep5 tap4 tap5 vss rppd w=4e-6 l=0.5e-6 m=1 b=0
xstep6 tap5 tap6 vss rppd w=4e-6 l=0.5e-6 m=1 b=0
xstep7 tap6 tap7 vss rppd w=4e-6 l=0.5e-6 m=1 b=0
xrin tap7 col vss rppd w=1e-6 l=3.02e-6 m=1 b=0

* 0.3 pF across the string cancels the input pair's pole against the 2 kOhm and lowers the noise bandwidth
xcf sense inn cap_cmim w=14e-6 l=14e-6 m=1

* code inverters, both polarities buffered
xinv0 vdd vss gain0 gain0_n trim_inverter
xbuf0 vdd vss gain0_n gain0_p trim_inverter
xinv1 vdd vss gain1 gain1_n trim_inverter
xbuf1 vdd vss gain1_n gain1_p trim_inverter
xinv2 vdd vss gain2 gain2_n trim_inverter
xbuf2 vdd vss gain2_n gain2_p trim_inverter

* tap tree, gain0 first. The three switches in series sit at the virtual ground, where their thermal
* noise adds to the input pair's, so they are wide.
xsel00 tap0 gain0_n pair0 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsel01 tap1 gain0_p pair0 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsel02 tap2 gain0_n pair1 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsel03 tap3 gain0_p pair1 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsel04 tap4 gain0_n pair2 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsel05 tap5 gain0_p pair2 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsel06 tap6 gain0_n pair3 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsel07 tap7 gain0_p pair3 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsel10 pair0 gain1_n half0 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsel11 pair1 gain1_p half0 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsel12 pair2 gain1_n half1 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsel13 pair3 gain1_p half1 vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsel20 half0 gain2_n inn vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1
xsel21 half1 gain2_p inn vss sg13_lv_nmos w=16u l=0.13u ng=4 m=1

.ends driver_network

* out and sense are joined outside the core, at the DAC, so that a bench can open the loop between them
.subckt driver_core vdd vss col vr4 out sense pbias gain2 gain1 gain0
xbias vdd vss pbias bias
xota vdd vss vr4 inn out pbias ota
xnetwork vdd vss col sense inn gain2 gain1 gain0 driver_network

.ends driver_core
