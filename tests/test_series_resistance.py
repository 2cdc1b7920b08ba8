"""Series resistance of the input nets"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "series_resistance.py"

# Two plates in parallel (1 ohm), 3 ohm in series, then three gates sharing the current, one on the node and
# two behind 2 ohm each (4/9 ohm)
GATE_NET = """\
* hand-made G net
.subckt core LNA_IN SRC
X1 g__a_1t1 LNA_IN__a_2t1 cap_cmim l=8.5u w=8.5u
X2 g__a_1t2 LNA_IN__a_2t2 cap_cmim l=8.5u w=8.5u
Rw1 g__a_1t1 g__a_1n1 2
Rw2 g__a_1t2 g__a_1n1 2.0
Rw3 g__a_1n1 g 3
Rw4 g g__a_1t3 2
Rw5 g
+ g__a_1t4 2
X3 d g SRC VSS sg13_lv_nmos w=5u l=0.13u
X4 d g__a_1t3 SRC VSS sg13_lv_nmos w=5u l=0.13u
X5 d g__a_1t4 SRC VSS sg13_lv_nmos w=5u l=0.13u
.ends core
"""

# 1 ohm from the port, then 4 ohm to a C0 plate of one unit and 4 ohm to the switch of bit 3 with three units,
# whose drain reaches two of them through 2 ohm each
INPUT_NET = """\
.subckt core LNA_IN
X1 g__a_1t1 LNA_IN__a_2t1 cap_cmim l=8.5u w=8.5u
X2 g__a_1t2 x3 cap_cmim l=8.5u w=8.5u
X3 g__a_1t3 x3__a_5t1 cap_cmim l=8.5u w=8.5u
X4 g__a_1t4 x3__a_5t2 cap_cmim l=8.5u w=8.5u
X5 g__a_1t5 x2 cap_cmim l=8.5u w=8.5u
X6 x3 gate3 LNA_IN__a_2t2 VSS sg13_lv_nmos w=6u l=0.13u
X7 LNA_IN__a_2t3 gate2 x2 VSS sg13_lv_nmos w=6u l=0.13u
Rw1 LNA_IN LNA_IN__a_2n1 1
Rw2 LNA_IN__a_2n1 LNA_IN__a_2t1 4
Rw3 LNA_IN__a_2n1 LNA_IN__a_2t2 4
Rw4 LNA_IN__a_2n1 LNA_IN__a_2t3 7
Rw5 x3 x3__a_5t1 2
Rw6 x3 x3__a_5t2 2
.ends core
"""


def load_script():
    spec = importlib.util.spec_from_file_location("series_resistance", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_gate_net_in_series_and_parallel():
    resistance, loads, feeds = load_script().series_resistance(GATE_NET, "G")
    assert resistance == pytest.approx(1.0 + 3.0 + 2 * 2.0 / 9)
    assert (loads, feeds) == (3, 2)


def test_input_net_shares_current_by_capacitance():
    resistance, loads, _ = load_script().series_resistance(INPUT_NET, "LNA_IN", code=8)
    assert resistance == pytest.approx(1.0 + 4.0 / 16 + 4.0 * 9 / 16)
    assert loads == 2


def test_switch_that_is_off_carries_no_current():
    resistance, loads, _ = load_script().series_resistance(INPUT_NET, "LNA_IN", code=0)
    assert resistance == pytest.approx(5.0)
    assert loads == 1


def test_capacitance_only_netlist_fails():
    netlist = "\n".join(line for line in GATE_NET.splitlines() if not line.startswith(("Rw", "+")))
    with pytest.raises(ValueError, match="no resistors"):
        load_script().series_resistance(netlist, "G")


def test_unreached_gate_fails():
    netlist = GATE_NET.replace("Rw4 g g__a_1t3 2\n", "")
    with pytest.raises(ValueError, match="do not reach"):
        load_script().series_resistance(netlist, "G")


def test_garbled_netlist_fails_on_the_command_line(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(GATE_NET.replace("Rw3 g__a_1n1 g 3", "Rw3 g__a_1n1 g three"))
    result = subprocess.run([sys.executable, str(SCRIPT), str(netlist), "G"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "not a number: three" in result.stderr


def test_switched_bit_counts_by_its_share_squared():
    rows = load_script().input_resistance(INPUT_NET, code=8, nets=("LNA_IN", "bits"))
    assert [row[0] for row in rows] == ["LNA_IN", "x3"]
    _, resistance, share, part = rows[1]
    assert resistance == pytest.approx(2 * 2.0 / 9)
    assert share == pytest.approx(0.75)
    assert part == pytest.approx(2 * 2.0 / 9 * 0.75**2)


# Two unit cells whose bit nodes carry no bit in their names: the gate feeds say that the first is on CTRIM3
# and the second on CTRIM0
CELL_NETS = """\
.subckt core LNA_IN CTRIM3 CTRIM0
X1 g__a_1t1 net_12_5 cap_cmim l=8.5u w=8.5u
X2 g__a_1t2 net_40_3 cap_cmim l=8.5u w=8.5u
X3 LNA_IN__a_2t1 net_61_2 net_12_5__a_3t1 VSS sg13_lv_nmos w=4u l=0.13u
X4 LNA_IN__a_2t2 net_66_9 net_40_3 VSS sg13_lv_nmos w=4u l=0.13u
X5 net_61_2 CTRIM3__a_4t1 VSS rhigh l=72u w=0.5u
X6 CTRIM0 net_66_9 VSS rhigh l=72u w=0.5u
Rw1 LNA_IN LNA_IN__a_2t1 1
Rw2 LNA_IN LNA_IN__a_2t2 1
Rw3 net_12_5 net_12_5__a_3t1 3
Rw4 CTRIM3 CTRIM3__a_4t1 5
.ends core
"""


def test_cells_take_their_bit_from_their_gate_feed():
    module = load_script()
    _, devices = module.parse(CELL_NETS)
    print("code 8:", sorted(module.switched_bits(devices, 8)), "code 1:", sorted(module.switched_bits(devices, 1)))
    assert sorted(module.switched_bits(devices, 8)) == ["net_12_5"]
    assert sorted(module.switched_bits(devices, 1)) == ["net_40_3"]
    assert module.series_resistance(CELL_NETS, "net_12_5", 8)[0] == pytest.approx(3.0)
