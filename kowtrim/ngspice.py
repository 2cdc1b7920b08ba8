"""ngspice runs of the command benches"""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(
    r"^\s*(error|fatal)\b|\berror:|failed!|simulation\(s\) aborted|timestep too small|no such command|"
    r"is not a valid .* line, ignored|^\s*undefined parameter|unable to open|too (few|many) parameters|no such vector",
    re.IGNORECASE | re.MULTILINE,
)
RESULT = re.compile(r"^result (\w+) = (\S*)\s*$", re.MULTILINE)

# The supplies, the reference and the Ls return wire of every bench
SUPPLIES = """\
* supplies and reference
vdd vdd 0 {vdd}
iref vdd iref 50u

* Ls return bond wire
llsgnd lsgnd lsgnd_wire 0.5n
rlsgnd lsgnd_wire 0 0.1
"""


class RunError(RuntimeError):
    """An ngspice run or a step of a bench that failed."""


def environment():
    """The run folder, the corner's header and the extracted netlist that signoff gives a command bench."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set; signoff runs this bench")
    return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])


def deck(title, header, netlist, circuit, control):
    lines = [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/spice/kowtrim_lna.spice"',
        f'.include "{ROOT}/benches/pins.inc"',
        "",
        SUPPLIES,
        circuit,
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def set_codes(ctrim, itrim, pins_start=1):
    return [
        f"alterparam ctrim = {ctrim}",
        f"alterparam itrim = {itrim}",
        f"alterparam pins_start = {pins_start}",
        "reset",
    ]


def operating_point():
    return ["op", "let idd_op = -vdd#branch*1000", 'echo "result idd_op_ma = $&idd_op"']


def run(folder, name, text, report):
    """Run one deck in the folder and return what it echoed as 'result NAME = VALUE'."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(text)
    report(f"running ngspice on {path.name}")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + "\n* standard error\n" + done.stderr)
    return read_results(name, done, log, report)


def read_results(name, done, log, report):
    """The results that one finished ngspice run echoed, {name: [values]}, once its output shows no error."""
    # Refuse any error in the output
    problems = [line.strip() for line in (done.stdout + done.stderr).splitlines() if ERROR.search(line)]
    if done.returncode != 0:
        problems.insert(0, f"exit code {done.returncode}")
    if problems:
        raise RunError(f"ngspice run {name} failed ({'; '.join(problems[:3])}); see {log}")
    if "Transient op finished" in done.stdout:
        report(f"note: run {name}: an operating point converged only by ngspice's transient fallback")

    results = {}
    for result, value in RESULT.findall(done.stdout):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise RunError(f"ngspice run {name} printed '{result} = {value}'; see {log}")
        results.setdefault(result, []).append(number)
    return results


def print_figures(figures, operating_currents=()):
    """Print a command bench's figures as signoff reads them, each operating point's supply current first."""
    for current in operating_currents:
        print(f"idd_op_ma = {current:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
