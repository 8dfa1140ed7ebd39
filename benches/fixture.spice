* Baoqen testbench fixture

.include $ROOT/benches/spad.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* One pixel as the chip uses it, with the SPAD on its anode, VCON from a 10 kOhm source, GATE and
* CRST from 500 Ohm drivers, and OUT into 10 fF of wiring and a kit inverter on its own supply.
.subckt pixel PH VCONSRC GATESRC CRSTSRC VDD VEX HV VDDLOAD
xdut anode out vcon gate crst VDD VEX 0 frontend
xspad HV anode PH spad
rvcon VCONSRC vcon 10k
rgate GATESRC gate 500
rcrst CRSTSRC crst 500
cout out 0 10f
xload out 0 0 VDDLOAD VDDLOAD outb sky130_fd_sc_hd__inv_1
.ends pixel
