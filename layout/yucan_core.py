#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, 'build', 'layout')
PDK = os.environ.get('PDK_ROOT', '/opt/pdk')
MAGICRC = os.path.join(PDK, 'sky130A', 'libs.tech', 'magic', 'sky130A.magicrc')
TECH = os.path.join(PDK, 'sky130A', 'libs.tech', 'magic', 'sky130A.tech')
TOP = 'yucan_core'
GRID = 200  # Magic internal units per um


# GENERATORS

def nfet(w, l, nf, kind='nfet_01v8'):
    return ('sky130_fd_pr__' + kind, f'w {w} l {l} nf {nf} viagr 100')


def pfet(w, l, nf):
    return nfet(w, l, nf, 'pfet_01v8')


def mim(w, l, nx=1, ny=1):
    return ('sky130_fd_pr__cap_mim_m3_1', f'w {w} l {l} nx {nx} ny {ny}')


def poly(w, l):
    return ('sky130_fd_pr__res_high_po_' + {0.35: '0p35', 0.69: '0p69', 1.41: '1p41'}[w], f'w {w} l {l} viagr 100')


def generic(w, l):
    return ('sky130_fd_pr__res_generic_po', f'w {w} l {l} viagr 100')


# PLACEMENT
# Rows from the bottom up. Each entry is instance, generator, terminals, and x: a number places the
# outline's left edge there, None packs it 3 um after the entry before. A terminal is BAR:NET, where a MOS
# has top and bottom (its even and odd fingers' bars, leaving up and down), bar (every finger, leaving as
# dir), gate and body (with dir); a resistor has head_up, head_down and body; a MIM bank has plate
# (top plate columns) and base (bottom plate strips). Terminals leave into the channel above or below
# the row. Entries marked in SPECIAL are drawn with their own wiring further down.

