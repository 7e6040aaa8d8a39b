import fcntl
import os
import tempfile
import threading
import time
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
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


class OrderAndLendingTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        patch = mock.patch.dict(os.environ, {cores.SPARE: "0", cores.POOL: str(self.folder)})
        patch.start()
        self.addCleanup(patch.stop)

    def test_runs_take_the_core_in_the_order_they_asked(self):
        order = []

        def one(name):
            with cores.core():
                order.append(name)
                time.sleep(0.3)  # the others ask meanwhile and wait

        threads = [threading.Thread(target=one, args=(name,)) for name in "abcd"]
        for thread in threads:
            thread.start()
            time.sleep(0.05)  # each asks after the one before
        for thread in threads:
            thread.join(10)
        self.assertEqual(order, list("abcd"))

    def hold_own_core(self):
        """A thread that holds this process's own core until the returned event is set."""
        holding, release = threading.Event(), threading.Event()

        def own_run():
            with cores.core():
                holding.set()
                release.wait(10)

        thread = threading.Thread(target=own_run)
        thread.start()
        self.assertTrue(holding.wait(5))
        return release, thread

    def test_long_runs_go_first(self):
        release, owner = self.hold_own_core()
        order = []

        def one(name, long):
            with cores.core(long):
                order.append(name)

        threads = [threading.Thread(target=one, args=(name, name.startswith("long"))) for name in ("short_a", "long_b", "short_c", "long_d")]
        for thread in threads:
            thread.start()
            time.sleep(0.05)
        self.assertTrue((self.folder / f"long.{os.getpid()}").exists())  # long runs wait, and other processes see it
        release.set()
        for thread in threads + [owner]:
            thread.join(10)
        self.assertEqual(order, ["long_b", "long_d", "short_a", "short_c"])
        self.assertFalse((self.folder / f"long.{os.getpid()}").exists())

    def test_short_run_leaves_a_spare_to_another_process_long_run(self):
        os.environ[cores.SPARE] = "1"
        release, owner = self.hold_own_core()
        marker = open(self.folder / "long.1", "w")  # another process's long run waits
        fcntl.flock(marker, fcntl.LOCK_EX)
        got = threading.Event()

        def short_run():
            with cores.core():
                got.set()

        thread = threading.Thread(target=short_run)
        thread.start()
        self.assertFalse(got.wait(1.0), "a short run took the spare while another process's long run waited")
        with cores.core(long=True):  # a long run of this process may take it
            pass
        fcntl.flock(marker, fcntl.LOCK_UN)
        marker.close()
        self.assertTrue(got.wait(5))
        thread.join(5)
        release.set()
        owner.join(5)

    def other_command(self, pid):
        """Files of another command that is alive and busy: (alive, busy) streams holding their locks."""
        streams = []
        for kind in ("alive", "busy"):
            stream = open(self.folder / f"{kind}.{pid}", "w")
            fcntl.flock(stream, fcntl.LOCK_EX)
            streams.append(stream)
        return streams

    def wait_for(self, path):
        for _ in range(50):
            if path.exists():
                return True
            time.sleep(0.1)
        return False

    def test_lent_core_is_borrowed_and_taken_back_only_after_the_run(self):
        alive, busy = self.other_command(1)
        ended = threading.Event()

        def finished_command():
            with cores.command():
                pass  # its runs are done, so it lends its core on leaving
            ended.set()

        lender = threading.Thread(target=finished_command)
        lender.start()
        lent = self.folder / f"lent.{os.getpid()}"
        self.assertTrue(self.wait_for(lent))

        release, owner = self.hold_own_core()
        with cores.core():  # the own core is taken and there are no spares, so this run holds the lent slot
            self.assertIsNone(cores._lock_if_present(lent))
            fcntl.flock(busy, fcntl.LOCK_UN)  # the other command is done
            (self.folder / "busy.1").unlink()
            self.assertFalse(ended.wait(1.0), "the lender left while its core ran a borrowed run")
        self.assertTrue(ended.wait(5))
        self.assertFalse(lent.exists())
        self.assertFalse((self.folder / f"alive.{os.getpid()}").exists())
        release.set()
        owner.join(5)
        alive.close()
        busy.close()

    def test_own_core_is_lent_once_the_command_starts_no_more_runs(self):
        alive, busy = self.other_command(1)
        lent = self.folder / f"lent.{os.getpid()}"
        with cores.command():
            with cores.core():
                pass
            self.assertFalse(lent.exists())  # more runs may follow
            cores.last_runs()
            with cores.core():
                self.assertFalse(lent.exists())
            self.assertTrue(lent.exists())
            self.assertTrue(cores.own_taken())  # kept for the lent slot, out of this process's reach
            stream = cores._try_spare(self.folder, 0)
            self.assertIsNotNone(stream)  # another command's run can take it
            stream.close()
            fcntl.flock(busy, fcntl.LOCK_UN)
            (self.folder / "busy.1").unlink()
        self.assertFalse(lent.exists())
        self.assertFalse(cores.own_taken())
        alive.close()
        busy.close()

    def test_slot_of_a_dead_lender_is_not_taken(self):
        (self.folder / "lent.7").write_text("")
        (self.folder / "alive.7").write_text("")  # no process holds it
        self.assertIsNone(cores._try_spare(self.folder, 0))
        self.assertFalse((self.folder / "lent.7").exists())

    def test_nothing_is_lent_without_a_busy_command(self):
        (self.folder / "busy.2").write_text("")  # left behind by a command that died
        started = time.monotonic()
        cores.lend(self.folder)
        self.assertLess(time.monotonic() - started, 1)
        self.assertEqual(list(self.folder.glob("*")), [])

    def test_command_marks_itself_busy_and_unmarks(self):
        with cores.command():
            self.assertEqual([path.name for path in self.folder.glob("busy.*")], [f"busy.{os.getpid()}"])
            self.assertTrue(cores._others_busy(self.folder, "busy.other"))
            self.assertFalse(cores._others_busy(self.folder, f"busy.{os.getpid()}"))
        self.assertEqual(list(self.folder.glob("busy.*")), [])

    def test_removed_or_held_slot_is_not_taken(self):
        path = self.folder / "lent.3"
        self.assertIsNone(cores._lock_if_present(path))
        path.write_text("")
        holder = open(path)
        fcntl.flock(holder, fcntl.LOCK_EX)
        self.assertIsNone(cores._lock_if_present(path))
        fcntl.flock(holder, fcntl.LOCK_UN)
        stream = cores._lock_if_present(path)
        self.assertIsNotNone(stream)
        stream.close()
        holder.close()
