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

* The same pixel with GATE and CRST from the routed sequencer (build/rtl/sequencer.spice,
* which the bench includes). The sequencer's kit cells share the pixel's VDD and so count in its
* supply current. The bit clock and rst_n come from 500 Ohm drivers, and the bench ties MODE,
* WIDTH and PHASE to the rails.

.subckt pixel_sequenced PH VCONSRC CLKSRC RSTNSRC MODE1 MODE0 WIDTH1 WIDTH0 PHASE1 PHASE0
+ VDD VEX HV VDDLOAD
xdut anode out vcon gate crst VDD VEX 0 frontend
xspad HV anode PH spad
xsequencer clk rst_n MODE1 MODE0 WIDTH1 WIDTH0 PHASE1 PHASE0 gate crst VDD 0 sequencer
rvcon VCONSRC vcon 10k
rclk CLKSRC clk 500
rrstn RSTNSRC rst_n 500
cout out 0 10f
xload out 0 0 VDDLOAD VDDLOAD outb sky130_fd_sc_hd__inv_1
.ends pixel_sequenced
