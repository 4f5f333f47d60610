settling of the DAC side after a full-scale step at the track edge

* Two conversions are run before the measured track windows, so the DAC enters each window as it
* does in use: the previous sample converted, then the mid-scale pattern applied with the top plate on vcm.
* The column steps full scale at both track edges, down at 350 ns and up at 800 ns.

.include $ROOT/spice/driver_core.spice
.include $ROOT/spice/cdac.spice
.include $ROOT/spice/channel.spice

vdd vdd 0 {vdd}

.include $ROOT/benches/references.spice
.include $ROOT/benches/conversion_levels.spice

* column through its 2 kOhm
vcolumn column 0 pwl(0 0.15 350n 0.15 350.1n 0.45 800n 0.45 800.1n 0.15)
rcolumn column col 2k

* gain code, set by the search
vgain2 gain2 0 {vdd}
vgain1 gain1 0 0
vgain0 gain0 0 0

* controller pattern with 100 ps edges
vtrack track 0 pwl(0 {vdd} 206.25n {vdd} 206.35n 0 350n 0 350.1n {vdd} 656.25n {vdd} 656.35n 0
+ 800n 0 800.1n {vdd} 1106.25n {vdd} 1106.35n 0)
vsample sample 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 337.5n 0 337.6n {vdd} 650n {vdd} 650.1n 0
+ 787.5n 0 787.6n {vdd} 1100n {vdd} 1100.1n 0)
vmsb msb 0 pwl(0 {vdd} 662.5n {vdd} 662.6n 0 787.5n 0 787.6n {vdd})
vlower lower 0 pwl(0 0 212.5n 0 212.6n {vdd} 337.5n {vdd} 337.6n 0)
vclkc clkc 0 0

xchannel vdd 0 col vr4 vcm vrefp vrefn gain2 gain1 gain0 track sample clkc
+ msb lower lower lower lower lower lower lower lower lower comp channel

.control
set wr_singlescale
set wr_vecnames

* gain search
set gain_probe = xchannel.out
.include $ROOT/benches/gain_search.spice

save v(track) v(sample) v(xchannel.top) v(xchannel.xdac.bot0) v(xchannel.xdac.bot1) v(xchannel.xdac.bot2)
+ v(xchannel.xdac.bot3) v(xchannel.xdac.bot4) v(xchannel.xdac.bot5) v(xchannel.xdac.bot6)
+ v(xchannel.xdac.bot7) v(xchannel.xdac.bot8) v(xchannel.xdac.bot9)
tran 0.1n 1110n
linearize
let top = v(xchannel.top)
let bot0 = v(xchannel.xdac.bot0)
let bot1 = v(xchannel.xdac.bot1)
let bot2 = v(xchannel.xdac.bot2)
let bot3 = v(xchannel.xdac.bot3)
let bot4 = v(xchannel.xdac.bot4)
let bot5 = v(xchannel.xdac.bot5)
let bot6 = v(xchannel.xdac.bot6)
let bot7 = v(xchannel.xdac.bot7)
let bot8 = v(xchannel.xdac.bot8)
let bot9 = v(xchannel.xdac.bot9)
let track = v(track)
let sample = v(sample)
wrdata settling.txt track sample top bot0 bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 bot9
.endc
.end
