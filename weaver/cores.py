import contextlib
import fcntl
import os
import threading
import time
from pathlib import Path

POOL = "WEAVER_CORE_POOL"  # folder of the spare-core slot files, shared by every command on the machine
SPARE = "WEAVER_SPARE_CORES"  # spare cores that commands share, beside signoff's own -j
POLL = 0.2  # seconds between tries for a core

_own = threading.Lock()


def machine():
    """Cores this process may run on."""
    return len(os.sched_getaffinity(0))


def spare(cores):
    """Cores kept out of signoff's -j for the extra runs of its command benches."""
    return cores // 4


def pool():
    """(folder, count) of the spare slots this process may take, from the environment."""
    text = os.environ.get(SPARE, "0")
    try:
        count = int(text)
    except ValueError:
        raise ValueError(f"{SPARE}={text!r} is not a whole number") from None
    if count < 0:
        raise ValueError(f"{SPARE}={count} is negative")
    if count and not os.environ.get(POOL):
        raise ValueError(f"{SPARE}={count} needs {POOL}, the folder of the slot files")
    return (Path(os.environ[POOL]) if count else None), count


def own_taken():
    """Whether a run of this process holds the process's own core."""
    return _own.locked()


def _try_spare(folder, count):
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        stream = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return stream
        except BlockingIOError:
            stream.close()
    return None


@contextlib.contextmanager
def core():
    """Hold one core for one simulator run.

    A command holds one core of signoff's -j, which its first run at a time takes. Any further run at
    the same time takes a spare slot, a file lock that the kernel frees if the holder dies, so the
    machine never runs more simulators than it has cores."""
    folder, count = pool()
    while True:
        if _own.acquire(blocking=False):
            try:
                yield
            finally:
                _own.release()
            return
        slot = _try_spare(folder, count) if count else None
        if slot is not None:
            try:
                yield
            finally:
                fcntl.flock(slot, fcntl.LOCK_UN)
                slot.close()
            return
        time.sleep(POLL)
