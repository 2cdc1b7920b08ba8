"""Behavioural model bench"""

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Keep bytecode caches out of the project tree, since signoff runs this from the root.
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kowtrim import model  # noqa: E402

FREQUENCY = 1.8e9
SOURCE_AMPLITUDES = (0.02, 0.0632, 0.1125, 0.2)
TANK_AMPLITUDES = (0.02, 0.1, 0.18, 0.26)
STEPS_PER_PERIOD = 32
SETTLE_PERIODS = 44
WINDOW_PERIODS = 10
FIGURE = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$")

# Stage 1 runs from the source's EMF to TANK with stage 2 in place, and stage 2 from TANK to RFOUT with TANK held by
# a 1 ohm source through 100 pF, which drowns the tank and stage 1 at the tone and its harmonics. The rest of
# each deck is the same, so the circuit is the same in every run.
CIRCUIT = """\
.include {header}
.include {netlist}
.include {root}/spice/kowtrim_lna.spice
.include {root}/benches/pins.inc

* supplies and reference
vdd vdd 0 {{vdd}}
iref vdd iref 50u

* Ls return bond wire
llsgnd lsgnd lsgnd_wire 0.5n
rlsgnd lsgnd_wire 0 0.1

* 50 ohm source and load
.param source_amplitude=0 drive_amplitude=0 drive_resistance=1e9
vsrc src 0 dc 0 ac {source_ac} sin(0 {{source_amplitude}} {frequency})
rsrc src rfin 50 noisy=0
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
rload rfout 0 50 noisy=0

* TANK drive for stage 2
vdrive drive 0 dc 0 ac {drive_ac} sin(0 {{drive_amplitude}} {frequency})
rdrive drive drive_series {{drive_resistance}} noisy=0
cdrive drive_series xdut.tank 100p
"""

SWEEP = """\
  alterparam {parameter}={amplitude}
  reset
  tran {step} {stop} 0 {step}
  linearize v({input}) v({output})
  wrdata {file} v({input}) v({output})
  echo "wrote {file}"
"""


def report(message):
    print(f"model_bench: {message}", file=sys.stderr)


def deck(title, environment, body, source_ac=1, drive_ac=0):
    circuit = CIRCUIT.format(
        header=environment["SIGNOFF_HEADER"],
        netlist=environment["SIGNOFF_NETLIST"],
        root=ROOT,
        frequency=FREQUENCY,
        source_ac=source_ac,
        drive_ac=drive_ac,
    )
    return f"{title}\n{circuit}\n.control\nset num_threads=1\n{body}.endc\n.end\n"


