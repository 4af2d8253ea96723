"""Two lanes of whole-circuit decks inside one command bench, the second on a core token."""
import fcntl
import subprocess
import threading
import time
from collections import deque
from pathlib import Path

# how often a waiting lane looks for a free token, and a running deck for its stop
POLL_SECONDS = 5.0
WAIT_SECONDS = 2.0


class LaneError(RuntimeError):
    pass


def take_token(pool):
    """An open, exclusively locked token file of the pool, or None when every token is held. No pool, no
    token."""
    if not pool:
        return None
    folder = Path(pool)
    if not folder.is_dir():
        raise LaneError(f"the token pool {folder} does not exist")
    for path in sorted(folder.glob("token.*")):
        handle = open(path, "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


def run_deck(folder, deck, deadline, stop, simulator="ngspice"):
    """One deck on one thread in folder, killed at deadline (time.monotonic) or once stop is set. Returns the exit
    code, the log and the seconds it took."""
    folder = Path(folder)
    log = folder / f"{Path(deck).stem}.log"
    start = time.monotonic()
    if start >= deadline:
        raise LaneError(f"{Path(deck).name}: the bench's time is used up before it starts")
    with open(log, "w") as stream:
        process = subprocess.Popen([simulator, "-b", str(deck)], cwd=folder, stdin=subprocess.DEVNULL,
                                   stdout=stream, stderr=subprocess.STDOUT)
        while True:
            try:
                code = process.wait(timeout=WAIT_SECONDS)
                break
            except subprocess.TimeoutExpired:
                if stop.is_set() or time.monotonic() >= deadline:
                    process.kill()
                    process.wait()
                    why = "stopped" if stop.is_set() else f"not done within the {deadline - start:.0f} s left to the bench"
                    raise LaneError(f"{Path(deck).name}: {why}") from None
    return code, log, time.monotonic() - start


class Lanes:
    """The first lane's own decks, then whatever the second has not started. The second lane runs its decks only
    once it holds a token from the pool, and gives it back when it has no deck left to start. Each deck is a
    callable of (deadline, stop) that returns its result."""

    def __init__(self, first, second, pool, deadline, marker=None):
        self.first = deque(first)
        self.second = deque(second)
        self.pool = pool
        self.deadline = deadline
        self.stop = threading.Event()
        self.first_done = threading.Event()
        self.lock = threading.Lock()
        self.results, self.lane_of, self.failures = {}, {}, []
        self.second_started = False
        self.thread = None
        # written once the second lane has ended or will never start, so that the Makefile can count the
        # corners whose token is back in the pool
        self.marker = marker

    def start_second(self):
        """The second lane's thread, started at once so that it takes a token while the first lane characterises."""
        self.thread = threading.Thread(target=self._second_lane, daemon=True)
        self.thread.start()

    def _next(self, queue):
        with self.lock:
            return queue.popleft() if queue else None

    def _run(self, lane, item):
        name, deck = item
        try:
            self.results[name] = deck(self.deadline, self.stop)
            self.lane_of[name] = lane
        except (LaneError, OSError, ValueError, subprocess.SubprocessError) as error:
            self.failures.append(f"lane {lane}, {name}: {error}")
            self.stop.set()

    def _second_lane(self):
        token = None
        try:
            while not self.stop.is_set():
                # without a token by the time the first lane is through its own decks, the first lane takes these
                with self.lock:
                    if self.first_done.is_set():
                        return
                    token = take_token(self.pool)
                    if token is not None:
                        self.second_started = True
                        break
                time.sleep(POLL_SECONDS)
            while not self.stop.is_set():
                item = self._next(self.second)
                if item is None:
                    break
                self._run(2, item)
        except LaneError as error:
            self.failures.append(f"lane 2: {error}")
            self.stop.set()
        finally:
            if token is not None:
                token.close()
            self.mark()

    def mark(self):
        if self.marker is not None:
            Path(self.marker).write_text("")

    def finish(self):
        """Run the first lane's own decks, then the second lane's where it holds no token, and wait for the second.
        Returns {name: result} and {name: lane}; raises LaneError naming each failed lane and deck."""
        while not self.stop.is_set():
            item = self._next(self.first)
            if item is None:
                break
            self._run(1, item)
        with self.lock:
            self.first_done.set()
            taken = not self.second_started
        while taken and not self.stop.is_set():
            item = self._next(self.second)
            if item is None:
                break
            self._run(1, item)
        self.close()
        if self.failures:
            raise LaneError("; ".join(self.failures))
        return self.results, self.lane_of

    def close(self):
        """Stop the second lane, if it still runs, once the bench fails elsewhere."""
        if self.thread is not None:
            if self.failures or not self.first_done.is_set():
                self.stop.set()
            self.thread.join()
            self.thread = None
        else:
            self.mark()
