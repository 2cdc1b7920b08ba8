"""Capacitor bank parasitics bench"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CODES = tuple(range(16))
STEPS = tuple((code, code + 1) for code in range(15))
RESULT = re.compile(r"^code (\d+) f_res_mhz = (\S+)\s*$", re.MULTILINE)

DECK = """\
kowtrim_lna bank parasitics, {variant}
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
vsrc src 0 dc 0 ac 1
rsrc src rfin 50
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
rload rfout 0 50

.control
set num_threads=1
foreach code {codes}
  alterparam ctrim=$code
  reset
  op
  ac lin 601 1.6e9 3.0e9
  let reactance = imag(v(rfin)/(-vsrc#branch))
  meas ac f_res when reactance=0 rise=1
  let f_res_mhz = f_res/1e6
  echo "code $code f_res_mhz = $&f_res_mhz"
end
.endc
.end
"""


def report(message):
    print(f"bank_parasitics: {message}", file=sys.stderr, flush=True)


def ideal_returns(netlist):
    """Replace the bank's rhigh DC returns by resistors without parasitics."""
    netlist, returns = re.subn(r"^XRR(\d) (\S+) (\S+) VSS rhigh .*$", r"RRR\1 \2 \3 50k", netlist, flags=re.M)
    if returns != 4:
        raise RuntimeError(f"found {returns} DC returns in the bank, where 4 were expected")
    return netlist


def ideal_feeds(netlist):
    """Replace the bank's rhigh gate feeds by resistors without parasitics."""
    netlist, feeds = re.subn(r"^XRG(\d) (\S+) (\S+) VSS rhigh .*$", r"RRG\1 \2 \3 100k", netlist, flags=re.M)
    if feeds != 4:
        raise RuntimeError(f"found {feeds} gate feeds in the bank, where 4 were expected")
    return netlist


def ideal_resistors(netlist):
    return ideal_feeds(ideal_returns(netlist))


def scaled_resistors(netlist):
    """Widen each bit's DC return and gate feed with its weight, which scales their parasitics with it."""
    count = 0
    for bit in range(4):
        for name in ("RR", "RG"):
            netlist, found = re.subn(
                rf"^(X{name}{bit} \S+ \S+ VSS rhigh) w=0.5e-6", rf"\g<1> w={0.5 * 2**bit}e-6", netlist, flags=re.M
            )
            count += found
    if count != 8:
        raise RuntimeError(f"found {count} of the bank's 8 resistors at 0.5 um")
    return netlist


def split_fingers(netlist):
    """Give each bit's switch twice the fingers at half the width, so that every drain is shared by two fingers."""
    count = 0
    for bit in range(4):
        netlist, found = re.subn(
            rf"^(XSW{bit} .* sg13_lv_nmos w=\S+ l=\S+) ng=\d+", rf"\g<1> ng={2 ** (bit + 1)}", netlist, flags=re.M
        )
        count += found
    if count != 4:
        raise RuntimeError(f"found {count} bank switches, where 4 were expected")
    return netlist


def small_drains(netlist):
    """Give the bank's switches nearly no junction, so that shared diffusions no longer set their capacitance."""
    netlist, switches = re.subn(
        r"^(XSW\d .* sg13_lv_nmos .*)$", r"\1 ad=1e-15 as=1e-15 pd=1e-9 ps=1e-9", netlist, flags=re.M
    )
    if switches != 4:
        raise RuntimeError(f"found {switches} bank switches, where 4 were expected")
    return netlist


def run(folder, header, variant, netlist):
    netlist_path = folder / f"cells_{variant}.spice"
    netlist_path.write_text(netlist)
    deck = folder / f"bank_{variant}.sp"
    deck.write_text(
        DECK.format(variant=variant, header=header, netlist=netlist_path, root=ROOT, codes=" ".join(map(str, CODES)))
    )
    report(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"bank_{variant}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*error", done.stdout + done.stderr, re.I | re.M):
        raise RuntimeError(f"ngspice failed on {deck.name}")
    resonances = {int(code): float(value) for code, value in RESULT.findall(done.stdout)}
    if sorted(resonances) != sorted(CODES):
        raise RuntimeError(f"{deck.name} gave resonances at codes {sorted(resonances)}")
    return resonances


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        if "XSW3" not in netlist:
            raise RuntimeError("the netlist holds no schematic of cap_bank; run this bench with --schematic")

        # Sweep the bank as drawn, without each kind of parasitic, and with the two candidate fixes
        variants = {
            "schematic": netlist,
            "ideal_returns": ideal_returns(netlist),
            "ideal_feeds": ideal_feeds(netlist),
            "ideal_resistors": ideal_resistors(netlist),
            "small_drains": small_drains(ideal_resistors(netlist)),
            "scaled_resistors": scaled_resistors(netlist),
            "scaled_split": split_fingers(scaled_resistors(netlist)),
        }
        results = {variant: run(folder, header, variant, text) for variant, text in variants.items()}
    except (KeyError, OSError, RuntimeError) as error:
        report(f"failed: {error}")
        return 1

    # Print each step of the resonance, a falling resonance as a positive step
    for variant, resonances in results.items():
        for low, high in STEPS:
            print(f"step_{low}_{high}_{variant}_mhz = {resonances[low] - resonances[high]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
