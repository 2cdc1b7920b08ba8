#!/usr/bin/env python3
"""Type out cap_bank.sch from its unit cell"""
import argparse
import os

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument('--output', default=os.path.join(os.path.dirname(os.path.abspath(__file__)), 'cap_bank.sch'))
OUT = parser.parse_args().output

# Sizes in um
unit_side = 8.5                 # MIM unit, 110 fF
fixed_units = 12                # C0
switch_w, switch_l = 4.0, 0.13  # cell switch, one finger
return_r = (0.5, 6.5)           # rhigh DC return, w l
gate_r = (0.5, 72.0)            # rhigh gate feed, w l

NMOS = 'sg13g2_pr/sg13_lv_nmos.sym'
CMIM = 'sg13g2_pr/cap_cmim.sym'
RHIGH = 'sg13g2_pr/rhigh.sym'


def um(value):
    return ('%.4f' % value).rstrip('0').rstrip('.') + 'u'


lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {cap_bank, typed out by cap_bank_sch.py} -400 -700 0 0 0.6 0.6 {}']
label = 0


def lab(x, y, net, right=False):
    global label
    label += 1
    return f'C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{label} sig_type=std_logic lab={net}}}'


def two_pin(symbol, attributes, x, y, top, bottom):
    lines.append(f'C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}')
    lines.append(lab(x, y - 30, top))
    lines.append(lab(x, y + 30, bottom))


def note(text, x, y):
    lines.append(f'T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}')


# Ports in subcircuit order
for index, (kind, net) in enumerate([('iopin', 'LNA_IN'), ('iopin', 'G'), ('ipin', 'CTRIM3'), ('ipin', 'CTRIM2'),
                                     ('ipin', 'CTRIM1'), ('ipin', 'CTRIM0'), ('iopin', 'VSS')]):
    lines.append(f'C {{{kind}.sym}} -560 {-360 + 30 * index} 0 {1 if kind == "iopin" else 0} '
                 f'{{name=p{index + 1} lab={net}}}')

# Fixed part
side = um(unit_side)
two_pin(CMIM, f'name=C0 model=cap_cmim w={side} l={side} m={fixed_units} spiceprefix=X', -300, 0, 'G', 'LNA_IN')
note('12 units of 110 fF: the bank spans 12 to 27\nunits, so that the switch on resistance\n'
     'stays a small part of the input loop', -280, 40)

# Unit cells, the bit of weight 2^k as 2^k cells
x = 0
for bit in (3, 2, 1, 0):
    note(f'CTRIM{bit}: {2 ** bit} cell{"s" if bit else ""}', x, -200)
    for cell in range(2 ** bit):
        name = f'{bit}_{cell}'
        node, gate = f'X{name}', f'GATE{name}'
        two_pin(CMIM, f'name=CU{name} model=cap_cmim w={side} l={side} m=1 spiceprefix=X', x, -100, 'G', node)
        lines.append(f'C {{{NMOS}}} {x - 20} 0 0 0 {{name=SW{name} l={um(switch_l)} w={um(switch_w)} ng=1 m=1 '
                     f'model=sg13_lv_nmos spiceprefix=X}}')
        lines.append(lab(x, -30, node, right=True))
        lines.append(lab(x - 40, 0, gate))
        lines.append(lab(x, 30, 'LNA_IN', right=True))
        lines.append(lab(x, 0, 'VSS', right=True))
        two_pin(RHIGH, f'name=RR{name} w={um(return_r[0])} l={um(return_r[1])} model=rhigh body=VSS '
                f'spiceprefix=X b=0 m=1', x + 100, 0, node, 'LNA_IN')
        two_pin(RHIGH, f'name=RG{name} w={um(gate_r[0])} l={um(gate_r[1])} model=rhigh body=VSS '
                f'spiceprefix=X b=0 m=1', x + 100, 200, f'CTRIM{bit}', gate)
        if (bit, cell) == (0, 0):
            note('cell: 110 fF unit, one 4u finger of about\n160 ohm on under its plate, 18k DC return\n'
                 'beside it and a 200k gate feed of its own,\nso that every part of the bank scales with\n'
                 'the code and the on cells load LNA_IN\nlittle through their gates', x, 260)
        x += 250

os.makedirs(os.path.dirname(OUT), exist_ok=True)
with open(OUT, 'w') as handle:
    handle.write('\n'.join(lines) + '\n')
print('wrote', OUT)
