#!/usr/bin/env python3
import math
import sys
from pathlib import Path

NS = 1e-9

ONSET_CURRENT = 100e-6      # A
PHOTON_LEVEL = 0.5          # V
ARMED_FRACTION = 0.05       # of VEX
HOLDOFF_FRACTION = 0.95     # of VEX
MISSING_FRACTION = 0.10     # of the largest supply value in the record
LEAKAGE_LIMIT = 10e-6       # A

RELEASED_FRACTION = 0.20    # of VEX, on the reset NMOS gate

# An avalanche that starts while the reset still holds an armed anode shows only once the reset
# lets go, so its pulse may come as late as the release (0.5 ns) plus the onset (1.5 ns) limits.
MATCH_WINDOW = 2.0 * NS
AVALANCHE_WINDOW = 0.3 * NS
REARM_WINDOW = 3 * NS
# A photon is due only if GATE falls at least the release lag plus the slow onset-to-DET time
# after it.
GATE_MARGIN = 1.5 * NS
DECIDED_AFTER = 1.5 * NS
LEAKAGE_WINDOW = 10 * NS
PRESET_PREFIX = "want_"
PRESET_TOLERANCE = 0.10     # of the larger supply

COUNT_COLUMNS = ["time", "out", "iav", "ph", "anode", "vdd", "vex"]
COLUMNS = {
    "burst": COUNT_COLUMNS,
    "clocked": COUNT_COLUMNS + ["crst", "gate"],
    "gated": ["time", "out", "iav", "ph", "anode", "rstx", "gate", "vdd", "vex"],
    "gateshort": ["time", "out", "iav", "ph", "anode", "rstx", "gate", "vdd", "vex"],
    "startup": COUNT_COLUMNS + ["ivex", "ihv"],
    "power": COUNT_COLUMNS + ["ivdd", "ivex"],
}


class InputError(Exception):
    pass


# RECORD

class Record:
    def __init__(self, path, required, presets=False):
        self.name = Path(path).name
        try:
            lines = Path(path).read_text().splitlines()
        except OSError as error:
            raise InputError(f"{path}: cannot read ({error.strerror})")

        numbered = [(index + 1, line.split()) for index, line in enumerate(lines) if line.strip()]
        if not numbered:
            raise InputError(f"{path}: empty record")
        header = numbered[0][1]
        if len(set(header)) != len(header):
            raise InputError(f"{path}: repeated column name in the header")
        if presets:
            # a column want_NODE holds the value that NODE was preset to
            wanted = [name for name in header if name.startswith(PRESET_PREFIX)]
            if not wanted:
                raise InputError(f"{path}: no preset column")
            required = list(required) + wanted + [name[len(PRESET_PREFIX):] for name in wanted]
        missing = [name for name in required if name not in header]
        if missing:
            raise InputError(f"{path}: missing column {', '.join(missing)}")

        rows = []
        for number, fields in numbered[1:]:
            try:
                values = list(map(float, fields))
            except ValueError:
                values = []
            # a nan or an infinity anywhere makes the sum non-finite
            if len(values) != len(header) or not math.isfinite(sum(values)):
                raise InputError(f"{path}:{number}: unparsable line")
            rows.append(values)
        if not rows:
            raise InputError(f"{path}: empty record")

        self.columns = {name: [row[position] for row in rows]
                        for name, position in ((name, header.index(name)) for name in required)}
        self.peaks = {}
        self.time = self.columns["time"]
        for index in range(1, len(self.time)):
            if self.time[index] < self.time[index - 1]:
                raise InputError(f"{path}: time runs backwards at row {index + 1}")

    def __getitem__(self, name):
        return self.columns[name]

    def at(self, values, time):
        times = self.time
        if time <= times[0]:
            return values[0]
        if time >= times[-1]:
            return values[-1]
        low, high = 0, len(times) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if times[middle] <= time:
                low = middle
            else:
                high = middle
        span = times[high] - times[low]
        if span == 0:
            return values[high]
        return values[low] + (values[high] - values[low]) * (time - times[low]) / span

    def crossings(self, margin, rising=True, from_start=False):
        # margin is the signal less its threshold, row by row
        found = [self.time[0]] if from_start and margin[0] > 0 else []
        for index in range(1, len(margin)):
            before, after = margin[index - 1], margin[index]
            if (before <= 0 < after) if rising else (before > 0 >= after):
                start, end = self.time[index - 1], self.time[index]
                if math.isinf(before) or math.isinf(after):
                    found.append(end)
                else:
                    found.append(start + (end - start) * before / (before - after))
        return found

    def largest(self, name):
        if name not in self.peaks:
            self.peaks[name] = max(self[name])
        return self.peaks[name]


