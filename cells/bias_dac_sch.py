#!/usr/bin/env python3
"""Type out bias_dac.sch from its device table"""
import argparse
import os

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument('--output', default=os.path.join(os.path.dirname(os.path.abspath(__file__)), 'bias_dac.sch'))
OUT = parser.parse_args().output

# sizes in um
unit_w, unit_l = 1.0, 4.0       # DAC unit
sw_w = 1.0                      # DAC switch finger
n_fixed, n_ref = 12, 20         # DAC fixed units, reference units (fixed plus the reset code)
cas_w, cas_l = 8.0, 0.6         # DAC cascode finger
n_cas = 10                      # DAC cascode fingers
n_yb = 8                        # units of the YB diode
pu_w, pu_l = 8.0, 2.0           # PMOS unit
n_pc = 2                        # PMOS units of the cascode bias mirror
n_cmp = 4                       # PMOS units of each comparator device
n_cmp_n = 2                     # DAC units of each comparator sink
finger_w, rep_l = 5.0, 0.13     # finger of M1, M2 and M3
n_rep = 2                       # fingers in each replica of M1 and M3
rref = (0.5, 75.5, 4)          # rsil w, l and series pieces of the reference resistor
rcopy1 = (1.0, 79.6, 2)        # stage 1 replica's load
rcopy3 = ((1.0, 72.5), (1.0, 61.0))   # stage 2 replica's load, above and below the tap
cf1 = (30.0, 30.0)              # cap_cmim w, l
cf3 = (30.0, 30.0)

def um(x):
    s = ('%.4f' % x).rstrip('0').rstrip('.')
    return s + 'u'

