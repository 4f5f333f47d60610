on-resistance, capacitance and break-before-make of the DAC switches

* track switches of all ten bits in parallel, as the driver sees them (sizes as in spice/cdac.tcl)
.subckt track_bank vdd vss out bottom on
xtrack9 vdd vss out bottom on tgate wn=64u wp=128u l_n=0.3u l_p=0.13u ngn=16 ngp=32 wd=4u
xtrack8 vdd vss out bottom on tgate wn=32u wp=64u l_n=0.3u l_p=0.13u ngn=8 ngp=16 wd=2u
xtrack7 vdd vss out bottom on tgate wn=16u wp=32u l_n=0.3u l_p=0.13u ngn=4 ngp=8 wd=1u
xtrack6 vdd vss out bottom on tgate wn=8u wp=16u l_n=0.3u l_p=0.13u ngn=2 ngp=4 wd=0.5u
xtrack5 vdd vss out bottom on tgate wn=4u wp=8u l_n=0.3u l_p=0.13u ngn=1 ngp=2 wd=0.3u
xtrack4 vdd vss out bottom on tgate wn=2u wp=4u l_n=0.3u l_p=0.13u ngn=1 ngp=1 wd=0.3u
xtrack3 vdd vss out bottom on tgate wn=1u wp=2u l_n=0.3u l_p=0.13u ngn=1 ngp=1 wd=0.3u
xtrack2 vdd vss out bottom on tgate wn=0.5u wp=1u l_n=0.3u l_p=0.13u ngn=1 ngp=1 wd=0.3u
xtrack1 vdd vss out bottom on tgate wn=0.25u wp=0.5u l_n=0.3u l_p=0.13u ngn=1 ngp=1 wd=0.3u
xtrack0 vdd vss out bottom on tgate wn=0.15u wp=0.3u l_n=0.3u l_p=0.13u ngn=1 ngp=1 wd=0.3u
.ends

.subckt top_switch vdd vss top vcm on
xsample vdd vss top vcm on tgate wn=16u wp=32u l_n=0.3u l_p=0.13u ngn=4 ngp=8 wd=1u
.ends

vdd vdd 0 {vdd}

* logic levels through the output resistance of a standard cell
von on_source 0 {vdd}
ron on_source on 100
voff off_source 0 0
roff off_source off 100

* on-resistance, 1 mV across each switch
vsignal signal 0 0.6
vtrackdrop signal track_bottom 1m
xtrack vdd 0 signal track_bottom on track_bank
vtopdrop signal top 1m
xtop vdd 0 top signal on top_switch

* single devices 10 um wide for the choice of length, on and 1 mV across
vndrop0 signal nlength0 1m
xnlength0 nlength0 vdd signal 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
vpdrop0 signal plength0 1m
xplength0 plength0 0 signal vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
vndrop1 signal nlength1 1m
xnlength1 nlength1 vdd signal 0 sg13_lv_nmos w=10u l=0.2u ng=2 m=1
vpdrop1 signal plength1 1m
xplength1 plength1 0 signal vdd sg13_lv_pmos w=10u l=0.2u ng=2 m=1
vndrop2 signal nlength2 1m
xnlength2 nlength2 vdd signal 0 sg13_lv_nmos w=10u l=0.3u ng=2 m=1
vpdrop2 signal plength2 1m
xplength2 plength2 0 signal vdd sg13_lv_pmos w=10u l=0.3u ng=2 m=1
vndrop3 signal nlength3 1m
xnlength3 nlength3 vdd signal 0 sg13_lv_nmos w=10u l=0.5u ng=2 m=1
vpdrop3 signal plength3 1m
xplength3 plength3 0 signal vdd sg13_lv_pmos w=10u l=0.5u ng=2 m=1
vndrop4 signal nlength4 1m
xnlength4 nlength4 vdd signal 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
vpdrop4 signal plength4 1m
xplength4 plength4 0 signal vdd sg13_lv_pmos w=10u l=1u ng=2 m=1

