"""Tests of the spare-core pool and of the agreement runs that use it."""
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cores  # noqa: E402
import model_agreement  # noqa: E402


def pool_of(folder, count):
    folder.mkdir()
    for index in range(count):
        (folder / f"core.{index}").touch()
    return cores.Pool(folder)


def test_a_core_is_lent_once(tmp_path):
    pool = pool_of(tmp_path / "cores", 1)
    first = pool.take()
    assert first is not None
    assert pool.take() is None
    pool.give(first)
    again = pool.take()
    assert again is not None
    pool.give(again)


def test_a_core_held_by_another_process_is_not_free(tmp_path):
    pool = pool_of(tmp_path / "cores", 2)
    holder = subprocess.Popen(["flock", str(tmp_path / "cores" / "core.0"), "sleep", "5"])
    try:
        deadline = time.monotonic() + 5
        while subprocess.run(["flock", "-n", str(tmp_path / "cores" / "core.0"), "true"]).returncode == 0:
            assert time.monotonic() < deadline, "flock did not take the lock"
            time.sleep(0.05)
        taken = pool.take()
        assert taken is not None and pool.take() is None
        pool.give(taken)
    finally:
        holder.kill()
        holder.wait()


def test_no_folder_lends_nothing(tmp_path):
    assert cores.Pool(tmp_path / "absent").take() is None


class Sleeper:
    """Stands in for ngspice: each run sleeps, and the most that ran at once is kept."""

    def __init__(self, seconds, codes=None):
        self.seconds, self.codes, self.running, self.most, self.order = seconds, codes or {}, 0, 0, []

    def start(self, folder, name, header, netlist):
        self.order.append(name)
        code = self.codes.get(name, 0)
        process = subprocess.Popen([sys.executable, "-c", f"import time, sys; time.sleep({self.seconds}); sys.exit({code})"])
        return process, folder / f"{name}.log", time.monotonic()


def counted(monkeypatch, sleeper):
    """Wrap Popen.poll so that the runs alive at each look are counted."""
    live = set()

    def start(folder, name, header, netlist):
        process, log, begun = sleeper.start(folder, name, header, netlist)
        live.add(process)
        sleeper.most = max(sleeper.most, sum(1 for item in live if item.poll() is None))
        return process, log, begun

    monkeypatch.setattr(model_agreement, "start_transistors", start)


def test_without_spare_cores_the_runs_go_one_at_a_time(tmp_path, monkeypatch):
    sleeper = Sleeper(0.3)
    counted(monkeypatch, sleeper)
    results = model_agreement.run_decks(tmp_path, "h", "n", cores.Pool(tmp_path / "absent"), poll=0.05)
    assert sleeper.most == 1
    assert sleeper.order == list(model_agreement.INPUTS)
    assert set(results) == set(model_agreement.INPUTS) and all(code == 0 for code, _, _ in results.values())


def test_a_bench_takes_one_spare_core_at_a_time_and_hands_it_back(tmp_path, monkeypatch):
    pool = pool_of(tmp_path / "cores", 2)
    sleeper = Sleeper(0.5)
    counted(monkeypatch, sleeper)
    results = model_agreement.run_decks(tmp_path, "h", "n", pool, poll=0.05)
    # two cores are free, but the bench runs only two decks at once
    assert sleeper.most == 2
    assert len(results) == 3
    held = [pool.take(), pool.take()]
    assert None not in held
    for core in held:
        pool.give(core)


def test_the_last_deck_waits_for_the_own_slot(tmp_path, monkeypatch):
    # the spare-core run ends first, while the own slot is still busy: the third deck
    # waits for the own slot instead of taking the spare core again
    pool = pool_of(tmp_path / "cores", 1)
    lengths = {"minus_0p45": 1.0, "plus_0p05": 0.2, "plus_0p35": 0.2}
    starts, cores_held = {}, {}

    def start(folder, name, header, netlist):
        starts[name] = time.monotonic()
        process = subprocess.Popen([sys.executable, "-c", f"import time; time.sleep({lengths[name]})"])
        return process, folder / f"{name}.log", starts[name]

    monkeypatch.setattr(model_agreement, "start_transistors", start)
    real_take = pool.take

    def take():
        core = real_take()
        cores_held[len(cores_held)] = core is not None
        return core

    pool.take = take
    model_agreement.run_decks(tmp_path, "h", "n", pool, poll=0.05)
    assert starts["plus_0p35"] - starts["minus_0p45"] > 0.9
    assert sum(cores_held.values()) == 1


def test_a_failed_run_is_reported_by_its_input(tmp_path, monkeypatch):
    sleeper = Sleeper(0.1, codes={"plus_0p05": 3})
    monkeypatch.setattr(model_agreement, "start_transistors", sleeper.start)
    with pytest.raises(ValueError, match=r"\+0\.05 of full scale: ngspice exited with 3"):
        model_agreement.transistor_densities(tmp_path, "h", "n", pool=cores.Pool(tmp_path / "absent"), poll=0.05)
