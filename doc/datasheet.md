# Baoqen SPAD front end

## Design

Baoqen quenches and resets one SPAD from its anode. The cathode is held at breakdown plus VEX (25 V + 3.3 V), so an idle pixel has its anode at ground and 3.3 V of excess bias across the SPAD. An avalanche charges the anode through the SPAD's series resistance against the passive load (pquench). The sense stage's VEX inverter trips near half of VEX and pulls QG low, which turns on the quench PMOS (aquench). The PMOS finishes the rise and holds the anode at VEX, where the SPAD sits at breakdown and the avalanche stops. Two thick-oxide inverters on 1.8 V follow QG. One, a NOR with the supply detectors, feeds a thin buffer that drives DET to the logic. The other drives only DETR, the reset driver's release input.

DET starts the hold-off. A pfet_01v8_lvt with its gate on VCON starves the charge of a MIM capacitor, so the hold-off grows as VCON rises. When it expires, HOLD asserts RST. The RST level shifter's latch node is the gate of a 12 um reset NMOS, which pulls the anode back to ground against the quench PMOS. Once the anode is below the sense trip, DETR falls and a NAND of RST and DETR lets the shifter's NMOS pull the reset gate down, while DET clears HOLD and RST behind it. The reset is self-timed by the anode. Dead time runs from the avalanche onset to the later of the anode back below 5% of VEX and the reset gate below 20% of VEX, because a photon that lands while the reset still holds an armed anode is seen only at the release.

OUT is DET gated by ARMED, a latch that copies GATE while DET is low. Each detection is decided at the rising edge of DET, so an output pulse that has started runs to its reset.

The SPAD can latch again as soon as the reset has pulled the anode 0.105 V below VEX (re-armed), which is 0.48 to 0.72 ns before the pixel is ready (model bench, extracted layout, below). A photon in that window starts an avalanche that the reset NMOS holds down. It is detected when the reset lets go, so it is counted late but not lost, and its own cycle runs a little longer than the dead time because the held avalanche fights the reset. The cycle picture below marks the onset, the re-armed point and ready.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| ANODE | inout | VEX | SPAD anode |
| OUT | output | VDD | one pulse per avalanche, active high |
| VCON | input | 0.2 to 1.0 V | hold-off control, from a 10 kOhm source |
| GATE | input | VDD | 1 = gate-ON |
| CRST | input | VDD | clock-driven reset, a rising edge ends a hold-off in progress |
| VDD | supply | 1.62 to 1.98 V | logic, hold-off and sense output |
| VEX | supply | 3.0 to 3.6 V | anode devices, sets the excess bias |
| VSS | supply | 0 V | |

## Modes

| Mode | GATE | CRST |
|---|---|---|
| free-running | high | low |
| clock-driven | high | a rising edge at each bit start |
| time-gated | high in the window, low outside it | a rising edge at each window start |

A rising edge of CRST while DET is high sets REQ, which asserts RST whatever the hold-off is doing. REQ is held clear while DET is low, so an edge with no detection does nothing. An edge that comes with DET rising can be lost, and the next edge then ends the hold-off.

While GATE is low, GOFF turns on the gate-OFF pull-down, which takes QG low against the sense PMOS, so DET rises and the quench PMOS parks the anode at VEX, where no avalanche can start. From GATE falling, DET rises within 2.2 ns and an idle anode comes within 0.1 V of VEX within 4.7 ns (gateoff bench, ss_hot, extracted layout, the run of `signoff run signoff/baoqen.toml` on this revision). ARMED clears as GATE falls, before DET rises, so entering gate-OFF gives no pulse, and an avalanche before the anode is parked gives none either. A photon is due a pulse if it arrives once the anode is armed and the reset has let go after gate-ON, and at least 1.5 ns before GATE falls (the release limit plus the slow onset-to-DET time). GATE falling during a reset cuts the reset short. The gatefall bench sweeps this case and gives one pulse per avalanche at all four corners (extracted layout, the run of `signoff run signoff/baoqen.toml` on this revision).

