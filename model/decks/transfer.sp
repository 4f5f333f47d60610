driver's static transfer and its noise at the DAC, at the channel's gain code

.include $ROOT/spice/driver_core.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}

.include $ROOT/benches/references.spice

.param gain_code=4
vcolumn column 0 dc 0.3 ac 1
rcolumn column col 2k
vgain2 gain2 0 {vdd * floor(gain_code / 4)}
vgain1 gain1 0 {vdd * (floor(gain_code / 2) - 2 * floor(gain_code / 4))}
vgain0 gain0 0 {vdd * (gain_code - 2 * floor(gain_code / 2))}

* tracking, mid-scale pattern behind the switches, comparator in reset
vtrack track 0 {vdd}
vsample sample 0 {vdd}
vclkc clkc 0 0
vmsb msb 0 {vdd}

xchannel vdd 0 col vr4 vcm vrefp vrefn gain2 gain1 gain0 track sample clkc
+ msb 0 0 0 0 0 0 0 0 0 comp channel

.option rshunt=1e12
.nodeset v(xchannel.pbias)=0.69 v(xchannel.xdriver.xbias.nbias)=0.37

.control
set wr_singlescale
set wr_vecnames
dc vcolumn 0.13 0.47 0.005
let out = v(xchannel.out)
wrdata transfer.txt out

* the driver and its resistors alone, at the output: the switches' share is the DAC's kT/C
op
noise v(xchannel.out) vcolumn dec 20 1k 10g
setplot noise2
let driver_noise_mv = onoise_total * 1e3
echo "driver_noise_mv = $&driver_noise_mv"
.endc
.end
