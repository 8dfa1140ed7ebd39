* Baoqen gateshort: one-bit gate-OFF windows at 4 and 5 ns bits, time-gated from the sequencer, VCON 0.2 V

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/build/rtl/sequencer.spice
.include $ROOT/tests/cases/gateshort.spice

* STIMULUS
* Time-gated: MODE 2, WIDTH 2 and PHASE 0, so each four-bit frame ends in one bit of gate-OFF.
* The first two runs have no light. The third takes the listed photons, moved by the measured
* clock-to-GATE delay so that each keeps its place against the GATE rise.
.param light=0 case_delay=0
vvcon vcon_src 0 0.2
vclk clk_src 0 pulse(0 {vdd} {clock_start - 50p} 100p 100p {bit / 2 - 100p} {bit})
erstn rstn_src 0 rstn_unit 0 {vdd}
eph ph 0 ph_cases 0 {light}

xpix ph vcon_src clk_src rstn_src vdd 0 vdd 0 0 0 vdd vex hv vddload pixel_sequenced

* The loop of the quench PMOS and the sense inverter, with the hold-off and the reset behind
* it, has metastable operating points, so the operating point is steered to the idle state. An .ic would
* force the anode and let go of it at time zero, where the first step can fail.
.nodeset v(xpix.anode)=0 v(xpix.xdut.qg)={vex} v(xpix.xdut.det)=0 v(xpix.xdut.timer)=0 v(xpix.xdut.rstx)=0 v(xpix.xdut.hold)=0 v(xpix.xdut.rst)=0

.csparam tstop_sweep={tstop}
.csparam rise_due={first_short_rise}
.csparam rise_late={first_short_rise + 3n}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NO LIGHT, 4 NS BITS
* The routed sequencer's kit cells make every step costly, so the step is capped at 100 ps, as in
* the gated bench. GATE must rise within 3 ns of its clock edge after the first gate-OFF bit, or
* the measure fails and voids the run.
tran 1p 85n 0 100p
let half_vdd = 0.5 * v(vdd)[0]
meas tran t_rise when v(xpix.gate)=$&half_vdd rise=1 from=$&rise_due to=$&rise_late
set rise_seen = $&t_rise
let out = v(xpix.out)
let iav = i(v.xpix.xspad.vbranch)
let anode = v(xpix.anode)
let rstx = v(xpix.xdut.rstx)
let gate = v(xpix.gate)
wrdata gateshort_dark_4ns.dat out iav ph anode rstx gate vdd vex

* NO LIGHT, 5 NS BITS
alterparam bit = 5e-9
reset
tran 1p 104n 0 100p
let out = v(xpix.out)
let iav = i(v.xpix.xspad.vbranch)
let anode = v(xpix.anode)
let rstx = v(xpix.xdut.rstx)
let gate = v(xpix.gate)
wrdata gateshort_dark_5ns.dat out iav ph anode rstx gate vdd vex

* PHOTONS ACROSS THE GATE RISE, 4 NS BITS
* The delay is rounded down to 10 ps, so that float error never moves a case across its edge.
let delay = floor(($rise_seen - rise_due) / 10p) * 10p
alterparam bit = 4e-9
alterparam light = 1
alterparam case_delay = $&delay
reset
tran 1p $&tstop_sweep 0 100p
let out = v(xpix.out)
let iav = i(v.xpix.xspad.vbranch)
let anode = v(xpix.anode)
let rstx = v(xpix.xdut.rstx)
let gate = v(xpix.gate)
wrdata gateshort_sweep_4ns.dat out iav ph anode rstx gate vdd vex
quit
.endc
.end
