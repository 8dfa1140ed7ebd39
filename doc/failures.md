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

## Operating point fell back onto the balance point at ff and -20 C
In the first crossing run, at ff with VDD 1.98 V, VEX 3.6 V and -20 C, ngspice's first solve failed and its fallback landed on the pixel's balance point (ANODE 1.53 V, QG 0.88 V, DET 0.95 V), with OUT high at time zero. The burst and gated benches counted the false start, and the sweep's pixel at VCON 1.0 V began with its timer near the trip, which gave a dead-time ratio of 1.08. Steering ANODE and QG was not enough. The benches now also steer DET and the timing node to 0 V, and the timing node is a net of the top level, so that the `.nodeset` still finds it in the flat extracted netlist. The timing measure also refuses a run that does not start idle.

## Reset released before RST had cleared
On the first extracted layout, RST fell 0.55 ns after DET at ss_hot, because HOLD cleared only once the timing capacitor had discharged, while the reset let go 0.29 ns after DET. A photon just after the release raises DET again about 0.3 ns later, and with RST still high the reset would take hold once more. HOLD is now a NOR of the ramp detector and the hold-off's own DET inverter, so it clears two stages after DET falls, well before DET can rise again.

## Release and onset slowed by the drawn wiring
The first extracted front end released the reset 0.51 ns after arming at ss_hot (limit 0.5 ns) and gave an onset of 1.39 ns at ss_cold (limit 1.5 ns). Magic found 6 to 15 fF of wiring on QG, DET, rstx and the NAND output, against the 2 to 3 fF estimated. Resizing on the extracted netlist brought the release to 0.40 ns and the onset to 1.20 ns: the sense inverter's PMOS from 2.5 to 3.5 um, the DET inverter's NMOS from 3 to 5 um and its PMOS pair from 5 and 16 um to 8 and 24 um, the release NMOS from 10 to 12 um and the NAND's PMOS from 6 to 8 um, with the reset NMOS first cut to 10 um and the VDD-absent preset to 2 um.

## Avalanche held by the reset gave its pulse too late
With the layout, the lockup bench at ss_hot counted 2: an avalanche that starts while the reset pulls the anode down is held until the anode is below the sense trip and the reset has let go, and its pulse came 2.18 ns after its onset, outside the 2.0 ns window. The thick DET inverter on 1.62 V took 0.8 ns to raise DET through about 40 fF of wiring and logic, and the 10 um reset NMOS held the anode only 0.37 V below the trip against the avalanche. A photon at 95% of VEX, just as the reset begins, is the slowest case. These attempts were measured on the extracted netlist with the lockup bench's photon moved to 95% of VEX (figures at ss_hot):

1. A thin two-inverter buffer after the thick inverter, driving DET, with the release NAND on the buffer's input, the reset NMOS back to 12 um, the sense PMOS at 5 um and the DET inverter's PMOS pair at 12 and 48 um: 2.03 ns, drawn. The release NAND's 8 um PMOS and the wiring still loaded the thick inverter.
2. The thick inverter split in two: a small one (1 um PMOS, 4 um NMOS) drives only the release NAND (DETR), and the NOR with the supply detectors (12 and 48 um PMOS, 1.5 um NMOS) drives only the buffer. The sense PMOS went to 7 um, which puts the trip near half of VEX. Drawn: 1.87 ns (1.88 ns with the photon at 97% of VEX), with the release at 0.31 ns and onset at 1.06 ns at ss_hot.

## CRST edge judged while a photon held the reset
The clocked bench at ss_hot withheld its figure: a photon landed 1.2 ns after a CRST edge, while the reset it started was pulling the anode down, and the held avalanche kept the anode from arming within 3 ns. The edge had done its work. The check now also accepts an edge when an avalanche starts within 3 ns of it with the anode already below 95% of VEX, and that avalanche is matched to its own pulse.

## Start-up latch fight over the leakage mean at ff_hot
With VEX first and the RST latch preset on, VEX averaged 10.17 uA over the first 10 ns at ff_hot on the extracted layout, against 10 uA. The VDD-absent pull-down on rstx flips the latch at once, but the latch's far side rose through 1 um PMOS for 0.5 ns, while the reset gate's pull-up fought the pull-down. Those two PMOS are now 2 um wide.

