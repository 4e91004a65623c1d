"""Progress of a running settling run, read from the raw file that ngspice writes as it goes."""

import pathlib
import threading
import time

import numpy as np

from damtap.measure import MeasureError, crossings

REF = "v(xdut.ref)"
TAP = "v(xdut.xline.n16)"
VTUNE = "v(xdut.vtune)"
BAND = ("v(band2)", "v(band1)", "v(band0)")
STATE = ("v(xctrl.state2)", "v(xctrl.state1)", "v(xctrl.state0)")
# state codes of dll_ctrl
MODES = {0: "PRESET", 1: "FAST", 2: "FINE", 3: "LOCK", 4: "WALK", 5: "ERROR", 6: "IDLE"}
# a logic output is read only where every bit lies outside this band, so never on an edge
SETTLED = (0.25, 0.75)
HEADER_LIMIT = 65536
INTERVAL = 2e-9
POLL_SECONDS = 1.0


class ProgressError(MeasureError):
    pass


def streamed_deck(text):
    """The deck with its .control block swapped for a .save of the state code.

    ngspice in batch mode then runs the deck's .tran and writes the raw
    file as it goes. With a .control block it keeps the waves in memory and
    writes them only at the end.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ProgressError("the deck needs exactly one .control block to leave out")
    saves = [".save " + " ".join(STATE)]
    return "\n".join(lines[:starts[0]] + saves + lines[ends[0] + 1:]) + "\n"


def parse_header(data):
    """Names, point count and the offset of the first record of a binary raw file.

    Returns None while the header is still being written.
    """
    marker = data.find(b"Binary:\n")
    if marker < 0:
        if b"Values:" in data[:HEADER_LIMIT]:
            raise ProgressError("the raw file is ASCII, a binary one is needed")
        if len(data) > HEADER_LIMIT:
            raise ProgressError("garbled raw file: no Binary: line in its header")
        return None
    try:
        lines = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise ProgressError("garbled raw file: its header is not text") from None
    fields, names, listing = {}, [], False
    for line in lines:
        if listing:
            words = line.split()
            if len(words) != 3 or words[0] != str(len(names)):
                raise ProgressError(f"garbled raw file: variable line {line!r}")
            names.append(words[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise ProgressError(f"garbled raw file: header line {line!r}")
        if key == "Variables":
            listing = True
        else:
            fields[key] = value.strip()
    flags = fields.get("Flags", "").split()
    if "real" not in flags or "complex" in flags:
        raise ProgressError(f"raw file flags {fields.get('Flags')!r}, real ones are needed")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ProgressError("garbled raw file: no variable or point count") from None
    if count != len(names) or not names or names[0] != "time":
        raise ProgressError(f"garbled raw file: {count} variables announced, {names[:1]} listed first of {len(names)}")
    return names, points, marker + len(b"Binary:\n")


def read_raw(path):
    """Every column of a binary raw file that ngspice has finished, by name as wrdata names them."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ProgressError(f"missing raw file {path}")
    data = path.read_bytes()
    header = parse_header(data)
    if header is None:
        raise ProgressError(f"garbled raw file {path}: its header never ends")
    names, points, start = header
    width = 8 * len(names)
    if len(data) - start != points * width:
        raise ProgressError(f"raw file {path} holds {(len(data) - start) / width:g} points, its header says {points}")
    rows = np.frombuffer(data, dtype="<f8", offset=start).reshape(points, len(names))
    if points < 2 or not np.all(np.isfinite(rows)):
        raise ProgressError(f"raw file {path} holds fewer than two points or non-finite ones")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise ProgressError(f"time does not rise in {path}")
    return {name: rows[:, index].copy() for index, name in enumerate(names)}


def as_wrdata(waves):
    """Every column rounded to the nine significant digits that wrdata writes.

    The bench compares samples with thresholds, and a sample of a logic
    output can lie on vdd/2 itself, where the last digit decides. Rounded,
    the raw file's columns equal those of the text file that the sign-off
    run's settling run writes, so both give the same figures.
    """
    return {name: np.char.mod("%.8e", values).astype(float) for name, values in waves.items()}


def code(bits, vdd):
    return int(sum(1 << (len(bits) - 1 - index) for index, bit in enumerate(bits) if bit > vdd / 2))


