track path's series resistance and the DAC's capacitance, in track, over the output span

* The out port is driven at 20 MHz through the track switches, the DAC and the top-plate switch to
* vcm. The path's time constant is far below a period there, so Re(1/Y) is the resistance that the
* charge of the whole DAC sees, weighted by each bit's capacitance, and Im(Y)/w is the capacitance.
* At 1 MHz the reference switches' leakage at ff_1v26_85 read as up to 450 Ohm more, because its
* conductance over (wC)^2 enters Re(1/Y).

.include $ROOT/spice/cdac.spice

vdd vdd 0 {vdd}

vout out 0 dc 0.6 ac 1
vcm vcm 0 0.6
vrefp vrefp 0 0.9
vrefn vrefn 0 0.3
vtrack track 0 {vdd}
vsample sample 0 {vdd}

xdac vdd 0 out vrefp vrefn vcm top track sample 0 0 0 0 0 0 0 0 0 0 cdac

.control
let omega = 2 * pi * 20e6
let index = 0
while index < 13
  let volts = 0.3 + 0.05 * index
  alter vout dc = volts
  ac lin 1 20meg 20meg
  let admittance = -i(vout)
  let ohms = real(1 / admittance)
  let farads = imag(admittance) / omega
  echo "path $&volts $&ohms $&farads"
  let index = index + 1
end
.endc
.end
