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

* The loop of the quench PMOS and the sense inverter, with the hold-off and the reset behind
* it, has metastable operating points, so the operating points are steered to the idle state.
.nodeset v(xpix1.anode)=0 v(xpix1.xdut.qg)={vex} v(xpix1.xdut.det)=0 v(xpix1.xdut.timer)=0 v(xpix1.xdut.rstx)=0 v(xpix1.xdut.hold)=0 v(xpix1.xdut.rst)=0
.nodeset v(xpix2.anode)=0 v(xpix2.xdut.qg)={vex} v(xpix2.xdut.det)=0 v(xpix2.xdut.timer)=0 v(xpix2.xdut.rstx)=0 v(xpix2.xdut.hold)=0 v(xpix2.xdut.rst)=0
.nodeset v(xpix3.anode)=0 v(xpix3.xdut.qg)={vex} v(xpix3.xdut.det)=0 v(xpix3.xdut.timer)=0 v(xpix3.xdut.rstx)=0 v(xpix3.xdut.hold)=0 v(xpix3.xdut.rst)=0
.nodeset v(xpix4.anode)=0 v(xpix4.xdut.qg)={vex} v(xpix4.xdut.det)=0 v(xpix4.xdut.timer)=0 v(xpix4.xdut.rstx)=0 v(xpix4.xdut.hold)=0 v(xpix4.xdut.rst)=0
.nodeset v(xpix5.anode)=0 v(xpix5.xdut.qg)={vex} v(xpix5.xdut.det)=0 v(xpix5.xdut.timer)=0 v(xpix5.xdut.rstx)=0 v(xpix5.xdut.hold)=0 v(xpix5.xdut.rst)=0

.control
set num_threads=1

* The record stops at 3 us. A pixel still in hold-off then has no dead time, and the sweep fails.
tran 1p 3u 0 1n

let iav1 = i(v.xpix1.xspad.vbranch)
let anode1 = v(xpix1.anode)
let rstx1 = v(xpix1.xdut.rstx)
let iav2 = i(v.xpix2.xspad.vbranch)
let anode2 = v(xpix2.anode)
let rstx2 = v(xpix2.xdut.rstx)
let iav3 = i(v.xpix3.xspad.vbranch)
let anode3 = v(xpix3.anode)
let rstx3 = v(xpix3.xdut.rstx)
let iav4 = i(v.xpix4.xspad.vbranch)
let anode4 = v(xpix4.anode)
let rstx4 = v(xpix4.xdut.rstx)
let iav5 = i(v.xpix5.xspad.vbranch)
let anode5 = v(xpix5.anode)
let rstx5 = v(xpix5.xdut.rstx)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat vex iav1 anode1 rstx1 iav2 anode2 rstx2 iav3 anode3 rstx3 iav4 anode4 rstx4 iav5 anode5 rstx5
quit
.endc
.end
