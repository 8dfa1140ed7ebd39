# Baoqen SPAD front end

## Design

Baoqen quenches and resets one SPAD from its anode. The cathode is held at breakdown plus VEX (25 V + 3.3 V), so an idle pixel has its anode at ground and 3.3 V of excess bias across the SPAD. An avalanche charges the anode through the SPAD's series resistance against the passive load (pquench). The sense stage's VEX inverter trips near half of VEX and pulls QG low, which turns on the quench PMOS (aquench). The PMOS finishes the rise and holds the anode at VEX, where the SPAD sits at breakdown and the avalanche stops. Two thick-oxide inverters on 1.8 V follow QG. One, a NOR with the supply detectors, feeds a thin buffer that drives DET to the logic. The other drives only DETR, the reset driver's release input.

DET starts the hold-off. A pfet_01v8_lvt with its gate on VCON starves the charge of a MIM capacitor, so the hold-off grows as VCON rises. When it expires, HOLD asserts RST. The RST level shifter's latch node is the gate of a 12 um reset NMOS, which pulls the anode back to ground against the quench PMOS. Once the anode is below the sense trip, DETR falls and a NAND of RST and DETR lets the shifter's NMOS pull the reset gate down, while DET clears HOLD and RST behind it. The reset is self-timed by the anode. Dead time runs from the avalanche onset to the later of the anode back below 5% of VEX and the reset gate below 20% of VEX, because a photon that lands while the reset still holds an armed anode is seen only at the release.

OUT is DET gated by ARMED, a latch that copies GATE while DET is low. Each detection is decided at the rising edge of DET, so an output pulse that has started runs to its reset.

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

While GATE is low, GOFF pulls QG low and the quench PMOS parks the anode at VEX, so no avalanche can start once the anode is there. From GATE falling, an idle anode comes within 0.1 V of VEX in at most 9.5 ns (gateoff bench, ss_hot, extracted layout, the run of `signoff run signoff/baoqen.toml` on this revision). An avalanche in that time gives no pulse, because ARMED clears as GATE falls, before the forced quench raises DET. Entering gate-OFF therefore gives no pulse. A photon is due a pulse if it arrives once the anode is armed and the reset has let go after gate-ON, and at least 1.5 ns before GATE falls (the release limit plus the slow onset-to-DET time). GATE falling during a reset cuts the reset short. The gatefall bench sweeps this case and gives one pulse per avalanche at all four corners (extracted layout, the run of `signoff run signoff/baoqen.toml` on this revision).

After gate-ON the pixel is ready only once the reset that follows has armed the anode and let go. The gated bench prints the longest such wait (`window_start_ns`) at each corner. A gate-ON window is of use only if it is longer than that wait plus 1.5 ns, which leaves the span in which a photon is due. One bit is the shortest window at every clock period from 4 to 20 ns. The due span of a one-bit window is below (extracted layout, with GATE and CRST from the synthesised sequencer, the run of `signoff run signoff/baoqen.toml` on this revision).

| Corner | Wait after gate-ON (ns) | Due span, 4 ns bit | 5 ns bit | 10 ns bit | 20 ns bit |
|---|---|---|---|---|---|
| tt | 1.51 | 0.99 | 1.99 | 6.99 | 17.0 |
| ss_cold | 1.87 | 0.63 | 1.63 | 6.63 | 16.6 |
| ss_hot | 2.22 | 0.28 | 1.28 | 6.28 | 16.3 |
| ff_hot | 1.18 | 1.32 | 2.32 | 7.32 | 17.3 |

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

In the clocked and gated transistor benches, GATE and CRST come from the synthesised sequencer (`make sequencer-spice`, 23 kit cells connected by pin name against the kit's own subcircuits, supplied from the pixel's VDD), clocked through 500 Ohm. The `sequencer_spice` bench compares that netlist's GATE and CRST edges at typical with the Icarus trace of the RTL, for bit clocks of 4, 10 and 20 ns, and finds 0 mismatches in 62 edges in the run of `signoff run signoff/baoqen.toml` on this revision (finding L6).

