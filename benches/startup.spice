* Baoqen startup: both ramp orders, each early latch started in both states

.include $ROOT/benches/fixture.spice

* STIMULUS
* The rail that comes first is up at time zero, the other ramps from 100 ns to 1.1 us, and GATE
* is held low until 1.3 us. The cathode follows VEX 25 V higher, because VEX sets the excess bias.
* Photons at 30 and 60 ns find a rail missing, the one at 1.2 us finds the pixel in gate-OFF,
* and those from 1.35 us on must each give a pulse.
vvcon vcon_src 0 0.2
vcrst crst_src 0 0
vsupply_load vddload 0 {vdd}
vgate gate_src 0 pwl(0 0 1.3u 0 1.3001u {vdd})
vph ph 0 pwl(0 0 30n 0 30.02n 1 30.12n 1 30.14n 0 60n 0 60.02n 1 60.12n 1 60.14n 0
+ 1.2u 0 1.20002u 1 1.20012u 1 1.20014u 0 1.35u 0 1.35002u 1 1.35012u 1 1.35014u 0
+ 1.4u 0 1.40002u 1 1.40012u 1 1.40014u 0 1.45u 0 1.45002u 1 1.45012u 1 1.45014u 0)

* Each latch is preset by one node, which the front end brings to its top level so that the
* name holds in the flat extracted netlist. The record carries each preset beside its target.
* The RST latch is preset on rstxb, so that the VDD-absent pull-down on rstx, the reset NMOS
* gate, acts in the operating point as it does at power-up.

* VDD FIRST, LATCHES SET
vsupply_vdd_1 vdd_1 0 {vdd}
vsupply_vex_1 vex_1 0 pwl(0 0 100n 0 1.1u {vex})
vsupply_hv_1 hv_1 0 pwl(0 25 100n 25 1.1u {25 + vex})
xpix_1 ph vcon_src gate_src crst_src vdd_1 vex_1 hv_1 vddload pixel
.ic v(xpix_1.xdut.armed)={vdd} v(xpix_1.xdut.req)={vdd} v(xpix_1.xdut.primed)={vdd}

* VDD FIRST, LATCHES CLEAR
vsupply_vdd_2 vdd_2 0 {vdd}
vsupply_vex_2 vex_2 0 pwl(0 0 100n 0 1.1u {vex})
vsupply_hv_2 hv_2 0 pwl(0 25 100n 25 1.1u {25 + vex})
xpix_2 ph vcon_src gate_src crst_src vdd_2 vex_2 hv_2 vddload pixel
.ic v(xpix_2.xdut.armed)=0 v(xpix_2.xdut.req)=0 v(xpix_2.xdut.primed)=0

* VEX FIRST, LATCHES SET
vsupply_vdd_3 vdd_3 0 pwl(0 0 100n 0 1.1u {vdd})
vsupply_vex_3 vex_3 0 {vex}
vsupply_hv_3 hv_3 0 {25 + vex}
xpix_3 ph vcon_src gate_src crst_src vdd_3 vex_3 hv_3 vddload pixel
.ic v(xpix_3.xdut.rstxb)=0 v(xpix_3.xdut.goffx)={vex}

* VEX FIRST, LATCHES CLEAR
vsupply_vdd_4 vdd_4 0 pwl(0 0 100n 0 1.1u {vdd})
vsupply_vex_4 vex_4 0 {vex}
vsupply_hv_4 hv_4 0 {25 + vex}
xpix_4 ph vcon_src gate_src crst_src vdd_4 vex_4 hv_4 vddload pixel
.ic v(xpix_4.xdut.rstxb)={vex} v(xpix_4.xdut.goffx)=0

.control
set num_threads=1
tran 1p 1.5u 0 200p
set wr_singlescale
set wr_vecnames

let out = v(xpix_1.out)
let iav = i(v.xpix_1.xspad.vbranch)
let anode = v(xpix_1.anode)
let gate = v(xpix_1.gate)
let vdd = v(vdd_1)
let vex = v(vex_1)
let ivex = -i(vsupply_vex_1)
let ihv = -i(vsupply_hv_1)
let armed = v(xpix_1.xdut.armed)
let want_armed = 0 * time + v(vdd_1)[0]
let req = v(xpix_1.xdut.req)
let want_req = 0 * time + v(vdd_1)[0]
let primed = v(xpix_1.xdut.primed)
let want_primed = 0 * time + v(vdd_1)[0]
wrdata startup_1.dat out iav ph anode gate vdd vex ivex ihv armed req primed want_armed want_req want_primed

let out = v(xpix_2.out)
let iav = i(v.xpix_2.xspad.vbranch)
let anode = v(xpix_2.anode)
let gate = v(xpix_2.gate)
let vdd = v(vdd_2)
let vex = v(vex_2)
let ivex = -i(vsupply_vex_2)
let ihv = -i(vsupply_hv_2)
let armed = v(xpix_2.xdut.armed)
let want_armed = 0 * time + 0
let req = v(xpix_2.xdut.req)
let want_req = 0 * time + 0
let primed = v(xpix_2.xdut.primed)
let want_primed = 0 * time + 0
wrdata startup_2.dat out iav ph anode gate vdd vex ivex ihv armed req primed want_armed want_req want_primed

let out = v(xpix_3.out)
let iav = i(v.xpix_3.xspad.vbranch)
let anode = v(xpix_3.anode)
let gate = v(xpix_3.gate)
let vdd = v(vdd_3)
let vex = v(vex_3)
let ivex = -i(vsupply_vex_3)
let ihv = -i(vsupply_hv_3)
let rstxb = v(xpix_3.xdut.rstxb)
let want_rstxb = 0 * time + 0
let goffx = v(xpix_3.xdut.goffx)
let want_goffx = 0 * time + v(vex_3)[0]
wrdata startup_3.dat out iav ph anode gate vdd vex ivex ihv rstxb goffx want_rstxb want_goffx

let out = v(xpix_4.out)
let iav = i(v.xpix_4.xspad.vbranch)
let anode = v(xpix_4.anode)
let gate = v(xpix_4.gate)
let vdd = v(vdd_4)
let vex = v(vex_4)
let ivex = -i(vsupply_vex_4)
let ihv = -i(vsupply_hv_4)
let rstxb = v(xpix_4.xdut.rstxb)
let want_rstxb = 0 * time + v(vex_4)[0]
let goffx = v(xpix_4.xdut.goffx)
let want_goffx = 0 * time + 0
wrdata startup_4.dat out iav ph anode gate vdd vex ivex ihv rstxb goffx want_rstxb want_goffx
quit
.endc
.end
