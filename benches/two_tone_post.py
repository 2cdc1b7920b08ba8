"""Two-tone bench figures"""

import os
import sys
from pathlib import Path

# Keep bytecode caches out of the project tree, since signoff runs this from the root.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowtrim import model, twotone  # noqa: E402

LOW = 1.8e9
HIGH = 1.805e9
START = 60e-9


def report(message):
    print(f"two_tone_post: {message}", file=sys.stderr)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        report("SIGNOFF_DIR is not set")
        return 1
    path = Path(folder) / "two_tone.txt"

    # Measure the products over one beat
    try:
        record = model.read_sweep(path)
        result = twotone.measure(record.time, record.input, record.output, LOW, HIGH, START)
    except model.SweepError as error:
        report(f"{path.name}: {error}")
        return 1
    report(f"read {path.name}: {len(record.time)} points to {record.time[-1] * 1e9:g} ns")

    # Keep the output spectrum near the tones for the datasheet
    near = (result.spectrum_hz > 1.7e9) & (result.spectrum_hz < 1.9e9)
    lines = ["frequency_hz,output_v"]
    lines += [f"{f:.6e},{v:.6e}" for f, v in zip(result.spectrum_hz[near], result.output_v[near])]
    (Path(folder) / "two_tone_spectrum.csv").write_text("\n".join(lines) + "\n")
    report("wrote two_tone_spectrum.csv")

    print(f"input_dbm = {result.input_dbm:.6g}")
    print(f"iip3_lower_dbm = {result.lower_dbm:.6g}")
    print(f"iip3_upper_dbm = {result.upper_dbm:.6g}")
    print(f"iip3_dbm = {result.iip3_dbm:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