NMOS = 'sg13g2_pr/sg13_lv_nmos.sym'
PMOS = 'sg13g2_pr/sg13_lv_pmos.sym'
RSIL = 'sg13g2_pr/rsil.sym'
CMIM = 'sg13g2_pr/cap_cmim.sym'
PIN_OFF = {
    NMOS: {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    PMOS: {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    RSIL: {'P': (0, -30), 'M': (0, 30)},
    CMIM: {'P': (0, -30), 'M': (0, 30)},
}

devices = []

def mos(name, sym, x, y, d, gt, s, b, w, l, ng, why):
    devices.append(dict(name=name, sym=sym, x=x, y=y, pins={'D': d, 'G': gt, 'S': s, 'B': b},
                        attr=f'name={name} l={um(l)} w={um(w)} ng={ng} m=1 model={os.path.basename(sym)[:-4]} spiceprefix=X',
                        why=why))

def res(name, x, y, a, b, w, l, why):
    devices.append(dict(name=name, sym=RSIL, x=x, y=y, pins={'P': a, 'M': b},
                        attr=f'name={name} w={um(w)} l={um(l)} model=rsil body=VSS spiceprefix=X b=0 m=1',
                        why=why))

def cap(name, x, y, a, b, w, l, why):
    devices.append(dict(name=name, sym=CMIM, x=x, y=y, pins={'P': a, 'M': b},
                        attr=f'name={name} model=cap_cmim w={um(w)} l={um(l)} m=1 spiceprefix=X',
                        why=why))

def chain(prefix, x, y, top, bottom, size, why):
    w, l, pieces = size
    nets = [top] + [f'{prefix}_{k}' for k in range(1, pieces)] + [bottom]
    for k in range(pieces):
        res(f'{prefix}{k}', x + 300 * k, y, nets[k], nets[k + 1], w, l, why if k == 0 else '')

# enable buffers
mos('MPE1', PMOS, 0, -1300, 'ENB', 'EN', 'VDD', 'VDD', 1.0, 0.13, 1, 'minimum inverter, drives only gates')
mos('MNE1', NMOS, 0, -1100, 'ENB', 'EN', 'VSS', 'VSS', 0.5, 0.13, 1, 'minimum inverter')
mos('MPE2', PMOS, 900, -1300, 'ENI', 'ENB', 'VDD', 'VDD', 1.0, 0.13, 1, 'minimum inverter, drives MSF and MOFFP')
mos('MNE2', NMOS, 900, -1100, 'ENI', 'ENB', 'VSS', 'VSS', 0.5, 0.13, 1, 'minimum inverter')

# reference diode and its shutdown
mos('MREF', NMOS, 0, -600, 'IREF', 'IREF', 'VSS', 'VSS', n_ref * unit_w, unit_l, n_ref,
    '20 DAC units, so 50 uA sets 2.5 uA a unit\nand code 8 copies IREF 1:1, L=4u for matching')
mos('MOFFR', NMOS, 900, -600, 'IREF', 'ENB', 'VSS', 'VSS', 2.0, 0.13, 1,
    'sinks the 50 uA at about 20 mV when disabled')

# binary DAC: unit sources and their drain switches
x = 0
for tag, count, gate in (('F', n_fixed, 'ENI'), ('0', 1, 'ITRIM0'), ('1', 2, 'ITRIM1'), ('2', 4, 'ITRIM2'), ('3', 8, 'ITRIM3')):
    node = 'NU' + tag
    if tag == 'F':
        what = ('12 fixed units, the offset of 12 + code:\na step of 5% of the reset current keeps\n'
                'the corners and 64 mismatch samples\nwithin codes 5 to 11')
    else:
        what = f'{count} unit{"s" if count > 1 else ""} for ITRIM{tag}'
    mos('MU' + tag, NMOS, x, 100, node, 'IREF', 'VSS', 'VSS', count * unit_w, unit_l, count,
        what + '\nunit 1u/4u: 1.6% sigma a unit, moderate inversion')
    mos('MS' + tag, NMOS, x, -200, 'SUM', gate, node, 'VSS', count * sw_w, 0.13, count,
        'one 1u finger a unit: a 0.5u finger left\nthe DAC 1.6% short at 1.08 V and ss, -40 C')
    x += 900

# DAC cascode and its bias
mos('MCAS', NMOS, 4500, -200, 'VRT', 'VC', 'SUM', 'VSS', n_cas * cas_w, cas_l, n_cas,
    'holds SUM while VRT follows VDD: at L=0.6u\nSUM moved 11 mV from 1.08 to 1.32 V at ss,\n-40 C, against 16 mV at 0.3u')
mos('MC2', NMOS, 4500, -800, 'VC', 'VC', 'YB', 'VSS', cas_w, cas_l, 1,
    'one MCAS finger at 5 uA, MCAS density\nat the reset code')
mos('MB2', NMOS, 4500, -500, 'YB', 'YB', 'VSS', 'VSS', n_yb * unit_w, unit_l, n_yb,
    '8 DAC units at 5 uA set SUM near 0.4 V,\nwhich leaves VC room below VDD at 1.08 V')
mos('MOFFC', NMOS, 5400, -800, 'VC', 'ENB', 'VSS', 'VSS', 0.5, 0.13, 1, 'clears VC when disabled')
mos('MTC', NMOS, 5400, 100, 'PC', 'IREF', 'VSS', 'VSS', n_pc * unit_w, unit_l, n_pc,
    '2 DAC units: 5 uA from IREF, so the\ncascode bias does not move with VDD')
mos('MPCD', PMOS, 5400, -1300, 'PC', 'PC', 'VDD', 'VDD', n_pc * pu_w, pu_l, n_pc,
    '2 PMOS units, about 0.3 V of room below\nVDD at 1.08 V and ss, -40 C')
mos('MPC', PMOS, 6300, -1300, 'VC', 'PC', 'VDD', 'VDD', n_pc * pu_w, pu_l, n_pc, 'copies 5 uA into MC2 and MB2')

# reference resistor on the DAC's current
chain('RR', 0, 500, 'VDD', 'VRT', rref,
      'rsil like Rd, 4.1k in four pieces: 0.22 V\nat the reset code, the drop each replica\'s\n'
      'load must match, and its temperature\ncoefficient cancels against theirs')

# replica of stage 1: M2's finger at VDD on two fingers of M1
res('RS0', 0, 900, 'VDD', 'RS_1', rcopy1[0], rcopy1[1],
    'rsil, 1.1k in two pieces: 0.22 V at 200 uA')
res('RS1', 300, 900, 'RS_1', 'X1', rcopy1[0], rcopy1[1], '')
mos('MR2', NMOS, 1200, 900, 'X1', 'VDD', 'Z1', 'VSS', finger_w, rep_l, 1,
    'one 5u finger of M2 at its density, gate\non VDD like M2, so Z1 follows D1 of M1')
mos('MR1', NMOS, 1200, 1200, 'Z1', 'VB1', 'VSS', 'VSS', n_rep * finger_w, rep_l, n_rep,
    'two whole 5u fingers of M1, L=0.13u,\nat its density and its drain voltage')

# replica of stage 2 with 15 times Rd, compared at its tap
res('RDA', 2100, 900, 'VDD', 'X3T', rcopy3[0][0], rcopy3[0][1],
    'rsil, 0.51k: the tap sits 0.22 V down')
res('RDB', 2100, 1200, 'X3T', 'X3', rcopy3[1][0], rcopy3[1][1],
    'rsil, 0.42k: with RDA 15 times Rd,\nso X3 follows D3 of M3')
mos('MR3', NMOS, 2700, 1200, 'X3', 'VB3', 'VSS', 'VSS', n_rep * finger_w, rep_l, n_rep,
    'two whole 5u fingers of M3, L=0.13u,\none fifteenth of M3 at its drain voltage')

# comparators: MPR sets GP from VRT, MPA mirrors its current into MNA, MPB1 and MPB3 compare X1 and X3T with VRT
mos('MPR', PMOS, 3600, 500, 'GP', 'GP', 'VRT', 'VDD', n_cmp * pu_w, pu_l, n_cmp,
    '4 PMOS units on one DAC unit: 2.5 uA,\nweak inversion')
mos('MTR', NMOS, 3600, 800, 'GP', 'IREF', 'VSS', 'VSS', unit_w, unit_l, 1, 'one DAC unit, 2.5 uA')
mos('MPA', PMOS, 4500, 500, 'NA', 'GP', 'VRT', 'VDD', n_cmp * pu_w, pu_l, n_cmp,
    'takes the reference current at VRT,\ninterdigitated with MPB1 and MPB3')
mos('MNA', NMOS, 4500, 800, 'NA', 'NA', 'VSS', 'VSS', n_cmp_n * unit_w, unit_l, n_cmp_n,
    '2 DAC units: its drain sits near MNB1\'s\nand MNB3\'s, so no pair moves with VDD')
mos('MPB1', PMOS, 5400, 500, 'VB1', 'GP', 'X1', 'VDD', n_cmp * pu_w, pu_l, n_cmp,
    'common gate on X1: VB1 rises while\nthe replica carries less than its share')
mos('MNB1', NMOS, 5400, 800, 'VB1', 'NA', 'VSS', 'VSS', n_cmp_n * unit_w, unit_l, n_cmp_n, 'sinks what MPA takes')
mos('MPB3', PMOS, 6300, 500, 'VB3', 'GP', 'X3T', 'VDD', n_cmp * pu_w, pu_l, n_cmp,
    'common gate on X3T, as MPB1')
mos('MNB3', NMOS, 6300, 800, 'VB3', 'NA', 'VSS', 'VSS', n_cmp_n * unit_w, unit_l, n_cmp_n, 'sinks what MPA takes')
mos('MOFFP', PMOS, 3600, -1300, 'GP', 'ENI', 'VDD', 'VDD', 1.0, 0.13, 1,
    'pulls GP to VDD when disabled, so no\ncomparator conducts')

# outputs: compensation, filters and shutdown
cap('CF1', 1200, 1600, 'VB1', 'VSS', cf1[0], cf1[1],
    '1.35 pF sets the loop\'s one pole: 5 to 16 MHz\nof unity gain over the corners and codes')
mos('MOFF1', NMOS, 1200, 2050, 'VB1', 'ENB', 'VSS', 'VSS', 1.0, 0.13, 1, 'clears VB1 and CF1 when disabled')
cap('CF3', 2700, 1600, 'VB3', 'VSS', cf3[0], cf3[1], '1.35 pF, same as CF1')
mos('MOFF3', NMOS, 2700, 2050, 'VB3', 'ENB', 'VSS', 'VSS', 1.0, 0.13, 1, 'clears VB3 and CF3 when disabled')

lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {bias_dac, typed out by bias_dac_sch.py} -800 -1800 0 0 0.8 0.8 {}',
         'T {enable buffers} 0 -1450 0 0 0.4 0.4 {}',
         'T {reference diode and binary DAC} 0 -750 0 0 0.4 0.4 {}',
         'T {DAC cascode and its bias} 4500 -1450 0 0 0.4 0.4 {}',
         'T {reference resistor, replicas at the drain voltages of M1 and M3, comparators} 0 380 0 0 0.4 0.4 {}',
         'T {compensation and shutdown} 1200 1450 0 0 0.4 0.4 {}']
label = 0

def lab(x, y, net, right):
    global label
    label += 1
    flip = 1 if right else 0
    return f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label} sig_type=std_logic lab={net}}}'

