"""Touchstone views for the receiver team"""

import argparse
import csv
import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from kowtrim.noise_parameters import REFERENCE_IMPEDANCE

RESET_CODES = (8, 8)
HIGH_GAIN = "high gain"
CODES_HEADER = ["corner", "ctrim", "itrim", "source"]
GIVEN = "given"
S_COLUMNS = 9
NOISE_COLUMNS = 5
CODE_FIGURE = re.compile(r"^(ctrim_code|itrim_code)\s*=\s*(\S+)\s*$", re.MULTILINE)
CODE_LINE = re.compile(r"CTRIM\s+(\d+)\s+ITRIM\s+(\d+)")
CORNER_LINE = re.compile(r"corner\s+(\S+?):.*")
MODE_LINE = re.compile(r"mode\s+(.+)")


class ViewError(ValueError):
    """A view, a codes table or a sign-off figure that is missing or cannot be read."""


@dataclass(frozen=True)
class View:
    network: skrf.Network
    corner: str
    mode: str
    ctrim: int
    itrim: int
    comments: tuple


@dataclass(frozen=True)
class Codes:
    corner: str
    ctrim: int
    itrim: int
    source: str


def view_name(corner, kind):
    return f"kowtrim_lna_{corner}_{kind}.s2p"


# Writing

def write_view(path, frequencies, s, noise_frequencies, noise, comments, reference=REFERENCE_IMPEDANCE):
    """Write a 2-port Touchstone 1 file in real and imaginary parts with its noise block.

    noise holds one NoiseParameters a noise frequency. Touchstone 1 takes a row whose frequency falls below the
    last S-parameter row as the start of the noise block, so the noise must start below the sweep's end.
    """
    path = Path(path)
    frequencies = np.asarray(frequencies, dtype=float)
    noise_frequencies = np.asarray(noise_frequencies, dtype=float)
    s = np.asarray(s, dtype=complex)

    # Check the sweeps
    if s.shape != (len(frequencies), 2, 2):
        raise ViewError(f"{path.name}: S-parameters of shape {s.shape} for {len(frequencies)} frequencies")
    if len(noise) != len(noise_frequencies) or not len(noise):
        raise ViewError(f"{path.name}: {len(noise)} noise parameter sets for {len(noise_frequencies)} frequencies")
    for name, values in (("S-parameter", frequencies), ("noise", noise_frequencies)):
        if np.any(np.diff(values) <= 0):
            raise ViewError(f"{path.name}: the {name} frequencies do not rise")
    if not frequencies[0] <= noise_frequencies[0] < frequencies[-1] or noise_frequencies[-1] > frequencies[-1]:
        raise ViewError(f"{path.name}: the noise frequencies do not start inside the S-parameter sweep")

    # Write the comments, the option line and the S-parameters
    lines = [f"! {comment}" for comment in comments]
    lines.append(f"# Hz S RI R {reference:g}")
    lines.append("! freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22")
    for frequency, matrix in zip(frequencies, s):
        terms = (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])
        values = [f"{frequency:.9e}"] + [f"{part: .9e}" for term in terms for part in (term.real, term.imag)]
        lines.append(" ".join(values))

    # Write the noise block
    lines.append(f"! freq NFmin_dB mag_Gamma_opt angle_Gamma_opt_deg Rn/{reference:g}")
    for frequency, parameters in zip(noise_frequencies, noise):
        gamma = parameters.gamma_opt(reference)
        lines.append(
            f"{frequency:.9e} {parameters.fmin_db:.6f} {abs(gamma):.6f} "
            f"{math.degrees(np.angle(gamma)):.4f} {parameters.rn / reference:.6f}"
        )
    path.write_text("\n".join(lines) + "\n")
    return path


# Reading

