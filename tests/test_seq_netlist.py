import io
import os
import re
import sys
import tempfile
import unittest
from contextlib import redirect_stderr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import seq_netlist  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "seq_netlist")
PORTS = ["CLK", "RST_N", "S1=SEL[1]", "S0=SEL[0]", "OUT", "TIED"]
KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), seq_netlist.KIT_SPICE)
KIT_LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), seq_netlist.KIT_LIBERTY)


# Faulty netlists, each toy.v with one slip: (text in toy.v, its replacement)
VARIANTS = {
    "toy_garbled.v": [("    .B(SEL[0]),\n", "    .B(SEL[0])\n")],
    "toy_missing_input.v": [("    .RESET_B(RST_N),\n", "")],
    "toy_open_input.v": [("    .B(SEL[0]),\n", "    .B(),\n")],
    "toy_swapped.v": [("    .B(SEL[0]),\n    .A(SEL[1]));", "    .B(SEL[1]),\n    .A(SEL[0]));")],
    "toy_two_drivers.v": [("sky130_fd_sc_hd__nand2_1 _1_ (.Y(_0_),", "sky130_fd_sc_hd__nand2_1 _1_ (.Y(high),")],
    "toy_undriven.v": [(" wire high;\n", " wire high;\n wire _9_;\n"), ("    .A1(high),", "    .A1(_9_),")],
    "toy_unknown_cell.v": [("sky130_fd_sc_hd__nand2_1 _1_ (", "sky130_fd_sc_hd__nand7_1 _1_ (")],
    "toy_wrong_pin.v": [("sky130_fd_sc_hd__nand2_1 _1_ (.Y(_0_),", "sky130_fd_sc_hd__nand2_1 _1_ (.X(_0_),")],
}
VARIANT_FOLDER = tempfile.TemporaryDirectory()


