* Baoqen gatefall: GATE falling across the reset that follows a detection

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice

* STIMULUS
* One photon at 5 ns. GATE falls at t_fall and comes back 20 ns later.
.param t_fall=1
vvcon vcon_src 0 0.2
vgate gate_src 0 pwl(0 {vdd} {t_fall} {vdd} {t_fall + 0.1n} 0 {t_fall + 20n} 0 {t_fall + 20.1n} {vdd})
vcrst crst_src 0 0
vph ph 0 pulse(0 1 5n 20p 20p 100p 1)

xpix ph vcon_src gate_src crst_src vdd vex hv vddload pixel

* The loop of the quench PMOS and the sense inverter, with the hold-off and the reset behind
* it, has metastable operating points, so the operating point is steered to the idle state. An .ic would
* force the anode and let go of it at time zero, where the first step can fail.
.nodeset v(xpix.anode)=0 v(xpix.xdut.qg)={vex} v(xpix.xdut.det)=0 v(xpix.xdut.timer)=0 v(xpix.xdut.rstx)=0 v(xpix.xdut.hold)=0 v(xpix.xdut.rst)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* FIND THE RESET
tran 1p 30n 0 20p
let half_vdd = v(vdd)[0] / 2
meas tran t_det when v(xpix.xdut.det)=$&half_vdd fall=1

* Each run makes a new plot, so the time is kept as a variable.
set det_falls = $&t_det

* GATE FALLS 0 TO 800 PS BEFORE DET WOULD FALL
* GOFF reaches QG some 0.3 ns after GATE falls, so these runs cut the reset before, while and
* after the anode crosses the sense threshold, and some leave DET a low pulse of a few tens of ps.
* The GATE edge is centred 50 ps after t_fall.
foreach lead 0 50 100 150 200 250 300 350 400 450 500 550 600 650 700 750 800
  let start = $det_falls - $lead * 1e-12 - 50e-12
  alterparam t_fall = $&start
  reset
  tran 1p 60n 0 20p
  let out = v(xpix.out)
  let iav = i(v.xpix.xspad.vbranch)
  let anode = v(xpix.anode)
  wrdata gatefall_$lead out iav ph anode vdd vex
end
quit
.endc
.end