def read_view(path):
    """Read a view with scikit-rf once every row is checked, and its corner, mode and codes."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such view")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ViewError(f"{path}: cannot read it ({error})") from error
    comments, s_rows, noise_rows = _scan(path, text)

    # Read with scikit-rf and compare
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ViewError(f"{path}: scikit-rf could not read it ({error})") from error
    if network.nports != 2 or len(network.f) != s_rows:
        raise ViewError(f"{path}: scikit-rf read {network.nports} ports and {len(network.f)} of {s_rows} points")
    if not network.noisy or len(network.noise_freq.f) != noise_rows:
        raise ViewError(f"{path}: scikit-rf read no noise block of {noise_rows} rows")

    corner = _one_comment(path, comments, CORNER_LINE, "corner NAME: ...")[0]
    mode = _one_comment(path, comments, MODE_LINE, "mode ...")[0]
    ctrim, itrim = (int(code) for code in _one_comment(path, comments, CODE_LINE, "CTRIM c ITRIM i"))
    return View(network, corner, mode, ctrim, itrim, tuple(comments))


def _scan(path, text):
    comments = []
    option_line = None
    s_rows = noise_rows = 0
    in_noise = False
    previous = -math.inf
    for number, line in enumerate(text.splitlines(), start=1):
        content, _, comment = line.partition("!")
        content = content.strip()
        if not content:
            if comment.strip() and option_line is None:
                comments.append(comment.strip())
            continue

        # Check the option line
        if content.startswith("#"):
            if option_line is not None:
                raise ViewError(f"{path}: line {number}: a second option line")
            if content[1:].lower().split() != ["hz", "s", "ri", "r", f"{REFERENCE_IMPEDANCE:g}"]:
                raise ViewError(f"{path}: line {number}: option line '{content}' is not '# Hz S RI R 50'")
            option_line = number
            continue
        if option_line is None:
            raise ViewError(f"{path}: line {number}: data before the option line")

        # Read one row
        fields = content.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ViewError(f"{path}: line {number}: '{content}' holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ViewError(f"{path}: line {number}: a value is not finite")

        # Start the noise block where the frequency falls
        if not in_noise and s_rows and values[0] < previous:
            in_noise = True
            previous = -math.inf
        block, columns = ("noise", NOISE_COLUMNS) if in_noise else ("S-parameter", S_COLUMNS)
        if len(values) != columns:
            raise ViewError(f"{path}: line {number}: {len(values)} numbers where a {block} row has {columns}")
        if values[0] <= previous:
            raise ViewError(f"{path}: line {number}: frequency {values[0]:g} does not rise")
        if in_noise and not (values[1] >= 0 and 0 <= values[2] < 1 and values[4] > 0):
            raise ViewError(f"{path}: line {number}: noise row '{content}' is out of range")
        previous = values[0]
        if in_noise:
            noise_rows += 1
        else:
            s_rows += 1

    if option_line is None:
        raise ViewError(f"{path}: no option line")
    if not s_rows or not noise_rows:
        raise ViewError(f"{path}: {s_rows} S-parameter rows and {noise_rows} noise rows, where a view needs both")
    return comments, s_rows, noise_rows


def _one_comment(path, comments, pattern, form):
    found = [match for match in map(pattern.fullmatch, comments) if match]
    if len(found) != 1:
        raise ViewError(f"{path}: {len(found)} comment lines of the form '! {form}' where one was expected")
    return found[0].groups()


# Codes

def codes_from_trim_run(run, corner):
    """The codes that the trim bench returned at a corner without mismatch, from its log in a signoff run."""
    folder = Path(run) / "spec" / "trim" / corner
    log = folder / "command.log"
    if not log.is_file():
        raise ViewError(f"no trim run at {corner}: {log} is missing")
    figures = {}
    for name, value in CODE_FIGURE.findall(log.read_text()):
        if name in figures:
            raise ViewError(f"{log}: {name} is printed twice")
        if not re.fullmatch(r"\d+", value) or int(value) > 15:
            raise ViewError(f"{log}: {name} = {value} is no code from 0 to 15")
        figures[name] = int(value)
    if len(figures) != 2:
        raise ViewError(f"{log}: no ctrim_code and itrim_code lines, so the trim did not finish")
    return Codes(corner, figures["ctrim_code"], figures["itrim_code"], str(folder))


def parse_given(text):
    """CORNER=CTRIM,ITRIM from the command line."""
    match = re.fullmatch(r"(\w+)=(\d+),(\d+)", text)
    if not match or max(int(match.group(2)), int(match.group(3))) > 15:
        raise ViewError(f"'{text}' does not read CORNER=CTRIM,ITRIM with codes from 0 to 15")
    return Codes(match.group(1), int(match.group(2)), int(match.group(3)), GIVEN)


def write_codes(path, entries):
    lines = [" ".join(CODES_HEADER)]
    lines += [f"{entry.corner} {entry.ctrim} {entry.itrim} {entry.source}" for entry in entries]
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path, corner):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no codes table; make views writes it")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != CODES_HEADER:
        raise ViewError(f"{path}: the first line does not read '{' '.join(CODES_HEADER)}'")
    found = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(CODES_HEADER) or not all(re.fullmatch(r"\d+", code) for code in fields[1:3]):
            raise ViewError(f"{path}: line {number}: '{' '.join(fields)}' does not read corner, two codes and a source")
        if fields[0] == corner:
            found.append(Codes(corner, int(fields[1]), int(fields[2]), fields[3]))
    if len(found) != 1:
        raise ViewError(f"{path}: {len(found)} rows for {corner} where one was expected")
    return found[0]


def netlist_lines(path):
    """A netlist's lines without comments, which name the bench that wrote it."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no such netlist")
    return [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]


