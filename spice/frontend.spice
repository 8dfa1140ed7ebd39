* Baoqen front end

* The latch nodes that the start-up bench presets (armed, req, primed, rstxb, goffx), the reset
* NMOS gate (rstx) and the timing node (timer), which the benches steer to their idle state,
* are brought to this level, so that they keep their names in the flat extracted netlist.
.subckt frontend ANODE OUT VCON GATE CRST VDD VEX VSS

* ANODE SIDE
xpquench ANODE VDD VSS pquench
xaquench ANODE QG VEX aquench
xsense ANODE QG DET DETR NOVDD VEX VDD VSS sense
xresetdrv RST DETR GOFF ANODE QG NOVDD VDD VEX VSS rstx goffx rstxb resetdrv

* TIMING AND LOGIC
xholdoff DET VCON HOLD VDD VSS timer holdoff
xpixlogic DET HOLD CRST GATE RST GOFF OUT VDD VSS armed req primed pixlogic

.ends frontend
