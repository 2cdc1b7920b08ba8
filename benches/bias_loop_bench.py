"""Bias loop stability bench"""

import sys
from pathlib import Path

# Keep bytecode caches out of the project tree, since signoff runs this from the root.
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kowtrim import loopgain, ngspice  # noqa: E402

CTRIM = 8
ITRIM_CODES = (0, 8, 15)
CORE_PATH = "xdut.xcore"

# Start at 100 Hz, where the 1e6 H break inductor is some 600 Mohm and loads VB far less than its own impedance.
# At 10 Hz the inductor already turns T's phase by about a degree.
SWEEP_START = 100
SWEEP = f"dec 40 {SWEEP_START} 1e9"

CIRCUIT = """\
* 50 ohm source and load
rsrc rfin 0 50
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
rload rfout 0 50

* loop break at the replica's gate: closed at DC, AC injected
lbreak {feedback} {opened} 1e6
cinject {opened} inject 1
vinject inject 0 dc 0 ac 1
"""


def report(message):
    print(f"bias_loop_bench: {message}", file=sys.stderr, flush=True)


def code_control(feedback, opened, itrim, sweep_file):
    return ngspice.set_codes(CTRIM, itrim) + ngspice.operating_point() + [
        f"let feedback_level = v({feedback})",
        'echo "result feedback_v = $&feedback_level"',
        f"ac {SWEEP}",
        f"let loop_gain = -v({feedback})/v({opened})",
        "let loop_real = real(loop_gain)",
        "let loop_imag = imag(loop_gain)",
        f"wrdata {sweep_file} loop_real loop_imag",
    ]


def measure_loop(folder, header, text, loop):
    """Open one loop in a copy of the netlist and measure its gain at every ITRIM code."""
    # Write the netlist with the loop opened
    opened_loop = loopgain.open_loop(text, loop)
    netlist = folder / f"bias_loop{loop.name}_netlist.spice"
    netlist.write_text(opened_loop.text)
    report(f"loop {loop.name}: {opened_loop.form} netlist, gate of {', '.join(opened_loop.devices)} "
           f"({opened_loop.fingers} fingers) moved to {opened_loop.opened_node}")

    # Run every code in one deck
    feedback = f"{CORE_PATH}.{opened_loop.feedback_node}"
    opened = f"{CORE_PATH}.{opened_loop.opened_node}"
    circuit = CIRCUIT.format(feedback=feedback, opened=opened)
    control = [f"save vdd#branch v({feedback}) v({opened})", "set wr_vecnames", "set wr_singlescale"]
    sweep_files = {}
    for itrim in ITRIM_CODES:
        sweep_files[itrim] = folder / f"bias_loop{loop.name}_i{itrim}.txt"
        sweep_files[itrim].unlink(missing_ok=True)
        control += code_control(feedback, opened, itrim, sweep_files[itrim].name)
    title = f"kowtrim_lna bias loop {loop.name}, opened at the replica's gate"
    text = ngspice.deck(title, header, netlist, circuit, control)
    name = f"bias_loop{loop.name}"
    results = ngspice.run(folder, name, text, report)

    # Read each code's operating point and margin
    currents = results.get("idd_op_ma", [])
    levels = results.get("feedback_v", [])
    if len(currents) != len(ITRIM_CODES) or len(levels) != len(ITRIM_CODES):
        raise ngspice.RunError(f"ngspice run {name} printed {len(currents)} supply currents and {len(levels)} levels "
                               f"of {loop.gate} where {len(ITRIM_CODES)} of each were expected")
    margins = {}
    for itrim, current, level in zip(ITRIM_CODES, currents, levels):
        try:
            margins[itrim] = loopgain.margin(*loopgain.read_loop_gain(sweep_files[itrim]))
        except loopgain.LoopGainError as error:
            raise loopgain.LoopGainError(f"loop {loop.name} at ITRIM {itrim}: {error}") from None
        found = margins[itrim]
        report(f"loop {loop.name}, ITRIM {itrim}: {loop.gate.upper()} {level:.4f} V, supply {current:.4f} mA, "
               f"T {found.low_frequency_db:.2f} dB at {SWEEP_START} Hz, unity gain {found.unity_frequency / 1e6:.3f} MHz, "
               f"phase margin {found.phase_margin:.2f} degrees")
    return margins, currents


def main():
    if sys.argv[1:]:
        report(f"unknown arguments {' '.join(sys.argv[1:])}; the bench takes none")
        return 2
    figures = {}
    operating_currents = []
    try:
        folder, header, netlist = ngspice.environment()
        text = netlist.read_text()
        for loop in loopgain.LOOPS:
            margins, currents = measure_loop(folder, header, text, loop)
            operating_currents += currents
            found = margins.values()
            figures[f"pm{loop.name}_deg"] = min(margin.phase_margin for margin in found)
            figures[f"t{loop.name}_db"] = min(margin.low_frequency_db for margin in found)
            figures[f"ugb{loop.name}_mhz"] = min(margin.unity_frequency for margin in found) / 1e6
            figures[f"ugb{loop.name}_max_mhz"] = max(margin.unity_frequency for margin in found) / 1e6
    except (ngspice.RunError, loopgain.NetlistError, loopgain.LoopGainError, OSError) as error:
        report(f"failed: {error}")
        return 1

    ngspice.print_figures(figures, operating_currents)
    return 0


if __name__ == "__main__":
    sys.exit(main())