# SIGNALS

# An avalanche or an OUT already under way in the first row counts from time zero.
def onsets(record):
    return record.crossings([current - ONSET_CURRENT for current in record["iav"]],
                            from_start=True)


def photons(record):
    return record.crossings([level - PHOTON_LEVEL for level in record["ph"]])


def output_pulses(record):
    # OUT counts only while VDD is present, to avoid counting noise around 0 V during a ramp.
    # An OUT already high when VDD arrives counts as a pulse at that moment.
    present = MISSING_FRACTION * record.largest("vdd")
    margin = [out - vdd / 2 if vdd >= present else -math.inf
              for out, vdd in zip(record["out"], record["vdd"])]
    return record.crossings(margin, from_start=True)


def armed(record, time):
    vex = record.at(record["vex"], time)
    if vex < MISSING_FRACTION * record.largest("vex"):
        return False
    return record.at(record["anode"], time) < ARMED_FRACTION * vex


def released(record, time):
    return record.at(record["rstx"], time) < RELEASED_FRACTION * record.at(record["vex"], time)


def gate_on(record, time):
    return record.at(record["gate"], time) > record.at(record["vdd"], time) / 2


def gate_falls(record):
    return record.crossings([gate - vdd / 2 for gate, vdd in zip(record["gate"], record["vdd"])],
                            rising=False)


def describe(time, record):
    return f"photon at {time / NS:.3f} ns in {record.name}"


# COUNTING

def match_onsets(avalanche_times, pulse_times):
    matched = set()
    missed = 0
    for index, onset in enumerate(avalanche_times):
        following = avalanche_times[index + 1] if index + 1 < len(avalanche_times) else math.inf
        for candidate, pulse in enumerate(pulse_times):
            if (candidate not in matched and onset <= pulse <= onset + MATCH_WINDOW
                    and pulse < following):
                matched.add(candidate)
                break
        else:
            missed += 1
    return missed, len(pulse_times) - len(matched)


def count(records):
    totals = {"avalanches": 0, "pulses": 0, "photons": 0, "missed": 0, "extra": 0}
    complaints = []
    for record in records:
        avalanche_times = onsets(record)
        pulse_times = output_pulses(record)
        photon_times = photons(record)
        missed, extra = match_onsets(avalanche_times, pulse_times)
        totals["avalanches"] += len(avalanche_times)
        totals["pulses"] += len(pulse_times)
        totals["photons"] += len(photon_times)
        totals["missed"] += missed
        totals["extra"] += extra

        for time in photon_times:
            if armed(record, time) and not any(abs(onset - time) <= AVALANCHE_WINDOW
                                               for onset in avalanche_times):
                complaints.append(f"{describe(time, record)} found the anode armed "
                                  f"({record.at(record['anode'], time):.3f} V) and started no "
                                  f"avalanche within {AVALANCHE_WINDOW / NS:g} ns")
        if avalanche_times and not rearmed_after(record, avalanche_times[-1]):
            complaints.append(f"the anode in {record.name} was not armed again after the "
                              f"avalanche at {avalanche_times[-1] / NS:.3f} ns")
    totals["count_error"] = totals["missed"] + totals["extra"]
    return totals, complaints


