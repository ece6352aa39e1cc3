"""The calibration's search in the model (qclk_model/quad_search.py) against the logic's
(rtl/qclk_cal.sv), over every decision sequence of each search.

rtl/qclk_cal.sv is compiled with Verilator around the testbench tests/cases/cal_tb.cpp (with
tests/cases/cal_tb_top.sv, which passes its ports through), in pytest's temporary folder. One
simulator run makes every calibration of the list below from reset, with settle = 1, taking the
decisions from a sequence file at the module's own timing; it records the codes (ixt, qxt, qdt,
det_chop) at every decision and the end state. quad_search takes the same decisions, and the
two must agree on every trial code in order, det_chop at every decision, the final codes, the
fail flag and fail_bits (against quad_search's fail_trims).

The decision sequences: a search reads six decisions (d = 1: "the code is too high", the raw
comparator bit xor det_chop), plus one at code 0 when all six read 1: 63 + 2 = 65 sequences.
For each trim, every pair of its chop-0 and chop-1 sequences (65 x 65 = 4225) is run with the
other two trims' searches held to one fixed pair of sequences, for each of two fixed choices
(A: every search ends inside the range; B: every search runs out, and two trims are out of
range), so that a trim's result that depended on another's would show: 2 x 3 x 4225 = 25350
whole calibrations. The two
comparator inputs that the trim under search does not read take seeded pseudo-random values at
every decision, to show that they are ignored.
"""
import itertools
import pathlib
import random
import shutil
import subprocess
import sys
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk_model import quad_search as qs  # noqa: E402

CASES = ROOT / "tests" / "cases"
SOURCES = [CASES / "cal_tb_top.sv", ROOT / "rtl" / "qclk_cal.sv"]
TESTBENCH = CASES / "cal_tb.cpp"
SEED = 20261221


class TraceError(Exception):
    """The simulator's output can't be read as the trace of the calibrations asked for."""


# ---- the decision sequences ---------------------------------------------------------------------
def search_sequences():
    """The 65 decision sequences of one search, d = 1 meaning "the code is too high": the 64
    of six decisions, the all-ones one twice, with a seventh decision (at code 0) of 0 and 1."""
    out = []
    for n in range(64):
        bits = tuple((n >> (5 - k)) & 1 for k in range(6))
        if all(bits):
            out += [bits + (0,), bits + (1,)]
        else:
            out.append(bits)
    return out


# The fixed (chop-0, chop-1) sequences of the trims that are not under test, two choices. In A
# every trim ends inside the range (ixt 18 and 44 -> 31, qxt 37 and 26 -> 32, qdt 55 and 9 -> 32).
# In B: ixt runs out low in both searches (0 and 0 -> 0, out of range), qxt runs out high in
# both (63 and 63 -> 63, out of range), qdt runs out low at chop 0 and high at chop 1 (0 and 63
# -> 32, inside).
FIXED = {
    "A": {"ixt": ((1, 0, 1, 1, 0, 1), (0, 1, 0, 0, 1, 1)),
          "qxt": ((0, 1, 1, 0, 1, 0), (1, 0, 0, 1, 0, 1)),
          "qdt": ((0, 0, 1, 0, 0, 0), (1, 1, 0, 1, 1, 0))},
    "B": {"ixt": ((1,) * 7, (1,) * 7),
          "qxt": ((0,) * 6, (0,) * 6),
          "qdt": ((1,) * 7, (0,) * 6)},
}


def calibrations():
    """Every calibration compared: (choice, trim under test, its chop-0 sequence, its chop-1
    sequence, the six searches' sequences in the calibration's order)."""
    seqs = search_sequences()
    out = []
    for choice in sorted(FIXED):
        for name in qs.TRIMS:
            for s0, s1 in itertools.product(seqs, seqs):
                searches = []
                for t in qs.TRIMS:
                    searches += list((s0, s1) if t == name else FIXED[choice][t])
                out.append((choice, name, s0, s1, searches))
    return out