## Planted sense slips no longer reach the simulation
Once every bench simulates the extracted layout, a slip planted in the schematic alone changes no figure, so sense_long_nmos, which spec:onset caught on the schematic, is no longer caught. Planted into the layout script's size table as well, an L of 5 um or the swapped widths break the script's wiring (ANODE shorts to VSS with the swap, and ANODE, VDD and VSS gain devices that are not theirs with the long gate), so the slip cannot be drawn. Both stay planted and are listed as misses.

## Gate-OFF pull-down lost its fight with the sense PMOS
While the model bench was built, an idle pixel on the extracted layout at tt did not park at VEX when GATE fell. QG stopped near 2.4 V, the quench PMOS barely conducted, and the anode took 36 ns to come within 0.1 V of VEX at tt and never did at ss_cold, so a photon during gate-OFF still started an avalanche (it gave no pulse, since ARMED was clear). The 2 um gate-OFF NMOS had been sized against the first sense PMOS and was never resized when that PMOS grew to 7 um. It is now 3 um, which fits the height of its row, and the new gateoff bench holds the time from GATE falling to the anode within 0.1 V of VEX at every corner.

## Gated bench stopped by the integrator at ss_hot
With GATE and CRST from the synthesised sequencer, ngspice stopped the gated bench at ss_hot with "timestep too small" at 1009.66 ns, as the last gate-OFF photon arrived on an anode parked at VEX, with DET and OUT held high from a detection just before GATE fell. No avalanche was due there. Raising the iteration limit per time point (itl4 = 100) stopped at the same point. The deck now integrates with Gear, which ran through and gave the same counts as the other corners.

## Hold-off fault stopped the model bench instead of failing its row
With the starving gate on VSS, the model bench at every corner exited on its own premise check: its CRST pixel took the edge at 12 ns, after the flattened hold-off (about 4.4 ns at tt) had already ended, so no fixed time could be measured and no ratio was printed. A crash is no catch, so the CRST edge now comes 1.5 ns after the photon, when DET is high at every corner and inside any hold-off, and the fault then runs through to a model ratio of 1.

## Model bench too slow for CI
The first model bench ran nine pixels for 3 us in one deck, about 6 minutes a corner, and the hold-off fault reruns it at every corner in turn. The 0.8 V and 1.0 V pixels now run for 3 us in a deck of their own, beside the other seven, whose deck stops at 500 ns, which brought the bench to about 2 minutes a corner.

## Resized shifter broke the anode side's risers
A layout trial with the RST shifter's pull-ups at 8 um in four fingers and its NMOS at 18 um in six (drawn in a scratch copy, with its schematic to match) grew the shifter PMOS 1.58 um more than the NMOS below them. Risers placed for the old rows then missed their lines or crossed others: LVS found QG open and RST joined to ANODE, and DRC found the quench PMOS riser closer to the novex riser than the 0.14 um metal2 spacing. The NMOS and PMOS rows are now placed in columns, each PMOS group at a set offset from its NMOS group (the inverter PMOS drain over its NMOS drain, the sense PMOS's QG drain over the gate-OFF NMOS drain), and the row that has grown less takes a gap.

## Detector PMOS ring within 0.76 um of the release NMOS tap
In the same trial the detector PMOS at 18 um (3 um fingers) hung 0.73 um above the release NMOS's guard ring tap, short of the 0.76 um that diff/tap.20 asks between a thick-oxide diffusion in a well and a p-tap. The sense PMOS row now rises until every ring over the release NMOS is 1.1 um above that NMOS's ring.

## RST joined to DETR over the release NMOS
With the shifter inverter's PMOS at 4 um in two fingers, the RST riser moved onto the release NMOS's DETR riser and LVS joined the two nets. The DETR riser now leaves from the release NMOS drain furthest from the RST riser. The same trial put the novex riser's via 0.07 um from the rstxb riser, and a trial with the shifter PMOS 1.6 um longer put the detq riser's via 0.13 um from a detector PMOS drain via, so both now step aside on metal3 where they would come that close.

## Contact cuts too close on the shared VSS rail
When the NMOS row moved against the long NMOS below it, the contact strips of the two rows' rings on their shared VSS rail came within 0.2 um of each other, and Magic's cuts in them broke mcon.2. Strips that overlap or nearly meet are now merged before they are drawn.

## VDD shorted to VSS in the old channel
With the NMOS row 3.1 um longer, the anode side's VSS exit, which followed the gate-OFF NMOS, moved over the logic side's VDD riser in the channel and LVS found VDD shorted to VSS. VSS now crosses from the buffer NMOS rail at the left edge straight into the logic side's lower VSS rail, and the logic side's VDD riser is drawn under the anode side's VDD exit.

