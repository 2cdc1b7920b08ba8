"""Datasheet plots"""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

# Keep bytecode caches out of the project tree.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kowtrim import sparam  # noqa: E402
from kowtrim.tables import read_table  # noqa: E402

CODES = (0, 8, 15)
RESET_CODE = 8
TRIM_CODES = tuple(range(16))
FREQUENCY = 1.8e9
SUPPLY_TARGET_MA = 13.3
SUPPLY_TOLERANCE = 0.05
RESONANCE_TOLERANCE = 0.01
SOURCE = "extracted core"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 50.0
TWO_TONES = (1.8e9, 1.805e9)
TWO_TONE_DBM = -30.0
TWO_TONE_CORNER = "tt_1v20_27c"
FIGURE_SIZE = (6, 4)
DPI = 100


class PlotError(Exception):
    """An input that is missing or cannot be read."""


def report(message):
    print(f"plots: {message}", flush=True)


def read_values(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so there is no sign-off run to plot")
    try:
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"{path}: cannot read it ({error})") from error
    if not rows or rows[0] != VALUES_HEADER:
        raise PlotError(f"{path}: the first line should be {','.join(VALUES_HEADER)}")

    # Keep every figure by row and place, and leave a blank one as None
    values = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise PlotError(f"{path}: line {number}: {len(fields)} fields where {len(VALUES_HEADER)} were expected")
        row, where, text = fields[0], fields[1], fields[2]
        if not text:
            values[row, where] = None
            continue
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{path}: line {number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}: line {number}: '{text}' is not a finite number")
        values[row, where] = value
    report(f"read {path}: {len(rows) - 1} figures")
    return values


def corners_of(values, path):
    corners = []
    for row, where in values:
        if row == "s21" and where not in corners:
            corners.append(where)
    if not corners:
        raise PlotError(f"{path}: no figure of the row s21, so the corners are unknown")
    return corners


def figure_of(values, row, corner, path):
    value = values.get((row, corner))
    if value is None:
        raise PlotError(f"{path}: no value of the row {row} at {corner}")
    return value


def read_networks(folder, bench, corner):
    networks = {}
    for ctrim in CODES:
        for itrim in CODES:
            path = folder / "spec" / bench / corner / f"sparam_c{ctrim}_i{itrim}.s2p"
            try:
                networks[ctrim, itrim] = sparam.read_two_port(path)
            except (OSError, sparam.TouchstoneError) as error:
                raise PlotError(str(error)) from error
            report(f"read {path}")

    # Check that the nine sweeps share one grid, so that the worst can be taken point by point
    first = networks[RESET_CODE, RESET_CODE].f
    for codes, network in networks.items():
        if len(network.f) != len(first) or not np.allclose(network.f, first, rtol=1e-9, atol=0):
            raise PlotError(f"{folder / 'spec' / bench / corner}: sparam_c{codes[0]}_i{codes[1]}.s2p has another grid")
    return networks


def read_curve_table(path, names):
    table = read_table(path, names)
    if len(table) < 2:
        raise PlotError(f"{path}: {len(table)} rows, too few for a curve")
    report(f"read {path}: {len(table)} rows")
    return table


def read_code_curve(path, names):
    table = read_curve_table(path, names)
    codes = tuple(int(code) for code in table[:, 0])
    if codes != TRIM_CODES or not np.array_equal(table[:, 0], np.arange(len(TRIM_CODES))):
        raise PlotError(f"{path}: the codes run {codes}, where every code 0 to 15 was expected once and in order")
    if not np.all(table[:, 1] > 0):
        raise PlotError(f"{path}: a value that is zero or negative")
    return table[:, 1]


def read_noise_curve(path):
    table = read_curve_table(path, ("frequency", "nf"))
    if not np.all(np.diff(table[:, 0]) > 0):
        raise PlotError(f"{path}: the frequencies do not rise")
    return table[:, 0], table[:, 1]


def worst_stability(networks):
    k = np.vstack([sparam.rollett_k(network) for network in networks.values()])
    delta = np.vstack([abs(sparam.determinant(network)) for network in networks.values()])
    return k.min(axis=0), delta.max(axis=0)