* capacitance at 0.6 V, one side driven and the other held
vout_on out_on 0 dc 0.6 ac 1
vbot_on bot_on 0 dc 0.6
xcap1 vdd 0 out_on bot_on on track_bank
vout_on2 out_on2 0 dc 0.6
vbot_on2 bot_on2 0 dc 0.6 ac 1
xcap2 vdd 0 out_on2 bot_on2 on track_bank
vout_off out_off 0 dc 0.6 ac 1
vbot_off bot_off 0 dc 0.6
xcap3 vdd 0 out_off bot_off off track_bank
vout_off2 out_off2 0 dc 0.6
vbot_off2 bot_off2 0 dc 0.6 ac 1
xcap4 vdd 0 out_off2 bot_off2 off track_bank
vtop_off top_off 0 dc 0.6 ac 1
vcm_off cm_off 0 dc 0.6
xcap5 vdd 0 top_off cm_off off top_switch

* top-plate leakage in hold, top plate 0.1 V from vcm
vtop_leak top_leak 0 0.7
vcm_leak cm_leak 0 0.6
xleak vdd 0 top_leak cm_leak off top_switch

* break-before-make of bits 9 and 0, each with its plates, track and bit from standard cells
vtrack_source track_source 0 pulse(0 {vdd} 1n 100p 100p 10n 20n)
rtrack track_source track 100
vhigh_source high_source 0 {vdd}
rhigh high_source bit_high 100
vlow_source low_source 0 0
rlow low_source bit_low 100
vrefp_source refp_source 0 0.9
rrefp refp_source vrefp 50
vrefn_source refn_source 0 0.3
rrefn refn_source vrefn 50
vdriver driver_source 0 0.6
rdriver driver_source driver 100
xtiming9p vdd 0 driver bottom9p track tgate wn=64u wp=128u l_n=0.3u l_p=0.13u ngn=16 ngp=32 wd=4u
xref9p vdd 0 bottom9p vrefp vrefn track bit_high dac_switch wp=24u wn=10u ngp=6 ngn=3 wd=1u
xcap9p bottom9p 0 cap_cmim w=26u l=26u m=1
xtiming9n vdd 0 driver bottom9n track tgate wn=64u wp=128u l_n=0.3u l_p=0.13u ngn=16 ngp=32 wd=4u
xref9n vdd 0 bottom9n vrefp vrefn track bit_low dac_switch wp=24u wn=10u ngp=6 ngn=3 wd=1u
xcap9n bottom9n 0 cap_cmim w=26u l=26u m=1
xtiming0p vdd 0 driver bottom0p track tgate wn=0.15u wp=0.3u l_n=0.3u l_p=0.13u ngn=1 ngp=1 wd=0.3u
xref0p vdd 0 bottom0p vrefp vrefn track bit_high dac_switch wp=0.15u wn=0.15u ngp=1 ngn=1 wd=0.3u
xcap0p bottom0p 0 cap_cmim w=1.14u l=1.14u m=1
xtiming0n vdd 0 driver bottom0n track tgate wn=0.15u wp=0.3u l_n=0.3u l_p=0.13u ngn=1 ngp=1 wd=0.3u
xref0n vdd 0 bottom0n vrefp vrefn track bit_low dac_switch wp=0.15u wn=0.15u ngp=1 ngn=1 wd=0.3u
xcap0n bottom0n 0 cap_cmim w=1.14u l=1.14u m=1

.control
dc vsignal 0.3 0.9 0.01
let rtrack = 1m / (-i(vtrackdrop))
let rtop = 1m / (-i(vtopdrop))
let r03 = rtrack[0]
let r06 = rtrack[30]
let r09 = rtrack[60]
let rmax = vecmax(rtrack)
let rtop06 = rtop[30]
let rpath = r06 + rtop06
let leak = abs(i(vtop_leak)[30]) * 1e9
echo "tgate_0v3_ohm = $&r03"
echo "tgate_0v6_ohm = $&r06"
echo "tgate_0v9_ohm = $&r09"
echo "tgate_max_ohm = $&rmax"
echo "top_0v6_ohm = $&rtop06"
echo "path_0v6_ohm = $&rpath"
echo "top_leak_na = $&leak"

* sweep table for the record, every 50 mV
let index = 0
while index < 61
  let volts = 0.3 + 0.01 * index
  let ohms = rtrack[index]
  let topohms = rtop[index]
  echo "sweep $&volts $&ohms $&topohms"
  let index = index + 5
end