for dev in devices:
    x, y = dev['x'], dev['y']
    lines.append(f"C {{{dev['sym']}}} {x} {y} 0 0 {{{dev['attr']}}}")
    for pin, net in dev['pins'].items():
        px, py = PIN_OFF[dev['sym']][pin]
        ax, ay = x + px, y + py
        if dev['sym'] in (RSIL, CMIM):
            ex, ey = ax - 40, ay
            lines.append(f'N {ax} {ay} {ex} {ay} {{lab={net}}}')
            lines.append(lab(ex, ey, net, False))
        elif pin == 'G':
            ex = ax - 40
            lines.append(f'N {ax} {ay} {ex} {ay} {{lab={net}}}')
            lines.append(lab(ex, ay, net, False))
        else:
            ex = ax + 40
            lines.append(f'N {ax} {ay} {ex} {ay} {{lab={net}}}')
            lines.append(lab(ex, ay, net, True))
    if dev['why']:
        lines.append(f"T {{{dev['why']}}} {x + 140} {y - 30} 0 0 0.2 0.2 {{}}")

# ports in subcircuit order
ports = [('ipin', 'IREF'), ('ipin', 'EN'), ('ipin', 'ITRIM3'), ('ipin', 'ITRIM2'), ('ipin', 'ITRIM1'),
         ('ipin', 'ITRIM0'), ('opin', 'VB1'), ('opin', 'VB3'), ('iopin', 'VDD'), ('iopin', 'VSS')]
for i, (kind, net) in enumerate(ports):
    lines.append(f'C {{{kind}.sym}} -700 {-1300 + 60 * i} 0 0 {{name=p{i + 1} lab={net}}}')

os.makedirs(os.path.dirname(OUT), exist_ok=True)
open(OUT, 'w').write('\n'.join(lines) + '\n')
print('wrote', OUT, len(devices), 'devices')