ROWS = [
    ('field', (0, 0), [
        ('xbias_xrf', mim(30, 30, 11, 3), 'plate_up:VRF base_up:VSS', 0),
        ('xbias_xrn', mim(30, 30, 11, 3), 'plate_up:VRN base_up:VSS', None),
        ('xbias_xdmp', mim(30, 30, 6, 2), 'plate_up:VDD base_up:dmp', None),
        ('xbias_xrdmp', generic(20, 1), 'head_up:dmp head_down:VSS body_down:VSS', None),
        ('xbias_xrrf', generic(4, 2.5), 'head_up:VRF head_down:VDD body_down:VSS', None),
        ('xbias_xrrn', generic(4, 2.5), 'head_up:VRN head_down:VDD body_down:VSS', None),
        ('xnotch_xrsw1', poly(0.35, 170), 'head_up:vsw head_down:VDD body_down:VSS', None),
        ('xnotch_xrsw2', poly(0.35, 10), 'head_up:vsw head_down:VSS body_down:VSS', None),
        ('xnotch_xcsw', mim(30, 30), 'plate_up:vsw base_up:VSS', None),
        ('xnotch_xrvt', poly(0.35, 60), 'head_up:vtf head_down:VTUNE body_down:VSS', None),
        ('xnotch_xrvh', poly(0.35, 51), 'head_up:vtf head_down:VDD body_down:VSS', None),
        ('xnotch_xrvl', poly(0.35, 58), 'head_up:vtf head_down:VSS body_down:VSS', None),
        ('xnotch_xcvt', mim(30, 30, 5, 1), 'plate_up:vtf base_up:VSS', None),
    ]),
    ('bias', (0, 0), [
        ('xbias_xdump0', pfet(5, 1, 1), 'bar_down:VDD gate_up:VDD body_up:VDD', 0),
        ('xbias_xp0', pfet(5, 1, 4), 'top:IREF gate_up:IREF bottom:VDD body_down:VDD', None),
        ('xbias_xp1', pfet(5, 1, 4), 'top:vg1 gate_up:IREF bottom:VDD body_down:VDD', None),
        ('xbias_xp3', pfet(5, 1, 4), 'top:ibuf gate_up:IREF bottom:VDD body_down:VDD', None),
        ('xbias_xdump1', pfet(5, 1, 1), 'bar_down:VDD gate_up:VDD body_up:VDD', None),
        ('xbias_xdumr0', pfet(20, 1, 1), 'bar_down:VDD gate_up:VDD body_up:VDD', None),
        ('xbias_xpr', pfet(20, 1, 1), 'top:pgate gate_up:pgate bottom:VDD body_down:VDD', None),
        ('xbias_xpm', pfet(20, 1, 1), 'top:ngate gate_up:pgate bottom:VDD body_down:VDD', None),
        ('xbias_xpt', pfet(20, 1, 6), 'top:ITAIL gate_up:pgate bottom:VDD body_down:VDD', None),
        ('xbias_xdumr1', pfet(20, 1, 1), 'bar_down:VDD gate_up:VDD body_up:VDD', None),
        ('xbias_xsp', pfet(1, 4, 1), 'top:start gate_up:IREF bottom:VDD body_down:VDD', None),
        ('xbias_xdumn0', nfet(32, 2, 1), 'bar_down:VSS gate_up:VSS body_up:VSS', None),
        ('xbias_xnu', nfet(32, 2, 1), 'top:ngate gate_up:ngate bottom:VSS body_down:VSS', None),
        ('xbias_xnw', nfet(32, 2, 8), 'top:pgate gate_up:ngate bottom:rtop body_down:VSS', None),
        ('xbias_xdumn1', nfet(32, 2, 1), 'bar_down:VSS gate_up:VSS body_up:VSS', None),
        ('xbias_xrr', poly(1.41, 15), 'head_up:VSS head_down:rtop body_down:VSS', None),
        ('xbias_xsn', nfet(4, 1, 1), 'top:start gate_up:ngate bottom:VSS body_down:VSS', None),
        ('xbias_xsi', nfet(1, 1, 1), 'top:pgate gate_up:start bottom:VSS body_down:VSS', None),
        ('xbias_xrt', poly(0.69, 56), 'head_up:ITAIL head_down:VSS body_down:VSS', None),
        ('xbias_xrc', poly(0.35, 10), 'head_up:vcas head_down:VDD body_down:VSS', None),
        ('xbias_xccas', mim(30, 30), 'plate_up:vcas base_up:VSS', None),
        ('xdrivers_xbp1', pfet(8, 0.15, 1), 'top:bandb gate_up:BAND bottom:VDD body_down:VDD', None),
        ('xdrivers_xbp2', pfet(4, 0.15, 1), 'top:bandt gate_up:bandb bottom:VDD body_down:VDD', None),
        ('xdrivers_xc1p1', pfet(2, 0.15, 1), 'top:code1b gate_up:CODE1 bottom:VDD body_down:VDD', None),
        ('xdrivers_xc1p2', pfet(2, 0.15, 1), 'top:code1t gate_up:code1b bottom:VDD body_down:VDD', None),
        ('xdrivers_xc0p1', pfet(2, 0.15, 1), 'top:code0b gate_up:CODE0 bottom:VDD body_down:VDD', None),
        ('xdrivers_xc0p2', pfet(2, 0.15, 1), 'top:code0t gate_up:code0b bottom:VDD body_down:VDD', None),
        ('xdrivers_xqp1', pfet(2, 0.15, 1), 'top:qenb gate_up:QEN bottom:VDD body_down:VDD', None),
        ('xdrivers_xbn1', nfet(4, 0.15, 1), 'top:bandb gate_up:BAND bottom:VSS body_down:VSS', None),
        ('xdrivers_xbn2', nfet(2, 0.15, 1), 'top:bandt gate_up:bandb bottom:VSS body_down:VSS', None),
        ('xdrivers_xc1n1', nfet(1, 0.15, 1), 'top:code1b gate_up:CODE1 bottom:VSS body_down:VSS', None),
        ('xdrivers_xc1n2', nfet(1, 0.15, 1), 'top:code1t gate_up:code1b bottom:VSS body_down:VSS', None),
        ('xdrivers_xc0n1', nfet(1, 0.15, 1), 'top:code0b gate_up:CODE0 bottom:VSS body_down:VSS', None),
        ('xdrivers_xc0n2', nfet(1, 0.15, 1), 'top:code0t gate_up:code0b bottom:VSS body_down:VSS', None),
        ('xdrivers_xqn1', nfet(1, 0.15, 1), 'top:qenb gate_up:QEN bottom:VSS body_down:VSS', None),
        ('xdrivers_xcbb', mim(30, 30, 3, 2), 'plate_up:bandb base_up:VSS', None),
        ('xdrivers_xcbt', mim(30, 30, 2, 1), 'plate_up:bandt base_up:VSS', None),
    ]),
    ('tail', (0, 0), [
        ('xbias_xrd', mim(30, 30, 4, 4), 'plate_up:vrd base_down:VSS', 0),
        ('xbias_xrrd', generic(8, 2.5), 'head_up:vrd head_down:VDD body_up:VSS', None),
        ('xnegres_xcam', mim(30, 30, 3, 2), 'plate_up:cabias base_up:src', None),
        ('xnegres_xrca', poly(0.35, 30), 'head_up:cabias head_down:VSS body_down:VSS', None),
        ('xnegres_xcb', nfet(5.65, 0.5, 92), 'bar_down:VSS gate_up:src body_down:VSS', None),
        ('xnegres_xcbw', nfet(5, 0.5, 42), 'bar_down:cbstep gate_up:src body_down:VSS', None),
        ('xnegres_xsbw', nfet(5, 0.15, 20), 'top:VSS bottom:cbstep gate_down:bandb body_down:VSS', None),
        ('xnegres_xrbw', poly(0.35, 30), 'head_up:VSS head_down:cbstep body_down:VSS', None),
        ('xnegres_xdumt0', nfet(4, 0.5, 1), 'bar_down:VSS gate_up:VSS body_up:VSS', None),
        ('xnegres_xref', nfet(4, 0.5, 1), 'top:VSS bottom:ITAIL gate_down:ITAIL body_down:VSS', None),
        ('xnegres_xtb', nfet(4, 0.5, 14), 'top:src bottom:VSS gate_up:tailgate body_down:VSS', None),
        ('xnegres_xt0', nfet(4, 0.5, 14), 'top:src bottom:leg0 gate_up:tailgate body_down:VSS', None),
        ('xnegres_xt1', nfet(4, 0.5, 20), 'top:src bottom:leg1 gate_up:tailgate body_down:VSS', None),
        ('xnegres_xdumt1', nfet(4, 0.5, 1), 'bar_down:VSS gate_up:VSS body_up:VSS', None),
        ('xnegres_xs0', nfet(10, 0.15, 4), 'top:VSS bottom:leg0 gate_down:code0t body_down:VSS', None),
        ('xnegres_xs1', nfet(10, 0.15, 8), 'top:VSS bottom:leg1 gate_down:code1t body_down:VSS', None),
        ('xnegres_xrgt', poly(0.69, 1.07), 'head_up:tailgate head_down:ITAIL body_down:VSS', None),
        ('xnegres_xqoff', nfet(2, 0.15, 1), 'top:tailgate bottom:VSS gate_down:qenb body_down:VSS', None),
        ('xnegres_xctg', mim(15, 15), 'plate_up:tailgate base_down:VSS', None),
        ('xnotch_xs2w', nfet(5, 0.15, 12), 'top:c2step bottom:VSS gate_down:bandb body_down:VSS', None),
        ('xnotch_xr2w', poly(0.35, 30), 'head_up:c2step head_down:VSS body_down:VSS', None),
    ]),
    ('notch', (5.8, 4.6), [
        ('xnotch_xvar', nfet(5, 0.5, 25), 'bar_down:vtf body_down:VSS', 0),
        ('xnotch_xc2w', nfet(5, 0.5, 7), 'bar_down:c2step body_down:VSS', None),
        ('xnotch_xc2', nfet(5.7, 0.5, 62), 'bar_down:VSS body_down:VSS', None),
        ('xnegres_xnr', nfet(10, 0.25, 72, 'nfet_01v8_lvt'), 'SPECIAL', 91.0),
        ('xnegres_xca', nfet(5, 0.5, 43), 'bar_down:cabias body_down:VSS', 140.0),
    ]),
    ('lower', (0, 0), [
        ('xnotch_xc1b', mim(28, 28), 'SPECIAL', 54.0),
        ('xnotch_xcbb_a', mim(30, 30, 1, 2), 'SPECIAL', 130.0),
        ('xnotch_xcbb_b', mim(30, 30, 1, 2), 'SPECIAL', 163.5),
    ]),
    ('switches', (3.6, 3.6), [
        ('xnotch_xrwb', poly(0.35, 20), 'head_down:wb head_up:VSS body_down:VSS', 0.0),
        ('xnotch_xrwa', poly(0.35, 20), 'head_up:wa head_down:vsw body_down:VSS', 28.8),
        ('xnotch_xsw', nfet(5, 0.15, 40), 'SPECIAL gate_down:bandt body_down:VSS', 58.0),
        ('xnotch_xrla', poly(0.35, 20), 'head_up:la head_down:vsw body_down:VSS', 82.0),
        ('xnotch_xrl1', poly(0.35, 20), 'head_down:L1A head_up:vsw body_down:VSS', 111.0),
        ('xnotch_xsla', nfet(5, 0.15, 40), 'SPECIAL gate_down:bandb body_down:VSS', 140.0),
        ('xnotch_xslb', nfet(5, 0.15, 40), 'SPECIAL gate_up:bandb body_up:VSS', 165.0),
        ('xnotch_xrlb', poly(0.35, 20), 'head_down:lb head_up:VSS body_down:VSS', 189.0),
        ('xlna_xsdw', nfet(5, 0.15, 4), 'top:tankstep bottom:VSS gate_down:bandb body_down:VSS', 218.0),
        ('xlna_xrdw', poly(0.35, 30), 'head_up:tankstep head_down:VSS body_down:VSS', None),
    ]),
    ('upper', (3.6, 0), [
        ('xnotch_xc1a', mim(28, 28), 'SPECIAL', 54.0),
        ('xnotch_xcba_a', mim(30, 30, 1, 2), 'SPECIAL', 120.0),
        ('xnotch_xcba_b', mim(30, 30, 1, 2), 'SPECIAL', 153.5),
        ('xlna_xcd', mim(12.8, 12.8), 'SPECIAL base_down:VSS', 200.0),
        ('xlna_xcdw', mim(7.5, 7.5), 'SPECIAL base_down:tankstep', 221.0),
    ]),
    ('tank', (6.6, 0), [
        ('xlna_xm2', nfet(10, 0.15, 24), 'SPECIAL top:drain1 gate_up:vcas body_up:VSS', 54.0),
        ('xlna_xcdg', nfet(5, 0.5, 10), 'bar_up:VSS body_up:VSS', None),
        ('xlna_xvtk', nfet(5, 0.5, 12), 'bar_up:vtf body_up:VSS', None),
        ('xbuffer_xsf', nfet(10, 0.15, 16), 'SPECIAL top:VDD body_up:VSS', None),
        ('xbuffer_xdums0', nfet(4, 0.5, 1), 'bar_up:VSS gate_down:VSS body_down:VSS', 210.0),
        ('xbuffer_xbref', nfet(4, 0.5, 1), 'top:ibuf gate_up:ibuf bottom:VSS body_up:VSS', None),
        ('xbuffer_xsink', nfet(4, 0.5, 45), 'top:follow gate_up:ibuf bottom:VSS body_up:VSS', None),
        ('xbuffer_xdums1', nfet(4, 0.5, 1), 'bar_up:VSS gate_down:VSS body_down:VSS', None),
        ('xbuffer_xcbuf', mim(20, 20), 'plate_up:ibuf base_up:VSS', None),
        ('xbuffer_xcout', mim(28.5, 28.5, 3, 2), 'plate_up:follow base_up:outr', None),
        ('xbuffer_xrout', generic(10, 3), 'head_up:outr head_down:RFOUT body_up:VSS', None),
    ]),
    ('input', (3.6, 4.6), [
        ('xlna_xcin', mim(29, 29, 3, 1), 'SPECIAL', 0),
        ('xlna_xrg', poly(0.35, 26), 'head_up:GATE head_down:vg1 body_down:VSS', 110.0),
        ('xlna_xm1a', nfet(12, 0.15, 12), 'top:SOURCE bottom:drain1 body_down:VSS', 120.0),
        ('xbias_xrep', nfet(12, 0.15, 1), 'top:vg1 bottom:VSS gate_up:vg1 body_down:VSS', None),
        ('xlna_xm1b', nfet(12, 0.15, 12), 'top:SOURCE bottom:drain1 body_down:VSS', None),
        ('xbias_xcrep', mim(20, 20), 'plate_up:vg1 base_up:VSS', None),
    ]),
]

