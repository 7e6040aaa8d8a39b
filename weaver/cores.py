import contextlib
import fcntl
import itertools
import os
import threading
import time
from pathlib import Path

POOL = "WEAVER_CORE_POOL"  # folder of the spare-core slot files, shared by every command on the machine
SPARE = "WEAVER_SPARE_CORES"  # spare cores that commands share, beside signoff's own -j
POLL = 0.2  # seconds between tries for a core

_own = threading.Lock()
_command = {}  # folder of a command() in progress, whether it starts no more runs, its lent slot
_turn = threading.Condition()  # runs of this process take cores long ones first, then in the order they asked
_queue = []  # (0 for a long run or 1, order of asking, ticket) of the runs waiting for a core
_asked = itertools.count()
_long_mark = {}  # the stream of this process's long.PID file while a long run of it waits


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
    return (Path(os.environ[POOL]) if os.environ.get(POOL) else None), count


def own_taken():
    """Whether a run of this process holds the process's own core."""
    return _own.locked()


def _lock_if_present(path):
    """An open, locked stream on path if the file still exists and no other process holds it, else None.

    A lent slot is removed by its lender under the lock, so a lock taken on a file that has since
    been removed is given back."""
    try:
        stream = open(path, "r")
    except FileNotFoundError:
        return None
    try:
        fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        stream.close()
        return None
    try:
        present = os.stat(path).st_ino == os.fstat(stream.fileno()).st_ino
    except FileNotFoundError:
        present = False
    if not present:
        fcntl.flock(stream, fcntl.LOCK_UN)
        stream.close()
        return None
    return stream


def _try_spare(folder, count):
    folder.mkdir(parents=True, exist_ok=True)
    for index in range(count):
        stream = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(stream, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return stream
        except BlockingIOError:
            stream.close()
    for path in sorted(folder.glob("lent.*")):
        stream = _lock_if_present(path)
        if stream is None:
            continue
        if _held(folder / f"alive.{path.name.split('.', 1)[1]}"):
            return stream
        path.unlink()  # its lender died, and signoff may have given its job to another bench
        fcntl.flock(stream, fcntl.LOCK_UN)
        stream.close()
    return None


def _other_long_waits(folder):
    """Whether another process has a long run waiting for a core (a long.PID file that it holds)."""
    mine = f"long.{os.getpid()}"
    for path in sorted(folder.glob("long.*")):
        if path.name != mine and _held(path):
            return True
    return False


def _mark_long(folder, waiting):
    """Hold long.PID while a long run of this process waits, so that other processes' short runs let it go first."""
    if folder is None:
        return
    name = f"long.{os.getpid()}"
    if waiting and not _long_mark:
        folder.mkdir(parents=True, exist_ok=True)
        _long_mark["stream"] = _stage(folder, name)
    elif not waiting and _long_mark:
        _drop(folder, name, _long_mark.pop("stream"))


@contextlib.contextmanager
def core(long=False):
    """Hold one core for one simulator run; long marks a run that takes much more CPU than the others.

    A command holds one core of signoff's -j, which its first run at a time takes. Any further run at
    the same time takes a spare slot, or a core that a finished command lends: file locks that the
    kernel frees if the holder dies, so the machine never runs more simulators than it has cores.
    The runs of one process take cores long ones first and then in the order they asked, and a short
    run takes no spare or lent core while another process has a long run waiting."""
    folder, count = pool()
    entry = (0 if long else 1, next(_asked), object())
    with _turn:
        _queue.append(entry)
        _mark_long(folder, any(waiting[0] == 0 for waiting in _queue))
    try:
        slot = None
        while True:
            with _turn:
                _turn.wait_for(lambda: min(_queue) is entry)
            if _own.acquire(blocking=False):
                break
            if folder is not None and (long or not _other_long_waits(folder)):
                slot = _try_spare(folder, count)
                if slot is not None:
                    break
            time.sleep(POLL)
    finally:
        with _turn:
            _queue.remove(entry)
            _mark_long(folder, any(waiting[0] == 0 for waiting in _queue))
            _turn.notify_all()
    try:
        yield
    finally:
        if slot is None:
            with _turn:
                early = _command.get("last") and not _queue
            if early:
                _command["own_lent"] = True
                _offer()  # the own core stays taken here and is lent to the other commands
            else:
                _own.release()
        else:
            fcntl.flock(slot, fcntl.LOCK_UN)
            slot.close()


def _held(path):
    """Whether some process holds the lock of path (a file that is gone is not held)."""
    stream = _lock_if_present(path)
    if stream is None:
        return path.exists()
    fcntl.flock(stream, fcntl.LOCK_UN)
    stream.close()
    return False


def _others_busy(folder, mine):
    """Whether another command still holds its busy file; a file whose holder died is removed."""
    for path in sorted(folder.glob("busy.*")):
        if path.name == mine:
            continue
        if _held(path):
            return True
        path.unlink(missing_ok=True)  # its holder died
    return False


def _stage(folder, name):
    """A new file locked before it takes its name, so that no other command reads it as left behind."""
    staging = folder / f".{name}"
    stream = open(staging, "w")
    fcntl.flock(stream, fcntl.LOCK_EX)
    staging.rename(folder / name)
    return stream


def _drop(folder, name, stream):
    (folder / name).unlink(missing_ok=True)
    fcntl.flock(stream, fcntl.LOCK_UN)
    stream.close()


@contextlib.contextmanager
def command():
    """Mark this process as a command that may still start runs, and lend its own core once it starts no more.

    A command's signoff job holds one core for its whole life. Once the command has said that it
    starts no more runs (last_runs) and its own core is free, or once it ends, that core stands in
    the pool as a lent slot while any other command is busy, so a command whose search ended late
    runs more at once. The command leaves only when no run holds its lent slot, so the count of
    simulators never passes the cores; a slot whose lender died is never taken. Without a pool
    folder nothing is lent."""
    folder, _ = pool()
    if folder is None:
        yield
        return
    folder.mkdir(parents=True, exist_ok=True)
    pid = os.getpid()
    alive = _stage(folder, f"alive.{pid}")  # held until the lent slot is gone
    busy = _stage(folder, f"busy.{pid}")
    _command.update(folder=folder, last=False, lent=None)
    try:
        yield
    finally:
        _drop(folder, f"busy.{pid}", busy)
        try:
            lend(folder, f"busy.{pid}")
        finally:
            _command.clear()
            _drop(folder, f"alive.{pid}", alive)


def last_runs():
    """The command starts no more runs than those it has asked a core for or asks for next, at once."""
    _command["last"] = True


def _offer():
    if _command.get("lent") is None and "folder" in _command:
        _command["lent"] = open(_command["folder"] / f"lent.{os.getpid()}", "w")


def lend(folder, mine=""):
    """Offer this process's own core as a slot while another command is busy, then take it back."""
    if _command.get("lent") is None and not _others_busy(folder, mine):
        return
    path = folder / f"lent.{os.getpid()}"
    stream = _command.get("lent") or open(path, "w")
    _command["lent"] = stream
    try:
        while _others_busy(folder, mine):
            time.sleep(POLL)
    finally:
        fcntl.flock(stream, fcntl.LOCK_EX)  # waits for a borrower's run to end
        path.unlink(missing_ok=True)
        fcntl.flock(stream, fcntl.LOCK_UN)
        stream.close()
        _command["lent"] = None
        if _command.pop("own_lent", False):
            _own.release()
