bias unit current of the driver core, started from every node at 0 with the supply up

* A self-biased circuit has a zero-current solution, so the current is taken at the end of a transient
* and never from an operating point. A bench device of the bias unit's size copies the current from
* pbias into 0.6 V.

.include $ROOT/spice/driver_core.spice

vdd vdd 0 {vdd}

* reference through 50 Ohm, column through its 2 kOhm
vr4_source r4_source 0 0.4
rr4 r4_source vr4 50
vcolumn column 0 0.3
rcolumn column col 2k

vgain2 gain2 0 {vdd}
vgain1 gain1 0 0
vgain0 gain0 0 0

xdriver vdd 0 col vr4 out out pbias gain2 gain1 gain0 driver_core
xcopy copy pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=2 m=1
vcopy copy 0 0.6

* one cap_cmim of the DAC's total 2.15 pF
xload out 0 cap_cmim w=37.8e-6 l=37.8e-6 m=1
cwire_out out 0 20f

.control
tran 2n 5u uic
let copy = i(vcopy)
let bias_ua = copy[length(copy) - 1] * 1e6
* typical unit current of the extracted core at tt_1v20_27
let bias_ratio = bias_ua / 10.04
echo "bias_ua = $&bias_ua"
echo "bias_ratio = $&bias_ratio"
.endc
.end
