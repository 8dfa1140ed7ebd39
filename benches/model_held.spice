* Baoqen model, held and early cycles: a second photon in the reset or just after ready, VCON 0.2 V

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice

* STIMULUS
* The first photon is detected. The first run finds the moment when its reset pulls the anode
* 0.105 V below VEX, where the SPAD can latch again, and the moment when the pixel is ready. The
* next runs place a second photon just after the first moment, then 0.1 ns and 2 ns after the
* second.
.param t_second=1u second=0
vvcon vcon_src 0 0.2
vgate gate_src 0 {vdd}
vcrst crst_src 0 0
vph_first ph ph_b pulse(0 1 5n 20p 20p 100p 1)
vph_second ph_b 0 pulse(0 {second} {t_second} 10p 10p 10p 1)

xpix ph vcon_src gate_src crst_src vdd vex hv vddload pixel

* The loop of the quench PMOS and the sense inverter, with the hold-off and the reset behind
* it, has metastable operating points, so the operating point is steered to the idle state.
.nodeset v(xpix.anode)=0 v(xpix.xdut.qg)={vex} v(xpix.xdut.det)=0 v(xpix.xdut.timer)=0 v(xpix.xdut.rstx)=0 v(xpix.xdut.hold)=0 v(xpix.xdut.rst)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FIND THE RE-ARMED AND READY MOMENTS
* The record runs to 25 ns, past the slowest ready at VCON 0.2 V (about 13 ns).
tran 1p 25n 0 20p
let half_vdd = v(vdd)[0] / 2
let rearmed_level = v(vex)[0] - 0.105
let armed_level = 0.05 * v(vex)[0]
let released_level = 0.2 * v(vex)[0]
meas tran t_reset when v(xpix.xdut.rst)=$&half_vdd rise=1
meas tran t_rearmed when v(xpix.anode)=$&rearmed_level fall=1 td=$&t_reset
meas tran t_armed when v(xpix.anode)=$&armed_level fall=1 td=$&t_reset
meas tran t_released when v(xpix.xdut.rstx)=$&released_level fall=1 td=$&t_reset
let t_ready = t_released
if t_armed > t_released
  let t_ready = t_armed
end

* Each second photon crosses 0.5 V 5 ps after its pulse starts. The times are kept as variables,
* since the vectors stay behind in this run's plot.
let start = t_rearmed + 15p
set start_held = $&start
let start = t_ready + 95p
set start_near = $&start
let start = t_ready + 1995p
set start_far = $&start
let iav = i(v.xpix.xspad.vbranch)
let anode = v(xpix.anode)
let rstx = v(xpix.xdut.rstx)
let out = v(xpix.out)
wrdata model_held_first.dat vdd vex iav anode rstx out ph

* PHOTON JUST AFTER RE-ARMED
alterparam t_second = $start_held
alterparam second = 1
reset
tran 1p 40n 0 20p
let iav = i(v.xpix.xspad.vbranch)
let anode = v(xpix.anode)
let rstx = v(xpix.xdut.rstx)
let out = v(xpix.out)
wrdata model_held.dat vdd vex iav anode rstx out ph

* PHOTONS AFTER READY
alterparam t_second = $start_near
reset
tran 1p 30n 0 20p
let iav = i(v.xpix.xspad.vbranch)
let anode = v(xpix.anode)
let rstx = v(xpix.xdut.rstx)
let out = v(xpix.out)
wrdata model_gap_near.dat vdd vex iav anode rstx out ph

alterparam t_second = $start_far
reset
tran 1p 30n 0 20p
let iav = i(v.xpix.xspad.vbranch)
let anode = v(xpix.anode)
let rstx = v(xpix.xdut.rstx)
let out = v(xpix.out)
wrdata model_gap_far.dat vdd vex iav anode rstx out ph
quit
.endc
.end
