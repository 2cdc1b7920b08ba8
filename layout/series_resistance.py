"""Series resistance of the input nets"""

import argparse
import re
import sys

import numpy as np

RESET_CODE = 8
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NETS = ("G", "LNA_IN", "bits")

ASSUMPTIONS = {
    "G": "from the bank's MIM top plates joined to the gates of the MOS fingers on G, which share the current equally",
    "LNA_IN": "from the port to the C0 bottom plates and the sources of the switches that are on, "
    "each taking current in proportion to the MIM area that it feeds",
    "bits": "from the switch's drains joined to the MIM bottom plates of each bit or cell that is on, in proportion to "
    "their area; each carries its share of the input current, so it counts at the input times that share squared",
}


def value(text):
    """Read a SPICE number with its scale suffix"""
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def parse(text):
    """Read a flat netlist into resistors and device instances"""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)

    resistors = []
    devices = []
    for line in lines:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "R":
            if len(fields) < 4:
                raise ValueError(f"resistor with no value: {line}")
            resistors.append((fields[1], fields[2], value(fields[3])))
        elif kind == "X":
            words = [field for field in fields[1:] if "=" not in field]
            if len(words) < 2:
                raise ValueError(f"instance with no subcircuit: {line}")
            parameters = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            devices.append({"model": words[-1], "nodes": words[:-1], "parameters": parameters})
    if not resistors:
        raise ValueError("no resistors in the netlist, which is not an extraction with wire resistance")
    return resistors, devices


def net_of(node):
    return node.split("__")[0].lower()


def on_net(node, net):
    return net_of(node) == net.lower()


def area(device):
    return value(device["parameters"]["w"]) * value(device["parameters"]["l"])


def plate_areas(devices, net):
    """Give the MIM bottom plates on a net with their areas"""
    areas = {}
    for device in devices:
        if device["model"].startswith("cap_") and on_net(device["nodes"][1], net):
            areas[device["nodes"][1]] = areas.get(device["nodes"][1], 0.0) + area(device)
    return areas


def gate_feeds(devices):
    """Give each net that a resistor device joins to a CTRIM pin, with that pin's bit"""
    feeds = {}
    for device in devices:
        if device["model"] in MOS_MODELS or device["model"].startswith("cap_") or len(device["nodes"]) < 2:
            continue
        for inner, outer in (device["nodes"][:2], device["nodes"][1::-1]):
            pin = re.fullmatch(r"ctrim(\d)", net_of(outer))
            if pin:
                feeds[net_of(inner)] = int(pin.group(1))
    return feeds


def switched_bits(devices, code):
    """Give each bank bit or cell that the code turns on, with its switch terminals on LNA_IN and on its plates"""
    bits = {}
    bit_of = {}
    feeds = gate_feeds(devices)
    for device in devices:
        if device["model"] not in MOS_MODELS:
            continue
        drain, gate, source = device["nodes"][:3]
        for inner, outer in ((source, drain), (drain, source)):
            if on_net(inner, "LNA_IN") and not on_net(outer, "LNA_IN"):
                bits.setdefault(net_of(outer), ([], []))
                bits[net_of(outer)][0].append(inner)
                bits[net_of(outer)][1].append(outer)

                # Take the bit from the gate's feed, or from the net's name where the gate has none
                if net_of(gate) in feeds:
                    bit_of[net_of(outer)] = feeds[net_of(gate)]
    switched = {}
    for bit_net, terminals in bits.items():
        if bit_net not in bit_of:
            digit = re.search(r"(\d+)$", bit_net)
            if not digit:
                raise ValueError(f"switch on LNA_IN to {bit_net}, which names no bit and has no gate feed")
            bit_of[bit_net] = int(digit.group(1))
        if code >> bit_of[bit_net] & 1:
            switched[bit_net] = terminals
    return switched


def loads(net, devices, code):
    """Give the feed nodes and the load nodes of a net with each load's share of the current"""
    if net.upper() == "G":
        mims = [device for device in devices if device["model"].startswith("cap_")]
        mosfets = [device for device in devices if device["model"] in MOS_MODELS]
        feeds = [mim["nodes"][0] for mim in mims if on_net(mim["nodes"][0], net)]
        gates = [mosfet["nodes"][1] for mosfet in mosfets if on_net(mosfet["nodes"][1], net)]
        return feeds, {node: gates.count(node) for node in gates}

    bits = switched_bits(devices, code)
    if net.upper() == "LNA_IN":
        shares = plate_areas(devices, net)
        for bit_net, (fingers, _) in bits.items():
            bit_area = sum(plate_areas(devices, bit_net).values())
            for node in fingers:
                shares[node] = shares.get(node, 0.0) + bit_area / len(fingers)
        return [net], shares

    if net.lower() in bits:
        return bits[net.lower()][1], plate_areas(devices, net)
    raise ValueError(f"no current model for net {net}: give G, LNA_IN or a bank bit that the code turns on")