Leaving gate-OFF gives no pulse either. DET is high at gate-ON after every gate-OFF that the sequencer can make, the shortest being one 4 ns bit, so ARMED stays clear until a reset has pulled the anode down. The reset comes from HOLD once the hold-off that DET started has run out, or from the window-start CRST edge. A gate-OFF shorter than the park time can end with the anode more than 0.1 V below VEX, so a photon late in it can start an avalanche. The quench PMOS ends that avalanche before the gate-ON reset takes hold, and it gives no pulse. The gateshort bench runs one-bit gate-OFF windows (WIDTH 2) at 4 and 5 ns bits without light, and at 4 ns bits with a photon from 3 ns before to 0.3 ns after the GATE rise, and counts no false pulse at the four corners (extracted layout, with GATE and CRST from the synthesised sequencer, the run of `signoff run signoff/baoqen.toml` on this revision) or at the fourteen crossings (`doc/crossings.md`).

After gate-ON the pixel is ready only once the reset that follows has armed the anode and let go. Every reset also pulls down qoff, the gate of the gate-OFF pull-down on QG, so the sense stage is free as soon as the anode falls, before the GOFF level shifter has flipped back. The gated bench, whose 40 ns gate-OFF lets the hold-off run out, prints the longest such wait (`window_start_ns`) at each corner. A gate-ON window is of use only if it is longer than that wait plus 1.5 ns, which leaves the span in which a photon is due. One bit is the shortest window at every clock period from 4 to 20 ns. The due span of a one-bit window is below (extracted layout, with GATE and CRST from the synthesised sequencer, the run of `signoff run signoff/baoqen.toml` on this revision).

| Corner | Wait after gate-ON (ns) | Due span, 4 ns bit | 5 ns bit | 10 ns bit | 20 ns bit |
|---|---|---|---|---|---|
| tt | 1.22 | 1.28 | 2.28 | 7.28 | 17.3 |
| ss_cold | 1.63 | 0.87 | 1.87 | 6.87 | 16.9 |
| ss_hot | 1.74 | 0.76 | 1.76 | 6.76 | 16.8 |
| ff_hot | 1.04 | 1.46 | 2.46 | 7.46 | 17.5 |

Where the hold-off has not run out by gate-ON, the reset waits for the window-start CRST edge and the wait is longer. After a one-bit gate-OFF at VCON 0.2 V it is 1.23, 2.18, 2.23 and 1.04 ns at tt, ss_cold, ss_hot and ff_hot (`window_start_ns` of the gateshort bench, same run), and a higher VCON lengthens the hold-off, so CRST must rise at each window start in time-gated mode.

## Sequencer

The sequencer (`rtl/sequencer.sv`) makes GATE and CRST from the bit clock. MODE, WIDTH and PHASE are static, and must only change while rst_n is low.

| Pin | Direction | Function |
|---|---|---|
| clk | input | bit clock, 4 to 20 ns, a rising edge at each bit start |
| rst_n | input | active low, asserts at once and is released through two flops |
| mode[1:0] | input | 0 free-running, 1 clock-driven, 2 time-gated, 3 off (GATE held low) |
| width[1:0] | input | gate-ON for width + 1 bits of each four-bit frame |
| phase[1:0] | input | first gate-ON bit of the frame, the window wrapping within the frame |
| gate | output | to GATE, from a flop, low while rst_n is low |
| crst | output | to CRST, the XOR of a rising-edge and a falling-edge flop |

The third rising edge of clk after rst_n rises starts bit 0 of the first frame. GATE changes just after rising edges. CRST rises just after the rising edge that starts a selected bit and falls just after the next falling edge, so only one of its two flops changes at a time and it has no glitch (finding R10). Mode 3 is not named by the pixel's modes and holds the pixel in gate-OFF, which we expect users to want for an unused pixel.

The sequencer closes at a 4 ns clock with a 5% derate in the stock OpenROAD flow for sky130hd, timed one corner at a time on the routed result (`make flow`). CRST is timed as a double-data-rate output, each edge against the next clock edge of its own polarity, with 0.8 ns of output delay on both outputs.

