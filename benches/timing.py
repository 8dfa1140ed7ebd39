#!/usr/bin/env python3
import sys

from pulses import NS, InputError, Record, report

ONSET_CURRENT = 100e-6      # A
ARMED_FRACTION = 0.05       # of VEX
RELEASED_FRACTION = 0.20    # of VEX, on the reset NMOS gate
PARKED_MARGIN = 0.1         # V below VEX, where the SPAD no longer latches an avalanche
UNDERSHOOT_WINDOW = 20 * NS
SWEEP_VCON = ["0v2", "0v4", "0v6", "0v8", "1v0"]


# CROSSINGS

def crossing(record, values, level, rising, after, what):
    for index in range(1, len(record.time)):
        if record.time[index] <= after:
            continue
        before, now = values[index - 1] - level, values[index] - level
        if (before <= 0 < now) if rising else (before > 0 >= now):
            start, end = record.time[index - 1], record.time[index]
            return max(after, start + (end - start) * before / (before - now))
    raise InputError(f"{record.name}: {what} never happens after {after / NS:.3f} ns")


def supply(record, name):
    value = record[name][0]
    if value <= 0:
        raise InputError(f"{record.name}: {name} is {value} V at time zero")
    return value


# DEAD TIME
# A photon that lands while the reset still holds an armed anode is seen only at the release,
# so the cycle ends at the later of the two.

def cycle(record, suffix=""):
    vex = supply(record, "vex")
    anode, gate = record["anode" + suffix], record["rstx" + suffix]
    # a run that starts anywhere but idle has no meaningful cycle
    if anode[0] >= ARMED_FRACTION * vex or gate[0] >= RELEASED_FRACTION * vex:
        raise InputError(f"{record.name}: the pixel{suffix} is not idle at time zero "
                         f"(anode {anode[0]:.3f} V, reset gate {gate[0]:.3f} V)")
    onset = crossing(record, record["iav" + suffix], ONSET_CURRENT, True, record.time[0],
                     "the avalanche onset")
    armed = crossing(record, anode, ARMED_FRACTION * vex, False, onset, "the anode arming")
    # the reset gate rises after the onset, so its first fall below 20% is the release
    risen = crossing(record, gate, RELEASED_FRACTION * vex, True, onset, "the reset")
    released = crossing(record, gate, RELEASED_FRACTION * vex, False, risen,
                        "the reset release")
    return {"onset": onset, "armed": armed, "released": released,
            "dead": max(armed, released) - onset}


def undershoot_pct(record, armed):
    if record.time[-1] < armed + UNDERSHOOT_WINDOW:
        raise InputError(f"{record.name}: the record ends before {UNDERSHOOT_WINDOW / NS:g} ns "
                         f"after the anode arms")
    lowest = min(level for time, level in zip(record.time, record["anode"])
                 if armed <= time <= armed + UNDERSHOOT_WINDOW)
    return max(0.0, -lowest) / supply(record, "vex") * 100


# BENCHES

def event(record):
    vdd = supply(record, "vdd")
    times = cycle(record)
    out = crossing(record, record["out"], vdd / 2, True, times["onset"], "the output edge")
    reset = crossing(record, record["rst"], vdd / 2, True, times["onset"], "the reset start")
    return {"onset_ns": (out - times["onset"]) / NS,
            "recover_ns": (times["armed"] - reset) / NS,
            "release_ns": (times["released"] - times["armed"]) / NS,
            "tdead_ns": times["dead"] / NS,
            "undershoot_pct": undershoot_pct(record, times["armed"])}


def sweep(record):
    dead = [cycle(record, str(pixel + 1))["dead"] / NS for pixel in range(len(SWEEP_VCON))]
    figures = {f"tdead_{vcon}_ns": value for vcon, value in zip(SWEEP_VCON, dead)}
    figures["ratio"] = dead[-1] / dead[0]
    figures["min_step_ns"] = min(later - earlier for earlier, later in zip(dead, dead[1:]))
    return figures


def mismatch(record):
    return {"tdead_ns": cycle(record)["dead"] / NS}


# The forced quench must bring an idle anode up to VEX once GATE falls, or a photon in
# gate-OFF still starts an avalanche. DET must rise well inside the shortest gate-OFF, so
# that gate-ON finds the pixel detected and resets it before it arms.
def gateoff(record):
    vdd, vex = supply(record, "vdd"), supply(record, "vex")
    if record["anode"][0] >= ARMED_FRACTION * vex:
        raise InputError(f"{record.name}: the anode is not idle at time zero "
                         f"({record['anode'][0]:.3f} V)")
    if record["det"][0] >= vdd / 2:
        raise InputError(f"{record.name}: DET is high at time zero ({record['det'][0]:.3f} V)")
    fall = crossing(record, record["gate"], vdd / 2, False, record.time[0], "the GATE fall")
    detected = crossing(record, record["det"], vdd / 2, True, fall, "the DET rise")
    parked = crossing(record, record["anode"], vex - PARKED_MARGIN, True, fall,
                      "the anode parked at VEX")
    return {"det_ns": (detected - fall) / NS, "park_ns": (parked - fall) / NS}


COLUMNS = {
    "event": ["time", "iav", "anode", "rstx", "out", "rst", "vdd", "vex"],
    "sweep": ["time", "vex"] + [f"{name}{pixel + 1}" for pixel in range(len(SWEEP_VCON))
                                for name in ("iav", "anode", "rstx")],
    "mismatch": ["time", "iav", "anode", "rstx", "vex"],
    "gateoff": ["time", "gate", "anode", "det", "vdd", "vex"],
}
BENCHES = {"event": event, "sweep": sweep, "mismatch": mismatch, "gateoff": gateoff}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in BENCHES:
        print(f"usage: timing.py {{{','.join(BENCHES)}}} FILE", file=sys.stderr)
        return 2
    bench, path = arguments
    try:
        figures = BENCHES[bench](Record(path, COLUMNS[bench]))
    except InputError as error:
        print(f"timing.py: {error}", file=sys.stderr)
        return 2
    report({name: f"{value:.6g}" for name, value in figures.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
