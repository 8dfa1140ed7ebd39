import hashlib
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNER_REPORT = (CASES / "flow_corner.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()


def corner_report(corner, setup=0.0712, hold=0.3345, **changes):
    text = CORNER_REPORT.replace("corner = slow_hot", f"corner = {corner}")
    text = text.replace("setup_slack_ns = 0.0712", f"setup_slack_ns = {setup}")
    text = text.replace("hold_slack_ns = 0.3345", f"hold_slack_ns = {hold}")
    for key, value in changes.items():
        text = text.replace(f"{key} = 0", f"{key} = {value}")
    return text


class Build:
    """A build folder of the flow with four corners, written in a temporary folder."""

    def __init__(self, folder, slacks=None):
        self.root = pathlib.Path(folder) / "project"
        self.build = self.root / "build" / "flow"
        (self.root / "rtl").mkdir(parents=True)
        (self.root / "rtl" / "sequencer.sv").write_text("module sequencer; endmodule\n")
        digest = hashlib.sha256((self.root / "rtl" / "sequencer.sv").read_bytes()).hexdigest()
        (self.build / "sta").mkdir(parents=True)
        (self.build / "sources.sha256").write_text(f"{digest}  rtl/sequencer.sv\n")
        results = self.build / "results" / "sky130hd" / "sequencer" / "base"
        results.mkdir(parents=True)
        (results / "6_final.odb").write_bytes(b"odb")
        (self.build / "sta" / "route.log").write_text(ROUTE_LOG)
        slacks = slacks or {}
        for corner in figures.CORNERS:
            setup, hold = slacks.get(corner, (1.5, 0.5))
            self.write(corner, corner_report(corner, setup, hold))

    def write(self, corner, text):
        (self.build / "sta" / f"{corner}.rpt").write_text(text)

    def figures(self):
        return figures.figures(self.build, self.root)[1]


class KnownReports(unittest.TestCase):
    def test_corner_report_read(self):
        values = figures.parse_corner(CORNER_REPORT, "slow_hot")
        self.assertAlmostEqual(values["setup_slack_ns"], 0.0712)
        self.assertAlmostEqual(values["hold_slack_ns"], 0.3345)

    def test_route_count_is_the_last_iteration(self):
        self.assertEqual(figures.route_violations(ROUTE_LOG), 0)
        self.assertEqual(figures.route_violations(ROUTE_LOG.replace("violations = 0.", "violations = 2.")), 2)

    def test_whole_build(self):
        with tempfile.TemporaryDirectory() as folder:
            build = Build(folder, {"slow_hot": (0.0712, 0.9), "fast_cold": (2.1, 0.3345)})
            result = build.figures()
        self.assertAlmostEqual(result["setup_slack_ns"], 0.0712)
        self.assertAlmostEqual(result["hold_slack_ns"], 0.3345)
        self.assertEqual(result["violations"], 0)

    def test_violations_add_up(self):
        with tempfile.TemporaryDirectory() as folder:
            build = Build(folder)
            build.write("fast_hot", corner_report("fast_hot", 1.5, 0.5, unrouted_nets=2, antenna_nets=1))
            (build.build / "sta" / "route.log").write_text(ROUTE_LOG.replace("violations = 0.", "violations = 4."))
            self.assertEqual(build.figures()["violations"], 7)


class WorstInBothOrders(unittest.TestCase):
    def check(self, slacks, setup, hold):
        with tempfile.TemporaryDirectory() as folder:
            result = Build(folder, slacks).figures()
        self.assertAlmostEqual(result["setup_slack_ns"], setup)
        self.assertAlmostEqual(result["hold_slack_ns"], hold)

    def test_slow_worse(self):
        self.check({"slow_hot": (-0.2, 0.4), "fast_cold": (1.0, 0.1)}, -0.2, 0.1)

    def test_fast_worse(self):
        self.check({"slow_hot": (1.0, 0.1), "fast_cold": (-0.2, 0.4)}, -0.2, 0.1)

    def test_cold_and_hot_swapped(self):
        self.check({"slow_cold": (0.3, -0.05), "fast_hot": (0.7, 0.2)}, 0.3, -0.05)
        self.check({"slow_cold": (0.7, 0.2), "fast_hot": (0.3, -0.05)}, 0.3, -0.05)


class BrokenInputsFail(unittest.TestCase):
    def assert_fails(self, change):
        with tempfile.TemporaryDirectory() as folder:
            build = Build(folder)
            change(build)
            with self.assertRaises(figures.FlowError):
                build.figures()

    def test_missing_corner(self):
        self.assert_fails(lambda build: (build.build / "sta" / "fast_hot.rpt").unlink())

    def test_garbled_line(self):
        self.assert_fails(lambda build: build.write("slow_cold", corner_report("slow_cold") + "slack -0.3\n"))

    def test_slack_not_a_number(self):
        self.assert_fails(lambda build: build.write("slow_cold", corner_report("slow_cold", setup="nan?")))

    def test_missing_slack(self):
        text = corner_report("slow_cold").replace("hold_slack_ns = 0.3345\n", "")
        self.assert_fails(lambda build: build.write("slow_cold", text))

    def test_report_of_another_corner(self):
        self.assert_fails(lambda build: build.write("slow_cold", corner_report("slow_hot")))

    def test_no_path_timed(self):
        self.assert_fails(lambda build: build.write("fast_cold", corner_report("fast_cold", setup="1e+21")))

    def test_check_setup_warning(self):
        self.assert_fails(lambda build: build.write("fast_cold", corner_report("fast_cold", setup_warnings=2)))

    def test_route_log_without_count(self):
        self.assert_fails(lambda build: (build.build / "sta" / "route.log").write_text("[INFO DRT-0198] Complete.\n"))

    def test_missing_database(self):
        odb = "results/sky130hd/sequencer/base/6_final.odb"
        self.assert_fails(lambda build: (build.build / odb).unlink())

    def test_sources_changed_since_the_flow(self):
        self.assert_fails(lambda build: (build.root / "rtl" / "sequencer.sv").write_text("module other; endmodule\n"))


if __name__ == "__main__":
    unittest.main()
