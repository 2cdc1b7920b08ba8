"""Input 1 dB compression bench at one corner"""

import sys
from pathlib import Path

# Keep bytecode caches out of the project tree, since signoff runs this from the root.
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kowtrim import compression, model, ngspice  # noqa: E402

FREQUENCY = 1.8e9

# At 32 steps a period the gear method's damping took 0.16 dB off the gain at tt_1v20_27c and 0.056 dB off the
# compression near P1dB, against 128 steps. 64 steps came within 0.008 dB of 128 in the compression.
STEPS_PER_PERIOD = 64
SETTLE_PERIODS = 72
WINDOW_PERIODS = 16

# A tone whose gain still moves after the settling is run once more with three times the settling, since the bias
# lines of the slow cold corner with low resistors still drift at -10 dBm after 72 periods.
LONG_SETTLE_PERIODS = 216
REFERENCE_DBM = -50.0
COARSE_DBM = (-30.0, -25.0, -20.0, -15.0, -10.0, -5.0, 0.0)
REFINEMENTS = 4

# Each level is the available power of the tone's EMF behind the 50 ohm source resistor
CIRCUIT = """\
* 50 ohm source and load
.param amplitude=0
vsrc src 0 dc 0 sin(0 {{amplitude}} {frequency:g})
rsrc src rfin 50
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
rload rfout 0 50
"""


def report(message):
    print(f"p1db_bench: {message}", file=sys.stderr, flush=True)


class Sweep:
    """One transient a level, each in its own ngspice run at the reset codes, from the enabled operating point."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.operating_currents = []

    def control(self, amplitude, record, settle_periods):
        step = 1 / (FREQUENCY * STEPS_PER_PERIOD)
        stop = (settle_periods + 2 * WINDOW_PERIODS) / FREQUENCY
        return (
            ["save vdd#branch v(src) v(rfout)", f"alterparam amplitude = {amplitude:.9g}"]
            + ngspice.set_codes(8, 8)
            + ngspice.operating_point()
            + [
                f"tran {step:.9e} {stop:.9e} 0 {step:.9e}",
                "linearize v(src) v(rfout)",
                f"wrdata {record} v(src) v(rfout)",
            ]
        )

    def measure(self, level_dbm):
        try:
            return self.measure_settled(level_dbm, SETTLE_PERIODS)
        except compression.UnsettledError as error:
            report(f"{error}; running it again with {LONG_SETTLE_PERIODS} periods to settle")
            return self.measure_settled(level_dbm, LONG_SETTLE_PERIODS)

    def measure_settled(self, level_dbm, settle_periods):
        index = len(self.operating_currents)
        name = f"p1db_{index}"
        record = self.folder / f"{name}.txt"
        record.unlink(missing_ok=True)
        amplitude = compression.source_amplitude(level_dbm)
        circuit = CIRCUIT.format(frequency=FREQUENCY)
        title = f"kowtrim_lna compression bench, {level_dbm:g} dBm"
        control = self.control(amplitude, record.name, settle_periods)
        text = ngspice.deck(title, self.header, self.netlist, circuit, control)
        currents = ngspice.run(self.folder, name, text, report).get("idd_op_ma", [])
        if len(currents) != 1:
            raise ngspice.RunError(f"ngspice run {name} printed {len(currents)} operating points, not one")
        self.operating_currents.append(currents[0])

        return compression.measure_record(record, level_dbm, FREQUENCY, settle_periods, WINDOW_PERIODS)


def main():
    try:
        folder, header, netlist = ngspice.environment()
        sweep = Sweep(folder, header, netlist)
        result = compression.search(sweep.measure, REFERENCE_DBM, COARSE_DBM, REFINEMENTS, report)
    except (ngspice.RunError, model.SweepError, compression.CompressionError, OSError) as error:
        report(f"failed: {error}")
        return 1
    report(f"{len(result.points)} tones, input P1dB {result.p1db_dbm:.2f} dBm")

    figures = {
        "gain_small_db": result.small_signal_gain_db,
        "p1db_in_dbm": result.p1db_dbm,
        "p1db_out_dbm": result.output_p1db_dbm,
        "tones": len(result.points),
    }
    ngspice.print_figures(figures, sweep.operating_currents)
    return 0


if __name__ == "__main__":
    sys.exit(main())