# ORIENTATIONS
# The left bank of each MIM pair is mirrored, so that the two banks' top plates meet in the middle. The
# switches' bias resistors lie on their side, so that the switch row and its straps stay short.
ORIENTATION = {'xnotch_xcbb_a': 'FN', 'xnotch_xcba_a': 'FN', 'xnotch_xrwb': 'E', 'xnotch_xrwa': 'E',
               'xnotch_xrla': 'E', 'xnotch_xrl1': 'E', 'xnotch_xrlb': 'E', 'xlna_xrdw': 'E'}
# entries that sit at the top of their row rather than at its bottom
TOP_ALIGNED = {'xnotch_xc1b', 'xnotch_xvar', 'xnotch_xc2w', 'xnotch_xc2', 'xnegres_xnr', 'xnegres_xca',
               'xlna_xm1a', 'xbias_xrep', 'xlna_xm1b'}

# CHANNELS
# Tracks on m3 from the bottom up; channel k lies under row k, and the last one over the top row.
# A MOS or resistor terminal drops onto its track on m2, a MIM plate on m4.
CHANNELS = [
    ['VTUNE', 'VDD', 'VSS'],
    ['VSS', 'VDD', 'rtop', 'dmp', 'VRF', 'VRN', 'vsw', 'vtf'],
    ['VDD', 'VSS', 'ITAIL', 'leg0', 'leg1', 'cbstep', 'qenb', 'code0t', 'code1t', 'bandb', 'IREF', 'vg1', 'ibuf',
     'pgate', 'ngate', 'start', 'vcas', 'BAND', 'bandt', 'CODE1', 'code1b', 'CODE0', 'code0b', 'QEN'],
    ['VSS', 'VDD', 'vtf', 'c2step', 'cabias', 'tailgate', 'vrd', 'src'],
    [],
    ['VSS', 'L1A', 'wb', 'lb', 'vsw', 'bandt', 'bandb'],
    ['bandb', 'VSS', 'vsw', 'tankstep', 'wa', 'la'],
    ['VSS', 'RFOUT'],
    ['follow', 'VDD', 'VSS', 'vtf', 'drain1', 'vcas', 'ibuf', 'outr', 'vg1'],
    ['GATE', 'VSS', 'vg1', 'SOURCE'],
]
WIDE = {'VDD': 3.0, 'VSS': 3.0, 'src': 3.0, 'follow': 3.0, 'outr': 2.0, 'drain1': 3.0, 'GATE': 4.0, 'SOURCE': 6.0,
        'vrd': 2.0}
NARROW = {3, 5, 6}  # channels that the vrd and branch straps cross, with narrow supply tracks
RISERS = ['VSS', 'VDD', 'vsw', 'vtf', 'ibuf', 'vg1', 'vcas', 'bandb', 'bandt']
TRACK_SPACE, CHANNEL_MARGIN, ROW_GAP = 0.8, 1.5, 3.0


# KIT DATA
# Sheet and via resistance from the extraction section of Magic's sky130A technology file (style
# ngspice, typical variant), in ohms per square and ohms per cut.

SHEET, CUT = {}, {}


def kit_resistances():
    sheet, cut = {}, {}
    style = None
    for line in open(TECH):
        words = line.split()
        if len(words) >= 2 and words[0] == 'style':
            style = words[1]
        elif words[:1] == ['variants'] and style == 'ngspice' and sheet:
            break
        elif style == 'ngspice' and words[:1] == ['resist'] and len(words) >= 3:
            match = re.match(r'\(allm(\d)\)/metal\d', words[1])
            if match:
                sheet['m' + match.group(1)] = float(words[2]) / 1000
        elif style == 'ngspice' and words[:1] == ['contact'] and len(words) == 3:
            for name in words[1].split(','):
                cut[name] = float(words[2]) / 1000
    names = {'via1': 'm2c', 'via2': 'm3c', 'via3': 'via3', 'via4': 'via4'}
    missing = [layer for layer in ('m1', 'm2', 'm3', 'm4', 'm5') if layer not in sheet]
    missing += [via for via, key in names.items() if key not in cut]
    if missing:
        sys.exit(f'{TECH}: no resistance found for {missing}')
    return sheet, {via: cut[key] for via, key in names.items()}


# MAGIC

def run_magic(script, folder):
    path = os.path.join(folder, script)
    result = subprocess.run(['magic', '-dnull', '-noconsole', '-rcfile', MAGICRC, path],
                            cwd=folder, capture_output=True, text=True, timeout=1200)
    log = result.stdout + result.stderr
    open(path.replace('.tcl', '.log'), 'w').write(log)
    errors = [line for line in log.splitlines() if re.search(r'error|must be|cannot|invalid', line, re.I)
              and 'snap' not in line and 'Box tool must be present' not in line]
    if result.returncode != 0 or errors:
        sys.exit(f'magic failed on {script}:\n' + '\n'.join(errors[:20]))
    return log


def read_mag(path):
    layers = {}
    current = None
    for line in open(path):
        match = re.match(r'<< (\S+) >>', line)
        if match:
            current = match.group(1)
        elif line.startswith('rect ') and current not in (None, 'checkpaint'):
            layers.setdefault(current, []).append(tuple(int(v) / GRID for v in line.split()[1:5]))
    return layers


def merge(rects):
    """Connected pieces of touching rectangles, as bounding boxes."""
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(rects):
        for j in range(i + 1, len(rects)):
            b = rects[j]
            if min(a[2], b[2]) >= max(a[0], b[0]) and min(a[3], b[3]) >= max(a[1], b[1]):
                if min(a[2], b[2]) > max(a[0], b[0]) or min(a[3], b[3]) > max(a[1], b[1]):
                    parent[find(i)] = find(j)
    groups = {}
    for i, rect in enumerate(rects):
        groups.setdefault(find(i), []).append(rect)
    return sorted((min(r[0] for r in g), min(r[1] for r in g), max(r[2] for r in g), max(r[3] for r in g))
                  for g in groups.values())


