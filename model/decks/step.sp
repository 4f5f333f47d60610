driver's recovery from the DAC's charge at the track edge, both ways

* The plates hold the mid-scale pattern (0.6 V on average) until track rises, as after cycle 15.
* The output sits near 0.89 V at the first edge (50 ns) and near 0.31 V at the second (250 ns),
* the ends of the span.

.include $ROOT/spice/driver_core.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}

.include $ROOT/benches/references.spice

.param gain_code=4 level_first=0.155 level_last=0.445
vcolumn column 0 pwl(0 {level_first} 160n {level_first} 160.1n {level_last})
rcolumn column col 2k
vgain2 gain2 0 {vdd * floor(gain_code / 4)}
vgain1 gain1 0 {vdd * (floor(gain_code / 2) - 2 * floor(gain_code / 4))}
vgain0 gain0 0 {vdd * (gain_code - 2 * floor(gain_code / 2))}

* controller lines through the output resistance of a standard cell
vtrack_source track_source 0 pwl(0 0 50n 0 50.1n {vdd} 150n {vdd} 150.1n 0 250n 0 250.1n {vdd})
rtrack track_source track 100
vsample_source sample_source 0 pwl(0 0 50n 0 50.1n {vdd} 143.75n {vdd} 143.85n 0 250n 0 250.1n {vdd})
rsample sample_source sample 100
vclkc clkc 0 0
vmsb_source msb_source 0 {vdd}
rmsb msb_source msb 100

xchannel vdd 0 col vr4 vcm vrefp vrefn gain2 gain1 gain0 track sample clkc
+ msb 0 0 0 0 0 0 0 0 0 comp channel

.option rshunt=1e12
.nodeset v(xchannel.pbias)=0.69 v(xchannel.xdriver.xbias.nbias)=0.37
.ic v(xchannel.top)=0.6

.control
set wr_singlescale
set wr_vecnames
save v(xchannel.out) v(xchannel.xdac.bot9)
tran 0.1n 340n
linearize
let out = v(xchannel.out)
let bottom = v(xchannel.xdac.bot9)
wrdata step.txt out bottom
.endc
.end