class Tracker:
    """Phase error, band, mode and vtune of a settling run, from its samples in time order.

    Each report at time r uses only samples up to r: the error is that of
    the last n16 edge at least half a period before r, against the nearest
    ref edge, as the bench measures it.
    """

    def __init__(self, names, vdd, period, stop, interval=INTERVAL):
        missing = [name for name in (REF, TAP, VTUNE, *BAND, *STATE) if name not in names]
        if missing:
            raise ProgressError(f"the raw file lacks {', '.join(missing)}")
        self.columns = {name: names.index(name) for name in (REF, TAP, VTUNE, *BAND, *STATE)}
        self.width = len(names)
        self.vdd, self.period, self.stop, self.interval = vdd, period, stop, interval
        self.last = None
        self.ref_edges = np.empty(0)
        self.tap_edges = np.empty(0)
        self.logic = None
        self.next_report = interval

    def feed(self, rows):
        """Progress lines for every report time that the new rows pass."""
        rows = np.asarray(rows, dtype=float)
        if rows.ndim != 2 or rows.shape[1] != self.width:
            raise ProgressError(f"records of {rows.shape[-1]} values, the raw file has {self.width}")
        if rows.shape[0] == 0:
            return []
        if not np.all(np.isfinite(rows)):
            raise ProgressError("non-finite sample in the raw file")
        block = rows if self.last is None else np.vstack([self.last, rows])
        t = block[:, 0]
        if np.any(np.diff(t) <= 0):
            raise ProgressError(f"time does not rise in the raw file near {t[0] * 1e9:.3f} ns")
        if block.shape[0] >= 2:
            self.ref_edges = np.concatenate([self.ref_edges, self.edges(block, REF)])
            self.tap_edges = np.concatenate([self.tap_edges, self.edges(block, TAP)])
        lines = []
        while self.next_report <= t[-1]:
            lines.append(self.report(block, self.next_report))
            self.next_report += self.interval
        self.last = block[-1]
        self.forget(t[-1])
        return lines

    def edges(self, block, name):
        return crossings(block[:, 0], block[:, self.columns[name]], self.vdd / 2, "rise")

    def forget(self, now):
        # edges more than two periods old can no longer be the nearest to an edge still to come
        self.ref_edges = self.ref_edges[self.ref_edges >= now - 2 * self.period]
        self.tap_edges = self.tap_edges[self.tap_edges >= now - 2 * self.period]

    def error_at(self, when):
        taps = self.tap_edges[self.tap_edges <= when - self.period / 2]
        refs = self.ref_edges[self.ref_edges <= when]
        for tap in taps[::-1]:
            if refs.size == 0:
                return None
            error = tap - refs[np.argmin(np.abs(refs - tap))]
            if abs(error) < self.period / 2:
                return error
        return None

    def logic_at(self, block, when):
        t = block[:, 0]
        upto = block[t <= when]
        bits = upto[:, [self.columns[name] for name in (*BAND, *STATE)]]
        low, high = SETTLED[0] * self.vdd, SETTLED[1] * self.vdd
        settled = np.all((bits < low) | (bits > high), axis=1)
        if np.any(settled):
            last = bits[np.nonzero(settled)[0][-1]]
            self.logic = code(last[:3], self.vdd), code(last[3:], self.vdd)
        return self.logic

    def report(self, block, when):
        logic = self.logic_at(block, when)
        error = self.error_at(when)
        vtune = float(np.interp(when, block[:, 0], block[:, self.columns[VTUNE]]))
        text = f"{when * 1e9:6.1f} of {self.stop * 1e9:.1f} ns"
        text += "  phase error  no n16 edge" if error is None else f"  phase error {error * 1e12:+7.2f} ps"
        if logic is None:
            text += "  band -  mode -"
        else:
            band, state = logic
            if state not in MODES:
                raise ProgressError(f"state code {state} at {when * 1e9:.3f} ns is no state of dll_ctrl")
            text += f"  band {band}  {MODES[state]:<6}"
        return text + f"  vtune {vtune * 1e3:5.1f} mV"


class Follower:
    """A thread that follows the raw file of a running settling run and appends progress lines to a text file.

    Used as a context manager around the run. restart() drops the raw file
    of a run that is about to start again, so the old waves are never read
    as new ones. A failure stops the thread, is written to the progress
    file at once and is raised when the context ends.
    """

    def __init__(self, raw_path, progress_path, vdd, period, stop, interval=INTERVAL, poll=POLL_SECONDS):
        self.raw_path = pathlib.Path(raw_path)
        self.progress_path = pathlib.Path(progress_path)
        self.settings = vdd, period, stop, interval
        self.poll = poll
        self.lock = threading.Lock()
        self.finished = threading.Event()
        self.failure = None
        self.lines = 0
        self.seconds = 0.0
        self.thread = None
        self.reset()

    def reset(self):
        self.handle = None
        self.pending = b""
        self.header = None
        self.tracker = None
        self.offset = 0

    def restart(self):
        with self.lock:
            if self.handle is not None:
                self.handle.close()
            if self.header is not None:
                self.write(["the run starts again with a smaller time step"])
            self.reset()
            try:
                self.raw_path.unlink()
            except FileNotFoundError:
                pass

    def write(self, lines):
        if not lines:
            return
        with open(self.progress_path, "a") as out:
            out.write("".join(line + "\n" for line in lines))
        self.lines += len(lines)

    def step(self):
        """Read what ngspice has written since the last call and report on it."""
        with self.lock:
            began = time.thread_time()
            try:
                if self.handle is None:
                    if not self.raw_path.is_file():
                        return
                    self.handle = open(self.raw_path, "rb")
                fresh = self.handle.read()
                self.pending += fresh
                if self.header is None:
                    self.header = parse_header(self.pending)
                    if self.header is None:
                        return
                    names, _, start = self.header
                    self.pending = self.pending[start:]
                    self.tracker = Tracker(names, *self.settings)
                width = 8 * self.tracker.width
                whole = len(self.pending) // width * width
                rows = np.frombuffer(self.pending[:whole], dtype="<f8").reshape(-1, self.tracker.width)
                self.pending = self.pending[whole:]
                self.write(self.tracker.feed(rows))
            finally:
                self.seconds += time.thread_time() - began

    def run(self):
        try:
            while not self.finished.wait(self.poll):
                self.step()
            self.step()
        except (ProgressError, MeasureError, OSError) as failure:
            self.failure = failure
            self.write([f"progress stopped: {failure}"])

    def __enter__(self):
        self.restart()
        self.thread = threading.Thread(target=self.run, name="progress", daemon=True)
        self.thread.start()
        return self

    def __exit__(self, kind, value, trace):
        self.finished.set()
        self.thread.join()
        with self.lock:
            if self.handle is not None:
                self.handle.close()
                self.handle = None
        if kind is None and self.failure is not None:
            raise ProgressError(f"progress of the settling run: {self.failure}")
        return False


def announce(path, text):
    """One line of the bench's own in the progress file."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as out:
        out.write(text + "\n")
