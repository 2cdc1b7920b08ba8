"""Bias loop gain tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from kowtrim import loopgain
from kowtrim.loopgain import LOOPS, LoopGainError, NetlistError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FREQUENCIES = np.logspace(2, 9, 7 * 40 + 1)
STAGE1, STAGE2 = LOOPS


def poles(gain, *corners):
    """A loop gain with real poles, as a function of frequency."""
    def loop_gain(frequency):
        value = gain * np.ones_like(np.asarray(frequency, dtype=complex))
        for corner in corners:
            value = value / (1 + 1j * np.asarray(frequency) / corner)
        return value
    return loop_gain


def unity_frequency(loop_gain, low, high):
    """The frequency in [low, high] where the loop's own equation gives |T| = 1."""
    return brentq(lambda frequency: abs(loop_gain(frequency)) - 1, low, high, xtol=1e-6)


def changed_lines(before, after):
    pairs = list(zip(before.splitlines(), after.splitlines()))
    assert len(before.splitlines()) == len(after.splitlines())
    return [(old, new) for old, new in pairs if old != new]


# Phase margin on known loops

def test_single_pole():
    gain, corner = 100.0, 1e5
    print(f"T = {gain:g}/(1 + jf/{corner:g})")
    found = loopgain.margin(FREQUENCIES, poles(gain, corner)(FREQUENCIES))
    unity = corner * math.sqrt(gain**2 - 1)
    print(f"found {found}, expected unity gain at {unity:.6g} Hz")
    assert found.low_frequency_db == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert found.unity_frequency == pytest.approx(unity, rel=2e-3)
    assert found.phase_margin == pytest.approx(180 - math.degrees(math.atan(unity / corner)), abs=0.1)


def test_two_poles():
    gain, first, second = 1000.0, 1e4, 1e7
    loop_gain = poles(gain, first, second)

    # Solve (1 + u/p1^2)(1 + u/p2^2) = A^2 for u = f^2
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - gain**2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    print(f"T = {gain:g}/((1 + jf/{first:g})(1 + jf/{second:g})): unity gain {unity:.6g} Hz, margin {expected:.3f}")

    found = loopgain.margin(FREQUENCIES, loop_gain(FREQUENCIES))
    print(f"found {found}")
    assert 45 < expected < 60
    assert found.unity_frequency == pytest.approx(unity, rel=2e-3)
    assert found.phase_margin == pytest.approx(expected, abs=0.2)


def test_phase_is_unwrapped_past_minus_180():
    loop_gain = poles(1000.0, 1e4, 1e5, 1e6)
    unity = unity_frequency(loop_gain, 1e5, 1e8)
    expected = 180 - sum(math.degrees(math.atan(unity / corner)) for corner in (1e4, 1e5, 1e6))
    print(f"three poles: unity gain {unity:.6g} Hz, margin {expected:.3f} degrees")

    found = loopgain.margin(FREQUENCIES, loop_gain(FREQUENCIES))
    print(f"found {found}")
    assert expected < 0
    assert found.unity_frequency == pytest.approx(unity, rel=2e-3)
    assert found.phase_margin == pytest.approx(expected, abs=0.3)


def test_first_downward_crossing_counts():
    # Put a sharp resonance at 300 MHz on a single pole, so that T rises above 0 dB again after its first fall
    single = poles(100.0, 1e5)
    resonance, quality = 3e8, 100.0

    def loop_gain(frequency):
        ratio = np.asarray(frequency) / resonance
        return single(frequency) / (1 - ratio**2 + 1j * ratio / quality)

    assert np.any(abs(loop_gain(FREQUENCIES[FREQUENCIES > 1e8])) > 1)
    unity = unity_frequency(loop_gain, 1e6, 1e8)
    expected = 180 + math.degrees(np.angle(loop_gain(unity)))
    print(f"single pole and a resonance: first unity gain {unity:.6g} Hz, margin {expected:.3f}")

    found = loopgain.margin(FREQUENCIES, loop_gain(FREQUENCIES))
    print(f"found {found}")
    assert found.unity_frequency == pytest.approx(unity, rel=2e-3)
    assert found.phase_margin == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize(
    "name, loop_gain, message",
    [
        ("below 0 dB throughout", poles(0.5, 1e5), "below 0 dB from the start"),
        ("above 0 dB throughout", poles(1e8, 1e3), "stays above 0 dB"),
        ("negative at DC", poles(-100.0, 1e5), "not positive real"),
        ("pole below the sweep", poles(1e5, 50.0), "not positive real"),
    ],
)
def test_loop_without_a_margin_fails(name, loop_gain, message):
    print(f"{name}: expecting '{message}'")
    with pytest.raises(LoopGainError, match=message):
        loopgain.margin(FREQUENCIES, loop_gain(FREQUENCIES))


def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "loop.txt"
    gain = poles(100.0, 1e5)(FREQUENCIES)
    rows = [f" {f:.10e}  {t.real:.10e}  {t.imag:.10e} " for f, t in zip(FREQUENCIES, gain)]
    path.write_text("frequency loop_real loop_imag\n" + "\n".join(rows) + "\n")
    frequencies, read = loopgain.read_loop_gain(path)
    assert np.allclose(frequencies, FREQUENCIES)
    assert np.allclose(read, gain, rtol=1e-9)


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such file"),
        ("", "the first line does not read 'frequency loop_real loop_imag'"),
        ("100 1.0 0.0\n1000 0.5 0.0\n", "the first line does not read"),
        ("frequency loop_real loop_imag\n", "no rows"),
        ("frequency loop_real loop_imag\n100 1.0 0.0\n", "1 data rows"),
        ("frequency loop_real loop_imag\n100 1.0\n1000 0.5\n", "2 fields where the table has 3"),
        ("frequency loop_real loop_imag\n100 1.0 0.0\n1000 nan 0.0\n", "is not finite"),
        ("frequency loop_real loop_imag\n100 1.0 0.0\n1000 x 0.0\n", "does not hold numbers only"),
    ],
)
def test_bad_sweep_file_fails(tmp_path, text, message):
    path = tmp_path / "loop.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LoopGainError, match=message):
        loopgain.read_loop_gain(path)


