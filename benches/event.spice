* Baoqen event: one photon, free-running, VCON 0.2 V

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice

* STIMULUS
vvcon vcon_src 0 0.2
vgate gate_src 0 {vdd}
vcrst crst_src 0 0
vph ph 0 pulse(0 1 5n 20p 20p 100p 1)

xpix ph vcon_src gate_src crst_src vdd vex hv vddload pixel

* The loop of the quench PMOS and the sense inverter, with the hold-off and the reset behind
* it, has metastable operating points, so the operating point is steered to the idle state. An .ic would
* force the anode and let go of it at time zero, where the first step can fail.
.nodeset v(xpix.anode)=0 v(xpix.xdut.qg)={vex} v(xpix.xdut.det)=0 v(xpix.xdut.timer)=0 v(xpix.xdut.rstx)=0 v(xpix.xdut.hold)=0 v(xpix.xdut.rst)=0

.control
set num_threads=1
tran 1p 40n 0 20p

let iav = i(v.xpix.xspad.vbranch)
let anode = v(xpix.anode)
let rstx = v(xpix.xdut.rstx)
let out = v(xpix.out)
let rst = v(xpix.xdut.rst)
let qg = v(xpix.xdut.qg)
let det = v(xpix.xdut.det)
let hold = v(xpix.xdut.hold)
set wr_singlescale
set wr_vecnames
wrdata event.dat iav anode rstx out rst qg det hold vdd vex
quit
.endc
.end
