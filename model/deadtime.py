import csv
import math
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Slope factor of the starving pfet_01v8_lvt (W 2 um, L 4 um): NFACTOR of the kit's card for the
# bin that ngspice picks for it (sky130_fd_pr__pfet_01v8_lvt__model.27, L 2 to 4 um, W 1 to 3 um,
# in the pm3 files that libs.tech/ngspice/corners includes), 2.5373 at tt, ss and ff alike. With
# n held there the fit misses the ss_cold points by up to 7.4%, so n is fitted as well, and the
# fit with the card's value is only logged beside it.
CARD_SLOPE = 2.5373

COLUMNS = ["corner", "vdd", "temp", "n", "vt", "k_ns", "t_fixed_ns", "onset_to_det_ns",
           "onset_to_out_ns", "out_fall_ns", "crst_to_ready_ns", "gate_to_ready_ns",
           "rearm_to_ready_ns", "held_extension_ns", "gap_extension_ns", "gap_decay_ns"]
# out_fall_ns and held_extension_ns are differences of two cycle ends, so they may be negative
TIMES = ["k_ns", "t_fixed_ns", "onset_to_det_ns", "onset_to_out_ns", "crst_to_ready_ns",
         "gate_to_ready_ns", "rearm_to_ready_ns", "gap_extension_ns", "gap_decay_ns"]

OUT_MINIMUM = 0.2   # ns, the model's shortest OUT pulse

MIN_POINTS = 4
SLOPE_RANGE = (1.0, 8.0)
THRESHOLD_RANGE = (-1.0, 2.0)


class TableError(Exception):
    pass


# EQUATION

def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def log_term(vcon, vdd, temp, slope, threshold):
    argument = (vdd - vcon - threshold) / (2 * slope * thermal_voltage(temp))
    if argument > 40:
        return argument
    if argument < -40:
        return math.exp(argument)
    return math.log1p(math.exp(argument))


def dead_time(vcon, row):
    """Dead time in ns at vcon from a table row, as the model computes it."""
    if row["k_ns"] == 0:
        return row["t_fixed_ns"]
    term = log_term(vcon, row["vdd"], row["temp"], row["n"], row["vt"])
    if term == 0:
        return math.inf
    return row["t_fixed_ns"] + row["k_ns"] / term ** 2


def vcon_for(dead, row, low=0.0, high=None):
    """VCON at which the row gives the dead time, by bisection (dead time rises with VCON)."""
    high = row["vdd"] if high is None else high
    if not dead_time(low, row) <= dead <= dead_time(high, row):
        raise TableError(f"corner {row['corner']}: {dead} ns is outside "
                         f"{dead_time(low, row):.4g} to {dead_time(high, row):.4g} ns")
    for _ in range(100):
        middle = (low + high) / 2
        if dead_time(middle, row) < dead:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# FIT
# Least squares on the relative residuals. For a given VT and n the dead time is linear in
# T_FIXED and K, so those two are solved exactly and VT (and n) are searched.

def solve_linear(weights, terms, deads):
    """Best T_FIXED and K >= 0 for the terms 1 / ln^2, with the relative error."""
    def error(fixed, gain):
        return sum(((fixed + gain * term) / dead - 1) ** 2 for term, dead in zip(terms, deads))

    a11 = sum(weights)
    a12 = sum(weight * term for weight, term in zip(weights, terms))
    a22 = sum(weight * term * term for weight, term in zip(weights, terms))
    b1 = sum(1 / dead for dead in deads)
    b2 = sum(term / dead for term, dead in zip(terms, deads))
    candidates = [(0.0, b2 / a22 if a22 > 0 else 0.0), (b1 / a11, 0.0)]
    determinant = a11 * a22 - a12 * a12
    if determinant > 1e-12 * a11 * a22:
        fixed = (b1 * a22 - b2 * a12) / determinant
        gain = (a11 * b2 - a12 * b1) / determinant
        if fixed >= 0 and gain >= 0:
            candidates.append((fixed, gain))
    return min((error(fixed, gain), fixed, gain) for fixed, gain in candidates)


def fit_error(points, vdd, temp, slope, threshold):
    deads = [dead for _, dead in points]
    terms = []
    for vcon, _ in points:
        term = log_term(vcon, vdd, temp, slope, threshold)
        if term == 0 or not math.isfinite(1 / term ** 2):
            return math.inf, 0.0, 0.0
        terms.append(1 / term ** 2)
    weights = [1 / dead ** 2 for dead in deads]
    return solve_linear(weights, terms, deads)


