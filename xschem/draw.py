#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw.py  types out the bhal schematics and symbols
# -----------------------------------------------------------------------------

# The .sch and .sym files beside this script are its output. Change a size or
# a net here and run it again (python3 xschem/draw.py), then netlist.

import os, sys

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
VER = 'v {xschem version=3.4.7 file_version=1.2\n}\n'
RULE = '-' * 60

KIT = {
    'pl': ('sky130_fd_pr/pfet_01v8_lvt.sym', 'pfet_01v8_lvt', 'p'),
    'p':  ('sky130_fd_pr/pfet_01v8.sym', 'pfet_01v8', 'p'),
    'nl': ('sky130_fd_pr/nfet_01v8_lvt.sym', 'nfet_01v8_lvt', 'n'),
    'n':  ('sky130_fd_pr/nfet_01v8.sym', 'nfet_01v8', 'n'),
}

# symbol pins: name, side, dir
SYMS = {
    'bhal_load': [('S', 'l', 'inout'), ('X', 'r', 'inout'), ('VCTL', 'l', 'in'),
                  ('VDD', 't', 'inout'), ('VSS', 'b', 'inout')],
    'bhal_ota': [('VDD', 't', 'inout'), ('VSS', 'b', 'inout'), ('INP', 'l', 'in'),
                 ('INN', 'l', 'in'), ('OUT', 'r', 'out'), ('VBP', 'l', 'in'),
                 ('VBPC', 'l', 'in'), ('VBNC', 'l', 'in'), ('VCTL', 'l', 'in')],
    'bhal_servo': [('VDD', 't', 'inout'), ('VSS', 'b', 'inout'), ('INP', 'l', 'in'),
                   ('INN', 'l', 'in'), ('OUT', 'r', 'out'), ('VBP', 'l', 'in')],
    'bhal_replica': [('VDD', 't', 'inout'), ('VSS', 'b', 'inout'), ('VCM', 'l', 'in'),
                     ('VREF', 'l', 'in'), ('VBP', 'l', 'in'), ('VBN', 'l', 'in'),
                     ('VCTL', 'r', 'out')],
    'bhal_bias': [('VDD', 't', 'inout'), ('VSS', 'b', 'inout'), ('IREF', 'l', 'in'),
                  ('TRIM3', 'l', 'in'), ('TRIM2', 'l', 'in'), ('TRIM1', 'l', 'in'),
                  ('TRIM0', 'l', 'in'), ('VBP', 'r', 'out'), ('VBPC', 'r', 'out'),
                  ('VBNC', 'r', 'out'), ('VBN', 'r', 'out')],
}
DESC = {
    'bhal_load': 'VCTL tuned pseudo-resistor between two nodes',
    'bhal_ota': 'degenerated transconductor for the gm-C filter',
    'bhal_servo': 'servo amplifier of the VCTL tuning loop',
    'bhal_replica': 'replica load and VCTL tuning loop',
    'bhal_bias': 'trimmed bias currents and cascode voltages',
}
HALF_W = 70


def sym_geometry(cell):
    pins = SYMS[cell]
    left = [p for p in pins if p[1] == 'l']
    right = [p for p in pins if p[1] == 'r']
    rows = max(len(left), len(right), 2)
    half_h = rows * 10 + 20
    pos = {}
    for side, group, x in (('l', left, -HALF_W - 20), ('r', right, HALF_W + 20)):
        top = -(len(group) - 1) * 10
        for i, p in enumerate(group):
            pos[p[0]] = (x, top + 20 * i)
    for p in pins:
        if p[1] == 't':
            pos[p[0]] = (0, -half_h - 20)
        elif p[1] == 'b':
            pos[p[0]] = (0, half_h + 20)
    return pos, half_h


