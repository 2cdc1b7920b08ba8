"""Synthetic views and trim run logs for the views tests"""

import argparse
import sys
from pathlib import Path

# Keep bytecode caches out of the project tree, since this runs as a script too.
sys.dont_write_bytecode = True

HERE = Path(__file__).resolve().parent
STAMP = (
    "Written by tests/cases/view_cases.py, which writes every view_ and views_ case; "
    "run it again rather than edit this file"
)

COMMENTS = [
    STAMP,
    "kowtrim_lna two-port view at tt_1v20_27c, synthetic",
    "corner tt_1v20_27c: process tt, VDD 1.2 V, 27 C, resistors typical, capacitors typical, HBT typical",
    "mode high gain",
    "CTRIM 6 ITRIM 8",
    "codes: trimmed, synthetic",
]

# A matched amplifier of 16 dB and its noise near 1.8 GHz
S_ROWS = [
    f"{frequency:.9e}  1.000000000e-02  0.000000000e+00 -6.309573445e+00  0.000000000e+00 "
    " 1.000000000e-05  0.000000000e+00  1.000000000e-01  0.000000000e+00"
    for frequency in (1.0e9, 1.4e9, 1.8e9, 2.2e9, 2.6e9)
]
NOISE_ROWS = [
    "1.600000000e+09 1.700000 0.440000 13.5000 0.470000",
    "1.800000000e+09 1.860000 0.375000 -0.2000 0.440000",
    "2.000000000e+09 2.050000 0.380000 -18.8000 0.480000",
]


def view(comments=COMMENTS, option="# Hz S RI R 50", s_rows=S_ROWS, noise_rows=NOISE_ROWS):
    lines = [f"! {comment}" for comment in comments]
    lines += [option, "! freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"] + s_rows
    lines += ["! freq NFmin_dB mag_Gamma_opt angle_Gamma_opt_deg Rn/50"] + noise_rows
    return "\n".join(lines) + "\n"


def trim_log(ctrim="6", itrim="8", finished=True):
    lines = [
        f"# {STAMP}",
        "trim_bench: reset codes: supply current 13.2777 mA, S11 -33.81 dB",
        f"trim_bench: match step: CTRIM {ctrim}, predicted 1807.5 MHz, saturated 0",
        "idd_op_ma = 13.2938",
        "s11_trim_db = -35.3437",
    ]
    if finished:
        lines += [f"ctrim_code = {ctrim}", f"itrim_code = {itrim}"]
    return "\n".join(lines) + "\n"


def cases():
    """{relative path: text} of every case."""
    written = {}

    # Write a good view and spoil it one way at a time
    written["view_good.s2p"] = view()
    written["view_no_noise.s2p"] = view(noise_rows=[])
    short = NOISE_ROWS[2].rsplit(" ", 1)[0]
    written["view_noise_short_row.s2p"] = view(noise_rows=NOISE_ROWS[:2] + [short])
    written["view_s_row_in_noise.s2p"] = view(noise_rows=NOISE_ROWS + [S_ROWS[-1].replace("2.6", "2.7", 1)])
    written["view_noise_falls.s2p"] = view(noise_rows=[NOISE_ROWS[0], NOISE_ROWS[2], NOISE_ROWS[1]])
    above_one = NOISE_ROWS[1].replace("0.375000", "1.375000")
    written["view_gamma_above_one.s2p"] = view(noise_rows=NOISE_ROWS[:1] + [above_one])
    garbled = S_ROWS[2].replace("1.000000000e-02", "1.00000000Oe-02")
    written["view_not_a_number.s2p"] = view(s_rows=S_ROWS[:2] + [garbled] + S_ROWS[3:])
    written["view_magnitude_angle.s2p"] = view(option="# Hz S MA R 50")
    written["view_no_mode.s2p"] = view(comments=[line for line in COMMENTS if not line.startswith("mode")])
    written["view_two_code_lines.s2p"] = view(comments=COMMENTS + ["CTRIM 8 ITRIM 8"])

    # Write the logs of a finished trim, an unfinished one and one with a code out of range
    written["views_trim_run/spec/trim/tt_1v20_27c/command.log"] = trim_log()
    written["views_trim_run/spec/trim/tt_1v20_27c/cells.spice"] = f"* {STAMP}\n* The cells of bench trim\nr1 a b 1k\n"
    written["views_trim_run/spec/trim/ss_1v08_85c/command.log"] = trim_log(finished=False)
    written["views_trim_run/spec/trim/ff_1v32_m40c/command.log"] = trim_log(ctrim="16")

    # Write sign-off values in signoff's form
    written["views_values.csv"] = "\n".join(
        [
            f"# {STAMP}",
            "row,where,value,unit,netlist",
            "s21,tt_1v20_27c,16.0723,dB,configured",
            "s21,ss_1v08_85c,13.8912,dB,configured",
            "nf,tt_1v20_27c,2.21472,dB,configured",
            "nf,tt_1v20_27c,2.31,dB,configured",
            "bias_trimmed,tt_1v20_27c sample 1,-0.550376,%,configured",
            "power,tt_1v20_27c,n/a,mW,configured",
        ]
    ) + "\n"
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=HERE, help="folder to write into, by default this one")
    arguments = parser.parse_args()
    for name, text in cases().items():
        path = arguments.output / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
