import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WRITER = ROOT / "rtl" / "spice_netlist.py"
CASES = ROOT / "tests" / "cases" / "netlists"
KIT_HD = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
KIT = KIT_HD / "spice/sky130_fd_sc_hd.spice"
CELLS = KIT_HD / "verilog/sky130_fd_sc_hd__blackbox.v"
PORTS = "clk rst_n sel q"


def write(case, ports=PORTS, kit=KIT, cells=CELLS):
    folder = tempfile.mkdtemp()
    output = Path(folder) / "out.spice"
    result = subprocess.run([sys.executable, str(WRITER), str(CASES / case), str(kit),
                             str(cells), str(output), "--ports", ports],
                            capture_output=True, text=True)
    text = output.read_text() if output.exists() else None
    return result.returncode, result.stderr, text


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line.startswith("x")}


class KnownNetlist(unittest.TestCase):
    def setUp(self):
        self.assertTrue(KIT.exists(), f"kit SPICE missing: {KIT}")
        self.assertTrue(CELLS.exists(), f"kit Verilog missing: {CELLS}")
        code, errors, self.text = write("flop.v")
        self.assertEqual(code, 0, errors)

    def test_subcircuit_ports(self):
        self.assertIn(".subckt flop clk rst_n sel_1 sel_0 q VDD VSS", self.text)
        self.assertTrue(self.text.rstrip().endswith(".ends flop"))

    def test_flop_in_kit_order(self):
        # kit: CLK D RESET_B VGND VNB VPB VPWR Q; the Verilog lists Q RESET_B D CLK
        self.assertEqual(instances(self.text)["x_1_"],
                         ["clk", "d", "rst_n", "VSS", "VSS", "VDD", "VDD", "q",
                          "sky130_fd_sc_hd__dfrtp_1"])

    def test_power_pins_on_rails(self):
        # kit: A1 A2 B1 VGND VNB VPB VPWR Y
        nodes = instances(self.text)["x_2_"]
        self.assertEqual(nodes[3:7], ["VSS", "VSS", "VDD", "VDD"])
        self.assertEqual(nodes[7], "low")

    def test_constants_on_rails(self):
        self.assertEqual(instances(self.text)["x_0_"][:2], ["sel_1", "VDD"])
        self.assertEqual(instances(self.text)["x_2_"][:3], ["sel_0", "high", "VSS"])

    def test_tie_cell(self):
        # kit: VGND VNB VPB VPWR HI LO
        self.assertEqual(instances(self.text)["x_3_"],
                         ["VSS", "VSS", "VDD", "VDD", "high", "spare",
                          "sky130_fd_sc_hd__conb_1"])


class OpenOutputs(unittest.TestCase):
    def test_output_left_out(self):
        # a clock-tree load: kit A VGND VNB VPB VPWR X, with X connected to nothing
        code, errors, text = write("open_output.v")
        self.assertEqual(code, 0, errors)
        self.assertEqual(instances(text)["xload"],
                         ["clk", "VSS", "VSS", "VDD", "VDD", "xload_X_open",
                          "sky130_fd_sc_hd__clkbuf_1"])

    def test_output_left_empty(self):
        code, errors, text = write("empty_pin.v")
        self.assertEqual(code, 0, errors)
        self.assertEqual(instances(text)["x_3_"][5], "x_3__LO_open")

    def test_open_output_named_as_a_net(self):
        code, errors, text = write("open_output_clash.v")
        self.assertNotEqual(code, 0)
        self.assertIsNone(text)
        self.assertIn("would share the SPICE node xload_X_open", errors)


class Failures(unittest.TestCase):
    def check_fails(self, case, words, **options):
        code, errors, text = write(case, **options)
        self.assertNotEqual(code, 0)
        self.assertIsNone(text)
        for word in words:
            self.assertIn(word, errors)

    def test_cell_missing_from_kit(self):
        self.check_fails("unknown_cell.v", ["sky130_fd_sc_hd__nand2_7", "not in the kit"])

    def test_pin_missing_from_cell(self):
        self.check_fails("unknown_pin.v", ["no pin C"])

    def test_pin_left_out(self):
        self.check_fails("unconnected_pin.v", ["pin B of _0_", "unconnected"])

    def test_input_left_empty(self):
        self.check_fails("empty_input.v", ["pin A of _4_", "unconnected"])

    def test_unparsed_line(self):
        self.check_fails("unparsed_line.v", ["cannot parse"])

    def test_net_named_as_a_rail(self):
        self.check_fails("rail_name.v", ["vdd and VDD"])

    def test_port_order_mismatch(self):
        self.check_fails("flop.v", ["do not match"], ports="clk rst_n q")

    def test_missing_netlist(self):
        self.check_fails("absent.v", ["cannot read"])

    def test_missing_kit(self):
        self.check_fails("flop.v", ["cannot read"], kit=CASES / "nokit.spice")

    def test_missing_kit_verilog(self):
        self.check_fails("flop.v", ["cannot read"], cells=CASES / "nokit.v")

    def test_cell_without_verilog(self):
        self.check_fails("flop.v", ["sky130_fd_sc_hd__dfrtp_1", "no Verilog view"],
                         cells=CASES / "cells_without_flop.v")


if __name__ == "__main__":
    unittest.main()
