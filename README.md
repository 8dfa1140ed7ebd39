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

The leaf blocks are xschem schematics in `xschem/`, and the top (`spice/frontend.spice`) is hand-written SPICE. The whole front end is drawn as one Magic cell by `layout/frontend.tcl`, which stands the logic side (`layout/logic.tcl`) directly on the anode side (`layout/anode.tcl`). Both place and wire their devices from size tables, with the shapes and vias of `layout/draw.tcl`. The drawn cell is 2049 um2 (45.9 um by 44.6 um, `frontend.area_um2` from `signoff run signoff/frontend.toml` on this revision). The datasheet is `doc/datasheet.md`.

![Layout of the front end](doc/frontend_layout.png)

## Results

Every transistor figure below comes from the extracted layout (Magic, capacitance only), and every figure comes from one run of `signoff run signoff/baoqen.toml` on this revision, which is the run that CI makes. The release row comes from the run of `signoff run signoff/frontend.toml`, which also checks DRC and LVS. The bench that made each row is named in the first column, and the last column says what it simulates. Rows without corners run once and are shown under tt.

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

Dead time runs from the avalanche onset to the later of the anode back within 5% of VEX and the reset NMOS gate below 20% of VEX. In the clocked and gated benches GATE and CRST come from the synthesised sequencer, a netlist of kit cells. The planted faults of the hold-off timer, the sequencer and the layout are each caught by their rows. Two planted sense-stage slips that the drawn layout no longer lets through to the simulation are listed as misses in `signoff/pending`, which holds nothing else. The crossings of the supply, temperature and process ranges are recorded in `doc/crossings.md`, the OOK record of the model in `doc/ook.md`, and the datasheet in `doc/datasheet.md`.

## Set-up

The project needs the tools of this machine: ngspice 45, xschem, Magic, Netgen, KLayout, Icarus Verilog, Yosys (with its built-in read_slang), OpenROAD with its stock flow under `$FLOW_HOME`, Python 3, make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. `make plots` alone also takes matplotlib from the package registry, into `build/venv`.

Run the photon burst at the typical corner, which prints the avalanches and the output pulses:

```
make && signoff sim signoff/baoqen.toml burst --corner tt
```

`make` builds the leaf netlists, the front end's netlist for LVS, the layout (`build/layout/frontend.gds`), the synthesised sequencer as a netlist of kit cells (`build/rtl/sequencer.spice`) and the sequencer's run through the stock OpenROAD flow (`build/flow`). Outside CI, `make layout-picture` redraws the layout picture, `make crossings` runs the benches at the crossings, `make ook` prints the OOK record of the model, and, after a whole run of `make signoff`, `make model-table` and `make plots` write `model/corners.csv` and the datasheet's curves from that run.

Run the tests (the SPAD model's test, the tests of our own measures and netlist writer, the model's own checks, and `signoff run` on every configuration in `signoff/`):

```
make test
```
