# OOK record on the pixel model

The record runs one pixel of the SystemVerilog model (`model/pixel.sv`) under the sequencer (`rtl/sequencer.sv`), which makes GATE and CRST from the bit clock. An on-off keyed signal of seeded random bits drives the photon rate, which changes at each bit start. Each OUT pulse is given to the bit in which its avalanche started, that is its rising edge less the onset-to-OUT time of the table row. The record comes from the model, not from transistors, and is run outside CI.

## Settings

We take the settings of "Time-Controlled SPAD Receivers in Optical Wireless Communication System" (J. Liu, W. Jiang, S. Kumar, M. J. Deen, IEEE Photonics Journal, 2023), Section III, where they apply to one pixel.

| Setting | Value |
|---|---|
| Dead time | 10 ns, VCON 0.688 V on the tt row of `model/corners.csv` |
| Bit length | 15 ns for free-running against clock-driven, 5 ns for time-gated against free-running |
| Photon rate of a 1 | 0.297 photons/ns at the pixel (9 nW on a 64-pixel array at 420 nm) |
| Photon rate of a 0 | none |
| PDP | 0.38 |
| DCR | 1e-4 counts/ns |
| Time-gated window | one bit in each four-bit frame (WIDTH 0, PHASE 0), and only those bits are counted |
| Bits counted in each case | 10,000 |

The PDP and the array that sets the photon rate are the reference's detection efficiency, pixel count and wavelength. The DCR and the dark 0 are our own choices.

## Results

Counts per bit, with the mean and variance of the model against the reference's equations. For the clock-driven and time-gated modes the reference value is the count distribution of a window that opens on a ready pixel, equations (1) and (2). For free-running it is equation (5) for an unbroken run of the same symbol.

| Mode | Bit (ns) | Bit value | Bits | Mean | Variance | Reference mean | Reference variance | Reference |
|---|---|---|---|---|---|---|---|---|
| free-running | 15 | 1 | 5061 | 0.8868 | 0.3139 | 0.7960 | 0.1624 | (5), unbroken run |
| free-running | 15 | 0 | 4939 | 0.0016 | 0.0016 | 0.0015 | 0.0015 | (5), unbroken run |
| clock-driven | 15 | 1 | 5061 | 0.9303 | 0.3088 | 0.9273 | 0.2887 | (2), whole bit |
| clock-driven | 15 | 0 | 4939 | 0.0016 | 0.0016 | 0.0015 | 0.0015 | (2), whole bit |
| free-running | 5 | 1 | 5061 | 0.3353 | 0.2229 | 0.2653 | 0.1949 | (5), unbroken run |
| free-running | 5 | 0 | 4939 | 0.0004 | 0.0004 | 0.0005 | 0.0005 | (5), unbroken run |
| time-gated | 5 | 1 | 5026 | 0.3450 | 0.2260 | 0.3365 | 0.2233 | (2), 3.63 ns window |
| time-gated | 5 | 0 | 4974 | 0.0006 | 0.0006 | 0.0004 | 0.0004 | (2), 3.63 ns window |

- Clock-driven counts more 1s per bit than free-running at 15 ns (0.930 against 0.887), as the reference finds, because no cycle runs on into the next bit.
- Clock-driven agrees with (2) within 0.4%. A cycle that spans the bit start ends 1.24 ns after the CRST edge (`crst_to_ready_ns`), not at the edge, which loses counts, and a photon in the 0.52 ns before that ready (`rearm_to_ready_ns`) is held and counted at it, which wins them back.
- Free-running counts more than (5) after a 0, since such a 1 starts on a ready pixel. The variance grows for the same reason, because the count of a 1 then depends on the bit before it.
- Time-gated agrees with (2) within 2.6% once the window is cut to the span in which a count can happen. The pixel is ready 1.21 ns after gate-ON (`gate_to_ready_ns`), a photon in the 0.52 ns before that is held and counted at it (`rearm_to_ready_ns`), and an avalanche gives a pulse only if DET rises before GATE falls, 0.69 ns after its onset (`onset_to_det_ns`). That leaves 3.63 ns of the 5 ns bit. The model counts 2.5% more than (2) in this mode, and the cause of the difference was not looked into.

## Running it

```
make ook
```

The command compiles `model/ook_tb.sv` with the sequencer and the model in Icarus and prints the table above. The figures here come from its run on this revision, with `model/corners.csv` as committed.