def decision_stream(searches, rng):
    """The raw comparator decisions (cmp_duty_i, cmp_duty_q, cmp_quad) of one calibration whose
    six searches (ixt chop 0, ixt chop 1, qxt chop 0, ...) read the sequences given: the input
    that the search reads is d xor det_chop, the other two are drawn from rng."""
    stream = []
    for j, seq in enumerate(searches):
        read = qs.READS[qs.TRIMS[j // 2]]
        chop = j % 2
        for d in seq:
            r = rng.getrandbits(3)
            dec = [r & 1, (r >> 1) & 1, r >> 2]
            dec[read] = d ^ chop
            stream.append(tuple(dec))
    return stream


# ---- the model's side ---------------------------------------------------------------------------
def model_trace(stream):
    """quad_search on the stream: {"points": [(ixt, qxt, qdt, det_chop) before each decision],
    "end": (ixt, qxt, qdt, det_chop, fail, fail_bits, done), "seen": [(trim, chop, d) of each
    decision]}. Raises where the model wants more decisions than the stream has, or is done
    before the stream ends."""
    state = qs.start()
    points, seen = [], []
    for k, dec in enumerate(stream):
        if state.done:
            raise AssertionError(f"quad_search is done after {k} of {len(stream)} decisions")
        points.append(state.codes())
        seen.append((qs.TRIMS[state.trim], state.chop,
                     dec[qs.READS[qs.TRIMS[state.trim]]] ^ state.chop))
        state = qs.step(state, *dec)
    if not state.done:
        raise AssertionError(f"quad_search is not done after the {len(stream)} decisions")
    bits = sum(1 << qs.TRIMS.index(t) for t in set(state.fail_trims))
    return {"points": points, "end": state.codes() + (int(state.fail), bits, 1),
            "seen": seen}


# ---- the simulator's side -----------------------------------------------------------------------
def write_sequences(path, streams):
    lines = [f"qclk_cal decisions {len(streams)}"]
    for s in streams:
        lines.append(f"{len(s)} " + "".join(str(a | (b << 1) | (c << 2)) for a, b, c in s))
    path.write_text("\n".join(lines) + "\n")


def _ints(tokens, n, where):
    if len(tokens) != n:
        raise TraceError(f"{where}: {len(tokens)} fields, not {n}")
    try:
        return tuple(int(t) for t in tokens)
    except ValueError:
        raise TraceError(f"{where}: a field is not an integer: {tokens}") from None


def read_trace(text, n):
    """The testbench's output (tests/cases/cal_tb.cpp) for n calibrations: a list of
    {"points": [...], "end": (ixt, qxt, qdt, det_chop, fail, fail_bits, done), "over": int,
    "hold": int}. Raises TraceError on anything else: a missing or extra line, a garbled
    field, a count that does not match, a missing end line."""
    lines = text.split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if len(lines) != n + 2:
        raise TraceError(f"{len(lines)} lines, not {n + 2} (a header, {n} calibrations, an end)")
    if lines[0] != f"qclk_cal trace {n}":
        raise TraceError(f"header {lines[0]!r}")
    if lines[-1] != f"end {n}":
        raise TraceError(f"last line {lines[-1]!r}, not 'end {n}'")
    out = []
    for i, line in enumerate(lines[1:-1]):
        tok = line.split(" ")
        where = f"calibration {i}"
        if len(tok) < 4 or tok[0] != "cal" or tok[1] != str(i) or tok[2] != "points":
            raise TraceError(f"{where}: line starts {' '.join(tok[:4])!r}")
        m = _ints(tok[3:4], 1, where)[0]
        if len(tok) != 4 + m + 10 or tok[4 + m] != "end":
            raise TraceError(f"{where}: {len(tok)} fields for {m} points")
        points = [_ints(p.split(","), 4, f"{where} point {k}") for k, p in enumerate(tok[4:4 + m])]
        tail = _ints(tok[5 + m:], 9, f"{where} end")
        out.append({"points": points, "end": tail[:7], "over": tail[7], "hold": tail[8]})
    return out


def compare(model, rtl):
    """The differences between quad_search's trace and the logic's for one calibration, as
    text (empty when they agree)."""
    diffs = []
    names = ("ixt", "qxt", "qdt", "det_chop")
    mp, rp = model["points"], rtl["points"]
    for k in range(max(len(mp), len(rp))):
        a = mp[k] if k < len(mp) else None
        b = rp[k] if k < len(rp) else None
        if a is None or b is None:
            diffs.append(f"decision {k}: model {a}, logic {b}")
            continue
        for j, nm in enumerate(names):
            if a[j] != b[j]:
                diffs.append(f"decision {k}: {nm} model {a[j]}, logic {b[j]}")
    ends = ("ixt", "qxt", "qdt", "det_chop", "fail", "fail_bits", "done")
    for j, nm in enumerate(ends):
        if model["end"][j] != rtl["end"][j]:
            diffs.append(f"end: {nm} model {model['end'][j]}, logic {rtl['end'][j]}")
    if rtl.get("over", 0):
        diffs.append(f"the logic read {rtl['over']} decisions beyond the sequence")
    if rtl.get("hold", 0):
        diffs.append(f"the logic changed its codes {rtl['hold']} times between a cmp_clk rise "
                     f"and its read")
    return diffs


def build(folder):
    """Compile rtl/qclk_cal.sv and the testbench with Verilator into folder; the binary."""
    verilator = shutil.which("verilator")
    if verilator is None:
        pytest.fail("verilator is not on PATH: the logic can't be compared with the model")
    obj = folder / "obj"
    cmd = [verilator, "--cc", "--exe", "--build", "-j", "1", "-Wall", "--Mdir", str(obj),
           "--top-module", "cal_tb_top", "-o", "cal_tb",
           "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
           *map(str, SOURCES), str(TESTBENCH)]
    r = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    if r.returncode != 0:
        pytest.fail(f"verilator failed ({r.returncode}):\n{r.stdout[-3000:]}\n{r.stderr[-3000:]}")
    exe = obj / "cal_tb"
    if not exe.is_file():
        pytest.fail(f"verilator made no {exe.name}")
    return exe


def simulate(exe, folder, streams):
    """Run the testbench on the streams; its trace, read by read_trace."""
    seq = folder / "sequences.txt"
    out = folder / "trace.txt"
    write_sequences(seq, streams)
    if out.exists():
        out.unlink()
    r = subprocess.run([str(exe), str(seq), str(out)], cwd=folder, capture_output=True,
                       text=True)
    if r.returncode != 0:
        raise TraceError(f"cal_tb exited {r.returncode}: {r.stderr.strip()}")
    if not out.is_file():
        raise TraceError("cal_tb wrote no trace")
    return read_trace(out.read_text(), len(streams))


# ---- the run, once for the module ---------------------------------------------------------------
@pytest.fixture(scope="module")
def run(tmp_path_factory):
    t0 = time.monotonic()
    folder = tmp_path_factory.mktemp("cal_equivalence")
    exe = build(folder)
    t_build = time.monotonic() - t0
    rng = random.Random(SEED)
    cals = calibrations()
    streams = [decision_stream(c[4], rng) for c in cals]
    rtl = simulate(exe, folder, streams)
    t_sim = time.monotonic() - t0 - t_build
    model = [model_trace(s) for s in streams]
    t_model = time.monotonic() - t0 - t_build - t_sim
    print(f"\ncal equivalence: {len(cals)} calibrations, {sum(map(len, streams))} decisions; "
          f"build {t_build:.1f} s, simulation {t_sim:.1f} s, model {t_model:.1f} s")
    return {"exe": exe, "folder": folder, "cals": cals, "streams": streams, "rtl": rtl,
            "model": model}


def test_logic_and_model_agree_on_every_decision_sequence(run):
    bad = []
    for i, (cal, m, r) in enumerate(zip(run["cals"], run["model"], run["rtl"])):
        diffs = compare(m, r)
        if diffs:
            choice, name, s0, s1, _ = cal
            bad.append(f"calibration {i} (others {choice}, {name} chop 0 "
                       f"{''.join(map(str, s0))}, chop 1 {''.join(map(str, s1))}): "
                       + "; ".join(diffs[:6]))
    assert len(run["rtl"]) == len(run["model"]) == len(run["cals"]) == 2 * 3 * 65 * 65
    assert not bad, f"{len(bad)} calibrations differ:\n" + "\n".join(bad[:20])


def test_every_pair_of_sequences_is_covered(run):
    """The searches that the model (and so the logic, which agrees) made read exactly the
    sequences intended: for each choice and trim, all 65 x 65 pairs of its own, and the fixed
    ones for the other trims."""
    seqs = search_sequences()
    assert len(seqs) == len(set(seqs)) == 65
    got = {}
    for cal, m in zip(run["cals"], run["model"]):
        choice, name = cal[0], cal[1]
        per = {}
        for t, chop, d in m["seen"]:
            per.setdefault((t, chop), []).append(d)
        assert sorted(per) == [(t, c) for t in sorted(qs.TRIMS) for c in (0, 1)]
        for t in qs.TRIMS:
            if t != name:
                assert (tuple(per[t, 0]), tuple(per[t, 1])) == FIXED[choice][t]
        got.setdefault((choice, name), set()).add((tuple(per[name, 0]), tuple(per[name, 1])))
    want = set(itertools.product(seqs, seqs))
    assert sorted(got) == sorted((c, t) for c in FIXED for t in qs.TRIMS)
    for key, pairs in got.items():
        assert pairs == want, key


def test_the_fixed_choices_differ_and_unread_inputs_vary(run):
    """The other trims' fixed searches end in other codes and fail bits under A than under B
    (on the logic's trace), and the comparator inputs that a search does not read took both
    values while each trim was searched."""
    others = {}
    for cal, r in zip(run["cals"], run["rtl"]):
        choice, name = cal[0], cal[1]
        j = qs.TRIMS.index(name)
        key = tuple((r["end"][k], (r["end"][5] >> k) & 1) for k in range(3) if k != j)
        others.setdefault((choice, name), set()).add(key)
    assert others["A", "ixt"] == {((32, 0), (32, 0))}
    assert others["B", "ixt"] == {((63, 1), (32, 0))}
    assert others["A", "qdt"] == {((31, 0), (32, 0))}
    assert others["B", "qdt"] == {((0, 1), (63, 1))}
    for name in qs.TRIMS:
        assert len(others["A", name]) == len(others["B", name]) == 1
        assert others["A", name] != others["B", name]
    unread = {}
    for s, m in zip(run["streams"][:300], run["model"][:300]):
        for dec, (t, _, _) in zip(s, m["seen"]):
            for j in range(3):
                if j != qs.READS[t]:
                    unread.setdefault((t, j), set()).add(dec[j])
    assert len(unread) == 6 and all(v == {0, 1} for v in unread.values())


def test_known_answers_of_the_trace(run):
    """Known answers of a few calibrations, from the search's rules, on the logic's trace."""
    index = {(c[0], c[1], c[2], c[3]): i for i, c in enumerate(run["cals"])}
    # ixt: chop 0 all "too low" (63, ran out high), chop 1 all "too high" then 1 at code 0
    # (0, ran out low): mean 32, no failure; others A
    i = index["A", "ixt", (0,) * 6, (1,) * 7]
    r = run["rtl"][i]
    assert [p[0] for p in r["points"][:13]] == [32, 48, 56, 60, 62, 63,
                                                32, 16, 8, 4, 2, 1, 0]
    assert [p[3] for p in r["points"][:13]] == [0] * 6 + [1] * 7
    assert r["end"] == (32, 32, 32, 0, 0, 0, 1)
    # qdt: both searches all "too low": 63 and 63, out of range; others A
    r = run["rtl"][index["A", "qdt", (0,) * 6, (0,) * 6]]
    assert r["end"] == (31, 32, 63, 0, 1, 0b100, 1) and len(r["points"]) == 36
    # under B, ixt and qxt fail whatever qdt does
    r = run["rtl"][index["B", "qdt", (1, 0, 0, 0, 0, 0), (0, 1, 1, 1, 1, 1)]]
    assert r["end"] == (0, 63, 32, 0, 1, 0b011, 1)
    assert len(r["points"]) == 7 + 7 + 6 + 6 + 6 + 6


# ---- the comparison and the reader can fail -----------------------------------------------------
def test_compare_catches_a_planted_mismatch(run):
    m, r = run["model"][123], run["rtl"][123]
    assert compare(m, r) == []
    for k, j in ((0, 0), (17, 1), (30, 2), (5, 3), (len(r["points"]) - 1, 2)):
        alt = dict(r, points=[tuple(p) for p in r["points"]])
        p = list(alt["points"][k])
        p[j] ^= 1
        alt["points"][k] = tuple(p)
        d = compare(m, alt)
        assert len(d) == 1 and d[0].startswith(f"decision {k}:"), d
    for j in range(7):
        e = list(r["end"])
        e[j] ^= 1
        assert len(compare(m, dict(r, end=tuple(e)))) == 1
    assert compare(m, dict(r, points=r["points"][:-1]))          # a decision missing
    assert compare(m, dict(r, points=r["points"] + [r["points"][-1]]))
    assert compare(m, dict(r, over=1)) and compare(m, dict(r, hold=1))


def test_a_garbled_or_short_trace_fails(run):
    with (run["folder"] / "trace.txt").open() as f:
        lines = [f.readline().rstrip("\n") for _ in range(4)]
    small = "\n".join(["qclk_cal trace 3"] + lines[1:4] + ["end 3"]) + "\n"
    assert read_trace(small, 3) == run["rtl"][:3]
    bad = [
        "",                                                   # nothing
        small[:len(small) // 2],                              # cut in the middle
        "\n".join(small.split("\n")[:-2]) + "\n",             # no end line
        small.replace("end 3", "end 4"),
        small.replace("qclk_cal trace 3", "qclk_cal trace 2"),
        small.replace(" points ", " pts ", 1),
        small.replace(",", ";", 1),                           # a garbled point
        small.replace(" end ", " end x", 1),                  # a garbled end field
        "\n".join(small.split("\n")[:2] + small.split("\n")[3:]),   # a calibration missing
        small.replace("cal 1 ", "cal 7 ", 1),
    ]
    first = small.split("\n")[1].split(" ")
    first[3] = str(int(first[3]) + 1)                         # a point count that is wrong
    bad.append(small.replace(small.split("\n")[1], " ".join(first)))
    for t in bad:
        with pytest.raises(TraceError):
            read_trace(t, 3)


def test_the_testbench_rejects_a_garbled_sequence_file(run, tmp_path):
    exe = run["exe"]
    for text in ("", "qclk_cal decisions 2\n3 012\n", "qclk_cal decisions 1\n3 0182\n",
                 "qclk_cal decisions 1\n3 01\n", "qclk_cal decisions 1\n2 01\n2 01\n"):
        p = tmp_path / "s.txt"
        p.write_text(text)
        r = subprocess.run([str(exe), str(p), str(tmp_path / "o.txt")], capture_output=True)
        assert r.returncode == 2, text


def test_a_short_sequence_shows_as_a_difference(run, tmp_path):
    """A sequence file with too few decisions for a calibration: the testbench applies 0 for
    the rest and counts them, and the comparison reports it."""
    stream = run["streams"][0]
    r = simulate(run["exe"], tmp_path, [stream[:-3]])[0]
    assert r["over"] == 3 and compare(run["model"][0], r)