## Model overcounted cycles that start soon after ready
Once the model held photons in the re-armed window, the counting bench at ss_cold gave 113 model pulses against 108 from the transistors at 1 photon/ns (+4.6%, against the 3% row), and +1.9% at tt and +2.0% at ss_hot, on the extracted layout. Labelled by reading the records cycle by cycle, the extra counts all followed cycles that had started soon after the previous ready, which ran longer than the single-photon dead time. At tt a cycle that starts 0.05 ns after ready lasts 5.27 ns, one 1 ns after ready 5.15 ns and one 5 ns after ready 5.02 ns, against 4.99 ns from idle (7.62, 7.45 and 7.23 against 7.19 ns at ss_cold). The hold-off's starving node has not recharged to VDD by then (1.70 V when DET rose 0.6 ns after a release at tt, against 1.80 V from idle), so the timing capacitor starts its ramp with less charge. VCON's 10 kOhm source is not the cause, since the same train with VCON driven through 1 Ohm gave cycles at least as long. The model now adds gap_extension_ns times exp(-gap / gap_decay_ns) to a cycle that starts a gap after the previous ready, and the model bench measures both from a second photon 0.1 ns and 2 ns after ready. The counting bench at ss_cold then gave 109 against 108 (+0.9%).

## Dead-time margin sizes the layout scripts could not draw
To open a margin on the dead time (at most 4.5 ns at tt and 7.0 ns at every corner, with the VCON ratio at least 3.3), the first sizes were a 2 x 2 um timing MIM, the RST shifter's pull-up pair at W 8, its input NMOS at W 6, its release NMOS at W 18 and the RST driver's PMOS pair at W 5. On the schematic they gave 3.22, 4.37, 4.99 and 2.86 ns at tt, ss_cold, ss_hot and ff_hot, and a ratio of 3.72 at ff_hot, but the layout scripts could not draw them. A timing MIM shorter than 2.5 um leaves a metal4 notch under 0.3 um beside its top-plate strap, and the MIM generator draws nothing narrower than 2 um. The anode NMOS row fails DRC and LVS with the shifter's input NMOS over 3.5 um or its release NMOS over 14 um, and the PMOS row with shifter fingers over 3.5 um. The logic rows fail DRC with the RST driver's PMOS at 3.5 um or more. The sizes were brought back to what the scripts draw (a 2 x 2.5 um MIM, the input NMOS at 3.5 um, the release NMOS at 14 um and the pull-up pair at 7 um), and the timer was cut further through the ramp detector's pull-up (W 6 to 5.25 um), whose gate is a large part of the timer's load.

## Shifter pull-ups held off the start-up preset
With the RST shifter's pull-up pair at W 7 (extracted: 4.18, 5.95, 6.50 and 3.58 ns at tt, ss_cold, ss_hot and ff_hot, ratio 3.49 at ff_hot), the startup bench withheld its figure at ss_cold and ss_hot. With VEX up, VDD missing and the RST latch started set, the 2 um VDD-absent preset fought the pair and held rstx near 0.9 V at ss_cold, so the reset NMOS pulled the anode 0.18 V below VEX until the latch flipped, and VEX averaged 17.4 and 14.2 uA over the first 10 ns (limit 10 uA). The same deck cut to 12 ns at ff_hot showed the latch never flipping, with VEX at 318 uA. The pair is now W 5 and the preset W 3, and the release NMOS is back at 12 um, which the weaker pair no longer needs. VEX then averages 8.8 uA at ff_hot, its worst corner, and the dead time gives up 0.04 ns at tt.

## First detection after gate-ON lost at ss_hot
The first whole run with the shorter dead time and the routed sequencer counted one missed avalanche in the clocked bench at ss_hot (extracted layout). A photon landed 1.8 ns after GATE rose, once the gate-ON reset had pulled the anode to ground but while the gate-OFF pull-down still held QG low, because the GOFF shifter's weak pull-up (W 0.42, L 1) raised goffxb slowly (1.26 V after 1.8 ns). DET never fell, ARMED never set, and the avalanche was taken into the reset that followed with no pulse. The faster reset gate of this revision brought the anode down before QG was free, and the routed sequencer moved the photon against the gate-ON edge. An NMOS (W 2) on the reset NMOS gate now pulls qoff low as soon as a reset starts, so every reset frees QG, whatever the GOFF shifter is doing. The same bench then counted 0 at ss_hot, and the gated bench's wait from gate-ON to ready at ss_hot fell from 2.22 to 1.70 ns.