## Supply sequencing

Either supply may come up first. While VDD is missing, a detector on VEX (NOVDD) holds the reset NMOS off, presets the level shifters, pulls QG low and holds DET low, so the anode is parked at VEX with the SPAD at breakdown. While VEX is missing, a detector in the sense stage holds DET low. GATE must stay low until both supplies are up, so that ARMED clears. The startup bench ramps each order with each early latch started in both states.

## Blocks

The reasons below are the design targets of each block. The figures in them (trip point, load current, spread, holding margin) come from testbenches of the blocks on the schematic, run while they were designed, and not from the project's benches.

| Block | Main devices | Reason |
|---|---|---|
| pquench | nfet_g5v0d10v5 W 0.42 L 10, gate on VDD | under 5 uA at ANODE = VEX at ff_hot |
| aquench | pfet_g5v0d10v5 W 1 | finishes the rise, weak enough for the reset NMOS to overpower |
| sense | VEX inverter P 7 / N 2; VDD NOR (P 12 in series with P 48, N 1.5) with the VEX-absent and NOVDD pull-downs, then a thin buffer to DET; release inverter P 1 / N 4 to DETR | trip near half of VEX; the NOR sees only the buffer and the release inverter only the NAND |
| holdoff | starving pfet_01v8_lvt W 2 L 4 with a dummy at each end, 3 x 3 um MIM timing capacitor, lvt ramp detector, HOLD as a NOR of the ramp and DET, 10 x 10 um MIM from VCON to VDD | 8 um2 of starving gate for matching; HOLD clears two stages after DET falls |
| resetdrv | NAND of RST and DETR; RST shifter with input-gated pull-ups whose latch node is the reset nfet_g5v0d10v5 gate (W 12, 4 fingers); GOFF shifter and gate-OFF pull-down on QG (W 3); VDD-absent detector | reset holds the anode 0.7 V below the trip against a full avalanche and the quench PMOS at ss_hot; the gate-OFF pull-down beats the 7 um sense PMOS so that an idle anode parks at VEX |
| pixlogic | thin-oxide static CMOS: ARMED latch, REQ flop with clear on DET low, RST and OUT gates | DET to OUT about 0.1 ns at tt |

## Results

