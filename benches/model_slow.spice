* Baoqen model, slow fit points: dead time at VCON 0.8 and 1.0 V

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice

* STIMULUS
vgate gate_src 0 {vdd}
vcrst crst_src 0 0
vph ph 0 pulse(0 1 5n 20p 20p 100p 1)
vvcon5 vcon5 0 0.8
vvcon6 vcon6 0 1.0

xpix5 ph vcon5 gate_src crst_src vdd vex hv vddload pixel
xpix6 ph vcon6 gate_src crst_src vdd vex hv vddload pixel

* The loop of the quench PMOS and the sense inverter, with the hold-off and the reset behind
* it, has metastable operating points, so the operating points are steered to the idle state.
.nodeset v(xpix5.anode)=0 v(xpix5.xdut.qg)={vex} v(xpix5.xdut.det)=0 v(xpix5.xdut.timer)=0 v(xpix5.xdut.rstx)=0 v(xpix5.xdut.hold)=0 v(xpix5.xdut.rst)=0
.nodeset v(xpix6.anode)=0 v(xpix6.xdut.qg)={vex} v(xpix6.xdut.det)=0 v(xpix6.xdut.timer)=0 v(xpix6.xdut.rstx)=0 v(xpix6.xdut.hold)=0 v(xpix6.xdut.rst)=0

.control
set num_threads=1

* The record stops at 3 us. A pixel still in hold-off then has no dead time, and the bench fails.
tran 1p 3u 0 1n

let iav5 = i(v.xpix5.xspad.vbranch)
let anode5 = v(xpix5.anode)
let rstx5 = v(xpix5.xdut.rstx)
let iav6 = i(v.xpix6.xspad.vbranch)
let anode6 = v(xpix6.anode)
let rstx6 = v(xpix6.xdut.rstx)
set wr_singlescale
set wr_vecnames
wrdata model_slow.dat vdd vex iav5 anode5 rstx5 iav6 anode6 rstx6
quit
.endc
.end