def write_sym(cell):
    pins = SYMS[cell]
    pos, half_h = sym_geometry(cell)
    s = ['v {xschem version=3.4.7 file_version=1.2',
         '* ' + RULE, f'* {cell}.sym  {DESC[cell]}', '* ' + RULE, '}',
         'G {}', 'K {type=subcircuit', 'format="@name @pinlist @symname"',
         'template="name=x1"', '}', 'V {}', 'S {}', 'E {}']
    lines, boxes, texts = [], [], []
    for name, side, d in pins:
        x, y = pos[name]
        boxes.append(f'B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={d}}}')
        if side == 'l':
            lines.append(f'L 4 {x} {y} {x + 20} {y} {{}}')
            texts.append(f'T {{{name}}} {x + 25} {y - 6} 0 0 0.2 0.2 {{}}')
        elif side == 'r':
            lines.append(f'L 4 {x - 20} {y} {x} {y} {{}}')
            texts.append(f'T {{{name}}} {x - 25} {y - 6} 0 1 0.2 0.2 {{}}')
        elif side == 't':
            lines.append(f'L 4 {x} {y} {x} {y + 20} {{}}')
            texts.append(f'T {{{name}}} {x + 5} {y + 22} 0 0 0.2 0.2 {{}}')
        else:
            lines.append(f'L 4 {x} {y - 20} {x} {y} {{}}')
            texts.append(f'T {{{name}}} {x + 5} {y - 34} 0 0 0.2 0.2 {{}}')
    for x1, y1, x2, y2 in ((-HALF_W, -half_h, HALF_W, -half_h), (HALF_W, -half_h, HALF_W, half_h),
                           (HALF_W, half_h, -HALF_W, half_h), (-HALF_W, half_h, -HALF_W, -half_h)):
        lines.append(f'L 4 {x1} {y1} {x2} {y2} {{}}')
    texts.append(f'T {{@symname}} {-HALF_W + 5} {half_h + 5} 0 0 0.25 0.25 {{}}')
    texts.append(f'T {{@name}} {-HALF_W + 5} {-half_h - 20} 0 0 0.25 0.25 {{}}')
    s += lines + boxes + texts
    with open(os.path.join(OUT, cell + '.sym'), 'w') as f:
        f.write('\n'.join(s) + '\n')


