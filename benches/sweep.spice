* Baoqen sweep: dead time against VCON, one photon at each of five settings

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice

* STIMULUS
vgate gate_src 0 {vdd}
vcrst crst_src 0 0
vph ph 0 pulse(0 1 5n 20p 20p 100p 1)
vvcon1 vcon1 0 0.2
vvcon2 vcon2 0 0.4
vvcon3 vcon3 0 0.6
vvcon4 vcon4 0 0.8
vvcon5 vcon5 0 1.0

xpix1 ph vcon1 gate_src crst_src vdd vex hv vddload pixel
xpix2 ph vcon2 gate_src crst_src vdd vex hv vddload pixel
xpix3 ph vcon3 gate_src crst_src vdd vex hv vddload pixel
xpix4 ph vcon4 gate_src crst_src vdd vex hv vddload pixel
xpix5 ph vcon5 gate_src crst_src vdd vex hv vddload pixel

* The loop of the quench PMOS and the sense inverter has a metastable operating point, so the
* runs start from the idle state.
.ic v(xpix1.anode)=0 v(xpix1.xdut.qg)={vex}
.ic v(xpix2.anode)=0 v(xpix2.xdut.qg)={vex}
.ic v(xpix3.anode)=0 v(xpix3.xdut.qg)={vex}
.ic v(xpix4.anode)=0 v(xpix4.xdut.qg)={vex}
.ic v(xpix5.anode)=0 v(xpix5.xdut.qg)={vex}

.control
set num_threads=1

* The record stops at 3 us. A pixel still in hold-off then has no dead time, and the sweep fails.
tran 1p 3u 0 1n

let armed_level = 0.05 * v(vex)[0]
let iav1 = i(v.xpix1.xspad.vbranch)
let iav2 = i(v.xpix2.xspad.vbranch)
let iav3 = i(v.xpix3.xspad.vbranch)
let iav4 = i(v.xpix4.xspad.vbranch)
let iav5 = i(v.xpix5.xspad.vbranch)

meas tran t_onset1 when iav1=100u rise=1
meas tran t_onset2 when iav2=100u rise=1
meas tran t_onset3 when iav3=100u rise=1
meas tran t_onset4 when iav4=100u rise=1
meas tran t_onset5 when iav5=100u rise=1
meas tran t_armed1 when v(xpix1.anode)=$&armed_level fall=1 td=$&t_onset1
meas tran t_armed2 when v(xpix2.anode)=$&armed_level fall=1 td=$&t_onset2
meas tran t_armed3 when v(xpix3.anode)=$&armed_level fall=1 td=$&t_onset3
meas tran t_armed4 when v(xpix4.anode)=$&armed_level fall=1 td=$&t_onset4
meas tran t_armed5 when v(xpix5.anode)=$&armed_level fall=1 td=$&t_onset5

let tdead_0v2_ns = (t_armed1 - t_onset1) * 1e9
let tdead_0v4_ns = (t_armed2 - t_onset2) * 1e9
let tdead_0v6_ns = (t_armed3 - t_onset3) * 1e9
let tdead_0v8_ns = (t_armed4 - t_onset4) * 1e9
let tdead_1v0_ns = (t_armed5 - t_onset5) * 1e9
let ratio = tdead_1v0_ns / tdead_0v2_ns
let steps = vector(4)
let steps[0] = tdead_0v4_ns - tdead_0v2_ns
let steps[1] = tdead_0v6_ns - tdead_0v4_ns
let steps[2] = tdead_0v8_ns - tdead_0v6_ns
let steps[3] = tdead_1v0_ns - tdead_0v8_ns
let min_step_ns = vecmin(steps)

echo "tdead_0v2_ns = $&tdead_0v2_ns"
echo "tdead_0v4_ns = $&tdead_0v4_ns"
echo "tdead_0v6_ns = $&tdead_0v6_ns"
echo "tdead_0v8_ns = $&tdead_0v8_ns"
echo "tdead_1v0_ns = $&tdead_1v0_ns"
echo "ratio = $&ratio"
echo "min_step_ns = $&min_step_ns"
quit
.endc
.end
