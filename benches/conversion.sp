whole channel converting eight column levels with the controller in the loop, at its own gain code

* The gain code is found first by the trim search that every driver bench runs.
* One dummy conversion follows, then one at each level. The column moves in the middle of the
* conversion before its own, so the driver has the rest of that conversion and the track window.

.include $ROOT/spice/driver_core.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/sar_logic.spice

vdd vdd 0 {vdd}

.include $ROOT/benches/references.spice
.include $ROOT/benches/conversion_levels.spice

* column through its 2 kOhm
.param level_step={(level_last - level_first) / 7}
vcolumn column 0 pwl(0 {level_first} 325n {level_first}
+ 325.1n {level_first + level_step} 525n {level_first + level_step}
+ 525.1n {level_first + 2 * level_step} 725n {level_first + 2 * level_step}
+ 725.1n {level_first + 3 * level_step} 925n {level_first + 3 * level_step}
+ 925.1n {level_first + 4 * level_step} 1125n {level_first + 4 * level_step}
+ 1125.1n {level_first + 5 * level_step} 1325n {level_first + 5 * level_step}
+ 1325.1n {level_first + 6 * level_step} 1525n {level_first + 6 * level_step}
+ 1525.1n {level_last})
rcolumn column col 2k

* gain code, set by the search
vgain2 gain2 0 {vdd}
vgain1 gain1 0 0
vgain0 gain0 0 0

* 80 MHz clock and reset
vclock clk 0 pulse(0 {vdd} 0 0.1n 0.1n 6.15n 12.5n)
* reset is pulled low after the start because the controller acts on it only at an edge
vreset rst_n 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})

xlogic vdd 0 clk rst_n comp track sample clkc b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid sar_logic

xchannel vdd 0 col vr4 vcm vrefp vrefn gain2 gain1 gain0 track sample clkc
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 comp channel

* At DC the controller's outputs are low, so the DAC holds and its top plate floats with a level set by
* leakage alone. 1 TOhm from every node gives it a level for the search's operating points, and the
* transient starts with the top plate at vcm and the comparator's latch low.
.option rshunt=1e12
.nodeset v(xchannel.pbias)=0.69 v(xchannel.xdriver.xbias.nbias)=0.37
.ic v(xchannel.top)=0.6 v(xchannel.xcomparator.q)=0 v(xchannel.xcomparator.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames

* gain search
set gain_probe = xchannel.out
.include $ROOT/benches/gain_search.spice
alter vcolumn dc = level_first

save v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vdd)
tran 0.5n 1830n
meas tran supply_average avg i(vdd) from=225n to=1825n
let supply_ma = -1000 * supply_average
echo "supply_ma = $&supply_ma"
linearize
let valid = v(valid)
let code9 = v(code9)
let code8 = v(code8)
let code7 = v(code7)
let code6 = v(code6)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
wrdata conversion.txt valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