Every transistor figure below comes from the extracted layout (Magic, capacitance only), at the four corners of the specification, in the run of `signoff run signoff/baoqen.toml` on this revision. The model and logic figures come from the same run. The release row comes from `signoff run signoff/frontend.toml`, which also checks DRC and LVS. The bench that made each figure is named in the first column.

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| Dead time at VCON 0.2 V (event), ns | at most 10 | 4.99 | 7.19 | 7.9 | 4.23 | extracted |
| Dead time at VCON 0.2 V, stretch (event), ns | at most 5 at tt | 4.99 |  |  |  | extracted |
| Dead time ratio, VCON 1.0 V over 0.2 V (sweep) | at least 3 | 9.21 | 168 | 19 | 3.66 | extracted |
| Smallest dead-time step over the VCON sweep (sweep), ns | at least 0.01 at tt | 1.47 |  |  |  | extracted |
| Onset to output edge (event), ns | at most 1.5 | 0.794 | 1.01 | 1.06 | 0.688 | extracted |
| Reset start to anode armed (event), ns | at most 3 | 0.761 | 0.947 | 1.08 | 0.675 | extracted |
| Anode armed to reset released (event, `frontend.toml`), ns | at most 0.5 | 0.21 | 0.31 | 0.31 | 0.16 | extracted |
| Anode undershoot after the reset (event), % of VEX | at most 5 | 3.83 | 3.19 | 3.87 | 3.69 | extracted |
| Photon burst, count error (burst) | 0 | 0 | 0 | 0 | 0 | extracted |
| Gated mode, false pulses (gated, sequencer netlist) | 0 | 0 | 0 | 0 | 0 | extracted |
| GATE falling to the anode parked at VEX (gateoff), ns | at most 12 | 7.19 | 7.13 | 9.47 | 7 | extracted |
| Start-up in either ramp order, count error (startup) | 0 | 0 | 0 | 0 | 0 | extracted |
| Dead-time sigma over mean at VCON 0.6 V, 50 samples (mismatch) | at most 4% at tt | 0.74% |  |  |  | extracted |
| Power at 50 Mcount/s (power), uW | at most 350 at tt | 150 |  |  |  | extracted |
| Clock-driven at VCON 1.0 V, count error (clocked, sequencer netlist) | 0 | 0 | 0 | 0 | 0 | extracted |
| Photon during the reset, count error (lockup) | 0 | 0 | 0 | 0 | 0 | extracted |
| GATE falling across a reset, count error (gatefall) | 0 | 0 | 0 | 0 | 0 | extracted |
| Model against transistors at VCON 0.6 V (model), % | within 10 | -0.378 | -0.923 | -0.568 | 0.0013 | model and extracted |
| Model's own dead-time ratio, 1.0 V over 0.2 V (model) | at least 3 | 9.22 | 169 | 19 | 3.66 | model |
| Model rate error, 100,000 counts (model_rate), % | within 2 | 0.0827 |  |  |  | model |
| Sequencer bench, failed checks (sequencer) | 0 | 0 |  |  |  | RTL and model |
| Unknown outputs after reset (sequencer_reset) | 0 | 0 |  |  |  | RTL and routed netlist |
| Sequencer netlist against the Icarus trace, edge mismatches (sequencer_spice) | 0 at tt | 0 |  |  |  | kit cells, typical |
| Sequencer setup slack, slow corners, 5% derate (flow), ns | at least 0 | 0.017 |  |  |  | routed |
| Sequencer hold slack, fast corners, 5% derate (flow), ns | at least 0 | 0.137 |  |  |  | routed |
| Sequencer routing violations (flow) | 0 | 0 |  |  |  | routed |

Rows without corners (the model's rate test, the sequencer's benches and its flow) run once and are shown under tt. The flow's slack is the worst of the kit's slow and fast Liberty corners at -40 C and 100 C.

## Dead time against VCON

The sweep bench gives one photon at each VCON, on the extracted layout, in the run of `signoff run signoff/baoqen.toml` on this revision (ns). The curves below are drawn by `make plots` from that run, with the model's fitted curve at each corner (lines) over the transistor points; the picture is generated.

![Dead time against VCON](deadtime_vcon.png)

| Corner | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|---|---|
| tt | 4.99 | 6.46 | 9.81 | 18.3 | 46.0 |
| ss_cold (1.62 V, VEX 3.6 V, -20 C) | 7.18 | 11.2 | 23.9 | 88.5 | 1209 |
| ss_hot (1.62 V, VEX 3.0 V, 85 C) | 7.90 | 11.1 | 18.8 | 41.7 | 150 |
| ff_hot (1.98 V, VEX 3.6 V, 85 C) | 4.23 | 4.93 | 6.32 | 9.19 | 15.5 |

The starving device runs from strong inversion at VCON 0.2 V into weak inversion at 1.0 V, so the range widens sharply at the cold slow corner. The ratio of 1.0 V to 0.2 V is narrowest at ff_hot (3.66 against the limit of 3).

One cycle at typical, from the event bench of the same run (a photon at 5 ns, VCON 0.2 V), drawn by `make plots` (the picture is generated):

![One cycle at typical](cycle_tt.png)

## Pixel model

`model/pixel.sv` is a timed model of one pixel for chip simulations. Photons arrive as a seeded Poisson process, each is kept with probability PDP, and dark counts arrive as a second Poisson process. An arrival starts a cycle only when the pixel is ready, and the cycle is non-paralyzable. Its dead time follows the starved hold-off,

    Tdead = T_FIXED + K / ln^2(1 + exp((VDD - VCON - VT) / (2 n Ut)))

