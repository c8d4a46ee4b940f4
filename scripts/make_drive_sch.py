#!/usr/bin/env python3
"""Type out the driver-path schematics and symbols (clkbuf, retimer, swdrive) from scripts/drive_sizes.json."""
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drive_schematic import schematic, symbol

HERE = os.path.dirname(os.path.abspath(__file__))
outdir = sys.argv[1] if len(sys.argv) > 1 else "xschem"
S = json.load(open(sys.argv[2] if len(sys.argv) > 2 else os.path.join(HERE, "drive_sizes.json")))

def g(key, default):
    return S.get(key, default)

def ngof(w, fw=2.0):
    n = max(1, int(round(w / fw)))
    return n

def n(name, w, dn, gn, sn, l=0.13, ng=None):
    return ('n', name, w, l, ng or ngof(w), dn, gn, sn, 'VSS')

def p(name, w, dn, gn, sn, l=0.13, ng=None):
    return ('p', name, w, l, ng or ngof(w), dn, gn, sn, 'VDDA')

def inv(prefix, a, y, wn, wp, ln=0.13, lp=0.13):
    return [p('MP' + prefix, wp, y, a, 'VDDA', l=lp), n('MN' + prefix, wn, y, a, 'VSS', l=ln)]

cells = {}

# clock buffer
w = g('clk', {})
cells['olistep_clkbuf'] = dict(
    ports=[('ipin', 'CLK'), ('ipin', 'PD'), ('opin', 'CK'), ('iopin', 'VDDA'), ('iopin', 'VSS')],
    groups=[
        ('PD GATE', w.get('note_nor', ''), [
            p('MP1', w.get('nor_p', 4), 'N1', 'PD', 'VDDA'),
            p('MP2', w.get('nor_p', 4), 'CKG', 'CLK', 'N1'),
            n('MN1', w.get('nor_n', 1), 'CKG', 'CLK', 'VSS'),
            n('MN2', w.get('nor_npd', 0.5), 'CKG', 'PD', 'VSS')]),
        ('BUFFER', w.get('note_buf', ''),
            inv('3', 'CKG', 'CKI', w.get('i1n', 4), w.get('i1p', 4)) +
            inv('4', 'CKI', 'CKD', w.get('i2n', 8), w.get('i2p', 24), lp=w.get('i2l', 0.13))),
        ('WIRE ESTIMATE', 'CK line to 19 retimers, pi 100 fF 60 ohm 100 fF', [
            ('c', 'CW1', '100f', 'CKD', 'VSS'),
            ('r', 'RW1', '60', 'CKD', 'CK'),
            ('c', 'CW2', '100f', 'CK', 'VSS')]),
    ])

# retimer
w = g('ret', {})
cells['olistep_retimer'] = dict(
    ports=[('ipin', 'D'), ('ipin', 'CK'), ('ipin', 'PD'), ('opin', 'Q'), ('opin', 'QB'),
           ('iopin', 'VDDA'), ('iopin', 'VSS')],
    groups=[
        ('LOCAL CLOCK AND PD', w.get('note_clk', ''),
            inv('CK', 'CK', 'CKB', w.get('ckn', 0.4), w.get('ckp', 0.6)) +
            inv('PD', 'PD', 'PDB', 0.3, 0.3)),
        ('DATA GATE', w.get('note_gate', ''), [
            p('MG1', w.get('gp', 0.5), 'DG', 'D', 'VDDA'),
            p('MG2', w.get('gp', 0.5), 'DG', 'PDB', 'VDDA'),
            n('MG3', w.get('gn', 0.6), 'DG', 'D', 'G1'),
            n('MG4', w.get('gn', 0.6), 'G1', 'PDB', 'VSS')]),
        ('MASTER', w.get('note_master', ''), [
            n('MT1', w.get('t1', 0.5), 'DG', 'CKB', 'M'),
            p('MT2', w.get('t1', 0.5), 'DG', 'CK', 'M')] +
            inv('A', 'M', 'MB', w.get('man', 0.6), w.get('map', 0.9)) +
            inv('B', 'MB', 'X', w.get('mbn', 0.6), w.get('mbp', 0.9)) + [
            n('MT3', 0.3, 'X', 'CK', 'M'),
            p('MT4', 0.3, 'X', 'CKB', 'M')]),
        ('SLAVE', w.get('note_slave', ''), [
            n('MS1', w.get('sd', 1.5), 'SB', 'MB', 'F'),
            n('MS2', w.get('sd', 1.5), 'S', 'X', 'F'),
            n('MS3', w.get('sf', 2.0), 'F', 'CK', 'VSS')] +
            inv('K1', 'S', 'SB', w.get('kn', 0.3), w.get('kp', 0.3)) +
            inv('K2', 'SB', 'S', w.get('kn', 0.3), w.get('kp', 0.3)) + [
            p('MU1', w.get('up', 2.0), 'U1', 'X', 'VDDA'),
            p('MU2', w.get('up', 2.0), 'S', 'SB', 'U1'),
            p('MU3', w.get('up', 2.0), 'U2', 'MB', 'VDDA'),
            p('MU4', w.get('up', 2.0), 'SB', 'S', 'U2'),
            n('MR1', 0.3, 'S', 'PD', 'VSS'),
            p('MR2', 0.3, 'SB', 'PDB', 'VDDA')]),
        ('OUTPUT', w.get('note_out', ''),
            inv('Q', 'SB', 'Q', w.get('qn', 0.8), w.get('qp', 2.0), lp=w.get('ql', 0.13)) +
            inv('QB', 'S', 'QB', w.get('qn', 0.8), w.get('qp', 2.0), lp=w.get('ql', 0.13))),
    ])