class Sheet:
    def __init__(self, cell):
        self.cell = cell
        self.items = []
        self.labels = 0
        self.text(f'{RULE}\n{cell}.sch  {DESC[cell]}\n{RULE}', 0, -160, 0.4)
        self.text('typed out by xschem/draw.py', 0, -60, 0.25, 8)

    def text(self, t, x, y, size=0.3, layer=None):
        prop = f'layer={layer}' if layer is not None else ''
        self.items.append(f'T {{{t}}} {x} {y} 0 0 {size} {size} {{{prop}}}')

    def title(self, t, x, y):
        self.text(t, x, y, 0.5, 4)

    def reason(self, t, x, y):
        self.text(t, x - 90, y + 70, 0.25, 8)

    def wire(self, net, x1, y1, x2, y2):
        self.items.append(f'N {x1} {y1} {x2} {y2} {{lab={net}}}')

    def stub(self, net, x, y, dx, dy, right=True):
        self.wire(net, x, y, x + dx, y + dy)
        self.label(net, x + dx, y + dy, right)

    def label(self, net, x, y, right):
        self.labels += 1
        flip = 1 if right else 0
        self.items.append(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}')

    def vlabel(self, net, x, y, up):
        self.labels += 1
        rot = 3 if up else 1
        self.items.append(f'C {{lab_pin.sym}} {x} {y} {rot} 1 {{name=l{self.labels} sig_type=std_logic lab={net}}}')

    def fet(self, kind, name, d, g, s, b, w, l, x, y, nf=1, why=None):
        sym, model, pol = KIT[kind]
        self.items.append(
            f'C {{{sym}}} {x} {y} 0 0 {{name={name}\nL={l}\nW={w}\nnf={nf}\nmult=1\n'
            "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
            "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
            "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
            "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
            "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
            f'sa=0 sb=0 sd=0\nmodel={model}\nspiceprefix=X\n}}')
        dy = 30 if pol == 'p' else -30
        self.stub(d, x + 20, y + dy, 0, dy * 2 // 3)
        self.stub(s, x + 20, y - dy, 0, -dy * 2 // 3)
        self.label(g, x - 20, y, False)
        self.stub(b, x + 20, y, 110, 0)
        if why:
            self.reason(why, x, y)

    def mim(self, name, top, bottom, w, l, x, y, why=None):
        self.items.append(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 '
                          f'{{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}')
        self.stub(top, x, y - 30, 0, -20)
        self.stub(bottom, x, y + 30, 0, 20)
        if why:
            self.reason(why, x, y)

    def capa(self, name, top, value, x, y):
        self.items.append(f'C {{capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue={value}\n'
                          'footprint=1206\ndevice="ceramic capacitor"}')
        self.stub(top, x, y - 30, 0, -20)
        self.stub('VSS', x, y + 30, 0, 20)

    def sub(self, cell, name, nets, x, y, why=None):
        self.items.append(f'C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}')
        pos, half_h = sym_geometry(cell)
        for (pin, side, _), net in zip(SYMS[cell], nets):
            px, py = pos[pin]
            if side in 'lr':
                self.label(net, x + px, y + py, side == 'r')
            else:
                self.stub(net, x + px, y + py, 0, -20 if side == 't' else 20)
        if why:
            self.text(why, x - HALF_W, y + half_h + 55, 0.25, 8)

    def ports(self, x, y):
        self.title('ports', x - 60, y - 80)
        kinds = {'in': 'ipin', 'out': 'opin', 'inout': 'iopin'}
        for i, (pin, _, d) in enumerate(SYMS[self.cell]):
            self.items.append(f'C {{{kinds[d]}.sym}} {x} {y + 40 * i} 0 0 {{name=p{i + 1} lab={pin}}}')

    def write(self):
        with open(os.path.join(OUT, self.cell + '.sch'), 'w') as f:
            f.write(VER + 'G {}\nK {}\nV {}\nS {}\nE {}\n' + '\n'.join(self.items) + '\n')


COL = 440
ROW = 200


def load():
    sh = Sheet('bhal_load')
    sh.ports(60, 100)
    x0, y0 = 400, 100
    sh.title('loads', x0 - 100, y0 - 100)
    sh.fet('pl', 'MA', 'X', 'GA', 'S', 'S', 1, 5, x0, y0)
    sh.fet('pl', 'MB', 'S', 'GB', 'X', 'X', 1, 5, x0, y0 + ROW,
           why='W/L 0.2, triode near Vds 0')
    x = x0 + COL
    sh.title('gate diodes', x - 100, y0 - 100)
    sh.fet('pl', 'DA1', 'GA', 'GA', 'DA', 'S', 0.42, 20, x, y0)
    sh.fet('pl', 'DA2', 'DA', 'GA', 'S', 'S', 0.42, 20, x, y0 + ROW,
           why='2 x L20 stack, diode at 6 nA')
    x += COL
    sh.fet('pl', 'DB1', 'GB', 'GB', 'DB', 'X', 0.42, 20, x, y0)
    sh.fet('pl', 'DB2', 'DB', 'GB', 'X', 'X', 0.42, 20, x, y0 + ROW,
           why='mirror of the A side')
    x += COL
    sh.title('gate sinks', x - 100, y0 - 100)
    sh.fet('nl', 'NA', 'GA', 'VCTL', 'VSS', 'VSS', 2, 5, x, y0)
    sh.fet('nl', 'NB', 'GB', 'VCTL', 'VSS', 'VSS', 2, 5, x, y0 + ROW,
           why='6 nA sink, W/L 0.4 keeps VCTL low')
    sh.write()


def ota():
    sh = Sheet('bhal_ota')
    sh.ports(60, 100)
    x, y0 = 400, 100
    sh.title('tails', x - 100, y0 - 100)
    sh.fet('p', 'T1A', 'SP', 'VBP', 'VDD', 'VDD', 7.5, 14, x, y0)
    sh.fet('p', 'T1B', 'SP', 'VBP', 'VDD', 'VDD', 7.5, 14, x, y0 + ROW)
    sh.fet('p', 'T2A', 'SN', 'VBP', 'VDD', 'VDD', 7.5, 14, x, y0 + 2 * ROW)
    sh.fet('p', 'T2B', 'SN', 'VBP', 'VDD', 'VDD', 7.5, 14, x, y0 + 3 * ROW,
           why='2 units of 7.5/14, WL 210 um2')
    x += COL
    sh.title('input pair', x - 100, y0 - 100)
    sh.fet('pl', 'M1', 'D1', 'INP', 'SP', 'SP', 48, 4.8, x, y0, nf=4)
    sh.fet('pl', 'M2', 'D2', 'INN', 'SN', 'SN', 48, 4.8, x, y0 + ROW, nf=4,
           why='W/L 10 lifts SP for the load gates')
    sh.text('wells at own sources', x - 90, y0 + ROW + 90, 0.25, 8)
    x += COL
    sh.title('degeneration', x - 100, y0 - 100)
    sh.sub('bhal_load', 'XL1', ['SP', 'X', 'VCTL', 'VDD', 'VSS'], x, y0 + 20)
    sh.sub('bhal_load', 'XL2', ['SN', 'X', 'VCTL', 'VDD', 'VSS'], x, y0 + ROW + 20,
           why='SP to SN resistance sets gm')
    sh.mim('CX', 'X', 'VSS', 31, 31, x, y0 + 2 * ROW + 40)
    sh.reason('2 pF shunts X at 1 MHz', x, y0 + 2 * ROW + 40)
    x += COL
    sh.title('input mirrors', x - 100, y0 - 100)
    for k, (d, g) in enumerate((('D1', 'D1'), ('D2', 'D2'))):
        xx = x + k * COL
        c = f'C{k + 1}'
        sh.fet('nl', f'N{k + 1}C', d, 'VBNC', c, 'VSS', 5, 2, xx, y0,
               why='cascode, Vds of N1 equals N4' if k == 0 else None)
        sh.fet('nl', f'N{k + 1}', c, g, 'VSS', 'VSS', 20, 10, xx, y0 + ROW,
               why='W/L 2, low Vgs for input Vsd at fs hot' if k == 0 else None)
    x += 2 * COL
    sh.title('cross mirror', x - 100, y0 - 100)
    sh.fet('nl', 'N3C', 'P1', 'VBNC', 'C3', 'VSS', 5, 2, x, y0)
    sh.fet('nl', 'N3', 'C3', 'D2', 'VSS', 'VSS', 20, 10, x, y0 + ROW,
           why='copy of D2 into P1')
    x += COL
    sh.title('pmos mirror', x - 100, y0 - 100)
    sh.fet('p', 'P1', 'PD', 'P1', 'VDD', 'VDD', 14, 14, x, y0,
           why='WL 196 um2, matches tails')
    sh.fet('p', 'P1C', 'P1', 'VBPC', 'PD', 'VDD', 5, 2, x, y0 + ROW,
           why='cascode, Vds of P1 equals P2')
    x += COL
    sh.title('output', x - 100, y0 - 100)
    sh.fet('p', 'P2', 'PC', 'P1', 'VDD', 'VDD', 14, 14, x, y0)
    sh.fet('p', 'P3', 'OUT', 'VBPC', 'PC', 'VDD', 5, 2, x, y0 + ROW)
    sh.fet('nl', 'N4C', 'OUT', 'VBNC', 'NC', 'VSS', 5, 2, x, y0 + 2 * ROW)
    sh.fet('nl', 'N4', 'NC', 'D1', 'VSS', 'VSS', 20, 10, x, y0 + 3 * ROW,
           why='cascoded output, D2 minus D1 current')
    x += COL
    sh.title('wire loads', x - 100, y0 - 100)
    sh.text('wire load estimate', x - 90, y0 + 2 * ROW + 70, 0.25, 8)
    for k, (net, val) in enumerate((('SP', '5f'), ('SN', '5f'), ('X', '5f'),
                                    ('D1', '3f'), ('D2', '3f'), ('P1', '3f'))):
        sh.capa(f'CW{net}', net, val, x + (k // 3) * 200, y0 + (k % 3) * ROW)
    sh.write()


def servo():
    sh = Sheet('bhal_servo')
    sh.ports(60, 100)
    x, y0 = 400, 100
    sh.title('tail', x - 100, y0 - 100)
    sh.fet('p', 'TS', 'TS', 'VBP', 'VDD', 'VDD', 3.5, 14, x, y0,
           why='quarter of PD, 70 nA')
    x += COL
    sh.title('input pair', x - 100, y0 - 100)
    sh.fet('pl', 'M1', 'D1', 'INP', 'TS', 'TS', 10, 2, x, y0)
    sh.fet('pl', 'M2', 'OUT', 'INN', 'TS', 'TS', 10, 2, x + COL, y0,
           why='weak inversion, gm 1 uS')
    x += 2 * COL
    sh.title('mirror load', x - 100, y0 - 100)
    sh.fet('nl', 'N1', 'D1', 'D1', 'VSS', 'VSS', 8, 4, x, y0)
    sh.fet('nl', 'N2', 'OUT', 'D1', 'VSS', 'VSS', 8, 4, x + COL, y0,
           why='W/L 2, D1 near VCTL')
    sh.write()


def replica():
    sh = Sheet('bhal_replica')
    sh.ports(60, 100)
    x, y0 = 400, 100
    sh.title('replica load', x - 100, y0 - 100)
    sh.fet('p', 'TR', 'RA', 'VBP', 'VDD', 'VDD', 7.5, 14, x, y0,
           why='one unit, I_T / 2')
    sh.sub('bhal_load', 'XLR0', ['RA', 'R1', 'VCTL', 'VDD', 'VSS'], x, y0 + ROW + 20)
    sh.sub('bhal_load', 'XLR1', ['R1', 'RB', 'VCTL', 'VDD', 'VSS'], x, y0 + 2 * ROW + 20,
           why='two loads, as SP to SN')
    x += COL
    sh.fet('pl', 'MFB', 'RBD', 'VCM', 'RB', 'RB', 5.6, 4.8, x, y0,
           why='density 4.3 x MFA, Gm = I_T / dV')
    sh.fet('nl', 'NDB', 'RBD', 'RBD', 'VSS', 'VSS', 5, 20, x, y0 + ROW,
           why='half of N1, same Vsd as M1')
    x += COL
    sh.title('reference arm', x - 100, y0 - 100)
    sh.fet('p', 'TA', 'SA', 'VBP', 'VDD', 'VDD', 7.5, 14, x, y0,
           why='matches TR current')
    sh.fet('pl', 'MFA', 'SAD', 'VREF', 'SA', 'SA', 24, 4.8, x, y0 + ROW, nf=2,
           why='SA one Vsg above VREF')
    x += COL
    sh.fet('nl', 'NDA', 'SAD', 'SAD', 'VSS', 'VSS', 5, 20, x, y0 + ROW,
           why='same diode as NDB')
    x += COL
    sh.title('followers', x - 100, y0 - 100)
    sh.fet('nl', 'FP', 'VDD', 'RA', 'FP', 'VSS', 4, 4, x, y0)
    sh.fet('nl', 'SP', 'FP', 'VBN', 'VSS', 'VSS', 16, 8, x, y0 + ROW,
           why='follower sink, 245 nA')
    x += COL
    sh.fet('nl', 'FN', 'VDD', 'SA', 'FN', 'VSS', 4, 4, x, y0,
           why='shift RA, SA down 0.54 V')
    sh.fet('nl', 'SN', 'FN', 'VBN', 'VSS', 'VSS', 16, 8, x, y0 + ROW)
    x += COL
    sh.title('servo', x - 100, y0 - 100)
    sh.sub('bhal_servo', 'XS', ['VDD', 'VSS', 'FP', 'FN', 'VCTL', 'VBP'], x, y0 + 20,
           why='drives VCTL until RA = SA')
    sh.mim('CC', 'VCTL', 'VSS', 30, 30, x, y0 + 2 * ROW + 40,
           why='1.8 pF, dominant pole of loop')
    x += COL
    sh.title('wire loads', x - 100, y0 - 100)
    sh.text('wire load estimate', x - 90, y0 + 2 * ROW + 70, 0.25, 8)
    for k, (net, val) in enumerate((('RA', '5f'), ('RB', '5f'), ('SA', '5f'),
                                    ('FP', '3f'), ('FN', '3f'))):
        sh.capa(f'CW{net}', net, val, x + (k // 3) * 200, y0 + (k % 3) * ROW)
    sh.write()


def bias():
    sh = Sheet('bhal_bias')
    sh.ports(60, 100)
    x, y0 = 400, 100
    sh.title('reference', x - 100, y0 - 100)
    sh.fet('nl', 'MCI[44:0]', 'IREF', 'VBNC', 'NI', 'VSS', 1, 2, x, y0,
           why='cascode units, Vds of MI equals MO')
    sh.fet('nl', 'MI[44:0]', 'NI', 'IREF', 'VSS', 'VSS', 2, 16, x, y0 + ROW,
           why='45 units of 2/16, 6 nA each')
    x += COL
    sh.title('VBP sink', x - 100, y0 - 100)
    sh.fet('nl', 'MC0[37:0]', 'VBP', 'VBNC', 'O0', 'VSS', 1, 2, x, y0)
    sh.fet('nl', 'MO0[37:0]', 'O0', 'IREF', 'VSS', 'VSS', 2, 16, x, y0 + ROW,
           why='38 units, base current before trim')
    x += COL
    sh.title('trim segments', x - 100, y0 - 100)
    for k, (unit, n) in enumerate(((1, 1), (2, 2), (3, 4), (4, 8))):
        xx = x + k * COL
        array = '' if n == 1 else f'[{n - 1}:0]'
        sh.fet('n', f'MS{unit}', 'VBP', f'TRIM{unit - 1}', f'S{unit}', 'VSS', 1, 0.5, xx, y0,
               why='switch, Ron small against unit' if k == 0 else None)
        sh.fet('nl', f'MC{unit}{array}', f'S{unit}', 'VBNC', f'O{unit}', 'VSS', 1, 2, xx, y0 + ROW)
        sh.fet('nl', f'MO{unit}{array}', f'O{unit}', 'IREF', 'VSS', 'VSS', 2, 16, xx, y0 + 2 * ROW,
               why=f'{n} unit{"s" if n > 1 else ""}, binary weight')
    x += 4 * COL
    sh.title('VBP diode', x - 100, y0 - 100)
    sh.fet('p', 'PDA', 'VBP', 'VBP', 'VDD', 'VDD', 7.5, 14, x, y0)
    sh.fet('p', 'PDB', 'VBP', 'VBP', 'VDD', 'VDD', 7.5, 14, x, y0 + ROW,
           why='2 units, as each OTA tail')
    x += COL
    sh.title('cascode bias', x - 100, y0 - 100)
    sh.fet('nl', 'NPC[10:0]', 'VBPC', 'IREF', 'VSS', 'VSS', 2, 16, x, y0 + 2 * ROW,
           why='11 units, 66 nA')
    sh.fet('p', 'DPC1', 'VBPC', 'VBPC', 'DP', 'VDD', 1, 20, x, y0 + ROW)
    sh.fet('p', 'DPC2', 'DP', 'VBPC', 'VDD', 'VDD', 1, 20, x, y0,
           why='2 x L20 stack, VDD - 1.25 V')
    x += COL
    sh.fet('p', 'PN2', 'QN', 'VBPC', 'VDD', 'VDD', 1, 20, x, y0)
    sh.fet('p', 'PN1', 'VBNC', 'VBPC', 'QN', 'VDD', 1, 20, x, y0 + ROW,
           why='copy of DPC stack, no loop via VBP')
    sh.fet('nl', 'DNC', 'VBNC', 'VBNC', 'VSS', 'VSS', 0.42, 20, x, y0 + 2 * ROW,
           why='narrow diode sets VBNC')
    sh.text('VBNC is fed from IREF alone, so the cascoded\nmirror cannot hold itself off at power-up', x - 90, y0 + 3 * ROW, 0.25, 8)
    x += COL
    sh.title('level shift', x - 100, y0 - 100)
    sh.fet('p', 'PV', 'VBN', 'VBP', 'VDD', 'VDD', 3.5, 14, x, y0,
           why='quarter of PD, 70 nA')
    sh.fet('nl', 'DVN[7:0]', 'VBN', 'VBN', 'VSS', 'VSS', 2, 16, x, y0 + ROW,
           why='8 units, VBN for follower sinks')
    sh.write()


if __name__ == '__main__':
    os.makedirs(OUT, exist_ok=True)
    for c in SYMS:
        write_sym(c)
    load(); ota(); servo(); replica(); bias()
