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


class OrderTest(unittest.TestCase):
    """The extraction writes capacitors and fingers in another order each time; the output must not change."""

    CAPS = ["C1 vdd out_n 0.25f", "C2 in_p tail 0", "C3 out_n out_p 2.5f"]

    def text(self, caps, devices_reversed=False):
        lines = CASE.read_text().split("\n")
        devices = [line for line in lines if line.startswith("X")]
        if devices_reversed:
            devices.reverse()
        others = [line for line in lines if not line.startswith(("X", "C"))]
        return "\n".join(others[:3] + devices + caps + others[3:])

    def test_two_orders_give_one_netlist(self):
        first = fingers.merge_netlist(self.text(["C0 out_p vss 1.5f"] + self.CAPS), "pair")
        swapped = ["C9 tail in_p 0", "C0 out_p out_n 2.5f", "C4 vss out_p 1.5f", "C7 out_n vdd 0.25f"]
        second = fingers.merge_netlist(self.text(swapped, devices_reversed=True), "pair")
        self.assertEqual(first, second)

    def test_capacitors_numbered_in_node_order(self):
        lines = fingers.merge_netlist(self.text(["C0 out_p vss 1.5f"] + self.CAPS), "pair").split("\n")
        caps = [line for line in lines if line.startswith("C")]
        self.assertEqual(caps, ["C0 in_p tail 0", "C1 out_n out_p 2.5f", "C2 out_n vdd 0.25f", "C3 out_p vss 1.5f"])

    def test_one_pair_twice_fails(self):
        with self.assertRaises(NetlistError):
            fingers.merge_netlist(self.text(["C0 out_p vss 1.5f", "C1 vss out_p 0.5f"]), "pair")

    def test_garbled_capacitor_fails(self):
        for cap in ("C1 out_p vss", "C1 out_p vss 1.5x", "C1 out_p vss 1f m=2"):
            with self.assertRaises(NetlistError):
                fingers.merge_netlist(self.text(["C0 out_p vss 1.5f", cap]), "pair")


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
