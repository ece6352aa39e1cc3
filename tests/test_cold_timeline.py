"""Reader and writer of the cold start's timeline (benches/logic/timeline.py)."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
from timeline import TimelineError, read_timeline, write_timeline  # noqa: E402

GOOD = """t_us,cycles,event
0.0000,0,reset release (OFF)
0.0300,3,PRESET
1.3100,131,BAND
5.1700,517,LOCK
8.0600,806,CAL
8.0700,807,search ixt chop 0
31.1200,3112,RUN
31.1200,3112,cal_done
"""


def put(tmp_path, text):
    p = tmp_path / "timeline.csv"
    p.write_text(text)
    return p


def test_known_answer(tmp_path):
    rows = read_timeline(put(tmp_path, GOOD))
    assert len(rows) == 8
    assert rows[0] == (0.0, 0, "reset release (OFF)")
    assert rows[3] == (5.17, 517, "LOCK")
    assert rows[-1] == (31.12, 3112, "cal_done")
    assert all(isinstance(t, float) and isinstance(c, int) for t, c, _ in rows)


def test_write_then_read(tmp_path):
    rows = [(0.0, 0, "reset release (OFF)"), (0.03, 3, "PRESET"), (31.12, 3112, "cal_done")]
    p = tmp_path / "t.csv"
    write_timeline(p, rows)
    assert p.read_text().splitlines()[0] == "t_us,cycles,event"
    assert read_timeline(p) == rows


@pytest.mark.parametrize("row", ["0.0300,3", "0.0300,three,PRESET", "x,3,PRESET",
                                 "0.0300,3,", "0.0300,3,PRESET,extra", "nan,3,PRESET",
                                 "-0.01,3,PRESET"])
def test_garbled_row_fails(tmp_path, row):
    text = GOOD.replace("0.0300,3,PRESET", row)
    with pytest.raises(TimelineError):
        read_timeline(put(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(TimelineError, match="no timeline file"):
        read_timeline(tmp_path / "absent.csv")


@pytest.mark.parametrize("text", ["", "\n\n", "t_us,cycles,event\n", "time,n,what\n0,0,x\n"])
def test_empty_or_headless_fails(tmp_path, text):
    with pytest.raises(TimelineError):
        read_timeline(put(tmp_path, text))


def test_time_backwards_fails(tmp_path):
    text = GOOD.replace("1.3100,131,BAND", "0.0200,131,BAND")
    with pytest.raises(TimelineError, match="backwards"):
        read_timeline(put(tmp_path, text))


def test_cycles_backwards_fails(tmp_path):
    text = GOOD.replace("1.3100,131,BAND", "1.3100,2,BAND")
    with pytest.raises(TimelineError, match="backwards"):
        read_timeline(put(tmp_path, text))


def test_first_row_not_at_release_fails(tmp_path):
    text = GOOD.replace("0.0000,0,reset release (OFF)\n", "")
    with pytest.raises(TimelineError, match="release"):
        read_timeline(put(tmp_path, text))
