"""The cold start's timeline: one row an event, `t_us,cycles,event`.

t_us is the time from the release of reset in microseconds, cycles the reference cycles from it
(the rising edges of clk after the release, up to and including the edge at which the event
took effect), event a short text (a sequencer state entered, a calibration search begun,
cal_done). The first row is at the release itself (0, 0). case cold_start_from_params of
test_ctrl.py writes the file through write_timeline; cold_start.py reads it back through
read_timeline, which raises TimelineError on a missing, empty or garbled file.
"""
import csv
import math
import pathlib

HEADER = ("t_us", "cycles", "event")


class TimelineError(RuntimeError):
    pass


def write_timeline(path, rows):
    """rows: (t_us, cycles, event) in time order."""
    with open(path, "w", newline="") as f:
        w = csv.writer(f, lineterminator="\n")
        w.writerow(HEADER)
        for t_us, cycles, event in rows:
            w.writerow([f"{t_us:.4f}", int(cycles), event])


def read_timeline(path):
    """The rows of a timeline file as (t_us, cycles, event): float, int, str. Raises
    TimelineError when the file is missing or empty, its header is not t_us,cycles,event, a row
    has not three fields, a time or a count is not a number (a negative or non-finite one
    included), an event is empty, the first row is not at 0 us and 0 cycles, or a time or a
    count goes backwards."""
    p = pathlib.Path(path)
    if not p.is_file():
        raise TimelineError(f"{p}: no timeline file")
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise TimelineError(f"{p}: unreadable: {exc}") from exc
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise TimelineError(f"{p}: empty timeline")
    rows = list(csv.reader(lines))
    if tuple(c.strip() for c in rows[0]) != HEADER:
        raise TimelineError(f"{p}: header {rows[0]}, expected {','.join(HEADER)}")
    if len(rows) < 2:
        raise TimelineError(f"{p}: no event in the timeline")
    out = []
    for k, r in enumerate(rows[1:], start=2):
        if len(r) != 3:
            raise TimelineError(f"{p}, line {k}: {len(r)} fields, expected 3: {r}")
        try:
            t_us = float(r[0])
            cycles = int(r[1])
        except ValueError as exc:
            raise TimelineError(f"{p}, line {k}: not a time and a cycle count: {r}") from exc
        event = r[2].strip()
        if not math.isfinite(t_us) or t_us < 0 or cycles < 0:
            raise TimelineError(f"{p}, line {k}: time {r[0]} or cycles {r[1]} out of range")
        if not event:
            raise TimelineError(f"{p}, line {k}: no event")
        if out and (t_us < out[-1][0] or cycles < out[-1][1]):
            raise TimelineError(f"{p}, line {k}: goes backwards ({t_us} us, {cycles} cycles "
                                f"after {out[-1][0]} us, {out[-1][1]} cycles)")
        out.append((t_us, cycles, event))
    if out[0][:2] != (0.0, 0):
        raise TimelineError(f"{p}: first event at {out[0][0]} us, {out[0][1]} cycles, not at "
                            "the release of reset (0, 0)")
    return out