and GATE and CRST act as the pixel logic has them, with fixed times from onset to DET and to OUT, from a CRST edge to ready, and from gate-ON to ready. The parameters of each corner are a row of `model/corners.csv`, which `make model-table` collects from the model bench's rows in the run of `signoff run signoff/baoqen.toml` on this revision. The model bench simulates the extracted front end at VCON 0.2, 0.4, 0.5, 0.7, 0.8 and 1.0 V at its corner, fits the equation with a relative residual of at most 3% at each point, and then compares the model's dead time at 0.6 V, measured from its own output events, with a transistor run at 0.6 V that never enters the fit.

The kit's card gives a slope factor of 2.54 for the starving device (NFACTOR of the pfet_01v8_lvt bin that ngspice picks at W 2 um, L 4 um). With n held there the fit misses 0.8 V by 7.4% at ss_cold, so n is fitted at every corner. At ff_hot the fitted n of 7.2 with a VT of 1.3 V is not physical, but it holds every point within 0.1%, and the card's n would hold ff_hot within 1.2%.

| Corner | n | VT (V) | K (ns) | T_FIXED (ns) | Onset to DET (ns) | Onset to OUT (ns) | CRST to ready (ns) | Gate-ON to ready (ns) | Worst fit residual | Model against transistors at 0.6 V | Model's ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.54 | 0.719 | 33.6 | 2.63 | 0.670 | 0.794 | 1.24 | 1.48 | 0.35% | -0.38% | 9.22 |
| ss_cold | 2.01 | 0.641 | 409 | 1.97 | 0.824 | 1.01 | 1.65 | 1.81 | 1.2% | -0.92% | 169 |
| ss_hot | 2.47 | 0.514 | 178 | 2.86 | 0.882 | 1.06 | 1.76 | 2.17 | 0.51% | -0.57% | 19.0 |
| ff_hot | 7.20 | 1.32 | 1.82 | 3.23 | 0.591 | 0.689 | 1.05 | 1.17 | 0.07% | 0.00% | 3.66 |

OUT falls 0.14 to 0.23 ns after the pixel is ready (`out_fall_ns`). The table is `model/corners.csv`, generated, with the model bench's rows of the run above.

The model's own rate test runs 0.5 photons/ns, PDP 0.1, DCR 0.01 counts/ns and a fixed 10 ns dead time until 112,593 counts, and gives 0.03753 counts/ns against the non-paralyzable 0.0375 (+0.08%). `make model-test` checks the arrival generator on a known seed (mean rate, and gaps that are exponential), the cycle, CRST and GATE behaviour, and that a garbled table stops the model.

## OOK record

`make ook` runs the model (not the transistors) under the sequencer in the three modes, 10,000 bits a case, on this revision, at the settings of the reference design's Section III (10 ns dead time, 15 ns bits for free-running against clock-driven, 5 ns bits for time-gated against free-running). The table, its settings and its comparison with the reference's equations are in `doc/ook.md`. In short, clock-driven counts more per 1 bit than free-running at 15 ns, and time-gated agrees with the reference's equation (2) once its window is cut to the span in which a count can land.

## Notes for users

The figures in these notes come from the extracted layout, in the run of `signoff run signoff/baoqen.toml` on this revision unless a note names another.

