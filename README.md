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

The leaf blocks are xschem schematics in `xschem/`, and the top (`spice/frontend.spice`) is hand-written SPICE. The datasheet is `doc/datasheet.md`.

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet), in one run of `signoff run signoff/baoqen.toml` on this revision, which is the run that CI makes. The bench that made each row is named in the first column.

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Dead time at VCON 0.2 V (event), ns | at most 10 | 3.95 | 5.61 | 6.33 | 3.40 |
| Dead time at VCON 0.2 V, stretch (event), ns | at most 5 at tt | 3.95 | | | |
| Dead time ratio, VCON 1.0 V over 0.2 V (sweep) | at least 3 | 10.1 | 187 | 20.7 | 3.93 |
| Smallest dead-time step over the VCON sweep (sweep), ns | at least 0.01 at tt | 1.28 | 3.43 | 2.74 | 0.61 |
| Onset to output edge (event), ns | at most 1.5 | 0.72 | 1.09 | 1.03 | 0.58 |
| Reset start to anode armed (event), ns | at most 3 | 0.67 | 0.70 | 0.93 | 0.62 |
| Photon burst, count error (burst) | 0 | 0 | 0 | 0 | 0 |
| Gated mode, false pulses (gated) | 0 | 0 | 0 | 0 | 0 |
| Start-up in either ramp order, count error (startup) | 0 | 0 | 0 | 0 | 0 |
| Dead-time sigma over mean at VCON 0.6 V, 50 samples (mismatch) | at most 4% at tt | 0.92% | | | |
| Power at 50 Mcount/s (power), uW | at most 350 at tt | 85.3 | | | |
| Clock-driven at VCON 1.0 V, count error (clocked) | 0 | 0 | 0 | 0 | 0 |
| Photon during the reset, count error (lockup) | 0 | 0 | 0 | 0 | 0 |
| GATE falling across a reset, count error (gatefall) | 0 | 0 | 0 | 0 | 0 |

The specification sets dead time, onset, reset and power on the extracted layout. Until the front end is drawn they are judged on the schematic, and that item stands in `signoff/pending` with the other parts not built yet: the SystemVerilog pixel model and its agreement and rate rows, the OOK record, the sequencer with its benches and flow, the layout, the crossing runs and three of the planted faults.

## Set-up

The project needs the tools of this machine: ngspice 45, xschem, Python 3, make, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a last line of SIGNOFF PASS from `signoff` is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the photon burst at the typical corner, which prints the avalanches and the output pulses:

```
make netlists && signoff sim signoff/baoqen.toml burst --corner tt
```

Run the tests (the SPAD model's test, the tests of the pulse counter, and `signoff run` on every configuration in `signoff/`):

```
make test
```