| Figure (`flow` bench, routed netlist, the run of `signoff run signoff/baoqen.toml` on this revision) | Value |
|---|---|
| worst setup slack, ss at -40 C and 100 C, 1.60 V | 0.017 ns (at -40 C) |
| worst hold slack, ff at -40 C and 100 C, 1.95 V | 0.137 ns (at -40 C) |
| detailed-route DRC, unrouted nets, antenna nets | 0, 0 and 0 |

The setup slack is thin at the kit's -40 C slow corner, which is colder than the specification's range. Its path runs from the bit counter through the window compare to the GATE flop.

In the clocked, gated and gateshort transistor benches, GATE and CRST come from the netlist that the flow routed and timed (`make sequencer-spice` turns its final gate-level Verilog into 41 kit cells of 20 types, connected by pin name against the kit's own subcircuits and supplied from the pixel's VDD), clocked through 500 Ohm. The clock tree's load cell has an output that drives nothing, which gets a node of its own. The `sequencer_spice` bench compares that netlist's GATE and CRST edges at typical with the Icarus trace of the RTL, for bit clocks of 4, 10 and 20 ns, and finds 0 mismatches in 62 edges in the run of `signoff run signoff/baoqen.toml` on this revision (finding L6). The clocked, gated and gateshort benches cap the time step at 100 ps, not 20 ps, because the kit cells make each step costly; at ss_hot the counts of the clocked and gated benches were the same either way, and the gateshort bench was not run with a 20 ps cap.

## Supply sequencing

Either supply may come up first. While VDD is missing, a detector on VEX (NOVDD) holds the reset NMOS off, presets the level shifters, pulls QG low and holds DET low, so the anode is parked at VEX with the SPAD at breakdown. While VEX is missing, a detector in the sense stage holds DET low. GATE must stay low until both supplies have been up for 200 ns, the wait of the startup bench, so that ARMED clears and the supply detectors have let DET go. GATE raised sooner after a fast ramp can give a pulse with no photon at the slow corners. The startup bench ramps each order with each early latch started in both states.

## Blocks

The reasons below are the design targets of each block. The figures in them (trip point, load current, spread, holding margin) come from testbenches of the blocks on the schematic, run while they were designed, and not from the project's benches.

| Block | Main devices | Reason |
|---|---|---|
| pquench | nfet_g5v0d10v5 W 0.42 L 10, gate on VDD | under 5 uA at ANODE = VEX at ff_hot |
| aquench | pfet_g5v0d10v5 W 2 (two fingers) | finishes the rise and parks the anode in gate-OFF within about 5 ns, weak enough for the reset NMOS to overpower |
| sense | VEX inverter P 7 / N 2; VDD NOR (P 12 in series with P 48, N 1.5) with the VEX-absent and NOVDD pull-downs, then a thin buffer to DET; release inverter P 1 / N 4 to DETR | trip near half of VEX; the NOR sees only the buffer and the release inverter only the NAND |
| holdoff | starving pfet_01v8_lvt W 2 L 4 with a dummy at each end, 2 x 2.5 um MIM timing capacitor, lvt ramp detector (pull-up W 5.25), HOLD as a NOR of the ramp and DET, 10 x 10 um MIM from VCON to VDD | 8 um2 of starving gate for matching; the hold-off at VCON 0.2 V stays above 2 ns at ff_hot, which holds the VCON ratio; HOLD clears two stages after DET falls |
| resetdrv | NAND of RST and DETR; RST shifter with input-gated pull-ups (W 5 each, in series) whose latch node is the reset nfet_g5v0d10v5 gate (W 12, 4 fingers), with its start-up preset (W 3); GOFF shifter and gate-OFF pull-down on QG (W 6, two fingers), whose gate a W 2 NMOS on the reset gate pulls down during every reset; VDD-absent detector | reset holds the anode 0.67 V below the trip against a full avalanche and the quench PMOS at ss_hot; the wider pull-ups raise the reset gate faster while the preset still flips the latch with VDD missing; the gate-OFF pull-down takes QG low against the 7 um sense PMOS, so that DET rises inside a 4 ns gate-OFF |
| pixlogic | thin-oxide static CMOS: ARMED latch, REQ flop with clear on DET low, RST and OUT gates | DET to OUT about 0.1 ns at tt |

## Results