## Hold-off fault crashed the model bench again at ff_hot
With the timer cut, the hold-off at VCON 1.0 V under the planted starving-gate fault is about 3.6 ns at ff_hot, and the model bench's CRST edge, 1.5 ns after the photon, shortened the cycle by less than the 1 ns that the bench asks of it. The bench stopped on its premise and the fault counted as a crash at that corner. The edge now comes 1.3 ns after the photon, still after DET has risen at every corner, and the faulted bench at ff_hot prints a ratio of 1.

## Sense NMOS slip drawn, then lost again
The planted slip of a 5 um gate on the sense stage's VEX inverter NMOS could not be drawn by the earlier layout scripts, so it was a listed miss. The redrawn scripts placed it cleanly (DRC and LVS against its own schematic), and drawn in both the schematic and the layout it gave onsets of 2.5 to 4.1 ns at the four corners, so the onset row caught it, and the patch now plants it in the layout's size table too. Once the qoff pull-down joined the NMOS row, the longer NMOS moved the sense column so that LVS splits QG from the detector PMOS gates, and the faulted pixel no longer starts idle, so the event bench refuses the run and the fault is a listed miss again. The width swap of the same inverter cannot be drawn either.

## Routed sequencer doubled the clocked and gated benches
With the sequencer taken from the routed netlist (41 kit cells, with the clock tree and the hold buffers, against 23 from a plain synthesis), the gated bench took about 21 minutes a corner and the clocked bench about 9, and the whole run of `signoff/baoqen.toml` took 40 minutes. Most of each step went into loading the kit cells' transistors. Those two benches now cap the step at 100 ps instead of 20 ps. At ss_hot their counts were unchanged and the gated bench's printed times moved by 3 ps at most, in half the time.

## Crossing ff_cold_high started mid-reset
The crossing run of this revision (ff, -20 C, VDD 1.98 V, VEX 3.6 V) gave no event or sweep figure, because the operating point came out with RST, HOLD and DET high and the reset NMOS gate at 0.97 V against the quench PMOS, the anode at 1.87 V. That is an unstable balance of the reset against its own release, and the pixel left it in about 2.5 ns and then ran a normal cycle, but the benches refuse a run that does not start idle. The nodesets on the anode, QG, DET and the timer were lost once ngspice fell back to gmin stepping. The benches now also steer the reset NMOS gate, HOLD and RST to their idle levels, and the operating point at that crossing converges directly. It appeared once the qoff pull-down hung on the reset gate; the crossing had started idle before.

## One-bit gate-OFF gave pulses with no photon at ss
The gated bench ran 20 ns bits with WIDTH 1, so every gate-OFF lasted 40 ns and the anode parked before gate-ON. No transistor bench ran a gate-OFF shorter than the park time (up to 9.6 ns at ss_hot). The gateshort bench, time-gated from the routed sequencer with WIDTH 2 (one bit of gate-OFF in each frame), gave on the extracted layout 4 pulses with no light in four gate-OFF windows at 4 ns bits at ss_cold and ss_hot, and 4 at 5 ns bits at ss_hot. With a photon swept across the GATE rise at 4 ns bits, avalanches that started with GATE low gave 3 pulses at ss_hot and 2 at ss_cold. tt and ff_hot gave none. The 3 um gate-OFF NMOS met the 7 um sense PMOS with QG half way down, so DET rose only once the 1 um quench PMOS had lifted the anode, about 4 ns after GATE fell at ss_hot on the schematic. A shorter gate-OFF ended with DET low, so ARMED set at gate-ON and nothing reset the pixel, while qoff, behind the slow GOFF shifter, held QG low until the anode crossed the trip. The gate-OFF NMOS is now 6 um, which takes QG low against the sense PMOS, so DET rises 1.2 to 2.2 ns after GATE falls and gate-ON always finds the pixel detected. The quench PMOS is now 2 um, which parks the anode in 3.2 to 4.7 ns, so an avalanche that starts late in a short gate-OFF ends before the gate-ON reset takes hold. The quench PMOS was first drawn as one 2 um finger, which moved its gate down beside the sense PMOS gate strap and failed DRC, so it is drawn as two 1 um fingers. The gateshort bench now gives no false pulse at the four corners (gateoff and gateshort benches, extracted layout, the run of `signoff run signoff/baoqen.toml` on this revision) and at the fourteen crossings (`doc/crossings.md`).
