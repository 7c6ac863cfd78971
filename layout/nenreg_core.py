# nenreg_core layout in klayout.db: python3 layout/nenreg_core.py OUT.gds
import math
import os
import sys

import klayout.db as db

PDK = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2')

# layers (GDS layer, datatype)
LAYER = {
    'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'pSD': (14, 0), 'NWell': (31, 0),
    'Metal1': (8, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0),
    'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0),
    'TopVia1': (125, 0), 'TopMetal1': (126, 0), 'TopVia2': (133, 0), 'TopMetal2': (134, 0),
}
METALS = ['Metal1', 'Metal2', 'Metal3', 'Metal4', 'Metal5', 'TopMetal1', 'TopMetal2']

# cut size, cut space, enclosure below, enclosure above, for the cut between METALS[i] and METALS[i + 1]
# The small vias take the array spacing (V1.b1 to V4.b1) everywhere.
CUTS = [
    ('Via1', 0.19, 0.29, 0.05, 0.05),
    ('Via2', 0.19, 0.29, 0.05, 0.05),
    ('Via3', 0.19, 0.29, 0.05, 0.05),
    ('Via4', 0.19, 0.29, 0.05, 0.05),
    ('TopVia1', 0.42, 0.42, 0.10, 0.42),
    ('TopVia2', 0.90, 1.06, 0.50, 0.50),
]

# reservoir: 16 units of 64.55 um square, 100.0 pF at 1.5 fF/um2
UNIT = 64.55
UNITS = 4
UNIT_GAP = 2.0
UNIT_PITCH = UNIT + UNIT_GAP
ARRAY = UNITS * UNIT + (UNITS - 1) * UNIT_GAP
PLATE_MARGIN = 0.6
STRAP = 24.0

# start-up short devices
SHORT_N = dict(w='40u', l='0.13u', ng='8')
SHORT_P = dict(w='80u', l='0.13u', ng='16')
FINGER = 5.0
SD_PITCH = 0.51

# floor plan: reservoirs above, shorts and supply buses under them, blocks below (um)
RES_Y = 30.0
RES_X = {'P': 0.0, 'M': ARRAY + 20.0}
SHORT_X = {'P': 20.0, 'M': RES_X['M'] + 20.0}
VSS_Y = (-2.4, -1.6)
VDD_Y = (7.2, 8.0)
XO_X, XO_Y = 60.0, -30.0
Q_X, Q_Y = {'P': 150.0, 'M': 340.0}, -55.0
CP_X, CM_X, C_Y = 198.0, 387.5, -74.0
BUS_Y = {'CK': -110.0, 'RST': -110.8}

# packet capacitors (fF), up and down, as qsrc_bidir's c_up and c_dn in the core
Q_PACKETS = {'P': (4.5, 12.5), 'M': (2.5, 54.0)}


def snap(value):
    """Nearest point of the 5 nm grid."""
    return round(round(value / 0.005) * 0.005, 3)


def out_path():
    """GDS path: the first argument, or out under klayout -zz -r ... -rd out=PATH (with
    KLAYOUT_PATH set to the kit's klayout folder)."""
    if 'out' in globals():
        return globals()['out']
    if len(sys.argv) > 1:
        return sys.argv[1]
    return 'build/gds/nenreg_core.gds'


def load_pcells():
    if db.Library.library_by_name('SG13_dev') is None:
        python = os.path.join(PDK, 'libs.tech/klayout/python')
        sys.path += [python, os.path.join(python, 'pycell4klayout-api/source/python')]
        import sg13g2_pycell_lib  # noqa: F401