- The reset lets go 0.16 to 0.31 ns after the anode arms (release row, `signoff run signoff/frontend.toml`). A photon in that tail starts an avalanche that the reset holds until it lets go, so its pulse comes late but is counted once.
- A photon that lands while the reset pulls the anode down (the lockup bench) is held until the anode is below the sense trip and the reset has let go. Its pulse then comes up to 1.9 ns after its onset at ss_hot, for a photon just as the reset begins (1.88 ns, measured outside CI with the lockup bench's photon moved to 97% of VEX, on the layout before the gate-OFF pull-down grew from 2 to 3 um), against the 2.0 ns in which the pulse counter matches a pulse to its avalanche.
- The reset NMOS's channel charge pulls the anode 3.2% to 3.9% of VEX below ground as the reset turns off (undershoot row). The passive load brings it back over about 100 ns, so the next photon sees up to that much more excess bias.
- Power at 50 Mcount/s is 150 uW at typical, against 85 uW on the first schematic, because the release and detection devices grew and Magic extracts 350 fF of wiring capacitance in all.
- The crossing runs are in `doc/crossings.md`. They were made before the gate-OFF pull-down grew and before the clocked and gated benches took GATE and CRST from the sequencer, and were not run again.
- The gated bench integrates with Gear, because trapezoidal integration stopped at ss_hot on a photon that arrives while the pixel is parked in gate-OFF. The other benches use ngspice's default.

## Layout

The front end is one cell of 43.8 um by 57.6 um (2522 um2), drawn by `layout/frontend.tcl` from the kit's device generators with wires placed by the script. The anode side is at the bottom: the thick-oxide devices on the anode sit together in their guard rings, with the reset NMOS at the left edge beside the ANODE pin, and the VEX, VDD thick-oxide and thin-oxide wells apart. The logic side is above: the hold-off's starving PMOS has a dummy at each end and the ramp detector beside it, and the two MIM capacitors of the hold-off sit over the logic. DET, RST, GOFF, VDD and VSS cross a short channel between the two. The picture below is drawn by `make layout-picture` from the built GDS; it is generated and committed with `layout/render.py`.

![Layout](frontend_layout.png)

## Planted faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, and each must fail the row named. Their results in the runs of `signoff run signoff/baoqen.toml` and `signoff run signoff/frontend.toml` on this revision are below.

| Fault | Slip | Must fail | Result |
|---|---|---|---|
| holdoff_starve_vss | the starving PMOS's gate on VSS instead of VCON, in the schematic and the layout | deadtime_ratio | caught, ratio 1 at every corner |
| holdoff_starve_vss_model | the same slip | model_ratio (the model's own ratio, from its refitted table) | caught, ratio 1 at every corner |
| sequencer_window_late | the window compared against the bit that is ending instead of the one starting | sequencer_bench | caught, 2688 failed checks |
| reset_half_fingers | the reset NMOS drawn with two of its four fingers (`signoff/frontend.toml`) | LVS | caught, the reset NMOS is W 6 in the layout against W 12 |
| sense_widths_swapped | the sense inverter's PMOS and NMOS widths swapped, in the schematic | onset | listed miss |
| sense_long_nmos | a 5 um gate on the sense inverter's NMOS, in the schematic | onset | listed miss |

The two sense slips are listed misses. Every bench simulates the extracted layout, so a slip in the schematic alone changes no figure, and drawn into the layout script's size table the slips break its wiring, so they cannot be drawn.

## Move to SKY130

Baoqen takes its front end and its three modes from J. Liu, W. Jiang, S. Kumar and M. J. Deen, "Time-Controlled SPAD Receivers in Optical Wireless Communication System" (Section II), which was designed and measured in a 65 nm CMOS process. The move to SKY130 changed the following.

- The reference quenches on the cathode side (node V_C of its Fig. 1). Baoqen quenches on the anode, with the cathode on the high-voltage supply.
- The excess bias is set by VEX (3.0 to 3.6 V) on g5v0d10v5 devices, while logic and the hold-off stay on 1.8 V. Level shifters carry RST and GOFF to VEX.
- The reference's hold-off is a voltage-controlled inverter and a Schmitt trigger after a fixed 0.8 ns delay. Baoqen's is a current-starved inverter with a pfet_01v8_lvt starving device and a MIM capacitor, and the reset is self-timed by DET instead of a fixed delay.
- The reference adds two transistors in the cathode path for each of the clock-driven and time-gated modes. Baoqen keeps one circuit for all three modes and selects them with GATE and CRST in the pixel logic (REQ, ARMED and the gate-OFF pull-down on QG).
- The reference reports 2.6 ns of dead time at VCON 0 V and 10 ns at 0.7 V after layout. Baoqen's VCON range is 0.2 to 1.0 V, with 4.99 ns at 0.2 V at typical on the extracted layout (event bench, `signoff run signoff/baoqen.toml`), where dead time also waits for the reset to let go.