# Sign-off figures

def signed_figure(values, row, corner):
    """One figure of a row at a corner, without mismatch, from a signoff values.csv."""
    values = Path(values)
    if not values.is_file():
        raise ViewError(f"{values}: no sign-off values")
    # Skip comment lines, which signoff does not write but a test case may
    with values.open(newline="") as stream:
        table = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise ViewError(f"{values}: no row, where and value columns")
    found = [line["value"] for line in table if line["row"] == row and line["where"] == corner]
    if len(found) != 1:
        raise ViewError(f"{values}: {len(found)} values of row {row} at {corner} where one was expected")
    try:
        value = float(found[0])
    except ValueError:
        raise ViewError(f"{values}: row {row} at {corner} reads '{found[0]}'") from None
    if not math.isfinite(value):
        raise ViewError(f"{values}: row {row} at {corner} is not finite")
    return value


# Command

def gather_codes(arguments):
    given = {}
    for text in arguments.codes:
        entry = parse_given(text)
        if entry.corner in given:
            raise ViewError(f"codes for {entry.corner} are given twice")
        given[entry.corner] = entry
    unknown = sorted(set(given) - set(arguments.corners))
    if unknown:
        raise ViewError(f"codes given for {', '.join(unknown)}, which is not among the corners {arguments.corners}")

    entries = []
    for corner in arguments.corners:
        if corner in given:
            entry = given[corner]
            print(f"views: {corner}: CTRIM {entry.ctrim} ITRIM {entry.itrim}, given on the command line")
        else:
            try:
                entry = codes_from_trim_run(arguments.trim_run, corner)
            except ViewError as error:
                raise ViewError(f"{error}; run make signoff, or give TRIM_CODES='{corner}=CTRIM,ITRIM'") from None
            print(f"views: {corner}: CTRIM {entry.ctrim} ITRIM {entry.itrim}, from {entry.source}")
        entries.append(entry)
    write_codes(arguments.out, entries)
    print(f"views: wrote {arguments.out}")


def collect(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for stale in out.glob("kowtrim_lna_*.s2p"):
        stale.unlink()

    # Check each view before copying it
    for corner in arguments.corners:
        for kind in ("reset", "trimmed"):
            source = Path(arguments.runs) / corner / view_name(corner, kind)
            view = read_view(source)
            if view.corner != corner:
                raise ViewError(f"{source}: the file names corner {view.corner}")
            shutil.copy(source, out / source.name)
            print(
                f"views: {source.name}: CTRIM {view.ctrim} ITRIM {view.itrim}, {len(view.network.f)} points, "
                f"noise at {len(view.network.noise_freq.f)} frequencies"
            )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kowtrim.views")
    steps = parser.add_subparsers(dest="step", required=True)

    codes = steps.add_parser("codes", help="table of the trimmed codes of each corner")
    codes.add_argument("--corners", required=True, type=lambda text: text.split(","))
    codes.add_argument("--trim-run", required=True, help="a signoff run folder that holds spec/trim/CORNER")
    codes.add_argument("--codes", action="append", default=[], metavar="CORNER=CTRIM,ITRIM")
    codes.add_argument("--out", required=True)

    gather = steps.add_parser("collect", help="check the views of a run and copy them")
    gather.add_argument("--runs", required=True, help="the views bench's folder, holding one folder a corner")
    gather.add_argument("--corners", required=True, type=lambda text: text.split(","))
    gather.add_argument("--out", required=True)

    arguments = parser.parse_args(argv)
    try:
        if arguments.step == "codes":
            gather_codes(arguments)
        else:
            collect(arguments)
    except ViewError as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
