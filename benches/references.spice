* references, each through 50 Ohm
* vrefp 0.9 V and vrefn 0.3 V span the DAC, vcm 0.6 V holds the top plate, vr4 0.4 V is the driver's
* reference.
vrefp_source refp_source 0 0.9
rrefp refp_source vrefp 50
vrefn_source refn_source 0 0.3
rrefn refn_source vrefn 50
vcm_source cm_source 0 0.6
rcm cm_source vcm 50
vr4_source r4_source 0 0.4
rr4 r4_source vr4 50
