import numpy as np
import pytest

from damtap import progress
from damtap.progress import ProgressError, Tracker

PERIOD = 500e-12
VDD = 0.7
STEP = 1e-12
NAMES = ["time", progress.REF, progress.TAP, progress.VTUNE, *progress.BAND, *progress.STATE]


def clock(t, delay, edge=12e-12):
    phase = np.mod(t - delay, PERIOD)
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - PERIOD / 2) / edge, 0, 1))


def bits(value, count):
    return [(value >> (count - 1 - index)) & 1 for index in range(count)]


def waves(late=3e-12, band=5, state=1, stop=6.5e-9):
    """ref, an n16 late by late, vtune ramping 200 to 265 mV, and fixed band and state bits."""
    t = np.arange(0, stop, STEP)
    rows = [t, clock(t, 20e-12), clock(t, 20e-12 + late), 0.2 + 10.0e6 * t]
    rows += [np.full_like(t, VDD * bit) for bit in bits(band, 3) + bits(state, 3)]
    return np.column_stack(rows)


def raw_bytes(rows, names=NAMES, points=None):
    points = rows.shape[0] if points is None else points
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return ("\n".join(header) + "\nBinary:\n").encode() + rows.astype("<f8").tobytes()


def test_known_error_band_and_mode():
    lines = Tracker(NAMES, VDD, PERIOD, 72e-9).feed(waves(late=3e-12, band=5, state=1))
    assert len(lines) == 3
    assert lines[0].split() == ["2.0", "of", "72.0", "ns", "phase", "error", "+3.00", "ps", "band", "5", "FAST",
                                "vtune", "220.0", "mV"]
    assert "+3.00 ps  band 5  FAST" in lines[2]
    assert "vtune 260.0 mV" in lines[2]


def test_early_line_reads_negative_and_bits_in_order():
    lines = Tracker(NAMES, VDD, PERIOD, 72e-9).feed(waves(late=-5e-12, band=1, state=3))
    assert "-5.00 ps  band 1  LOCK" in lines[0]
    lines = Tracker(NAMES, VDD, PERIOD, 72e-9).feed(waves(late=6e-12, band=4, state=2))
    assert "+6.00 ps  band 4  FINE" in lines[0]


def test_chunks_read_as_one_block():
    rows = waves(late=2.5e-12)
    whole = Tracker(NAMES, VDD, PERIOD, 72e-9).feed(rows)
    tracker = Tracker(NAMES, VDD, PERIOD, 72e-9)
    pieces = []
    for start in range(0, rows.shape[0], 777):
        pieces += tracker.feed(rows[start:start + 777])
    assert pieces == whole


def test_bits_on_an_edge_read_the_last_settled_code():
    rows = waves(band=5, state=1)
    at_report = np.argmin(np.abs(rows[:, 0] - 2e-9))
    # band0 and the low state bit halfway through an edge at the report time
    rows[at_report - 3:at_report + 3, 6] = VDD / 2
    rows[at_report - 3:at_report + 3, 9] = VDD / 2
    lines = Tracker(NAMES, VDD, PERIOD, 72e-9).feed(rows)
    assert "band 5  FAST" in lines[0]


def test_no_edge_is_said_plainly():
    rows = waves()
    rows[:, 2] = 0.0
    lines = Tracker(NAMES, VDD, PERIOD, 72e-9).feed(rows)
    assert "no n16 edge" in lines[0]
    assert "ps" not in lines[0].split("band")[0]


def test_unknown_state_code_fails():
    with pytest.raises(ProgressError, match="state code 7"):
        Tracker(NAMES, VDD, PERIOD, 72e-9).feed(waves(state=7))


def test_missing_vector_fails():
    with pytest.raises(ProgressError, match="lacks"):
        Tracker([name for name in NAMES if name != progress.STATE[1]], VDD, PERIOD, 72e-9)


def test_garbled_records_fail():
    rows = waves()
    rows[100, 1] = np.nan
    with pytest.raises(ProgressError, match="non-finite"):
        Tracker(NAMES, VDD, PERIOD, 72e-9).feed(rows)
    tracker = Tracker(NAMES, VDD, PERIOD, 72e-9)
    tracker.feed(waves()[:2000])
    with pytest.raises(ProgressError, match="does not rise"):
        tracker.feed(waves()[1000:1500])
    with pytest.raises(ProgressError, match="records of"):
        Tracker(NAMES, VDD, PERIOD, 72e-9).feed(waves()[:, :5])


def test_header_known_answer_and_partial():
    data = raw_bytes(waves()[:10])
    names, points, start = progress.parse_header(data)
    assert names == NAMES and points == 10
    assert data[start:] == waves()[:10].astype("<f8").tobytes()
    assert progress.parse_header(data[:start - 3]) is None