# Netlist rewrite

def test_schematic_moves_only_the_replica_gates():
    text = (CASES / "loop_schematic.spice").read_text()
    for loop, device, line in (
        (STAGE1, "XMR1", "XMR1 Z1 vb1_loop VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1"),
        (STAGE2, "XMR3", "XMR3 X3 vb3_loop VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1"),
    ):
        opened = loopgain.open_loop(text, loop)
        changed = changed_lines(text, opened.text)
        print(f"loop {loop.name}: {opened.devices} moved, lines changed {changed}")
        assert opened.form == "schematic"
        assert opened.devices == (device,)
        assert opened.fingers == 2
        assert [new for _, new in changed] == [line]
        assert opened.feedback_node == loop.gate
        assert opened.opened_node == f"xbias.{loop.gate}_loop"


def test_schematic_feedback_node_follows_the_instance():
    text = (CASES / "loop_schematic.spice").read_text()
    renamed = text.replace("VB1 VB3 VDD VSS bias_dac", "BIAS1 VB3 VDD VSS bias_dac")
    opened = loopgain.open_loop(renamed, STAGE1)
    print(f"VB1 wired to BIAS1 in lna_core: feedback node {opened.feedback_node}")
    assert opened.feedback_node == "bias1"


def test_extracted_moves_only_the_replica_gates():
    text = (CASES / "loop_extracted.spice").read_text()
    for loop, devices, lines in (
        (STAGE1, ("X0", "X2"), [
            "X0 xbias_z1 vb1_loop VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0",
            "X2 VSS vb1_loop xbias_z1 VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0",
        ]),
        (STAGE2, ("X3", "X4"), [
            "X3 xbias_x3 vb3_loop VSS VSS sg13_lv_nmos ad=1.7p pd=10.68u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0",
            "X4 VSS vb3_loop",
        ]),
    ):
        opened = loopgain.open_loop(text, loop)
        changed = changed_lines(text, opened.text)
        print(f"loop {loop.name}: {opened.devices} moved, lines changed {changed}")
        assert opened.form == "extracted"
        assert opened.devices == devices
        assert opened.fingers == 2
        assert [new for _, new in changed] == lines
        assert opened.feedback_node == loop.gate
        assert opened.opened_node == f"{loop.gate}_loop"


@pytest.mark.parametrize(
    "case, loop, message",
    [
        ("loop_schematic_no_finger.spice", STAGE1, "finger count 0 \\(no device\\)"),
        ("loop_schematic_three_fingers.spice", STAGE1, r"finger count 3 \(XMR1\)"),
        ("loop_extracted_one_finger.spice", STAGE1, r"finger count 1 \(X0\)"),
        ("loop_extracted_three_fingers.spice", STAGE2, r"finger count 3 \(X3, X4, X16\)"),
        ("loop_extracted_garbled.spice", STAGE1, "MOS X2 has 3 terminals"),
        ("loop_extracted_garbled.spice", STAGE2, "MOS X2 has 3 terminals"),
        ("loop_schematic_garbled.spice", STAGE1, "ng=two, not a number"),
    ],
)
def test_bad_netlist_fails(case, loop, message):
    print(f"{case}, loop {loop.name}: expecting '{message}'")
    with pytest.raises(NetlistError, match=message):
        loopgain.open_loop((CASES / case).read_text(), loop)


@pytest.mark.parametrize(
    "edit, message",
    [
        (("XCF1 VB1 VSS", "XCF1 vb1_loop VSS"), "already has a net vb1_loop"),
        (("xstage1 G SRC", "xbias2 IREF EN ITRIM3 ITRIM2 ITRIM1 ITRIM0 VB1 VB3 VDD VSS bias_dac\nxstage1 G SRC"),
         "2 instances of bias_dac"),
        ((".ends lna_core", ""), "has no .ends"),
        (("* Bias loops", "+ orphan\n* Bias loops"), "nothing to continue"),
        (("XMR1 Z1 VB1 VSS VSS", "XMR1 Z1 VB1 VSS VSS w=10u sg13_lv_nmos"), "not NAME=VALUE"),
    ],
)
def test_damaged_schematic_fails(edit, message):
    text = (CASES / "loop_schematic.spice").read_text()
    old, new = edit
    assert old in text
    damaged = text.replace(old, new, 1)
    print(f"'{old}' made '{new}'")
    with pytest.raises(NetlistError, match=message):
        loopgain.open_loop(damaged, STAGE1)


def test_extracted_net_already_named_fails():
    text = (CASES / "loop_extracted.spice").read_text()
    damaged = text.replace("Cw0 vb1 VSS", "Cw0 VB1_LOOP VSS", 1)
    assert damaged != text
    with pytest.raises(NetlistError, match="already has a net vb1_loop"):
        loopgain.open_loop(damaged, STAGE1)


def test_netlist_without_either_cell_fails():
    with pytest.raises(NetlistError, match="neither"):
        loopgain.open_loop(".subckt other a b\nR1 a b 1k\n.ends\n", STAGE1)


# Bench

def test_bench_refuses_a_replica_with_one_finger(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(CASES / "loop_extracted_one_finger.spice"))
    command = [sys.executable, str(ROOT / "benches" / "bias_loop_bench.py")]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert "loop 1: finger count 1 (X0)" in done.stderr
    assert done.stdout == ""
