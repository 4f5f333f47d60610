sar_logic through d_cosim, comp low for two conversions, then a comparator at code 665

.param vdd = 1.2
.include $ROOT/spice/sar_logic.spice

vsupply vdd 0 {vdd}

* rising edges at every multiple of 12.5 ns, reset released at 20 ns, so
* conversion j starts at 25 + 200 j ns. Reset is asserted by a falling edge,
* because Verilator applies an asynchronous reset only on an edge
vclk clk 0 pulse(0 {vdd} 12.45n 100p 100p 6.15n 12.5n)
vreset rst_n 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 20n 0 20.1n {vdd})

* ideal DAC and comparator, held low until conversion 2 starts
bdac dac 0 v = (v(b9)*512 + v(b8)*256 + v(b7)*128 + v(b6)*64 + v(b5)*32
+ + v(b4)*16 + v(b3)*8 + v(b2)*4 + v(b1)*2 + v(b0)) / {vdd}
bcomp comp 0 v = {vdd} * u(time - 425n) * u(v(dac) - 665.5)

xlogic vdd 0 clk rst_n comp track sample clkc b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid sar_logic

.control
set num_threads=1
tran 20p 630n

* points in the middle of a half cycle: in reset, cycle 0, cycle 4 high and
* low, cycle 5 low, cycle 15 of conversion 1, then cycle 0, cycle 7 low and
* cycle 15 of conversion 2
set names = ( reset track sampled held strobe ones next trial code665 )
compose times values 10n 28n 78n 84.25n 97n 416n 428n 522n 616n
let half = 0.5 * v(vdd)[0]

* control holds track, sample, clkc and valid as decimal digits
let index = 0
repeat 9
  let at = times[index]
  let control = 0
  foreach signal track sample clkc valid
    meas tran level find v($signal) at=$&at
    let control = 10 * control + (level gt half)
  end
  let bits = 0
  foreach signal b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
    meas tran level find v($signal) at=$&at
    let bits = 2 * bits + (level gt half)
  end
  let word = 0
  foreach signal code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
    meas tran level find v($signal) at=$&at
    let word = 2 * word + (level gt half)
  end
  let index = index + 1
  echo "control_$names[$&index] = $&control"
  echo "b_$names[$&index] = $&bits"
  echo "code_$names[$&index] = $&word"
end
.endc

.end