Every transistor figure below comes from the extracted layout (Magic, capacitance only), at the four corners of the specification, in the run of `signoff run signoff/baoqen.toml` on this revision. The model and logic figures come from the same run. The release row comes from `signoff run signoff/frontend.toml`, which also checks DRC and LVS. The bench that made each figure is named in the first column.

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Dead time at VCON 0.2 V (event), ns | at most 10 | 4.27 | 6.01 | 6.63 | 3.69 | extracted |
| Dead time at VCON 0.2 V, stretch (event), ns | at most 5 at tt | 4.27 |  |  |  | extracted |
| Dead time ratio, VCON 1.0 V over 0.2 V (sweep) | at least 3 | 8.45 | 154 | 17.5 | 3.41 | extracted |
| Smallest dead-time step over the VCON sweep (sweep), ns | at least 0.01 at tt | 1.12 |  |  |  | extracted |
| Onset to output edge, photon on a ready pixel (event), ns | at most 1.5 | 0.813 | 1.02 | 1.09 | 0.706 | extracted |
| Reset start to anode armed (event), ns | at most 3 | 0.729 | 0.885 | 1.03 | 0.656 | extracted |
| Anode armed to reset released (event, `frontend.toml`), ns | at most 0.5 | 0.239 | 0.359 | 0.349 | 0.184 | extracted |
| Anode undershoot after the reset (event), % of VEX | at most 5 | 3.69 | 3.00 | 3.72 | 3.55 | extracted |
| Photon burst, count error (burst) | 0 | 0 | 0 | 0 | 0 | extracted |
| Gated mode, false pulses (gated, sequencer netlist) | 0 | 0 | 0 | 0 | 0 | extracted |
| One-bit gate-OFF at 4 and 5 ns bits, pulses with no avalanche (gateshort, sequencer netlist) | 0 | 0 | 0 | 0 | 0 | extracted |
| One-bit gate-OFF, false pulses with photons across the GATE rise (gateshort, sequencer netlist) | 0 | 0 | 0 | 0 | 0 | extracted |
| GATE falling to DET rising (gateoff), ns | at most 3 | 1.50 | 2.17 | 2.18 | 1.22 | extracted |
| GATE falling to the anode parked at VEX (gateoff), ns | at most 12 | 3.49 | 3.57 | 4.67 | 3.23 | extracted |
| Start-up in either ramp order, count error (startup) | 0 | 0 | 0 | 0 | 0 | extracted |
| Dead-time sigma over mean at VCON 0.6 V, 50 samples (mismatch) | at most 4% at tt | 0.89% |  |  |  | extracted |
| Power at 50 Mcount/s (power), uW | at most 350 at tt | 160 |  |  |  | extracted |
| Clock-driven at VCON 1.0 V, count error (clocked, sequencer netlist) | 0 | 0 | 0 | 0 | 0 | extracted |
| Photon during the reset, count error (lockup) | 0 | 0 | 0 | 0 | 0 | extracted |
| GATE falling across a reset, count error (gatefall) | 0 | 0 | 0 | 0 | 0 | extracted |
| Model against transistors at VCON 0.6 V (model), % | within 10 | -0.401 | -1.07 | -0.632 | -0.098 | model and extracted |
| Model's own dead-time ratio, 1.0 V over 0.2 V (model) | at least 3 | 8.45 | 154 | 17.6 | 3.41 | model |
| Model against transistors, pulse counts on seeded Poisson trains at 0.3, 1 and 4 photons/ns (counting), % | within 3 | -0.735 | +1.06 | 0 | -0.645 | model and extracted |
| Model rate error, 100,000 counts (model_rate), % | within 2 | 0.0827 |  |  |  | model |
| Sequencer bench, failed checks (sequencer) | 0 | 0 |  |  |  | RTL and model |
| Unknown outputs after reset (sequencer_reset) | 0 | 0 |  |  |  | RTL and routed netlist |
| Sequencer netlist against the Icarus trace, edge mismatches (sequencer_spice) | 0 at tt | 0 |  |  |  | routed netlist, kit cells, typical |
| Sequencer setup slack, slow corners, 5% derate (flow), ns | at least 0 | 0.017 |  |  |  | routed |
| Sequencer hold slack, fast corners, 5% derate (flow), ns | at least 0 | 0.137 |  |  |  | routed |
| Sequencer routing violations (flow) | 0 | 0 |  |  |  | routed |

