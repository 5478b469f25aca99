import subprocess
import sys
import time
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import cores  # noqa: E402

HOLDER = """
import sys, time
sys.path.insert(0, {benches!r})
import cores
with cores.held():
    print("held", flush=True)
    time.sleep({seconds})
"""


def pool(monkeypatch, tmp_path, size):
    monkeypatch.setenv("GEMLINE_CORES", str(size))
    monkeypatch.setenv("GEMLINE_CORE_DIR", str(tmp_path))


def launch(script, tmp_path, size, **values):
    """Another process running script on a pool of size cores in tmp_path."""
    environment = {"GEMLINE_CORES": str(size), "GEMLINE_CORE_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}
    return subprocess.Popen([sys.executable, "-c", script.format(benches=str(BENCHES), **values)],
                            stdout=subprocess.PIPE, text=True, env=environment)


def test_pool_size_from_environment(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 3)
    assert cores.count() == 3
    monkeypatch.delenv("GEMLINE_CORES")
    assert cores.count() >= 1


@pytest.mark.parametrize("text", ["two", "0", "-1"])
def test_bad_pool_size_fails(monkeypatch, tmp_path, text):
    monkeypatch.setenv("GEMLINE_CORES", text)
    with pytest.raises(ValueError):
        cores.count()


def test_request_beyond_pool_fails(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 2)
    with pytest.raises(ValueError):
        with cores.held(3):
            pass


def test_other_process_waits_for_the_core(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 1)
    holder = launch(HOLDER, tmp_path, 1, seconds=1.5)
    assert holder.stdout.readline().strip() == "held"
    began = time.monotonic()
    with cores.held():
        waited = time.monotonic() - began
    holder.wait()
    assert waited > 0.8


def test_two_cores_of_two_and_release(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 2)
    with cores.held(2) as taken:
        assert taken == 2
    began = time.monotonic()
    with cores.held(2):
        assert time.monotonic() - began < 0.5


def test_crashed_holder_frees_its_core(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 1)
    holder = launch(HOLDER, tmp_path, 1, seconds=60)
    assert holder.stdout.readline().strip() == "held"
    holder.kill()
    holder.wait()
    began = time.monotonic()
    with cores.held():
        assert time.monotonic() - began < 1.0


FIRST_WAITER = """
import sys, time
sys.path.insert(0, {benches!r})
import cores
cores.first()
with cores.held():
    print("first", time.monotonic(), flush=True)
"""


def test_first_request_goes_ahead_of_a_waiting_one(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 1)
    holder = launch(HOLDER, tmp_path, 1, seconds=1.0)
    assert holder.stdout.readline().strip() == "held"
    urgent = launch(FIRST_WAITER, tmp_path, 1)
    time.sleep(0.5)
    with cores.held():
        mine = time.monotonic()
    theirs = float(urgent.stdout.readline().split()[1])
    holder.wait()
    urgent.wait()
    assert theirs < mine


def test_request_for_two_cores_is_not_passed_over(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 2)
    holders = [launch(HOLDER, tmp_path, 2, seconds=seconds) for seconds in (0.6, 1.2)]
    for holder in holders:
        assert holder.stdout.readline().strip() == "held"
    pair = launch(PAIR, tmp_path, 2)
    time.sleep(0.3)
    with cores.held():
        mine = time.monotonic()
    theirs = float(pair.stdout.readline().split()[1])
    for process in (*holders, pair):
        process.wait()
    assert theirs < mine


def test_dead_waiter_leaves_the_queue(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 1)
    (tmp_path / f"wait-0-{0:020d}-999999999-1").touch()
    began = time.monotonic()
    with cores.held():
        assert time.monotonic() - began < 1.0
    assert not list(tmp_path.glob("wait-*"))


PAIR = """
import sys, time
sys.path.insert(0, {benches!r})
import cores
with cores.held(2):
    print("pair", time.monotonic(), flush=True)
"""


def test_owned_run_takes_no_core_of_the_pool(monkeypatch, tmp_path):
    pool(monkeypatch, tmp_path, 1)
    holder = launch(HOLDER, tmp_path, 1, seconds=5)
    assert holder.stdout.readline().strip() == "held"
    monkeypatch.setenv("GEMLINE_CORE_OWNED", "1")
    began = time.monotonic()
    with cores.held() as taken:
        assert taken == 1
    assert time.monotonic() - began < 1.0
    with pytest.raises(ValueError):
        with cores.held(2):
            pass
    holder.kill()
    holder.wait()
