open-loop gain of the driver in its channel load, output at 0.6 V

* The loop is closed at DC through 10 MOhm and opened above a few mHz by 1 F to the test source,
* so the output drives the string, the column's 2 kOhm and the tracking DAC as in use.
* Both are bench elements, not part of the driver.

.include $ROOT/spice/driver_core.spice
.include $ROOT/spice/cdac.spice

vdd vdd 0 {vdd}

.include $ROOT/benches/references.spice

* column for 0.6 V at the output with code 4
vcolumn column 0 0.3
rcolumn column col 2k

vgain2 gain2 0 {vdd}
vgain1 gain1 0 0
vgain0 gain0 0 0

* driver core opened at the inverting input
xbias vdd 0 pbias bias
xota vdd 0 vr4 inn_amp out pbias ota
xnetwork vdd 0 col out inn gain2 gain1 gain0 driver_network
rbreak inn inn_amp 10meg
cbreak inn_amp test 1
vtest test 0 dc 0 ac 1

* DAC tracking, mid-scale pattern behind the switches
vtrack track 0 {vdd}
vsample sample 0 {vdd}
vmsb msb 0 {vdd}
xdac vdd 0 out vrefp vrefn vcm top track sample msb 0 0 0 0 0 0 0 0 0 cdac
cwire_out out 0 20f

.control
op
let out_v = v(out)
echo "out_v = $&out_v"
* differential input at the operating point: the offset plus about 0.15 mV that holds 0.6 V out
let offset_mv = 1000 * (v(inn_amp) - v(vr4))
echo "offset_mv = $&offset_mv"
ac dec 10 1 1meg
let gain = vdb(out)
let gain_db = gain[0]
echo "gain_db = $&gain_db"
.endc
.end