def sweep_lines(prefix, parameter, amplitudes, input_node, output_node):
    step = 1 / (FREQUENCY * STEPS_PER_PERIOD)
    stop = (SETTLE_PERIODS + WINDOW_PERIODS) / FREQUENCY
    lines = []
    files = []
    for index, amplitude in enumerate(amplitudes):
        file = f"{prefix}_{index}.txt"
        files.append(file)
        lines.append(
            SWEEP.format(
                parameter=parameter,
                amplitude=amplitude,
                step=f"{step:.6e}",
                stop=f"{stop:.6e}",
                input=input_node,
                output=output_node,
                file=file,
            )
        )
    return "".join(lines), files


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    report(f"running ngspice on {path.name}")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode} on {path.name}, see {log}")
    for line in output.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
            raise RuntimeError(f"{path.name}: {line.strip()}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, name, deck_name):
    if name not in figures:
        raise RuntimeError(f"{deck_name} printed no {name}")
    return figures[name]


def main():
    environment = os.environ
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environment.get(variable):
            report(f"{variable} is not set")
            return 1
    folder = Path(environment["SIGNOFF_DIR"])

    # Sweep stage 1 and take its noise at TANK
    sweep, stage1_files = sweep_lines("stage1", "source_amplitude", SOURCE_AMPLITUDES, "src", "xdut.tank")
    body = (
        "op\n"
        'let idd_op = -vdd#branch*1000\necho "idd_op_ma = $&idd_op"\n'
        'let tank_level = v(xdut.tank)\necho "tank_level = $&tank_level"\n'
        "noise v(xdut.tank) vsrc lin 1 1.8e9 1.8e9 1\n"
        'let stage1_noise = inoise_spectrum\necho "stage1_noise = $&stage1_noise"\n'
        "save v(src) v(xdut.tank)\n"
        f"{sweep}"
    )
    try:
        stage1 = run(folder, "stage1", deck("kowtrim_lna model, stage 1 sweep", environment, body))

        # Sweep stage 2 with TANK driven, and take its noise at RFOUT
        sweep, stage2_files = sweep_lines("stage2", "drive_amplitude", TANK_AMPLITUDES, "xdut.tank", "rfout")
        body = (
            "alterparam drive_resistance=1\nreset\n"
            "ac lin 1 1.8e9 1.8e9\n"
            'let stage2_gain = mag(v(rfout)/v(xdut.tank))\necho "stage2_gain = $&stage2_gain"\n'
            "noise v(rfout) vdrive lin 1 1.8e9 1.8e9 1\n"
            'let stage2_output_noise = onoise_spectrum\necho "stage2_output_noise = $&stage2_output_noise"\n'
            "save v(xdut.tank) v(rfout)\n"
            f"{sweep}"
        )
        stage2 = run(folder, "stage2", deck("kowtrim_lna model, stage 2 sweep", environment, body, 0, 1))

        # Simulate the whole amplifier's S21 on transistors
        body = (
            "alterparam source_amplitude=0\nreset\n"
            "ac lin 1 1.8e9 1.8e9\n"
            'let s21 = db(2*v(rfout)/v(src))\necho "transistor_s21_db = $&s21"\n'
        )
        whole = run(folder, "whole", deck("kowtrim_lna model, S21 on transistors", environment, body))

        # Fit both stages
        stage1_records = [model.read_sweep(folder / file) for file in stage1_files]
        stage2_records = [model.read_sweep(folder / file) for file in stage2_files]
        first = model.fit_stage(stage1_records, FREQUENCY, WINDOW_PERIODS, need(stage1, "tank_level", "stage1"))
        second = model.fit_stage(stage2_records, FREQUENCY, WINDOW_PERIODS)
        transistor_s21 = need(whole, "transistor_s21_db", "whole")
        first_noise = model.noise_factor(need(stage1, "stage1_noise", "stage1"))
        second_noise = (need(stage2, "stage2_output_noise", "stage2") / need(stage2, "stage2_gain", "stage2")) ** 2
    except (RuntimeError, model.SweepError, OSError) as error:
        report(str(error))
        return 1

    # Cascade the stages, and again with the cross term of a memoryless first stage and with none, for comparison
    whole_chain = model.cascade(first, second)
    memoryless = model.cascade(dataclasses.replace(first, a2_dc=first.a2), second)
    uncrossed = model.cascade(dataclasses.replace(first, a2=0, a2_dc=0), second)
    figures = {
        "iip3_dbm": model.iip3_dbm(whole_chain.c1, whole_chain.c3),
        "s21_db": model.s21_db(whole_chain.c1),
        "nf_db": model.noise_figure_db(first_noise, second_noise, first.a1),
        "s21_error_db": abs(model.s21_db(whole_chain.c1) - transistor_s21),
        "transistor_s21_db": transistor_s21,
        "stage1_gain_db": model.s21_db(first.a1),
        "stage2_gain_db": 20 * math.log10(abs(second.a1)),
        "iip3_stage1_dbm": model.iip3_dbm(first.a1, first.a3),
        "iip3_stage2_dbm": model.iip3_dbm(first.a1 * second.a1, second.a3 * abs(first.a1) ** 2 * first.a1),
        "iip3_memoryless_dbm": model.iip3_dbm(memoryless.c1, memoryless.c3),
        "iip3_no_cross_dbm": model.iip3_dbm(uncrossed.c1, uncrossed.c3),
        "idd_op_ma": need(stage1, "idd_op_ma", "stage1"),
    }

    # Keep the coefficients for the datasheet
    coefficients = {
        "frequency_hz": FREQUENCY,
        "corner": environment.get("SIGNOFF_CORNER", ""),
        "stage1": {name: [complex(getattr(first, name)).real, complex(getattr(first, name)).imag]
                   for name in ("a1", "a2", "a3", "a2_dc")},
        "stage2": {name: [complex(getattr(second, name)).real, complex(getattr(second, name)).imag]
                   for name in ("a1", "a2", "a3")},
        "c1": [whole_chain.c1.real, whole_chain.c1.imag],
        "c3": [whole_chain.c3.real, whole_chain.c3.imag],
        "c3_terms": {
            name: [complex(getattr(whole_chain, name)).real, complex(getattr(whole_chain, name)).imag]
            for name in ("own_first", "own_second", "cross_harmonic", "cross_difference")
        },
        "figures": figures,
    }
    (folder / "model.json").write_text(json.dumps(coefficients, indent=1) + "\n")
    report("wrote model.json")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