# A pixel stuck after a count sees no armed photons, so every later photon passes the first
# premise. The anode must be armed again after the last avalanche of the record.
def rearmed_after(record, time):
    present = MISSING_FRACTION * record.largest("vex")
    return any(when > time and vex >= present and anode < ARMED_FRACTION * vex
               for when, anode, vex in zip(record.time, record["anode"], record["vex"]))


def rearm_complaints(record):
    complaints = []
    vdd, vex, anode = record["vdd"], record["vex"], record["anode"]
    crst_edges = record.crossings([crst - supply / 2 for crst, supply in zip(record["crst"], vdd)])
    rearmed = record.crossings([ARMED_FRACTION * supply - level for level, supply in zip(anode, vex)])
    avalanche_times = onsets(record)
    for edge in crst_edges:
        if not gate_on(record, edge):
            continue
        # The output edge is due within 1.5 ns of the onset (the onset row). An edge earlier
        # than that may come before DET and REQ's clear release, and is left to the next one.
        earlier = [onset for onset in avalanche_times if onset <= edge]
        if earlier and edge - earlier[-1] < DECIDED_AFTER:
            continue
        if record.at(anode, edge) <= HOLDOFF_FRACTION * record.at(vex, edge):
            continue
        later = [time for time in rearmed if time > edge]
        if later and later[0] <= edge + REARM_WINDOW:
            continue
        # A photon that lands while the reset pulls the anode down starts an avalanche that the
        # reset holds, so the anode cannot arm. The reset has still begun, which is what the
        # edge must do, and the avalanche is matched to its own pulse. The SPAD latches from
        # 0.1 V below VEX, so the onset can come before the anode is below 95% of VEX, and the
        # fall is looked for over the whole window.
        pulled = any(edge < time <= edge + REARM_WINDOW and level < HOLDOFF_FRACTION * supply
                     for time, level, supply in zip(record.time, anode, vex))
        if pulled and any(edge < onset <= edge + REARM_WINDOW for onset in avalanche_times):
            continue
        complaints.append(f"CRST edge at {edge / NS:.3f} ns in {record.name} came during a "
                          f"hold-off and the anode was not armed again within "
                          f"{REARM_WINDOW / NS:g} ns")
    return complaints


