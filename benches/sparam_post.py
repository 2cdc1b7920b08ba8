"""S-parameter bench figures"""

import os
import sys
from pathlib import Path

# Keep bytecode caches out of the project tree, since signoff runs this from the root.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowtrim import sparam  # noqa: E402

CODES = (0, 8, 15)
NOMINAL = (8, 8)
FREQUENCY = 1.8e9


def file_name(ctrim, itrim):
    return f"sparam_c{ctrim}_i{itrim}.s2p"


def report(message):
    print(f"sparam_post: {message}", file=sys.stderr)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        report("SIGNOFF_DIR is not set")
        return 1
    folder = Path(folder)

    # Read all nine sweeps
    networks = {}
    problems = []
    for ctrim in CODES:
        for itrim in CODES:
            path = folder / file_name(ctrim, itrim)
            try:
                network = sparam.read_two_port(path)
            except (OSError, sparam.TouchstoneError) as error:
                problems.append(str(error))
                continue
            networks[ctrim, itrim] = network
            report(
                f"read {path.name}: {len(network.f)} points, "
                f"{network.f[0] / 1e9:g} to {network.f[-1] / 1e9:g} GHz"
            )
    if problems:
        for problem in problems:
            report(problem)
        report(f"{len(problems)} of {len(CODES) ** 2} S-parameter files missing or unreadable")
        return 1

    # Measure the nominal code at 1.8 GHz
    nominal = networks[NOMINAL]
    try:
        figures = {
            "s21_db": sparam.magnitude_db(nominal, 2, 1, FREQUENCY),
            "s12_db": sparam.magnitude_db(nominal, 1, 2, FREQUENCY),
            "s11_db": sparam.magnitude_db(nominal, 1, 1, FREQUENCY),
            "s22_db": sparam.magnitude_db(nominal, 2, 2, FREQUENCY),
            "f_res_mhz": sparam.input_resonance(nominal, near=FREQUENCY) / 1e6,
        }
    except ValueError as error:
        report(str(error))
        return 1

    # Find the worst stability over every code and frequency
    k_min = sparam.least_k(networks.values())
    delta_max = sparam.greatest_delta(networks.values())
    report(f"least K in {k_min.source} at {k_min.frequency / 1e9:g} GHz")
    report(f"greatest |Delta| in {delta_max.source} at {delta_max.frequency / 1e9:g} GHz")
    figures["k_min"] = k_min.value
    figures["delta_max"] = delta_max.value

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
