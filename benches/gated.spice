* Baoqen gated: photons around gate-OFF windows, time-gated from the sequencer, VCON 0.2 V

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/build/rtl/sequencer.spice
.include $ROOT/tests/cases/gated.spice

* STIMULUS
* Time-gated: MODE 2, WIDTH 1 and PHASE 1, as the photon list assumes. The detection photon,
* the boundary photon and the delay of the listed photons are placed once the first release and
* the first GATE fall are known.
.param t_detect={first_rise + 20n} t_boundary=0 boundary=0 case_delay=0
vvcon vcon_src 0 0.2
vclk clk_src 0 pulse(0 {vdd} {clock_start - 50p} 100p 100p {bit / 2 - 100p} {bit})
erstn rstn_src 0 rstn_unit 0 {vdd}
vph_detect ph_listed ph_cases pulse(0 1 {t_detect} 20p 20p 100p 1)
vph_boundary ph ph_listed pulse(0 {boundary} {t_boundary} 20p 20p 100p 1)

xpix ph vcon_src clk_src rstn_src vdd 0 0 vdd 0 vdd vdd vex hv vddload pixel_sequenced

* The loop of the quench PMOS and the sense inverter, with the hold-off and the reset behind
* it, has metastable operating points, so the operating point is steered to the idle state. An .ic would
* force the anode and let go of it at time zero, where the first step can fail.
.nodeset v(xpix.anode)=0 v(xpix.xdut.qg)={vex} v(xpix.xdut.det)=0 v(xpix.xdut.timer)=0 v(xpix.xdut.rstx)=0 v(xpix.xdut.hold)=0 v(xpix.xdut.rst)=0

* Trapezoidal integration stops with "timestep too small" at ss_hot as the last gate-OFF photon
* arrives, on an anode parked at VEX whose pulse waits for gate-ON, so this deck integrates with
* Gear.
.option method=gear

.csparam tstop_run={tstop}
.csparam first_fall_due={first_fall}
.csparam first_fall_late={first_fall + 2n}
.csparam detect_start={t_detect}
.control
set num_threads=1

* FIND THE FIRST RELEASE AND THE FIRST GATE FALL
* GATE must fall within 2 ns of its clock edge, or the measure fails and voids the run.
tran 1p $&first_fall_late 0 20p
let released_level = 0.2 * v(vex)[0]
let half_vdd = 0.5 * v(vdd)[0]
let iav = i(v.xpix.xspad.vbranch)
meas tran t_onset when iav=100u rise=1
meas tran t_released when v(xpix.xdut.rstx)=$&released_level fall=1 td=$&t_onset
meas tran t_fall when v(xpix.gate)=$&half_vdd fall=1 from=$&first_fall_due to=$&first_fall_late

* BOUNDARY PHOTON
* A photon 0.1 ns after the release is due, and GATE falls 1.5 ns after it. The detection photon
* moves so that its release lands there, and the listed photons move with the GATE edges. A
* photon pulse crosses 0.5 V 10 ps after it starts, and GATE falls 1.55 ns after the boundary
* photon, which keeps it 50 ps inside the margin.
* The delay is rounded down to 10 ps, so that float error never moves a case across its edge.
let photon = t_fall - 1.55n
let detect = detect_start + photon - 100p - t_released
let start = photon - 10p
let delay = floor((t_fall - first_fall_due) / 10p) * 10p
set photon_time = $&photon
alterparam t_detect = $&detect
alterparam t_boundary = $&start
alterparam boundary = 1
alterparam case_delay = $&delay
reset
* The routed sequencer's kit cells make every step costly, so the step is capped at 100 ps
* here, not 20 ps. Photon and clock edges are breakpoints of their sources; against a 20 ps
* cap at ss_hot the counts were the same and the printed times moved by 3 ps at most.
tran 1p $&tstop_run 0 100p

* The vectors of the first run stay in its own plot.
let released_level = 0.2 * v(vex)[0]
let half_vdd = 0.5 * v(vdd)[0]
let iav = i(v.xpix.xspad.vbranch)
meas tran t_onset_placed when iav=100u rise=1
meas tran t_released_placed when v(xpix.xdut.rstx)=$&released_level fall=1 td=$&t_onset_placed
meas tran t_fall_placed when v(xpix.gate)=$&half_vdd fall=1 from=$&first_fall_due to=$&first_fall_late
let boundary_after_release_ns = ($photon_time - t_released_placed) / 1n
let boundary_before_fall_ns = (t_fall_placed - $photon_time) / 1n
print boundary_after_release_ns boundary_before_fall_ns

let out = v(xpix.out)
let anode = v(xpix.anode)
let rstx = v(xpix.xdut.rstx)
let gate = v(xpix.gate)
set wr_singlescale
set wr_vecnames
wrdata gated.dat out iav ph anode rstx gate vdd vex
quit
.endc
.end
