# Design failures

Each failure met while designing, with its cause and fix. Every figure comes from the schematic. The first seven were seen in block testbenches of the leaf blocks while they were designed, the rest in the project's benches through `signoff sim` or `signoff run`.

## Quench loop started at its metastable point
The first onset figure at typical (0.39 ns) was wrong. The operating point had landed where the quench PMOS and the sense inverter balance each other, with ANODE near 1.29 V and QG near 2.3 V, so the run began halfway through a detection. Every bench of the whole pixel now starts from the idle state with `.ic` on ANODE (0 V) and QG (VEX).

## SPAD model stopped short of VEX
With a 2 ps time constant on the SPAD model's latch state and time steps of up to 20 ps, a latched avalanche on a floating anode cleared just over 0.1 V below VEX, so the model's own test failed. The state's time constant is now 4 ps, and the anode clears 98 mV below VEX. The margin is small by nature, because 100 uA through 1 kOhm is exactly 0.1 V.

## DET crept up while VEX ramped with VDD present
In the sense stage's supply detector, the node that is high while VEX is missing lagged a VDD ramp, because only a weak long PMOS charged it. DET rose for a while during the ramp. A 4 x 4 um MIM capacitor from that node to VDD makes it follow VDD at once.

## Reset gate rose during a VEX ramp with VDD missing
The reset NMOS gate (rg) reached 3.09 V while VEX ramped with VDD at 0 V, before the weak PMOS of the VDD-absent detector had charged its node. A 2 x 2 um MIM capacitor from that node to VEX makes it follow VEX.

## Level-shifter latches kept a random state in a VDD window
Between the VDD-absent detector's release (0.7 to 0.9 V of VDD) and the VDD at which the shifters can flip (about 1.2 V), the shifter latches kept whatever state they powered up in. Two small NMOS driven by NOVDD now preset the RST shifter off and the GOFF shifter on while VDD is missing.

## Hold-off spread too wide to meet both its ends
With a plain inverter detecting the timing ramp, the hold-off at VCON 0.2 V spread 4.1 times from the slow corners to ff_hot, so 4.5 ns at slow and 2.0 ns at ff_hot could not both hold. The ramp detector now has a strong pfet_01v8_lvt pull-up, which puts its trip near VDD less the lvt threshold and cuts the spread to 2.0 times.

## VCON dipped when DET rose
The timing node coupled into VCON through the starving device's gate, and the 10 kOhm source let VCON dip by about 180 mV. A 10 x 10 um MIM capacitor from VCON to VDD inside the hold-off block holds the dip to 30 to 70 mV.

## Pulses after an avalanche during the reset counted as missed
In the first whole run of the burst and lockup benches, both counted 2 at ss_hot. An avalanche that started while the reset held the anode down gave its pulse 3.2 to 3.3 ns after its onset, outside the 3 ns window in which a pulse was matched to its avalanche, so it was counted once as missed and once as extra. The avalanche cannot show until the reset lets go, and at ss_hot the reset gate falls up to 1.24 ns after RST does. The window is now the reset recovery limit plus the onset limit (4.5 ns), still bounded by the next onset, and both benches count 0.

## Photons in the reset after gate-ON counted as false pulses
The gated bench first counted 11 false pulses at typical. A photon 0.5 ns after gate-ON found the anode still high and was classed as forbidden, but the reset that follows gate-ON pulled the anode down under it and it started an avalanche during gate-ON. Its pulse is a true count. The specification forbids pulses only for photons in gate-OFF, so such a photon is now optional when it starts an avalanche, and forbidden when it does not.

## CRST edge at the moment of detection judged as a missed re-arm
The clocked bench withheld its figure at typical because a CRST edge 0.1 ns after DET rose did not end the hold-off. REQ's clear had only just let go, so the edge was lost and the next one ended the hold-off. An edge within 1.5 ns of the onset (the onset limit) now counts as coming before the detection is decided, and is not judged.

## Settling charge at time zero read as leakage
The startup bench withheld its figure because VEX delivered 100 uA for 0.5 ns at time zero (30 fC) in the cases started with VEX present and VDD missing. This is the charge that settles the latches from their start states against the NOVDD presets, not leakage. Leakage is now the mean current over 10 ns windows, which a sustained fight such as a reset NMOS held on would still exceed by far.

## Planted width swap not caught by the onset row
Swapping the widths of the sense stage's VEX inverter (PMOS 1.5 um, NMOS 2 um) moves onset by only 0.03 ns (1.12 ns against 1.09 ns at ss_cold), well inside the 1.5 ns limit. The fault stays planted and is listed as a miss in `signoff/pending`. A slip of L (5 um entered for 0.5 um) in the same NMOS is caught (onset 2.0 ns at ss_cold).
