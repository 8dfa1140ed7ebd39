* Baoqen counting: a seeded Poisson photon train, free-running, VCON 0.2 V

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice
.include train.spice

* STIMULUS
* train.spice, written by benches/counting.py beside this deck, holds the photon source vph on
* node ph and the stop time tstop.
vvcon vcon_src 0 0.2
vgate gate_src 0 {vdd}
vcrst crst_src 0 0

xpix ph vcon_src gate_src crst_src vdd vex hv vddload pixel

* The loop of the quench PMOS and the sense inverter, with the hold-off and the reset behind
* it, has metastable operating points, so the operating point is steered to the idle state.
.nodeset v(xpix.anode)=0 v(xpix.xdut.qg)={vex} v(xpix.xdut.det)=0 v(xpix.xdut.timer)=0 v(xpix.xdut.rstx)=0 v(xpix.xdut.hold)=0 v(xpix.xdut.rst)=0

.csparam tstop_run={tstop}
.control
set num_threads=1

* The photon edges set most time points. Against a 20 ps ceiling, 100 ns of a 4 photons/ns
* train at tt gave the same pulses, with OUT edges within 20 ps.
tran 1p $&tstop_run 0 50p

let out = v(xpix.out)
let iav = i(v.xpix.xspad.vbranch)
let anode = v(xpix.anode)
let rstx = v(xpix.xdut.rstx)
set wr_singlescale
set wr_vecnames
wrdata counting.dat out iav ph anode rstx vdd vex
quit
.endc
.end
