comparator turn on a floating top plate

vdd vdd 0 {vdd}

* 80 MHz clock from a standard cell, evaluation while high
vclk clk_source 0 pulse(0 {vdd} 6.25n 100p 100p 6.15n 12.5n)
rclk clk_source clk 100

* inp on a floating plate of the DAC's 2.15 pF as in conversion, inn on vcm through its 50 Ohm
vplate_source plate_source 0 0.6
rplate plate_source plate 10meg
xplate plate 0 cap_cmim w=37.8u l=37.8u m=1
vvcm_source vcm_source 0 0.6
rvcm vcm_source vcm 50
xdut vdd 0 plate vcm clk out comparator
cout out 0 5f

.control
option noinit
save v(vdd) v(out) v(plate) v(vcm)
op
let half = v(vdd) / 2
set half = "$&half"

* bisection on the second decision of each run, over -20 to +20 mV, taken as the plate's own
* voltage against vcm just before that clock edge because the first decision's kick moves it
set low = -20e-3
set high = 20e-3
set low_plate = -20e-3
set high_plate = 20e-3
repeat 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  let plate_v = 0.6 + $middle
  alter vplate_source dc = $&plate_v
  tran 5p 31n
  meas tran decided find v(out) at=30.9n
  let plate_diff = v(plate) - v(vcm)
  meas tran plate_before find plate_diff at=18.7n
  if decided gt $half
    set high = $middle
    set high_plate = "$&plate_before"
  else
    set low = $middle
    set low_plate = "$&plate_before"
  end
end
let offset_mv = ($low_plate + $high_plate) / 2 * 1e3
let offset_bracket_uv = ($high_plate - $low_plate) * 1e6
echo "offset_mv = $&offset_mv"
echo "offset_bracket_uv = $&offset_bracket_uv"
.endc
.end
