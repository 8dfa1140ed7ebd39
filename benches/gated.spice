* Baoqen gated: photons around gate-OFF windows, time-gated, VCON 0.2 V

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice
.include $ROOT/tests/cases/gated.spice

* STIMULUS
* The boundary photon and the first GATE fall are placed once the first release is known.
.param t_boundary=1u boundary=0 t_cut=1u
vvcon vcon_src 0 0.2
egate gate_src 0 gate_unit gate_cut {vdd}
vcut gate_cut 0 pulse(0 1 {t_cut} 100p 100p 40n 1)
vcrst crst_src 0 0
vph_boundary ph ph_cases pulse(0 {boundary} {t_boundary} 20p 20p 100p 1)

xpix ph vcon_src gate_src crst_src vdd vex hv vddload pixel

* The loop of the quench PMOS and the sense inverter, with the hold-off behind it, has a
* metastable operating point, so the operating point is steered to the idle state. An .ic would
* force the anode and let go of it at time zero, where the first step can fail.
.nodeset v(xpix.anode)=0 v(xpix.xdut.qg)={vex} v(xpix.xdut.det)=0 v(xpix.xdut.timer)=0

.csparam tstop_run={tstop}
.control
set num_threads=1

* FIND THE FIRST RELEASE
tran 1p 25n 0 20p
let released_level = 0.2 * v(vex)[0]
let iav = i(v.xpix.xspad.vbranch)
meas tran t_onset when iav=100u rise=1
meas tran t_released when v(xpix.xdut.rstx)=$&released_level fall=1 td=$&t_onset

* BOUNDARY PHOTON
* A photon 0.1 ns after the release is due, and GATE falls 1.5 ns after it. The photon pulse
* crosses 0.5 V 10 ps after it starts, and GATE half-way 50 ps after the cut starts, which keeps
* the photon 50 ps inside the margin.
let photon = t_released + 100p
let start = photon - 10p
let cut = photon + 1.5n
alterparam t_boundary = $&start
alterparam t_cut = $&cut
alterparam boundary = 1
reset
tran 1p $&tstop_run 0 20p

let out = v(xpix.out)
let iav = i(v.xpix.xspad.vbranch)
let anode = v(xpix.anode)
let rstx = v(xpix.xdut.rstx)
let gate = v(xpix.gate)
set wr_singlescale
set wr_vecnames
wrdata gated.dat out iav ph anode rstx gate vdd vex
quit
.endc
.end
