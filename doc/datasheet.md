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

While GATE is low, GOFF pulls QG low and the quench PMOS holds the anode at VEX, so no avalanche can start. ARMED clears as GATE falls, before the forced quench raises DET, so entering gate-OFF gives no pulse. A photon is due a pulse if it arrives once the anode is armed and the reset has let go after gate-ON, and at least 1.5 ns before GATE falls (the release limit plus the slow onset-to-DET time). GATE falling during a reset cuts the reset short. The gatefall bench sweeps this case and gives one pulse per avalanche at all four corners.

After gate-ON the pixel is ready only once the reset that follows has armed the anode and let go. The gated bench prints the longest such wait (`window_start_ns`) at each corner. A gate-ON window is of use only if it is longer than that wait plus 1.5 ns, which leaves the span in which a photon is due. One bit is the shortest window at every clock period from 4 to 20 ns; the due span of a one-bit window is below (extracted layout, `signoff run signoff/baoqen.toml` on this revision).

| Corner | Wait after gate-ON (ns) | Due span, 4 ns bit | 5 ns bit | 10 ns bit | 20 ns bit |
|---|---|---|---|---|---|
| tt | 1.30 | 1.20 | 2.20 | 7.20 | 17.2 |
| ss_cold | 1.68 | 0.82 | 1.82 | 6.82 | 16.8 |
| ss_hot | 1.85 | 0.65 | 1.65 | 6.65 | 16.7 |
| ff_hot | 1.08 | 1.42 | 2.42 | 7.42 | 17.4 |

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
| resetdrv | NAND of RST and DETR; RST shifter with input-gated pull-ups whose latch node is the reset nfet_g5v0d10v5 gate (W 12, 4 fingers); GOFF shifter and gate-OFF pull-down; VDD-absent detector | reset holds the anode 0.7 V below the trip against a full avalanche and the quench PMOS at ss_hot |
| pixlogic | thin-oxide static CMOS: ARMED latch, REQ flop with clear on DET low, RST and OUT gates | DET to OUT about 0.1 ns at tt |

## Dead time against VCON

The sweep bench, one photon at each VCON, extracted layout, from `signoff run signoff/baoqen.toml` on this revision (ns).

| Corner | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|---|---|
| tt | 4.99 | 6.46 | 9.81 | 18.3 | 46.0 |
| ss_cold (1.62 V, VEX 3.6 V, -20 C) | 7.18 | 11.2 | 23.9 | 88.5 | 1209 |
| ss_hot (1.62 V, VEX 3.0 V, 85 C) | 7.89 | 11.1 | 18.8 | 41.7 | 150 |
| ff_hot (1.98 V, VEX 3.6 V, 85 C) | 4.23 | 4.92 | 6.32 | 9.19 | 15.5 |

The starving device runs from strong inversion at VCON 0.2 V into weak inversion at 1.0 V, so the range widens sharply at the cold slow corner. The ratio of 1.0 V to 0.2 V is narrowest at ff_hot (3.67 against the limit of 3). The specification's results at every corner are in the README.

## Notes for users

The figures in these notes come from the extracted layout, in the run of `signoff run signoff/baoqen.toml` on this revision unless a note names another.

- The reset lets go 0.16 to 0.31 ns after the anode arms (release row, `signoff run signoff/frontend.toml`). A photon in that tail starts an avalanche that the reset holds until it lets go, so its pulse comes late but is counted once.
- A photon that lands while the reset pulls the anode down (the lockup bench) is held until the anode is below the sense trip and the reset has let go. Its pulse then comes up to 1.9 ns after its onset at ss_hot, for a photon just as the reset begins (1.88 ns, measured outside CI with the lockup bench's photon moved to 97% of VEX), against the 2.0 ns in which the pulse counter matches a pulse to its avalanche.
- The reset NMOS's channel charge pulls the anode 3.2% to 3.9% of VEX below ground as the reset turns off (undershoot row). The passive load brings it back over about 100 ns, so the next photon sees up to that much more excess bias.
- Power at 50 Mcount/s is 150 uW at typical, against 85 uW on the first schematic, because the release and detection devices grew and Magic extracts 350 fF of wiring capacitance in all.
- The crossing runs are in `doc/crossings.md`.

## Layout

The front end is one cell of 43.8 um by 57.6 um (2522 um2), drawn by `layout/frontend.tcl` from the kit's device generators with wires placed by the script. The anode side is at the bottom: the thick-oxide devices on the anode sit together in their guard rings, with the reset NMOS at the left edge beside the ANODE pin, and the VEX, VDD thick-oxide and thin-oxide wells apart. The logic side is above: the hold-off's starving PMOS has a dummy at each end and the ramp detector beside it, and the two MIM capacitors of the hold-off sit over the logic. DET, RST, GOFF, VDD and VSS cross a short channel between the two. The picture below is drawn by `make layout-picture` from the built GDS; it is generated and committed with `layout/render.py`.

![Layout](frontend_layout.png)

## Move to SKY130

Baoqen takes its front end and its three modes from J. Liu, W. Jiang, S. Kumar and M. J. Deen, "Time-Controlled SPAD Receivers in Optical Wireless Communication System" (Section II), which was designed and measured in a 65 nm CMOS process. The move to SKY130 changed the following.

- The reference quenches on the cathode side (node V_C of its Fig. 1). Baoqen quenches on the anode, with the cathode on the high-voltage supply.
- The excess bias is set by VEX (3.0 to 3.6 V) on g5v0d10v5 devices, while logic and the hold-off stay on 1.8 V. Level shifters carry RST and GOFF to VEX.
- The reference's hold-off is a voltage-controlled inverter and a Schmitt trigger after a fixed 0.8 ns delay. Baoqen's is a current-starved inverter with a pfet_01v8_lvt starving device and a MIM capacitor, and the reset is self-timed by DET instead of a fixed delay.
- The reference adds two transistors in the cathode path for each of the clock-driven and time-gated modes. Baoqen keeps one circuit for all three modes and selects them with GATE and CRST in the pixel logic (REQ, ARMED and the gate-OFF pull-down on QG).
- The reference reports 2.6 ns of dead time at VCON 0 V and 10 ns at 0.7 V after layout. Baoqen's VCON range is 0.2 to 1.0 V, with 4.99 ns at 0.2 V at typical on the extracted layout (event bench, `signoff run signoff/baoqen.toml`), where dead time also waits for the reset to let go.
