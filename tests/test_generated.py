"""Generated files match their generators"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_bias_dac_schematic_is_its_generators_output(tmp_path):
    written = tmp_path / "bias_dac.sch"
    subprocess.run([sys.executable, str(ROOT / "cells" / "bias_dac_sch.py"), "--output", str(written)], check=True)
    assert written.read_text() == (ROOT / "cells" / "bias_dac.sch").read_text()