def generate(generators, folder):
    """One Magic cell for each distinct generator call; returns name, outline and m1/m4 pieces of each."""
    unique = sorted(set(generators))
    lines = ['drc off', 'snap internal']
    for index, (gencell, args) in enumerate(unique):
        lines += [f'set c [magic::gencell_makecell sky130::{gencell} {args}]', f'puts "CELL {index} $c"']
    lines += ['writeall force', 'quit -noprompt']
    open(os.path.join(folder, 'devices.tcl'), 'w').write('\n'.join(lines) + '\n')
    names = dict(re.findall(r'^CELL (\d+) (\S+)$', run_magic('devices.tcl', folder), re.M))
    cells = {}
    for index, key in enumerate(unique):
        layers = read_mag(os.path.join(folder, names[str(index)] + '.mag'))
        every = [r for rects in layers.values() for r in rects]
        outline = (min(r[0] for r in every), min(r[1] for r in every), max(r[2] for r in every),
                   max(r[3] for r in every))
        cells[key] = {'name': names[str(index)], 'outline': outline,
                      'm1': merge(layers.get('metal1', [])), 'm4': merge(layers.get('metal4', []))}
    return cells


# GEOMETRY

def snap(value):
    return round(value * GRID) / GRID


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def shift(rect, dx, dy):
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


def orient(rect, orientation):
    """A rectangle of a cell in its instance's orientation: N, FN (mirrored across x) or E (turned clockwise)."""
    if orientation == 'FN':
        return (-rect[2], rect[1], -rect[0], rect[3])
    if orientation == 'E':
        return (rect[1], -rect[2], rect[3], -rect[0])
    return rect


def width(rect):
    return rect[2] - rect[0]


def height(rect):
    return rect[3] - rect[1]


def centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# drawn size of each cut layer, the metals below and above it and how far each is grown beyond it
VIAS = {
    'via1': (0.26, 'm1', 'm2', 0.05, 0.05),
    'via2': (0.28, 'm2', 'm3', 0.05, 0.05),
    'via3': (0.32, 'm3', 'm4', 0.05, 0.05),
    'via4': (1.18, 'm4', 'm5', 0.0, 0.12),
}
METALS = ['li', 'm1', 'm2', 'm3', 'm4', 'm5']
CUTS = {'via1': (0.055, 0.15, 0.17), 'via2': (0.04, 0.2, 0.2), 'via3': (0.06, 0.2, 0.2), 'via4': (0.19, 0.8, 0.8)}


def cut_count(via, rect):
    border, size, space = CUTS[via]
    across = lambda span: max(1, int((span - 2 * border + space) / (size + space) + 1e-9))
    return across(width(rect)) * across(height(rect))


def via_ohms(via, rect):
    return CUT[via] / cut_count(via, rect)


def sheet_ohms(layer, length, across):
    return SHEET[layer] * abs(length) / across


class Layout:
    def __init__(self, name):
        self.name = name
        self.lines = ['drc off', 'snap internal', f'load {name} -quiet', 'box values 0 0 0 0']
        self.shapes = []

    def paint(self, layer, rect, net=None):
        assert width(rect) > 0 and height(rect) > 0, (layer, rect)
        x0, y0, x1, y1 = (round(v * GRID) for v in rect)
        self.lines += [f'box values {x0} {y0} {x1} {y1}', f'paint {layer}']
        self.shapes.append((layer, rect, net))
        return rect

    def via(self, kind, rect, lower=None, upper=None, net=None):
        size, lower_layer, upper_layer, lower_grow, upper_grow = VIAS[kind]
        assert width(rect) >= size - 1e-6 and height(rect) >= size - 1e-6, (kind, rect)
        lower = (lower_grow, lower_grow) if lower is None else lower
        upper = (upper_grow, upper_grow) if upper is None else upper
        self.paint(kind, rect)
        self.paint(lower_layer, grow(rect, *lower), net)
        self.paint(upper_layer, grow(rect, *upper), net)
        return rect

    def stack(self, rect, lower, upper, net=None):
        """Vias over one area from metal lower up to metal upper; returns their resistance."""
        names = {('m1', 'm2'): 'via1', ('m2', 'm3'): 'via2', ('m3', 'm4'): 'via3', ('m4', 'm5'): 'via4'}
        ohms = 0.0
        for index in range(METALS.index(lower), METALS.index(upper)):
            kind = names[(METALS[index], METALS[index + 1])]
            self.via(kind, rect, net=net)
            ohms += via_ohms(kind, rect)
        return ohms

    def place(self, cell, x, y, name, orientation):
        """Puts the cell's outline at lower-left (x, y); returns the offset of its coordinates."""
        outline = orient(cell['outline'], orientation)
        dx, dy = snap(x - outline[0]), snap(y - outline[1])
        self.lines += [f'getcell {cell["name"]} child 0 0 parent {round(dx * GRID)} {round(dy * GRID)} '
                       + {'N': '', 'FN': 'h', 'E': '90'}[orientation], f'identify {name}']
        return dx, dy

    def deep_nwell(self, rect):
        x0, y0, x1, y1 = (round(v * GRID) for v in rect)
        self.lines += [f'box values {x0} {y0} {x1} {y1}', 'sky130::deep_nwell_draw']

    def label(self, text, layer, rect):
        x0, y0, x1, y1 = (round(v * GRID) for v in rect)
        self.lines += [f'box values {x0} {y0} {x1} {y1}', f'label {text} FreeSans 0.5 0 0 0 c {layer}',
                       'port make']

    def write(self, folder):
        lines = self.lines + ['select top cell', f'save {self.name}', f'gds write {self.name}.gds',
                              'quit -noprompt']
        open(os.path.join(folder, 'draw.tcl'), 'w').write('\n'.join(lines) + '\n')
        return run_magic('draw.tcl', folder)


# DEVICES

class Device:
    """A placed generator cell and the metal where its terminals can be reached."""

    def __init__(self, layout, name, generator, cell, x, y, orientation):
        self.name, self.generator, self.cell, self.orientation = name, generator, cell, orientation
        dx, dy = layout.place(cell, x, y, name, orientation)
        move = lambda r: shift(orient(r, orientation), dx, dy)
        self.outline = move(cell['outline'])
        self.m1 = [move(r) for r in cell['m1']]
        self.m4 = [move(r) for r in cell['m4']]


def draw_mos(layout, device, bars):
    """Joins a transistor's gate contacts on m1 and straps its fingers on m2: even ones on a bar near the
    top of the fingers and odd ones near the bottom ('split'), or all on one bar ('top' or 'bottom')."""
    ring = max(device.m1, key=lambda r: r[2])
    rest = [r for r in device.m1 if r is not ring]
    tallest = max(height(r) for r in rest)
    stripes = sorted(r for r in rest if height(r) > tallest - 0.01)
    pads = [r for r in rest if height(r) <= tallest - 0.01]
    top = [r for r in pads if r[1] > stripes[0][3]]
    bottom = [r for r in pads if r[3] < stripes[0][1]]
    middle = (device.outline[0] + device.outline[2]) / 2
    left = (2 * middle - ring[2], ring[1], 2 * middle - ring[0], ring[3])
    device.ring = ring
    device.gate_top = layout.paint('m1', (left[0], top[0][1], max(r[2] for r in top), top[0][3]))
    device.gate_bottom = layout.paint('m1', (left[0], bottom[0][1], max(r[2] for r in bottom), bottom[0][3]))
    device.joint = layout.paint('m1', (left[0], device.gate_bottom[1], left[2], device.gate_top[3]))
    bar = snap(max(0.26, min(1.2, (height(stripes[0]) - 0.5) / 2)))
    groups = {'top': (stripes[0::2], 'top'), 'bottom': (stripes[1::2], 'bottom')} if bars == 'split' else \
        {bars: (stripes, bars)}
    device.bars = {}
    for key, (group, side) in groups.items():
        for stripe in group:
            cx = (stripe[0] + stripe[2]) / 2
            y0 = stripe[3] - 0.05 - bar if side == 'top' else stripe[1] + 0.05
            layout.via('via1', (cx - 0.13, y0, cx + 0.13, y0 + bar), lower=(0, 0.05), upper=(0, 0))
        first, last = group[0], group[-1]
        y0 = first[3] - 0.05 - bar if side == 'top' else first[1] + 0.05
        device.bars[key] = layout.paint('m2', ((first[0] + first[2]) / 2 - 0.18, y0 - 0.05,
                                              (last[0] + last[2]) / 2 + 0.18, y0 + bar + 0.05))


