* Baoqen power: a photon every 20 ns, free-running, VCON 0.2 V

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/tests/cases/power.spice

* STIMULUS
vvcon vcon_src 0 0.2
vgate gate_src 0 {vdd}
vcrst crst_src 0 0

xpix ph vcon_src gate_src crst_src vdd vex hv vddload pixel

* The loop of the quench PMOS and the sense inverter, with the hold-off and the reset behind
* it, has metastable operating points, so the operating point is steered to the idle state. An .ic would
* force the anode and let go of it at time zero, where the first step can fail.
.nodeset v(xpix.anode)=0 v(xpix.xdut.qg)={vex} v(xpix.xdut.det)=0 v(xpix.xdut.timer)=0 v(xpix.xdut.rstx)=0 v(xpix.xdut.hold)=0 v(xpix.xdut.rst)=0

.csparam tstop_run={tstop}
.control
set num_threads=1
tran 1p $&tstop_run 0 20p

let out = v(xpix.out)
let iav = i(v.xpix.xspad.vbranch)
let anode = v(xpix.anode)
let gate = v(xpix.gate)
let crst = v(xpix.crst)
let ivdd = -i(vsupply_vdd)
let ivex = -i(vsupply_vex)
set wr_singlescale
set wr_vecnames
wrdata power.dat out iav ph anode gate vdd vex ivdd ivex
quit
.endc
.end
