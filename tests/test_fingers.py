import unittest
from pathlib import Path

from weaver import fingers
from weaver.fingers import NetlistError

CASE = Path(__file__).parent / "cases/fingers.spice"


def devices(text):
    found = {}
    for line in text.split("\n"):
        if line.startswith("X"):
            words = line.split()[1:]
            found[tuple(word for word in words if "=" not in word)] = dict(word.split("=") for word in words if "=" in word)
    return found


class MergeTest(unittest.TestCase):
    def setUp(self):
        self.text = fingers.merge_netlist(CASE.read_text(), "pair")
        self.devices = devices(self.text)

    def test_swapped_finger_joins_its_device(self):
        pair = self.devices["out_p", "in_p", "tail", "vss", "sky130_fd_pr__nfet_01v8"]
        self.assertEqual((pair["m"], pair["mult"]), ("2", "2"))
        # the swapped finger's drain is its listed source: ad (1 + 1) / 2, as (3 + 5) / 2
        self.assertEqual((float(pair["ad"]), float(pair["as"])), (1.0, 4.0))
        self.assertEqual((float(pair["pd"]), float(pair["ps"])), (4.0, 10.0))

    def test_single_finger_keeps_its_values(self):
        single = self.devices["out_n", "in_n", "tail", "vss", "sky130_fd_pr__nfet_01v8"]
        self.assertEqual((single["m"], float(single["ad"]), float(single["as"])), ("1", 1.0, 3.0))

    def test_resistors_stay_unit_by_unit(self):
        lines = self.text.split("\n")
        for unit in ("X5 vdd out_p vss", "X6 out_p vdd vss", "X7 out_n vdd vss"):
            self.assertEqual(sum(line.startswith(unit) and "m=" not in line for line in lines), 1)

    def test_shorted_dummy_dropped_and_tied_one_kept(self):
        self.assertEqual(len(self.devices), 6)
        self.assertIn(("out_n", "vss", "vss", "vss", "sky130_fd_pr__nfet_01v8"), self.devices)

    def test_ports_and_capacitors_kept(self):
        lines = self.text.split("\n")
        self.assertIn("+ tail", lines)
        self.assertIn("C0 out_p vss 1.5f", lines)
        self.assertEqual(lines.index("+ tail"), lines.index(".subckt pair vdd vss in_p in_n out_p out_n") + 1)


class BadInputTest(unittest.TestCase):
    def test_missing_cell(self):
        with self.assertRaises(NetlistError):
            fingers.merge_netlist(CASE.read_text(), "quad")

    def test_garbled_device(self):
        text = CASE.read_text().replace("X2 out_n in_n tail vss", "X2 out_n in_n vss")
        with self.assertRaises(NetlistError):
            fingers.merge_netlist(text, "pair")

    def test_garbled_number(self):
        text = CASE.read_text().replace("ad=5 ", "ad=5x ")
        with self.assertRaises(NetlistError):
            fingers.merge_netlist(text, "pair")

    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            fingers.main([str(CASE.with_name("absent.spice")), "/tmp/unused.spice", "--cell", "pair"])


if __name__ == "__main__":
    unittest.main()
