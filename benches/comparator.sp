comparator decision, integration time, offset on the top plate and input-referred noise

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

* second copy with inp on a floating plate of the DAC's 2.15 pF, as in conversion
vplate_source plate_source 0 0.6
rplate plate_source plate 10meg
xplate plate 0 cap_cmim w=37.8u l=37.8u m=1
vvcm_source vcm_source 0 0.6
rvcm vcm_source vcm 50
xkick vdd 0 plate vcm clk kick_out comparator
ckick kick_out 0 5f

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

.control
* noise_mv is a .noise estimate: the pair's input-referred density at 100 MHz over the noise
* bandwidth 1/(2 t_int) of the integration window, on the default solver
op
let drain_v = v(pair_drain_p)
echo "pair_drain_v = $&drain_v"
noise v(pair_drain_p, pair_drain_n) vpair_p dec 10 1e6 1e10 1
setplot noise1
let gain = onoise_spectrum / inoise_spectrum
let pair = sqrt(onoise_n.xpair_p.nsg13_lv_nmos^2 + onoise_n.xpair_n.nsg13_lv_nmos^2) / gain
let density = pair[20]
let density_nv = density * 1e9
echo "pair_density_nv = $&density_nv"

save v(vdd) v(clk) v(out) v(xdut.latch_p) v(xdut.latch_n) v(kick_out) v(plate) v(vcm)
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
let noise_mv = noise1.density * sqrt(1 / (2 * t_int_ns * 1e-9)) * 1e3
echo "noise_mv = $&noise_mv"

* offset on the floating plate: bisection over -10 to +10 mV on the second decision of each run,
* taken as the plate's own voltage against vcm just before that clock edge
set half = "$&half"
set low = -10e-3
set high = 10e-3
set low_plate = -10e-3
set high_plate = 10e-3
repeat 9
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  let plate_v = 0.6 + $middle
  alter vplate_source dc = $&plate_v
  tran 5p 31n
  meas tran kick_level find v(kick_out) at=30.9n
  let plate_diff = v(plate) - v(vcm)
  meas tran plate_before find plate_diff at=18.7n
  if kick_level gt $half
    set high = $middle
    set high_plate = "$&plate_before"
  else
    set low = $middle
    set low_plate = "$&plate_before"
  end
end
let offset_mv = ($low_plate + $high_plate) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc
.end
