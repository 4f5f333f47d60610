comparator decision, integration time and input-referred noise

vdd vdd 0 {vdd}

* 80 MHz clock from a standard cell, evaluation while high
vclk clk_source 0 pulse(0 {vdd} 6.25n 100p 100p 6.15n 12.5n)
rclk clk_source clk 100

* inn is vcm through its 50 Ohm, inp carries the test steps through the same impedance
vinn_source inn_source 0 0.6
rinn inn_source inn 50
vinp_source inp_source 0 pwl(0 0.59 13n 0.59 13.1n 0.6003 25.5n 0.6003 25.6n 0.5997 38n 0.5997 38.1n 0.6)
rinp inp_source inp 50
xdut vdd 0 inp inn clk out comparator
* controller input
cout out 0 5f

* input pair and tail at the integration bias: clock high, drains about 0.2 V below vdd
* sizes as MN1, MN2 and MN3 in xschem/comparator.sch
vpair_p pair_p_source 0 dc 0.6 ac 1
rpair_p pair_p_source pair_p 50
vpair_n pair_n_source 0 0.6
rpair_n pair_n_source pair_n 50
xtail pair_tail vdd 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xpair_p pair_drain_p pair_p pair_tail 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1
xpair_n pair_drain_n pair_n pair_tail 0 sg13_lv_nmos w=16u l=0.5u ng=4 m=1
xload_p vdd pair_drain_p 0 rppd w=1u l=2u b=0 m=1
xload_n vdd pair_drain_n 0 rppd w=1u l=2u b=0 m=1

* capacitance of the comparator's own drain nodes, probed while it resets
iprobe_p 0 xdut.drain_p dc 0 ac 1
iprobe_n 0 xdut.drain_n dc 0 ac 0
bkelvin kelvin 0 v=temper+273.15

.control
* noise_mv is an estimate from a replica of the pair, because .noise cannot run on a clocked
* circuit: the replica's input-referred density at 100 MHz over the noise bandwidth 1/(2 t_int)
* of the integration window, with the reset noise 2kT/C of the drain nodes divided by the
* integration gain gm t_int / C. t_int and C are measured on the comparator cell itself.
op
let drain_v = v(pair_drain_p)
let pair_gm = @n.xpair_p.nsg13_lv_nmos[gm]
let kelvin = v(kelvin)
set kelvin = "$&kelvin"
echo "pair_drain_v = $&drain_v"
let pair_gm_ms = pair_gm * 1e3
echo "pair_gm_ms = $&pair_gm_ms"
set pair_gm = "$&pair_gm"
noise v(pair_drain_p, pair_drain_n) vpair_p dec 10 1e6 1e10 1
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let pair = sqrt(onoise_n.xpair_p.nsg13_lv_nmos^2 + onoise_n.xpair_n.nsg13_lv_nmos^2) / gain
let density = pair[20]
let density_nv = density * 1e9
echo "pair_density_nv = $&density_nv"

ac lin 1 100e6 100e6
let drain_p_c = imag(1 / v(xdut.drain_p)) / (2 * pi * frequency)
set drain_p_c = "$&drain_p_c"
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 1
ac lin 1 100e6 100e6
let drain_n_c = imag(1 / v(xdut.drain_n)) / (2 * pi * frequency)
alter @iprobe_n[acmag] = 0
set drain_n_c = "$&drain_n_c"
let drain_c = ($drain_p_c + $drain_n_c) / 2
set drain_c = "$&drain_c"
let drain_ff = drain_c * 1e15
let drain_mismatch_ff = ($drain_p_c - $drain_n_c) * 1e15
echo "drain_ff = $&drain_ff"
echo "drain_mismatch_ff = $&drain_mismatch_ff"

save v(vdd) v(clk) v(out) v(xdut.latch_p) v(xdut.latch_n)
tran 5p 50n
let half = v(vdd)[0] / 2
let common = (v(xdut.latch_p) + v(xdut.latch_n)) / 2
let knee = v(vdd)[0] - 0.4

* cycle 1 at +0.3 mV after a low decision, cycle 2 at -0.3 mV after a high one
meas tran clock1 when v(clk)=$&half rise=2
meas tran clock2 when v(clk)=$&half rise=3
meas tran rise1 when v(out)=$&half rise=1 td=18.75n
meas tran fall2 when v(out)=$&half fall=1 td=31.25n
meas tran level0 find v(out) at=12n
meas tran level1 find v(out) at=24.5n
meas tran level2 find v(out) at=37n
* t_int ends where the output common mode has fallen 0.4 V: the PMOS pair then conducts and regeneration takes over
meas tran knee1 when common=$&knee fall=1 td=18.75n

let t_int_ns = (knee1 - clock1) * 1e9
let decision_ns = max(rise1 - clock1, fall2 - clock2) * 1e9
let start_low = level0 lt half
let sign_plus = 2 * (level1 gt half) - 1
let sign_minus = 2 * (level2 gt half) - 1
echo "t_int_ns = $&t_int_ns"
echo "decision_ns = $&decision_ns"
echo "sign_plus = $&sign_plus"
echo "sign_minus = $&sign_minus"
echo "start_low = $&start_low"
let pair_noise = noise1.density * sqrt(1 / (2 * t_int_ns * 1e-9))
let integration_gain = $pair_gm * t_int_ns * 1e-9 / $drain_c
let reset_noise = sqrt(2 * 1.380649e-23 * $kelvin / $drain_c) / integration_gain
let pair_noise_mv = pair_noise * 1e3
let reset_noise_mv = reset_noise * 1e3
let noise_mv = sqrt(pair_noise^2 + reset_noise^2) * 1e3
echo "integration_gain = $&integration_gain"
echo "pair_noise_mv = $&pair_noise_mv"
echo "reset_noise_mv = $&reset_noise_mv"
echo "noise_mv = $&noise_mv"
.endc
.end
