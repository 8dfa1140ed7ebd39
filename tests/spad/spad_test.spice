* SPAD bench model test

.include ../../benches/spad.spice

* PHOTON AT 1 NS
vph ph 0 pwl(0 0 0.99n 0 1.01n 1 1.11n 1 1.13n 0)

* BELOW THE LATCHING BIAS
vklow klow 0 25.05
xlow klow 0 ph spad

* ABOVE THE LATCHING BIAS
vkhigh khigh 0 25.2
xhigh khigh 0 ph spad

* ANODE HELD BY A RESET
vkheld kheld 0 28.3
xheld kheld aheld ph spad
rheld aheld 0 500

* FLOATING ANODE
vkfloat kfloat 0 28.3
xfloat kfloat afloat ph spad
cfloat afloat 0 40f
rload afloat 0 660k

.control
set num_threads=1
save i(v.xlow.vbranch) i(v.xhigh.vbranch) i(v.xheld.vbranch) i(v.xfloat.vbranch) v(afloat)
tran 1p 4n

let ilow = i(v.xlow.vbranch)
let ihigh = i(v.xhigh.vbranch)
let iheld = i(v.xheld.vbranch)
let ifloat = i(v.xfloat.vbranch)
meas tran ihigh_end find ihigh at=4n
meas tran iheld_end find iheld at=4n
meas tran ifloat_end find ifloat at=4n
meas tran anode_clear find v(afloat) when ifloat=10u fall=1

let low_peak_ua = vecmax(ilow) * 1e6
let high_end_ua = ihigh_end * 1e6
let held_end_ma = iheld_end * 1e3
let float_peak_ma = vecmax(ifloat) * 1e3
let float_anode_v = anode_clear
let float_end_ua = ifloat_end * 1e6
let lowest = vecmin(ilow)
let lowest = min(lowest, vecmin(ihigh))
let lowest = min(lowest, vecmin(iheld))
let lowest = min(lowest, vecmin(ifloat))
let branch_min_ua = lowest * 1e6

echo "low_peak_ua = $&low_peak_ua"
echo "high_end_ua = $&high_end_ua"
echo "held_end_ma = $&held_end_ma"
echo "float_peak_ma = $&float_peak_ma"
echo "float_anode_v = $&float_anode_v"
echo "float_end_ua = $&float_end_ua"
echo "branch_min_ua = $&branch_min_ua"
.endc

.end