def new_figure(title):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    report(f"wrote {path} ({path.stat().st_size / 1024:.0f} kB)")


def plot_sparameter(networks, corners, i, j, limit, out, span=None):
    label = f"S{i}{j}"
    figure, axes = new_figure(f"{label} at the reset codes, {SOURCE}")
    for corner in corners:
        network = networks[corner][RESET_CODE, RESET_CODE]
        at_frequency = sparam.magnitude_db(network, i, j, FREQUENCY)
        magnitude = np.maximum(abs(network.s[:, i - 1, j - 1]), 1e-12)
        axes.plot(
            network.f / 1e9,
            20 * np.log10(magnitude),
            linewidth=1,
            label=f"{corner}, {at_frequency:.2f} dB at 1.8 GHz",
        )
    if limit is not None:
        axes.plot([FREQUENCY / 1e9], [limit], "k_", markersize=16, markeredgewidth=2, label="limit at 1.8 GHz")
    axes.axvline(FREQUENCY / 1e9, color="grey", linestyle=":", linewidth=1)
    if span is None:
        axes.set_xscale("log")
    else:
        axes.set_xlim(span[0] / 1e9, span[1] / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(f"{label} (dB)")
    axes.legend(fontsize=7)
    save(figure, out / f"{label.lower()}.png")


def plot_noise(noise, corners, out):
    figure, axes = new_figure(f"Noise figure at the reset codes, 50 ohm source, {SOURCE}")
    for corner in corners:
        frequency, nf = noise[corner]
        at_frequency = np.interp(FREQUENCY, frequency, nf)
        axes.plot(frequency / 1e9, nf, linewidth=1, label=f"{corner}, {at_frequency:.2f} dB at 1.8 GHz")
    axes.plot([FREQUENCY / 1e9], [4.5], "k_", markersize=16, markeredgewidth=2, label="limit at 1.8 GHz")
    axes.axvline(FREQUENCY / 1e9, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.legend(fontsize=7)
    save(figure, out / "nf.png")


def plot_stability(stability, corners, title, name, out):
    figure, (k_axes, delta_axes) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE, dpi=DPI)
    k_axes.set_title(f"{title}, worst of nine trim codes, {SOURCE}", fontsize=10)
    for corner in corners:
        frequency, k, delta = stability[corner]
        k_axes.plot(frequency / 1e9, k, linewidth=1, label=corner)
        delta_axes.plot(frequency / 1e9, delta, linewidth=1, label=corner)
    for axes in (k_axes, delta_axes):
        axes.axhline(1, color="black", linestyle="--", linewidth=1)
        axes.grid(True, which="both", linewidth=0.4, alpha=0.5)
    k_axes.set_yscale("log")
    k_axes.set_ylabel("Least K")
    delta_axes.set_ylabel("Greatest |Delta|")
    delta_axes.set_xscale("log")
    delta_axes.set_xlabel("Frequency (GHz)")
    k_axes.legend(fontsize=7, ncol=2)
    save(figure, out / name)


def plot_resonance(resonance, corners, out):
    figure, axes = new_figure(f"Input resonance against CTRIM at ITRIM 8, {SOURCE}")
    low = FREQUENCY * (1 - RESONANCE_TOLERANCE) / 1e6
    high = FREQUENCY * (1 + RESONANCE_TOLERANCE) / 1e6
    axes.axhspan(low, high, color="grey", alpha=0.25, label="1.8 GHz ±1%")
    for corner in corners:
        axes.plot(TRIM_CODES, resonance[corner] / 1e6, marker="o", markersize=3, linewidth=1, label=corner)
    axes.set_xticks(TRIM_CODES)
    axes.set_xlabel("CTRIM code")
    axes.set_ylabel("Im(Zin) = 0 crossing (MHz)")
    axes.legend(fontsize=7)
    save(figure, out / "resonance.png")


def plot_supply(supply, corners, out):
    figure, axes = new_figure(f"Supply current against ITRIM at CTRIM 8, {SOURCE}")
    low = SUPPLY_TARGET_MA * (1 - SUPPLY_TOLERANCE)
    high = SUPPLY_TARGET_MA * (1 + SUPPLY_TOLERANCE)
    axes.axhspan(low, high, color="grey", alpha=0.25, label="13.3 mA ±5%")
    for corner in corners:
        axes.plot(TRIM_CODES, supply[corner] * 1e3, marker="o", markersize=3, linewidth=1, label=corner)
    axes.set_xticks(TRIM_CODES)
    axes.set_xlabel("ITRIM code")
    axes.set_ylabel("Supply current, EN high (mA)")
    axes.legend(fontsize=7)
    save(figure, out / "supply.png")


def read_two_tone(folder, corner):
    """The model's coefficients and the transistors' output spectrum of one corner of a two-tone run."""
    model_path = folder / "spec" / "model" / corner / "model.json"
    spectrum_path = folder / "spec" / "two_tone" / corner / "two_tone_spectrum.csv"
    try:
        coefficients = json.loads(model_path.read_text())
        c1 = complex(*coefficients["c1"])
        c3 = complex(*coefficients["c3"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PlotError(f"{model_path}: cannot read the model's c1 and c3 ({error})") from error
    report(f"read {model_path}")
    table = read_table_csv(spectrum_path, ("frequency_hz", "output_v"))
    return c1, c3, table[:, 0], table[:, 1]


def read_table_csv(path, names):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    try:
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"{path}: cannot read it ({error})") from error
    if not rows or tuple(rows[0]) != tuple(names):
        raise PlotError(f"{path}: the first line should be {','.join(names)}")
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise PlotError(f"{path}: a field that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 2 or not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: not a table of {len(names)} finite columns")
    report(f"read {path}: {len(table)} rows")
    return table


def output_dbm(amplitude):
    return 10 * np.log10(np.maximum(amplitude, 1e-30) ** 2 / (2 * LOAD_RESISTANCE) / 1e-3)


def plot_two_tone(two_tone, corner, out):
    c1, c3, frequency, output = two_tone
    figure, (power_axes, spectrum_axes) = plt.subplots(1, 2, figsize=FIGURE_SIZE, dpi=DPI)
    figure.suptitle(f"Two tones at 1.8 and 1.805 GHz, {corner}, {SOURCE}", fontsize=10)

    # Draw the model's fundamental and third-order lines
    input_dbm = np.linspace(-45, 10, 111)
    amplitude = np.sqrt(8 * SOURCE_RESISTANCE * 1e-3 * 10 ** (input_dbm / 10))
    power_axes.plot(input_dbm, output_dbm(abs(c1) * amplitude), linewidth=1, label="model, tone")
    power_axes.plot(input_dbm, output_dbm(0.75 * abs(c3) * amplitude**3), linewidth=1, label="model, IM3")
    iip3 = 10 * math.log10(4 / 3 * abs(c1 / c3) / (8 * SOURCE_RESISTANCE) / 1e-3)
    power_axes.axvline(iip3, color="grey", linestyle=":", linewidth=1, label=f"model IIP3 {iip3:.2f} dBm")

    # Mark the transistors' tone and products at -30 dBm
    def at(hz):
        return output[int(np.argmin(abs(frequency - hz)))]

    tone = output_dbm(np.array([at(TWO_TONES[0]), at(TWO_TONES[1])]))
    products = output_dbm(np.array([at(2 * TWO_TONES[0] - TWO_TONES[1]), at(2 * TWO_TONES[1] - TWO_TONES[0])]))
    power_axes.plot([TWO_TONE_DBM] * 2, tone, "ko", markersize=4, label="transistors, -30 dBm a tone")
    power_axes.plot([TWO_TONE_DBM] * 2, products, "ks", markersize=4)
    power_axes.set_xlabel("Input power a tone (dBm)")
    power_axes.set_ylabel("Output power a tone (dBm)")
    power_axes.set_ylim(-120, 30)
    power_axes.grid(True, linewidth=0.4, alpha=0.5)
    power_axes.legend(fontsize=6)

    # Draw the output spectrum near the tones
    near = (frequency > 1.78e9) & (frequency < 1.825e9)
    spectrum_axes.vlines(frequency[near] / 1e9, -140, output_dbm(output[near]), linewidth=2)
    spectrum_axes.set_ylim(-140, 0)
    spectrum_axes.set_xlabel("Frequency (GHz)")
    spectrum_axes.set_ylabel("Output, 5 MHz bins (dBm)")
    spectrum_axes.grid(True, linewidth=0.4, alpha=0.5)
    spectrum_axes.tick_params(axis="x", labelsize=7)
    save(figure, out / "two_tone.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the datasheet's curves from a sign-off run and a curves run.")
    parser.add_argument("--signoff", type=Path, required=True, help="folder of the sign-off run")
    parser.add_argument("--curves", type=Path, required=True, help="folder of the curves run")
    parser.add_argument("--two-tone", type=Path, required=True, help="folder of the two-tone run")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    try:
        # Read the sign-off run
        for folder in (arguments.signoff, arguments.curves, arguments.two_tone):
            if not folder.is_dir():
                raise PlotError(f"{folder}: no such run folder")
        report(f"sign-off run folder {arguments.signoff}")
        values_path = arguments.signoff / "spec" / "values.csv"
        values = read_values(values_path)
        corners = corners_of(values, values_path)
        report(f"corners {', '.join(corners)}")
        networks = {corner: read_networks(arguments.signoff, "sparam", corner) for corner in corners}
        package = {corner: read_networks(arguments.signoff, "sparam_package", corner) for corner in corners}

        # Read the curves run
        report(f"curves run folder {arguments.curves}")
        noise, resonance, supply = {}, {}, {}
        for corner in corners:
            folder = arguments.curves / "spec" / "curves" / corner
            noise[corner] = read_noise_curve(folder / "nf_curve.txt")
            resonance[corner] = read_code_curve(folder / "resonance_curve.txt", ("ctrim", "f_res_hz"))
            supply[corner] = read_code_curve(folder / "supply_curve.txt", ("itrim", "idd_a"))

        # Read the two-tone run at the typical corner
        report(f"two-tone run folder {arguments.two_tone}")
        two_tone = read_two_tone(arguments.two_tone, TWO_TONE_CORNER)

        # Compare the noise figure at 1.8 GHz of the two runs
        for corner in corners:
            frequency, nf = noise[corner]
            signed_off = figure_of(values, "nf", corner, values_path)
            report(f"noise figure at 1.8 GHz, {corner}: {np.interp(FREQUENCY, frequency, nf):.4f} dB in the curves, "
                   f"{signed_off:.4f} dB in the sign-off run")

        # Take the worst of the nine codes at each frequency
        stability, stability_package = {}, {}
        for corner in corners:
            k, delta = worst_stability(networks[corner])
            stability[corner] = networks[corner][RESET_CODE, RESET_CODE].f, k, delta
            k, delta = worst_stability(package[corner])
            stability_package[corner] = package[corner][RESET_CODE, RESET_CODE].f, k, delta
            report(f"least K {stability[corner][1].min():.3g}, greatest |Delta| {stability[corner][2].max():.3f}, "
                   f"through the bond wires {k.min():.3g} and {delta.max():.3f}, at {corner}")

        # Draw every plot
        arguments.out.mkdir(parents=True, exist_ok=True)
        plot_sparameter(networks, corners, 2, 1, 10, arguments.out)
        plot_sparameter(networks, corners, 1, 1, -8, arguments.out, span=(1e9, 3e9))
        plot_sparameter(networks, corners, 2, 2, None, arguments.out)
        plot_noise(noise, corners, arguments.out)
        plot_stability(stability, corners, "K and |Delta|", "stability.png", arguments.out)
        plot_stability(stability_package, corners, "Through the bond wires", "stability_package.png", arguments.out)
        plot_resonance(resonance, corners, arguments.out)
        plot_supply(supply, corners, arguments.out)
        plot_two_tone(two_tone, TWO_TONE_CORNER, arguments.out)
    except (PlotError, ValueError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
