import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from weaver import kit

DECK = """* divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
echo "progress: half way"
print v(b)
.endc
.end
"""


class RunnerTest(unittest.TestCase):
    def test_run_is_logged_and_recorded(self):
        folder = Path(tempfile.mkdtemp())
        shown = io.StringIO()
        with contextlib.redirect_stderr(shown):
            log = kit.ngspice(DECK, folder, "divider", timeout=60)
        self.assertRegex(log, r"v\(b\) = 7\.50*e-01")
        self.assertIn("divider: progress: half way", shown.getvalue())
        name, start, end, cpu = (folder / kit.RUNS).read_text().strip().split("\t")
        self.assertEqual(name, "divider")
        self.assertLessEqual(float(start), float(end))
        self.assertGreaterEqual(kit.run_cpu(folder, "divider"), 0.0)
        with self.assertRaises(RuntimeError):
            kit.run_cpu(folder, "other")

    def test_failed_run_raises(self):
        with self.assertRaises(RuntimeError):
            kit.ngspice(DECK.replace("r2 b 0 3k", "r2 b 0 3k\nxmissing b 0 nosuchcell"), tempfile.mkdtemp(), "broken", timeout=60)
