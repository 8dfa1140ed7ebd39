* Baoqen model: dead time against VCON for the fit, the held-out point and the fixed phases

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice

* STIMULUS
* Pixels 1 to 4 are the fit points up to 0.7 V and pixel 7 the held-out point at 0.6 V. The fit
* points at 0.8 and 1.0 V (pixels 5 and 6) run to 3 us in benches/model_slow.spice beside this
* deck. Pixel 8, at 1.0 V, gets a CRST edge 1.3 ns after its photon, once DET is high at every
* corner, early enough in its hold-off that the edge still ends a hold-off whose starving gate
* no longer follows VCON. Pixel 9 has GATE low from 5 to 30 ns, long past its
* hold-off, with no photon.
vgate gate_src 0 {vdd}
vcrst crst_src 0 0
vph ph 0 pulse(0 1 5n 20p 20p 100p 1)
vph9 ph9 0 0
vvcon1 vcon1 0 0.2
vvcon2 vcon2 0 0.4
vvcon3 vcon3 0 0.5
vvcon4 vcon4 0 0.7
vvcon6 vcon6 0 1.0
vvcon7 vcon7 0 0.6
vcrst8 crst8_src 0 pulse(0 {vdd} 6.3n 100p 100p 4n 1)
vgate9 gate9_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 30n 0 30.1n {vdd})

xpix1 ph vcon1 gate_src crst_src vdd vex hv vddload pixel
xpix2 ph vcon2 gate_src crst_src vdd vex hv vddload pixel
xpix3 ph vcon3 gate_src crst_src vdd vex hv vddload pixel
xpix4 ph vcon4 gate_src crst_src vdd vex hv vddload pixel
xpix7 ph vcon7 gate_src crst_src vdd vex hv vddload pixel
xpix8 ph vcon6 gate_src crst8_src vdd vex hv vddload pixel
xpix9 ph9 vcon1 gate9_src crst_src vdd vex hv vddload pixel

* The loop of the quench PMOS and the sense inverter, with the hold-off and the reset behind
* it, has metastable operating points, so the operating points are steered to the idle state.
.nodeset v(xpix1.anode)=0 v(xpix1.xdut.qg)={vex} v(xpix1.xdut.det)=0 v(xpix1.xdut.timer)=0 v(xpix1.xdut.rstx)=0 v(xpix1.xdut.hold)=0 v(xpix1.xdut.rst)=0
.nodeset v(xpix2.anode)=0 v(xpix2.xdut.qg)={vex} v(xpix2.xdut.det)=0 v(xpix2.xdut.timer)=0 v(xpix2.xdut.rstx)=0 v(xpix2.xdut.hold)=0 v(xpix2.xdut.rst)=0
.nodeset v(xpix3.anode)=0 v(xpix3.xdut.qg)={vex} v(xpix3.xdut.det)=0 v(xpix3.xdut.timer)=0 v(xpix3.xdut.rstx)=0 v(xpix3.xdut.hold)=0 v(xpix3.xdut.rst)=0
.nodeset v(xpix4.anode)=0 v(xpix4.xdut.qg)={vex} v(xpix4.xdut.det)=0 v(xpix4.xdut.timer)=0 v(xpix4.xdut.rstx)=0 v(xpix4.xdut.hold)=0 v(xpix4.xdut.rst)=0
.nodeset v(xpix7.anode)=0 v(xpix7.xdut.qg)={vex} v(xpix7.xdut.det)=0 v(xpix7.xdut.timer)=0 v(xpix7.xdut.rstx)=0 v(xpix7.xdut.hold)=0 v(xpix7.xdut.rst)=0
.nodeset v(xpix8.anode)=0 v(xpix8.xdut.qg)={vex} v(xpix8.xdut.det)=0 v(xpix8.xdut.timer)=0 v(xpix8.xdut.rstx)=0 v(xpix8.xdut.hold)=0 v(xpix8.xdut.rst)=0
.nodeset v(xpix9.anode)=0 v(xpix9.xdut.qg)={vex} v(xpix9.xdut.det)=0 v(xpix9.xdut.timer)=0 v(xpix9.xdut.rstx)=0 v(xpix9.xdut.hold)=0 v(xpix9.xdut.rst)=0

.control
set num_threads=1

* The record stops at 500 ns, ten times the slowest dead time here. A pixel still in hold-off
* then has no dead time, and the bench fails.
tran 1p 500n 0 1n

let iav1 = i(v.xpix1.xspad.vbranch)
let anode1 = v(xpix1.anode)
let rstx1 = v(xpix1.xdut.rstx)
let det1 = v(xpix1.xdut.det)
let out1 = v(xpix1.out)
let iav2 = i(v.xpix2.xspad.vbranch)
let anode2 = v(xpix2.anode)
let rstx2 = v(xpix2.xdut.rstx)
let iav3 = i(v.xpix3.xspad.vbranch)
let anode3 = v(xpix3.anode)
let rstx3 = v(xpix3.xdut.rstx)
let iav4 = i(v.xpix4.xspad.vbranch)
let anode4 = v(xpix4.anode)
let rstx4 = v(xpix4.xdut.rstx)
let iav7 = i(v.xpix7.xspad.vbranch)
let anode7 = v(xpix7.anode)
let rstx7 = v(xpix7.xdut.rstx)
let iav8 = i(v.xpix8.xspad.vbranch)
let anode8 = v(xpix8.anode)
let rstx8 = v(xpix8.xdut.rstx)
let crst8 = v(xpix8.crst)
let anode9 = v(xpix9.anode)
let rstx9 = v(xpix9.xdut.rstx)
let gate9 = v(xpix9.gate)
set wr_singlescale
set wr_vecnames
wrdata model.dat vdd vex iav1 anode1 rstx1 det1 out1 iav2 anode2 rstx2 iav3 anode3 rstx3 iav4 anode4 rstx4 iav7 anode7 rstx7 iav8 anode8 rstx8 crst8 anode9 rstx9 gate9
quit
.endc
.end