# switch driver
w = g('drv', {})
headed = w.get('header', 0) > 0  # PD-gated header over each final PMOS
delayed = w.get('sense_l', 0) > 0  # rppd in series with each sense input

def sense_delay(x, sense):
    if not delayed:
        return []
    return [('k', 'RD' + x, w.get('sense_w', 0.5), w['sense_l'], sense, sense + 'D')]

def final_stage(x):
    rail = 'VV' + x if headed else 'VDDA'
    header = [p('MH' + x, w['header'], rail, 'PDD', 'VDDA')] if headed else []
    return header + [p('MPC' + x, w.get('cp', 24.0), 'G' + x, 'X' + x, rail, l=w.get('cl', 0.13)),
                     n('MNC' + x, w.get('cn', 10.0), 'G' + x, 'X' + x, 'VSS')]

def side(x, other_sense, data):
    sense = other_sense + 'D' if delayed else other_sense
    return [
        ('%s SIDE' % ('SWP' if x == 'P' else 'SWN'), w.get('note_' + x, ''),
            sense_delay(x, other_sense) +
            inv('Y' + x, sense, 'Y' + x, w.get('yn', 0.3), w.get('yp', 1.0), ln=w.get('yl', 0.13)) + [
            p('MX%s1' % x, w.get('xp', 4.0), 'H' + x, data, 'VDDA'),
            p('MX%s2' % x, w.get('xp', 4.0), 'X' + x, 'Y' + x, 'H' + x),
            p('MX%s5' % x, w.get('xpd', 0.5), 'X' + x, 'PDB', 'VDDA'),
            n('MX%s3' % x, w.get('xn', 3.0), 'X' + x, data, 'F'),
            n('MX%s4' % x, w.get('xyn', 0.5), 'X' + x, 'Y' + x, 'F')] +
            final_stage(x)),
    ]

if w.get('foot_stack', 0):
    foot = [n('MF1', w.get('foot', 10.0), 'F', 'PDB', 'FS'), n('MF2', w.get('foot', 10.0), 'FS', 'PDB', 'VSS')]
else:
    foot = [n('MF', w.get('foot', 10.0), 'F', 'PDB', 'VSS')]
cells['olistep_swdrive'] = dict(
    ports=[('ipin', 'D'), ('ipin', 'DB'), ('ipin', 'PD'), ('opin', 'SWP'), ('opin', 'SWN'),
           ('iopin', 'VDDA'), ('iopin', 'VSS')],
    groups=[
        ('POWER-DOWN', w.get('note_pd', ''),
            inv('PD', 'PD', 'PDB', w.get('pdn', 0.3), w.get('pdp', 0.6)) + foot +
            (inv('PDD', 'PDB', 'PDD', 0.3, 0.3) if headed else []))] +
        side('P', 'SENSEN', 'D') + side('N', 'SENSEP', 'DB') + [
        ('WIRE ESTIMATES', w.get('note_wire', ''), [
            ('c', 'CWP1', w.get('wc', '30f'), 'GP', 'VSS'),
            ('r', 'RWP', w.get('wr', '120'), 'GP', 'SWP'),
            ('c', 'CWP2', w.get('wc', '30f'), 'SWP', 'VSS'),
            ('c', 'CWN1', w.get('wc', '30f'), 'GN', 'VSS'),
            ('r', 'RWN', w.get('wr', '120'), 'GN', 'SWN'),
            ('c', 'CWN2', w.get('wc', '30f'), 'SWN', 'VSS'),
            ('r', 'RSP', w.get('rs', '400'), 'SWP', 'SENSEP'),
            ('c', 'CSP', w.get('cs', '15f'), 'SENSEP', 'VSS'),
            ('r', 'RSN', w.get('rs', '400'), 'SWN', 'SENSEN'),
            ('c', 'CSN', w.get('cs', '15f'), 'SENSEN', 'VSS')]),
    ])

for cell, body in cells.items():
    open(os.path.join(outdir, cell + '.sch'), 'w').write(schematic(cell, body['ports'], body['groups']))
    open(os.path.join(outdir, cell + '.sym'), 'w').write(symbol(cell, body['ports']))
