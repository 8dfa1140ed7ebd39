import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import deadtime  # noqa: E402
from pulses import NS, InputError, Record  # noqa: E402
from timing import RELEASED_FRACTION, SWEEP_VCON, crossing, cycle, supply  # noqa: E402
from model import REARMED_MARGIN  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SWEEP_VOLTS = [0.2, 0.4, 0.6, 0.8, 1.0]
CYCLE_TRACES = [("anode", "ANODE"), ("qg", "QG"), ("det", "DET"), ("hold", "HOLD"),
                ("rst", "RST"), ("out", "OUT")]
CYCLE_WINDOW = (4 * NS, 12 * NS)


# DEAD TIME AGAINST VCON

def deadtime_plot(run, png):
    figure, axes = plt.subplots(figsize=(5.2, 3.6), dpi=110)
    for corner in CORNERS:
        columns = ["time", "vex"] + [f"{name}{pixel + 1}" for pixel in range(len(SWEEP_VCON))
                                     for name in ("iav", "anode", "rstx")]
        record = Record(run / "sweep" / corner / "sweep.dat", columns)
        dead = [cycle(record, str(pixel + 1))["dead"] / NS for pixel in range(len(SWEEP_VCON))]
        row = deadtime.read_table(run / "model" / corner / "model_row.csv")[corner]
        volts = [0.2 + 0.01 * step for step in range(81)]
        line, = axes.semilogy(volts, [deadtime.dead_time(vcon, row) for vcon in volts],
                              linewidth=1, label=corner)
        axes.semilogy(SWEEP_VOLTS, dead, marker="o", linestyle="none", color=line.get_color())
    axes.axhline(10, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("VCON (V)")
    axes.set_ylabel("dead time (ns)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


# ONE CYCLE AT TYPICAL

def cycle_plot(run, png):
    record = Record(run / "event" / "tt" / "event.dat",
                    ["time", "iav", "rstx", "vex"] + [name for name, _ in CYCLE_TRACES])
    times = cycle(record)
    ready = times["onset"] + times["dead"]
    vex = supply(record, "vex")
    reset = crossing(record, record["rstx"], RELEASED_FRACTION * vex, True, times["onset"],
                     "the reset")
    rearmed = crossing(record, record["anode"], vex - REARMED_MARGIN, False, reset,
                       "the anode re-arming")
    marks = [(times["onset"], "onset", "center"), (rearmed, "re-armed", "right"),
             (ready, "ready", "left")]
    start, stop = CYCLE_WINDOW
    kept = [index for index, time in enumerate(record.time) if start <= time <= stop]
    if len(kept) < 10:
        raise InputError(f"{record.name}: too few points between {start / NS:g} and {stop / NS:g} ns")
    time = [record.time[index] / NS for index in kept]

    figure, rows = plt.subplots(len(CYCLE_TRACES), 1, sharex=True, figsize=(5.2, 5.6), dpi=110)
    for axes, (name, label) in zip(rows, CYCLE_TRACES):
        axes.plot(time, [record[name][index] for index in kept], linewidth=1)
        for moment, _, _ in marks:
            axes.axvline(moment / NS, color="grey", linestyle=":", linewidth=0.8)
        axes.set_ylabel(f"{label} (V)", fontsize=8)
        axes.tick_params(labelsize=7)
        axes.grid(True, linewidth=0.3)
    for moment, text, side in marks:
        rows[0].annotate(text, (moment / NS, 1.02), xycoords=("data", "axes fraction"),
                         ha=side, va="bottom", fontsize=7)
    rows[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(arguments):
    if len(arguments) != 2:
        print("usage: plots.py RUN_SPEC_DIR OUTPUT_DIR", file=sys.stderr)
        return 2
    run, output = Path(arguments[0]), Path(arguments[1])
    try:
        deadtime_plot(run, output / "deadtime_vcon.png")
        cycle_plot(run, output / "cycle_tt.png")
    except (InputError, deadtime.TableError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
