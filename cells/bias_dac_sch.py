#!/usr/bin/env python3
"""Type out bias_dac.sch from its device table"""
import argparse
import os

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument('--output', default=os.path.join(os.path.dirname(os.path.abspath(__file__)), 'bias_dac.sch'))
OUT = parser.parse_args().output

# sizes in um
unit_w, unit_l = 1.0, 4.0       # DAC unit
sw_w = 0.5                      # DAC switch finger
n_fixed, n_ref = 12, 20         # DAC fixed units, reference units (fixed plus the reset code)
pu_w, pu_l = 8.0, 2.0           # PMOS mirror unit
n_pd, n_p1, n_p3 = 10, 38, 82   # PMOS diode and replica feeds, in units
n_cas = 10                      # DAC cascode fingers
cas_w, cas_l = 4.0, 0.3         # DAC cascode finger
finger_w, rep_l = 5.0, 0.13     # finger of M1, M2 and M3
n_rep = 2                       # fingers in each replica of M1 and M3
rf1 = (0.5, 12.0)               # rppd w, l
rf3 = (0.5, 16.0)
cf1 = (30.0, 30.0)              # cap_cmim w, l
cf3 = (30.0, 30.0)
rcb = (0.5, 150.0)              # rhigh w, l

def um(x):
    s = ('%.4f' % x).rstrip('0').rstrip('.')
    return s + 'u'

