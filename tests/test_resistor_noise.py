"""Thermal noise of the kit's resistors in .noise"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BOLTZMANN = 1.380649e-23
KELVIN_27C = 300.15

# Each body's resistance, from the kit's sheet and end resistance, and the noise it must make
RESISTORS = {
    "rsil": ("w=4e-6 l=25.5e-6", 7.0 * 25.5 / 4 + 9e-6 / 4e-6),
    "rppd": ("w=0.5e-6 l=38e-6", 260.0 * 38 / 0.5 + 70e-6 / 0.5e-6),
    "rhigh": ("w=0.5e-6 l=18e-6", 1360.0 * 18e-6 / 0.46e-6 + 1.6e-4 / 0.5e-6),
}


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set, so the kit's resistors cannot be simulated")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not models.is_dir():
        pytest.fail(f"{models} is missing")
    return models


@pytest.mark.parametrize("model", sorted(RESISTORS))
def test_kit_resistor_makes_thermal_noise(tmp_path, model):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    models = kit_models()
    size, resistance = RESISTORS[model]

    # Drive the resistor through a noiseless 1 Gohm and read its open-circuit noise at 100 MHz
    (tmp_path / ".spiceinit").write_text(
        f"osdi {models}/osdi/r3_cmc.osdi\nosdi {models}/osdi/psp103.osdi\nset num_threads=1\n"
    )
    deck = tmp_path / "resistor_noise.sp"
    deck.write_text(
        f"{model} thermal noise\n"
        f".lib {models}/models/cornerRES.lib res_typ\n"
        "vsrc a 0 dc 0 ac 1\n"
        "rfeed a n1 1e9 noisy=0\n"
        f"xbody n1 0 0 {model} {size} b=0\n"
        ".control\n"
        "noise v(n1) vsrc lin 1 1e8 1e8\n"
        'echo "noise_density = $&onoise_spectrum"\n'
        ".endc\n"
        ".end\n"
    )
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    readings = re.findall(r"^noise_density = (\S+)$", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and len(readings) == 1, result.stdout + result.stderr

    measured = float(readings[0])
    expected = math.sqrt(4 * BOLTZMANN * KELVIN_27C * resistance)
    print(f"{model}: {measured:.4e} V/rtHz against {expected:.4e} for {resistance:.1f} ohm")
    assert measured == pytest.approx(expected, rel=0.05)
