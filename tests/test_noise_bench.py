"""Noise bench known answer"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "noise.sp"
Z0 = 50.0

# Pi pad with a voltage ratio of exactly 2 in 50 ohm
SHUNT = 150.0
SERIES = 37.5

PORTS = "RFIN RFOUT VDD VSS IREF EN CTRIM3 CTRIM2 CTRIM1 CTRIM0 ITRIM3 ITRIM2 ITRIM1 ITRIM0 LSGND"
UNUSED = ["VDD", "IREF", "EN", "CTRIM3", "CTRIM2", "CTRIM1", "CTRIM0", "ITRIM3", "ITRIM2", "ITRIM1", "ITRIM0", "LSGND"]


def pad_subcircuit():
    lines = [
        f".subckt kowtrim_lna {PORTS}",
        f"rshuntin RFIN VSS {SHUNT}",
        f"rseries RFIN RFOUT {SERIES}",
        f"rshuntout RFOUT VSS {SHUNT}",
    ]
    lines += [f"rdc{port.lower()} {port} VSS 100k noisy=0" for port in UNUSED]
    lines.append(".ends")
    return lines


def pad_loss_db():
    # Cascade shunt, series, shunt as ABCD matrices and take the available gain from a 50 ohm source.
    shunt = np.array([[1, 0], [1 / SHUNT, 1]])
    series = np.array([[1, SERIES], [0, 1]])
    (a, b), (c, d) = shunt @ series @ shunt
    denominator = a + b / Z0 + c * Z0 + d
    s21 = 2 / denominator
    s22 = (-a + b / Z0 - c * Z0 + d) / denominator
    available_gain = abs(s21) ** 2 / (1 - abs(s22) ** 2)

    # A passive two-port at 290 K has a noise figure equal to its available loss.
    return -10 * math.log10(available_gain)


def pad_deck():
    lines = DECK.read_text().splitlines()
    title, body = lines[0], lines[1:]
    includes = [k for k, line in enumerate(body) if re.match(r"\s*\.include\s+\$ROOT/", line, re.IGNORECASE)]
    assert includes, f"{DECK} has no .include $ROOT/ lines to replace"

    # Put the pad where the first include stood, and the corner that signoff would supply after the title
    kept = []
    for k, line in enumerate(body):
        if k == includes[0]:
            kept += pad_subcircuit()
        if k not in includes:
            kept.append(line)
    corner = [".param vdd=1.2", ".temp 16.85"]
    return "\n".join([title] + corner + kept) + "\n"


def test_pad_loss_is_six_decibels():
    assert pad_loss_db() == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_noise_figure_of_pad(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the noise bench cannot be checked")

    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "noise_pad.sp"
    deck.write_text(pad_deck())
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output

    readings = re.findall(r"^nf_db[ \t]*=[ \t]*(\S+)[ \t]*$", result.stdout, re.MULTILINE)
    assert len(readings) == 1, f"expected one nf_db reading, got {readings}"
    noise_figure = float(readings[0])
    loss = pad_loss_db()
    print(f"pad: nf_db {noise_figure:.4f}, loss {loss:.4f} dB")
    assert noise_figure == pytest.approx(loss, abs=0.01)