def column_exit(layout, column, side, outline, reach):
    """Carries an m1 column (gate joint, tap ring, resistor head) past the outline onto an m2 pad."""
    cx = (column[0] + column[2]) / 2
    if side == 'up':
        layout.paint('m1', (column[0], column[1], column[2], outline[3] + reach))
        via = (cx - 0.15, outline[3] + reach - 0.36, cx + 0.15, outline[3] + reach - 0.05)
    else:
        layout.paint('m1', (column[0], outline[1] - reach, column[2], column[3]))
        via = (cx - 0.15, outline[1] - reach + 0.05, cx + 0.15, outline[1] - reach + 0.36)
    layout.via('via1', via)
    return grow(via, 0.05)


def gate_comb(layout, device, side, depth=4.0):
    """A wide m1 sheet past the fingers, tied to the gate bar by narrow teeth so that the wide metal keeps
    its larger spacing from the fingers. Returns the sheet and the teeth's resistance."""
    bar = device.gate_top if side == 'up' else device.gate_bottom
    outline = device.outline
    if side == 'up':
        body = (bar[0], bar[3] + 0.6, bar[2], outline[3] + depth)
        teeth = (bar[1], body[1] + 0.1)
    else:
        body = (bar[0], outline[1] - depth, bar[2], bar[1] - 0.6)
        teeth = (body[3] - 0.1, bar[3])
    layout.paint('m1', body)
    count = max(1, int((width(bar) - 0.5) / 0.9) + 1)
    pitch = (width(bar) - 0.5) / max(1, count - 1)
    for k in range(count):
        x = snap(bar[0] + k * pitch)
        layout.paint('m1', (x, teeth[0], x + 0.5, teeth[1]))
    return body, sheet_ohms('m1', teeth[1] - teeth[0], 0.5) / count


def bar_strap(layout, bar, side, outline, layer, depth, net, span=None):
    """A source or drain bar carried past the outline on an m2 sheet, with vias up to a pad on layer. The
    sheet keeps clear of the gate joint and the tap ring at the bar's ends. Returns the pad and the
    resistance from the bar to it."""
    x0, x1 = span or (bar[0] + 0.4, bar[2] - 0.4)
    if side == 'up':
        layout.paint('m2', (x0, bar[1], x1, outline[3] + depth), net)
        area = (x0, outline[3] + 0.6, x1, outline[3] + depth - 0.1)
    else:
        layout.paint('m2', (x0, outline[1] - depth, x1, bar[3]), net)
        area = (x0, outline[1] - depth + 0.1, x1, outline[1] - 0.6)
    run = abs(centre(area)[1] - centre(bar)[1])
    return area, sheet_ohms('m2', run, x1 - x0) + layout.stack(area, 'm2', layer, net)


def resistor_heads(device):
    """The head that leaves upwards and the one that leaves downwards: top and bottom, or left and right
    on a resistor turned on its side."""
    turned = device.orientation == 'E'
    ring = max(device.m1, key=lambda r: width(r) if turned else r[2])
    first, second = sorted((r for r in device.m1 if r is not ring), key=lambda r: r[0] if turned else r[1])
    device.ring = ring
    return (first, second) if turned else (second, first)


def mim_plates(device):
    """Top plate columns and bottom plate strips of a MIM bank, both on m4."""
    widest = max(width(r) for r in device.m4)
    plates = sorted(r for r in device.m4 if width(r) > widest - 0.01)
    strips = sorted(r for r in device.m4 if width(r) < 1.0)
    return plates, strips


# SPECIAL WIRING
# gate sheets onto the m5 planes, and the bars carried to strap pads: (instance, bar, side, layer)
SHEETS = {'xnotch_xvar': ('up', 'NOTCH'), 'xnotch_xc2w': ('up', 'NOTCH'), 'xnotch_xc2': ('up', 'NOTCH'),
          'xnegres_xnr': ('up', 'NOTCH'), 'xnegres_xca': ('up', 'NOTCH'), 'xlna_xcdg': ('down', 'TANK'),
          'xlna_xvtk': ('down', 'TANK'), 'xbuffer_xsf': ('down', 'TANK')}
PADS = {
    'TANK': ('xlna_xm2', 'bottom', 'down', 'm5'),
    'wa': ('xnotch_xsw', 'top', 'up', 'm4'),
    'wb': ('xnotch_xsw', 'bottom', 'down', 'm4'),
    'la': ('xnotch_xsla', 'top', 'up', 'm4'),
    'L1A': ('xnotch_xsla', 'bottom', 'down', 'm5'),
    'L1B': ('xnotch_xslb', 'top', 'up', 'm5'),
    'lb': ('xnotch_xslb', 'bottom', 'down', 'm4'),
}
# MIM banks whose top plates take via4 onto m5: a plane, or a plate of the bank's own
PLATES = {'xnotch_xc1a': 'TANK', 'xnotch_xcba_a': 'TANK', 'xnotch_xcba_b': 'TANK', 'xlna_xcd': 'TANK',
          'xlna_xcdw': 'TANK', 'xbias_xrf': 'VRF', 'xbias_xrn': 'VRN', 'xbias_xrd': 'vrd', 'xlna_xcin': 'RFIN'}
# banks whose bottom plates are joined on m3 over the whole bank, with a skirt below it for a strap or label
SKIRTS = {'wa': ['xnotch_xc1a'], 'la': ['xnotch_xcba_a', 'xnotch_xcba_b'], 'LGA': ['xlna_xcin']}
# banks whose bottom plate strips take via4 onto the notch plane
STRIPS = ['xnotch_xc1b', 'xnotch_xcbb_a', 'xnotch_xcbb_b']


def drop_width(net):
    return 2.0 if net == 'SOURCE' else min(WIDE.get(net, 0.5), 3.0)


