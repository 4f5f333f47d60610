start-up of the driver's bias from the zero-current state and from supply ramps

* Three runs: the supply already up with pbias at vdd and nbias at 0 (the state the start-up branch
* must leave), then ramps of 1 us and 1 ms from 0 V. A ramp alone can start the loop through its
* displacement current, so it never stands in for the first run.
* A bench device copies the bias unit's current into vprobe, its drain held 0.5 V below vdd. The
* final current is taken from the end of the 1 us ramp, and each run is ready once that copy stays
* within 5 percent of it. The time counts
* from the supply reaching 90 percent, and a run that is ready before then reports 0. A run that never
* gets there reports its whole length.

.include $ROOT/spice/driver_core.spice

.param ramp=1u held=1
vdd vdd 0 pwl(0 {vdd * held} {ramp} {vdd})

* reference through 50 Ohm, column through its 2 kOhm
vr4_source r4_source 0 0.4
rr4 r4_source vr4 50
vcolumn column 0 0.3
rcolumn column col 2k

vgain2 gain2 0 {vdd}
vgain1 gain1 0 0
vgain0 gain0 0 0

* driver core with a copy of the bias unit
xdriver vdd 0 col vr4 out out pbias gain2 gain1 gain0 driver_core
xcopy copy pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
vprobe copy copy_return 0
vdrain vdd copy_return 0.5

* The DAC is one cap_cmim of its total 2.15 pF. The full cdac makes the 1 ms run more than ten times slower
* and does not bear on the bias.
xload out 0 cap_cmim w=37.8e-6 l=37.8e-6 m=1
cwire_out out 0 20f

.ic v(pbias)={vdd * held} v(xdriver.xbias.pbeta)={vdd * held} v(xdriver.xota.pbias_filtered)={vdd * held}
+ v(xdriver.xota.source_gate)={vdd * held} v(xdriver.xbias.nbias)=0 v(xdriver.xbias.start_gate)={vdd * held}

.control
let ready = vector(3)
let final = 0
let startup_gate_mv = 0
let missing = 0

* runs: 1 us ramp (which gives the final current), supply held, 1 ms ramp
let run = 0
while run lt 3
  if run eq 0
    alterparam held=0
    alterparam ramp=1u
    set step = 2n
    set stop = 20u
    let start = 0.9u
  end
  if run eq 1
    alterparam held=1
    alterparam ramp=1n
    set step = 2n
    set stop = 20u
    let start = 0
  end
  if run eq 2
    alterparam held=0
    alterparam ramp=1m
    set step = 100n
    set stop = 1.02m
    let start = 0.9m
  end
  reset
  tran $step $stop uic
  let copy = 0
  let copy = i(vprobe)
  if length(copy) lt 2
    let missing = 1
  end
  if run eq 0
    let final = copy[length(copy) - 1]
  end

  * last sample outside 5 percent of the final current
  let bad = abs(copy - final) gt 0.05 * final
  let index = length(copy) - 1
  while index ge 0
    if bad[index] gt 0
      break
    end
    let index = index - 1
  end
  if index ge length(copy) - 1
    let ready[run] = time[length(time) - 1] * 1e6
  else
    let ready[run] = (time[index + 1] - start) * 1e6
  end
  if ready[run] lt 0
    let ready[run] = 0
  end

  * the start-up device's gate, which must sit near ground once the bias runs
  if run eq 1
    let startup_gate = v(xdriver.xbias.start_gate)
    let startup_gate_mv = startup_gate[length(startup_gate) - 1] * 1e3
  end
  let run = run + 1
end

* without the copied current there is no figure
if missing gt 0
  echo "startup: no current record from vprobe"
else
  let ready_us = ready[0]
  if ready[1] gt ready_us
    let ready_us = ready[1]
  end
  if ready[2] gt ready_us
    let ready_us = ready[2]
  end
  let ramp_1us_us = ready[0]
  let held_us = ready[1]
  let ramp_1ms_us = ready[2]
  let bias_ua = final * 1e6
  echo "ready_us = $&ready_us"
  echo "held_us = $&held_us"
  echo "ramp_1us_us = $&ramp_1us_us"
  echo "ramp_1ms_us = $&ramp_1ms_us"
  echo "bias_ua = $&bias_ua"
  echo "startup_gate_mv = $&startup_gate_mv"
end
.endc
.end
