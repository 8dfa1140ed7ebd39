import hashlib
import pathlib
import re
import sys

CORNERS = ("slow_hot", "slow_cold", "fast_cold", "fast_hot")
REPORT_KEYS = ("setup_warnings", "setup_slack_ns", "hold_slack_ns", "unrouted_nets", "antenna_nets")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
LINE = re.compile(r"^(\w+) = (\S+)$")
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def parse_corner(text, corner):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            raise FlowError(f"{corner}: unparsed line {number}: {line!r}")
        values[match.group(1)] = match.group(2)
    if values.get("corner") != corner:
        raise FlowError(f"{corner}: the report is for corner {values.get('corner')!r}")
    figures = {}
    for key in REPORT_KEYS:
        if key not in values:
            raise FlowError(f"{corner}: {key} missing")
        try:
            figures[key] = float(values[key])
        except ValueError:
            raise FlowError(f"{corner}: {key} is not a number: {values[key]!r}") from None
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[key]) >= NO_PATH_NS:
            raise FlowError(f"{corner}: {key} of {figures[key]:g} means no path was timed")
    return figures


def route_violations(text):
    counts = [int(match.group(1)) for match in map(ROUTE_VIOLATIONS.search, text.splitlines()) if match]
    if not counts:
        raise FlowError("route log: no count of detailed-route violations")
    return counts[-1]


def worst(reports):
    if set(reports) != set(CORNERS):
        raise FlowError(f"corners {sorted(reports)} instead of {sorted(CORNERS)}")
    for corner, figures in reports.items():
        if figures["setup_warnings"] != 0:
            raise FlowError(f"{corner}: check_setup gave {figures['setup_warnings']:g} warnings")
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in reports.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in reports.values()),
        "antenna_nets": max(figures["antenna_nets"] for figures in reports.values()),
        "unrouted_nets": max(figures["unrouted_nets"] for figures in reports.values()),
    }


def check_sources(build, root):
    listing = build / "sources.sha256"
    if not listing.is_file():
        raise FlowError(f"{listing} missing, so the build cannot be tied to its sources")
    for line in listing.read_text().splitlines():
        digest, name = line.split(maxsplit=1)
        source = root / name.strip()
        if not source.is_file() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            raise FlowError(f"{name.strip()} changed since the flow ran (make flow)")


def figures(build, root):
    check_sources(build, root)
    odb = build / "results/sky130hd/sequencer/base/6_final.odb"
    if not odb.is_file():
        raise FlowError(f"routed database {odb} missing")
    reports = {}
    for corner in CORNERS:
        path = build / "sta" / f"{corner}.rpt"
        if not path.is_file():
            raise FlowError(f"timing report {path} missing")
        reports[corner] = parse_corner(path.read_text(), corner)
    route_log = build / "sta" / "route.log"
    if not route_log.is_file():
        raise FlowError(f"route log {route_log} missing")
    result = worst(reports)
    result["drc_violations"] = route_violations(route_log.read_text())
    result["violations"] = result["drc_violations"] + result["unrouted_nets"] + result["antenna_nets"]
    return reports, result


def main(argv):
    root = pathlib.Path(__file__).resolve().parent.parent
    build = pathlib.Path(argv[1]) if len(argv) > 1 else root / "build" / "flow"
    try:
        reports, result = figures(build, root)
    except (FlowError, OSError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for corner, values in reports.items():
        print(f"{corner}: setup {values['setup_slack_ns']:.3f} ns, hold {values['hold_slack_ns']:.3f} ns")
    print(f"drc_violations = {result['drc_violations']}")
    print(f"unrouted_nets = {result['unrouted_nets']:.0f}")
    print(f"antenna_nets = {result['antenna_nets']:.0f}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
