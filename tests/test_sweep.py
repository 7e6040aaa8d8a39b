import unittest

from weaver.sweep import outward_code


class OutwardTest(unittest.TestCase):
    def test_best_inside_stops(self):
        self.assertIsNone(outward_code([40, 41, 42], 41))

    def test_best_at_either_edge_goes_outward(self):
        self.assertEqual(outward_code([40, 41, 42], 40), 39)
        self.assertEqual(outward_code([40, 41, 42], 42), 43)
        self.assertEqual(outward_code([42, 41, 40, 39], 39), 38)

    def test_end_of_range_stops(self):
        self.assertIsNone(outward_code([0, 1, 2], 0))
        self.assertIsNone(outward_code([62, 63], 63))


if __name__ == "__main__":
    unittest.main()
