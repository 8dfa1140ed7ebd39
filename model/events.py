import math
from pathlib import Path

MIN_INTERVALS = 20


class EventError(Exception):
    pass


# RECORD
# An events file written by the model's testbenches holds one event a line:
#   out TIME                          an OUT rising edge (ns)
#   bit INDEX VALUE START COUNTED     a bit of the OOK record (start in ns, COUNTED 0 or 1)
#   span_ns TIME                      the end of the run, once, last

def read_events(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise EventError(f"{path}: cannot read ({error.strerror})")
    events = {"out": [], "bits": [], "span": None}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if events["span"] is not None:
            raise EventError(f"{path}:{number}: a line after the end of the run")
        try:
            if fields[0] == "out" and len(fields) == 2:
                events["out"].append(finite(fields[1]))
            elif fields[0] == "bit" and len(fields) == 5:
                index, value, counted = int(fields[1]), int(fields[2]), int(fields[4])
                if value not in (0, 1) or counted not in (0, 1):
                    raise ValueError
                events["bits"].append((index, value, finite(fields[3]), counted))
            elif fields[0] == "span_ns" and len(fields) == 2:
                events["span"] = finite(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise EventError(f"{path}:{number}: unparsable line: {line.strip()}")
    if events["span"] is None:
        raise EventError(f"{path}: the run did not finish (no span_ns line)")
    times = events["out"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise EventError(f"{path}: OUT edges out of order")
    if times and (times[0] < 0 or times[-1] > events["span"]):
        raise EventError(f"{path}: an OUT edge outside the run")
    return events


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError
    return value


# MEASURES

def dead_time(out_times, rate):
    """Dead time (ns) of a pixel counting Poisson arrivals at rate (per ns), from its OUT edges.

    Each count follows the end of the previous cycle after an exponential wait of mean 1/rate,
    so the mean interval less 1/rate is the dead time."""
    if not rate > 0:
        raise EventError(f"the arrival rate must be positive, not {rate}")
    intervals = [later - earlier for earlier, later in zip(out_times, out_times[1:])]
    if len(intervals) < MIN_INTERVALS:
        raise EventError(f"{len(intervals)} OUT intervals, fewer than {MIN_INTERVALS}")
    return sum(intervals) / len(intervals) - 1 / rate


def count_rate(out_times, span):
    """Counts per ns over a run of span ns."""
    if not span > 0:
        raise EventError(f"the run lasted {span} ns")
    return len(out_times) / span


def bit_counts(bits, out_times, delay):
    """OUT edges in each counted bit, an edge belonging to the bit in which its onset fell.

    bits is a list of (index, value, start ns, counted) in order of start; the onset of an edge
    is delay ns before it, and a bit lasts until the next bit starts."""
    if len(bits) < 2:
        raise EventError("fewer than two bits")
    starts = [start for _, _, start, _ in bits]
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise EventError("bit starts out of order")
    counts = [0] * len(bits)
    position = 0
    for time in out_times:
        onset = time - delay
        while position + 1 < len(bits) and starts[position + 1] <= onset:
            position += 1
        if onset >= starts[0]:
            counts[position] += 1
    # the last bit has no end, so it is left out
    return [(value, counts[position]) for position, (_, value, _, counted)
            in enumerate(bits[:-1]) if counted]


def statistics(samples):
    """Mean and variance (n - 1) of a list of counts."""
    if len(samples) < 2:
        raise EventError(f"{len(samples)} samples give no variance")
    mean = sum(samples) / len(samples)
    variance = sum((sample - mean) ** 2 for sample in samples) / (len(samples) - 1)
    return mean, variance