Rows without corners (the model's rate test, the sequencer's benches and its flow) run once and are shown under tt. The flow's slack is the worst of the kit's slow and fast Liberty corners at -40 C and 100 C.

## Dead-time margin

The specification holds the dead time at VCON 0.2 V to 10 ns at every corner and, as a stretch, to 5 ns at typical. We hold the design to three tighter goals, checked by the run of `signoff run signoff/baoqen.toml`: at most 4.5 ns at typical, at most 7.0 ns at every corner, and a ratio of the dead times at VCON 1.0 V and 0.2 V of at least 3.3 at every corner.

The ratio sets how far the hold-off can be cut. At ff_hot the fixed phases of the cycle (onset to DET, HOLD to RST, RST to armed and the release) add to about 1.5 ns and the hold-off grows about 5.2 times from 0.2 V to 1.0 V, so the ratio stays at 3.3 only while the hold-off at 0.2 V is at least about 1.9 ns there. Before the cut, the sweep at ff_hot gave 4.23 ns at 0.2 V and 15.50 ns at 1.0 V, a ratio of 3.66 (extracted layout, `signoff sim`).

Three sizings were tried, each judged on the extracted layout with `signoff sim`, one bench at one corner:

| Try | Change | Dead time at tt / ss_cold / ss_hot / ff_hot (ns) | Ratio at ff_hot | Outcome |
|---|---|---|---|---|
| 1 | 2 x 2 um timing MIM, RST shifter pull-ups W 8, its input NMOS W 6 and release NMOS W 18, RST driver PMOS W 5 | 3.22 / 4.37 / 4.99 / 2.86 (schematic) | 3.72 (schematic) | the layout scripts of the time could not draw these sizes |
| 2 | 2 x 2.5 um MIM, ramp pull-up W 5.25, shifter pull-ups W 7, input NMOS W 3.5, release NMOS W 14 | 4.18 / 5.95 / 6.50 / 3.58 | 3.49 | the pull-ups overpowered the start-up preset, so the startup bench failed |
| 3 | as 2, with the pull-ups at W 5, the preset at W 3 and the release NMOS back at W 12 | 4.22 / 5.96 / 6.55 / 3.63 | 3.45 | kept |

Almost all of the gain came from the timer: the hold-off at typical fell from 3.12 to 2.39 ns, and it is 2.06 ns at ff_hot. The faster reset gate gave about 0.05 ns at typical. The W 2 NMOS that frees QG at each reset, and later the larger gate-OFF pull-down and quench PMOS, came after these tries, and the run of `signoff run signoff/baoqen.toml` on this revision gives 4.27 / 6.01 / 6.63 / 3.69 ns with a ratio of 3.41 at ff_hot, so all three goals are met. At the crossings outside the four corners, which the goals do not cover, the ratio is narrowest at fs_hot_high, 3.11 against the limit of 3 (the sweep bench at the crossings on this revision, `doc/crossings.md`).

## Dead time against VCON

The sweep bench gives one photon at each VCON, on the extracted layout, in the run of `signoff run signoff/baoqen.toml` on this revision (ns). The curves below are drawn by `make plots` from that run, with the model's fitted curve at each corner (lines) over the transistor points; the picture is generated.

![Dead time against VCON](deadtime_vcon.png)

| Corner | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|---|---|
| tt | 4.27 | 5.38 | 7.94 | 14.5 | 36.1 |
| ss_cold (1.62 V, VEX 3.6 V, -20 C) | 6.01 | 9.04 | 18.7 | 67.9 | 922 |
| ss_hot (1.62 V, VEX 3.0 V, 85 C) | 6.62 | 9.01 | 14.9 | 32.5 | 116 |
| ff_hot (1.98 V, VEX 3.6 V, 85 C) | 3.68 | 4.22 | 5.29 | 7.55 | 12.6 |

The starving device runs from strong inversion at VCON 0.2 V into weak inversion at 1.0 V, so the range widens sharply at the cold slow corner. The ratio of 1.0 V to 0.2 V is narrowest at ff_hot (3.41 against the limit of 3 and the goal of 3.3).

