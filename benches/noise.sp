noise of the driver and its resistors on the DAC in track, a .noise estimate

* The channel tracks with the output at 0.6 V. The figure is the voltage across the MSB capacitor,
* bottom plate against top plate, integrated from 1 kHz to 10 GHz. It includes the column's 2 kOhm,
* the references' 50 Ohm and the switches, so it is a slight overestimate of the driver's share.

.include $ROOT/spice/driver_core.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}

.include $ROOT/benches/references.spice
.include $ROOT/benches/conversion_levels.spice

* column through its 2 kOhm
vcolumn column 0 dc 0.3 ac 1
rcolumn column col 2k

* gain code, set by the search
vgain2 gain2 0 {vdd}
vgain1 gain1 0 0
vgain0 gain0 0 0

* tracking, mid-scale pattern behind the switches, comparator in reset
vtrack track 0 {vdd}
vsample sample 0 {vdd}
vclkc clkc 0 0
vmsb msb 0 {vdd}

xchannel vdd 0 col vr4 vcm vrefp vrefn gain2 gain1 gain0 track sample clkc
+ msb 0 0 0 0 0 0 0 0 0 comp channel

.control
* gain search
set gain_probe = xchannel.out
.include $ROOT/benches/gain_search.spice
alter vcolumn dc = 0.3
op
let out_v = v(xchannel.out)
echo "out_v = $&out_v"
noise v(xchannel.xdac.bot9, xchannel.top) vcolumn dec 20 1k 10g
setplot noise2
let driver_mv = onoise_total * 1e3
echo "driver_mv = $&driver_mv"
.endc
.end