# Leakage is judged as the mean magnitude over 10 ns windows, so that the charge which settles
# the latches in the first picoseconds is not taken for leakage while a sustained fight is.
def leakage_complaints(record):
    vdd_missing = MISSING_FRACTION * record.largest("vdd")
    vex_missing = MISSING_FRACTION * record.largest("vex")
    windows = {}
    for index, time in enumerate(record.time):
        windows.setdefault(int(time // LEAKAGE_WINDOW), []).append(index)
    for number in sorted(windows):
        indices = windows[number]
        lacking = sorted({name.upper() for index in indices
                          for name, limit in (("vdd", vdd_missing), ("vex", vex_missing))
                          if record[name][index] < limit})
        if not lacking:
            continue
        start = number * LEAKAGE_WINDOW
        stop = min(start + LEAKAGE_WINDOW, record.time[-1])
        if stop <= start:
            continue
        for current in ("ivex", "ihv"):
            magnitude = [abs(value) for value in record[current]]
            mean = integral(record, magnitude, start, stop) / (stop - start)
            if mean >= LEAKAGE_LIMIT:
                return [f"from {start / NS:.3f} ns to {stop / NS:.3f} ns in {record.name} "
                        f"{' and '.join(lacking)} missing and {current} averages "
                        f"{mean * 1e6:.2f} uA, over {LEAKAGE_LIMIT * 1e6:g} uA"]
    return []


# On a flat extracted netlist an .ic on a node name that no longer exists is ignored with a
# warning, so every preset node must read its preset value at time zero.
def preset_complaints(record):
    complaints = []
    tolerance = PRESET_TOLERANCE * max(record.largest("vdd"), record.largest("vex"))
    for column in record.columns:
        if not column.startswith(PRESET_PREFIX):
            continue
        node = column[len(PRESET_PREFIX):]
        wanted, found = record[column][0], record[node][0]
        if abs(found - wanted) > tolerance:
            complaints.append(f"{node} in {record.name} starts at {found:.3f} V, not at its "
                              f"preset {wanted:.3f} V")
    return complaints


def integral(record, values, start, stop):
    points = [(start, record.at(values, start))]
    points += [(time, value) for time, value in zip(record.time, values) if start < time < stop]
    points.append((stop, record.at(values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def energy(record, start, stop):
    power = [vdd * ivdd + vex * ivex for vdd, ivdd, vex, ivex
             in zip(record["vdd"], record["ivdd"], record["vex"], record["ivex"])]
    return integral(record, power, start, stop)


# A photon in gate-ON that finds the anode still high (a hold-off, or the reset after gate-ON)
# may start an avalanche as the anode falls. Its pulse is then a true count, so it is allowed
# but not required. Without an avalanche it is forbidden like a photon in gate-OFF. A photon on
# an armed anode that the reset still holds is seen only at the release, so it is optional too.
def classify(record):
    falls = gate_falls(record)
    avalanche_times = onsets(record)
    classes = []
    for time in photons(record):
        following = next((fall for fall in falls if fall > time), math.inf)
        if not gate_on(record, time):
            kind = "forbidden"
        elif armed(record, time) and released(record, time):
            kind = "due" if following - time >= GATE_MARGIN else "optional"
        elif armed(record, time):
            kind = "optional"
        elif any(abs(onset - time) <= AVALANCHE_WINDOW for onset in avalanche_times):
            kind = "optional"
        else:
            kind = "forbidden"
        classes.append((time, kind))
    return classes


# BENCHES

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value}")


def run_counting(bench, records):
    totals, complaints = count(records)
    if bench == "clocked":
        for record in records:
            complaints += rearm_complaints(record)
    if bench == "startup":
        for record in records:
            complaints += preset_complaints(record) + leakage_complaints(record)

    figures = dict(totals)
    if complaints:
        del figures["count_error"]
    report(figures)
    for complaint in complaints:
        print(f"count_error withheld: {complaint}")
    if complaints:
        return 1

    if bench != "power":
        return 0
    if totals["missed"] or totals["extra"] or totals["pulses"] != totals["photons"]:
        print(f"total_uw withheld: {totals['photons']} photons gave {totals['pulses']} pulses "
              f"({totals['missed']} avalanches missed, {totals['extra']} pulses extra)")
        return 1
    spent, span = 0.0, 0.0
    for record in records:
        times = photons(record)
        if len(times) >= 2:
            spent += energy(record, times[0], times[-1])
            span += times[-1] - times[0]
    if span <= 0:
        print("total_uw withheld: the records hold fewer than two photons each")
        return 1
    print(f"total_uw = {spent / span * 1e6:.3f}")
    return 0


# From GATE rising after a gate-OFF window to the first moment when the anode is armed and the
# reset has let go, the longest in the records. A gate-ON window is of use only once it is
# longer than this plus GATE_MARGIN. A rise whose reset a photon interrupts is left out, since
# the wait then includes that photon's own cycle.
def window_start(records):
    longest = None
    for record in records:
        avalanche_times = onsets(record)
        vdd, vex = record["vdd"], record["vex"]
        rises = record.crossings([gate - supply / 2 for gate, supply in zip(record["gate"], vdd)])
        arming = record.crossings([ARMED_FRACTION * supply - level
                                   for level, supply in zip(record["anode"], vex)])
        releases = record.crossings([level - RELEASED_FRACTION * supply
                                     for level, supply in zip(record["rstx"], vex)], rising=False)
        for rise in rises:
            if armed(record, rise):
                continue
            ready = next((time for time in arming if time > rise), None)
            if ready is not None and not released(record, ready):
                ready = next((time for time in releases if time > ready), None)
            if ready is None:
                raise InputError(f"{record.name}: the pixel never armed after GATE rose at "
                                 f"{rise / NS:.3f} ns")
            if any(rise < onset < ready for onset in avalanche_times):
                continue
            longest = max(longest or 0.0, ready - rise)
    return longest


def gated_totals(records):
    totals = {"due": 0, "optional": 0, "forbidden": 0, "pulses": 0, "false_pulses": 0}
    for record in records:
        classes = classify(record)
        pulse_times = output_pulses(record)
        for _, kind in classes:
            totals[kind] += 1
        totals["pulses"] += len(pulse_times)

        matched = set()
        unmatched_pulses = 0
        for pulse in pulse_times:
            candidates = [index for index, (time, kind) in enumerate(classes)
                          if kind != "forbidden" and index not in matched
                          and pulse - MATCH_WINDOW <= time <= pulse]
            if candidates:
                matched.add(max(candidates, key=lambda index: classes[index][0]))
            else:
                unmatched_pulses += 1
        unmatched_due = sum(1 for index, (_, kind) in enumerate(classes)
                            if kind == "due" and index not in matched)
        totals["false_pulses"] += unmatched_pulses + unmatched_due
    return totals


# Short gate-OFF windows. Each pulse is matched to the latest avalanche in the match window
# before it. A pulse with no avalanche of its own is a dark pulse, one whose avalanche started
# while GATE was low is a gate-OFF pulse, and a due photon without a pulse is missed. All three
# are false.
def gateshort_totals(records):
    totals = {"photons": 0, "avalanches": 0, "pulses": 0, "due": 0,
              "dark_pulses": 0, "gate_off_pulses": 0, "missed_due": 0}
    for record in records:
        avalanche_times = onsets(record)
        pulse_times = output_pulses(record)
        totals["photons"] += len(photons(record))
        totals["avalanches"] += len(avalanche_times)
        totals["pulses"] += len(pulse_times)

        taken = set()
        for pulse in pulse_times:
            earlier = [onset for onset in avalanche_times
                       if pulse - MATCH_WINDOW <= onset <= pulse]
            if not earlier or earlier[-1] in taken:
                totals["dark_pulses"] += 1
                continue
            taken.add(earlier[-1])
            if not gate_on(record, earlier[-1]):
                totals["gate_off_pulses"] += 1

        for time, kind in classify(record):
            if kind != "due":
                continue
            totals["due"] += 1
            if not any(time <= pulse <= time + MATCH_WINDOW for pulse in pulse_times):
                totals["missed_due"] += 1
    totals["false_pulses"] = (totals["dark_pulses"] + totals["gate_off_pulses"]
                              + totals["missed_due"])
    return totals


GATED_TOTALS = {"gated": gated_totals, "gateshort": gateshort_totals}


def run_gated(bench, records):
    try:
        start = window_start(records)
    except InputError as error:
        print(f"pulses.py: {error}", file=sys.stderr)
        return 2
    report(GATED_TOTALS[bench](records))
    if start is not None:
        print(f"window_start_ns = {start / NS:.4f}")
    return 0


def main(arguments):
    if len(arguments) < 2:
        print("usage: pulses.py BENCH FILE [FILE ...]", file=sys.stderr)
        return 2
    bench, paths = arguments[0], arguments[1:]
    if bench not in COLUMNS:
        print(f"pulses.py: unknown bench {bench}, expected one of {', '.join(COLUMNS)}",
              file=sys.stderr)
        return 2
    try:
        records = [Record(path, COLUMNS[bench], presets=bench == "startup") for path in paths]
    except InputError as error:
        print(f"pulses.py: {error}", file=sys.stderr)
        return 2

    if bench in GATED_TOTALS:
        return run_gated(bench, records)
    return run_counting(bench, records)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