def fit(points, vdd, temp, slope=None):
    """Fit T_FIXED, K and VT (and n unless slope is given) to (vcon, dead ns) points."""
    if len(points) < MIN_POINTS:
        raise TableError(f"{len(points)} points cannot fit the dead-time equation")
    for vcon, dead in points:
        if not (math.isfinite(vcon) and math.isfinite(dead) and dead > 0):
            raise TableError(f"dead time {dead} ns at VCON {vcon} V cannot be fitted")
    if len({vcon for vcon, _ in points}) != len(points):
        raise TableError("two points share one VCON")

    fixed_slope = slope is not None
    slopes = [slope] if fixed_slope else frange(*SLOPE_RANGE, 0.1)
    best = min((fit_error(points, vdd, temp, trial_slope, threshold)[0], trial_slope, threshold)
               for trial_slope in slopes for threshold in frange(*THRESHOLD_RANGE, 0.02))
    _, best_slope, best_threshold = best

    # pattern search from the best grid point
    step_slope, step_threshold = (0.0 if fixed_slope else 0.05), 0.01
    error = best[0]
    while step_threshold > 1e-7:
        moved = False
        for delta_slope, delta_threshold in ((step_slope, 0), (-step_slope, 0),
                                             (0, step_threshold), (0, -step_threshold)):
            trial_slope = best_slope + delta_slope
            trial_threshold = best_threshold + delta_threshold
            if delta_slope == 0 and delta_threshold == 0:
                continue
            if not SLOPE_RANGE[0] <= trial_slope <= SLOPE_RANGE[1]:
                continue
            trial = fit_error(points, vdd, temp, trial_slope, trial_threshold)[0]
            if trial < error:
                error, best_slope, best_threshold, moved = trial, trial_slope, trial_threshold, True
        if not moved:
            step_slope /= 2
            step_threshold /= 2

    _, fixed, gain = fit_error(points, vdd, temp, best_slope, best_threshold)
    row = {"vdd": vdd, "temp": temp, "n": best_slope, "vt": best_threshold, "k_ns": gain,
           "t_fixed_ns": fixed, "corner": ""}
    residuals = [(vcon, dead_time(vcon, row) / dead - 1) for vcon, dead in points]
    return {"n": best_slope, "vt": best_threshold, "k_ns": gain, "t_fixed_ns": fixed,
            "residuals": residuals, "worst": worst_residual(residuals)}


def worst_residual(residuals):
    """The (vcon, residual) of largest magnitude."""
    if not residuals:
        raise TableError("no residuals")
    return max(residuals, key=lambda item: abs(item[1]))


def frange(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + index * step for index in range(count + 1)]


# TABLE

def format_row(row):
    values = []
    for column in COLUMNS:
        value = row[column]
        values.append(value if column == "corner" else f"{value:.6g}")
    return values


def write_table(path, rows, first_line=None):
    with open(path, "w", newline="") as handle:
        if first_line:
            handle.write(f"# {first_line}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(format_row(row))


def read_table(path):
    """Rows of a table by corner, checked as the model checks them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: cannot read ({error.strerror})")
    lines = [line for line in lines if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise TableError(f"{path}: empty table")
    reader = csv.reader(lines)
    header = [name.strip() for name in next(reader)]
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)}")
    rows = {}
    for fields in reader:
        if len(fields) != len(header):
            raise TableError(f"{path}: a row of {len(fields)} fields against {len(header)} "
                             f"columns")
        named = dict(zip(header, (field.strip() for field in fields)))
        row = {"corner": named["corner"]}
        for column in COLUMNS[1:]:
            try:
                row[column] = float(named[column])
            except ValueError:
                raise TableError(f"{path}, corner {row['corner']}: {column} is "
                                 f"\"{named[column]}\", not a number")
            if not math.isfinite(row[column]):
                raise TableError(f"{path}, corner {row['corner']}: {column} is not finite")
            if column in TIMES and row[column] < 0:
                raise TableError(f"{path}, corner {row['corner']}: {column} is negative")
        if row["gap_extension_ns"] > 0 and row["gap_decay_ns"] == 0:
            raise TableError(f"{path}, corner {row['corner']}: gap_extension_ns needs a "
                             f"gap_decay_ns")
        if row["t_fixed_ns"] + row["held_extension_ns"] < row["onset_to_out_ns"] + OUT_MINIMUM:
            raise TableError(f"{path}, corner {row['corner']}: a held cycle ends before its "
                             f"pulse")
        if row["corner"] in rows:
            raise TableError(f"{path}: two rows for corner {row['corner']}")
        rows[row["corner"]] = row
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows
