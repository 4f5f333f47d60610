open-loop gain of the driver in its channel load, output at 0.3, 0.6 and 0.9 V

* The loop stays closed and the gain is read across the amplifier's own inputs: an AC signal on the
* column moves out and inn, and the gain is -v(out) / (v(inn) - v(vr4)) at 1 Hz. The output drives
* the string, the column's 2 kOhm and the tracking DAC as in use.

.include $ROOT/spice/driver_core.spice
.include $ROOT/spice/cdac.spice

vdd vdd 0 {vdd}

.include $ROOT/benches/references.spice
.include $ROOT/benches/conversion_levels.spice

* column through its 2 kOhm, 0.3 V gives about 0.6 V at the output
vcolumn column 0 dc 0.3 ac 1
rcolumn column col 2k

* gain code, set by the search
vgain2 gain2 0 {vdd}
vgain1 gain1 0 0
vgain0 gain0 0 0

xdriver vdd 0 col vr4 out out pbias gain2 gain1 gain0 driver_core

* DAC tracking, mid-scale pattern behind the switches
vtrack track 0 {vdd}
vsample sample 0 {vdd}
vmsb msb 0 {vdd}
xdac vdd 0 out vrefp vrefn vcm top track sample msb 0 0 0 0 0 0 0 0 0 cdac
cwire_out out 0 20f

.control
* gain search
set gain_probe = out
.include $ROOT/benches/gain_search.spice

let gains = vector(3)
let columns = vector(3)
let columns[0] = 0.3
let columns[1] = 0.45
let columns[2] = 0.15

let run = 0
while run lt 3
  let column_v = columns[run]
  alter vcolumn dc = column_v
  op
  if run eq 0
    let out_v = v(out)
    echo "out_v = $&out_v"
    * the offset plus about 0.15 mV that holds 0.6 V out
    let offset_mv = 1000 * (v(xdriver.inn) - v(vr4))
    echo "offset_mv = $&offset_mv"
  end
  ac lin 1 1 1
  let gain = -v(out) / (v(xdriver.inn) - v(vr4))
  let gains[run] = db(gain)
  let run = run + 1
end

let gain_db = gains[0]
let gain_0v3_db = gains[1]
let gain_0v9_db = gains[2]
echo "gain_db = $&gain_db"
echo "gain_0v3_db = $&gain_0v3_db"
echo "gain_0v9_db = $&gain_0v9_db"
.endc
.end