NMOS = 'sg13g2_pr/sg13_lv_nmos.sym'
PMOS = 'sg13g2_pr/sg13_lv_pmos.sym'
RPPD = 'sg13g2_pr/rppd.sym'
CMIM = 'sg13g2_pr/cap_cmim.sym'
RHIGH = 'sg13g2_pr/rhigh.sym'
PIN_OFF = {
    NMOS: {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    PMOS: {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    RPPD: {'P': (0, -30), 'M': (0, 30)},
    RHIGH: {'P': (0, -30), 'M': (0, 30)},
    CMIM: {'P': (0, -30), 'M': (0, 30)},
}

devices = []

def mos(name, sym, x, y, d, gt, s, b, w, l, ng, why):
    devices.append(dict(name=name, sym=sym, x=x, y=y, pins={'D': d, 'G': gt, 'S': s, 'B': b},
                        attr=f'name={name} l={um(l)} w={um(w)} ng={ng} m=1 model={os.path.basename(sym)[:-4]} spiceprefix=X',
                        why=why))

def res(name, x, y, a, b, w, l, why):
    devices.append(dict(name=name, sym=RPPD, x=x, y=y, pins={'P': a, 'M': b},
                        attr=f'name={name} w={um(w)} l={um(l)} model=rppd body=VSS spiceprefix=X b=0 m=1',
                        why=why))

def cap(name, x, y, a, b, w, l, why):
    devices.append(dict(name=name, sym=CMIM, x=x, y=y, pins={'P': a, 'M': b},
                        attr=f'name={name} model=cap_cmim w={um(w)} l={um(l)} m=1 spiceprefix=X',
                        why=why))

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
        'one 0.5u finger a unit, so every unit\nsees the same switch drop')
    x += 900

# common cascode and its bias stack
mos('MCAS', NMOS, 4500, -200, 'PG', 'VC', 'SUM', 'VSS', n_cas * cas_w, cas_l, n_cas,
    'holds SUM near the diode voltage of MREF,\nso the DAC ratio stays within -2.7% to +0.8%\nover the corners; 10 copies of MC2')
mos('MPC', PMOS, 4500, -1300, 'VC', 'PG', 'VDD', 'VDD', pu_w, pu_l, 1,
    'one PMOS unit: IDAC/10 into the stack')
mos('MENC', PMOS, 5400, -1300, 'RT', 'ENB', 'VDD', 'VDD', 0.5, 0.13, 1, 'cuts RCB when disabled')
devices.append(dict(name='RCB', sym=RHIGH, x=5400, y=-1050, pins={'P': 'RT', 'M': 'VC'},
                    attr=f'name=RCB w={um(rcb[0])} l={um(rcb[1])} model=rhigh body=VSS spiceprefix=X b=0 m=1',
                    why='about 440k: 1 uA start-up current,\nwithout it VC and the DAC can rest at zero'))
mos('MC2', NMOS, 4500, -800, 'VC', 'VC', 'YB', 'VSS', cas_w, cas_l, 1,
    'MCAS density at IDAC/10')
mos('MOFFC', NMOS, 5400, -800, 'VC', 'ENB', 'VSS', 'VSS', 0.5, 0.13, 1,
    'clears VC when disabled, so every\nstart-up begins from the same state')
mos('MB2', NMOS, 4500, -500, 'YB', 'YB', 'VSS', 'VSS', 2 * unit_w, unit_l, 2,
    'two DAC units at IDAC/10: YB copies\nthe diode voltage of MREF')

# PMOS mirror to the replicas
mos('MPD', PMOS, 0, 500, 'PG', 'PG', 'VDD', 'VDD', n_pd * pu_w, pu_l, n_pd,
    '10 units of 8u/2u, 5 uA each: low Vov\nleaves MP3 in saturation at ss_1v08_m40c,\nL=2u for output resistance')
mos('MOFFP', PMOS, 900, 500, 'PG', 'ENI', 'VDD', 'VDD', 1.0, 0.13, 1, 'pulls PG to VDD when disabled')
mos('MP1', PMOS, 1800, 500, 'R1', 'PG', 'VDD', 'VDD', n_p1 * pu_w, pu_l, n_p1,
    '38 units: 190 uA into MR1 at code 8')
mos('MP3', PMOS, 2700, 500, 'R3', 'PG', 'VDD', 'VDD', n_p3 * pu_w, pu_l, n_p3,
    '82 units: 410 uA into MR3 at code 8,\nset for 13.3 mA from the supply at\ntt_1v20_27c')

# replicas of M1, M2 and M3
mos('MR2', NMOS, 1800, 850, 'R1', 'VDD', 'R1DRAIN', 'VSS', finger_w, rep_l, 1,
    'one 5u finger of M2 at its density, gate on\nVDD like M2, so MR1 sees the drain voltage\nof M1 at every corner')
mos('MR1', NMOS, 1800, 1150, 'R1DRAIN', 'R1', 'VSS', 'VSS', n_rep * finger_w, rep_l, n_rep,
    'two whole 5u fingers of M1, L=0.13u, at its\ndensity: 3.4 mV threshold sigma, and M1\n'
    'carries 32 times MR1 within -2% to +4%\nover the corners')
mos('MR3', NMOS, 2700, 1150, 'R3', 'R3', 'VSS', 'VSS', n_rep * finger_w, rep_l, n_rep,
    'two whole 5u fingers of M3, L=0.13u: M3 runs\n1% to 11% above this density over the\n'
    'corners, since its drain sits above its gate')

# output filters and shutdown
res('RF1', 1800, 1550, 'R1', 'VB1', rf1[0], rf1[1],
    '6.4k: with 1/gm of MR1, CF1 and the 2.5 pF\nbehind Rb1 set the start-up of VB1')
cap('CF1', 1800, 1800, 'VB1', 'VSS', cf1[0], cf1[1], '1.35 pF, 0.15 nV/rtHz left at 1.8 GHz')
mos('MOFF1', NMOS, 1800, 2050, 'VB1', 'ENB', 'VSS', 'VSS', 1.0, 0.13, 1, 'clears VB1 and CF1 when disabled')
res('RF3', 2700, 1550, 'R3', 'VB3', rf3[0], rf3[1],
    '8.5k: M3 gate load is lighter, so a\nlarger R for the same settling as VB1')
cap('CF3', 2700, 1800, 'VB3', 'VSS', cf3[0], cf3[1], '1.35 pF, same as CF1')
mos('MOFF3', NMOS, 2700, 2050, 'VB3', 'ENB', 'VSS', 'VSS', 1.0, 0.13, 1, 'clears VB3 and CF3 when disabled')

lines = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
         'T {bias_dac, typed out by bias_dac_sch.py} -800 -1800 0 0 0.8 0.8 {}',
         'T {enable buffers} 0 -1450 0 0 0.4 0.4 {}',
         'T {reference diode and binary DAC} 0 -750 0 0 0.4 0.4 {}',
         'T {DAC cascode and its bias} 4500 -1450 0 0 0.4 0.4 {}',
         'T {PMOS mirror, replicas and filters} 0 380 0 0 0.4 0.4 {}']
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
        if dev['sym'] in (RPPD, CMIM, RHIGH):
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
