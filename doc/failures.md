# Design failures

Each failure met while designing, with its cause and fix. Every figure comes from the schematic. The first seven were seen in block testbenches of the leaf blocks while they were designed, the rest in the project's benches through `signoff sim` or `signoff run`.

## Quench loop started at its metastable point
The first onset figure at typical (0.39 ns) was wrong. The operating point had landed where the quench PMOS and the sense inverter balance each other, with ANODE near 1.29 V and QG near 2.3 V, so the run began halfway through a detection. Every bench of the whole pixel now steers its operating point to the idle state, with `.nodeset` on ANODE (0 V) and QG (VEX). It used `.ic` at first (see the first step below).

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
In the first whole run of the burst and lockup benches, both counted 2 at ss_hot. An avalanche that started while the reset held the anode down gave its pulse 3.2 to 3.3 ns after its onset, outside the 3 ns window in which a pulse was matched to its avalanche, so it was counted once as missed and once as extra. The avalanche cannot show until the reset lets go, and at ss_hot the reset gate falls up to 1.24 ns after RST does. The window became the reset recovery limit plus the onset limit (4.5 ns), still bounded by the next onset, and both benches counted 0. Once the release was mended (below), the window came back to the onset limit plus the 0.5 ns release limit (2.0 ns).

## Photons in the reset after gate-ON counted as false pulses
The gated bench first counted 11 false pulses at typical. A photon 0.5 ns after gate-ON found the anode still high and was classed as forbidden, but the reset that follows gate-ON pulled the anode down under it and it started an avalanche during gate-ON. Its pulse is a true count. The specification forbids pulses only for photons in gate-OFF, so such a photon is now optional when it starts an avalanche, and forbidden when it does not.

## CRST edge at the moment of detection judged as a missed re-arm
The clocked bench withheld its figure at typical because a CRST edge 0.1 ns after DET rose did not end the hold-off. REQ's clear had only just let go, so the edge was lost and the next one ended the hold-off. An edge within 1.5 ns of the onset (the onset limit) now counts as coming before the detection is decided, and is not judged.

## Settling charge at time zero read as leakage
The startup bench withheld its figure because VEX delivered 100 uA for 0.5 ns at time zero (30 fC) in the cases started with VEX present and VDD missing. This is the charge that settles the latches from their start states against the NOVDD presets, not leakage. Leakage is now the mean current over 10 ns windows, which a sustained fight such as a reset NMOS held on would still exceed by far.

## Planted width swap not caught by the onset row
Swapping the widths of the sense stage's VEX inverter (PMOS 1.5 um, NMOS 2 um) moves onset by only 0.03 ns (1.12 ns against 1.09 ns at ss_cold), well inside the 1.5 ns limit. The fault stays planted and is listed as a miss in `signoff/pending`. A slip of L (5 um entered for 0.5 um) in the same NMOS is caught (onset 2.0 ns at ss_cold).

## Reset held the armed anode for up to 1.9 ns
With the dead time measured to the later of the anode armed and the reset NMOS gate below 20% of VEX, the gate let go 1.38, 1.45, 1.94 and 1.19 ns after arming at tt, ss_cold, ss_hot and ff_hot. The release ran from DET through the hold-off timer, the RST gate, an inverter, the shifter's weak PMOS (0.33 ns alone at typical), two VEX inverters and the gate buffer. These attempts were measured with the event bench's circuit at all four corners (figures at tt, ss_cold, ss_hot and ff_hot, in ns):

1. DET added to the RST gate, and the gate buffer fed from the shifter node that an NMOS pulls down at the release: 0.70, 0.81, 0.97 and 0.61. The shifter's slow edge moved to the assertion.
2. The shifter's latch node driving the reset NMOS gate directly, with a 6 um pull-down against a 2 um pull-up: 0.54, 0.80, 0.79 and 0.44. The pull-down fought the pull-up until the far side of the latch rose.
3. A NAND of RST and DET in the reset driver driving a 12 um pull-down on the gate, against a VEX inverter: 0.47, 0.66, 0.65 and 0.39. The inverter's PMOS stayed on for 0.8 ns.
4. The shifter's pull-ups put in series with a PMOS gated by the shifter's own input, so that each NMOS fights a starved PMOS: 0.39, 0.49, 0.54 and 0.32. DET and QG, heavily loaded, now took half the time.
5. The REQ latch's inputs taken from a buffered copy of DET, the sense inverter's PMOS widened to 2.5 um, the DET NOR's series PMOS widened to 16 um, and the release NMOS and NAND PMOS sized up: 0.29, 0.40, 0.41 and 0.24 in the project's event bench. Onset also fell, to 1.06 ns at ss_cold.

The release still crosses the VDD logic, because releasing straight from QG would let a photon just after the release find the reset still requested. The lockup bench and a sweep of a photon from 0.4 ns before to 0.5 ns after the release at ss_hot (outside CI) gave one pulse per avalanche.

## First step failed once the reset driver changed
With the shifter driving the reset gate, the event bench stopped at typical with a time step too small at 0.13 ps. `.ic` holds the anode at 0 V while the operating point is found and lets go at time zero, and the jolt defeated the first trapezoidal step. The benches now use `.nodeset`, which steers the operating point to the idle state without forcing it.

## Start-up preset on the reset gate read as leakage
Presetting the RST latch on rstx, which is now the reset NMOS gate, held the reset on in the operating point against the VDD-absent pull-down. The anode then began at 0 V and charged to VEX through the quench PMOS, and VEX averaged 99 uA over the first 10 ns. The latch is now preset on rstxb, so the pull-down acts in the operating point as it does at power-up, and the window stays at leakage.