def solve(resistors, net, feeds, shares):
    """Solve a net's resistors for the resistance that dissipates as much as the net at unit current"""
    if not feeds:
        raise ValueError(f"net {net} has no feed")
    if not shares:
        raise ValueError(f"net {net} feeds no device")

    # Keep the resistors of the net, which must not reach another net
    edges = []
    for node1, node2, resistance in resistors:
        inside = on_net(node1, net), on_net(node2, net)
        if all(inside):
            if resistance <= 0:
                raise ValueError(f"resistor of {resistance} ohm on {net}")
            edges.append((node1, node2, resistance))
        elif any(inside):
            raise ValueError(f"a resistor joins {net} to another net: {node1} {node2}")

    # Join the feeds into one node, the reference
    feed_set = set(feeds)
    nodes = ({node for node1, node2, _ in edges for node in (node1, node2)} | set(shares)) - feed_set
    index = {node: position for position, node in enumerate(sorted(nodes))}
    conductance = np.zeros((len(index), len(index)))
    for node1, node2, resistance in edges:
        ends = index.get(node1), index.get(node2)
        for a, b in (ends, ends[::-1]):
            if a is not None:
                conductance[a, a] += 1.0 / resistance
                if b is not None:
                    conductance[a, b] -= 1.0 / resistance

    # Draw unit current out of the loads in their shares
    total = sum(shares.values())
    current = np.zeros(len(index))
    for node, share in shares.items():
        if node in index:
            current[index[node]] += share / total
    if not index:
        return 0.0
    try:
        voltage = np.linalg.solve(conductance, current)
    except np.linalg.LinAlgError:
        raise ValueError(f"some of {net}'s resistors do not reach its feed") from None
    if not np.all(np.isfinite(voltage)) or np.max(np.abs(conductance @ voltage - current)) > 1e-6:
        raise ValueError(f"some of {net}'s resistors do not reach its feed")
    return float(current @ voltage)


def series_resistance(text, net, code=RESET_CODE):
    """Give a net's series resistance and the number of its feed and load nodes"""
    resistors, devices = parse(text)
    feeds, shares = loads(net, devices, code)
    return solve(resistors, net, feeds, shares), len(shares), len(set(feeds))


def input_resistance(text, code=RESET_CODE, nets=NETS):
    """Give each input net's resistance, its share of the input current and its part at the input"""
    resistors, devices = parse(text)
    rows = []
    for net in nets:
        if net != "bits":
            feeds, shares = loads(net, devices, code)
            resistance = solve(resistors, net, feeds, shares)
            rows.append((net, resistance, 1.0, resistance))
            continue
        input_area = sum(plate_areas(devices, "LNA_IN").values())
        bits = switched_bits(devices, code)
        bit_areas = {bit_net: sum(plate_areas(devices, bit_net).values()) for bit_net in bits}
        input_area += sum(bit_areas.values())
        for bit_net in sorted(bits):
            feeds, shares = loads(bit_net, devices, code)
            resistance = solve(resistors, bit_net, feeds, shares)
            share = bit_areas[bit_net] / input_area
            rows.append((bit_net, resistance, share, resistance * share**2))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat netlist extracted with wire resistance")
    parser.add_argument("nets", nargs="*", metavar="net", help="G, LNA_IN or bits, all three by default")
    parser.add_argument("--code", type=int, default=RESET_CODE, help="CTRIM code, which sets the switches that are on")
    arguments = parser.parse_args()

    nets = arguments.nets or NETS
    for net in nets:
        if net not in NETS:
            parser.error(f"no current model for net {net}: give G, LNA_IN or bits")

    with open(arguments.netlist) as netlist:
        text = netlist.read()
    print(f"series_resistance: {arguments.netlist}, CTRIM code {arguments.code}")
    for net in nets:
        print(f"  {net}: {ASSUMPTIONS[net]}")
    try:
        rows = input_resistance(text, arguments.code, nets)
    except ValueError as error:
        print(f"series_resistance: {error}", file=sys.stderr)
        return 1
    for net, resistance, share, part in rows:
        print(f"{net}: {resistance:.2f} ohm, {share:.0%} of the input current, {part:.2f} ohm at the input")
    print(f"total in series with the input: {sum(row[3] for row in rows):.2f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