* on-resistance times width for each length: nmos at 0.3 and 0.6 V, pmos at 0.6 and 0.9 V
let nwidth = 10m / (-i(vndrop0))
let pwidth = 10m / (-i(vpdrop0))
let n03 = nwidth[0]
let n06 = nwidth[30]
let p06 = pwidth[30]
let p09 = pwidth[60]
echo "length 0.13 $&n03 $&n06 $&p06 $&p09"
let nwidth = 10m / (-i(vndrop1))
let pwidth = 10m / (-i(vpdrop1))
let n03 = nwidth[0]
let n06 = nwidth[30]
let p06 = pwidth[30]
let p09 = pwidth[60]
echo "length 0.2 $&n03 $&n06 $&p06 $&p09"
let nwidth = 10m / (-i(vndrop2))
let pwidth = 10m / (-i(vpdrop2))
let n03 = nwidth[0]
let n06 = nwidth[30]
let p06 = pwidth[30]
let p09 = pwidth[60]
echo "length 0.3 $&n03 $&n06 $&p06 $&p09"
let nwidth = 10m / (-i(vndrop3))
let pwidth = 10m / (-i(vpdrop3))
let n03 = nwidth[0]
let n06 = nwidth[30]
let p06 = pwidth[30]
let p09 = pwidth[60]
echo "length 0.5 $&n03 $&n06 $&p06 $&p09"
let nwidth = 10m / (-i(vndrop4))
let pwidth = 10m / (-i(vpdrop4))
let n03 = nwidth[0]
let n06 = nwidth[30]
let p06 = pwidth[30]
let p09 = pwidth[60]
echo "length 1 $&n03 $&n06 $&p06 $&p09"

* break-before-make: gate crossings at vdd/2, track switch against the reference switch of its bit
tran 10p 22n
let half = v(vdd)[0] / 2
meas tran close9p when v(xtiming9p.pgate)=$&half fall=1
meas tran open9p when v(xtiming9p.ngate)=$&half fall=1
meas tran refoff9p when v(xref9p.pgate)=$&half rise=1
meas tran refon9p when v(xref9p.pgate)=$&half fall=1
meas tran close9n when v(xtiming9n.pgate)=$&half fall=1
meas tran open9n when v(xtiming9n.ngate)=$&half fall=1
meas tran refoff9n when v(xref9n.ngate)=$&half fall=1
meas tran refon9n when v(xref9n.ngate)=$&half rise=1
meas tran close0p when v(xtiming0p.pgate)=$&half fall=1
meas tran open0p when v(xtiming0p.ngate)=$&half fall=1
meas tran refoff0p when v(xref0p.pgate)=$&half rise=1
meas tran refon0p when v(xref0p.pgate)=$&half fall=1
meas tran close0n when v(xtiming0n.pgate)=$&half fall=1
meas tran open0n when v(xtiming0n.ngate)=$&half fall=1
meas tran refoff0n when v(xref0n.ngate)=$&half fall=1
meas tran refon0n when v(xref0n.ngate)=$&half rise=1
let rise9 = min(close9p - refoff9p, close9n - refoff9n)
let rise0 = min(close0p - refoff0p, close0n - refoff0n)
let fall9 = min(refon9p - open9p, refon9n - open9n)
let fall0 = min(refon0p - open0p, refon0n - open0n)
let break_rise_ps = min(rise9, rise0) * 1e12
let break_fall_ps = min(fall9, fall0) * 1e12
echo "break_rise_ps = $&break_rise_ps"
echo "break_fall_ps = $&break_fall_ps"

ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cout_on = -imag(i(vout_on)) / omega * 1e15
let cbot_on = -imag(i(vbot_on2)) / omega * 1e15
let cout_off = -imag(i(vout_off)) / omega * 1e15
let cbot_off = -imag(i(vbot_off2)) / omega * 1e15
let ctop_off = -imag(i(vtop_off)) / omega * 1e15
echo "tgate_cout_on_ff = $&cout_on"
echo "tgate_cbottom_on_ff = $&cbot_on"
echo "tgate_cout_off_ff = $&cout_off"
echo "tgate_cbottom_off_ff = $&cbot_off"
echo "top_ctop_off_ff = $&ctop_off"
.endc
.end
