* Baoqen mismatch: one photon, free-running, VCON 0.6 V

.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supplies.spice

* STIMULUS
vvcon vcon_src 0 0.6
vgate gate_src 0 {vdd}
vcrst crst_src 0 0
vph ph 0 pulse(0 1 5n 20p 20p 100p 1)

xpix ph vcon_src gate_src crst_src vdd vex hv vddload pixel

* The loop of the quench PMOS and the sense inverter has a metastable operating point, so the
* run starts from the idle state.
.ic v(xpix.anode)=0 v(xpix.xdut.qg)={vex}

.control
set num_threads=1
tran 1p 60n 0 20p

let armed_level = 0.05 * v(vex)[0]
let iav = i(v.xpix.xspad.vbranch)
meas tran t_onset when iav=100u rise=1
meas tran t_armed when v(xpix.anode)=$&armed_level fall=1 td=$&t_onset
let tdead_ns = (t_armed - t_onset) * 1e9
echo "tdead_ns = $&tdead_ns"
quit
.endc
.end
