"""Bench `reset`: the Icarus reset test of qclk_ctrl (benches/logic/tb_reset.sv).

  python3 benches/logic/reset_test.py

Compiles rtl/ and the test bench with `iverilog -g2012`, runs it with vvp, and prints the
test bench's figures: `x_bits = N` (output bits that were ever x or z during reset and the
700 cycles after its release, every input unknown but clk, rst_n, psel and penable) and
`bits = M` (output bits checked). Exits non-zero when the compile or the run fails or the
figures are missing. Build products go to $SIGNOFF_DIR, or to build/reset in the repository
(git-ignored) when run by hand.
"""
import os
import pathlib
import subprocess
import sys
import time

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
from simrun import RTL, SOURCES  # noqa: E402


class ResetTestError(RuntimeError):
    pass


def parse(text):
    """Figures of the test bench's output: {'x_bits': N, 'bits': M, 'checks': K} and the list
    of unknown bit indices. Raises ResetTestError on a missing or garbled figure."""
    figs, bad = {}, []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("unknown output bit "):
            try:
                bad.append(int(line.split()[-1]))
            except ValueError as exc:
                raise ResetTestError(f"garbled line {line!r}") from exc
            continue
        for key in ("x_bits", "bits", "checks"):
            if line.startswith(key + " ="):
                try:
                    figs[key] = int(line.split("=", 1)[1])
                except ValueError as exc:
                    raise ResetTestError(f"garbled line {line!r}") from exc
    missing = [k for k in ("x_bits", "bits", "checks") if k not in figs]
    if missing:
        raise ResetTestError("the reset test printed no " + ", ".join(missing))
    if figs["x_bits"] != len(bad):
        raise ResetTestError(f"x_bits = {figs['x_bits']} but {len(bad)} bits listed")
    if figs["checks"] <= 0 or figs["bits"] <= 0:
        raise ResetTestError("the reset test checked nothing")
    return figs, bad


def run(rtl_dir, work):
    work.mkdir(parents=True, exist_ok=True)
    exe = work / "tb_reset.vvp"
    srcs = [str(rtl_dir / s) for s in SOURCES] + [str(HERE / "tb_reset.sv")]
    r = subprocess.run(["iverilog", "-g2012", f"-I{rtl_dir}", "-o", str(exe)] + srcs,
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise ResetTestError("iverilog failed:\n" + r.stdout + r.stderr)
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, timeout=600)
    if r.returncode != 0:
        raise ResetTestError("vvp failed:\n" + r.stdout + r.stderr)
    return parse(r.stdout)


def main():
    t0 = time.time()
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset").resolve()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        p = pathlib.Path(netlist)
        n = len(p.read_text().splitlines()) if p.is_file() else 0
        print(f"netlist: {netlist} ({n} lines; no cell of it is in this bench)")
    try:
        figs, bad = run(RTL, work)
    except (ResetTestError, subprocess.TimeoutExpired) as exc:
        print(f"reset bench: {exc}")
        sys.exit(1)
    for i in bad:
        print(f"unknown output bit {i}")
    print(f"checks = {figs['checks']}")
    print(f"x_bits = {figs['x_bits']}")
    print(f"bits = {figs['bits']}")
    print(f"bench time: {time.time() - t0:.1f} s wall")


if __name__ == "__main__":
    main()
