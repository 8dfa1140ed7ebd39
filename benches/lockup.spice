* Baoqen lockup: a photon while the reset pulls the anode down, above the sense threshold

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice

* STIMULUS
* The first photon is detected and the second lands during its reset. The third, 40 ns on,
* shows that the pixel has armed again.
.param t_second=1u second=0
vvcon vcon_src 0 0.2
vgate gate_src 0 {vdd}
vcrst crst_src 0 0
vph_first ph ph_b pulse(0 1 5n 20p 20p 100p 1)
vph_third ph_b ph_c pulse(0 1 45n 20p 20p 100p 1)
vph_second ph_c 0 pulse(0 {second} {t_second} 20p 20p 100p 1)

xpix ph vcon_src gate_src crst_src vdd vex hv vddload pixel

* The loop of the quench PMOS and the sense inverter, with the hold-off and the reset behind
* it, has metastable operating points, so the operating point is steered to the idle state. An .ic would
* force the anode and let go of it at time zero, where the first step can fail.
.nodeset v(xpix.anode)=0 v(xpix.xdut.qg)={vex} v(xpix.xdut.det)=0 v(xpix.xdut.timer)=0 v(xpix.xdut.rstx)=0 v(xpix.xdut.hold)=0 v(xpix.xdut.rst)=0

.control
set num_threads=1

* FIND THE RESET
tran 1p 40n 0 20p
let half_vdd = v(vdd)[0] / 2
let falling_level = 0.75 * v(vex)[0]
meas tran t_reset when v(xpix.xdut.rst)=$&half_vdd rise=1
meas tran t_falling when v(xpix.anode)=$&falling_level fall=1 td=$&t_reset

* PHOTON AT 75% OF VEX
* The pulse crosses 0.5 V 10 ps after it starts.
let start = t_falling - 10p
alterparam t_second = $&start
alterparam second = 1
reset
tran 1p 90n 0 20p

let out = v(xpix.out)
let iav = i(v.xpix.xspad.vbranch)
let anode = v(xpix.anode)
let gate = v(xpix.gate)
set wr_singlescale
set wr_vecnames
wrdata lockup.dat out iav ph anode gate vdd vex
quit
.endc
.end