One cycle at typical, from the event bench of the same run (a photon at 5 ns, VCON 0.2 V), drawn by `make plots` with the avalanche onset, the re-armed point and ready marked (the picture is generated):

![One cycle at typical](cycle_tt.png)

## Pixel model

`model/pixel.sv` is a timed model of one pixel for chip simulations. Photons arrive as a seeded Poisson process, each is kept with probability PDP, and dark counts arrive as a second Poisson process. Arrivals can also come from the `photon` input, each rising edge kept with probability PDP, so that a bench can give the model and the transistors one photon train. An arrival starts a cycle only when the pixel is ready, and the cycle is non-paralyzable. Its dead time follows the starved hold-off,

    Tdead = T_FIXED + K / ln^2(1 + exp((VDD - VCON - VT) / (2 n Ut)))

and GATE and CRST act as the pixel logic has them, with fixed times from onset to DET and to OUT, from a CRST edge to ready, and from gate-ON to ready.

Three terms make the model count as the transistors do below saturation:

- A photon that lands within `rearm_to_ready_ns` before the pixel is ready is held, and starts the next cycle at ready. That cycle runs `held_extension_ns` longer than Tdead. A photon before the window is lost. With GATE low at ready the held photon gives no pulse, and a gate-OFF clears it. The window applies before every ready, whether the hold-off, a CRST edge or gate-ON brings it.
- A cycle that starts a gap after the previous ready runs `gap_extension_ns` x exp(-gap / `gap_decay_ns`) longer, because the hold-off's starving node is still recharging.
- Both come from the model bench, which places a second photon 20 ps after the anode re-arms, and 0.1 ns and 2 ns after ready, at VCON 0.2 V.

The parameters of each corner are a row of `model/corners.csv`, which `make model-table` collects from the model bench's rows in the run of `signoff run signoff/baoqen.toml` on this revision. The model bench simulates the extracted front end at VCON 0.2, 0.4, 0.5, 0.7, 0.8 and 1.0 V at its corner, fits the equation with a relative residual of at most 3% at each point, and then compares the model's dead time at 0.6 V, measured from its own output events, with a transistor run at 0.6 V that never enters the fit.

The kit's card gives a slope factor of 2.54 for the starving device (NFACTOR of the pfet_01v8_lvt bin that ngspice picks at W 2 um, L 4 um). With n held there the fit misses 0.8 V by 7.0% at ss_cold, so n is fitted at every corner. At ff_hot the fitted n of 7.1 with a VT of 1.4 V is not physical, but it holds every point within 0.1%, and the card's n would hold ff_hot within 1.2%.

| Corner | n | VT (V) | K (ns) | T_FIXED (ns) | Onset to DET (ns) | Onset to OUT (ns) | CRST to ready (ns) | Gate-ON to ready (ns) | Re-armed to ready (ns) | Held extension (ns) | Gap extension (ns) | Gap decay (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.55 | 0.731 | 24.3 | 2.51 | 0.688 | 0.813 | 1.24 | 1.21 | 0.522 | 0.241 | 0.199 | 1.79 |
| ss_cold | 2.04 | 0.644 | 294 | 2.12 | 0.844 | 1.03 | 1.63 | 1.59 | 0.612 | 0.342 | 0.336 | 1.90 |
| ss_hot | 2.53 | 0.525 | 123 | 2.88 | 0.908 | 1.09 | 1.76 | 1.70 | 0.723 | 0.474 | 0.356 | 2.25 |
| ff_hot | 7.15 | 1.36 | 1.21 | 2.95 | 0.608 | 0.707 | 1.05 | 1.04 | 0.478 | 0.159 | 0.124 | 1.70 |

| Corner | Worst fit residual | Model against transistors at 0.6 V | Model's ratio |
|---|---|---|---|
| tt | -0.35% | -0.40% | 8.45 |
| ss_cold | -1.25% | -1.07% | 154 |
| ss_hot | -0.55% | -0.63% | 17.6 |
| ff_hot | -0.08% | -0.10% | 3.41 |

OUT falls 0.12 to 0.21 ns after the pixel is ready (`out_fall_ns`). The table is `model/corners.csv`, generated, with the model bench's rows of the run above.

The counting bench runs seeded Poisson trains at 0.3, 1 and 4 photons/ns, free-running at VCON 0.2 V, through the extracted pixel (to 800, 700 and 600 ns) and, with the same arrival times, through the model on a table row that the bench fits from its own block runs at its corner. The pulse counts (transistors and model) in the run of `signoff run signoff/baoqen.toml` on this revision are below. The row model_counts holds the largest difference within 3%.

| Corner | 0.3 photons/ns | 1 photon/ns | 4 photons/ns | Worst difference |
|---|---|---|---|---|
| tt | 107 / 107 | 136 / 135 | 132 / 132 | -0.74% |
| ss_cold | 89 / 89 | 105 / 105 | 94 / 95 | +1.06% |
| ss_hot | 84 / 84 | 92 / 92 | 85 / 85 | 0 |
| ff_hot | 114 / 114 | 157 / 157 | 155 / 154 | -0.65% |

The model's own rate test runs 0.5 photons/ns, PDP 0.1, DCR 0.01 counts/ns and a fixed 10 ns dead time until 112,593 counts, and gives 0.03753 counts/ns against the non-paralyzable 0.0375 (+0.08%). `make model-test` checks the arrival generator on a known seed (mean rate, and gaps that are exponential), the cycle, CRST and GATE behaviour, the held window (a photon inside it gives one pulse at ready, one before it gives none, and one with GATE low at ready gives none) and the gap extension, and that a garbled table stops the model.

## OOK record

`make ook` runs the model (not the transistors) under the sequencer in the three modes, 10,000 bits a case, on this revision, at the settings of the reference design's Section III (10 ns dead time, 15 ns bits for free-running against clock-driven, 5 ns bits for time-gated against free-running). The table, its settings and its comparison with the reference's equations are in `doc/ook.md`. In short, clock-driven counts more per 1 bit than free-running at 15 ns, and time-gated comes within 2.6% of the reference's equation (2) once its window is cut to the span in which a count can land.

## Notes for users

The figures in these notes come from the extracted layout, in the run of `signoff run signoff/baoqen.toml` on this revision unless a note names another.

- The reset lets go 0.18 to 0.36 ns after the anode arms (release row, `signoff run signoff/frontend.toml`). A photon in that tail starts an avalanche that the reset holds until it lets go, so its pulse comes late but is counted once.
- A photon that lands while the reset pulls the anode down (the lockup bench) is held until the anode is below the sense trip and the reset has let go. Its pulse then comes up to 1.9 ns after its onset at ss_hot, for a photon just as the reset begins (1.88 ns, measured outside CI with the lockup bench's photon moved to 97% of VEX, on the layout before the gate-OFF pull-down grew from 2 to 3 um), against the 2.0 ns in which the pulse counter matches a pulse to its avalanche.
- The reset NMOS's channel charge pulls the anode 3.0% to 3.7% of VEX below ground as the reset turns off (undershoot row). The passive load brings it back over about 100 ns, so the next photon sees up to that much more excess bias.
- Power at 50 Mcount/s is 160 uW at typical, against 85 uW on the first schematic, because the release, detection, gate-OFF and quench devices grew and Magic extracts 355 fF of wiring capacitance in all.
- The crossing runs are in `doc/crossings.md`, the last of them on this revision.
- The gated bench integrates with Gear, because trapezoidal integration stopped at ss_hot on a photon that arrives while the pixel is parked in gate-OFF. The other benches use ngspice's default. The gated, gateshort and clocked benches cap the time step at 100 ps and the others at 20 ps.

## Layout

The front end is one cell of 46.7 um by 44.6 um (2084 um2, `signoff run signoff/frontend.toml` on this revision, against a goal of 2100 um2), drawn by `layout/frontend.tcl` from the kit's device generators with wires placed by the scripts. The anode side (`layout/anode.tcl`) and the logic side (`layout/logic.tcl`) place and wire their devices from size tables, so a changed width, finger count or capacitor moves its neighbours and their wires, and all three scripts draw with the shapes and vias of `layout/draw.tcl`. The anode side is at the bottom: the thick-oxide devices on the anode sit together in their guard rings, with the reset NMOS at the left edge beside the ANODE pin, and the VEX, VDD thick-oxide and thin-oxide wells apart. The logic side is above: the hold-off's starving PMOS has a dummy at each end and the ramp detector beside it, and the two MIM capacitors of the hold-off sit over the logic. The logic side stands directly on the anode side. DET, RST and GOFF cross on metal3 over the logic side's lower VSS rail, and VDD and VSS run straight up from the anode side's exits into the logic side's rails. The picture below is drawn by `make layout-picture` from the built GDS; it is generated and committed with `layout/render.py`.

![Layout](frontend_layout.png)

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, and each must fail the row named. Their results in the runs of `signoff run signoff/baoqen.toml` and `signoff run signoff/frontend.toml` on this revision are below.

| Fault | Slip | Must fail | Result |
|---|---|---|---|
| holdoff_starve_vss | the starving PMOS's gate on VSS instead of VCON, in the schematic and the layout | deadtime_ratio | caught, ratio 1 at every corner |
| holdoff_starve_vss_model | the same slip | model_ratio (the model's own ratio, from its refitted table) | caught, ratio 1 at every corner |
| sequencer_window_late | the window compared against the bit that is ending instead of the one starting | sequencer_bench | caught, 2688 failed checks |
| reset_half_fingers | the reset NMOS drawn with two of its four fingers (`signoff/frontend.toml`) | LVS | caught, the reset NMOS is W 6 in the layout against W 12 |
| sense_vexsense_vdd | the long NMOS that senses VEX for the VEX-absent detector gated by VDD instead of VEX, in the schematic and the layout | startup | caught, count error 1 at every corner |
| sense_widths_swapped | the sense inverter's PMOS and NMOS widths swapped, in the schematic | onset | listed miss |
| sense_long_nmos | a 5 um gate on the sense inverter's NMOS, in the schematic and the layout's size table | onset | listed miss |

The sense_vexsense_vdd slip leaves normal operation as it was, and with VDD up and VEX missing the NOR no longer holds DET low, so a pixel whose ARMED latch powers up set gives a pulse with no avalanche. Its patched layout is clean in DRC and LVS against its own schematic. The two sense inverter slips are listed misses. Every bench simulates the extracted layout, so the width swap in the schematic alone changes no figure, and the scripts cannot draw it. The 5 um gate was drawn cleanly by the redrawn scripts, and the onset row caught it at every corner, until the qoff pull-down joined the NMOS row. With the row as it is now the longer NMOS splits QG in LVS, so the faulted pixel does not start idle and the event bench refuses the run, which is no catch.

## Move to SKY130

Baoqen takes its front end and its three modes from J. Liu, W. Jiang, S. Kumar and M. J. Deen, "Time-Controlled SPAD Receivers in Optical Wireless Communication System" (Section II), which was designed and measured in a 65 nm CMOS process. The move to SKY130 changed the following.

- The reference quenches on the cathode side (node V_C of its Fig. 1). Baoqen quenches on the anode, with the cathode on the high-voltage supply.
- The excess bias is set by VEX (3.0 to 3.6 V) on g5v0d10v5 devices, while logic and the hold-off stay on 1.8 V. Level shifters carry RST and GOFF to VEX.
- The reference's hold-off is a voltage-controlled inverter and a Schmitt trigger after a fixed 0.8 ns delay. Baoqen's is a current-starved inverter with a pfet_01v8_lvt starving device and a MIM capacitor, and the reset is self-timed by DET instead of a fixed delay.
- The reference adds two transistors in the cathode path for each of the clock-driven and time-gated modes. Baoqen keeps one circuit for all three modes and selects them with GATE and CRST in the pixel logic (REQ, ARMED and the gate-OFF pull-down on QG).
- The reference reports 2.6 ns of dead time at VCON 0 V and 10 ns at 0.7 V after layout. Baoqen's VCON range is 0.2 to 1.0 V, with 4.27 ns at 0.2 V at typical on the extracted layout (event bench, `signoff run signoff/baoqen.toml` on this revision), where dead time also waits for the reset to let go.
