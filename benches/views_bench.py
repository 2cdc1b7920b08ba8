"""Views bench at one corner"""

import argparse
import math
import os
import sys
from pathlib import Path

# Keep bytecode caches out of the project tree, since signoff runs this from the root.
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from kowtrim import ngspice, noise_parameters, sparam, tables, views  # noqa: E402

FREQUENCY = 1.8e9
Z0 = noise_parameters.REFERENCE_IMPEDANCE
SWEEP = "lin 991 0.1e9 10e9"
NOISE_POINTS = 9
NOISE_START = 1.6e9
NOISE_STOP = 2.0e9

# Source reflections at 1.8 GHz: the match, a ring of 0.3 and a ring of 0.6 turned by half a step
REFLECTIONS = (
    [0j]
    + [0.3 * np.exp(1j * math.radians(angle)) for angle in range(0, 360, 60)]
    + [0.6 * np.exp(1j * math.radians(angle)) for angle in range(30, 360, 60)]
)

SPARAM_CIRCUIT = """\
* 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
"""

# The source's 290 K noise is added in the figure, as in the noise bench, so every element of the source is noiseless.
NOISE_CIRCUIT = """\
* noiseless source and load
vsrc src 0 dc 0 ac 1
rsource src source_series 50 noisy=0
lsource source_series source_reactance 1e-15
csource source_reactance rfin 1e-6
lbypass source_reactance rfin {bypass}
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
rload rfout 0 50 noisy=0
"""


def report(message):
    print(f"views_bench: {message}", file=sys.stderr, flush=True)


# ngspice runs

def code_name(ctrim, itrim):
    return f"c{ctrim}_i{itrim}"


def sparam_control(code_sets):
    control = ["save vdd#branch"]
    for ctrim, itrim in code_sets:
        control += ngspice.set_codes(ctrim, itrim) + ngspice.operating_point()
        control += ["let Rbase = 50", f"sp {SWEEP}", "let Rbase = 50", f"wrs2p views_{code_name(ctrim, itrim)}.s2p"]
    return control


def noise_control(code_sets, points):
    control = ["save vdd#branch", "set wr_vecnames", "set wr_singlescale"]
    for ctrim, itrim in code_sets:
        control += ngspice.set_codes(ctrim, itrim) + ngspice.operating_point()
        for index, (resistance, inductance, capacitance) in enumerate(points):
            # The noise analysis leaves its integrated plot current, so step back to the spectrum
            control += [
                f"alter rsource = {resistance:.9g}",
                f"alter lsource = {inductance:.9g}",
                f"alter csource = {capacitance:.9g}",
                f"noise v(rfout) vsrc lin {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
                "setplot previous",
                f"wrdata noise_{code_name(ctrim, itrim)}_p{index}.txt inoise_spectrum",
            ]
    return control


def read_noise(path, frequencies):
    table = tables.read_table(path, ["frequency", "inoise_spectrum"])
    if len(table) != len(frequencies) or not np.allclose(table[:, 0], frequencies, rtol=1e-9):
        raise ngspice.RunError(f"{path}: frequencies {table[:, 0]} where {frequencies} were expected")
    return table[:, 1]


# Noise parameters

def fit_noise(folder, ctrim, itrim, points, frequencies):
    """Fit the noise parameters at every noise frequency and check that the points surround the optimum."""
    impedances = np.array([noise_parameters.source_impedance(elements, frequencies) for elements in points])

    # Add the source's own noise to each run
    factors = []
    for index, impedance in enumerate(impedances):
        input_noise = read_noise(folder / f"noise_{code_name(ctrim, itrim)}_p{index}.txt", frequencies)
        factors.append(noise_parameters.factor_from_input_noise(input_noise, impedance))
    factors = np.array(factors)

    # Fit each frequency
    fits = []
    for k, frequency in enumerate(frequencies):
        fit = noise_parameters.fit(1 / impedances[:, k], factors[:, k])
        reflections = (impedances[:, k] - Z0) / (impedances[:, k] + Z0)
        if not noise_parameters.surrounded(reflections, fit.parameters.gamma_opt()):
            raise ngspice.RunError(
                f"CTRIM {ctrim} ITRIM {itrim}: the optimum source reflection "
                f"{abs(fit.parameters.gamma_opt()):.3f} at {math.degrees(np.angle(fit.parameters.gamma_opt())):.1f} "
                f"degrees at {frequency / 1e9:g} GHz lies outside the source points"
            )
        fits.append(fit)
    return factors, fits


# Bench

def corner_line(corner):
    def kind(name):
        return os.environ.get(f"SIGNOFF_{name}") or "typical"

    return (
        f"corner {corner}: process {os.environ.get('SIGNOFF_PROCESS', '')}, VDD {os.environ.get('SIGNOFF_VDD', '')} V, "
        f"{os.environ.get('SIGNOFF_TEMP', '')} C, resistors {kind('RES')}, capacitors {kind('CAP')}, HBT {kind('HBT')}"
    )


