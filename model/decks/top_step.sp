top plate and comparator through four conversions: the top-plate step and the decision threshold

* The top-plate switch's charge is the one charge that is sampled, and the comparator's kickback
* moves the floating top plate while it integrates, so both are taken here in the channel as it
* converts. The first conversion after reset turns differently from those that follow, so it is a
* dummy, as in the conversion bench. The three that count are a third of an LSB apart at a level
* away from the major carries, so that their last decisions bracket the turn in finer steps.

.include $ROOT/spice/driver_core.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/channel.spice
.include $ROOT/spice/sar_logic.spice

vdd vdd 0 {vdd}

.include $ROOT/benches/references.spice

.param gain_code=4 level=0.27 third_lsb=0.0977m
vcolumn column 0 pwl(0 {level} 325n {level} 325.1n {level + third_lsb} 525n {level + third_lsb}
+ 525.1n {level + 2 * third_lsb})
rcolumn column col 2k
vgain2 gain2 0 {vdd * floor(gain_code / 4)}
vgain1 gain1 0 {vdd * (floor(gain_code / 2) - 2 * floor(gain_code / 4))}
vgain0 gain0 0 {vdd * (gain_code - 2 * floor(gain_code / 2))}

vclock clk 0 pulse(0 {vdd} 0 0.1n 0.1n 6.15n 12.5n)
vreset rst_n 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})

xlogic vdd 0 clk rst_n comp track sample clkc b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid sar_logic

xchannel vdd 0 col vr4 vcm vrefp vrefn gain2 gain1 gain0 track sample clkc
+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 comp channel

.option rshunt=1e12
.nodeset v(xchannel.pbias)=0.69 v(xchannel.xdriver.xbias.nbias)=0.37
.ic v(xchannel.top)=0.6 v(xchannel.xcomparator.q)=0 v(xchannel.xcomparator.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(xchannel.top) v(vcm) v(xchannel.xdac.bot9) v(sample) v(clkc) v(comp) v(vrefp) v(vrefn)
+ v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0)
tran 0.05n 820n
linearize
let top = v(xchannel.top)
let vcm = v(vcm)
let bottom = v(xchannel.xdac.bot9)
let sample = v(sample)
let clkc = v(clkc)
let comp = v(comp)
let refp = v(vrefp)
let refn = v(vrefn)
let b9 = v(b9)
let b8 = v(b8)
let b7 = v(b7)
let b6 = v(b6)
let b5 = v(b5)
let b4 = v(b4)
let b3 = v(b3)
let b2 = v(b2)
let b1 = v(b1)
let b0 = v(b0)
wrdata top_step.txt top vcm bottom sample clkc comp refp refn b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
.endc
.end
