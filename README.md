# Baoqen

Baoqen is the quench-and-reset front end of one SPAD pixel for a single-photon optical receiver in SKY130. The SPAD's cathode sits on a high-voltage supply at breakdown plus VEX, and the front end works on the anode. A long-channel NMOS load and a PMOS to VEX give a mixed passive-active quench, a thick-oxide sense stage detects the avalanche, a current-starved hold-off set by VCON times the dead time, and a 5 V NMOS resets the anode. Pixel logic on 1.8 V gives one output pulse per avalanche and adds the clock-driven and time-gated modes. The anode devices are g5v0d10v5 parts on VEX (3.3 V), which sets the excess bias, and the logic stays on VDD (1.8 V).

```
            VHV = 25 V + VEX
                 |
               SPAD (bench model)
                 |
 ANODE ---+------+-----------+--------------+
          |      |           |              |
      pquench  aquench <-QG- sense --DET--> holdoff --HOLD--> pixlogic --> OUT
      (NMOS    (PMOS to      (VEX inverter,  (VCON)             ^   |
       load)    VEX)          VDD NOR)                    GATE, CRST  |
          |                   ^  ^                                    |
          +---- resetdrv -----+  +---- NOVDD                     RST, GOFF
                (shifters, reset NMOS, gate-OFF pull-down, VDD-absent detector)
```

A SystemVerilog sequencer (`rtl/sequencer.sv`) makes GATE and CRST from the bit clock for the clock-driven and time-gated modes, and goes through the stock OpenROAD flow (`flow/`). A timed SystemVerilog model of the pixel (`model/pixel.sv`), fitted to the extracted front end at each corner, stands for the pixel in chip simulations.

The leaf blocks are xschem schematics in `xschem/`, and the top (`spice/frontend.spice`) is hand-written SPICE. The whole front end is drawn as one Magic cell by `layout/frontend.tcl`, which stands the logic side (`layout/logic.tcl`) directly on the anode side (`layout/anode.tcl`). Both place and wire their devices from size tables, with the shapes and vias of `layout/draw.tcl`. The drawn cell is 2084 um2 (46.7 um by 44.6 um, `frontend.area_um2` from `signoff run signoff/frontend.toml` on this revision). The datasheet is `doc/datasheet.md`.

![Layout of the front end](doc/frontend_layout.png)

## Results

Every transistor figure below comes from the extracted layout (Magic, capacitance only), and every figure comes from one run of `signoff run signoff/baoqen.toml` on this revision, which is the run that CI makes. The release row and the area come from the run of `signoff run signoff/frontend.toml`, which also checks DRC and LVS. The bench that made each row is named in the first column, and the last column says what it simulates. Rows without corners run once and are shown under tt.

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

The design is held to goals tighter than the specification, which the same run checks: dead time at VCON 0.2 V at most 4.5 ns at tt (4.27) and at most 7.0 ns at every corner (6.63 at ss_hot), the VCON ratio at least 3.3 at every corner (3.41 at ff_hot), and a drawn cell of at most 2100 um2 (2084, `signoff/frontend.toml`). All four are met.

Dead time runs from the avalanche onset to the later of the anode back within 5% of VEX and the reset NMOS gate below 20% of VEX. In the clocked, gated and gateshort benches GATE and CRST come from the sequencer that the flow routed, as a netlist of kit cells. The planted faults of the hold-off timer (two rows), the sense stage's VEX-absent detector, the sequencer and the layout are each caught by their rows. Two planted sense-stage slips that the drawn layout does not let through to the simulation are listed as misses in `signoff/pending`, beside the pixel row, which is not built yet. The crossings of the supply, temperature and process ranges are recorded in `doc/crossings.md`, the OOK record of the model in `doc/ook.md`, and the datasheet in `doc/datasheet.md`.

## Set-up

The project needs the tools of this machine: ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys (with its built-in read_slang), OpenROAD with its stock flow under `$FLOW_HOME`, Python 3, make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. `make plots` alone also takes matplotlib from the package registry, into `build/venv`.

Run the photon burst at the typical corner, which prints the avalanches and the output pulses:

```
make && signoff sim signoff/baoqen.toml burst --corner tt
```

`make` builds the leaf netlists, the front end's netlist for LVS, the layout (`build/layout/frontend.gds`), the sequencer's run through the stock OpenROAD flow (`build/flow`) and its routed netlist as a SPICE netlist of kit cells (`build/rtl/sequencer.spice`). Outside CI, `make layout-picture` redraws the layout picture, `make crossings` runs the benches at the crossings, `make ook` prints the OOK record of the model, and, after a whole run of `make signoff`, `make model-table` and `make plots` write `model/corners.csv` and the datasheet's curves from that run.

Run the tests (the SPAD model's test, the tests of our own measures and netlist writer, the model's own checks, and `signoff run` on every configuration in `signoff/`):

```
make test
```
