"""Build and run of qclk_ctrl on Verilator through cocotb's runner, shared by run.py (bench
logic) and cold_start.py. Build products go to the folder given (never into the repository)."""
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl"
SOURCES = ["qclk_ctrl.sv", "qclk_seq.sv", "qclk_lockdet.sv", "qclk_refmon.sv", "qclk_band.sv", "qclk_cal.sv",
           "qclk_regs.sv"]
TOP = "qclk_ctrl"


class SimError(RuntimeError):
    pass


def sources():
    paths = [RTL / s for s in SOURCES]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise SimError("missing sources: " + ", ".join(missing))
    return paths


def build(work):
    """Verilator build of qclk_ctrl into work/sim_build; returns the runner."""
    for p in (str(HERE), str(ROOT)):
        if p not in sys.path:
            sys.path.insert(0, p)
    import cocotb_tools.runner as cr
    cr.MAX_PARALLEL_BUILD_JOBS = 1          # one core: the C++ build runs as one make job
    runner = cr.get_runner("verilator")
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, includes=[RTL],
                     build_dir=work / "sim_build", build_args=["-O2"],
                     timescale=("1ns", "1ps"), always=True, log_file=work / "build.log")
    except (Exception, SystemExit) as exc:  # noqa: BLE001
        raise SimError(f"verilator build failed: {exc!r} (log {work / 'build.log'})") from exc
    return runner


def test(runner, work, testcase=None, env=None):
    """Runs test_ctrl's cases (all, or those named) and returns the results file's path. The
    caller reads it: a missing file means the simulation did not finish."""
    xml = work / "results.xml"
    if xml.exists():
        xml.unlink()
    e = {"PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT)])}
    e.update(env or {})
    try:
        runner.test(hdl_toplevel=TOP, test_module="test_ctrl", test_dir=HERE,
                    build_dir=work / "sim_build", results_xml=str(xml), extra_env=e,
                    testcase=testcase, log_file=work / "sim.log")
    except (Exception, SystemExit) as exc:  # noqa: BLE001
        print(f"simulation ended with {exc!r} (log {work / 'sim.log'})")
    return xml
