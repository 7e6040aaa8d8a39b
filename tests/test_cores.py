import os
import tempfile
import threading
import time
import unittest
from concurrent.futures import ThreadPoolExecutor
from unittest import mock

from weaver import cores


class CorePoolTest(unittest.TestCase):
    def most_at_once(self, spare, runs=6):
        lock, state = threading.Lock(), {"now": 0, "most": 0}

        def one(_):
            with cores.core():
                with lock:
                    state["now"] += 1
                    state["most"] = max(state["most"], state["now"])
                time.sleep(0.3)
                with lock:
                    state["now"] -= 1

        environment = {cores.SPARE: str(spare), cores.POOL: tempfile.mkdtemp()}
        with mock.patch.dict(os.environ, environment):
            with ThreadPoolExecutor(runs) as pool:
                list(pool.map(one, range(runs)))
        return state["most"]

    def test_own_core_and_spares(self):
        self.assertEqual(self.most_at_once(0), 1)
        self.assertEqual(self.most_at_once(2), 3)

    def test_spare_count_follows_machine(self):
        self.assertEqual(cores.spare(8), 2)
        self.assertEqual(cores.spare(2), 0)

    def test_bad_settings_fail(self):
        for environment in ({cores.SPARE: "two", cores.POOL: "/tmp"}, {cores.SPARE: "-1", cores.POOL: "/tmp"}, {cores.SPARE: "2", cores.POOL: ""}):
            with self.subTest(environment=environment), mock.patch.dict(os.environ, environment):
                with self.assertRaises(ValueError):
                    cores.pool()