def case(name):
    if name not in VARIANTS:
        return os.path.join(CASES, name)
    with open(os.path.join(CASES, "toy.v")) as handle:
        text = handle.read()
    for old, new in VARIANTS[name]:
        if text.count(old) != 1:
            raise AssertionError(f"{name}: {old!r} is not in toy.v exactly once")
        text = text.replace(old, new)
    path = os.path.join(VARIANT_FOLDER.name, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def convert(netlist, ports=PORTS, spice=case("cells.spice"), liberty=case("cells.lib")):
    module = seq_netlist.read_verilog(case(netlist))
    return seq_netlist.convert(module, seq_netlist.read_kit_cells(spice), seq_netlist.read_directions(liberty),
                               ports, "toy_cells", source=netlist)


def subcircuit(text):
    return re.search(r"(?ms)^\.subckt toy_cells .*?^\.ends toy_cells$", text)[0]


def instance(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


class KnownAnswer(unittest.TestCase):
    def test_whole_subcircuit(self):
        with open(case("toy_expected.spice")) as handle:
            expected = handle.read().strip()
        self.assertEqual(subcircuit(convert("toy.v")), expected)

    def test_pins_follow_the_kit_order(self):
        text = convert("toy.v")
        # connected as .Q .RESET_B .D .CLK, the kit orders CLK D RESET_B VGND VNB VPB VPWR Q
        self.assertEqual(instance(text, "Xstate_reg_0_")[1:], ["CLK", "_0_", "RST_N", "VSS", "VSS", "VDD", "VDD",
                                                               "state_0_", "sky130_fd_sc_hd__dfrtp_1"])
        self.assertEqual(instance(text, "X_2_")[1:4], ["VSS", "high", "state_0_"])

    def test_swapped_pin_is_seen(self):
        plain = instance(convert("toy.v"), "X_1_")
        swapped = instance(convert("toy_swapped.v"), "X_1_")
        self.assertEqual(plain[1:3], ["S1", "S0"])
        self.assertEqual(swapped[1:3], ["S0", "S1"])
        self.assertNotEqual(subcircuit(convert("toy_swapped.v")), subcircuit(convert("toy.v")))

    def test_port_order_is_the_given_one(self):
        text = convert("toy.v", ports=["TIED", "OUT", "S0=SEL[0]", "S1=SEL[1]", "RST_N", "CLK"])
        self.assertIn(".subckt toy_cells TIED OUT S0 S1 RST_N CLK VDD VSS", text)
        self.assertEqual(instance(text, "X_1_")[1:3], ["S1", "S0"])

    def test_constants_and_supplies(self):
        text = convert("toy.v")
        self.assertEqual(instance(text, "X_2_")[1], "VSS")
        self.assertEqual(instance(text, "Vlink0")[1:], ["TIED", "VDD", "0"])
        self.assertEqual(instance(text, "XTAP_0")[1:3], ["VSS", "VDD"])
        self.assertEqual(instance(text, "XFILLER_0_1")[1:5], ["VSS", "VSS", "VDD", "VDD"])

    def test_open_output_gets_its_own_node(self):
        self.assertEqual(instance(convert("toy.v"), "X_3_")[5:7], ["high", "nc__3__LO"])

    def test_used_cells_are_copied_once(self):
        text = convert("toy.v")
        self.assertEqual(len(re.findall(r"(?m)^\.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y$", text)), 1)
        self.assertNotIn("sky130_fd_sc_hd__inv_1", text)
        self.assertIn("X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u", text)


class KitFiles(unittest.TestCase):
    def test_kit_pin_orders(self):
        cells = seq_netlist.read_kit_cells(KIT)
        self.assertEqual(cells["sky130_fd_sc_hd__dfrtp_1"][0], ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"])
        self.assertEqual(cells["sky130_fd_sc_hd__mux2_1"][0], ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"])
        self.assertEqual(cells["sky130_fd_sc_hd__dlxtn_1"][0], ["D", "GATE_N", "VGND", "VNB", "VPB", "VPWR", "Q"])
        self.assertEqual(cells["sky130_fd_sc_hd__tapvpwrvgnd_1"][0], ["VGND", "VPWR"])

    def test_toy_on_the_kit(self):
        text = convert("toy.v", spice=KIT, liberty=KIT_LIBERTY)
        self.assertEqual(subcircuit(text), subcircuit(convert("toy.v")))
        directions = seq_netlist.read_directions(KIT_LIBERTY)
        self.assertEqual(directions["sky130_fd_sc_hd__conb_1"], {"HI": "output", "LO": "output"})
        self.assertEqual(directions["sky130_fd_sc_hd__dlxtn_1"]["GATE_N"], "input")


class Faults(unittest.TestCase):
    def assertFails(self, netlist, words, **kwargs):
        with self.assertRaises(seq_netlist.NetlistError) as caught:
            convert(netlist, **kwargs)
        for word in words:
            self.assertIn(word, str(caught.exception))

    def test_unknown_cell(self):
        self.assertFails("toy_unknown_cell.v", ["sky130_fd_sc_hd__nand7_1", "_1_"])

    def test_open_input(self):
        self.assertFails("toy_open_input.v", ["input B", "_1_", "not connected"])

    def test_missing_input(self):
        self.assertFails("toy_missing_input.v", ["input RESET_B", "state_reg[0]", "not connected"])

    def test_pin_that_the_cell_lacks(self):
        self.assertFails("toy_wrong_pin.v", ["connects X", "sky130_fd_sc_hd__nand2_1"])

    def test_garbled_line(self):
        self.assertFails("toy_garbled.v", ["toy_garbled.v:19", "expected ,"])

    def test_undriven_net(self):
        self.assertFails("toy_undriven.v", ["_2_.A1", "no driver"])

    def test_two_drivers(self):
        self.assertFails("toy_two_drivers.v", ["_1_.Y", "_3_.HI"])

    def test_port_left_out(self):
        self.assertFails("toy.v", ["SEL[0]"], ports=["CLK", "RST_N", "S1=SEL[1]", "OUT", "TIED"])

    def test_port_that_is_not_there(self):
        self.assertFails("toy.v", ["SEL[2]"], ports=PORTS + ["S2=SEL[2]"])

    def test_missing_netlist(self):
        self.assertFails("absent.v", ["cannot read", "absent.v"])

    def test_missing_kit_file(self):
        self.assertFails("toy.v", ["cannot read", "nokit.spice"], spice=case("nokit.spice"))


class CommandLine(unittest.TestCase):
    def run_main(self, netlist, output):
        arguments = [case(netlist), output, "--name", "toy_cells", "--spice", case("cells.spice"),
                     "--liberty", case("cells.lib"), "--ports", *PORTS]
        with redirect_stderr(io.StringIO()) as errors:
            status = seq_netlist.main(arguments)
        return status, errors.getvalue()

    def test_writes_a_generated_file(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "toy.spice")
            self.assertEqual(self.run_main("toy.v", output), (0, ""))
            with open(output) as handle:
                first = handle.readline()
            self.assertTrue(first.startswith("* Generated by benches/seq_netlist.py from "))

    def test_failure_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "toy.spice")
            status, errors = self.run_main("toy_garbled.v", output)
            self.assertEqual(status, 1)
            self.assertIn("toy_garbled.v:19", errors)
            self.assertEqual(os.listdir(folder), [])


if __name__ == "__main__":
    unittest.main()
