#!/usr/bin/env python3
import math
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
LEAVES = ['bias', 'lna', 'notch', 'negres', 'buffer', 'drivers']
TOP = 'yucan_core'
GRID = 200  # Magic internal units per um

PREFIX = 'sky130_fd_pr__'


# NETLIST

def read_subcircuits(paths):
    subcircuits = {}
    for path in paths:
        lines = []
        for raw in open(path):
            raw = raw.rstrip('\n')
            if raw.startswith('+') and lines:
                lines[-1] += ' ' + raw[1:]
            else:
                lines.append(raw)
        current = None
        for line in lines:
            words = line.split()
            if not words or words[0].startswith('*'):
                continue
            keyword = words[0].lower()
            if keyword == '.subckt':
                current = subcircuits.setdefault(words[1], {'ports': words[2:], 'items': []})
            elif keyword == '.ends':
                current = None
            elif current is not None:
                if keyword[0] != 'x':
                    sys.exit(f'{path}: only subcircuit instances can be drawn: {line}')
                params = dict(word.split('=', 1) for word in words if '=' in word)
                nodes = [word for word in words[1:] if '=' not in word]
                current['items'].append((words[0], nodes[:-1], nodes[-1], params))
    return subcircuits


class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model.replace(PREFIX, '')
        self.nets = nets
        self.w = float(params.get('w', 0))
        self.l = float(params.get('l', 0))
        self.nf = int(params.get('nf', 1))

    def __repr__(self):
        return f'{self.name} {self.model} {self.nets} w={self.w} l={self.l} nf={self.nf}'


def flatten(subcircuits, top):
    devices = {}

    def walk(cell, prefix, netmap):
        for name, nodes, model, params in subcircuits[cell]['items']:
            nets = [netmap.get(node, prefix + node) for node in nodes]
            if model in subcircuits:
                walk(model, prefix + name + '.', dict(zip(subcircuits[model]['ports'], nets)))
            else:
                devices[prefix + name] = Device(prefix + name, model, nets, params)

    walk(top, '', {port: port for port in subcircuits[top]['ports']})
    return devices


# KIT DATA
# Sheet and via resistance come from the extraction section of Magic's sky130A technology file
# (style ngspice, typical variant), in milliohms per square and milliohms per cut. So does the
# sideways reach of its fringe capacitance, which sets how far the planes keep from the quiet nets.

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


def kit_halo():
    """How far the extraction looks sideways for fringe capacitance, in um."""
    style = None
    for line in open(TECH):
        words = line.split()
        if len(words) >= 2 and words[0] == 'style':
            style = words[1]
        elif style == 'ngspice' and words[:1] == ['sidehalo'] and len(words) == 2:
            return float(words[1])
    sys.exit(f'{TECH}: no sidehalo in the ngspice extraction style')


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
    layers, bbox = {}, None
    current = None
    for line in open(path):
        match = re.match(r'<< (\S+) >>', line)
        if match:
            current = match.group(1)
        elif line.startswith('rect ') and current not in (None, 'checkpaint'):
            layers.setdefault(current, []).append(tuple(int(v) / GRID for v in line.split()[1:5]))
        elif line.startswith('string FIXED_BBOX'):
            bbox = tuple(int(v) / GRID for v in line.split()[2:6])
    return layers, bbox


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
            overlap_x = min(a[2], b[2]) - max(a[0], b[0])
            overlap_y = min(a[3], b[3]) - max(a[1], b[1])
            if overlap_x >= 0 and overlap_y >= 0 and (overlap_x > 0 or overlap_y > 0):
                parent[find(i)] = find(j)
    groups = {}
    for i, rect in enumerate(rects):
        groups.setdefault(find(i), []).append(rect)
    return sorted((min(r[0] for r in g), min(r[1] for r in g), max(r[2] for r in g), max(r[3] for r in g))
                  for g in groups.values())


PLANES = {
    'm1': ['metal1', 'viali', 'via1'],
    'm4': ['metal4', 'via3', 'via4', 'mimcapcontact'],
}


class Cell:
    """A generated device cell: its name, outline and metal pieces in its own coordinates."""

    def __init__(self, gencell, params):
        self.gencell = gencell
        self.params = params
        self.name = None

    def key(self):
        return self.gencell + ' ' + ' '.join(f'{k} {v}' for k, v in self.params)

    def load(self, path):
        layers, self.bbox = read_mag(path)
        every = [r for name, rects in layers.items() for r in rects]
        self.outline = (min(r[0] for r in every), min(r[1] for r in every),
                        max(r[2] for r in every), max(r[3] for r in every))
        self.pieces = {plane: merge([r for name in names for r in layers.get(name, [])])
                       for plane, names in PLANES.items()}


def generate(cells, folder):
    unique = {}
    for cell in cells:
        unique.setdefault(cell.key(), []).append(cell)
    lines = ['drc off', 'snap internal']
    for index, key in enumerate(unique):
        cell = unique[key][0]
        args = ' '.join(f'{k} {v}' for k, v in cell.params)
        lines.append(f'set c [magic::gencell_makecell sky130::{cell.gencell} {args}]')
        lines.append(f'puts "CELL {index} $c"')
    lines += ['writeall force', 'quit -noprompt']
    open(os.path.join(folder, 'devices.tcl'), 'w').write('\n'.join(lines) + '\n')
    log = run_magic('devices.tcl', folder)
    names = dict(re.findall(r'^CELL (\d+) (\S+)$', log, re.M))
    for index, key in enumerate(unique):
        name = names[str(index)]
        for cell in unique[key]:
            cell.name = name
        unique[key][0].load(os.path.join(folder, name + '.mag'))
        for cell in unique[key][1:]:
            cell.__dict__.update({k: v for k, v in unique[key][0].__dict__.items() if k != 'params'})


# DRAWING

def snap(value):
    return round(value * GRID) / GRID


def box(rect):
    x0, y0, x1, y1 = (round(v * GRID) for v in rect)
    return f'box values {min(x0, x1)} {min(y0, y1)} {max(x0, x1)} {max(y0, y1)}'


def grow(rect, dx, dy=None):
    dy = dx if dy is None else dy
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def shift(rect, dx, dy):
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


def width(rect):
    return rect[2] - rect[0]


def height(rect):
    return rect[3] - rect[1]


