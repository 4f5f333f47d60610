quantities of the compensation rule at one corner, schematic only

* gm1 and gm6 come from the operating point with the output at 0.6 V in track. C_E sums the device
* capacitances on out1, and C_L is the admittance of a copy of the load (string, Cf, tracking DAC and
* wiring) at 1 MHz, with the string's inverting end held at vr4 as the loop holds it. Cc is a lone
* cap_cmim of the drawn size, so it follows the cap corner.

.include $ROOT/spice/driver_core.spice
.include $ROOT/spice/cdac.spice

vdd vdd 0 {vdd}

.include $ROOT/benches/references.spice
.include $ROOT/benches/conversion_levels.spice

vcolumn column 0 0.3
rcolumn column col 2k

* gain code, set by the search
vgain2 gain2 0 {vdd}
vgain1 gain1 0 0
vgain0 gain0 0 0

vtrack track 0 {vdd}
vsample sample 0 {vdd}
vmsb msb 0 {vdd}

* driver in its loop
xdriver vdd 0 col vr4 out out pbias gain2 gain1 gain0 driver_core
xdac vdd 0 out vrefp vrefn vcm top track sample msb 0 0 0 0 0 0 0 0 0 cdac
cwire_out out 0 20f

* copy of the load alone
vload load 0 dc 0.6 ac 1
vcolumn_copy column_copy 0 0.3
rcolumn_copy column_copy col_copy 2k
vinn_copy inn_copy 0 0.4
xnetwork_copy vdd 0 col_copy load inn_copy gain2 gain1 gain0 driver_network
xdac_copy vdd 0 load vrefp vrefn vcm top_copy track sample msb 0 0 0 0 0 0 0 0 0 cdac
cwire_copy load 0 20f

* Cc alone
vcc cc_top 0 dc 0 ac 1
xcc cc_top 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

.nodeset v(pbias)=0.69 v(xdriver.xbias.nbias)=0.37

.control
* gain search
set gain_probe = out
.include $ROOT/benches/gain_search.spice
alter vcolumn dc = 0.3

* vectors made before the first analysis live in the constants plot and outlive both analyses
let gm1_ms = 0
let gm6_ms = 0
let ce_pf = 0
op
let gm1_ms = @n.xdriver.xota.xm1.nsg13_lv_pmos[gm] * 1e3
let gm6_ms = @n.xdriver.xota.xm6.nsg13_lv_nmos[gm] * 1e3
let ce = @n.xdriver.xota.xm6.nsg13_lv_nmos[cgg]
let ce = ce + @n.xdriver.xota.xm9.nsg13_lv_pmos[cdd] + @n.xdriver.xota.xm9.nsg13_lv_pmos[cjd]
let ce = ce + @n.xdriver.xota.xm11.nsg13_lv_nmos[cdd] + @n.xdriver.xota.xm11.nsg13_lv_nmos[cjd]
let ce_pf = ce * 1e12
ac lin 1 1meg 1meg
let cl_pf = -imag(i(vload)) / (2 * pi * 1e6) * 1e12
let cc_pf = -imag(i(vcc)) / (2 * pi * 1e6) * 1e12
let omega2 = gm6_ms * 1e-3 / ((ce_pf + cl_pf) * 1e-12)
let rule_cc_pf = 1.73 * gm1_ms * 1e-3 / (3 * omega2) * 1e12
let omega2_mrad = omega2 / 1e6
echo "gm1_ms = $&gm1_ms"
echo "gm6_ms = $&gm6_ms"
echo "ce_pf = $&ce_pf"
echo "cl_pf = $&cl_pf"
echo "omega2_mrad = $&omega2_mrad"
echo "rule_cc_pf = $&rule_cc_pf"
echo "cc_pf = $&cc_pf"
.endc
.end
