comparator turn, hysteresis, decision time at 1 and 0.1 LSB of overdrive, and kick on the top plate

vdd vdd 0 {vdd}

* 80 MHz clock from a standard cell, evaluation while high
vclk clk_source 0 pulse(0 {vdd} 6.25n 100p 100p 6.15n 12.5n)
rclk clk_source clk 100

* driven inputs through the 50 Ohm of the references; inp's level in each cycle is set by alter
vinn_source inn_source 0 0.6
rinn inn_source inn 50
vinp_source inp_source 0 pwl(0 0.59 13n 0.59 13.1n 0.6 25.5n 0.6 25.6n 0.6 38n 0.6 38.1n 0.6)
rinp inp_source inp 50
xdut vdd 0 inp inn clk out comparator
cout out 0 5f

* inp on a floating plate of the DAC's 2.15 pF, as in conversion
vplate_source plate_source 0 0.6
rplate plate_source plate 10meg
xplate plate 0 cap_cmim w=37.8u l=37.8u m=1
vvcm_source vcm_source 0 0.6
rvcm vcm_source vcm 50
xkick vdd 0 plate vcm clk kick_out comparator
ckick kick_out 0 5f

.control
option noinit
set lsb = 0.5859e-3
save v(vdd) v(clk) v(out) v(inp) v(inn) v(plate) v(vcm) v(kick_out)
op
let half = v(vdd) / 2
set half = "$&half"

* turn after a low and after a high decision: cycle 1 at -10 or +10 mV, cycle 2 bisected
foreach first -10e-3 10e-3
  set low = -4e-3
  set high = 4e-3
  repeat 12
    let middle = ($low + $high) / 2
    set middle = "$&middle"
    let first_v = 0.6 + $first
    let second_v = 0.6 + $middle
    alter @vinp_source[pwl] = [ 0 $&first_v 13n $&first_v 13.1n $&second_v 30n $&second_v ]
    tran 5p 30n
    meas tran decided find v(out) at=29.9n
    if decided gt $half
      set high = $middle
    else
      set low = $middle
    end
  end
  let turn = ($low + $high) / 2
  if $first lt 0
    set turn_after_low = "$&turn"
  else
    set turn_after_high = "$&turn"
  end
end
let turn_after_low_uv = $turn_after_low * 1e6
let turn_after_high_uv = $turn_after_high * 1e6
let hysteresis_uv = ($turn_after_low - $turn_after_high) * 1e6
echo "turn_after_low_uv = $&turn_after_low_uv"
echo "turn_after_high_uv = $&turn_after_high_uv"
echo "hysteresis_uv = $&hysteresis_uv"

* decision time, clock edge to out: low, then a rise and a fall at the overdrive about each turn
foreach overdrive 1 0.1
  let start_v = 0.6 - 10e-3
  let rise_v = 0.6 + $turn_after_low + $overdrive * $lsb
  let fall_v = 0.6 + $turn_after_high - $overdrive * $lsb
  alter @vinp_source[pwl] = [ 0 $&start_v 13n $&start_v 13.1n $&rise_v 25.5n $&rise_v 25.6n $&fall_v 40n $&fall_v ]
  tran 5p 40n
  meas tran clock2 when v(clk)=$half rise=2
  meas tran clock3 when v(clk)=$half rise=3
  meas tran rise_at when v(out)=$half rise=1 td=18.75n
  meas tran fall_at when v(out)=$half fall=1 td=31.25n
  let rise_ns = (rise_at - clock2) * 1e9
  let fall_ns = (fall_at - clock3) * 1e9
  let slower_ns = max(rise_ns, fall_ns)
  if $overdrive eq 1
    set decision_1lsb_ns = "$&slower_ns"
  else
    set decision_0p1lsb_ns = "$&slower_ns"
  end
end
echo "decision_1lsb_ns = $decision_1lsb_ns"
echo "decision_0p1lsb_ns = $decision_0p1lsb_ns"

* kick on the floating plate near the turn: the largest excursion while the clock is high, and
* what stays on the plate once the comparator has reset
alter vplate_source dc = 0.6
tran 5p 31n
let plate_diff = v(plate) - v(vcm)
meas tran plate_before find plate_diff at=18.7n
meas tran plate_low min plate_diff from=18.75n to=25n
meas tran plate_high max plate_diff from=18.75n to=25n
meas tran plate_after find plate_diff at=30.9n
let kick_peak_mv = max(abs(plate_low - plate_before), abs(plate_high - plate_before)) * 1e3
let kick_residual_uv = (plate_after - plate_before) * 1e6
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_residual_uv = $&kick_residual_uv"
.endc
.end