@pytest.mark.parametrize("old, new, match", [
    ("\t2\tv(xdut.xline.n16)\tvoltage", "\t3\tv(xdut.xline.n16)\tvoltage", "variable line"),
    (f"No. Variables: {len(NAMES)}", "No. Variables: 4", "announced"),
    (f"No. Variables: {len(NAMES)}", "No. Variables: many", "variable or point count"),
    ("Flags: real", "Flags: complex", "flags"),
    ("Date: today", "Date today", "header line"),
    ("Binary:", "Values:", "ASCII"),
])
def test_garbled_header_fails(old, new, match):
    data = raw_bytes(waves()[:10]).replace(old.encode(), new.encode(), 1)
    with pytest.raises(ProgressError, match=match):
        progress.parse_header(data)


def test_header_that_never_ends_fails():
    with pytest.raises(ProgressError, match="no Binary"):
        progress.parse_header(b"Title: x\n" * 10000)


def test_read_raw_round_trip_and_truncation(tmp_path):
    rows = waves()[:500]
    path = tmp_path / "waves.raw"
    path.write_bytes(raw_bytes(rows))
    read = progress.read_raw(path)
    assert list(read) == NAMES
    assert np.array_equal(read[progress.TAP], rows[:, 2])
    path.write_bytes(raw_bytes(rows)[:-8])
    with pytest.raises(ProgressError, match="holds"):
        progress.read_raw(path)
    path.write_bytes(raw_bytes(rows, points=501))
    with pytest.raises(ProgressError, match="header says 501"):
        progress.read_raw(path)
    with pytest.raises(ProgressError, match="missing"):
        progress.read_raw(tmp_path / "none.raw")


def test_columns_round_as_wrdata_writes_them():
    rounded = progress.as_wrdata({"time": np.array([1.0000000004e-9, 2.0e-13]),
                                  "v(pump_en)": np.array([0.35000000000000003, 0.1234567896])})
    assert rounded["time"].tolist() == [1e-9, 2e-13]
    assert rounded["v(pump_en)"].tolist() == [0.35, 0.12345679]
    assert rounded["time"][0] == float("1.00000000e-09")
    assert rounded["v(pump_en)"][0] > 0.7 / 2 - 1e-12 and not rounded["v(pump_en)"][0] > 0.7 / 2


DECK = """title
v1 a 0 1
.tran 1p 1n
.control
run
wrdata waves.txt v(a)
.endc
.end
"""


def test_streamed_deck_drops_the_control_block():
    text = progress.streamed_deck(DECK)
    assert ".control" not in text and "wrdata" not in text
    assert text.splitlines()[:3] == ["title", "v1 a 0 1", ".tran 1p 1n"]
    assert text.splitlines()[3] == ".save v(xctrl.state2) v(xctrl.state1) v(xctrl.state0)"
    assert text.splitlines()[-1] == ".end"
    with pytest.raises(ProgressError, match="exactly one"):
        progress.streamed_deck(DECK.replace(".control\n", ""))
    with pytest.raises(ProgressError, match="exactly one"):
        progress.streamed_deck(DECK + DECK)


def test_follower_reads_a_growing_file(tmp_path):
    rows = waves()
    data = raw_bytes(rows)
    raw, out = tmp_path / "waves.raw", tmp_path / "progress.txt"
    follower = progress.Follower(raw, out, VDD, PERIOD, 72e-9, poll=3600)
    with follower:
        follower.step()
        with open(raw, "wb") as handle:
            # the header in two writes, then records cut mid-value
            for start in range(0, len(data), 40001):
                handle.write(data[start:start + 40001])
                handle.flush()
                follower.step()
    assert out.read_text().splitlines() == Tracker(NAMES, VDD, PERIOD, 72e-9).feed(rows)
    assert follower.lines == 3


def test_follower_fails_plainly_on_a_garbled_file(tmp_path):
    raw, out = tmp_path / "waves.raw", tmp_path / "progress.txt"
    follower = progress.Follower(raw, out, VDD, PERIOD, 72e-9, poll=0.01)
    with pytest.raises(ProgressError, match="variable line"):
        with follower:
            raw.write_bytes(raw_bytes(waves()[:10]).replace(b"\t1\tv(xdut.ref)\tvoltage", b"\t1\tv(xdut.ref)"))
    assert out.read_text().splitlines()[-1].startswith("progress stopped: garbled raw file")


def test_restart_drops_the_old_raw_file(tmp_path):
    raw, out = tmp_path / "waves.raw", tmp_path / "progress.txt"
    raw.write_bytes(raw_bytes(waves()))
    follower = progress.Follower(raw, out, VDD, PERIOD, 72e-9, poll=3600)
    with follower:
        assert not raw.exists()
        raw.write_bytes(raw_bytes(waves()[:2100]))
        follower.step()
        follower.restart()
        assert not raw.exists()
        raw.write_bytes(raw_bytes(waves(late=-1e-12)[:2100]))
        follower.step()
    lines = out.read_text().splitlines()
    assert len(lines) == 3
    assert "+3.00 ps" in lines[0] and "smaller time step" in lines[1] and "-1.00 ps" in lines[2]
