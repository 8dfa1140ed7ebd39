# Baoqen SPAD front end

## Design

Baoqen quenches and resets one SPAD from its anode. The cathode is held at breakdown plus VEX (25 V + 3.3 V), so an idle pixel has its anode at ground and 3.3 V of excess bias across the SPAD. An avalanche charges the anode through the SPAD's series resistance against the passive load (pquench). The sense stage's VEX inverter trips at about 0.4 VEX and pulls QG low, which turns on the quench PMOS (aquench). The PMOS finishes the rise and holds the anode at VEX, where the SPAD sits at breakdown and the avalanche stops. The sense stage's second inverter reports the detection on DET in the 1.8 V domain.

DET starts the hold-off. A pfet_01v8_lvt with its gate on VCON starves the charge of a MIM capacitor, so the hold-off grows as VCON rises. When it expires, HOLD asserts RST, and the reset driver turns on a 12 um NMOS that pulls the anode back to ground against the quench PMOS. Once the sense stage flips back, DET falls, HOLD clears at once, and RST ends. The reset is self-timed by DET, so dead time (avalanche onset to the anode back below 5% of VEX) is the sum of the detection, the hold-off and the reset.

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

While GATE is low, GOFF pulls QG low and the quench PMOS holds the anode at VEX, so no avalanche can start. ARMED clears as GATE falls, before the forced quench raises DET, so entering gate-OFF gives no pulse. A photon is due a pulse if it arrives at least 1 ns before GATE falls, or once the anode is armed again after gate-ON. GATE falling during a reset cuts the reset short. The gatefall bench sweeps this case and gives one pulse per avalanche at all four corners.

## Supply sequencing

Either supply may come up first. While VDD is missing, a detector on VEX (NOVDD) holds the reset NMOS off, presets the level shifters, pulls QG low and holds DET low, so the anode is parked at VEX with the SPAD at breakdown. While VEX is missing, a detector in the sense stage holds DET low. GATE must stay low until both supplies are up, so that ARMED clears. The startup bench ramps each order with each early latch started in both states.

## Blocks

The reasons below are the design targets of each block. The figures in them (trip point, load current, spread, DET to OUT) come from testbenches of the blocks on the schematic, run while they were designed, and not from the project's benches.

| Block | Main devices | Reason |
|---|---|---|
| pquench | nfet_g5v0d10v5 W 0.42 L 10, gate on VDD | under 5 uA at ANODE = VEX at ff_hot |
| aquench | pfet_g5v0d10v5 W 1 | finishes the rise, weak enough for the reset NMOS to overpower |
| sense | VEX inverter P 1.5 / N 2, VDD NOR with the VEX-absent and NOVDD pull-downs | trip near 0.4 VEX |
| holdoff | starving pfet_01v8_lvt W 2 L 4, 3 x 3 um MIM timing capacitor, lvt ramp detector, 10 x 10 um MIM from VCON to VDD | 8 um2 of starving gate for matching, spread from slow to ff_hot held to 2 times |
| resetdrv | two VDD-to-VEX shifters, reset nfet_g5v0d10v5 W 12 (2 fingers), gate-OFF pull-down W 2, VDD-absent detector | reset holds the anode 0.2 V below the trip against a full avalanche and the quench PMOS |
| pixlogic | thin-oxide static CMOS: ARMED latch, REQ flop with clear on DET low, RST and OUT gates | DET to OUT about 0.1 ns at tt |

## Dead time against VCON

The sweep bench, one photon at each VCON, schematic, from `signoff run signoff/baoqen.toml` on this revision (ns).

| Corner | 0.2 V | 0.4 V | 0.6 V | 0.8 V | 1.0 V |
|---|---|---|---|---|---|
| tt | 3.95 | 5.23 | 8.15 | 15.6 | 40.0 |
| ss_cold (1.62 V, VEX 3.6 V, -20 C) | 5.61 | 9.05 | 19.9 | 75.7 | 1047 |
| ss_hot (1.62 V, VEX 3.0 V, 85 C) | 6.34 | 9.09 | 15.8 | 36.0 | 131 |
| ff_hot (1.98 V, VEX 3.6 V, 85 C) | 3.40 | 4.01 | 5.23 | 7.78 | 13.4 |

The starving device runs from strong inversion at VCON 0.2 V into weak inversion at 1.0 V, so the range widens sharply at the cold slow corner. The ratio of 1.0 V to 0.2 V is narrowest at ff_hot (3.93 against the limit of 3). The specification's results at every corner are in the README.

## Notes for users

The first two notes come from testbenches of the anode-side blocks run while they were designed, and the third from one of the hold-off, all on the schematic. None of those testbenches is among the project's benches.

- The reset NMOS is released 0.7 to 1.2 ns after RST falls, because the rising side of the shifter latch is a weak PMOS. A photon in that window starts an avalanche that is held down until the release, so its pulse comes late but is still counted once. In the burst and lockup benches at ss_hot (`signoff run`), such a pulse came 3.2 to 3.3 ns after its onset.
- Gate feed-through pulls the anode to about -0.11 V as the reset NMOS turns off. The passive load brings it back over about 100 ns. Dead time is not affected.
- At the sf crossing at -20 C the hold-off at VCON 1.0 V was 2.7 us. That is close to the 3 us at which the sweep bench stops. The crossing runs are not yet part of the recorded results.

## Move to SKY130

Baoqen takes its front end and its three modes from J. Liu, W. Jiang, S. Kumar and M. J. Deen, "Time-Controlled SPAD Receivers in Optical Wireless Communication System" (Section II), which was designed and measured in a 65 nm CMOS process. The move to SKY130 changed the following.

- The reference quenches on the cathode side (node V_C of its Fig. 1). Baoqen quenches on the anode, with the cathode on the high-voltage supply.
- The excess bias is set by VEX (3.0 to 3.6 V) on g5v0d10v5 devices, while logic and the hold-off stay on 1.8 V. Level shifters carry RST and GOFF to VEX.
- The reference's hold-off is a voltage-controlled inverter and a Schmitt trigger after a fixed 0.8 ns delay. Baoqen's is a current-starved inverter with a pfet_01v8_lvt starving device and a MIM capacitor, and the reset is self-timed by DET instead of a fixed delay.
- The reference adds two transistors in the cathode path for each of the clock-driven and time-gated modes. Baoqen keeps one circuit for all three modes and selects them with GATE and CRST in the pixel logic (REQ, ARMED and the gate-OFF pull-down on QG).
- The reference reports 2.6 ns of dead time at VCON 0 V and 10 ns at 0.7 V after layout. Baoqen's VCON range is 0.2 to 1.0 V, with 3.95 ns at 0.2 V at typical on the schematic (event bench, `signoff run signoff/baoqen.toml`).