class Drawing:
    def __init__(self):
        load_pcells()
        self.layout = db.Layout()
        self.layout.technology_name = 'sg13g2'
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell('nenreg_core')
        self.cell = self.top
        self.layers = {name: self.layout.layer(*gds) for name, gds in LAYER.items()}
        self.stdcells = db.Layout()
        self.stdcells.read(os.path.join(PDK, 'libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds'))

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layers[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, cell, x, y, mirror=False):
        trans = db.DCplxTrans(1.0, 180.0 if mirror else 0.0, mirror, x, y)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pcell(self, name, x, y, **params):
        cell = self.layout.create_cell(name, 'SG13_dev', params)
        self.place(cell, x, y)
        return cell

    def stdcell(self, name, x, y):
        cell = self.layout.cell(name)
        if cell is None:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.stdcells.cell(name))
        self.place(cell, x, y)

    def pin(self, name, pin):
        """Centre of a kit cell's Metal1 pin, in the cell's own um."""
        cell = self.stdcells.cell(name)
        dbu = self.stdcells.dbu
        texts = cell.shapes(self.stdcells.layer(8, 25))
        label = next(t for t in texts.each() if t.is_text() and t.text_string == pin)
        where = db.Point(label.text_pos.x, label.text_pos.y)
        for shape in cell.shapes(self.stdcells.layer(8, 2)).each():
            if shape.bbox().contains(where):
                centre = shape.bbox().center()
                return snap(centre.x * dbu), snap(centre.y * dbu)
        raise KeyError(f'{name}.{pin}')

    def cuts(self, index, x1, y1, x2, y2):
        """Fill a box with the cuts between METALS[index] and the metal above."""
        name, size, space, _, _ = CUTS[index]
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = round((x1 + x2 - (nx - 1) * pitch - size) / 2, 3)
        y0 = round((y1 + y2 - (ny - 1) * pitch - size) / 2, 3)
        for i in range(nx):
            for j in range(ny):
                self.box(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)

    def via(self, bottom, top, x1, y1, x2, y2):
        """Stack cuts from metal bottom to metal top over a box, with the metal pads each needs."""
        low, high = METALS.index(bottom), METALS.index(top)
        for index in range(low, high):
            margin = max(CUTS[index][3:])
            self.cuts(index, x1 + margin, y1 + margin, x2 - margin, y2 - margin)
            self.box(METALS[index], x1, y1, x2, y2)
            self.box(METALS[index + 1], x1, y1, x2, y2)

    def dot(self, bottom, top, x, y):
        """Smallest via stack centred on a point."""
        self.via(bottom, top, x - 0.15, y - 0.15, x + 0.15, y + 0.15)

    def pin_via(self, x, y):
        self.box('Via1', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box('Metal2', x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def drop(self, x, y):
        """Metal2 stub end onto a Metal3 track."""
        self.box('Via2', x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box('Metal2', x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def port(self, name, layer, x1, y1, x2, y2):
        gds_layer = LAYER[layer][0]
        self.box(layer, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(gds_layer, 2)).insert(db.DBox(x1, y1, x2, y2))
        self.cell.shapes(self.layout.layer(gds_layer, 25)).insert(
            db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# clean reservoirs

def reservoir(d, x0, y0, net):
    """4 x 4 unit cap_cmim, bottom plates merged on Metal5, top plates strapped on TopMetal2."""
    for row in range(UNITS):
        for column in range(UNITS):
            d.pcell('cmim', x0 + column * UNIT_PITCH, y0 + row * UNIT_PITCH, w=f'{UNIT}u', l=f'{UNIT}u')
    d.box('Metal5', x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x0 + ARRAY + PLATE_MARGIN, y0 + ARRAY + PLATE_MARGIN)

    # top-plate straps, one column strap each, joined by a bar below the array
    bar = (y0 - 14.0, y0 - 4.0)
    for column in range(UNITS):
        xc = x0 + column * UNIT_PITCH + UNIT / 2
        d.box('TopMetal2', xc - STRAP / 2, bar[0], xc + STRAP / 2, y0 + ARRAY - 2.0)
    d.box('TopMetal2', x0, bar[0], x0 + ARRAY, bar[1])

    # one via per unit from its top plate to the strap
    for row in range(UNITS):
        for column in range(UNITS):
            xc = x0 + column * UNIT_PITCH + UNIT / 2
            yc = y0 + row * UNIT_PITCH + UNIT / 2
            d.cuts(5, xc - 10.0, yc - 10.0, xc + 10.0, yc + 10.0)

    # strap down to the active row, left of the short
    tap = (x0 + 2.0, bar[0], x0 + 12.0, bar[1])
    d.via('Metal2', 'TopMetal2', *tap)
    d.port(net, 'TopMetal2', x0 + 40.0, bar[0], x0 + 50.0, bar[1])
    return tap


def plate_ground(d, x0, y0):
    """Bottom-plate sheet down to the Metal1 VSS bus on Metal3."""
    x1, x2 = x0 + ARRAY - 60.0, x0 + ARRAY
    y1 = y0 - PLATE_MARGIN - 1.0
    d.box('Metal5', x1, y1, x2, y0)
    d.via('Metal3', 'Metal5', x1, y1, x2, y1 + 1.0)
    d.box('Metal3', x1, VSS_Y[0], x1 + 4.0, y1 + 1.0)
    d.via('Metal1', 'Metal3', x1, VSS_Y[0], x1 + 4.0, VSS_Y[1])


# start-up shorts

def mos_wiring(d, x0, ng, gate_top):
    """Source and drain bars on Metal2 over the fingers, gate bar with contacts above or below."""
    strips = [x0 + 0.07 + k * SD_PITCH for k in range(ng + 1)]
    for k, xs in enumerate(strips):
        yc = 1.5 if k % 2 == 0 else 3.5
        for dy in (-0.6, 0.0, 0.6):
            d.box('Metal1', xs - 0.025, yc + dy - 0.145, xs + 0.185, yc + dy + 0.145)
            d.box('Via1', xs - 0.015, yc + dy - 0.095, xs + 0.175, yc + dy + 0.095)
    x_end = strips[-1] + 0.3
    for yc in (1.5, 3.5):
        d.box('Metal2', x0, yc - 0.75, x_end, yc + 0.75)

    gates = [x0 + 0.34 + j * SD_PITCH for j in range(ng)]
    y1, y2 = (FINGER + 0.18, FINGER + 0.48) if gate_top else (-0.48, -0.18)
    d.box('GatPoly', gates[0] - 0.1, y1, gates[-1] + 0.23, y2)
    for xg in gates:
        d.box('Cont', xg - 0.015, y1 + 0.07, xg + 0.145, y1 + 0.23)
    d.box('Metal1', gates[0] - 0.065, y1 + 0.02, gates[-1] + 0.195, y2 - 0.02)
    return x_end, (y1 + y2) / 2


def short(d, x0, rail_d, enable):
    """NMOS and PMOS between a clean and a dirty rail, and the inverter for the PMOS gate."""
    xn, xp, xi = x0 + 2.0, x0 + 9.0, x0 + 22.0

    # substrate tap and NMOS
    d.pcell('ptap1', x0, 2.0, w='1u', l='1u')
    d.box('Metal1', x0 + 0.08, VSS_Y[0], x0 + 0.92, 2.97)
    d.pcell('nmos', xn, 0.0, **SHORT_N)
    _, n_gate = mos_wiring(d, xn, 8, gate_top=False)

    # PMOS and its well tap
    d.pcell('pmos', xp, 0.0, **SHORT_P)
    xp_end, p_gate = mos_wiring(d, xp, 16, gate_top=True)
    xt = xp_end + 1.2
    d.pcell('ntap1', xt, 2.0, w='1u', l='1u')
    d.box('NWell', xp - 0.31, -0.31, xt + 1.24, FINGER + 0.31)
    d.box('Metal1', xt + 0.08, 2.03, xt + 0.92, VDD_Y[1])

    # inverter: SHORTx in, gate of the PMOS out
    d.stdcell('sg13g2_inv_2', xi, 0.0)
    d.box('Metal1', xi, VSS_Y[0], xi + 1.92, -0.22)
    d.box('Metal1', xi, 4.0, xi + 1.92, VDD_Y[1])

    # enable to the NMOS gate and the inverter input
    xa = xi + 0.445
    d.via('Metal1', 'Metal2', xn + 1.0, n_gate - 0.15, xn + 1.3, n_gate + 0.15)
    d.box('Metal2', xn + 1.0, n_gate + 0.15, xn + 1.3, -1.0)
    d.box('Metal2', xn + 1.0, -1.3, xa + 0.15, -1.0)
    d.box('Metal2', xa - 0.15, -1.3, xa + 0.15, 1.83)
    d.via('Metal1', 'Metal2', xa - 0.15, 1.53, xa + 0.15, 1.83)
    d.port(enable, 'Metal2', xn + 1.0, -1.3, xn + 2.0, -1.0)

    # inverter output to the PMOS gate
    xy = xi + 1.3
    d.via('Metal1', 'Metal2', xy - 0.15, 1.53, xy + 0.15, 1.83)
    d.box('Metal2', xy - 0.15, 1.53, xy + 0.15, 6.3)
    d.box('Metal2', xp + 4.0, 6.0, xy + 0.15, 6.3)
    d.box('Metal2', xp + 4.0, p_gate - 0.15, xp + 4.3, 6.3)
    d.via('Metal1', 'Metal2', xp + 4.0, p_gate - 0.15, xp + 4.3, p_gate + 0.15)

    # rails: drain bars to the clean reservoir, source bars to the dirty port
    d.box('Metal2', xn, 2.75, xp_end, 4.25)
    d.box('Metal2', xn, 0.75, xp_end, 2.25)
    d.port(rail_d, 'Metal2', xn + 5.0, 0.75, xn + 6.0, 2.25)
    return (xn, 2.75, xp_end, 4.25)


# crossover bank
# One side (BPP) is drawn in its own cell and placed twice, the BPN side mirrored about the
# bank's centre, so every switch and dummy sees the same wiring on both plates. Each device
# has its source fingers on a Metal1 bar below, drain fingers on a Metal2 bar across the
# middle and the gate on a poly bar above. Nets run on Metal3 tracks in three channels (rails
# below the switches, PHI2 and xoc between the switches and their drivers, everything else
# above the drivers) and drop to their pins on Metal2, gate nets to the switches on Metal4.

XO_LOGIC_Y = 6.0
XO_SIDE = 34.5
XO_GAP = 14.0
RAILS = ['BP', 'VCM', 'VREFM_D', 'VREFM_C', 'VREFP_C', 'VREFP_D']
LOWER = {'PHI2': 4.5, 'xoc': 5.1}
TRACKS = ['gpd', 'gpdd', 'gpc', 'gpcd', 'gmdb', 'gmd', 'gmdd', 'gmcb', 'gmc', 'gmcd',
          'xob', 'xoc', 'xod', 'cmon', 'cmonb', 'CA', 'CB', 'swap']
SHARED = {'xob', 'xoc', 'xod', 'cmon', 'cmonb', 'CA', 'CB'}

# name, kind, w (um), fingers, x, source net, gate net; drains all on BP
SWITCHES = [
    ('MCN', 'nmos', 12, 4, 2.5, 'VCM', 'cmon'),
    ('MMD', 'nmos', 6, 2, 6.0, 'VREFM_D', 'gmd'),
    ('DMD', 'nmos', 0.4, 1, 8.5, 'BP', 'gmdd'),
    ('MMC', 'nmos', 2, 1, 10.5, 'VREFM_C', 'gmc'),
    ('DMC', 'nmos', 1, 1, 12.5, 'BP', 'gmcd'),
    ('DPC', 'pmos', 2, 1, 15.5, 'BP', 'gpcd'),
    ('MPC', 'pmos', 4, 2, 17.5, 'VREFP_C', 'gpc'),
    ('DPD', 'pmos', 6.6, 2, 20.0, 'BP', 'gpdd'),
    ('MPD', 'pmos', 12, 4, 22.5, 'VREFP_D', 'gpd'),
    ('MCP', 'pmos', 24, 8, 26.0, 'VCM', 'cmonb'),
]

# kit cell, x, pins; CA is the code that selects VREFP on this side, CB the one for VREFM.
# A nand3's A pin sits under its output, so it leaves downwards to a lower track.
GATES = [
    ('sg13g2_inv_2', 2.0, {'A': 'gmdb', 'Y': 'gmd'}),
    ('sg13g2_inv_1', 3.92, {'A': 'gmd', 'Y': 'gmdd'}),
    ('sg13g2_inv_1', 5.36, {'A': 'gmcb', 'Y': 'gmc'}),
    ('sg13g2_inv_1', 6.8, {'A': 'gmc', 'Y': 'gmcd'}),
    ('sg13g2_nand3_1', 8.24, {'A': 'xoc', 'B': 'xod', 'C': 'CB', 'Y': 'gmcb'}),
    ('sg13g2_inv_1', 10.64, {'A': 'gpc', 'Y': 'gpcd'}),
    ('sg13g2_nand3_1', 12.08, {'A': 'xoc', 'B': 'xod', 'C': 'CA', 'Y': 'gpc'}),
    ('sg13g2_inv_1', 14.48, {'A': 'gpd', 'Y': 'gpdd'}),
    ('sg13g2_nand3_1', 15.92, {'A': 'PHI2', 'B': 'xob', 'C': 'CA', 'Y': 'gpd'}),
    ('sg13g2_nand3_1', 18.32, {'A': 'PHI2', 'B': 'xob', 'C': 'CB', 'Y': 'gmdb'}),
]
XOC_JOG = 14.3


def rail_y(net):
    return -1.5 - 0.6 * RAILS.index(net)


def track_y(net):
    return XO_LOGIC_Y + 4.6 + 0.6 * TRACKS.index(net)


def track(d, layer, y, x1, x2):
    d.box(layer, min(x1, x2) - 0.15, y - 0.15, max(x1, x2) + 0.15, y + 0.15)


def switch(d, kind, w, ng, x, pins):
    """A multi-finger MOS with its source, drain and gate bars; pins collects their points."""
    finger = w / ng
    d.pcell(kind, x, 0.0, w=f'{w}u', l='0.13u', ng=str(ng))
    strips = [x + 0.07 + k * SD_PITCH for k in range(ng + 1)]
    sources, drains = strips[0::2], strips[1::2]

    for xs in sources:
        d.box('Metal1', xs, -0.35, xs + 0.16, 0.0)
    d.box('Metal1', sources[0] - 0.05, -0.65, sources[-1] + 0.21, -0.35)
    # a short finger's drain pad reaches below the channel for the Metal1 area rule
    pad_bottom = -0.15 if finger < 0.6 else finger / 2 - 0.145
    for xs in drains:
        d.box('Metal1', xs - 0.025, pad_bottom, xs + 0.185, finger / 2 + 0.145)
        d.box('Via1', xs - 0.015, finger / 2 - 0.095, xs + 0.175, finger / 2 + 0.095)
    d.box('Metal2', drains[0] - 0.07, finger / 2 - 0.15, drains[-1] + 0.23, finger / 2 + 0.15)

    gates = [x + 0.34 + j * SD_PITCH for j in range(ng)]
    y1, y2 = finger + 0.18, finger + 0.48
    d.box('GatPoly', gates[0] - 0.1, y1, gates[-1] + 0.23, y2)
    for xg in gates:
        d.box('Cont', xg - 0.015, y1 + 0.07, xg + 0.145, y1 + 0.23)
    d.box('Metal1', gates[0] - 0.065, y1 + 0.02, gates[-1] + 0.195, y2 - 0.02)

    pins['source'] = (sources[0] + 0.08, -0.5)
    pins['drain'] = (drains[-1] + 0.08, finger / 2)
    pins['gate'] = (snap((gates[0] + gates[-1] + 0.13) / 2), (y1 + y2) / 2)


def xover_side(d):
    """Switches, dummies and gate drivers of one sampling-capacitor plate."""
    spans = {}

    def reach(net, x):
        spans.setdefault(net, []).append(x)

    # switch row
    d.pcell('ptap1', 0.0, 1.0, w='1u', l='1u')
    d.box('Metal1', 0.08, 1.03, 0.92, XO_LOGIC_Y)
    for name, kind, w, ng, x, source, gate in SWITCHES:
        pins = {}
        switch(d, kind, w, ng, x, pins)
        xs, ys = pins['source']
        d.dot('Metal1', 'Metal2', xs, ys)
        d.box('Metal2', xs - 0.1, ys, xs + 0.1, rail_y(source) - 0.15)
        d.dot('Metal2', 'Metal3', xs, rail_y(source))
        reach('rail ' + source, xs)
        xd, yd = pins['drain']
        d.box('Metal2', xd - 0.1, yd, xd + 0.1, rail_y('BP') - 0.15)
        d.dot('Metal2', 'Metal3', xd, rail_y('BP'))
        reach('rail BP', xd)
        xg, yg = pins['gate']
        d.via('Metal1', 'Metal4', xg - 0.25, yg - 0.15, xg + 0.25, yg + 0.15)
        d.box('Metal4', xg - 0.15, yg, xg + 0.15, track_y(gate) + 0.15)
        d.dot('Metal3', 'Metal4', xg, track_y(gate))
        reach(gate, xg)

    # well and its tap under the PMOS group
    pmos_x = min(x for _, kind, _, _, x, _, _ in SWITCHES if kind == 'pmos')
    d.pcell('ntap1', XO_SIDE - 2.5, 1.0, w='1u', l='1u')
    well_top = max(w / ng for _, kind, w, ng, _, _, _ in SWITCHES if kind == 'pmos') + 0.31
    d.box('NWell', pmos_x - 0.31, -0.31, XO_SIDE, well_top)
    xt = XO_SIDE - 2.0
    d.dot('Metal1', 'Metal2', xt, 1.5)
    d.box('Metal2', xt - 0.15, 1.5, xt + 0.15, XO_LOGIC_Y + 3.78)
    d.dot('Metal1', 'Metal2', xt, XO_LOGIC_Y + 3.78)

    # gate drivers: PHI2 drops to its own track, every other pin rises to the channel above
    for name, x, pins in GATES:
        d.stdcell(name, x, XO_LOGIC_Y)
        for pin, net in pins.items():
            px, py = d.pin(name, pin)
            px, py = x + px, XO_LOGIC_Y + py
            d.pin_via(px, py)
            down = name == 'sg13g2_nand3_1' and pin == 'A'
            y = LOWER[net] if down else track_y(net)
            d.box('Metal2', px - 0.1, py, px + 0.1, y)
            d.drop(px, y)
            reach(net + ' lower' if down else net, px)

    # xoc rises from its lower track to the shared one on Metal4
    d.dot('Metal3', 'Metal4', XOC_JOG, LOWER['xoc'])
    d.box('Metal4', XOC_JOG - 0.15, LOWER['xoc'], XOC_JOG + 0.15, track_y('xoc'))
    d.dot('Metal3', 'Metal4', XOC_JOG, track_y('xoc'))
    reach('xoc lower', XOC_JOG)
    reach('xoc', XOC_JOG)
    d.box('Metal1', 0.0, XO_LOGIC_Y - 0.22, XO_SIDE, XO_LOGIC_Y + 0.22)
    d.box('Metal1', 0.0, XO_LOGIC_Y + 3.56, XO_SIDE, XO_LOGIC_Y + 4.0)
    d.box('NWell', 0.0, XO_LOGIC_Y + 1.75, XO_SIDE, XO_LOGIC_Y + 4.17)

    # tracks: rails and PHI2 run the whole side, shared nets from their first pin to the gap,
    # the rest only as far as needed
    for net, xs in spans.items():
        if net == 'rail BP':
            track(d, 'Metal3', rail_y('BP'), min(xs), max(xs))
        elif net.startswith('rail '):
            track(d, 'Metal3', rail_y(net[5:]), 0.15, XO_SIDE - 0.15)
        elif net == 'PHI2 lower':
            track(d, 'Metal3', LOWER['PHI2'], 0.15, XO_SIDE - 0.15)
        elif net.endswith(' lower'):
            track(d, 'Metal3', LOWER[net[:-6]], min(xs), max(xs))
        elif net in SHARED:
            track(d, 'Metal3', track_y(net), min(xs), XO_SIDE - 0.15)
        else:
            track(d, 'Metal3', track_y(net), min(xs), max(xs))


# shared decoder in the gap: kit cell, x from the gap's left edge, pins
DECODER = [
    ('sg13g2_inv_2', 0.5, {'A': 'XO', 'Y': 'xob'}),
    ('sg13g2_inv_2', 2.42, {'A': 'xob', 'Y': 'xoc'}),
    ('sg13g2_buf_1', 4.34, {'A': 'xoc', 'X': 'xod'}),
    ('sg13g2_nor2_1', 6.26, {'A': 'DP', 'B': 'DM', 'Y': 'nocode'}),
    ('sg13g2_and2_2', 8.18, {'A': 'PHI2', 'B': 'nocode', 'X': 'cmon'}),
    ('sg13g2_inv_2', 11.06, {'A': 'cmon', 'Y': 'cmonb'}),
]


def crossover(d, x0, y0):
    """Both sides of the bank around the shared decoder; returns the x of its rails' ends."""
    side = d.layout.create_cell('xover_side')
    d.cell = side
    xover_side(d)
    d.cell = d.top
    right = x0 + 2 * XO_SIDE + XO_GAP
    d.place(side, x0, y0)
    d.place(side, right, y0, mirror=True)
    gap = x0 + XO_SIDE

    # the side cells carry CA on DP and CB on DM for BPP, the other way round for BPN
    g1, g2, g3 = gap + 0.6, gap + 1.2, gap + 1.8
    ca, cb, swap = (y0 + track_y(net) for net in ('CA', 'CB', 'swap'))
    track(d, 'Metal3', ca, gap, g1)
    d.dot('Metal3', 'Metal4', g1, ca)
    d.box('Metal4', g1 - 0.15, ca, g1 + 0.15, swap)
    d.dot('Metal3', 'Metal4', g1, swap)
    track(d, 'Metal3', swap, g1, g3)
    d.dot('Metal3', 'Metal4', g3, swap)
    d.box('Metal4', g3 - 0.15, swap, g3 + 0.15, cb)
    d.dot('Metal3', 'Metal4', g3, cb)
    track(d, 'Metal3', cb, g3, gap + XO_GAP)
    track(d, 'Metal3', cb, gap, g2)
    d.dot('Metal3', 'Metal4', g2, cb)
    d.box('Metal4', g2 - 0.15, cb, g2 + 0.15, ca)
    d.dot('Metal3', 'Metal4', g2, ca)
    track(d, 'Metal3', ca, g2, gap + XO_GAP)
    nets = {'DP': track_y('CB'), 'DM': track_y('CA')}

    # decoder
    local = {'XO': track_y('gpd'), 'nocode': track_y('gpc')}
    reach = {}
    for name, x, pins in DECODER:
        x = gap + x
        d.stdcell(name, x, y0 + XO_LOGIC_Y)
        for pin, net in pins.items():
            px, py = d.pin(name, pin)
            px, py = x + px, y0 + XO_LOGIC_Y + py
            d.pin_via(px, py)
            if net == 'PHI2':
                d.box('Metal2', px - 0.1, py, px + 0.1, y0 + LOWER['PHI2'])
                d.drop(px, y0 + LOWER['PHI2'])
                continue
            if net == 'DM':
                # the NOR's B pin sits under its output, so DM comes up from below on Metal4
                low = y0 + LOWER['PHI2'] + 0.6
                d.box('Metal2', px - 0.1, py, px + 0.1, low)
                d.drop(px, low)
                track(d, 'Metal3', low, px, px - 0.8)
                d.dot('Metal3', 'Metal4', px - 0.8, low)
                d.box('Metal4', px - 0.95, low, px - 0.65, y0 + nets['DM'])
                d.dot('Metal3', 'Metal4', px - 0.8, y0 + nets['DM'])
                continue
            y = local.get(net, nets.get(net, track_y(net) if net in TRACKS else None))
            d.box('Metal2', px - 0.1, py, px + 0.1, y0 + y)
            d.drop(px, y0 + y)
            reach.setdefault(net, []).append(px)
    for net in ('XO', 'nocode'):
        track(d, 'Metal3', y0 + local[net], min(reach[net]) - 0.3, max(reach[net]) + 0.3)
    for net in ('xob', 'xoc', 'xod', 'cmon', 'cmonb'):
        track(d, 'Metal3', y0 + track_y(net), gap, gap + XO_GAP)
    for net in RAILS[1:]:
        track(d, 'Metal3', y0 + rail_y(net), gap, gap + XO_GAP)
    track(d, 'Metal3', y0 + LOWER['PHI2'], gap, gap + XO_GAP)
    d.box('Metal1', gap, y0 + XO_LOGIC_Y - 0.22, gap + XO_GAP, y0 + XO_LOGIC_Y + 0.22)
    d.box('Metal1', gap, y0 + XO_LOGIC_Y + 3.56, gap + XO_GAP, y0 + XO_LOGIC_Y + 4.0)
    d.box('NWell', gap, y0 + XO_LOGIC_Y + 1.75, gap + XO_GAP, y0 + XO_LOGIC_Y + 4.17)
    d.box('NWell', gap, y0 - 0.31, gap + XO_GAP, y0 + 3.8)

    # ports
    d.port('BPP', 'Metal3', x0 + 6.0, y0 + rail_y('BP') - 0.15, x0 + 7.0, y0 + rail_y('BP') + 0.15)
    d.port('BPN', 'Metal3', right - 7.0, y0 + rail_y('BP') - 0.15, right - 6.0, y0 + rail_y('BP') + 0.15)
    d.port('VCM', 'Metal3', gap + 5.0, y0 + rail_y('VCM') - 0.15, gap + 6.0, y0 + rail_y('VCM') + 0.15)
    d.port('PHI2', 'Metal3', gap + 5.0, y0 + LOWER['PHI2'] - 0.15, gap + 6.0, y0 + LOWER['PHI2'] + 0.15)
    d.port('DP', 'Metal3', gap - 2.0, ca - 0.15, gap - 1.0, ca + 0.15)
    d.port('DM', 'Metal3', gap - 2.0, cb - 0.15, gap - 1.0, cb + 0.15)
    xo = min(reach['XO'])
    d.port('XO', 'Metal3', xo - 0.15, y0 + local['XO'] - 0.15, xo + 0.15, y0 + local['XO'] + 0.15)
    return right


# clean charge sources
# Laid out as the crossover bank: single-finger devices in one row with source and drain pads
# below them, rails and plates on Metal3 tracks under the row, drivers above. The packet
# capacitors sit under the tracks, their top plates brought out on a TopMetal1 strap.

Q_LOGIC_Y = 3.5
Q_JOG_Y = 2.3
Q_WELL = (6.19, 14.0)
Q_NTAP_X = 6.5
Q_RIGHT = 25.5
Q_CAP_TOP = -6.0
# The packet plates run between quiet supply tracks, away from RAIL and from each other.
Q_RAILS = ['RAIL', 'VDD', 'top_u', 'VSS', 'top_d', 'lift', 'bot_u']
Q_TRACKS = ['PK', 'UP', 'DN', 'en_ub', 'pre_ub', 'xu', 'xu_n', 'xu_b', 'boost', 'boost_b',
            'en_db', 'pre_d', 'xd', 'xd_n', 'xd_b']

# name, kind, w, l (um), x, source, drain, gate
# The switches on each packet's top plate sit together, with their capacitor right below
# them, so top_u and top_d stay a few um long. MXUN gets its own patch of substrate right of
# the well for that reason.
Q_DEVICES = [
    ('MPD', 'nmos', 0.3, 0.13, 2.0, 'VSS', 'top_d', 'pre_d'),
    ('MXDN', 'nmos', 0.3, 0.13, 4.0, 'RAIL', 'top_d', 'xd_n'),
    ('MXDP', 'pmos', 0.3, 0.13, 8.5, 'RAIL', 'top_d', 'xd_b'),
    ('MPU', 'pmos', 0.3, 0.13, 10.5, 'VDD', 'top_u', 'pre_ub'),
    ('MXUP', 'pmos', 0.3, 0.13, 12.5, 'RAIL', 'top_u', 'xu_b'),
    ('MXUN', 'nmos', 0.3, 0.13, 16.0, 'RAIL', 'top_u', 'xu_n'),
]

# packet capacitor centres (x): under the top_d switches and under the top_u switches
Q_CAP_X = {'down': 5.6, 'up': 14.3}

# lift resistor, lying along the row right of the switches: 50 kohm of rhigh
Q_LIFT = dict(x=19.0, y=0.5, w='0.5u', l='18.4u')

# kit cell, x, pins; the two 'down' pins sit under their cell's output and leave downwards,
# and the lift inverter drives its resistor on the rail tracks
Q_GATES = [
    ('sg13g2_nand2_1', 0.5, {'A': 'PK', 'B': 'UP', 'Y': 'en_ub'}),
    ('sg13g2_nand2_1', 2.42, {'A': 'en_ub', 'B': 'xu_b', 'Y': 'pre_ub'}),
    ('sg13g2_nor2b_1', 4.34, {'A': 'en_ub down', 'B_N': 'pre_ub', 'Y': 'xu'}),
    ('sg13g2_buf_1', 6.74, {'A': 'xu', 'X': 'xu_n'}),
    ('sg13g2_inv_1', 8.66, {'A': 'xu_n', 'Y': 'xu_b'}),
    ('sg13g2_nand2_1', 10.1, {'A': 'xu_b', 'B': 'boost_b', 'Y': 'boost'}),
    ('sg13g2_nand2_1', 12.02, {'A': 'pre_ub', 'B': 'boost', 'Y': 'boost_b'}),
    ('sg13g2_nand2_1', 13.94, {'A': 'PK', 'B': 'DN', 'Y': 'en_db'}),
    ('sg13g2_and2_1', 15.86, {'A': 'xd_b', 'B': 'en_db', 'X': 'pre_d'}),
    ('sg13g2_nor2_1', 18.26, {'A': 'en_db', 'B': 'pre_d down', 'Y': 'xd'}),
    ('sg13g2_buf_1', 20.18, {'A': 'xd', 'X': 'xd_n'}),
    ('sg13g2_inv_1', 22.1, {'A': 'xd_n', 'Y': 'xd_b'}),
    ('sg13g2_inv_1', 23.54, {'A': 'boost_b', 'Y': 'lift rail'}),
]
Q_JOGS = {'en_ub': 5.6, 'pre_d': 18.9}


def q_rail_y(net):
    return -1.5 - 0.6 * Q_RAILS.index(net)


def q_track_y(net):
    return Q_LOGIC_Y + 4.6 + 0.6 * Q_TRACKS.index(net)


def single_switch(d, kind, w, l, x, y=0.0):
    """One-finger MOS with source and drain pads below the channel and the gate bar above."""
    cell = d.pcell(kind, x, y, w=f'{w}u', l=f'{l}u', ng='1')
    metal = sorted(s.dbbox() for s in cell.shapes(d.layers['Metal1']).each())
    poly = next(cell.shapes(d.layers['GatPoly']).each()).dbbox()
    strips = [x + metal[0].left, x + metal[-1].left]
    for xs in strips:
        d.box('Metal1', xs, y - 0.35, xs + 0.16, y + metal[0].bottom + 0.05)
        d.box('Metal1', xs - 0.05, y - 0.65, xs + 0.21, y - 0.35)

    # gate bar clear of the drain and source metal
    y1 = y + max(poly.top, metal[0].top + 0.18)
    y2 = y1 + 0.3
    d.box('GatPoly', x + poly.left - 0.1, y + poly.top - 0.01, x + poly.right + 0.1, y2)
    xg = snap(x + (poly.left + poly.right) / 2)
    d.box('Cont', xg - 0.08, y1 + 0.07, xg + 0.08, y1 + 0.23)
    d.box('Metal1', xg - 0.25, y1 + 0.02, xg + 0.25, y2 - 0.02)
    return {'source': (strips[0] + 0.08, y - 0.5), 'drain': (strips[1] + 0.08, y - 0.5), 'gate': (xg, y1 + 0.15)}


def finger_switch(d, kind, w, l, ng, x):
    """Multi-finger MOS: sources on a Metal1 bar below, drains on a Metal2 bar across the middle,
    gate fingers joined by a poly bar above."""
    cell = d.pcell(kind, x, 0.0, w=f'{w}u', l=f'{l}u', ng=str(ng))
    strips = sorted({round(x + s.dbbox().left, 3) for s in cell.shapes(d.layers['Metal1']).each()})
    fingers = sorted(s.dbbox() for s in cell.shapes(d.layers['GatPoly']).each())
    finger = w / ng
    sources, drains = strips[0::2], strips[1::2]
    for xs in sources:
        d.box('Metal1', xs, -0.35, xs + 0.16, 0.0)
    d.box('Metal1', sources[0] - 0.05, -0.65, sources[-1] + 0.21, -0.35)
    for xs in drains:
        d.box('Metal1', xs - 0.025, finger / 2 - 0.145, xs + 0.185, finger / 2 + 0.145)
        d.box('Via1', xs - 0.015, finger / 2 - 0.095, xs + 0.175, finger / 2 + 0.095)
    d.box('Metal2', drains[0] - 0.07, finger / 2 - 0.15, drains[-1] + 0.23, finger / 2 + 0.15)

    y1 = max(fingers[0].top, finger + 0.18)
    y2 = y1 + 0.3
    d.box('GatPoly', x + fingers[0].left - 0.1, fingers[0].top - 0.01, x + fingers[-1].right + 0.1, y2)
    for poly in fingers:
        xc = snap(x + (poly.left + poly.right) / 2)
        d.box('Cont', xc - 0.08, y1 + 0.07, xc + 0.08, y1 + 0.23)
    d.box('Metal1', x + fingers[0].left - 0.05, y1 + 0.02, x + fingers[-1].right + 0.05, y2 - 0.02)
    xg = snap(x + (fingers[0].left + fingers[-1].right) / 2)
    return {'source': (sources[0] + 0.08, -0.5), 'far source': (sources[-1] + 0.08, -0.5),
            'drain': (drains[-1] + 0.08, finger / 2),
            'gate': (xg, y1 + 0.15)}


def plate_cap(d, x, top_y, side, top, bottom, y_of, reach):
    """Unit cap_cmim hanging from top_y, top plate strapped out on TopMetal1 to the right,
    both plates brought up to their tracks on Metal4."""
    y = top_y - side
    d.pcell('cmim', x, y, w=f'{side}u', l=f'{side}u')
    yc = snap(y + side / 2)
    xt = snap(x + side + 2.1)
    d.box('TopMetal1', x - 0.06, min(y - 0.06, yc - 0.82), xt + 0.82, max(y + side + 0.06, yc + 0.82))
    d.via('Metal4', 'TopMetal1', xt - 0.82, yc - 0.82, xt + 0.82, yc + 0.82)
    xb = x - 0.3
    d.box('Via4', xb - 0.095, yc - 0.095, xb + 0.095, yc + 0.095)
    d.box('Metal4', xb - 0.15, yc - 0.15, xb + 0.15, yc + 0.15)
    for xd, net in ((xt, top), (xb, bottom)):
        d.box('Metal4', xd - 0.15, yc, xd + 0.15, y_of(net))
        d.dot('Metal3', 'Metal4', xd, y_of(net))
        reach.setdefault('rail ' + net, []).append(xd)
    return [(xt, yc, y_of(top)), (xb, yc, y_of(bottom))]


def packet_cap(d, xc, side, top, bottom, reach):
    """Packet capacitor centred under its switches."""
    plate_cap(d, snap(xc - side / 2), Q_CAP_TOP, side, top, bottom, q_rail_y, reach)


def charge_source(d, caps):
    """qsrc_bidir: boosted up packet, shorted down packet, their switches and sequencers."""
    reach = {}

    def land(net, x, y, rail):
        d.box('Metal2', x - 0.1, y, x + 0.1, rail)
        d.dot('Metal2', 'Metal3', x, rail)
        reach.setdefault('rail ' + net, []).append(x)

    # taps
    d.pcell('ptap1', 0.0, 0.0, w='1u', l='1u')
    d.dot('Metal1', 'Metal2', 0.5, 0.5)
    land('VSS', 0.5, 0.5, q_rail_y('VSS'))
    d.pcell('ntap1', Q_NTAP_X, 0.0, w='1u', l='1u')
    d.dot('Metal1', 'Metal2', Q_NTAP_X + 0.5, 0.5)
    land('VDD', Q_NTAP_X + 0.5, 0.5, q_rail_y('VDD'))
    d.box('NWell', Q_WELL[0], -0.31, Q_WELL[1], 1.3)

    # switch row
    for name, kind, w, l, x, source, drain, gate in Q_DEVICES:
        pins = single_switch(d, kind, w, l, x)
        for terminal, net in (('source', source), ('drain', drain)):
            xs, ys = pins[terminal]
            d.dot('Metal1', 'Metal2', xs, ys)
            land(net, xs, ys, q_rail_y(net))
        xg, yg = pins['gate']
        d.via('Metal1', 'Metal4', xg - 0.25, yg - 0.15, xg + 0.25, yg + 0.15)
        y = q_rail_y(gate) if gate in Q_RAILS else q_track_y(gate)
        d.box('Metal4', xg - 0.15, yg, xg + 0.15, y)
        d.dot('Metal3', 'Metal4', xg, y)
        reach.setdefault(('rail ' if gate in Q_RAILS else '') + gate, []).append(xg)

    # lift resistor, turned to lie along x; its near end is bot_u
    r = Q_LIFT
    cell = d.layout.create_cell('rhigh', 'SG13_dev', dict(w=r['w'], l=r['l']))
    turn = db.DCplxTrans(1.0, 270.0, False, r['x'], r['y'])
    d.cell.insert(db.DCellInstArray(cell.cell_index(), turn))
    ends = sorted((turn * s.dbbox()).center() for s in cell.shapes(d.layers['Metal1']).each())
    for end, net in zip(ends, ('bot_u', 'lift')):
        x, y = snap(end.x), snap(end.y)
        d.dot('Metal1', 'Metal2', x, y)
        land(net, x, y, q_rail_y(net))

    # packet capacitors
    (up, down) = caps
    packet_cap(d, Q_CAP_X['up'], up, 'top_u', 'bot_u', reach)
    packet_cap(d, Q_CAP_X['down'], down, 'top_d', 'VSS', reach)

    # sequencers
    for name, x, pins in Q_GATES:
        d.stdcell(name, x, Q_LOGIC_Y)
        for pin, net in pins.items():
            px, py = d.pin(name, pin)
            px, py = x + px, Q_LOGIC_Y + py
            d.pin_via(px, py)
            if net.endswith(' rail'):
                net = net[:-5]
                d.box('Metal2', px - 0.1, py, px + 0.1, q_rail_y(net))
                d.dot('Metal2', 'Metal3', px, q_rail_y(net))
                reach.setdefault('rail ' + net, []).append(px)
                continue
            if net.endswith(' down'):
                net = net[:-5]
                xj = Q_JOGS[net]
                d.box('Metal2', px - 0.1, py, px + 0.1, Q_JOG_Y)
                d.drop(px, Q_JOG_Y)
                track(d, 'Metal3', Q_JOG_Y, px, xj)
                d.dot('Metal3', 'Metal4', xj, Q_JOG_Y)
                d.box('Metal4', xj - 0.15, Q_JOG_Y, xj + 0.15, q_track_y(net))
                d.dot('Metal3', 'Metal4', xj, q_track_y(net))
                reach.setdefault(net, []).append(xj)
                continue
            d.box('Metal2', px - 0.1, py, px + 0.1, q_track_y(net))
            d.drop(px, q_track_y(net))
            reach.setdefault(net, []).append(px)
    d.box('Metal1', -2.3, Q_LOGIC_Y - 0.22, Q_RIGHT, Q_LOGIC_Y + 0.22)
    d.box('Metal1', -2.3, Q_LOGIC_Y + 3.56, Q_RIGHT, Q_LOGIC_Y + 4.0)
    d.box('NWell', 0.0, Q_LOGIC_Y + 1.75, 23.54, Q_LOGIC_Y + 4.17)

    # supplies: both rails tied to their tracks at the left edge, and on up to the core's buses
    for net, x, y in (('VSS', -1.0, Q_LOGIC_Y), ('VDD', -2.0, Q_LOGIC_Y + 3.78)):
        d.dot('Metal1', 'Metal2', x, y)
        land(net, x, y, q_rail_y(net))

    # tracks, each as long as its pins need
    for net, xs in reach.items():
        y = q_rail_y(net[5:]) if net.startswith('rail ') else q_track_y(net)
        track(d, 'Metal3', y, min(xs) - 0.2, max(xs) + 0.2)
    return reach


# comparators
# Same scheme again, with a third row of passives (input resistors, gate-capacitor MOS and
# the integrating and tail capacitors) under the rail tracks. The preamplifier pair is split
# in halves placed A B B A about one centre. Gates that sit on a rail net drop to it on Metal4
# ('down'); a 'both' gate also carries its net up to the drivers. 'low' pins drop to the lower
# tracks, and 'jog' pins drop to a lower track and rise again on Metal4 at the spec's jog x
# to the track above.
# The StrongARM is drawn mirror-symmetric about one centre x, its xn side with the pads of
# every device exchanged, so that each latch node and its reset switch see the same clock
# columns as their partner. Clocks reach device gates only from above and never run on a
# rail track. The latch nodes sa_p and sa_n reach their inverters on tracks between two
# supply shields, above every clock track. Rails and lower tracks named 'VSS shield' or
# 'VDD shield' run the whole cell on that supply. The two nets of a matched pair lie on
# adjacent rails between two such shields, so they have the same neighbours and the same
# crossings, and a VSS shield under the lower tracks keeps them and the logic row off the
# pair's gates.

LOGIC_Y = 8.2
# logic row supply lands, where each cell's supplies leave for the buses (cell x, y)
SUPPLY_LANDS = {'VSS': (-1.0, LOGIC_Y), 'VDD': (-2.0, LOGIC_Y + 3.78)}

# cmp_clean_n, the clean VREFP decision
CLEAN_N = {
    'name': 'clean_decision_n',
    'rails': ['ts', 'cs', 'ct', 'VDD shield', 'sa_p', 'sa_n', 'VSS shield', 'xp', 'xn',
              'VDD shield 2', 'dip', 'din', 'VSS shield 2', 'INP', 'ip', 'in', 'INN', 'VSS', 'VDD'],
    'lower': ['VSS shield', 'RST', 'jog', 'jog2'],
    'tracks': ['CK', 'ckb', 'ckm', 'ckm2', 'ckd', 'pa', 'pab', 'rstb', 'lat_pb', 'lat_nb', 'vp',
               'vn', 'up', 'un', 'above', 'below', 'lat_p', 'lat_n', 'shield', 'sa_p', 'sa_n',
               'shield top'],
    'shield': 'VDD',
    'matched': [('ip', 'in'), ('dip', 'din'), ('xp', 'xn'), ('sa_p', 'sa_n'), ('INP', 'INN'),
                ('VSS', 'VDD')],
    # rails drawn as long as another, so that the latch's drops cross them alike on both sides
    'spans': {'ct': 'sa_p'},
    'wells': [(41.0, 54.95), (69.05, 76.5)],
    'far_sources': ['MSN'],
    'ntaps': [53.64, 69.36],
    # name, kind, w, l (um), fingers, x, source, drain, gate, gate direction
    'devices': [
        ('MINP1', 'nmos', 32, 0.5, 8, 2.0, 'cs', 'dip', 'ip', 'down'),
        ('MINN1', 'nmos', 32, 0.5, 8, 10.0, 'cs', 'din', 'in', 'down'),
        ('MINN2', 'nmos', 32, 0.5, 8, 18.0, 'cs', 'din', 'in', 'down'),
        ('MINP2', 'nmos', 32, 0.5, 8, 26.0, 'cs', 'dip', 'ip', 'down'),
        ('MTAIL', 'nmos', 4, 0.13, 1, 37.0, 'ct', 'cs', 'pa', 'up'),
        ('MRCT', 'nmos', 1, 0.13, 1, 39.0, 'VSS', 'ct', 'pab', 'up'),
        ('MRP', 'pmos', 1, 0.13, 1, 41.6, 'dip', 'VDD', 'pa', 'up'),
        ('MRCS', 'pmos', 0.5, 0.13, 1, 43.2, 'VDD', 'cs', 'pa', 'up'),
        ('MRN', 'pmos', 1, 0.13, 1, 44.8, 'VDD', 'din', 'pa', 'up'),
        # StrongARM, mirrored about x = 62
        ('MRSP', 'pmos', 0.3, 0.13, 1, 47.83, 'VDD', 'sa_p', 'ckd', 'up'),
        ('MRXP', 'pmos', 0.3, 0.13, 1, 49.83, 'VDD', 'xp', 'ckd', 'up'),
        ('MPP', 'pmos', 1, 0.13, 1, 51.83, 'VDD', 'sa_p', 'sa_n', 'both'),
        ('MNP', 'nmos', 4, 0.3, 1, 56.555, 'sa_p', 'xp', 'sa_n', 'down'),
        ('MSP', 'nmos', 8, 0.5, 2, 58.535, 'ts', 'xp', 'din', 'down'),
        ('MT2', 'nmos', 2, 0.13, 1, 61.595, 'VSS', 'ts', 'ckd', 'up'),
        ('MSN', 'nmos', 8, 0.5, 2, 63.405, 'ts', 'xn', 'dip', 'down'),
        ('MNN', 'nmos', 4, 0.3, 1, 66.465, 'xn', 'sa_n', 'sa_p', 'down'),
        ('MPN', 'pmos', 1, 0.13, 1, 71.36, 'sa_n', 'VDD', 'sa_p', 'both'),
        ('MRXN', 'pmos', 0.3, 0.13, 1, 73.36, 'xn', 'VDD', 'ckd', 'up'),
        ('MRSN', 'pmos', 0.3, 0.13, 1, 75.36, 'sa_n', 'VDD', 'ckd', 'up'),
    ],
    # passives under the rail tracks: kind, x, nets; a cap_cmim's nets are top, bottom, side
    # The tail capacitor sits between the two integrating capacitors with its top column on
    # the latch's centre line. The dip capacitor stands 0.6 um further off than the din one,
    # because its own strap faces the tail plate; equal gaps coupled ct 14% more into dip.
    'passives': [
        ('rppd', 2.0, ('INP', 'ip', 19)),
        ('rppd', 4.5, ('INN', 'in', 19)),
        ('nmos cap', 7.5, ('ip', 'VSS')),
        ('nmos cap', 19.5, ('in', 'VSS')),
        ('ptap', 31.5, ('VSS',)),
        ('cmim', 33.8, ('dip', 'VSS', 6)),
        ('cmim', 46.9, ('ct', 'VSS', 13)),
        ('cmim', 65.9, ('din', 'VSS', 6)),
        ('ptap', 76.0, ('VSS',)),
    ],
    'passive_well': None,
    # kit cell, x, pins
    # output latch and clock drivers at the left, the latch inverters above their own halves
    'gates': [
        ('sg13g2_inv_2', 1.0, {'A': 'up', 'Y': 'above'}),
        ('sg13g2_inv_2', 2.92, {'A': 'un', 'Y': 'below'}),
        ('sg13g2_nand2_1', 4.84, {'A': 'lat_pb', 'B': 'up', 'Y': 'vp'}),
        ('sg13g2_nand3_1', 6.76, {'A': 'vp jog', 'B': 'lat_nb', 'C': 'rstb', 'Y': 'up'}),
        ('sg13g2_nand3_1', 9.16, {'A': 'vn jog', 'B': 'lat_pb', 'C': 'rstb', 'Y': 'un'}),
        ('sg13g2_nand2_1', 11.56, {'A': 'lat_nb', 'B': 'un', 'Y': 'vn'}),
        ('sg13g2_inv_1', 13.48, {'A': 'RST low', 'Y': 'rstb'}),
        ('sg13g2_inv_1', 15.4, {'A': 'CK', 'Y': 'ckb'}),
        ('sg13g2_dlygate4sd3_1', 16.84, {'A': 'CK', 'X': 'ckm'}),
        ('sg13g2_dlygate4sd3_1', 21.16, {'A': 'ckm', 'X': 'ckm2'}),
        ('sg13g2_dlygate4sd1_1', 25.48, {'A': 'ckm2', 'X': 'ckd'}),
        ('sg13g2_nor3_1', 29.8, {'A': 'ckb', 'B': 'lat_p jog', 'C': 'lat_n jog', 'Y': 'pa'}),
        ('sg13g2_inv_1', 33.0, {'A': 'pa', 'Y': 'pab'}),
        ('sg13g2_inv_1', 34.9, {'A': 'lat_p', 'Y': 'lat_pb'}),
        ('sg13g2_inv_1', 36.34, {'A': 'lat_n', 'Y': 'lat_nb'}),
        ('sg13g2_inv_1', 50.765, {'A': 'sa_n', 'Y': 'lat_n'}),
        ('sg13g2_inv_1', 72.295, {'A': 'sa_p', 'Y': 'lat_p'}),
    ],
    'jogs': {'vp': (9.3, 'jog'), 'vn': (11.7, 'jog'), 'lat_p': (30.85, 'jog'),
             'lat_n': (32.5, 'jog2')},
}

# cmp_clean_p, the clean VREFM decision: the same plan with the wells exchanged
# Its input resistors and gate capacitors sit in a well on VDD.
CLEAN_P = {
    'name': 'clean_decision_p',
    'rails': CLEAN_N['rails'],
    'lower': ['VSS shield', 'RST', 'jog'],
    'tracks': ['CK', 'ckb', 'ckm', 'ckdb', 'pab', 'pa', 'rstb', 'up', 'un', 'vp', 'vn', 'above',
               'below', 'lat_pb', 'lat_nb', 'shield', 'sa_p', 'sa_n', 'shield top'],
    'shield': 'VDD',
    'matched': CLEAN_N['matched'],
    'spans': CLEAN_N['spans'],
    'wells': [(2.0, 39.4), (54.29, 69.71)],
    'ntaps': [2.31, 38.09, 54.6, 68.4],
    'ptaps': [45.4, 77.6],
    'far_sources': ['MSN'],
    'devices': [
        ('MINP1', 'pmos', 24, 0.5, 6, 4.3, 'cs', 'dip', 'ip', 'down'),
        ('MINN1', 'pmos', 24, 0.5, 6, 11.3, 'cs', 'din', 'in', 'down'),
        ('MINN2', 'pmos', 24, 0.5, 6, 18.3, 'cs', 'din', 'in', 'down'),
        ('MINP2', 'pmos', 24, 0.5, 6, 25.3, 'cs', 'dip', 'ip', 'down'),
        ('MTAIL', 'pmos', 8, 0.13, 2, 34.0, 'ct', 'cs', 'pab', 'up'),
        ('MRCT', 'pmos', 2, 0.13, 1, 36.5, 'VDD', 'ct', 'pa', 'up'),
        ('MRP', 'nmos', 0.5, 0.13, 1, 40.8, 'dip', 'VSS', 'pab', 'up'),
        ('MRCS', 'nmos', 0.5, 0.13, 1, 42.1, 'VSS', 'cs', 'pab', 'up'),
        ('MRN', 'nmos', 0.5, 0.13, 1, 43.4, 'VSS', 'din', 'pab', 'up'),
        # StrongARM, mirrored about x = 62
        ('MRSP', 'nmos', 0.3, 0.13, 1, 47.39, 'VSS', 'sa_p', 'ckdb', 'up'),
        ('MRXP', 'nmos', 0.3, 0.13, 1, 49.39, 'VSS', 'xp', 'ckdb', 'up'),
        ('MNP', 'nmos', 1.5, 0.4, 1, 51.52, 'VSS', 'sa_p', 'sa_n', 'both'),
        ('MPP', 'pmos', 2, 0.26, 1, 56.36, 'sa_p', 'xp', 'sa_n', 'down'),
        ('MSP', 'pmos', 8, 0.5, 2, 58.28, 'ts', 'xp', 'dip', 'down'),
        ('MT2', 'pmos', 8, 0.13, 2, 61.34, 'VDD', 'ts', 'ckdb', 'up'),
        ('MSN', 'pmos', 8, 0.5, 2, 63.66, 'ts', 'xn', 'din', 'down'),
        ('MPN', 'pmos', 2, 0.26, 1, 66.7, 'xn', 'sa_n', 'sa_p', 'down'),
        ('MNN', 'nmos', 1.5, 0.4, 1, 71.4, 'sa_n', 'VSS', 'sa_p', 'both'),
        ('MRXN', 'nmos', 0.3, 0.13, 1, 73.8, 'xn', 'VSS', 'ckdb', 'up'),
        ('MRSN', 'nmos', 0.3, 0.13, 1, 75.8, 'sa_n', 'VSS', 'ckdb', 'up'),
    ],
    'passives': [
        ('rppd', 2.0, ('INP', 'ip', 19)),
        ('rppd', 4.5, ('INN', 'in', 19)),
        ('ntap', 6.2, ('VDD',)),
        ('pmos cap', 7.5, ('ip', 'VDD')),
        ('pmos cap', 19.5, ('in', 'VDD')),
        ('ntap', 31.0, ('VDD',)),
        ('cmim', 33.9, ('dip', 'VSS', 6)),
        ('cmim', 45.9, ('ct', 'VSS', 14)),
        ('cmim', 65.9, ('din', 'VSS', 6)),
        ('ptap', 76.0, ('VSS',)),
    ],
    'passive_well': (1.4, 32.4, 21.0),
    'gates': [
        ('sg13g2_inv_2', 1.0, {'A': 'vp', 'Y': 'above'}),
        ('sg13g2_inv_2', 2.92, {'A': 'vn', 'Y': 'below'}),
        ('sg13g2_nand2_1', 4.84, {'A': 'lat_pb', 'B': 'vp', 'Y': 'up'}),
        ('sg13g2_nand3_1', 6.76, {'A': 'up jog', 'B': 'lat_nb', 'C': 'rstb', 'Y': 'vp'}),
        ('sg13g2_nand3_1', 9.16, {'A': 'un jog', 'B': 'lat_pb', 'C': 'rstb', 'Y': 'vn'}),
        ('sg13g2_nand2_1', 11.56, {'A': 'lat_nb', 'B': 'vn', 'Y': 'un'}),
        ('sg13g2_inv_1', 13.48, {'A': 'RST low', 'Y': 'rstb'}),
        ('sg13g2_inv_1', 15.4, {'A': 'CK', 'Y': 'ckb'}),
        ('sg13g2_dlygate4sd3_1', 16.84, {'A': 'ckb', 'X': 'ckm'}),
        ('sg13g2_dlygate4sd3_1', 21.16, {'A': 'ckm', 'X': 'ckdb'}),
        ('sg13g2_nand3_1', 34.0, {'A': 'CK jog', 'B': 'lat_pb', 'C': 'lat_nb', 'Y': 'pab'}),
        ('sg13g2_inv_1', 37.2, {'A': 'pab', 'Y': 'pa'}),
        ('sg13g2_inv_1', 50.59, {'A': 'sa_n', 'Y': 'lat_nb'}),
        ('sg13g2_inv_1', 72.47, {'A': 'sa_p', 'Y': 'lat_pb'}),
    ],
    'jogs': {'up': (9.3, 'jog'), 'un': (11.7, 'jog'), 'CK': (35.45, 'jog')},
}


def rail_of(spec, net):
    return -1.5 - 0.6 * spec['rails'].index(net)


def lower_of(spec, net):
    return 5.4 + 0.6 * spec['lower'].index(net)


def track_of(spec, net):
    return LOGIC_Y + 4.6 + 0.6 * spec['tracks'].index(net)


def comparator(d, spec):
    """A comparator cell from its spec: switch row, passives, drivers and their tracks."""
    reach = {}

    def land(net, x, y):
        d.box('Metal2', x - 0.1, y, x + 0.1, rail_of(spec, net))
        d.dot('Metal2', 'Metal3', x, rail_of(spec, net))
        reach.setdefault('rail ' + net, []).append(x)

    # Gates dropping onto rail tracks and passives rising to them share the rail channel on
    # Metal4, so every vertical is kept and checked against the others at the end.
    columns = []

    def column(x, y1, y2):
        columns.append((x, min(y1, y2), max(y1, y2)))
        d.box('Metal4', x - 0.15, y1, x + 0.15, y2)

    def rise(net, x, y):
        """Metal4 from a via stack at (x, y) to a rail track below it."""
        column(x, y, rail_of(spec, net))
        d.dot('Metal3', 'Metal4', x, rail_of(spec, net))
        reach.setdefault('rail ' + net, []).append(x)

    def up(net, x, y):
        column(x, y, track_of(spec, net))
        d.dot('Metal3', 'Metal4', x, track_of(spec, net))
        reach.setdefault(net, []).append(x)

    # taps and well
    d.pcell('ptap1', 0.0, 0.0, w='1u', l='1u')
    d.dot('Metal1', 'Metal2', 0.5, 0.5)
    land('VSS', 0.5, 0.5)
    # A tall well gets a generated nBuLay; each tap's own nBuLay must lie wholly inside it
    # (NBL.a), hence the taps at y = 1.
    for x in spec['ntaps']:
        d.pcell('ntap1', x, 1.0, w='1u', l='1u')
        d.dot('Metal1', 'Metal2', x + 0.5, 1.5)
        land('VDD', x + 0.5, 1.5)
    for x in spec.get('ptaps', []):
        d.pcell('ptap1', x, 0.0, w='1u', l='1u')
        d.dot('Metal1', 'Metal2', x + 0.5, 0.5)
        land('VSS', x + 0.5, 0.5)
    well_top = max(w / ng for _, kind, w, _, ng, *_ in spec['devices'] if kind == 'pmos') + 0.31
    for x1, x2 in spec['wells']:
        d.box('NWell', x1, -0.31, x2, max(well_top, 1.61))

    # device row
    for name, kind, w, l, ng, x, source, drain, gate, way in spec['devices']:
        pins = single_switch(d, kind, w, l, x) if ng == 1 else finger_switch(d, kind, w, l, ng, x)
        xs, ys = pins['far source' if name in spec['far_sources'] else 'source']
        d.dot('Metal1', 'Metal2', xs, ys)
        land(source, xs, ys)
        xd, yd = pins['drain']
        if ng == 1:
            d.dot('Metal1', 'Metal2', xd, yd)
        land(drain, xd, yd)
        xg, yg = pins['gate']
        d.via('Metal1', 'Metal4', xg - 0.25, yg - 0.15, xg + 0.25, yg + 0.15)
        if way in ('down', 'both'):
            rise(gate, xg, yg)
        if way in ('up', 'both'):
            up(gate, xg, yg)

    # passives; their via stacks stand alone, so each is drawn 0.15 um2 for the metal area rule
    top = rail_of(spec, spec['rails'][-1]) - 1.2
    for kind, x, nets in spec['passives']:
        if kind == 'rppd':
            length = nets[2]
            y = top - 0.73 - length
            d.pcell('rppd', x, y, w='1u', l=f'{length}u')
            for dx, dy, net in ((0.2, length + 0.28, nets[0]), (0.8, -0.28, nets[1])):
                d.via('Metal1', 'Metal4', x + dx - 0.15, y + dy - 0.25, x + dx + 0.15, y + dy + 0.25)
                rise(net, x + dx, y + dy)
        elif kind.endswith(' cap'):
            pins = single_switch(d, kind.split()[0], 10, 10, x, top - 10.6)
            xg, yg = pins['gate']
            d.via('Metal1', 'Metal4', xg - 0.25, yg - 0.15, xg + 0.25, yg + 0.15)
            rise(nets[0], xg, yg)
            for terminal in ('source', 'drain'):
                xs, ys = pins[terminal]
                d.via('Metal1', 'Metal4', xs - 0.15, ys - 0.25, xs + 0.15, ys + 0.25)
                rise(nets[1], xs, ys)
            if kind == 'nmos cap':
                # a substrate tie under the source pad, on its Metal1: every part of the
                # 10 um N+ plate then lies within 20 um of a tie (LU.b)
                xs, ys = pins['source']
                d.pcell('ptap1', x, top - 12.5, w='1u', l='1u')
                d.box('Metal1', xs - 0.13, top - 11.55, xs + 0.13, ys)
        elif kind in ('ptap', 'ntap'):
            d.pcell(kind + '1', x, top - 2.5, w='1u', l='1u')
            d.via('Metal1', 'Metal4', x + 0.25, top - 2.15, x + 0.75, top - 1.85)
            rise(nets[0], x + 0.5, top - 2.0)
        else:
            drops = plate_cap(d, x, top, nets[2], nets[0], nets[1], lambda net: rail_of(spec, net), reach)
            columns.extend((x, min(y1, y2), max(y1, y2)) for x, y1, y2 in drops)
    if spec['passive_well']:
        x1, x2, depth = spec['passive_well']
        d.box('NWell', x1, top - depth, x2, top + 0.3)

    # logic row
    for name, x, pins in spec['gates']:
        d.stdcell(name, x, LOGIC_Y)
        for pin, net in pins.items():
            px, py = d.pin(name, pin)
            px, py = x + px, LOGIC_Y + py
            d.pin_via(px, py)
            if net.endswith(' low'):
                net = net[:-4]
                d.box('Metal2', px - 0.1, py, px + 0.1, lower_of(spec, net))
                d.drop(px, lower_of(spec, net))
                reach.setdefault('low ' + net, []).append(px)
            elif net.endswith(' jog'):
                net = net[:-4]
                xj, lane = spec['jogs'][net]
                yj = lower_of(spec, lane)
                d.box('Metal2', px - 0.1, py, px + 0.1, yj)
                d.drop(px, yj)
                track(d, 'Metal3', yj, px, xj)
                d.dot('Metal3', 'Metal4', xj, yj)
                up(net, xj, yj)
            else:
                d.box('Metal2', px - 0.1, py, px + 0.1, track_of(spec, net))
                d.drop(px, track_of(spec, net))
                reach.setdefault(net, []).append(px)
    name, x, _ = spec['gates'][-1]
    right = x + next(d.layout.cell(name).shapes(d.layout.layer(189, 4)).each()).dbbox().width()
    d.box('Metal1', -2.3, LOGIC_Y - 0.22, right, LOGIC_Y + 0.22)
    d.box('Metal1', -2.3, LOGIC_Y + 3.56, right, LOGIC_Y + 4.0)
    d.box('NWell', spec['gates'][0][1], LOGIC_Y + 1.75, right, LOGIC_Y + 4.17)
    for net, (x, y) in SUPPLY_LANDS.items():
        d.dot('Metal1', 'Metal2', x, y)
        land(net, x, y)

    for i, (x1, low1, high1) in enumerate(columns):
        for x2, low2, high2 in columns[i + 1:]:
            if abs(x1 - x2) < 0.51 and low1 < high2 and low2 < high1:
                raise ValueError(f'Metal4 columns at x = {x1} and {x2} touch')

    # tracks; the two nets of each matched pair get the same length
    for pair in spec['matched']:
        for prefix in ('rail ', ''):
            keys = [prefix + net for net in pair]
            if all(key in reach for key in keys):
                span = [x for key in keys for x in reach[key]]
                for key in keys:
                    reach[key] = span
    for net, other in spec['spans'].items():
        reach['rail ' + net] = reach['rail ' + net] + reach['rail ' + other]
    for net, xs in reach.items():
        if net.startswith('rail '):
            y = rail_of(spec, net[5:])
        elif net.startswith('low '):
            y = lower_of(spec, net[4:])
        else:
            y = track_of(spec, net)
        track(d, 'Metal3', y, min(xs) - 0.2, max(xs) + 0.2)

    # shield tracks, up from their supply's land
    right = max(x for xs in reach.values() for x in xs) + 0.2
    ys = [track_of(spec, net) for net in spec['tracks'] if net.startswith('shield')]
    xl, yl = SUPPLY_LANDS[spec['shield']]
    d.box('Metal2', xl - 0.1, yl, xl + 0.1, max(ys))
    for y in ys:
        track(d, 'Metal3', y, -2.2, right)
        d.dot('Metal2', 'Metal3', xl, y)

    # shield rails and lower tracks, tapped where their supply's land runs down to its rail
    shields = [(net, rail_of(spec, net)) for net in spec['rails'] if ' shield' in net]
    shields += [(net, lower_of(spec, net)) for net in spec['lower'] if ' shield' in net]
    for net, y in shields:
        xl = SUPPLY_LANDS[net.split()[0]][0]
        track(d, 'Metal3', y, -2.2, right)
        d.dot('Metal2', 'Metal3', xl, y)
    return reach


def main():
    d = Drawing()
    for side, enable in (('P', 'SHORTP'), ('M', 'SHORTM')):
        net = 'VREF' + side + '_C'
        tap = reservoir(d, RES_X[side], RES_Y, net)
        plate_ground(d, RES_X[side], RES_Y)
        drain = short(d, SHORT_X[side], 'VREF' + side + '_D', enable)

        # reservoir tap down to the short's drain bar
        d.box('Metal2', tap[0], drain[1], tap[2], tap[1])
        d.box('Metal2', tap[0], drain[1], drain[0], drain[3])

    # supply buses across the active row
    edge = RES_X['M'] + ARRAY
    d.box('Metal1', 0.0, VSS_Y[0], edge, VSS_Y[1])
    d.box('Metal1', 0.0, VDD_Y[0], edge, VDD_Y[1])
    d.port('VSS', 'Metal1', 0.0, VSS_Y[0], 2.0, VSS_Y[1])
    d.port('VDD', 'Metal1', 0.0, VDD_Y[0], 2.0, VDD_Y[1])

    # crossover bank below the shorts, rails up to the reservoirs and shorts on Metal4
    right = crossover(d, XO_X, XO_Y)
    for net, x, y, end in (('VREFP_C', 5.0, 3.5, XO_X), ('VREFP_D', 30.0, 1.5, XO_X),
                           ('VREFM_C', RES_X['M'] + 5.0, 3.5, right),
                           ('VREFM_D', SHORT_X['M'] + 10.0, 1.5, right)):
        yr = XO_Y + rail_y(net)
        d.via('Metal2', 'Metal4', x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        d.box('Metal4', x - 0.3, y, x + 0.3, yr)
        d.via('Metal3', 'Metal4', x - 0.3, yr - 0.15, x + 0.3, yr + 0.15)
        track(d, 'Metal3', yr, x, end)
    for x, y, bus in ((XO_X - 1.0, XO_LOGIC_Y, VSS_Y), (XO_X - 2.5, XO_LOGIC_Y + 3.78, VDD_Y)):
        d.box('Metal1', x - 0.5, XO_Y + y - 0.22, XO_X, XO_Y + y + 0.22)
        d.dot('Metal1', 'Metal2', x, XO_Y + y)
        d.box('Metal2', x - 0.15, XO_Y + y, x + 0.15, sum(bus) / 2)
        d.dot('Metal1', 'Metal2', x, sum(bus) / 2)

    # clean charge sources, rails from the reservoirs' strap bars, PKC shared
    sources = {}
    for side, x0 in Q_X.items():
        caps = [snap(math.sqrt(c / 1.5)) for c in Q_PACKETS[side]]
        d.cell = d.layout.create_cell('qsrc_bidir_' + side.lower())
        sources[side] = charge_source(d, caps)
        d.cell = d.top
        d.place(d.layout.cell('qsrc_bidir_' + side.lower()), x0, Q_Y)
        xr = x0 - 3.5
        d.via('Metal4', 'TopMetal2', xr - 1.5, RES_Y - 13.0, xr + 1.5, RES_Y - 10.0)
        d.box('Metal4', xr - 0.3, RES_Y - 11.5, xr + 0.3, Q_Y + q_rail_y('RAIL'))
        d.via('Metal3', 'Metal4', xr - 0.3, Q_Y + q_rail_y('RAIL') - 0.15, xr + 0.3, Q_Y + q_rail_y('RAIL') + 0.15)
        track(d, 'Metal3', Q_Y + q_rail_y('RAIL'), xr, x0 + min(sources[side]['rail RAIL']))
        for x, y, bus in ((x0 - 1.0, Q_LOGIC_Y, VSS_Y), (x0 - 2.0, Q_LOGIC_Y + 3.78, VDD_Y)):
            d.box('Metal2', x - 0.1, Q_Y + y, x + 0.1, sum(bus) / 2)
            d.dot('Metal1', 'Metal2', x, sum(bus) / 2)
    pk = Q_Y + q_track_y('PK')
    track(d, 'Metal3', pk, Q_X['P'] + max(sources['P']['PK']), Q_X['M'] + min(sources['M']['PK']))
    d.port('PKC', 'Metal3', Q_X['P'] + max(sources['P']['PK']) + 2.0, pk - 0.15,
           Q_X['P'] + max(sources['P']['PK']) + 3.0, pk + 0.15)

    # comparators right of their charge sources; columns left of each (x from its origin):
    # rail from the reservoir's strap bar -8, CKC -7, RST -6, decisions -4.5 and -3.5
    # Any comparator spec fits here whose cell has the rails INP and INN, the track CK, the
    # lower track RST and its decisions on the tracks 'above' and 'below'.
    for side, spec, x0 in (('P', CLEAN_N, CP_X), ('M', CLEAN_P, CM_X)):
        d.cell = d.layout.create_cell(spec['name'])
        reach = comparator(d, spec)
        d.cell = d.top
        d.place(d.layout.cell(spec['name']), x0, C_Y)

        rail, xr = C_Y + rail_of(spec, 'INP'), x0 - 8.0
        d.via('Metal4', 'TopMetal2', xr - 1.5, RES_Y - 13.0, xr + 1.5, RES_Y - 10.0)
        d.box('Metal4', xr - 0.3, RES_Y - 11.5, xr + 0.3, rail)
        d.via('Metal3', 'Metal4', xr - 0.3, rail - 0.15, xr + 0.3, rail + 0.15)
        track(d, 'Metal3', rail, xr, x0 + min(reach['rail INP']))
        for (x, y), bus in zip(SUPPLY_LANDS.values(), (VSS_Y, VDD_Y)):
            d.box('Metal2', x0 + x - 0.1, C_Y + y, x0 + x + 0.1, sum(bus) / 2)
            d.dot('Metal1', 'Metal2', x0 + x, sum(bus) / 2)

        # a below decision asks its source for an up packet, an above one for a down packet
        for out, request, xj in (('below', 'UP', x0 - 4.5), ('above', 'DN', x0 - 3.5)):
            yo, yq = C_Y + track_of(spec, out), Q_Y + q_track_y(request)
            track(d, 'Metal3', yo, xj, x0 + min(reach[out]))
            d.dot('Metal3', 'Metal4', xj, yo)
            d.box('Metal4', xj - 0.15, yo, xj + 0.15, yq)
            d.dot('Metal3', 'Metal4', xj, yq)
            track(d, 'Metal3', yq, Q_X[side] + max(sources[side][request]), xj)

        # clock and reset down to the buses under both comparators
        for key, y, x in (('CK', track_of(spec, 'CK'), x0 - 7.0), ('low RST', lower_of(spec, 'RST'), x0 - 6.0)):
            bus = BUS_Y[key.split()[-1]]
            track(d, 'Metal3', C_Y + y, x, x0 + min(reach[key]))
            d.dot('Metal3', 'Metal4', x, C_Y + y)
            d.box('Metal4', x - 0.15, C_Y + y, x + 0.15, bus)
            d.dot('Metal3', 'Metal4', x, bus)

        net = 'VSETP_C' if side == 'P' else 'VSETM_C'
        x, y = x0 + min(reach['rail INN']), C_Y + rail_of(spec, 'INN')
        d.port(net, 'Metal3', x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    for net, column in (('CK', 7.0), ('RST', 6.0)):
        track(d, 'Metal3', BUS_Y[net], CP_X - column, CM_X - column)
    d.port('CKC', 'Metal3', CP_X + 10.0, BUS_Y['CK'] - 0.15, CP_X + 11.0, BUS_Y['CK'] + 0.15)
    d.port('RST', 'Metal3', CP_X + 10.0, BUS_Y['RST'] - 0.15, CP_X + 11.0, BUS_Y['RST'] + 0.15)

    path = out_path()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    d.layout.write(path)


main()
