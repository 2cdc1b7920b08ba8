"""Bank parasitics bench netlist edits"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "bank_parasitics.py"

BANK = "\n".join(
    [
        ".subckt cap_bank LNA_IN G CTRIM3 CTRIM2 CTRIM1 CTRIM0 VSS",
        *(
            line
            for bit, fingers in ((3, 8), (2, 4), (1, 2), (0, 1))
            for line in (
                f"XSW{bit} X{bit} GATE{bit} LNA_IN VSS sg13_lv_nmos w={6 * 2**bit}u l=0.13u ng={fingers} m=1",
                f"XRR{bit} X{bit} LNA_IN VSS rhigh w=0.5e-6 l=18e-6 m=1 b=0",
                f"XRG{bit} CTRIM{bit} GATE{bit} VSS rhigh w=0.5e-6 l=36e-6 m=1 b=0",
            )
        ),
        ".ends",
    ]
)


def load_bench():
    spec = importlib.util.spec_from_file_location("bank_parasitics", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plain_resistors_replace_every_return_and_feed():
    bench = load_bench()
    edited = bench.ideal_resistors(BANK)
    assert "rhigh" not in edited
    assert "RRR3 X3 LNA_IN 50k" in edited
    assert "RRG0 CTRIM0 GATE0 100k" in edited


def test_widened_resistors_follow_each_bit():
    bench = load_bench()
    edited = bench.scaled_resistors(BANK)
    for bit, width in ((3, "4.0e-6"), (2, "2.0e-6"), (1, "1.0e-6"), (0, "0.5e-6")):
        assert f"XRR{bit} X{bit} LNA_IN VSS rhigh w={width} l=18e-6" in edited
        assert f"XRG{bit} CTRIM{bit} GATE{bit} VSS rhigh w={width} l=36e-6" in edited


def test_split_fingers_double_each_switch():
    bench = load_bench()
    edited = bench.split_fingers(BANK)
    for bit, fingers in ((3, 16), (2, 8), (1, 4), (0, 2)):
        assert f"XSW{bit} X{bit} GATE{bit} LNA_IN VSS sg13_lv_nmos w={6 * 2**bit}u l=0.13u ng={fingers} m=1" in edited


@pytest.mark.parametrize("edit", ["ideal_returns", "ideal_feeds", "scaled_resistors", "split_fingers", "small_drains"])
def test_missing_element_fails(edit):
    bench = load_bench()
    damaged = "\n".join(line for line in BANK.splitlines() if not line.startswith(("XRR2", "XRG2", "XSW2")))
    with pytest.raises(RuntimeError, match="where 4 were expected|of the bank's 8 resistors"):
        getattr(bench, edit)(damaged)
