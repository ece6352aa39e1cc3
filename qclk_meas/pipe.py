"""An ngspice session driven command by command (ngspice's pipe mode), for searches that step
inside one transient: `stop when`, read, `alter`, `delete all`, `resume`.

A bench opens the deck, sends control commands one at a time and reads what each printed; a
transient that stops keeps every node's state, so a detector's capacitors keep their charge from
one step of a search to the next. Every command's output is checked for the lines that void a run
(qclk_meas.spice.FATAL); a measure that fails, a vector that is missing or a session that ends
raises SimulationError. The whole session's output is kept in a log file.
"""
import pathlib
import re
import subprocess

from qclk_meas import spice

_PAUSE = re.compile(r"doAnalyses: pause requested", re.I)
_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class Session:
    """ngspice -p on one deck; use as a context manager, or call close()."""

    def __init__(self, deck_text, folder, name, timeout_s=3600):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.deck = self.folder / f"{name}.sp"
        self.deck.write_text(deck_text)
        self.log_path = self.folder / f"{name}.log"
        self._log = open(self.log_path, "w")
        self._count = 0
        self.timeout_s = timeout_s
        # stdbuf: ngspice's output must reach the pipe line by line, or a command's answer
        # would wait in its buffer
        self.proc = subprocess.Popen(
            ["stdbuf", "-o0", "-e0", "ngspice", "-p", self.deck.name], cwd=self.folder,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
            bufsize=1)
        self.cmd("set num_threads=1")

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def cmd(self, command, stopping=False):
        """Send one command (or several lines) and return what ngspice printed for it.

        stopping: the command runs a transient that is to stop at a `stop when` condition;
        ngspice then reports the pause through doAnalyses with whatever error text it last
        held, which is not a failure once the condition was met."""
        self._count += 1
        mark = f"@@qclk_done_{self._count}@@"
        try:
            self.proc.stdin.write(command.rstrip("\n") + f"\necho {mark}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError) as exc:
            raise spice.SimulationError(f"ngspice session ended before '{command}'") from exc
        out = []
        while True:
            line = self.proc.stdout.readline()
            if not line:
                self._log.write("".join(out))
                self._log.flush()
                raise spice.SimulationError(
                    f"ngspice session ended during '{command}':\n" + "".join(out[-15:]))
            if line.strip() == mark:
                break
            if mark in line:          # the prompt line echoing the echo command itself
                continue
            out.append(line)
        text = "".join(out)
        self._log.write(f"### {command}\n{text}")
        self._log.flush()
        # a stop that was asked for is reported as a paused analysis: not a failure
        lines = text.splitlines()
        if stopping and any("condition met" in l for l in lines):
            lines = [l for l in lines if not l.strip().lower().startswith("doanalyses:")]
        checked = "\n".join(l for l in lines if not _PAUSE.search(l))
        spice.check_log(checked, f"{self.deck.stem}: {command}")
        return text

    def value(self, expression):
        """The number that `print expression` gives (a scalar: a vector needs an index)."""
        text = self.cmd(f"print {expression}")
        m = re.search(r"=\s*(" + _NUMBER + r")\s*$", text.strip().splitlines()[-1]
                      if text.strip() else "")
        if not m:
            raise spice.SimulationError(f"print {expression}: no number in {text!r}")
        return float(m.group(1))

    def last(self, vector):
        """The last sample of a vector of the running transient."""
        return self.value(f"{vector}[length({vector})-1]")

    def meas(self, name, spec):
        """`meas tran name spec`; returns the value. A failed measure raises SimulationError."""
        text = self.cmd(f"meas tran {name} {spec}")
        m = re.search(rf"^\s*{re.escape(name)}\s*=\s*(" + _NUMBER + ")", text, re.M | re.I)
        if not m:
            raise spice.SimulationError(f"meas {name} {spec}: no value in {text!r}")
        return float(m.group(1))

    def meas_if(self, name, spec):
        """As meas, but None where the measure's event is not in the simulated interval yet."""
        try:
            return self.meas(name, spec)
        except spice.SimulationError as exc:
            if "out of interval" in str(exc):
                return None
            raise

    def crossing(self, name, node, level, kind, t_from, n=1):
        """The n-th `kind` ('rise' or 'fall') crossing of `level` by v(node) after t_from, or None
        when the transient has not reached it yet. Measured from t_from (trig at t_from, targ
        the crossing), since ngspice gives a measure's value to 7 digits: a `when` measure's
        absolute time at 100-999 ns comes to 0.1 ps (0.025 deg at 700 MHz, 0.007 % of a
        cycle), a time from t_from of under 100 ns to 0.01 ps or better."""
        t_ref = float(f"{t_from:.9e}")
        d = self.meas_if(name, f"trig at={t_ref:.9e} targ v({node}) val={level:.4f} "
                               f"td={t_ref:.9e} {kind}={n}")
        return None if d is None else t_ref + d

    def run_to(self, t_stop, first=None):
        """Run the transient until t_stop: `first` is the tran command for the first call."""
        self.cmd("delete all")
        self.cmd(f"stop when time > {t_stop:.6e}")
        text = self.cmd(first if first else "resume", stopping=True)
        if "condition met" not in text:
            raise spice.SimulationError(f"the transient did not stop at {t_stop:.4e} s:\n{text}")
        return text

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        rest = self.proc.stdout.read() if self.proc.stdout else ""
        self._log.write(rest)
        self._log.close()