def build():
    if os.path.isdir(BUILD):
        shutil.rmtree(BUILD)
    os.makedirs(BUILD)
    SHEET.update(kit_resistances()[0])
    CUT.update(kit_resistances()[1])
    cells = generate([entry[1] for name, margins, entries in ROWS for entry in entries], BUILD)
    layout = Layout(TOP)

    # ROWS AND CHANNELS
    track_y, row_y, row_top = [], [], []
    y = 0.0
    for index, nets in enumerate(CHANNELS):
        offsets, t = {}, y + CHANNEL_MARGIN
        for net in nets:
            size = 0.6 if index in NARROW and net in ('VDD', 'VSS') else WIDE.get(net, 0.6)
            offsets[net] = (t, t + size)
            t += size + TRACK_SPACE
        track_y.append(offsets)
        y = t - TRACK_SPACE + CHANNEL_MARGIN if nets else y + 2 * CHANNEL_MARGIN
        if index < len(ROWS):
            name, (below, above), entries = ROWS[index]
            row_y.append(y)
            y += below + above + max(height(orient(cells[e[1]]['outline'], ORIENTATION.get(e[0], 'N')))
                                     for e in entries)
            row_top.append(y)

    # DEVICES
    devices, drops, taps = {}, [], []
    for index, (row_name, (below, above), entries) in enumerate(ROWS):
        x = 0.0
        for name, generator, terminals, at in entries:
            cell = cells[generator]
            if at is not None:
                x = at
            if name == 'xnegres_xnr':
                x += 2.25
            orientation = ORIENTATION.get(name, 'N')
            y = row_y[index] + below
            if name in TOP_ALIGNED:
                y = row_top[index] - above - height(orient(cell['outline'], orientation))
            device = Device(layout, name, generator, cell, x, y, orientation)
            device.row = index
            devices[name] = device
            x = device.outline[2] + ROW_GAP + (2.25 if name == 'xnegres_xnr' else 0)
            kind = 'mim' if 'cap_mim' in generator[0] else 'res' if 'res_' in generator[0] else 'mos'
            specs = [t.split(':') for t in terminals.split() if t != 'SPECIAL']
            if kind == 'mos':
                sides = [t for t, net in specs if t.startswith('bar_')]
                bars = sides[0][4:].replace('up', 'top').replace('down', 'bottom') if sides else 'split'
                draw_mos(layout, device, bars)
            elif kind == 'res':
                device.heads = resistor_heads(device)
            else:
                device.plates, device.strips = mim_plates(device)
            for terminal, net in specs:
                side = 'up' if terminal.endswith('up') or terminal == 'top' else 'down'
                channel = index + 1 if side == 'up' else index
                if net not in track_y[channel]:
                    sys.exit(f'{name} {terminal}: {net} has no track in channel {channel}')
                t0, t1 = track_y[channel][net]
                reach = (row_top[index] - device.outline[3] if side == 'up' else device.outline[1] - row_y[index]) + 0.8
                if terminal in ('top', 'bottom') or terminal.startswith('bar_'):
                    bar = device.bars[terminal if terminal in ('top', 'bottom') else bars]
                    if name == 'xbuffer_xsf' and terminal == 'top':
                        bar = (bar[0], bar[1], centre(bar)[0] - 1.0, bar[3])
                    pads = [('m2', bar)]
                elif terminal.startswith('gate_'):
                    pads = [('m2', column_exit(layout, device.joint, side, device.outline, reach))]
                elif terminal.startswith('body_'):
                    pads = [('m2', column_exit(layout, device.ring, side, device.outline, reach))]
                elif terminal.startswith('head_') and device.orientation == 'E':
                    # the turned resistor's tap ring runs along its lower side, so its heads leave on m2
                    cx, cy = centre(device.heads[0 if side == 'up' else 1])
                    pads = [('m2', grow(layout.via('via1', (cx - 0.15, cy - 0.15, cx + 0.15, cy + 0.15)), 0.05))]
                elif terminal.startswith('head_'):
                    head = device.heads[0 if side == 'up' else 1]
                    pads = [('m2', column_exit(layout, head, side, device.outline, reach))]
                elif terminal.startswith('plate_'):
                    pads = [('m4', r) for r in device.plates]
                else:
                    pads = [('m4', r) for r in device.strips]
                for layer, pad in pads:
                    span = min(drop_width(net) if layer == 'm2' else 3.0, width(pad))
                    if net == 'SOURCE':
                        span = width(pad) - 3.2
                    cx = centre(pad)[0]
                    x0, x1 = snap(cx - span / 2), snap(cx + span / 2)
                    start = (pad[3] - 0.5, pad[1] + 0.5) if layer == 'm4' else (pad[1], pad[3])
                    rect = (x0, start[0], x1, t1 + 0.15) if side == 'up' else (x0, t0 - 0.15, x1, start[1])
                    drops.append((channel, net, layer, rect, name))
    special(layout, devices, drops, taps, track_y, row_y, row_top)
    return layout, devices, drops, taps, track_y


