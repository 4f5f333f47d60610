DAC capacitance from the bottom plates to the top plate, in track

.include $ROOT/spice/cdac.spice

vdd vdd 0 {vdd}

vout out 0 dc 0.6 ac 1
vtop top 0 dc 0.6
vcm vcm 0 0.6
vrefp vrefp 0 0.9
vrefn vrefn 0 0.3
vtrack track 0 {vdd}
vsample sample 0 0

xdac vdd 0 out vrefp vrefn vcm top track sample 0 0 0 0 0 0 0 0 0 0 cdac

.control
ac lin 1 1meg 1meg
let dac_pf = abs(imag(i(vtop))) / (2 * pi * 1e6) * 1e12
echo "dac_pf = $&dac_pf"
.endc
.end
