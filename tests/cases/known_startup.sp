known start-up record for the start-up measurement

* The copied current is 10 uA times v(lag) / 1.2 V, and lag follows the supply through 500 Ohm and
* 1 nF (tau 0.5 us), so every run's ready time is known. With follow=0 lag follows a fixed 1.2 V
* instead. The stub holds a device named as the bias's start-up device, so the bench's probe finds it.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2 follow=1
.param ramp=1u held=1
vdd vdd 0 pwl(0 {vdd * held} {ramp} {vdd})
vfixed fixed 0 1.2
bdrive drive 0 v = {follow} * v(vdd) + (1 - {follow}) * v(fixed)
rlag drive lag 500
clag lag 0 1n
bcopy 0 copy i = 1e-5 * v(lag) / 1.2
vprobe copy 0 0

.subckt stub d
xm7 d d 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
xbias vdd stub