def check_trim_run(codes, netlist):
    """Refuse codes from a trim run that simulated another netlist than this one."""
    if codes.source == views.GIVEN:
        report(f"CTRIM {codes.ctrim} ITRIM {codes.itrim} given on the command line, so no trim run is compared")
        return "trimmed, given on the make command line"
    trim_netlist = ROOT / codes.source / "cells.spice"
    if views.netlist_lines(trim_netlist) != views.netlist_lines(netlist):
        raise ngspice.RunError(
            f"{trim_netlist} is not the netlist of this run, so the trim ran on another core; "
            f"run make signoff again or give the codes with TRIM_CODES"
        )
    report(f"the trim run in {codes.source} simulated this netlist")
    return f"trimmed, from {codes.source}/command.log"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", required=True, help="the table of trimmed codes that make views writes")
    arguments = parser.parse_args()

    try:
        folder, header, netlist = ngspice.environment()
        corner = os.environ.get("SIGNOFF_CORNER")
        if not corner:
            raise ngspice.RunError("SIGNOFF_CORNER not set; signoff runs this bench")

        # Take the codes
        trimmed = views.read_codes(ROOT / arguments.codes, corner)
        origin = check_trim_run(trimmed, netlist)
        kinds = {"reset": (views.RESET_CODES, "reset"), "trimmed": ((trimmed.ctrim, trimmed.itrim), origin)}
        code_sets = sorted({codes for codes, _ in kinds.values()})
        report(f"{corner}: reset codes {views.RESET_CODES}, trimmed codes {(trimmed.ctrim, trimmed.itrim)}")

        # Run the S-parameters and the noise
        points = [noise_parameters.source_elements(reflection, FREQUENCY) for reflection in REFLECTIONS]
        title = f"kowtrim_lna views bench at {corner}"
        sparam_deck = ngspice.deck(title, header, netlist, SPARAM_CIRCUIT, sparam_control(code_sets))
        currents = ngspice.run(folder, "views_sparam", sparam_deck, report).get("idd_op_ma", [])
        noise_circuit = NOISE_CIRCUIT.format(bypass=noise_parameters.BYPASS)
        noise_deck = ngspice.deck(title, header, netlist, noise_circuit, noise_control(code_sets, points))
        currents += ngspice.run(folder, "views_noise", noise_deck, report).get("idd_op_ma", [])
        if len(currents) != 2 * len(code_sets):
            raise ngspice.RunError(f"{len(currents)} operating points where {2 * len(code_sets)} were expected")

        # Fit and write each view
        noise_frequencies = np.linspace(NOISE_START, NOISE_STOP, NOISE_POINTS)
        middle = int(np.argmin(abs(noise_frequencies - FREQUENCY)))
        figures = {}
        for kind, ((ctrim, itrim), codes_line) in kinds.items():
            network = sparam.read_two_port(folder / f"views_{code_name(ctrim, itrim)}.s2p")
            factors, fits = fit_noise(folder, ctrim, itrim, points, noise_frequencies)
            worst = max(fit.worst_error_db for fit in fits)
            best = fits[middle].parameters
            report(
                f"{kind}: CTRIM {ctrim} ITRIM {itrim}, at 1.8 GHz NFmin {best.fmin_db:.3f} dB, "
                f"Gamma_opt {abs(best.gamma_opt()):.3f} at {math.degrees(np.angle(best.gamma_opt())):.1f} degrees, "
                f"Rn {best.rn:.2f} ohm, worst fit error {worst:.2g} dB"
            )
            comments = [
                f"kowtrim_lna two-port view at {corner}, generated by benches/views_bench.py under make views; "
                "do not edit",
                corner_line(corner),
                f"mode {views.HIGH_GAIN}",
                f"CTRIM {ctrim} ITRIM {itrim}",
                f"codes: {codes_line}",
                "circuit: lna_core extracted by signoff with its wiring capacitance, the lumped Lg, Ls and Lload, "
                "and the 0.5 nH LSGND wire",
                f"S-parameters: ngspice sp {SWEEP}, 50 ohm ports, ideal VDD and IREF",
                f"noise: Lane's fit to ngspice .noise at {len(points)} source impedances, source at 290 K, "
                f"worst fit error {worst:.2g} dB",
            ]
            path = views.write_view(
                folder / views.view_name(corner, kind),
                network.f,
                network.s,
                noise_frequencies,
                [fit.parameters for fit in fits],
                comments,
            )
            report(f"wrote {path.name}")

            figures[f"s21_{kind}_db"] = sparam.magnitude_db(network, 2, 1, FREQUENCY)
            figures[f"s11_{kind}_db"] = sparam.magnitude_db(network, 1, 1, FREQUENCY)
            figures[f"nf_{kind}_db"] = 10 * math.log10(factors[0, middle])
            figures[f"nfmin_{kind}_db"] = best.fmin_db
            figures[f"gamma_opt_{kind}"] = abs(best.gamma_opt())
            figures[f"rn_{kind}_ohm"] = best.rn
            figures["fit_error_db"] = max(figures.get("fit_error_db", 0.0), worst)
    except (ngspice.RunError, views.ViewError, noise_parameters.NoiseFitError, tables.TableError,
            sparam.TouchstoneError, OSError, ValueError) as error:
        report(f"failed: {error}")
        return 1

    ngspice.print_figures(figures, currents)
    return 0


if __name__ == "__main__":
    sys.exit(main())
