current through the MSB track switch in hold with 0.6 V across it

* The driver side and the bottom plate take the two ends of the span both ways round, as when the
* column moves during a conversion. Junction current would pull the bottom plate through its
* reference switch, so the figure is the larger of the two currents.

vdd vdd 0 {vdd}
von on 0 0

* driver side low, bottom plate on vrefp
vdriver_low driver_low 0 0.3
vplate_high plate_high 0 0.9
xlow vdd 0 driver_low plate_high on tgate wn=64u wp=128u l_n=0.3u l_p=0.13u ngn=16 ngp=32 wd=4u

* driver side high, bottom plate on vrefn
vdriver_high driver_high 0 0.9
vplate_low plate_low 0 0.3
xhigh vdd 0 driver_high plate_low on tgate wn=64u wp=128u l_n=0.3u l_p=0.13u ngn=16 ngp=32 wd=4u

.control
op
let into_high = abs(i(vplate_high))
let into_low = abs(i(vplate_low))
let track_na = 1e9 * into_high
if into_low gt into_high
  let track_na = 1e9 * into_low
end
echo "track_na = $&track_na"
.endc
.end
