"""Tests of the model bench's two lanes: the second lane's core token, the first lane taking its decks
without one, failures named by lane and deck, and decks stopped at the bench's end."""
import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import lanes  # noqa: E402


@pytest.fixture(autouse=True)
def quick_polls(monkeypatch):
    monkeypatch.setattr(lanes, "POLL_SECONDS", 0.05)
    monkeypatch.setattr(lanes, "WAIT_SECONDS", 0.05)


def pool(folder, tokens):
    folder.mkdir()
    for k in range(tokens):
        (folder / f"token.{k}").write_text("")
    return folder


def deck(name, threads, seconds=0.0, failure=None):
    def run(deadline, stop):
        threads[name] = threading.current_thread().name
        time.sleep(seconds)
        if failure:
            raise lanes.LaneError(failure)
        return name.upper()
    return name, run


def test_second_lane_runs_its_decks_on_a_token(tmp_path):
    threads = {}
    runs = lanes.Lanes([deck("a", threads, 0.3)], [deck("b", threads), deck("c", threads)], pool(tmp_path / "p", 1),
                       time.monotonic() + 30)
    runs.start_second()
    results, lane_of = runs.finish()
    assert results == {"a": "A", "b": "B", "c": "C"}
    assert lane_of == {"a": 1, "b": 2, "c": 2}
    assert threads["b"] == threads["c"] != threads["a"]


def test_without_a_token_the_first_lane_runs_every_deck(tmp_path):
    folder = pool(tmp_path / "p", 1)
    held = lanes.take_token(folder)
    threads = {}
    runs = lanes.Lanes([deck("a", threads, 0.2)], [deck("b", threads), deck("c", threads)], folder,
                       time.monotonic() + 30)
    runs.start_second()
    results, lane_of = runs.finish()
    held.close()
    assert lane_of == {"a": 1, "b": 1, "c": 1}
    assert len(set(threads.values())) == 1


def test_no_pool_means_one_lane(tmp_path):
    threads = {}
    runs = lanes.Lanes([deck("a", threads)], [deck("b", threads)], None, time.monotonic() + 30)
    runs.start_second()
    assert runs.finish()[1] == {"a": 1, "b": 1}


def test_tokens_are_taken_once_each(tmp_path):
    folder = pool(tmp_path / "p", 2)
    first, second = lanes.take_token(folder), lanes.take_token(folder)
    assert first is not None and second is not None and first.name != second.name
    assert lanes.take_token(folder) is None
    first.close()
    again = lanes.take_token(folder)
    assert again is not None and again.name == first.name
    for handle in (second, again):
        handle.close()


def test_missing_pool_fails(tmp_path):
    with pytest.raises(lanes.LaneError, match="does not exist"):
        lanes.take_token(tmp_path / "absent")


def test_failure_names_the_lane_and_the_deck(tmp_path):
    threads = {}
    runs = lanes.Lanes([deck("a", threads, 0.3)], [deck("b", threads, failure="ngspice exited with 3")],
                       pool(tmp_path / "p", 1), time.monotonic() + 30)
    runs.start_second()
    with pytest.raises(lanes.LaneError, match="lane 2, b: ngspice exited with 3"):
        runs.finish()


def test_first_lane_failure_is_named_too(tmp_path):
    threads = {}
    runs = lanes.Lanes([deck("a", threads, failure="the run ends early")], [], None, time.monotonic() + 30)
    runs.start_second()
    with pytest.raises(lanes.LaneError, match="lane 1, a: the run ends early"):
        runs.finish()


def test_deck_past_the_deadline_is_killed(tmp_path):
    stop = threading.Event()
    started = time.monotonic()
    with pytest.raises(lanes.LaneError, match="not done within"):
        lanes.run_deck(tmp_path, tmp_path / "run.sp", started + 0.5, stop, simulator=str(CASES / "slow_simulator.sh"))
    assert time.monotonic() - started < 10


def test_stopped_deck_is_killed(tmp_path):
    stop = threading.Event()
    stop.set()
    with pytest.raises(lanes.LaneError, match="stopped"):
        lanes.run_deck(tmp_path, tmp_path / "run.sp", time.monotonic() + 30, stop,
                       simulator=str(CASES / "slow_simulator.sh"))


def test_deck_with_no_time_left_fails(tmp_path):
    with pytest.raises(lanes.LaneError, match="used up"):
        lanes.run_deck(tmp_path, tmp_path / "run.sp", time.monotonic() - 1, threading.Event())


def test_crashing_deck_returns_its_code(tmp_path):
    code, log, seconds = lanes.run_deck(tmp_path, tmp_path / "run.sp", time.monotonic() + 30, threading.Event(),
                                        simulator=str(CASES / "crashing_simulator.sh"))
    assert code == 134 and log == tmp_path / "run.log"


def test_closing_before_the_first_lane_ends_stops_the_second(tmp_path):
    threads = {}
    runs = lanes.Lanes([], [deck("b", threads, 0.2), deck("c", threads)], pool(tmp_path / "p", 1),
                       time.monotonic() + 30)
    runs.start_second()
    time.sleep(0.1)
    runs.close()
    assert "c" not in threads


def test_marker_is_written_once_the_second_lane_ends(tmp_path):
    threads = {}
    folder = pool(tmp_path / "p", 1)
    runs = lanes.Lanes([deck("a", threads, 0.2)], [deck("b", threads)], folder, time.monotonic() + 30,
                       folder / "done.tt")
    runs.start_second()
    runs.finish()
    assert (folder / "done.tt").is_file()


def test_marker_is_written_when_the_first_lane_takes_the_decks(tmp_path):
    folder = pool(tmp_path / "p", 1)
    held = lanes.take_token(folder)
    threads = {}
    runs = lanes.Lanes([deck("a", threads, 0.2)], [deck("b", threads)], folder, time.monotonic() + 30,
                       folder / "done.ss_hot")
    runs.start_second()
    runs.finish()
    held.close()
    assert (folder / "done.ss_hot").is_file()


def test_marker_is_written_after_a_failure(tmp_path):
    threads = {}
    folder = pool(tmp_path / "p", 1)
    runs = lanes.Lanes([deck("a", threads, 0.3)], [deck("b", threads, failure="crash")], folder,
                       time.monotonic() + 30, folder / "done.ff_cold")
    runs.start_second()
    with pytest.raises(lanes.LaneError):
        runs.finish()
    assert (folder / "done.ff_cold").is_file()
