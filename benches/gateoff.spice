* Baoqen gateoff: GATE falls on an idle pixel, which the forced quench must detect and park at VEX

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice

* STIMULUS
vvcon vcon_src 0 0.2
vgate gate_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vcrst crst_src 0 0
vph ph 0 0

xpix ph vcon_src gate_src crst_src vdd vex hv vddload pixel

* The loop of the quench PMOS and the sense inverter, with the hold-off and the reset behind
* it, has metastable operating points, so the operating point is steered to the idle state.
.nodeset v(xpix.anode)=0 v(xpix.xdut.qg)={vex} v(xpix.xdut.det)=0 v(xpix.xdut.timer)=0 v(xpix.xdut.rstx)=0 v(xpix.xdut.hold)=0 v(xpix.xdut.rst)=0

.control
set num_threads=1
tran 1p 40n 0 20p

let anode = v(xpix.anode)
let gate = v(xpix.gate)
let det = v(xpix.xdut.det)
set wr_singlescale
set wr_vecnames
wrdata gateoff.dat gate anode det vdd vex
quit
.endc
.end
