"""Datasheet plot script"""

import importlib.util
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "doc" / "plots.py"
CORNER = "tt_1v20_27c"
CODES = (0, 8, 15)
PLOTS = ("s21", "s11", "s22", "nf", "stability", "stability_package", "resonance", "supply", "two_tone")


def load_script():
    spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_touchstone(path):
    lines = ["! synthetic two-port written by tests/test_plots.py", "# Hz S RI R 50"]
    for frequency in (0.1e9, 1e9, 1.8e9, 3e9, 10e9):
        lines.append(f"{frequency:.6e} 0.1 0 5 0 0.01 0 0.2 0")
    path.write_text("\n".join(lines) + "\n")


def make_run(folder):
    # Write a sign-off run of one corner
    signoff = folder / "signoff"
    (signoff / "spec").mkdir(parents=True)
    (signoff / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"s21,{CORNER},13.98,dB,configured\n"
        f"nf,{CORNER},2.2,dB,configured\n"
        f"iip3,{CORNER},,dBm,configured\n"
    )
    for bench in ("sparam", "sparam_package"):
        run = signoff / "spec" / bench / CORNER
        run.mkdir(parents=True)
        for ctrim in CODES:
            for itrim in CODES:
                write_touchstone(run / f"sparam_c{ctrim}_i{itrim}.s2p")

    # Write a curves run of the same corner
    curves = folder / "curves"
    run = curves / "spec" / "curves" / CORNER
    run.mkdir(parents=True)
    frequencies = np.linspace(0.5e9, 4e9, 8)
    (run / "nf_curve.txt").write_text(
        " frequency nf\n" + "".join(f" {f:.6e} {2 + f / 1e9:.4f}\n" for f in frequencies)
    )
    (run / "resonance_curve.txt").write_text(
        "ctrim f_res_hz\n" + "".join(f"{code} {1.93e9 - code * 13e6:.6g}\n" for code in range(16))
    )
    (run / "supply_curve.txt").write_text(
        "itrim idd_a\n" + "".join(f"{code} {(12 + code) * 0.665e-3:.6g}\n" for code in range(16))
    )

    # Write a two-tone run of the same corner
    two_tone = folder / "two_tone"
    (two_tone / "spec" / "model" / CORNER).mkdir(parents=True)
    (two_tone / "spec" / "model" / CORNER / "model.json").write_text('{"c1": [3.0, 0.0], "c3": [-20.0, 0.0]}\n')
    (two_tone / "spec" / "two_tone" / CORNER).mkdir(parents=True)
    bins = np.arange(1.78e9, 1.825e9, 5e6)
    (two_tone / "spec" / "two_tone" / CORNER / "two_tone_spectrum.csv").write_text(
        "frequency_hz,output_v\n" + "".join(f"{f:.6e},{0.06 if f in (1.8e9, 1.805e9) else 1e-4:.6e}\n" for f in bins)
    )
    return signoff, curves, two_tone


def run_script(signoff, curves, two_tone, out):
    command = [
        sys.executable, str(SCRIPT), "--signoff", str(signoff), "--curves", str(curves),
        "--two-tone", str(two_tone), "--out", str(out),
    ]
    print("running", " ".join(command))
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n", f"{path} is not a PNG file"
    return struct.unpack(">II", header[16:24])


def test_plots_written(tmp_path):
    signoff, curves, two_tone = make_run(tmp_path)
    out = tmp_path / "plots"
    result = run_script(signoff, curves, two_tone, out)
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    assert f"read {signoff / 'spec' / 'values.csv'}" in result.stdout
    for name in PLOTS:
        path = out / f"{name}.png"
        assert path.is_file(), f"{path} was not written"
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 100 * 1024


def move_signoff(signoff, curves, two_tone):
    return signoff.parent / "missing", curves, two_tone


def garble_resonance(signoff, curves, two_tone):
    path = curves / "spec" / "curves" / CORNER / "resonance_curve.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    return signoff, curves, two_tone


def garble_touchstone(signoff, curves, two_tone):
    path = signoff / "spec" / "sparam" / CORNER / "sparam_c15_i0.s2p"
    path.write_text(path.read_text().replace("0.01 0", "0.01 x", 1))
    return signoff, curves, two_tone


def remove_curve(signoff, curves, two_tone):
    (curves / "spec" / "curves" / CORNER / "supply_curve.txt").unlink()
    return signoff, curves, two_tone


def remove_model(signoff, curves, two_tone):
    (two_tone / "spec" / "model" / CORNER / "model.json").unlink()
    return signoff, curves, two_tone


@pytest.mark.parametrize(
    "damage, message",
    [
        (move_signoff, "no such run folder"),
        (garble_resonance, "every code 0 to 15"),
        (garble_touchstone, "is not a number"),
        (remove_curve, "supply_curve.txt: no such file"),
        (remove_model, "cannot read the model's c1 and c3"),
    ],
    ids=["missing folder", "missing code", "garbled touchstone", "missing curve", "missing model"],
)
def test_bad_input_fails(tmp_path, damage, message):
    signoff, curves, two_tone = damage(*make_run(tmp_path))
    result = run_script(signoff, curves, two_tone, tmp_path / "plots")
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert message in result.stderr


def test_worst_stability_in_both_orders():
    # With S11 = S22 = 0, K = (1 + |S12 S21|^2) / (2 |S12 S21|) and |Delta| = |S12 S21|.
    plots = load_script()
    frequency = skrf.Frequency.from_f([1e9, 2e9], unit="hz")
    networks = {}
    for name, s12 in (("first", (0.1, 0.2)), ("second", (0.2, 0.1))):
        s = np.zeros((2, 2, 2), dtype=complex)
        s[:, 1, 0] = 2
        s[:, 0, 1] = s12
        networks[name] = skrf.Network(frequency=frequency, s=s, z0=50, name=name)
    k, delta = plots.worst_stability(networks)
    assert k == pytest.approx([1.45, 1.45])
    assert delta == pytest.approx([0.4, 0.4])
