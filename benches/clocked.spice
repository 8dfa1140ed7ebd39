* Baoqen clocked: photons under a bit clock, clock-driven from the sequencer, VCON 1.0 V

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/build/rtl/sequencer.spice
.include $ROOT/tests/cases/clocked.spice

* STIMULUS
* Clock-driven: MODE 1, with WIDTH and PHASE at 0
vvcon vcon_src 0 1.0
vclk clk_src 0 pulse(0 {vdd} {clock_start - 50p} 100p 100p {bit / 2 - 100p} {bit})
erstn rstn_src 0 rstn_unit 0 {vdd}

xpix ph vcon_src clk_src rstn_src 0 vdd 0 0 0 0 vdd vex hv vddload pixel_sequenced

* The loop of the quench PMOS and the sense inverter, with the hold-off and the reset behind
* it, has metastable operating points, so the operating point is steered to the idle state. An .ic would
* force the anode and let go of it at time zero, where the first step can fail.
.nodeset v(xpix.anode)=0 v(xpix.xdut.qg)={vex} v(xpix.xdut.det)=0 v(xpix.xdut.timer)=0 v(xpix.xdut.rstx)=0 v(xpix.xdut.hold)=0 v(xpix.xdut.rst)=0

.csparam tstop_run={tstop}
.control
set num_threads=1
* The routed sequencer's kit cells make every step costly, so the step is capped at 100 ps
* here, not 20 ps. Photon and clock edges are breakpoints of their sources; against a 20 ps
* cap at ss_hot the counts were the same.
tran 1p $&tstop_run 0 100p

let out = v(xpix.out)
let iav = i(v.xpix.xspad.vbranch)
let anode = v(xpix.anode)
let gate = v(xpix.gate)
let crst = v(xpix.crst)
set wr_singlescale
set wr_vecnames
wrdata clocked.dat out iav ph anode gate crst vdd vex
quit
.endc
.end
