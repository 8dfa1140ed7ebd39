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

def dead_time(out_times, rate, window=0.0, extension=0.0, gap_extension=0.0, gap_decay=0.0):
    """Dead time (ns) of a pixel counting Poisson arrivals at rate (per ns), from its OUT edges.

    An arrival in the re-armed window (ns) before the end of a cycle starts the next cycle at
    that end, and that cycle runs extension ns longer. Otherwise the next count follows the end
    after an exponential wait X of mean 1/rate, and its cycle runs gap_extension * exp(-X /
    gap_decay) longer, whose mean is gap_extension * rate * gap_decay / (1 + rate * gap_decay).
    With p the chance of an arrival in the window, the mean interval is the dead time plus
    p * extension plus (1 - p) times the mean wait and the mean of that addition."""
    if not rate > 0:
        raise EventError(f"the arrival rate must be positive, not {rate}")
    if not (window >= 0 and gap_extension >= 0 and gap_decay >= 0):
        raise EventError(f"the window ({window}), gap extension ({gap_extension}) and its decay "
                         f"({gap_decay}) must not be negative")
    intervals = [later - earlier for earlier, later in zip(out_times, out_times[1:])]
    if len(intervals) < MIN_INTERVALS:
        raise EventError(f"{len(intervals)} OUT intervals, fewer than {MIN_INTERVALS}")
    held = 1 - math.exp(-rate * window)
    recovered = gap_extension * rate * gap_decay / (1 + rate * gap_decay)
    return (sum(intervals) / len(intervals) - held * extension
            - (1 - held) * (1 / rate + recovered))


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