def centre(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


# drawn size of each cut layer, and how far each metal is painted beyond it
VIAS = {
    'mcon': (0.17, 'li', 'm1', 0.0, 0.06),
    'via1': (0.26, 'm1', 'm2', 0.05, 0.05),
    'via2': (0.28, 'm2', 'm3', 0.05, 0.05),
    'via3': (0.32, 'm3', 'm4', 0.05, 0.05),
    'via4': (1.18, 'm4', 'm5', 0.0, 0.12),
}
METALS = ['li', 'm1', 'm2', 'm3', 'm4', 'm5']
CUTS = {'via1': (0.055, 0.15, 0.17), 'via2': (0.04, 0.2, 0.2), 'via3': (0.06, 0.2, 0.2), 'via4': (0.19, 0.8, 0.8)}


def via_ohms(via, rect):
    return CUT[via] / cut_count(via, rect)


def sheet_ohms(layer, length, across):
    return SHEET[layer] * abs(length) / across


def cut_count(via, rect):
    border, size, space = CUTS[via]
    across = lambda span: max(1, int((span - 2 * border + space) / (size + space) + 1e-9))
    return across(width(rect)) * across(height(rect))


class Layout:
    def __init__(self, name):
        self.name = name
        self.lines = ['drc off', 'snap internal', f'load {name} -quiet', 'box values 0 0 0 0']

    def paint(self, layer, rect):
        assert width(rect) > 0 and height(rect) > 0, (layer, rect)
        self.lines += [box(rect), f'paint {layer}']
        return rect

    def via(self, kind, rect, lower=None, upper=None):
        """A cut layer over rect with its two metals, each grown by (dx, dy) beyond it."""
        size, lower_layer, upper_layer, lower_grow, upper_grow = VIAS[kind]
        assert width(rect) >= size - 1e-6 and height(rect) >= size - 1e-6, (kind, rect)
        lower = (lower_grow, lower_grow) if lower is None else lower
        upper = (upper_grow, upper_grow) if upper is None else upper
        self.paint(kind, rect)
        self.paint(lower_layer, grow(rect, *lower))
        self.paint(upper_layer, grow(rect, *upper))
        return rect

    def stack(self, rect, lower, upper):
        """Vias over one area from metal lower up to metal upper; returns their resistance."""
        names = {('m1', 'm2'): 'via1', ('m2', 'm3'): 'via2', ('m3', 'm4'): 'via3', ('m4', 'm5'): 'via4'}
        ohms = 0.0
        for index in range(METALS.index(lower), METALS.index(upper)):
            kind = names[(METALS[index], METALS[index + 1])]
            self.via(kind, rect)
            ohms += via_ohms(kind, rect)
        return ohms

    def place(self, cell, x, y, name):
        """Puts the cell's outline at lower-left (x, y); returns the offset of its coordinates."""
        dx, dy = snap(x - cell.outline[0]), snap(y - cell.outline[1])
        self.lines += [f'getcell {cell.name} child 0 0 parent {round(dx * GRID)} {round(dy * GRID)}',
                       f'identify {name}']
        return dx, dy

    def deep_nwell(self, rect):
        """The kit's deep n-well over rect, with its n-well ring and tap."""
        self.lines += [box(rect), 'sky130::deep_nwell_draw']

    def label(self, text, layer, rect):
        self.lines += [box(rect), f'label {text} FreeSans 0.5 0 0 0 c {layer}', 'port make']

    def write(self, folder):
        lines = self.lines + ['select top cell', f'save {self.name}', f'gds write {self.name}.gds',
                              'quit -noprompt']
        open(os.path.join(folder, 'draw.tcl'), 'w').write('\n'.join(lines) + '\n')
        return run_magic('draw.tcl', folder)


# DEVICES

def number(value):
    return f'{value:.3f}'.rstrip('0').rstrip('.')


def mos_cell(device, fingers=None):
    fingers = fingers or device.nf
    params = [('w', number(device.w / device.nf)), ('l', number(device.l)), ('nf', fingers), ('viagr', 100)]
    return Cell(PREFIX + device.model, params)


def mim_cell(device):
    return Cell(PREFIX + device.model, [('w', number(device.w)), ('l', number(device.l))])


def resistor_cell(device):
    if device.model == 'res_high_po':
        widths = {0.35: '0p35', 0.69: '0p69', 1.41: '1p41', 2.85: '2p85', 5.73: '5p73'}
        if device.w not in widths:
            sys.exit(f'{device.name}: the kit draws res_high_po only {sorted(widths)} um wide, not {device.w}')
        gencell = PREFIX + 'res_high_po_' + widths[device.w]
    else:
        gencell = PREFIX + device.model
    return Cell(gencell, [('w', number(device.w)), ('l', number(device.l)), ('viagr', 100)])




# PLACED DEVICES

class Pin:
    def __init__(self, net, layer, rect, side, ohms=0.0):
        self.net, self.layer, self.rect, self.side, self.ohms = net, layer, rect, side, ohms

    def __repr__(self):
        return f'Pin({self.net} {self.layer} {self.side} {tuple(round(v, 3) for v in self.rect)})'


def draw_mos(layout, cell, x, y, name, bars='split'):
    """Places a transistor, joins its gate contacts and straps its fingers: even ones on a bar near
    the top of the fingers, odd ones near the bottom, or all of them on one bar."""
    dx, dy = layout.place(cell, x, y, name)
    g = type('MosGeometry', (), {})()
    g.outline = shift(cell.outline, dx, dy)
    pieces = [shift(r, dx, dy) for r in cell.pieces['m1']]
    g.ring = max(pieces, key=lambda r: r[2])
    rest = [r for r in pieces if r is not g.ring]
    tallest = max(height(r) for r in rest)
    g.stripes = sorted(r for r in rest if height(r) > tallest - 0.01)
    pads = [r for r in rest if height(r) <= tallest - 0.01]
    top = [r for r in pads if r[1] > g.stripes[0][3]]
    bottom = [r for r in pads if r[3] < g.stripes[0][1]]
    middle = (cell.bbox[0] + cell.bbox[2]) / 2 + dx
    left = (2 * middle - g.ring[2], g.ring[1], 2 * middle - g.ring[0], g.ring[3])

    # GATE
    g.gate_top = g.gate_bottom = None
    span = []
    if top:
        g.gate_top = layout.paint('m1', (left[0], top[0][1], max(r[2] for r in top), top[0][3]))
        span += [g.gate_top[1], g.gate_top[3]]
    if bottom:
        g.gate_bottom = layout.paint('m1', (left[0], bottom[0][1], max(r[2] for r in bottom), bottom[0][3]))
        span += [g.gate_bottom[1], g.gate_bottom[3]]
    g.joint = layout.paint('m1', (left[0], min(span), left[2], max(span)))

    # SOURCE AND DRAIN
    stripe_height = height(g.stripes[0])
    bar = snap(max(0.26, min(1.2, (stripe_height - 0.5) / 2)))
    if bars == 'split':
        groups = {'even': (g.stripes[0::2], 'top'), 'odd': (g.stripes[1::2], 'bottom')}
    else:
        groups = {'even': (g.stripes, bars)}
    g.bars = {}
    for key, (stripes, side) in groups.items():
        for stripe in stripes:
            cx = (stripe[0] + stripe[2]) / 2
            if side == 'top':
                cut = (cx - 0.13, stripe[3] - 0.05 - bar, cx + 0.13, stripe[3] - 0.05)
            else:
                cut = (cx - 0.13, stripe[1] + 0.05, cx + 0.13, stripe[1] + 0.05 + bar)
            layout.via('via1', cut, lower=(0, 0.05), upper=(0, 0))
        first, last = stripes[0], stripes[-1]
        y0 = first[3] - 0.05 - bar if side == 'top' else first[1] + 0.05
        g.bars[key] = layout.paint('m2', ((first[0] + first[2]) / 2 - 0.18, y0 - 0.05,
                                          (last[0] + last[2]) / 2 + 0.18, y0 + bar + 0.05))
    g.bars.setdefault('odd', g.bars['even'])
    return g


def column_exit(layout, column, side, outline, reach=0.8):
    """Carries an m1 column (gate joint, tap ring, resistor head) past the outline to a via onto m2."""
    cx = (column[0] + column[2]) / 2
    if side == 'up':
        layout.paint('m1', (column[0], column[1], column[2], outline[3] + reach))
        via = (cx - 0.15, outline[3] + reach - 0.36, cx + 0.15, outline[3] + reach - 0.05)
    else:
        layout.paint('m1', (column[0], outline[1] - reach, column[2], column[3]))
        via = (cx - 0.15, outline[1] - reach + 0.05, cx + 0.15, outline[1] - reach + 0.36)
    layout.via('via1', via)
    return grow(via, 0.05)


def comb(layout, bar, side, outline, depth=4.0):
    """A wide m1 sheet past the outline, tied to an m1 gate bar by narrow teeth so that the wide
    metal keeps its larger spacing from the fingers. Returns the sheet and the teeth's resistance."""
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


def sheet(layout, bar, side, outline):
    """A gate sheet with vias stacked up to m5."""
    body, teeth = comb(layout, bar, side, outline)
    area = grow(body, -0.05)
    ohms = layout.stack(area, 'm1', 'm5')
    return grow(area, 0.12), teeth + ohms


class Item:
    """Something placed in a row: one or more devices with their local wiring."""

    def cells(self):
        return []

    def size(self):
        raise NotImplementedError

    def terminals(self):
        """The nets and sides of the pins, known before anything is drawn."""
        raise NotImplementedError

    def keepout(self, quiet):
        """Where the planes must not reach: the whole item if it carries a quiet net."""
        return [self.box] if {net for net, side in self.terminals()} & set(quiet) else []


class MosItem(Item):
    """A transistor, or several parts of one side by side.

    exits maps the terminals d, s, g and b to how they leave the device:
    up or down     a drop into the channel above or below (the gate from its joint)
    plane          the gate on a sheet past the fingers, with vias up to m5 under the net's plane
    sheet-up/down  the gate from a sheet, on an m2 pad that drops into the channel
    m4-up/down     a source or drain sheet with vias up to an m4 pad for a strap (m5 likewise)
    down3          a drain on the top bar that passes the source on m3 and drops on m2
    m4-down3       the same, ending on an m4 pad for a strap
    The terminal that leaves upwards takes the bar at the top of the fingers."""
    reach = {'down3': 1.5, 'm4-down3': 3.6, 'm4-up': 3.6, 'm4-down': 3.6, 'm5-up': 3.6, 'm5-down': 3.6}

    def __init__(self, device, exits, parts=1, name=None, fingers=None):
        self.device = device
        self.name = name or device.name.replace('.', '_')
        self.exits = exits
        self.same = device.nets[0] == device.nets[2]
        total = fingers or device.nf
        counts = [total // parts + (1 if i < total % parts else 0) for i in range(parts)]
        self.parts = [mos_cell(device, count) for count in counts]
        self.gap = 0.6
        self.order = self.assign()

    @staticmethod
    def heading(exit):
        if exit in ('down3', 'm4-down3'):
            return 'top'
        if exit == 'plane':
            return 'any'
        return 'up' if exit.endswith('up') else 'down'

    def assign(self):
        """Which bar d and s take: even fingers on the top bar, odd ones on the bottom bar."""
        d, s = self.heading(self.exits['d']), self.heading(self.exits.get('s', 'plane'))
        if self.same:
            return {'d': 'even', 's': 'even'}
        if d in ('up', 'top') or s == 'down':
            return {'d': 'even', 's': 'odd'}
        return {'d': 'odd', 's': 'even'}

    def bar_side(self):
        if not self.same:
            return 'split'
        return 'bottom' if self.heading(self.exits['d']) == 'down' else 'top'

    def gate_side(self):
        g = self.exits['g']
        if g.startswith('sheet-'):
            return g[6:]
        headings = {self.heading(self.exits[t]) for t in 'ds' if t in self.exits}
        if g == 'plane' and {'up', 'down'} <= headings:
            sys.exit(f'{self.device.name}: no side is left for the gate sheet')
        return 'down' if headings & {'up'} or headings == {'any'} else 'up'

    def margins(self):
        top = bottom = 0.0
        if self.exits['g'] in ('plane', 'sheet-up', 'sheet-down'):
            if self.gate_side() == 'up':
                top = 4.6
            else:
                bottom = 4.6
        for t in 'ds':
            exit = self.exits.get(t, '')
            if exit in self.reach:
                if self.heading(exit) == 'up':
                    top = max(top, self.reach[exit])
                else:
                    bottom = max(bottom, self.reach[exit])
        return top, bottom

    def margin(self):
        return max(self.margins())

    def cells(self):
        return self.parts

    def size(self):
        widths = [width(c.outline) for c in self.parts]
        top, bottom = self.margins()
        return (sum(widths) + self.gap * (len(widths) - 1),
                max(height(c.outline) for c in self.parts) + top + bottom)

    def nets(self):
        d, g, s, b = self.device.nets
        return {'d': d, 'g': g, 's': s, 'b': b}

    def terminals(self):
        nets = self.nets()
        result = []
        for t, exit in self.exits.items():
            if t == 's' and self.same:
                continue
            side = {'down3': 'down', 'sheet-up': 'up', 'sheet-down': 'down'}.get(exit, exit)
            result.append((nets[t], side if side in ('up', 'down', 'plane') else 'strap'))
            if exit in self.reach and exit != 'down3':
                result.append((nets[t], self.heading(exit).replace('top', 'down')))
        return result

    def draw(self, layout, x, y):
        nets = self.nets()
        top, bottom = self.margins()
        cell_height = max(height(c.outline) for c in self.parts)
        pins = []
        self.geometry = []
        for index, cell in enumerate(self.parts):
            name = self.name + (f'_{index}' if len(self.parts) > 1 else '')
            g = draw_mos(layout, cell, x, y + bottom + (cell_height - height(cell.outline)) / 2, name, self.bar_side())
            self.geometry.append(g)
            x = g.outline[2] + self.gap
            down3 = self.exits.get('d') in ('down3', 'm4-down3')
            for terminal, exit in self.exits.items():
                net = nets[terminal]
                if terminal in 'ds':
                    if terminal == 's' and self.same:
                        continue
                    bar = g.bars[self.order[terminal]]
                    if exit in ('down3', 'm4-down3'):
                        half = (bar[0], bar[1] + 0.05, (bar[0] + bar[2]) / 2 - 0.3, bar[3] - 0.05)
                        layout.via('via2', half, lower=(0, 0), upper=(0, 0.05))
                        depth = self.reach[exit]
                        layout.paint('m3', (half[0], g.outline[1] - depth, half[2], half[3] + 0.05))
                        if exit == 'down3':
                            pad = (half[0], g.outline[1] - depth, half[2], g.outline[1] - 0.6)
                            layout.via('via2', pad)
                            pins.append(Pin(net, 'm2', grow(pad, 0.05), 'down'))
                        else:
                            pad = (half[0], g.outline[1] - depth, half[2], g.outline[1] - 0.6)
                            layout.via('via3', pad, lower=(0, 0), upper=(0, 0))
                            ohms = (via_ohms('via2', half) + via_ohms('via3', pad) +
                                    sheet_ohms('m3', centre(half)[1] - centre(pad)[1], width(half)))
                            pins.append(Pin(net, 'm4', pad, 'strap', ohms))
                            pins.append(Pin(net, 'm4', pad, 'down'))
                    elif exit in ('m4-up', 'm4-down', 'm5-up', 'm5-down'):
                        pad, ohms = bar_strap(layout, bar, exit[3:], g.outline, exit[:2], self.reach[exit])
                        pins.append(Pin(net, exit[:2], pad, 'strap', ohms))
                        # the same sheet also drops into the channel for the net's DC paths
                        edge = pad[3] if exit.endswith('up') else pad[1]
                        pins.append(Pin(net, 'm2', (pad[0], edge - 0.1, pad[2], edge + 0.1), exit[3:]))
                    elif down3 and terminal == 's':
                        pins.append(Pin(net, 'm2', ((bar[0] + bar[2]) / 2 + 0.3, bar[1], bar[2], bar[3]), exit))
                    else:
                        pins.append(Pin(net, 'm2', bar, exit))
                elif terminal == 'g':
                    side = self.gate_side()
                    gate_bar = g.gate_top if side == 'up' else g.gate_bottom
                    if exit == 'plane':
                        pad, ohms = sheet(layout, gate_bar, side, g.outline)
                        pins.append(Pin(net, 'm5', pad, 'plane', ohms))
                    elif exit.startswith('sheet-'):
                        pins.append(Pin(net, 'm2', gate_sheet(layout, gate_bar, side, g.outline), side))
                    else:
                        pins.append(Pin(net, 'm2', column_exit(layout, g.joint, exit, g.outline), exit))
                elif terminal == 'b':
                    pins.append(Pin(net, 'm2', column_exit(layout, g.ring, exit, g.outline), exit))
        if self.device.model.startswith('pfet') and len(self.parts) > 1:
            layout.paint('nwell', (self.geometry[0].outline[0], min(g.outline[1] for g in self.geometry),
                                   self.geometry[-1].outline[2], max(g.outline[3] for g in self.geometry)))
        return pins


def bar_strap(layout, bar, side, outline, layer, depth):
    """A source or drain bar carried past the outline on an m2 sheet, with vias up to an m4 or m5 pad.
    The sheet keeps clear of the gate joint and the tap ring at the ends of the bar. Returns the pad
    and the resistance from the bar to it."""
    x0, x1 = bar[0] + 0.4, bar[2] - 0.4
    if side == 'up':
        layout.paint('m2', (x0, bar[1], x1, outline[3] + depth))
        area = (x0, outline[3] + 0.6, x1, outline[3] + depth - 0.1)
    else:
        layout.paint('m2', (x0, outline[1] - depth, x1, bar[3]))
        area = (x0, outline[1] - depth + 0.1, x1, outline[1] - 0.6)
    run = abs(centre(area)[1] - centre(bar)[1])
    ohms = sheet_ohms('m2', run, x1 - x0) + layout.stack(area, 'm2', layer)
    return area, ohms


def gate_sheet(layout, bar, side, outline):
    """A gate sheet with vias onto an m2 pad."""
    body, teeth = comb(layout, bar, side, outline)
    area = grow(body, -0.05)
    layout.via('via1', area)
    return grow(area, 0.05)


class Dummy:
    """A one-finger device of a mirror's size with every terminal on the supply."""

    def __init__(self, device, supply, name):
        self.name = name
        self.model = device.model
        self.nets = [supply] * 4
        self.w = device.w / device.nf
        self.l = device.l
        self.nf = 1


class GroupItem(Item):
    """Items side by side, centred on one line; a pfet group shares one n-well."""

    def __init__(self, items, gap=1.0, nwell=False):
        self.items = items
        self.gap = gap
        self.nwell = nwell

    def cells(self):
        return [c for item in self.items for c in item.cells()]

    def size(self):
        sizes = [item.size() for item in self.items]
        return sum(w for w, h in sizes) + self.gap * (len(sizes) - 1), max(h for w, h in sizes)

    def terminals(self):
        return [t for item in self.items for t in item.terminals()]

    def draw(self, layout, x, y):
        total_height = self.size()[1]
        pins = []
        left = x
        for item in self.items:
            w, h = item.size()
            pins += item.draw(layout, x, y + (total_height - h) / 2)
            x += w + self.gap
        if self.nwell:
            geometry = [g for item in self.items for g in item.geometry]
            layout.paint('nwell', (min(g.outline[0] for g in geometry), min(g.outline[1] for g in geometry),
                                   max(g.outline[2] for g in geometry), max(g.outline[3] for g in geometry)))
        return pins


def mirror(devices, supply, exits, tag):
    """A mirror row with a dummy at each end."""
    first, last = devices[0], devices[-1]
    dummy_exits = {'d': 'up', 'g': 'up', 'b': exits[first.name]['b']}
    items = [MosItem(Dummy(first, supply, tag + '_dummy_left'), dummy_exits)]
    items += [MosItem(d, exits[d.name]) for d in devices]
    items += [MosItem(Dummy(last, supply, tag + '_dummy_right'), dummy_exits)]
    return GroupItem(items, gap=0.6, nwell=first.model.startswith('pfet'))


class MimItem(Item):
    """A bank of equal MIM units in a grid. Each unit has a bottom-plate tab on its right.

    top is a tuple of: up or down (m4 drops from the plates of the edge row), plane (via4 onto the
    net's plane), m5 (a plate of the bank's own over its top plates), land-up or land-down (the
    edge row's plates take a strap). bottom is a tuple of: up or down (drops from the tabs of the
    edge row), skirt-up or skirt-down (the bottom plates run on past the edge under vias up to an
    m4 pad for a strap), plane-up or plane-down (the same skirt with vias up to the net's plane)."""
    gap_x, gap_y, tab, skirt = 3.0, 2.0, 2.7, 3.6

    def __init__(self, devices, cols, top=('down',), bottom=('down',)):
        self.devices = devices
        self.cols = min(cols, len(devices))
        self.rows = -(-len(devices) // self.cols)
        self.top, self.bottom = top, bottom
        self.unit = mim_cell(devices[0])
        self.top_net, self.bottom_net = devices[0].nets
        for d in devices:
            assert d.nets == devices[0].nets and (d.w, d.l) == (devices[0].w, devices[0].l), d

    def cells(self):
        return [self.unit]

    def pitch(self):
        return width(self.unit.outline) + self.gap_x, height(self.unit.outline) + self.gap_y

    def skirts(self):
        below = self.skirt if any(b.endswith('down') and b != 'down' for b in self.bottom) else 0.0
        above = self.skirt if any(b.endswith('up') and b != 'up' for b in self.bottom) else 0.0
        return below, above

    def size(self):
        px, py = self.pitch()
        below, above = self.skirts()
        return ((self.cols - 1) * px + width(self.unit.outline) + self.tab,
                (self.rows - 1) * py + height(self.unit.outline) + below + above)

    def terminals(self):
        sides = {'up': 'up', 'down': 'down', 'plane': 'plane', 'plane-up': 'plane', 'plane-down': 'plane'}
        result = [(self.top_net, sides.get(side, 'strap')) for side in self.top if side != 'm5']
        result += [(self.bottom_net, sides.get(side, 'strap')) for side in self.bottom]
        return result + [(self.bottom_net, side[6:]) for side in self.bottom if side.startswith('skirt-')]

    def keepout(self, quiet):
        return [self.box] if {self.top_net, self.bottom_net} & set(quiet) else []

    def draw(self, layout, x, y):
        px, py = self.pitch()
        w, h = self.size()
        below, above = self.skirts()
        inner = (x, y + below, x + w, y + h - above)
        pins = []
        units = []
        self.via4_areas = []
        for index, device in enumerate(self.devices):
            col, row = index % self.cols, index // self.cols
            ux, uy = x + col * px, inner[3] - height(self.unit.outline) - row * py
            dx, dy = layout.place(self.unit, ux, uy, device.name.replace('.', '_'))
            outline = shift(self.unit.outline, dx, dy)
            m4 = [shift(r, dx, dy) for r in self.unit.pieces['m4']]
            plate = max(m4, key=lambda r: width(r) * height(r))
            cy = (outline[1] + outline[3]) / 2
            tab = (outline[2] + 0.3, cy - 1.2, outline[2] + self.tab, cy + 1.2)
            layout.paint('m3', (outline[2] - 0.5, tab[1], tab[2], tab[3]))
            layout.via('via3', grow(tab, -0.05))
            units.append((row, plate, tab, outline))
        if len(self.devices) > 1:
            layout.paint('m3', inner)
        span = (x, x + w - self.tab)
        edge = {'up': 0, 'down': self.rows - 1}
        for row, plate, tab, outline in units:
            cx = (plate[0] + plate[2]) / 2
            for side in self.top:
                if side == 'plane':
                    area = centre_box(plate, 8.0)
                    layout.via('via4', area)
                    pins.append(Pin(self.top_net, 'm5', grow(area, 0.12), side, via_ohms('via4', area)))
                elif side in edge and row == edge[side]:
                    y0 = plate[3] - 1.0 if side == 'up' else plate[1]
                    pins.append(Pin(self.top_net, 'm4', (cx - 1.5, y0, cx + 1.5, y0 + 1.0), side))
                elif side.startswith('land-') and row == edge[side[5:]]:
                    pins.append(Pin(self.top_net, 'm4', plate, 'strap'))
                    pins[-1].plate = True
            for side in self.bottom:
                if side in edge and row == edge[side]:
                    pins.append(Pin(self.bottom_net, 'm4', grow(tab, -0.05), side))
            if 'm5' in self.top:
                self.via4_areas.append(layout.via('via4', centre_box(plate, 8.0)))
        for side in self.bottom:
            if side in ('up', 'down'):
                continue
            where = side.split('-')[1]
            if where == 'down':
                skirt = (span[0], y, span[1], y + below + 0.5)
                area = (span[0] + 0.3, y + 0.3, span[1] - 0.3, y + below - 0.5)
            else:
                skirt = (span[0], y + h - above - 0.5, span[1], y + h)
                area = (span[0] + 0.3, y + h - above + 0.5, span[1] - 0.3, y + h - 0.3)
            layout.paint('m3', skirt)
            for row, plate, tab, outline in units:
                if row == edge[where]:
                    edge_y = outline[1] if where == 'down' else outline[3]
                    middle = centre(skirt)[1]
                    layout.paint('m3', (outline[0], min(edge_y, middle), outline[2], max(edge_y, middle)))
            top_layer = 'm5' if side.startswith('plane') else 'm4'
            ohms = layout.stack(area, 'm3', top_layer)
            pins.append(Pin(self.bottom_net, top_layer, grow(area, 0.12) if top_layer == 'm5' else area,
                            'plane' if top_layer == 'm5' else 'strap', ohms))
            if top_layer == 'm4':
                level = area[1] if where == 'down' else area[3] - 0.2
                pins.append(Pin(self.bottom_net, 'm4', (area[0], level, area[2], level + 0.2), where, ohms))
        if 'm5' in self.top:
            self.plate = layout.paint('m5', (x, inner[1], x + w - self.tab, inner[3]))
        elif self.rows > 1:
            # top plates of each column joined on m4 across the gaps, as the kit's own arrays do
            for (row, plate, tab, outline), (_, lower, _, _) in zip(units, units[self.cols:]):
                cx = (plate[0] + plate[2]) / 2
                layout.paint('m4', (cx - 2.0, lower[3] - 0.5, cx + 2.0, plate[1] + 0.5))
        return pins


def centre_box(rect, size):
    cx, cy = centre(rect)
    half = min(size, width(rect) - 1.0, height(rect) - 1.0) / 2
    return (cx - half, cy - half, cx + half, cy + half)


class ResistorItem(Item):
    """A poly resistor standing upright: the first net at the top head, the second at the bottom."""

    def __init__(self, device, swap=False, body='down'):
        self.device = device
        self.cell = resistor_cell(device)
        nets = device.nets
        self.top_net, self.bottom_net = (nets[1], nets[0]) if swap else (nets[0], nets[1])
        self.body_net = nets[2] if len(nets) > 2 else 'VSS'
        self.body = body

    def cells(self):
        return [self.cell]

    def size(self):
        return width(self.cell.outline), height(self.cell.outline)

    def terminals(self):
        return [(self.top_net, 'up'), (self.bottom_net, 'down'), (self.body_net, self.body)]

    def draw(self, layout, x, y):
        dx, dy = layout.place(self.cell, x, y, self.device.name.replace('.', '_'))
        outline = shift(self.cell.outline, dx, dy)
        pieces = [shift(r, dx, dy) for r in self.cell.pieces['m1']]
        ring = max(pieces, key=lambda r: r[2])
        bottom, top = sorted((r for r in pieces if r is not ring), key=lambda r: r[1])
        pins = []
        for pad, net, side in ((top, self.top_net, 'up'), (bottom, self.bottom_net, 'down')):
            cx = (pad[0] + pad[2]) / 2
            half = max(0.15, width(pad) / 2 - 0.05)
            if side == 'up':
                via = (cx - half, pad[3] - 0.36, cx + half, pad[3] - 0.05)
            else:
                via = (cx - half, pad[1] + 0.05, cx + half, pad[1] + 0.36)
            layout.via('via1', via)
            pins.append(Pin(net, 'm2', grow(via, 0.05), side))
        pins.append(Pin(self.body_net, 'm2', column_exit(layout, ring, self.body, outline), self.body))
        return pins


class DnwItem(Item):
    """A transistor in an isolated p-well: deep n-well under it, its n-well ring tied to tap_net."""
    inside, outside = 1.75, 0.5

    def __init__(self, item, tap_net, tap_side):
        self.item = item
        self.tap_net, self.tap_side = tap_net, tap_side

    def cells(self):
        return self.item.cells()

    def size(self):
        w, h = self.item.size()
        top, bottom = self.item.margins()
        core = h - top - bottom
        return w + 2 * (self.inside + self.outside), core + 2 * max(self.inside + self.outside, top, bottom)

    def terminals(self):
        return self.item.terminals() + [(self.tap_net, self.tap_side)]

    def draw(self, layout, x, y):
        w, h = self.size()
        iw, ih = self.item.size()
        top, bottom = self.item.margins()
        core = ih - top - bottom
        rim = self.inside + self.outside
        pins = self.item.draw(layout, x + rim, y + h / 2 - core / 2 - bottom)
        outlines = [g.outline for g in self.item.geometry]
        core = (min(o[0] for o in outlines), min(o[1] for o in outlines),
                max(o[2] for o in outlines), max(o[3] for o in outlines))
        area = grow(core, self.inside)
        layout.deep_nwell(area)
        # the tap sits on the left side of the ring, near the end that faces its channel
        lx = area[0] - 0.03
        ly = area[3] - 1.5 if self.tap_side == 'up' else area[1] + 1.5
        layout.paint('li', (lx - 0.3, ly - 0.4, lx + 0.3, ly + 0.4))
        layout.paint('mcon', (lx - 0.085, ly - 0.085, lx + 0.085, ly + 0.085))
        layout.paint('m1', (lx - 0.2, ly - 0.3, lx + 0.2, ly + 0.3))
        via = (lx - 0.15, ly - 0.15, lx + 0.15, ly + 0.15)
        layout.via('via1', via)
        pins.append(Pin(self.tap_net, 'm2', grow(via, 0.05), self.tap_side))
        return pins


class LnaItem(Item):
    """The input pair: M1 in two halves around its replica (one common centroid), M2 above M1.
    M1's gate contacts alternate between the ends of its fingers, so each half gets an m1 sheet at
    both ends, joined by a widened joint that leaves on a via array."""
    tier_gap, base = 4.6, 3.6

    def __init__(self, m1, replica, m2):
        self.m1, self.replica, self.m2 = m1, replica, m2
        half = m1.nf // 2
        self.bottom = [mos_cell(m1, half), mos_cell(replica), mos_cell(m1, m1.nf - half)]
        self.top = mos_cell(m2)
        self.gap = 3.0

    def cells(self):
        return self.bottom + [self.top]

    def size(self):
        bottom_width = sum(width(c.outline) for c in self.bottom) + 2 * self.gap
        bottom_height = max(height(c.outline) for c in self.bottom)
        return (max(bottom_width, width(self.top.outline)) + 8.0,
                self.base + bottom_height + self.tier_gap + height(self.top.outline) + 4.0)

    def terminals(self):
        _, gate, source, body = self.m1.nets
        return [(gate, 'down'), (source, 'down'), (body, 'down'), (self.replica.nets[1], 'down'),
                (self.replica.nets[2], 'down'), (self.m2.nets[0], 'plane'), (self.m2.nets[1], 'up'),
                (self.m2.nets[3], 'up')]

    def keepout(self, quiet):
        """M1 and the replica with their gate sheets and exits; M2 above them carries no quiet net."""
        nets = set(self.m1.nets[1:3]) | set(self.replica.nets)
        return [self.tier] if nets & set(quiet) else []

    def draw(self, layout, x, y):
        w, h = self.size()
        _, gate, source, body = self.m1.nets
        bottom_width = sum(width(c.outline) for c in self.bottom) + 2 * self.gap
        bottom_height = max(height(c.outline) for c in self.bottom)
        cx = x + w / 2
        left = cx - bottom_width / 2
        base = y + self.base
        pins = []
        parts = []
        for index, cell in enumerate(self.bottom):
            name = (self.m1.name + ('_a' if index == 0 else '_b')) if index != 1 else self.replica.name
            g = draw_mos(layout, cell, left, base + (bottom_height - height(cell.outline)) / 2, name.replace('.', '_'))
            parts.append(g)
            left = g.outline[2] + self.gap
        top = draw_mos(layout, self.top, cx - width(self.top.outline) / 2,
                       base + bottom_height + self.tier_gap, self.m2.name.replace('.', '_'))
        self.geometry = parts + [top]

        # M1 HALVES
        tier = [g.outline for g in parts]
        for g in (parts[0], parts[2]):
            upper, upper_teeth = comb(layout, g.gate_top, 'up', g.outline, depth=2.0)
            lower, _ = comb(layout, g.gate_bottom, 'down', g.outline, depth=2.0)
            joint = layout.paint('m1', (g.joint[0] - 2.0, lower[1] - 1.4, g.joint[2], upper[3]))
            tier += [upper, lower, joint]
            area = (joint[0] + 0.05, joint[1] + 0.05, joint[2] - 0.05, lower[1] - 0.25)
            layout.via('via1', area)
            # m2 doubles the joint up to the far sheet
            layout.paint('m2', (joint[0], area[1], joint[2], upper[3]))
            layout.via('via1', (joint[0] + 0.05, upper[1] + 0.05, joint[2] - 0.05, upper[3] - 0.05))
            # to the fingers contacted at the far end: up the joint and across the upper sheet
            rise = upper[3] - area[3]
            joint_ohms = 1 / (1 / sheet_ohms('m1', rise, width(joint)) + 1 / sheet_ohms('m2', rise, width(joint)))
            ohms = (via_ohms('via1', area) + joint_ohms + sheet_ohms('m1', width(upper) / 2, height(upper)) +
                    upper_teeth)
            pins.append(Pin(gate, 'm2', grow(area, 0.05), 'down', ohms))
            bar = g.bars['odd']
            pins.append(Pin(source, 'm2', (max(bar[0], joint[2] + 1.0), bar[1], bar[2], bar[3]), 'down'))
            pins.append(Pin(body, 'm2', column_exit(layout, g.ring, 'down', g.outline, reach=2.4), 'down'))

        # REPLICA DIODE
        g = parts[1]
        bar = g.bars['even']
        jx = (g.joint[0] + g.joint[2]) / 2
        layout.via('via1', (jx - 0.15, bar[1] + 0.1, jx + 0.15, bar[3] - 0.1))
        layout.paint('m2', (jx - 0.2, bar[1], bar[0] + 0.2, bar[3]))
        pins.append(Pin(self.replica.nets[1], 'm2', column_exit(layout, g.joint, 'down', g.outline), 'down'))
        pins.append(Pin(self.replica.nets[2], 'm2', g.bars['odd'], 'down'))
        pins.append(Pin(self.replica.nets[3], 'm2', column_exit(layout, g.ring, 'down', g.outline), 'down'))
        tier += [pin.rect for pin in pins]
        self.tier = (min(r[0] for r in tier), min(r[1] for r in tier), max(r[2] for r in tier),
                     max(r[3] for r in tier))

        # SHARED DRAIN
        a, b = parts[0].bars['even'], parts[2].bars['even']
        layout.via('via2', a)
        layout.via('via2', b)
        layout.paint('m3', (a[0], a[1], b[2], a[3]))
        upper = top.bars['odd']
        layout.via('via2', upper)
        layout.paint('m3', (max(a[0], upper[0]), a[1], min(b[2], upper[2]), upper[3]))

        # M2
        pad, ohms = bar_strap(layout, top.bars['even'], 'up', top.outline, 'm5', 3.6)
        pins.append(Pin(self.m2.nets[0], 'm5', grow(pad, 0.12), 'plane', ohms))
        pins.append(Pin(self.m2.nets[1], 'm2', column_exit(layout, top.joint, 'up', top.outline), 'up'))
        pins.append(Pin(self.m2.nets[3], 'm2', column_exit(layout, top.ring, 'up', top.outline), 'up'))
        return pins


# ROWS, CHANNELS AND SPINE
# Rows of items stack upwards with a channel below, between and above them. A pin drops on m2 (m4
# for MIM plates) into the channel on its side and lands on its net's m3 track there. Nets found in
# more than one channel also get an m4 riser in the spine left of the rows, which every one of
# their tracks reaches. TANK and NOTCH instead meet on m5 planes over their devices.
# The planes stay the extraction's fringe halo away from the metal of the quiet nets (the input
# side of the cascode), so that no capacitance bypasses M2. Where a bridge between two rows of a
# plane has to cross a quiet track, a VSS sheet on m4 shields the track from it.

POWER = ('VDD', 'VSS')
TRACK_SPACE, RISER_SPACE, CHANNEL_MARGIN = 0.8, 1.2, 1.5
SHIELD_MARGIN, M4_SPACE, PLANE_LEAST = 1.0, 0.5, 2.0


class Floorplan:
    def __init__(self, rows, wide, broad, planes, links, single, quiet, halo, row_gap=4.0):
        self.rows = rows            # (name, items, align) from the bottom up
        self.wide = wide            # nets given wide tracks and risers
        self.broad = broad          # nets whose drops are as wide as their pins
        self.planes = planes
        self.links = links          # (item, item, net) joined by a strap
        self.single = single        # straps left on m4 alone, under a plane
        self.quiet = quiet          # nets that the planes keep clear of
        self.halo = halo            # how far they keep clear
        self.row_gap = row_gap

    def track_width(self, net):
        if net in self.broad:
            return 6.0
        return 3.0 if net in POWER or net in self.wide else 0.6

    def riser_width(self, net):
        return 4.0 if net in POWER else 3.0 if net in self.wide else 0.6

    def drop_width(self, net):
        if net in self.broad:
            return 20.0
        return 3.0 if net in POWER or net in self.wide else 0.5

    def plan(self):
        count = len(self.rows)
        self.channel_nets = [dict() for _ in range(count + 1)]
        for index, (name, items, align) in enumerate(self.rows):
            for item in items:
                for net, side in item.terminals():
                    if side in ('up', 'down'):
                        channel = index + 1 if side == 'up' else index
                        counts = self.channel_nets[channel].setdefault(net, [0, 0])
                        counts[0 if side == 'up' else 1] += 1
        self.tracks = []
        self.channel_height = []
        for nets in self.channel_nets:
            # nets reached only from the row below sit low, those reached only from above sit high,
            # and the widest nets sit nearest to the row that reaches them
            def key(net):
                ups, downs = nets[net]
                group = 0 if not downs else 2 if not ups else 1
                near = (net not in self.broad) if group == 0 else (net in self.broad) if group == 2 else 0
                return group, near, downs - ups, net
            order = sorted(nets, key=key)
            offsets, y = {}, CHANNEL_MARGIN
            for net in order:
                offsets[net] = y
                y += self.track_width(net) + TRACK_SPACE
            self.tracks.append(offsets)
            self.channel_height.append(y - TRACK_SPACE + CHANNEL_MARGIN if nets else 2 * CHANNEL_MARGIN)
        self.row_y, self.channel_y = [], []
        y = 0.0
        for index, (name, items, align) in enumerate(self.rows):
            self.channel_y.append(y)
            y += self.channel_height[index]
            self.row_y.append(y)
            y += max(item.size()[1] for item in items)
        self.channel_y.append(y)
        self.height = y + self.channel_height[-1]

    def positions(self):
        """The x of every item: packed from the left, and no further left than its at() allows."""
        placed = {}
        for settle in (False, True):
            for name, items, align in self.rows:
                x = 0.0
                for item in items:
                    if settle and getattr(item, 'at', None):
                        x = max(x, snap(item.at(placed)))
                    placed[item] = (x, x + item.size()[0])
                    x += item.size()[0] + self.row_gap
        return placed

    def draw(self, layout):
        self.plan()
        self.pins = []
        placed = self.positions()
        for index, (name, items, align) in enumerate(self.rows):
            row_height = max(item.size()[1] for item in items)
            for item in items:
                w, h = item.size()
                x = placed[item][0]
                where = getattr(item, 'align', align)
                y = self.row_y[index] + {'centre': (row_height - h) / 2, 'top': row_height - h, 'bottom': 0}[where]
                item.box = (x, y, x + w, y + h)
                item.pins = item.draw(layout, x, y)
                for pin in item.pins:
                    pin.owner = item
                    channel = index + 1 if pin.side == 'up' else index
                    self.pins.append((channel, pin))
        self.draw_links(layout)
        self.route(layout)
        self.draw_planes(layout)

    def draw_links(self, layout):
        """Straight straps between the strap pads of two items, one above the other."""
        self.link_rects = []
        self.link_ohms, self.landings = {}, {}
        for a, b, net in self.links:
            pads_a = [p for p in a.pins if p.net == net and p.side == 'strap']
            pads_b = [p for p in b.pins if p.net == net and p.side == 'strap']
            if not pads_a or not pads_b:
                sys.exit(f'no strap pads for {net} on both ends')
            p, q = max(((p, q) for p in pads_a for q in pads_b),
                       key=lambda pq: min(pq[0].rect[2], pq[1].rect[2]) - max(pq[0].rect[0], pq[1].rect[0]))
            x0, x1 = max(p.rect[0], q.rect[0]), min(p.rect[2], q.rect[2])
            if x1 - x0 < 2.0 or p.layer != q.layer:
                sys.exit(f'the strap pads of {net} do not face each other: {p} {q}')
            low, high = sorted((p, q), key=lambda pin: pin.rect[1])
            rect = layout.paint(p.layer, (x0, low.rect[1], x1, high.rect[3]))
            self.link_rects.append((p.layer, net, rect))
            # a strap that lands on a top plate ends at the plate's edge
            top = high.rect[1] if getattr(high, 'plate', False) else centre(high.rect)[1]
            bottom = low.rect[3] if getattr(low, 'plate', False) else centre(low.rect)[1]
            ohms = sheet_ohms(p.layer, top - bottom, x1 - x0)
            if p.layer == 'm4' and net not in self.single:
                # m5 doubles the strap, with vias at both ends
                ends = []
                for pin in (low, high):
                    if getattr(pin, 'plate', False):
                        edge = pin.rect[1] if pin is high else pin.rect[3]
                        area = (x0 + 0.2, edge + 0.3, x1 - 0.2, edge + 4.0) if pin is high else \
                               (x0 + 0.2, edge - 4.0, x1 - 0.2, edge - 0.3)
                    else:
                        area = (x0 + 0.2, pin.rect[1] + 0.2, x1 - 0.2, pin.rect[3] - 0.2)
                    layout.via('via4', area)
                    ends.append(area)
                upper = layout.paint('m5', (x0, min(e[1] for e in ends) - 0.12, x1, max(e[3] for e in ends) + 0.12))
                self.link_rects.append(('m5', net, upper))
                doubled = sheet_ohms('m5', top - bottom, x1 - x0) + sum(via_ohms('via4', e) for e in ends)
                ohms = 1 / (1 / ohms + 1 / doubled)
            self.link_ohms[net] = p.ohms + q.ohms + ohms
            self.landings[net] = q.rect

    def route(self, layout):
        drops = {}
        for channel, pin in self.pins:
            if pin.side not in ('up', 'down'):
                continue
            offset = self.tracks[channel][pin.net]
            track_y0 = self.channel_y[channel] + offset
            track_y1 = track_y0 + self.track_width(pin.net)
            drops.setdefault(channel, []).append((pin, track_y0, track_y1))
        self.track_rects = {}
        self.drops = {}
        spans = {}
        for channel, items in sorted(drops.items()):
            placed = list(self.link_rects)
            items.sort(key=lambda item: width(item[0].rect))
            for pin, t0, t1 in items:
                layer = 'm4' if pin.layer == 'm4' else 'm2'
                span = min(self.drop_width(pin.net), width(pin.rect))
                y0, y1 = (pin.rect[1], t1 + 0.15) if pin.side == 'up' else (t0 - 0.15, pin.rect[3])
                rect = self.fit(pin, span, y0, y1, layer, placed)
                placed.append((layer, pin.net, rect))
                layout.paint(layer, rect)
                if layer == 'm4':
                    layout.via('via3', (rect[0], t0 + 0.05, rect[2], t1 - 0.05), lower=(0.05, 0.05), upper=(0.05, 0.05))
                else:
                    layout.via('via2', (rect[0], t0 + 0.05, rect[2], t1 - 0.05), lower=(0, 0), upper=(0, 0.05))
                spans.setdefault((channel, pin.net), []).append((rect[0], rect[2]))
                self.drops.setdefault(pin.net, []).append((channel, layer, rect, t0, t1, pin))

        # RISERS
        channels_of = {}
        for channel, net in spans:
            channels_of.setdefault(net, []).append(channel)
        riser_nets = sorted(n for n, c in channels_of.items() if len(c) > 1)
        riser_nets.sort(key=lambda n: (n not in POWER, n))
        self.risers = {}
        x = -2.0
        for net in riser_nets:
            w = self.riser_width(net)
            self.risers[net] = (x - w, x)
            x -= w + RISER_SPACE
        for (channel, net), pieces in spans.items():
            x0 = min(p[0] for p in pieces) - 0.1
            x1 = max(p[1] for p in pieces) + 0.1
            if net in self.risers:
                x0 = min(x0, self.risers[net][0])
            t0 = self.channel_y[channel] + self.tracks[channel][net]
            rect = (x0, t0, x1, t0 + self.track_width(net))
            layout.paint('m3', rect)
            self.track_rects.setdefault(net, []).append((channel, rect))
        self.riser_rects = {}
        for net, (x0, x1) in self.risers.items():
            tracks = [r for c, r in self.track_rects[net]]
            rect = (x0, min(r[1] for r in tracks), x1, max(r[3] for r in tracks))
            layout.paint('m4', rect)
            self.riser_rects[net] = rect
            for r in tracks:
                layout.via('via3', (x0 + 0.05, r[1] + 0.05, x1 - 0.05, r[3] - 0.05))

    def fit(self, pin, span, y0, y1, layer, placed):
        """The drop's x-range within its pin, narrowed and moved along the pin until it clears the others."""
        lo, hi = pin.rect[0], pin.rect[2]
        middle = (lo + hi) / 2
        trials = [span - k for k in range(int(span)) if span - k >= 1.0] + [span * 0.6, span * 0.4, 0.4]
        for trial in trials:
            trial = max(0.4, min(trial, hi - lo))
            for k in range(0, int((hi - lo) / 0.1) + 2):
                for c in (middle - k * 0.05, middle + k * 0.05):
                    x0 = snap(max(lo, min(c - trial / 2, hi - trial))) if trial <= hi - lo else snap(middle - trial / 2)
                    rect = (x0, y0, snap(x0 + trial), y1)
                    if all(other_layer != layer or
                           (net == pin.net and (nested(rect, other) or nested(other, rect))) or
                           not overlaps(grow(rect, 0.3 if max(width(rect), width(other)) > 1.0 else 0.15, 0), other)
                           for other_layer, net, other in placed):
                        return rect
        sys.exit(f'no room for the drop of {pin} between {[(n, o) for l, n, o in placed if l == layer]}')

    def draw_planes(self, layout):
        """Each plane covers the pads of one row, or of two rows joined by a bridge across the channel
        between them, with its pin in the middle of the bridge. The quiet nets' metal, grown by the
        fringe halo, is cut out of it, and a shield goes under the bridge where a quiet track crosses.
        Its strap resistance is the worst from the pin to a pad: runs across the plane's rectangles
        and the pad's own vias."""
        self.plane_rects, self.plane_ohms, self.plane_pins = {}, {}, {}
        quiet = [(grow(rect, self.halo), channel) for rect, channel in self.quiet_rects()]
        for net in self.planes:
            by_row = {}
            for row, pin in self.pins:
                if pin.net == net and pin.side == 'plane':
                    by_row.setdefault(row, []).append(pin)
            if not by_row:
                continue
            if len(by_row) > 2 or (len(by_row) == 2 and max(by_row) - min(by_row) != 1):
                sys.exit(f'the {net} plane must lie in one row or two rows that meet')
            others = [r for other, r in self.m5_shapes() if other != net]
            boxes = {}
            for row, pads in by_row.items():
                x0, x1 = min(p.rect[0] for p in pads) - 1, max(p.rect[2] for p in pads) + 1
                y0, y1 = min(p.rect[1] for p in pads) - 1, max(p.rect[3] for p in pads) + 1
                # grown over the whole row where no other m5 is in the way
                bottom = self.row_y[row]
                top = bottom + max(item.size()[1] for item in self.rows[row][1])
                for r in others:
                    if r[0] < x1 + 1.6 and r[2] > x0 - 1.6:
                        if r[3] <= y0:
                            bottom = max(bottom, r[3] + 1.6)
                        elif r[1] >= y1:
                            top = min(top, r[1] - 1.6)
                boxes[row] = (x0, min(y0, bottom), x1, max(y1, top))
            pieces = [piece for row in sorted(boxes) for piece in carve(boxes[row], [r for r, c in quiet])]
            if len(boxes) == 2:
                low, high = (boxes[row] for row in sorted(boxes))
                x0, x1 = max(low[0], high[0]), min(low[2], high[2])
                if x1 - x0 < 10.0:
                    sys.exit(f'the {net} pads of two rows do not face each other')
                # the widest crossing clear of everything quiet but the channel's tracks, which are shielded
                channel = max(boxes)
                crossings = carve((x0, low[3] - 1, x1, high[1] + 1), [r for r, c in quiet if c != channel])
                bridge = max(crossings, key=width, default=None)
                if bridge is None or width(bridge) < 10.0:
                    sys.exit(f'no crossing of channel {channel} for the {net} plane keeps clear of the quiet nets')
                self.shield(layout, channel, bridge)
                pieces.append(bridge)
                pin = centre(bridge)
                start = bridge
            else:
                start = max(pieces, key=lambda r: width(r) * height(r))
                pin = centre(start)
            shapes = connected(pieces, start)
            for rect in shapes:
                layout.paint('m5', rect)
            self.plane_rects[net] = shapes
            self.plane_pins[net] = pin
            worst = 0.0
            for row, pads in by_row.items():
                for pad in pads:
                    holder = next((r for r in shapes if overlaps(r, pad.rect)), None)
                    if holder is None:
                        sys.exit(f'{pad} is cut off its plane by the quiet nets around it')
                    worst = max(worst, plane_path(shapes, pin, centre(pad.rect), holder) + pad.ohms)
            self.plane_ohms[net] = worst
        plates = [(net, r) for net, rects in self.plane_rects.items() for r in rects] + self.m5_shapes()
        for i, (net, a) in enumerate(plates):
            for other, b in plates[i + 1:]:
                if net != other and overlaps(grow(a, 1.6), b):
                    sys.exit(f'm5 of {net} {a} meets m5 of {other} {b}')

    def quiet_rects(self):
        """The metal of the quiet nets, each rectangle with the channel it runs along if it is a track."""
        rects = [(r, None) for name, items, align in self.rows for item in items for r in item.keepout(self.quiet)]
        for net in self.quiet:
            rects += [(rect, None) for channel, layer, rect, t0, t1, pin in self.drops.get(net, [])]
            rects += [(rect, channel) for channel, rect in self.track_rects.get(net, [])]
            rects += [(rect, None) for layer, other, rect in self.link_rects if other == net]
            if net in self.riser_rects:
                rects.append((self.riser_rects[net], None))
        return rects

    def shield(self, layout, channel, bridge):
        """A VSS strip on m4 between a bridge and the quiet tracks that it crosses, reaching a halo past
        the bridge on either side. Only its two ends, outside the bridge, widen over the channel's VSS
        track and take vias down to it, so that the bridge overlaps no more VSS than the strip."""
        x0, x1 = bridge[0] - self.halo, bridge[2] + self.halo
        tracks = [r for net in self.quiet for c, r in self.track_rects.get(net, [])
                  if c == channel and r[0] < x1 and r[2] > x0]
        if not tracks:
            return
        ground = [r for c, r in self.track_rects.get('VSS', []) if c == channel and r[0] <= x0 and r[2] >= x1]
        if not ground:
            sys.exit(f'no VSS track runs under the whole shield of the bridge {bridge} in channel {channel}')
        track = ground[0]
        bottom, top = self.channel_y[channel], self.channel_y[channel] + self.channel_height[channel]
        strip = (x0, max(bottom, min(r[1] for r in tracks) - SHIELD_MARGIN),
                 x1, min(top, max(r[3] for r in tracks) + SHIELD_MARGIN))
        ends = [(x, min(strip[1], track[1]), x + self.halo / 2, max(strip[3], track[3]))
                for x in (x0, x1 - self.halo / 2)]
        m4 = [rect for drops in self.drops.values() for c, layer, rect, t0, t1, pin in drops if layer == 'm4']
        m4 += list(self.riser_rects.values()) + [rect for layer, net, rect in self.link_rects if layer == 'm4']
        blocked = [r for r in m4 for sheet in [strip] + ends if overlaps(grow(sheet, M4_SPACE), r)]
        if blocked:
            sys.exit(f'the shield under the bridge {bridge} meets m4 at {blocked}')
        layout.paint('m4', strip)
        for end in ends:
            layout.paint('m4', end)
            layout.via('via3', (end[0] + 0.1, track[1] + 0.05, end[2] - 0.1, track[3] - 0.05))

    def m5_shapes(self):
        shapes = [(item.top_net, item.plate) for name, items, align in self.rows for item in all_items(items)
                  if isinstance(item, MimItem) and 'm5' in item.top]
        shapes += [(pin.net, pin.rect) for row, pin in self.pins if pin.side == 'strap' and pin.layer == 'm5']
        return shapes + [(net, rect) for layer, net, rect in self.link_rects if layer == 'm5']


def plane_path(shapes, start, end, rect):
    """Resistance of an L-shaped run on m5: across, through the height that the plane's rectangles
    cover at each step, then along the rectangle that holds the end."""
    steps = max(1, int(abs(end[0] - start[0]) / 0.5))
    ohms = 0.0
    for k in range(steps):
        x = start[0] + (end[0] - start[0]) * (k + 0.5) / steps
        tall, top = 0.0, -math.inf
        for a, b in sorted((r[1], r[3]) for r in shapes if r[0] <= x <= r[2]):
            tall += max(0.0, b - max(a, top))
            top = max(top, b)
        ohms += sheet_ohms('m5', abs(end[0] - start[0]) / steps, tall or height(rect))
    return ohms + sheet_ohms('m5', end[1] - start[1], width(rect))


def carve(rect, keepouts):
    """rect less the keep-outs: slabs between the keep-outs' edges, each split where keep-outs cross
    it, with neighbours of the same span joined. Pieces narrower than PLANE_LEAST are left out."""
    cuts = [k for k in keepouts if overlaps(k, rect)]
    xs = sorted({rect[0], rect[2]} | {min(max(v, rect[0]), rect[2]) for k in cuts for v in (k[0], k[2])})
    pieces = []
    for x0, x1 in zip(xs, xs[1:]):
        y = rect[1]
        for b0, b1 in sorted((k[1], k[3]) for k in cuts if k[0] < x1 and k[2] > x0) + [(rect[3], rect[3])]:
            if b0 - y >= PLANE_LEAST:
                joined = next((i for i, p in enumerate(pieces) if p[2] == x0 and (p[1], p[3]) == (y, b0)), None)
                if joined is None:
                    pieces.append((x0, y, x1, b0))
                else:
                    pieces[joined] = (pieces[joined][0], y, x1, b0)
            y = max(y, b1)
    return [p for p in pieces if width(p) >= PLANE_LEAST]


def connected(rects, start):
    """The rectangles reached from start through overlaps or shared edges at least PLANE_LEAST long."""
    def joined(a, b):
        across = min(a[2], b[2]) - max(a[0], b[0])
        along = min(a[3], b[3]) - max(a[1], b[1])
        return min(across, along) > -1e-9 and max(across, along) >= PLANE_LEAST

    group, todo = [start], [start]
    rest = [r for r in rects if r != start]
    while todo:
        a = todo.pop()
        for b in [r for r in rest if joined(a, r)]:
            rest.remove(b)
            group.append(b)
            todo.append(b)
    return group


def all_items(items):
    for item in items:
        yield item
        if isinstance(item, GroupItem):
            yield from all_items(item.items)
        if isinstance(item, DnwItem):
            yield item.item


def nested(a, b):
    """Whether a lies within b across x, so that the two merge without a notch."""
    return b[0] <= a[0] and a[2] <= b[2]


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


# FLOORPLAN

def floorplan(devices):
    """The rows from the bottom up. Every device of the core must land in exactly one item."""
    used = set()

    def take(name):
        if name not in devices:
            sys.exit(f'{name} is not in the core netlist')
        if name in used:
            sys.exit(f'{name} is placed twice')
        used.add(name)
        return devices[name]

    def bank(prefix, cols, top, bottom):
        members = sorted((n for n in devices if re.fullmatch(re.escape(prefix) + r'\d*', n)),
                         key=lambda n: int(re.sub(r'\D', '', n.split('.')[-1]) or 0))
        return MimItem([take(n) for n in members], cols, top, bottom)

    def mos(name, parts=1, **exits):
        return MosItem(take(name), exits, parts)

    def above(item, offset=0.0):
        return lambda placed: placed[item][0] + offset

    def after(item, gap=6.0):
        return lambda placed: placed[item][1] + gap

    up, down = 'up', 'down'
    sink = {'d': up, 'g': up, 's': down, 'b': down}
    low = {'d': up, 'g': down, 's': down, 'b': down}   # the bottom row's supplies and inputs run below it

    # NR DRAIN'S RF GROUND, NR TAIL, SWITCH DRIVERS AND THE BIAS MIRROR
    tail = [take(n) for n in ('xnegres.xref', 'xnegres.xtb', 'xnegres.xt0', 'xnegres.xt1')]
    tail_exits = {d.name: {'d': up, 'g': down, 's': down, 'b': down} for d in tail}
    tail_exits['xnegres.xref'] = low
    pmirror = [take(f'xbias.xp{i}') for i in (0, 1, 3)]
    reference_p = [take(n) for n in ('xbias.xpr', 'xbias.xpm', 'xbias.xpt')]
    reference_n = [take(n) for n in ('xbias.xnu', 'xbias.xnw')]
    drivers = [n for n in sorted(devices) if n.startswith('xdrivers.')]
    drain_bank = bank('xbias.xrd', 6, ('m5', 'land-up', up), (down,))
    row_tail = [
        drain_bank,
        mirror(tail, 'VSS', tail_exits, 'tail'),
        mos('xnegres.xs0', d=down, s=up, g=down, b=up),
        mos('xnegres.xs1', d=down, s=up, g=down, b=up),
        mos('xnegres.xqoff', d=down, s=up, g=down, b=down),
        GroupItem([MosItem(take(n), low) for n in drivers if devices[n].model.startswith('pfet')], 0.6, nwell=True),
        GroupItem([MosItem(take(n), low) for n in drivers if devices[n].model.startswith('nfet')], 0.6),
        bank('xdrivers.xcbb', 3, (up,), (down,)),
        bank('xdrivers.xcbt', 2, (up,), (down,)),
        mirror(pmirror, 'VDD', {d.name: low for d in pmirror}, 'bias'),
        mirror(reference_p, 'VDD', {d.name: low for d in reference_p}, 'reference_p'),
        mirror(reference_n, 'VSS', {d.name: low for d in reference_n}, 'reference_n'),
        GroupItem([mos('xbias.xsp', **low)], 0.6, nwell=True),
        GroupItem([mos('xbias.xsn', **low), mos('xbias.xsi', **low)], 0.6),
    ]

    # NOTCH NODE AND NR CELL
    # C2 is split between this row and the next so that the notch plane stays short.
    c2 = take('xnotch.xc2')
    nr = DnwItem(mos('xnegres.xnr', d='m4-down3', s=down, g='plane', b=down), 'VDD', down)

    def over_plate(placed):
        # the drain's pad (the left half of the device) over the middle of a plate of its RF ground
        pad = DnwItem.inside + DnwItem.outside + width(nr.item.parts[0].outline) / 4
        pitch = drain_bank.pitch()[0]
        first = placed[drain_bank][0] + width(drain_bank.unit.outline) / 2
        k = max(0, math.ceil((placed[nr][0] + pad - first) / pitch))
        return first + k * pitch - pad

    nr.at = over_plate
    row_nr = [
        mos('xnotch.xvar', d=down, g='plane', b=down),
        mos('xnotch.xc2w', d=down, g='plane', b=down),
        MosItem(c2, {'d': down, 'g': 'plane', 'b': down}, name='xnotch_xc2_a', fingers=c2.nf // 2),
        nr,
        mos('xnegres.xca', d=down, g='plane', b=down),
        bank('xnegres.xcam', 2, (down,), (down,)),
        mos('xnegres.xcb', parts=3, d=up, g='sheet-down', b=up),
        mos('xnegres.xcbw', d=up, g='sheet-down', b=up),
        mos('xnegres.xsbw', d=up, s=down, g=down, b=down),
        mos('xnotch.xs2w', d=down, s=up, g=down, b=down),
    ]
    # The branch nodes' bias resistors stand in the gap between the two branches, next to their own nodes, so
    # that only the quiet ends of the resistors reach the channels and the spine. Run from the branch nodes
    # themselves, those tracks coupled 36 fF across the C1 switch and 36 fF across L1.
    lower_c1 = bank('xnotch.xc1b', 1, (up, 'land-up'), ('plane-down',))
    lower_l1 = bank('xnotch.xcbb', 4, (up, 'land-up'), ('plane-down',))
    row_lower_branch = [
        MosItem(c2, {'d': up, 'g': 'plane', 'b': up}, name='xnotch_xc2_b', fingers=c2.nf - c2.nf // 2),
        lower_c1,
        ResistorItem(take('xnotch.xrwb')),
        ResistorItem(take('xnotch.xrlb')),
        lower_l1,
        ResistorItem(take('xnotch.xrl1')),
        bank('xnotch.xcvt', 5, ('m5', down), (down,)),
    ]

    # SERIES BRANCH SWITCHES
    c1_switch = mos('xnotch.xsw', d='m4-up', s='m4-down', g=down, b=down)
    l1b_switch = mos('xnotch.xslb', d='m5-up', s='m4-down', g=down, b=down)
    l1a_switch = mos('xnotch.xsla', d='m4-up', s='m5-down', g=down, b=down)
    c1_switch.at = above(lower_c1, 1.0)
    l1b_switch.at = above(lower_l1, 2.0)
    row_switches = [c1_switch, l1b_switch, l1a_switch, mos('xlna.xsdw', d=up, s=down, g=down, b=down)]

    # LOAD TANK
    upper_c1 = bank('xnotch.xc1a', 1, ('plane',), ('skirt-down',))
    upper_l1 = bank('xnotch.xcba', 4, ('plane',), ('skirt-down',))
    upper_c1.at = above(lower_c1)
    upper_l1.at = above(lower_l1)
    tank_cap = bank('xlna.xcd', 1, ('plane',), (down,))
    tank_step = bank('xlna.xcdw', 1, ('plane',), (down,))
    tank_cap.align = tank_step.align = 'top'
    row_upper_branch = [tank_cap, tank_step, upper_c1, ResistorItem(take('xnotch.xrwa'), swap=True),
                        ResistorItem(take('xnotch.xrla'), swap=True), upper_l1]
    for name in sorted(devices):
        if devices[name].model.startswith('cap') and name not in used and not re.search(r'\d$', name):
            row_upper_branch.append(MimItem([take(name)], 1, (up,), (up,)))
    output = bank('xbuffer.xcout', 3, ('m5', down), (down,))
    output.at = after(upper_l1)
    pair = LnaItem(take('xlna.xm1'), take('xbias.xrep'), take('xlna.xm2'))
    pair.align = 'bottom'
    # the gate resistor stands left of the pair, off the tank plane that runs from M2 to the tank devices
    row_amplifier = [
        ResistorItem(take('xlna.xrg')),
        pair,
        mos('xlna.xcdg', d=up, g='plane', b=up),
        mos('xlna.xvtk', d=up, g='plane', b=up),
        mos('xbuffer.xsf', d='down3', s=down, g='plane', b=down),
        mirror([take('xbuffer.xbref'), take('xbuffer.xsink')], 'VSS',
               {'xbuffer.xbref': sink, 'xbuffer.xsink': {'d': down, 's': up, 'g': up, 'b': down}}, 'sink'),
        output,
        ResistorItem(take('xbuffer.xrout'), swap=True),
        bank('xlna.xcin', 3, ('m5',), ('skirt-down',)),
    ]

    # RF GROUNDS, DECOUPLING AND THE POLY RESISTORS
    row_field = [
        bank('xbias.xrf', 4, ('m5', down), (down,)),
        bank('xbias.xrn', 4, ('m5', down), (down,)),
        bank('xbias.xdmp', 2, ('m5', down), (down,)),
    ]
    # resistors longer than the bottom row is tall stand in the field
    for name in sorted(devices, key=lambda n: -devices[n].l):
        if devices[name].model.startswith('res') and name not in used:
            item = ResistorItem(take(name))
            (row_field if devices[name].l > 80 else row_tail).append(item)

    missing = sorted(set(devices) - used)
    if missing:
        sys.exit(f'devices with no place in the floorplan: {missing}')
    rows = [('tail', row_tail, 'top'), ('nr', row_nr, 'centre'), ('lower_branch', row_lower_branch, 'bottom'),
            ('switches', row_switches, 'centre'), ('upper_branch', row_upper_branch, 'bottom'),
            ('amplifier', row_amplifier, 'centre'), ('field', row_field, 'bottom')]
    links = [(nr, drain_bank, 'vrd'),
             (c1_switch, upper_c1, 'xnotch.wa'), (c1_switch, lower_c1, 'xnotch.wb'),
             (l1a_switch, upper_l1, 'xnotch.la'), (l1b_switch, lower_l1, 'xnotch.lb')]
    wide = {'xnegres.src', 'vrd', 'xbuffer.follow', 'xbuffer.outr', 'GATE', 'SOURCE', 'LGA', 'RFOUT', 'xlna.tankstep',
            'xnotch.c2step', 'xnegres.cbstep', 'VRF', 'VRN'}
    floor = Floorplan(rows, wide, broad=('GATE', 'SOURCE', 'LGA'), planes=('TANK', 'NOTCH'), links=links,
                      single=('vrd',), quiet=('GATE', 'SOURCE', 'LGA', 'RFIN', 'vg1'), halo=kit_halo())
    floor.banks = {'VRF': row_field[0], 'VRN': row_field[1], 'vrd': drain_bank}
    return floor


# PORT LABELS

def label_ports(layout, floor, ports):
    """Each port is labelled where its RF current enters: on its plane, strap pad or bank plate,
    else on its track beside the devices that it feeds, else on its riser or its track."""
    places = {}
    for net in ports:
        drops = [(c, drop) for c, layer, drop, t0, t1, pin in floor.drops.get(net, [])
                 if not isinstance(pin.owner, ResistorItem)]
        if net in floor.plane_rects:
            x, y = floor.plane_pins[net]
            places[net] = ('m5', (x - 2, y - 2, x + 2, y + 2))
        elif net in floor.pads:
            places[net] = ('m5', centre_box(floor.pads[net], 1.6))
        elif net in floor.plates and net not in POWER:
            places[net] = ('m5', centre_box(floor.plates[net], 4.0))
        elif drops and net not in POWER:
            channel = drops[0][0]
            rect = next(r for c, r in floor.track_rects[net] if c == channel)
            xs = [centre(drop)[0] for c, drop in drops if c == channel]
            x = sum(xs) / len(xs)
            places[net] = ('m3', (x - 1.0, rect[1], x + 1.0, rect[3]))
        elif net in floor.risers:
            rect = floor.riser_rects[net]
            places[net] = ('m4', (rect[0], rect[1], rect[2], rect[1] + 2.0))
        elif net in floor.track_rects:
            channel, rect = floor.track_rects[net][0]
            x = centre(floor.drops[net][0][2])[0]
            places[net] = ('m3', (x - 1.0, rect[1], x + 1.0, rect[3]))
        else:
            sys.exit(f'port {net} has no metal to carry its label')
    for net, (layer, rect) in places.items():
        layout.label(net, layer, rect)
    return places


# STRAPS
# Extraction gives capacitance only, so the resistance of each RF strap comes from its drawn size
# and the kit's sheet and via resistance, taken at its worst: from the pin to the farthest device.

def channel_ohms(floor, net, start):
    """From a point on the net's track along it, through a landing via and up or down a drop, to
    each pin but those of bias resistors, which carry no RF current."""
    worst = 0.0
    for channel, layer, rect, t0, t1, pin in floor.drops[net]:
        if isinstance(pin.owner, ResistorItem):
            continue
        landing = (rect[0], t0 + 0.05, rect[2], t1 - 0.05)
        via = 'via3' if layer == 'm4' else 'via2'
        track = sheet_ohms('m3', centre(rect)[0] - start[0], floor.track_width(net))
        drop = sheet_ohms(layer, centre(pin.rect)[1] - (t0 + t1) / 2, width(rect))
        worst = max(worst, track + via_ohms(via, landing) + drop + pin.ohms)
    return worst


def bank_ohms(bank, start):
    """From a point of a bank's m5 plate to the farthest top plate, through its vias."""
    return max(plane_path([bank.plate], start, centre(a), bank.plate) + via_ohms('via4', a)
               for a in bank.via4_areas)


def strap_table(floor, places):
    pads = {pin.net: pin for row, pin in floor.pins if pin.side == 'strap' and pin.layer == 'm5'}
    links = floor.link_ohms
    landing = centre(floor.landings['vrd'])
    drain = floor.banks['vrd']
    first = min(drain.via4_areas, key=lambda a: abs(centre(a)[0] - landing[0]) + abs(centre(a)[1] - landing[1]))
    table = [
        ('strap_notch_ohm', floor.plane_ohms['NOTCH'], 'NOTCH pin to the notch node devices (m5 plane)'),
        ('strap_tank_ohm', floor.plane_ohms['TANK'], 'TANK pin to the tank devices (m5 plane)'),
        ('strap_l1a_ohm', pads['L1A'].ohms, 'L1A pin to its switch'),
        ('strap_l1b_ohm', pads['L1B'].ohms, 'L1B pin to its switch'),
        ('strap_la_ohm', links['xnotch.la'], 'L1A switch to the blocking capacitor on the tank side'),
        ('strap_lb_ohm', links['xnotch.lb'], 'L1B switch to the blocking capacitor on the notch side'),
        ('strap_c1a_ohm', links['xnotch.wa'], 'C1 half on the tank side to the C1 switch'),
        ('strap_c1b_ohm', links['xnotch.wb'], 'C1 switch to the C1 half on the notch side'),
        ('strap_vrf_ohm', bank_ohms(floor.banks['VRF'], centre(places['VRF'][1])), 'VRF pin to its MIM bank'),
        ('strap_vrn_ohm', bank_ohms(floor.banks['VRN'], centre(places['VRN'][1])), 'VRN pin to its MIM bank'),
        ('strap_vrd_ohm', links['vrd'] + via_ohms('via4', first) + bank_ohms(drain, centre(first)),
         'NR drain to its MIM bank'),
        ('strap_gate_ohm', channel_ohms(floor, 'GATE', centre(places['GATE'][1])), 'GATE pin to the gate of M1'),
        ('strap_source_ohm', channel_ohms(floor, 'SOURCE', centre(places['SOURCE'][1])),
         'SOURCE pin to the source of M1'),
        ('strap_lga_ohm', channel_ohms(floor, 'LGA', centre(places['LGA'][1])), 'LGA pin to the input capacitors'),
    ]
    return table


def write_straps(table, path):
    lines = ['* Generated by layout/yucan_core.py from the drawn straps of yucan_core; do not edit.',
             '* Resistance from each pin to the farthest device it feeds (sheet and via resistance of',
             "* Magic's sky130A technology file, typical). Extraction of the core is capacitance only.",
             '']
    for name, ohms, about in table:
        lines.append(f'* {about}')
        lines.append(f'.param {name}={ohms:.4f}')
    open(path, 'w').write('\n'.join(lines) + '\n')


# MAIN

def main():
    if os.path.isdir(BUILD):
        shutil.rmtree(BUILD)
    os.makedirs(BUILD)
    paths = [os.path.join(ROOT, 'cells', f'{name}.spice') for name in [TOP] + LEAVES]
    subcircuits = read_subcircuits(paths)
    ports = subcircuits[TOP]['ports']
    devices = flatten(subcircuits, TOP)
    sheet, cut = kit_resistances()
    SHEET.update(sheet)
    CUT.update(cut)
    floor = floorplan(devices)
    cells = [c for name, items, align in floor.rows for item in items for c in item.cells()]
    generate(cells, BUILD)
    layout = Layout(TOP)
    floor.draw(layout)
    floor.plates = {}
    floor.pads = {pin.net: pin.rect for row, pin in floor.pins if pin.side == 'strap' and pin.layer == 'm5'}
    for name, items, align in floor.rows:
        for item in items:
            if isinstance(item, MimItem) and 'm5' in item.top:
                floor.plates[item.top_net] = item.plate
    places = label_ports(layout, floor, ports)
    layout.write(BUILD)
    table = strap_table(floor, places)
    write_straps(table, os.path.join(ROOT, 'cells', 'straps.spice'))
    for name, ohms, about in table:
        print(f'{name:18s} {ohms:8.4f} ohm  {about}')
    print(f'wrote {os.path.relpath(os.path.join(BUILD, TOP + ".gds"), ROOT)} and cells/straps.spice')


if __name__ == '__main__':
    main()
