loop gain of the driver at gain -2 with the DAC load, track and hold

* The loop is cut between out, which carries the ota and the DAC, and sense, the top of the string.
* A voltage run and a current run give Tv and Ti, and the loop gain follows as
* T = (Tv Ti - 1) / (Tv + Ti + 2), which holds whatever the impedances on either side of the cut.
* Tracking is run with the output at 0.3, 0.6 and 0.9 V and the lowest margin is the figure.

.include $ROOT/spice/driver_core.spice
.include $ROOT/spice/cdac.spice

vdd vdd 0 {vdd}

.include $ROOT/benches/references.spice
.include $ROOT/benches/conversion_levels.spice

* column, 0.3 V gives about 0.6 V at the output
vcolumn column 0 0.3
rcolumn column col 2k

* gain code, set by the search
vgain2 gain2 0 {vdd}
vgain1 gain1 0 0
vgain0 gain0 0 0

* driver core with the probe between out and sense
xdriver vdd 0 col vr4 out sense pbias gain2 gain1 gain0 driver_core
vprobe out sense dc 0 ac 1
iprobe 0 out dc 0 ac 0

* DAC, tracking unless the switches are opened
vtrack track 0 {vdd}
vsample sample 0 {vdd}
vmsb msb 0 {vdd}
xdac vdd 0 out vrefp vrefn vcm top track sample msb 0 0 0 0 0 0 0 0 0 cdac
cwire_out out 0 20f
cwire_top top 0 10f

* The top plate floats in hold, so its DC level is set by leakage alone and the operating point does
* not converge. 1 TOhm from every node gives it a level and is open at every frequency of interest.
.option rshunt=1e12
.nodeset v(pbias)=0.69 v(xdriver.xbias.nbias)=0.37

.control
set wr_singlescale
set wr_vecnames

* gain search
set gain_probe = out
.include $ROOT/benches/gain_search.spice

let margins = vector(4)
let crossings = vector(4)
let levels = vector(4)
let columns = vector(4)
let columns[0] = 0.45
let columns[1] = 0.3
let columns[2] = 0.15
let columns[3] = 0.3

let missing = 0
let run = 0
while run < 4
  if run eq 3
    alter vtrack dc = 0
    alter vsample dc = 0
  end
  let column_v = columns[run]
  alter vcolumn dc = column_v
  op
  let levels[run] = v(out)

  * voltage injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1k 10g
  let tv = -v(out) / v(sense)
  set voltage_plot = $curplot

  * current injection
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 10g
  let ti = (1 - i(vprobe)) / i(vprobe)
  let tvv = {$voltage_plot}.tv
  let loop = (tvv * ti - 1) / (tvv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  if run eq 1
    wrdata stability.txt loop_db loop_deg
  end

  * first crossing of 0 dB, interpolated in log frequency
  let index = 0
  let count = length(loop_db)
  while index < count - 1
    if loop_db[index + 1] le 0
      break
    end
    let index = index + 1
  end
  if index ge count - 1
    let missing = missing + 1
    let index = count - 2
  end
  if loop_db[0] le 0
    let missing = missing + 1
  end
  let low = loop_db[index]
  let high = loop_db[index + 1]
  let share = low / (low - high)
  let f0 = frequency[index]
  let f1 = frequency[index + 1]
  let crossings[run] = real(f0) * exp(share * ln(real(f1 / f0)))
  let phase = loop_deg[index] + share * (loop_deg[index + 1] - loop_deg[index])
  let margins[run] = 180 + real(phase)

  let run = run + 1
end

* a loop that never crosses 0 dB has no margin, so no figure is printed
if missing gt 0
  echo "stability: the loop gain does not cross 0 dB in one of the runs"
else
  let phase_margin_deg = margins[0]
  if margins[1] lt phase_margin_deg
    let phase_margin_deg = margins[1]
  end
  if margins[2] lt phase_margin_deg
    let phase_margin_deg = margins[2]
  end
  let phase_margin_hold_deg = margins[3]
  let pm_out_0v3_deg = margins[0]
  let pm_out_0v6_deg = margins[1]
  let pm_out_0v9_deg = margins[2]
  let out_low_v = levels[0]
  let out_mid_v = levels[1]
  let out_high_v = levels[2]
  let crossover_mhz = crossings[1] / 1e6
  let crossover_hold_mhz = crossings[3] / 1e6
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "phase_margin_hold_deg = $&phase_margin_hold_deg"
  echo "pm_out_0v3_deg = $&pm_out_0v3_deg"
  echo "pm_out_0v6_deg = $&pm_out_0v6_deg"
  echo "pm_out_0v9_deg = $&pm_out_0v9_deg"
  echo "out_low_v = $&out_low_v"
  echo "out_mid_v = $&out_mid_v"
  echo "out_high_v = $&out_high_v"
  echo "crossover_mhz = $&crossover_mhz"
  echo "crossover_hold_mhz = $&crossover_hold_mhz"
end
.endc
.end
