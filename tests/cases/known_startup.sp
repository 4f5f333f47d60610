known start-up record for the start-up measurement

* The copied current is 10 uA times v(lag) / 1.2 V, and lag follows the supply through 500 Ohm and
* 1 nF (tau 0.5 us), so every run's ready time is known. With follow=0 lag follows a fixed 1.2 V
* instead. The stub holds a node named as the bias's start-up gate, 1 kOhm under 1 MOhm from the
* supply, so the bench's probe finds it at 1.199 mV.

.param vdd=1.2 follow=1
.param ramp=1u held=1
vdd vdd 0 pwl(0 {vdd * held} {ramp} {vdd})
vfixed fixed 0 1.2
bdrive drive 0 v = {follow} * v(vdd) + (1 - {follow}) * v(fixed)
rlag drive lag 500
clag lag 0 1n
bcopy 0 copy i = 1e-5 * v(lag) / 1.2
vprobe copy 0 0

.subckt stub_bias vdd
rpull vdd start_gate 1meg
rgate start_gate 0 1k
.ends
.subckt stub_core vdd
xbias vdd stub_bias
.ends
xdriver vdd stub_core