def special(layout, devices, drops, taps, track_y, row_y, row_top):
    """The RF wiring: gate sheets and pads under the planes, the branch and NR drain straps, the NR
    cell's deep n-well and the follower's source."""
    pads = {'NOTCH': [], 'TANK': []}
    ohms = {}

    # GATE SHEETS
    # Each device's sheet takes via1 over its own area; one m2 sheet joins the neighbours of a plane,
    # and the vias up to m5 stand over the whole of it.
    for net in pads:
        names = [name for name, (side, plane) in SHEETS.items() if plane == net]
        bodies = []
        for name in names:
            body, teeth = gate_comb(layout, devices[name], SHEETS[name][0])
            area = grow(body, -0.05)
            bodies.append((area, teeth + layout.stack(area, 'm1', 'm2', net)))
        common = (min(a[0] for a, o in bodies), max(a[1] for a, o in bodies),
                  max(a[2] for a, o in bodies), min(a[3] for a, o in bodies))
        layout.paint('m2', grow(common, 0.05), net)
        climb = common
        stack = layout.stack(climb, 'm2', 'm5', net)
        for area, r in bodies:
            along = max(0.0, climb[0] - area[2], area[0] - climb[2])
            r += stack + sheet_ohms('m2', along, height(common))
            pads[net].append((grow((max(area[0], climb[0]), common[1], min(area[2], climb[2]), common[3]), 0.12)
                              if along == 0 else grow(climb, 0.12), r))

    # M1 GATE
    # The sheet over M1's fingers climbs on islands either side of the source's drop, and m3 carries each
    # island to the GATE track, the lowest above the row.
    t0, t1 = track_y[devices['xlna_xm1a'].row + 1]['GATE']
    islands = []
    for name in ('xlna_xm1a', 'xlna_xm1b'):
        device = devices[name]
        body, teeth = gate_comb(layout, device, 'up')
        bar = device.bars['top']
        for x0, x1 in ((body[0] + 0.05, bar[0] + 1.2), (bar[2] - 1.2, body[2] - 0.05)):
            island = (x0, body[1] + 0.05, x1, body[3] - 0.05)
            via = layout.stack(island, 'm1', 'm3', 'GATE')
            layout.paint('m3', (x0, island[1], x1, t1), 'GATE')
            taps.append(('GATE', x0, x1, False))
            lateral = sheet_ohms('m1', max(abs(body[0] - centre(island)[0]), abs(body[2] - centre(island)[0])),
                                 height(body))
            islands.append((centre(island)[0], via + sheet_ohms('m3', t0 - island[3], x1 - x0) + lateral + teeth))
    ohms['gate_islands'] = islands

    # BAR PADS
    bar_pads = {}
    for net, (name, bar, side, layer) in PADS.items():
        device = devices[name]
        pad, r = bar_strap(layout, device.bars[bar], side, device.outline, layer, 6.4 if net == 'TANK' else 3.6, net)
        bar_pads[net] = pad
        ohms[net] = r
        if net == 'TANK':
            pads['TANK'].append((grow(pad, 0.12), r))

    # NR CELL
    nr = devices['xnegres_xnr']
    top, bottom = nr.bars['top'], nr.bars['bottom']
    split = snap(bottom[0] + 0.75 * width(bottom))
    drain, ohms['vrd_bar'] = bar_strap(layout, bottom, 'down', nr.outline, 'm5', 5.6, 'vrd',
                                       (bottom[0] + 0.4, split))
    source = (split + 1.0, top[1] + 0.05, top[2] - 0.4, top[3] - 0.05)
    layout.via('via2', source, lower=(0, 0), upper=(0, 0.05))
    t0, t1 = track_y[nr.row]['src']
    layout.paint('m3', (source[0] - 0.07, t0, source[2] + 0.07, source[3] + 0.07), 'src')
    taps.append(('src', source[0], source[2], False))
    well = grow(nr.outline, 1.75)
    layout.deep_nwell(well)
    lx, ly = well[0] - 0.03, well[1] + 1.5
    layout.paint('li', (lx - 0.3, ly - 0.4, lx + 0.3, ly + 0.4))
    layout.paint('mcon', (lx - 0.085, ly - 0.085, lx + 0.085, ly + 0.085))
    layout.paint('m1', (lx - 0.2, ly - 0.3, lx + 0.2, ly + 0.3))
    tap = layout.via('via1', (lx - 0.15, ly - 0.15, lx + 0.15, ly + 0.15))
    t0, t1 = track_y[nr.row]['VDD']
    drops.append((nr.row, 'VDD', 'm2', (lx - 0.25, t0 - 0.15, lx + 0.25, tap[3] + 0.05), 'xnegres_xnr tap'))
    ring = column_exit(layout, nr.ring, 'down', nr.outline, nr.outline[1] - row_y[nr.row] + 0.8)
    t0, t1 = track_y[nr.row]['src']
    drops.append((nr.row, 'src', 'm2', (ring[0] - 0.1, t0 - 0.15, ring[2] + 0.1, ring[3]), 'xnegres_xnr ring'))

    # FOLLOWER SOURCE
    # the source bar passes the drain's drop on m3 and lands on the follow track, the lowest above the row
    sf = devices['xbuffer_xsf']
    bar = sf.bars['bottom']
    area = (centre(bar)[0] + 1.0, bar[1] + 0.05, bar[2] - 0.4, bar[3] - 0.05)
    layout.via('via2', area, lower=(0, 0), upper=(0, 0.05))
    t0, t1 = track_y[sf.row + 1]['follow']
    layout.paint('m3', (area[0], area[1] - 0.05, area[2], t1), 'follow')
    taps.append(('follow', area[0], area[2], False))

    # MIM PLATES ON M5
    plates = {}
    for name, net in PLATES.items():
        device = devices[name]
        areas = []
        for plate in device.plates:
            inner = (plate[0] + 1.0, plate[1] + 1.6, plate[2] - 1.0, plate[3] - 1.6)
            areas.append(layout.via('via4', inner, net=net))
        if net in pads:
            pads[net] += [(grow(a, 0.12), via_ohms('via4', a)) for a in areas]
        else:
            plates[net] = layout.paint('m5', (min(a[0] for a in areas) - 0.12, min(a[1] for a in areas) - 0.12,
                                              max(a[2] for a in areas) + 0.12, max(a[3] for a in areas) + 0.12), net)
            device.via4 = areas

    # NOTCH-SIDE BOTTOM PLATES
    for name in STRIPS:
        device = devices[name]
        for strip in device.strips:
            outward = -1 if ORIENTATION.get(name) == 'FN' else 1
            wide = (strip[0] - 1.2, strip[1], strip[2], strip[3]) if outward < 0 else \
                (strip[0], strip[1], strip[2] + 1.2, strip[3])
            layout.paint('m4', wide, 'NOTCH')
            area = (wide[0] + 0.19, wide[1] + 2.0, wide[2] - 0.19, wide[3] - 2.0)
            layout.via('via4', area, net='NOTCH')
            pads['NOTCH'].append((grow(area, 0.12), via_ohms('via4', area)))
    left, right = devices['xnotch_xcbb_a'].plates[0], devices['xnotch_xcbb_b'].plates[0]
    layout.paint('m4', (left[2] - 0.5, left[1], right[0] + 0.5, left[3]), 'lb')

    # SKIRTS
    skirts = {}
    for net, names in SKIRTS.items():
        banks = [devices[n] for n in names]
        x0, x1 = min(b.outline[0] for b in banks), max(b.outline[2] for b in banks)
        bottom = min(b.outline[1] for b in banks)
        for b in banks:
            layout.paint('m3', b.outline, net)
        layout.paint('m3', (x0, row_y[banks[0].row] + 0.1, x1, bottom + 1.0), net)
        skirts[net] = (x0, row_y[banks[0].row] + 0.1, x1, bottom)
    for net in ('wa', 'la'):
        pad = bar_pads[net]
        area = (pad[0], skirts[net][1] + 0.1, pad[2], skirts[net][3] - 0.6)
        ohms[net + '_skirt'] = layout.stack(area, 'm3', 'm4', net)
        layout.paint('m4', (pad[0], pad[1], pad[2], area[3]), net)
        ohms[net + '_strap'] = sheet_ohms('m4', centre(area)[1] - centre(pad)[1], width(pad))
        taps.append((net, pad[0], pad[2], True))

    # BRANCH STRAPS ON THE NOTCH SIDE
    for net, name in (('wb', 'xnotch_xc1b'), ('lb', 'xnotch_xcbb_b')):
        pad = bar_pads[net]
        plate = devices[name].plates[0]
        layout.paint('m4', (pad[0], plate[3] - 0.5, pad[2], pad[3]), net)
        ohms[net + '_strap'] = sheet_ohms('m4', centre(pad)[1] - plate[3], width(pad))
        taps.append((net, pad[0], pad[2], True))
    pad = bar_pads['L1A']
    row = devices['xnotch_xsla'].row
    t0, t1 = track_y[row]['L1A']
    layout.paint('m4', (pad[0], t0 - 0.1, pad[0] + 3.0, pad[3]), 'L1A')
    taps.append(('L1A', pad[0], pad[0] + 3.0, True))

    # NR DRAIN STRAP
    plate = plates['vrd']
    layout.paint('m5', (drain[0] - 0.12, plate[3] - 1.0, drain[2] + 0.12, drain[3] + 0.12), 'vrd')
    ohms['vrd_strap'] = sheet_ohms('m5', drain[1] - plate[3], width(drain))
    ohms['vrd_landing'] = (drain[0] + drain[2]) / 2

    # PLANES
    planes = {}
    for net, group in pads.items():
        rects = [r for r, o in group]
        plane = (min(r[0] for r in rects) - 1.0, min(r[1] for r in rects) - 1.0,
                 max(r[2] for r in rects) + 1.0, max(r[3] for r in rects) + 1.0)
        layout.paint('m5', plane, net)
        planes[net] = plane
    special.result = pads, ohms, bar_pads, plates, planes, skirts


def wire(layout, drops, taps, track_y):
    """Drops onto their tracks, the tracks from their first drop to their last (and to their riser), the
    risers on the spine left of the rows, and the strap taps."""
    clashes = []
    for a in range(len(drops)):
        for b in range(a + 1, len(drops)):
            (ca, na, la, ra, oa), (cb, nb, lb, rb, ob) = drops[a], drops[b]
            space = 0.3 if la == 'm4' or max(width(ra), width(rb)) > 1.0 else 0.15
            if la == lb and overlaps(grow(ra, space, 0), rb) and (na != nb or not overlaps(grow(ra, 0.01), rb)):
                clashes.append(f'{na} ({oa}) and {nb} ({ob}) at x {ra[0]:.1f}')
    if clashes:
        sys.exit('drops meet: ' + '\n'.join(clashes))
    spans = {}
    for channel, net, layer, rect, owner in drops:
        t0, t1 = track_y[channel][net]
        layout.paint(layer, rect, net)
        landing = (rect[0], t0 + 0.05, rect[2], t1 - 0.05)
        if layer == 'm4':
            layout.via('via3', landing, net=net)
        else:
            layout.via('via2', landing, lower=(0, 0), upper=(0, 0.05), net=net)
        spans.setdefault((channel, net), []).append((rect[0], rect[2]))
    for net, x0, x1, via in taps:
        channel = next(c for c, offsets in enumerate(track_y) if net in offsets)
        spans.setdefault((channel, net), []).append((x0, x1))
        t0, t1 = track_y[channel][net]
        if via:
            layout.via('via3', (x0 + 0.1, t0 + 0.05, x1 - 0.1, t1 - 0.05), net=net)
    risers, x = {}, -2.0
    for net in RISERS:
        w = 4.0 if net in ('VDD', 'VSS') else 1.0
        risers[net] = (x - w, x)
        x -= w + 1.2
    tracks = {}
    for (channel, net), pieces in spans.items():
        x0, x1 = min(p[0] for p in pieces) - 0.1, max(p[1] for p in pieces) + 0.1
        if net in risers:
            x0 = risers[net][0]
        t0, t1 = track_y[channel][net]
        tracks.setdefault(net, []).append(layout.paint('m3', (x0, t0, x1, t1), net))
    for net, (x0, x1) in risers.items():
        rects = tracks[net]
        layout.paint('m4', (x0, min(r[1] for r in rects), x1, max(r[3] for r in rects)), net)
        for r in rects:
            layout.via('via3', (x0 + 0.05, r[1] + 0.05, x1 - 0.05, r[3] - 0.05), net=net)
    return tracks, risers


