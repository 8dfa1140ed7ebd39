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

The leaf blocks are xschem schematics in `xschem/`, and the top (`spice/frontend.spice`) is hand-written SPICE. The whole front end is drawn as one Magic cell by `layout/frontend.tcl`, which places the anode side (`layout/anode.tcl`) below the logic side (`layout/logic.tcl`) and wires them across a short channel. The drawn cell is 2522 um2 (43.8 um by 57.6 um, `frontend.area_um2` in the run below). The datasheet is `doc/datasheet.md`.

![Layout of the front end](doc/frontend_layout.png)

## Results

Every figure below comes from the extracted layout (Magic, capacitance only), in one run of `signoff run signoff/baoqen.toml` on this revision, which is the run that CI makes. The release row comes from the run of `signoff run signoff/frontend.toml`, which also checks DRC and LVS. The bench that made each row is named in the first column.

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Dead time at VCON 0.2 V (event), ns | at most 10 | 4.99 | 7.18 | 7.89 | 4.23 |
| Dead time at VCON 0.2 V, stretch (event), ns | at most 5 at tt | 4.99 | | | |
| Dead time ratio, VCON 1.0 V over 0.2 V (sweep) | at least 3 | 9.22 | 169 | 19.0 | 3.67 |
| Smallest dead-time step over the VCON sweep (sweep), ns | at least 0.01 at tt | 1.47 | | | |
| Onset to output edge (event), ns | at most 1.5 | 0.79 | 1.00 | 1.06 | 0.69 |
| Reset start to anode armed (event), ns | at most 3 | 0.76 | 0.95 | 1.08 | 0.67 |
| Anode armed to reset released (event, `frontend.toml`), ns | at most 0.5 | 0.21 | 0.31 | 0.31 | 0.16 |
| Anode undershoot after the reset (event), % of VEX | at most 5 | 3.85 | 3.19 | 3.87 | 3.69 |
| Photon burst, count error (burst) | 0 | 0 | 0 | 0 | 0 |
| Gated mode, false pulses (gated) | 0 | 0 | 0 | 0 | 0 |
| Start-up in either ramp order, count error (startup) | 0 | 0 | 0 | 0 | 0 |
| Dead-time sigma over mean at VCON 0.6 V, 50 samples (mismatch) | at most 4% at tt | 0.74% | | | |
| Power at 50 Mcount/s (power), uW | at most 350 at tt | 150 | | | |
| Clock-driven at VCON 1.0 V, count error (clocked) | 0 | 0 | 0 | 0 | 0 |
| Photon during the reset, count error (lockup) | 0 | 0 | 0 | 0 | 0 |
| GATE falling across a reset, count error (gatefall) | 0 | 0 | 0 | 0 | 0 |

Dead time runs from the avalanche onset to the later of the anode back within 5% of VEX and the reset NMOS gate below 20% of VEX. The rows of the SystemVerilog pixel model, its rate test, the sequencer and its flow are not built yet and stand in `signoff/pending`, with the OOK record, the planted faults still to come, and two planted sense-stage slips that the drawn layout no longer lets through to the simulation (listed as misses). The crossings of the supply, temperature and process ranges are recorded in `doc/crossings.md`.

## Set-up

The project needs the tools of this machine: ngspice 45, xschem, Magic, Netgen, KLayout, Python 3, make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the photon burst at the typical corner, which prints the avalanches and the output pulses:

```
make && signoff sim signoff/baoqen.toml burst --corner tt
```

`make` builds the leaf netlists, the front end's netlist for LVS and the layout (`build/layout/frontend.gds`). `make layout-picture` redraws the picture above from it, and `make crossings` runs the benches at the crossings outside CI.

Run the tests (the SPAD model's test, the tests of the pulse counter and the timing measure, and `signoff run` on every configuration in `signoff/`):

```
make test
```
