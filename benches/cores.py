import contextlib
import fcntl
import os
import threading
import time
from pathlib import Path

POLL_S = 0.2

# Every simulator process of every bench takes a core from one pool, a lock file a core, so
# that signoff's parallel runs and each bench's own threads never run more simulators than
# GEMLINE_CORES at once. A lock dies with its process, so a crashed run frees its core.
_FIRST = False
_OWNED = threading.Lock()


def first():
    """Put this process's requests ahead of every other's, for the run on CI's critical path."""
    global _FIRST
    _FIRST = True


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        pass
    return True


def _queue(own):
    """The live tickets of the pool's queue, in their order; a dead process's ticket is dropped."""
    found = []
    for ticket in folder().glob("wait-*"):
        try:
            pid = int(ticket.name.split("-")[3])
        except (IndexError, ValueError):
            ticket.unlink(missing_ok=True)
            continue
        if ticket.name == own or _alive(pid):
            found.append(ticket.name)
        else:
            ticket.unlink(missing_ok=True)
    return sorted(found)


def count():
    """Cores in the pool: GEMLINE_CORES, else every core of the machine."""
    text = os.environ.get("GEMLINE_CORES", "").strip()
    if not text:
        return os.cpu_count() or 1
    try:
        value = int(text)
    except ValueError:
        raise ValueError(f"GEMLINE_CORES={text!r} is not a whole number")
    if value < 1:
        raise ValueError(f"GEMLINE_CORES={value}: at least one core")
    return value


def folder():
    path = Path(os.environ.get("GEMLINE_CORE_DIR") or f"/tmp/gemline-cores-{os.getuid()}")
    path.mkdir(parents=True, exist_ok=True)
    return path


def _take(path):
    handle = open(path, "a")
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        handle.close()
        return None
    return handle


def _fill(paths, handles, cores, ticket):
    """Take cores as they come free once this ticket heads the queue."""
    while len(handles) < cores:
        waiting = _queue(ticket.name)
        if waiting and waiting[0] == ticket.name:
            for path in paths:
                handle = _take(path)
                if handle is not None:
                    handles.append(handle)
                    if len(handles) == cores:
                        return
        time.sleep(POLL_S)


@contextlib.contextmanager
def held(cores=1):
    """Hold cores from the pool for the body; blocks until they are free.

    Requests are served in the order they were made, those of a process that called first()
    ahead of the rest, and a request for several cores collects them as they come free, so that
    it is not passed over by single ones.
    """
    if os.environ.get("GEMLINE_CORE_OWNED") == "1":
        # The whole process tree runs on one core that its parent took for it
        if cores != 1:
            raise ValueError(f"{cores} cores asked of a run that owns one")
        with _OWNED:
            yield 1
        return
    total = count()
    if not 1 <= cores <= total:
        raise ValueError(f"{cores} cores asked of a pool of {total}")
    paths = [folder() / f"core{index}" for index in range(total)]
    handles = []
    rank = 0 if _FIRST else 1
    ticket = folder() / f"wait-{rank}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    ticket.touch()
    try:
        _fill(paths, handles, cores, ticket)
    except BaseException:
        for handle in handles:
            handle.close()
        raise
    finally:
        ticket.unlink(missing_ok=True)
    try:
        yield len(handles)
    finally:
        for handle in handles:
            handle.close()