# PORT LABELS
# on the planes, pads and plates where the RF current enters, else on the port's track or riser

TRACK_LABELS = {'IREF': 2, 'BAND': 2, 'CODE1': 2, 'CODE0': 2, 'QEN': 2, 'VTUNE': 0, 'RFOUT': 7, 'GATE': 9,
                'SOURCE': 9}


def label_ports(layout, devices, tracks, risers, track_y):
    pads, ohms, bar_pads, plates, planes, skirts = special.result
    places = {}
    for net in ('TANK', 'NOTCH'):
        x, y = centre(planes[net])
        places[net] = ('m5', (x - 2, y - 2, x + 2, y + 2))
    for net in ('L1A', 'L1B'):
        places[net] = ('m5', grow(centre_box(bar_pads[net], 1.6), 0))
    for net in ('VRF', 'VRN', 'RFIN'):
        places[net] = ('m5', centre_box(plates[net], 4.0))
    x, y = centre(skirts['LGA'])
    places['LGA'] = ('m3', (x - 1, skirts['LGA'][1], x + 1, skirts['LGA'][3]))
    for net, channel in TRACK_LABELS.items():
        t0, t1 = track_y[channel][net]
        rect = next(r for r in tracks[net] if r[1] == t0)
        x = (rect[0] + rect[2]) / 2 if net not in ('GATE', 'SOURCE') else \
            (devices['xlna_xm1a'].outline[2] + devices['xlna_xm1b'].outline[0]) / 2
        places[net] = ('m3', (x - 1, t0, x + 1, t1))
    for net in ('VDD', 'VSS'):
        x0, x1 = risers[net]
        y0 = min(r[1] for r in tracks[net])
        places[net] = ('m4', (x0, y0, x1, y0 + 2))
    for net, (layer, rect) in places.items():
        layout.label(net, layer, rect)
    return places


def centre_box(rect, size):
    cx, cy = centre(rect)
    half = min(size, width(rect) - 0.2, height(rect) - 0.2) / 2
    return (cx - half, cy - half, cx + half, cy + half)


# STRAPS
# Extraction gives capacitance only, so each RF strap's resistance comes from its drawn size and the kit's
# sheet and via resistance, from the pin to the farthest device it feeds. A plane or plate is taken as an
# L-shaped run: across its full height, then along its full width.

def plane_ohms(plane, start, end):
    return sheet_ohms('m5', end[0] - start[0], height(plane)) + sheet_ohms('m5', end[1] - start[1], width(plane))


def channel_ohms(net, start, drops, track_y, device_ohms):
    """From the pin along the net's track, through a landing via and along a drop, to each device."""
    worst = 0.0
    for channel, name, layer, rect, owner in drops:
        if name != net or owner not in device_ohms:
            continue
        t0, t1 = track_y[channel][net]
        landing = (rect[0], t0 + 0.05, rect[2], t1 - 0.05)
        run = sheet_ohms('m3', centre(rect)[0] - start[0], t1 - t0) + via_ohms('via2', landing)
        worst = max(worst, run + sheet_ohms(layer, height(rect), width(rect)) + device_ohms[owner])
    return worst


def strap_table(devices, drops, track_y, places):
    pads, ohms, bar_pads, plates, planes, skirts = special.result
    table = []
    for net in ('NOTCH', 'TANK'):
        pin = centre(places[net][1])
        worst = max(plane_ohms(planes[net], pin, centre(r)) + o for r, o in pads[net])
        table.append((f'strap_{net.lower()}_ohm', worst, f'{net} pin to the {net.lower()} node devices (m5 plane)'))
    table += [
        ('strap_l1a_ohm', ohms['L1A'], 'L1A pin to its switch'),
        ('strap_l1b_ohm', ohms['L1B'], 'L1B pin to its switch'),
        ('strap_la_ohm', ohms['la'] + ohms['la_strap'] + ohms['la_skirt'],
         'L1A switch to the blocking capacitor on the tank side'),
        ('strap_lb_ohm', ohms['lb'] + ohms['lb_strap'], 'L1B switch to the blocking capacitor on the notch side'),
        ('strap_c1a_ohm', ohms['wa'] + ohms['wa_strap'] + ohms['wa_skirt'], 'C1 half on the tank side to the C1 switch'),
        ('strap_c1b_ohm', ohms['wb'] + ohms['wb_strap'], 'C1 switch to the C1 half on the notch side'),
    ]
    for net, name in (('VRF', 'xbias_xrf'), ('VRN', 'xbias_xrn')):
        pin = centre(places[net][1])
        worst = max(plane_ohms(plates[net], pin, centre(a)) + via_ohms('via4', a) for a in devices[name].via4)
        table.append((f'strap_{net.lower()}_ohm', worst, f'{net} pin to its MIM bank'))
    bank = devices['xbias_xrd']
    landing = (ohms['vrd_landing'], plates['vrd'][3])
    worst = max(plane_ohms(plates['vrd'], landing, centre(a)) + via_ohms('via4', a) for a in bank.via4)
    table.append(('strap_vrd_ohm', ohms['vrd_bar'] + ohms['vrd_strap'] + worst, 'NR drain to its MIM bank'))

    # M1: along the GATE track to an island and on to the far finger; along the source bar to its end
    pin = centre(places['GATE'][1])
    t0, t1 = places['GATE'][1][1], places['GATE'][1][3]
    worst = max(sheet_ohms('m3', x - pin[0], t1 - t0) + o for x, o in ohms['gate_islands'])
    table.append(('strap_gate_ohm', worst, 'GATE pin to the gate of M1'))
    source = {}
    for name in ('xlna_xm1a', 'xlna_xm1b'):
        bar = devices[name].bars['top']
        source[name] = sheet_ohms('m2', 1.0, height(bar))
    table.append(('strap_source_ohm', channel_ohms('SOURCE', centre(places['SOURCE'][1]), drops, track_y, source),
                  'SOURCE pin to the source of M1'))
    skirt = skirts['LGA']
    bank = devices['xlna_xcin'].outline
    table.append(('strap_lga_ohm', sheet_ohms('m3', width(bank) / 2, height(bank) + height(skirt)),
                  'LGA pin to the input capacitors'))
    return table


def write_straps(table, path):
    lines = ['* Generated by layout/yucan_core.py from the drawn straps of yucan_core; do not edit.',
             '* Resistance from each pin to the farthest device it feeds (sheet and via resistance of',
             "* Magic's sky130A technology file, typical). Extraction of the core is capacitance only.",
             '']
    for name, ohms, about in table:
        lines += [f'* {about}', f'.param {name}={ohms:.4f}']
    open(path, 'w').write('\n'.join(lines) + '\n')


def main():
    layout, devices, drops, taps, track_y = build()
    tracks, risers = wire(layout, drops, taps, track_y)
    places = label_ports(layout, devices, tracks, risers, track_y)
    layout.write(BUILD)
    table = strap_table(devices, drops, track_y, places)
    path = os.path.join(BUILD, 'straps.spice')
    write_straps(table, path)
    for name, ohms, about in table:
        print(f'{name:18s} {ohms:8.4f} ohm  {about}')
    print(f'wrote {os.path.relpath(os.path.join(BUILD, TOP + ".gds"), ROOT)} and {os.path.relpath(path, ROOT)}')


if __name__ == '__main__':
    main()
