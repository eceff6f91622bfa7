# ----------------------------------------------------------------------------
# tdc_core.py   layout of the stretcher core
# ----------------------------------------------------------------------------
# klayout -zz -r layout/tdc_core.py, or $PYTHON_EXE layout/tdc_core.py;
# --png FILE (-rd png=FILE under klayout) also saves a picture.

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, 'build', 'layout', 'tdc_core.gds')
PDK = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')
STDCELLS = os.path.join(PDK, 'libs.ref', 'sg13g2_stdcell', 'gds',
                        'sg13g2_stdcell.gds')

# ----------------------------------------------------------------------------
# Device sizes, as in the schematic (um)
# ----------------------------------------------------------------------------
# kind, W, L, fingers, as in the schematic, which gives the reasons;
# resistors and MIMs: kind, W, L. A 'turned' unit lies with its gate across.

SIZE = {
    'source':    ('nmos', 20,    30,   1, 'turned'),
    'feed_cas':  ('nmos', 5,     0.25, 8),
    'mirror':    ('pmos', 55,    5,    5),   # half of 110 um, two a side
    'mirror_x':  ('pmos', 110,   5,    10),
    'mirror_cas': ('pmos', 20,   0.25, 4),
    'steer':     ('nmos', 5,     0.25, 8),   # fingers of the stretch one
    'steer_st':  ('nmos', 0.625, 0.25, 1),
    'steer_up':  ('pmos', 20,    0.25, 4),
    'bal_n':     ('nmos', 5,     0.25, 8),
    'bal_n4':    ('nmos', 3.75,  0.25, 6),
    'bal_p':     ('pmos', 20,    0.25, 4),
    'pre':       ('pmos', 3.1,   0.13, 1),
    'drv_dn_p':  ('pmos', 3,     0.13, 1),
    'drv_dn_n':  ('nmos', 0.5,   0.13, 1),
    'st_tg_n':   ('nmos', 4,     0.13, 2),
    'st_tg_p':   ('pmos', 4,     0.13, 2),
    'idle_tg_n': ('nmos', 1,     0.13, 1),
    'idle_tg_p': ('pmos', 1,     0.13, 1),
    'drv_up_p':  ('pmos', 1,     0.13, 1),
    'drv_up_n':  ('nmos', 3,     0.13, 1),
    'dec_n':     ('nmos', 26,    26,   1),
    'dec_p':     ('pmos', 26,    26,   1),
    'dec_chg':   ('nmos', 20,    20,   1),
    'junction':  ('nmos', 20,    0.13, 1),
    'junction_c': ('nmos', 13,   0.13, 1),
    'pair1':     ('nmos', 2,     0.5,  1),   # half of 4 um, two a side
    'cas1':      ('nmos', 2,     0.3,  1),
    'tail':      ('nmos', 32,    10,   4),
    'az':        ('nmos', 2,     0.13, 1),
    'az_p':      ('pmos', 2,     0.13, 1),
    'pair2':     ('nmos', 2,     0.5,  1),
    'cas2':      ('nmos', 2,     0.13, 1),
    'foot':      ('nmos', 2,     0.13, 1),
    'latch_n':   ('nmos', 1,     0.13, 1),
    'latch_p':   ('pmos', 1,     0.13, 1),
    'reset_p':   ('pmos', 0.5,   0.13, 1),
    'load':      ('rhigh', 0.5,  17),
    'mid':       ('rhigh', 0.5,  100),
    'store':     ('cmim', 8.11,  8.11),
    'mid_cap':   ('cmim', 5.8,   5.8),
    'unit':      ('cmim', 12.86, 12.86),
}

# ----------------------------------------------------------------------------
# Devices by row, bottom to top: name, size, drain gate source
# ----------------------------------------------------------------------------
# Standard cells: name, cell, {pin: net}. Resistors: name, size, bottom, top.
# MIMs: name, size, top plate, bottom plate. The capacitor array is row 0.

# Steering row above the array: every device on cf or cst, the cascodes'
# twins and their gate drivers, so that cf, cst and the cascode gates stay
# short. The comparator pair is split in halves, placed ABBA. The up path
# sits whole beside the mirror that feeds it, because the charge that iup's
# wiring trades at each edge would otherwise bend the short back windows.
STEERING_ROW = [
    ('N', [
        ('xsw.xmbn1', 'bal_n', 'cst', 'vssa', 'idn'),
        ('xsw.xmbn2', 'bal_n', 'cst', 'vssa', 'idn'),
        ('xcmp.xmt1', 'tail', 'xcmp.tail1', 'vbn', 'vssa'),
        ('xcmp.xm1p.a', 'pair1', 'xcmp.dn1', 'cst', 'xcmp.tail1'),
        ('xcmp.xm1n.a', 'pair1', 'xcmp.dp1', 'cf', 'xcmp.tail1'),
        ('xcmp.xm1n.b', 'pair1', 'xcmp.dp1', 'cf', 'xcmp.tail1'),
        ('xcmp.xm1p.b', 'pair1', 'xcmp.dn1', 'cst', 'xcmp.tail1'),
        ('xsw.xmsdc', 'steer', 'cf', 'xsw.gdc', 'idn'),
        ('xsw.xmsdv', 'steer', 'vchg', 'xsw.gdv', 'idn'),
        ('xsw.xmbn3', 'bal_n', 'cst', 'vssa', 'idn'),
        ('xsw.xmbn4', 'bal_n4', 'cst', 'vssa', 'idn'),
        ('xsw.xmgdcn', 'drv_dn_n', 'xsw.gdc', 'xsw.dnb', 'vssa'),
        ('xsw.xmgdvn', 'drv_dn_n', 'xsw.gdv', 'xsw.dnt', 'vssa'),
    ]),
    ('P:vcd', [
        ('xsw.xmgdcp', 'drv_dn_p', 'xsw.gdc', 'xsw.dnb', 'vcd'),
        ('xsw.xmgdvp', 'drv_dn_p', 'xsw.gdv', 'xsw.dnt', 'vcd'),
    ]),
    # skew logic: each enable and its copy one buffer later
    ('S', [
        ('xsw.xdvdnd', 'sg13g2_buf_1', {'X': 'xsw.dnd', 'A': 'dn_en'}),
        ('xsw.xdvdn1', 'sg13g2_nor2_1', {'Y': 'xsw.dnb', 'A': 'dn_en',
                                         'B': 'xsw.dnd'}),
        ('xsw.xdvdn2', 'sg13g2_and2_1', {'X': 'xsw.dnt', 'A': 'dn_en',
                                         'B': 'xsw.dnd'}),
        ('xsw.xdvupd', 'sg13g2_buf_1', {'X': 'xsw.upd', 'A': 'up_en'}),
        ('xsw.xdvupn', 'sg13g2_nor2_1', {'Y': 'xsw.upn', 'A': 'up_en',
                                         'B': 'xsw.upd'}),
        ('xsw.xdvup1', 'sg13g2_inv_1', {'Y': 'xsw.upt', 'A': 'xsw.upn'}),
        ('xsw.xdvup2', 'sg13g2_nand2_1', {'Y': 'xsw.upb', 'A': 'up_en',
                                          'B': 'xsw.upd'}),
    ]),
    ('N', [
        ('xsw.xmgucn', 'drv_up_n', 'xsw.guc', 'xsw.upt', 'vcp'),
        ('xsw.xmguvn', 'drv_up_n', 'xsw.guv', 'xsw.upb', 'vcp'),
    ]),
    ('P', [
        ('xsw.xmpcf', 'pre', 'cf', 'xsw.preb', 'vchg'),
        ('xsw.xmgucp', 'drv_up_p', 'xsw.guc', 'xsw.upt', 'vdda'),
        ('xsw.xmguvp', 'drv_up_p', 'xsw.guv', 'xsw.upb', 'vdda'),
        ('xsw.xmbp1', 'bal_p', 'cst', 'vdda', 'xsrc.npd'),
        ('xsw.xmbp2', 'bal_p', 'cst', 'vdda', 'xsrc.npd'),
        ('xsw.xmsuc', 'steer_up', 'cf', 'xsw.guc', 'iup'),
        ('xsw.xmsuv', 'steer_up', 'vchg', 'xsw.guv', 'iup'),
        ('xsw.xmbp3', 'bal_p', 'cst', 'vdda', 'xsrc.npd'),
        ('xsw.xmbp4', 'bal_p', 'cst', 'vdda', 'xsrc.npd'),
    ]),
    # PMOS mirror halves ABBA between its end dummies, in one well
    ('P', [
        ('xsrc.xmpx1', 'mirror_x', 'vdda', 'vdda', 'vdda'),
        ('xsrc.xmpd.a', 'mirror', 'xsrc.npd', 'xsrc.pgate', 'vdda'),
        ('xsrc.xmpo.a', 'mirror', 'iup', 'xsrc.pgate', 'vdda'),
        ('xsrc.xmpo.b', 'mirror', 'iup', 'xsrc.pgate', 'vdda'),
        ('xsrc.xmpd.b', 'mirror', 'xsrc.npd', 'xsrc.pgate', 'vdda'),
        ('xsrc.xmpx2', 'mirror_x', 'vdda', 'vdda', 'vdda'),
    ]),
    ('P', [
        ('xsw.xmpcs1', 'pre', 'cst', 'xsw.preb', 'vchg'),
        ('xsw.xmpcs2', 'pre', 'cst', 'xsw.preb', 'vchg'),
        ('xsw.xmpcs3', 'pre', 'cst', 'xsw.preb', 'vchg'),
        ('xsw.xmpcs4', 'pre', 'cst', 'xsw.preb', 'vchg'),
    ]),
    # stretch cascode that never switches, steered at its drain nsd
    ('N', [
        ('xsw.xmssd', 'steer_st', 'cst', 'vssa', 'ist'),
        ('xsw.xmss', 'steer_st', 'xsw.nsd', 'vcn', 'ist'),
        ('xsw.xmstsn', 'st_tg_n', 'cst', 'xsw.stt', 'xsw.nsd'),
        ('xsw.xmstvn', 'idle_tg_n', 'vchg', 'xsw.stb', 'xsw.nsd'),
    ]),
    ('P:xsw.nsd', [
        ('xsw.xmstsp', 'st_tg_p', 'cst', 'xsw.stb', 'xsw.nsd'),
    ]),
    # the idle gate's well stays on vdda: vchg in a well on nsd would be
    # forward biased once the ramp has taken cst down
    ('P', [
        ('xsw.xmstvp', 'idle_tg_p', 'vchg', 'xsw.stt', 'xsw.nsd'),
    ]),
    ('S', [
        ('xsw.xdvst1', 'sg13g2_inv_1', {'Y': 'xsw.stb', 'A': 'st_en'}),
        ('xsw.xdvst2', 'sg13g2_inv_1', {'Y': 'xsw.stt', 'A': 'xsw.stb'}),
        ('xsw.xdvpr1', 'sg13g2_inv_4', {'Y': 'xsw.preb', 'A': 'pre_en'}),
    ]),
]

# Source units interdigitated between the two end dummies, the stretch unit
# in the middle
SOURCE_ORDER = ['dn', 'fd', 'dn', 'fd', 'dn', 'fd', 'dn', 'fd', 'st',
                'fd', 'dn', 'fd', 'dn', 'fd', 'dn', 'fd', 'dn']


def source_row():
    row = [('xsrc.xmxn1', 'source', 'vssa', 'vssa', 'vssa')]
    count = {'dn': 0, 'fd': 0}
    for role in SOURCE_ORDER:
        if role == 'st':
            row.append(('xsrc.xmst', 'source', 'ist', 'vbn', 'vssa'))
            continue
        count[role] += 1
        drain = 'idn' if role == 'dn' else 'xsrc.nfd'
        row.append(('xsrc.xm%s%d' % (role, count[role]), 'source', drain,
                    'vbn', 'vssa'))
    row.append(('xsrc.xmxn2', 'source', 'vssa', 'vssa', 'vssa'))
    return [('N', row), ('N', [
        ('xsrc.xmfdc', 'feed_cas', 'xsrc.pgate', 'vcn', 'xsrc.nfd'),
        ('xsw.xmcvcn', 'dec_n', 'vssa', 'vcd', 'vssa'),
        ('xsw.xmcvch', 'dec_chg', 'vssa', 'vchg', 'vssa'),
    ]), ('N', [('xsrc.xmjs%d' % i, 'junction', 'ist', 'vssa', 'ist')
               for i in range(1, 31)]
         + [('xsrc.xmjsc', 'junction_c', 'ist', 'vssa', 'ist')])]


# Mirror cascode and the vcp decoupling
MIRROR_ROW = [('P', [
    ('xsrc.xmpdc', 'mirror_cas', 'xsrc.pgate', 'vcp', 'xsrc.npd'),
    ('xsw.xmcvcp', 'dec_p', 'vdda', 'vcp', 'vdda'),
])]

# Comparator beyond the input pair and its tail. Storage capacitors next to
# their switches and loads next to their cascodes keep outp1, pap and outp2
# short.
COMPARATOR_ROW = [
    ('X', [
        ('xcmp.xcm', 'mid_cap', 'xcmp.mid', 'vssa'),
        ('xcmp.xrm1', 'mid', 'xcmp.mid', 'vdda'),
        ('xcmp.xrm2', 'mid', 'vssa', 'xcmp.mid'),
        ('xcmp.xrl1p', 'load', 'xcmp.outp1', 'vdda'),
        ('xcmp.xrl1n', 'load', 'xcmp.outn1', 'vdda'),
        ('xcmp.xccp', 'store', 'xcmp.pap', 'xcmp.outp1'),
        ('xcmp.xccn', 'store', 'xcmp.pan', 'xcmp.outn1'),
    ]),
    ('N', [
        ('xcmp.xm1cp', 'cas1', 'xcmp.outn1', 'vdda', 'xcmp.dn1'),
        ('xcmp.xm1cn', 'cas1', 'xcmp.outp1', 'vdda', 'xcmp.dp1'),
        ('xcmp.xmsp', 'az', 'xcmp.pap', 'az_en', 'xcmp.mid'),
        ('xcmp.xmsn', 'az', 'xcmp.pan', 'az_en', 'xcmp.mid'),
    ]),
    ('P', [
        ('xcmp.xmspp', 'az_p', 'xcmp.pap', 'xcmp.azb', 'xcmp.mid'),
        ('xcmp.xmsnp', 'az_p', 'xcmp.pan', 'xcmp.azb', 'xcmp.mid'),
    ]),
    ('X', [
        ('xcmp.xrl2p', 'load', 'xcmp.outp2', 'vdda'),
        ('xcmp.xrl2n', 'load', 'xcmp.outn2', 'vdda'),
    ]),
    ('N^', [
        ('xcmp.xm2p', 'pair2', 'xcmp.dn2', 'xcmp.pap', 'xcmp.tail2'),
        ('xcmp.xm2n', 'pair2', 'xcmp.dp2', 'xcmp.pan', 'xcmp.tail2'),
        ('xcmp.xm2cp', 'cas2', 'xcmp.outn2', 'vdda', 'xcmp.dn2'),
        ('xcmp.xm2cn', 'cas2', 'xcmp.outp2', 'vdda', 'xcmp.dp2'),
        ('xcmp.xmt2', 'tail', 'xcmp.tail2', 'vbn', 'vssa'),
        ('xcmp.xmlt', 'foot', 'xcmp.foot', 'xcmp.clkb', 'vssa'),
        ('xcmp.xmlip', 'latch_n', 'xcmp.xp', 'xcmp.outp2', 'xcmp.foot'),
        ('xcmp.xmlin', 'latch_n', 'xcmp.xn', 'xcmp.outn2', 'xcmp.foot'),
        ('xcmp.xmlnp', 'latch_n', 'xcmp.lp', 'xcmp.ln', 'xcmp.xp'),
        ('xcmp.xmlnn', 'latch_n', 'xcmp.ln', 'xcmp.lp', 'xcmp.xn'),
    ]),
    ('P^', [
        ('xcmp.xmlpp', 'latch_p', 'xcmp.lp', 'xcmp.ln', 'vdda'),
        ('xcmp.xmlpn', 'latch_p', 'xcmp.ln', 'xcmp.lp', 'vdda'),
        ('xcmp.xmrlp', 'reset_p', 'xcmp.lp', 'xcmp.clkb', 'vdda'),
        ('xcmp.xmrln', 'reset_p', 'xcmp.ln', 'xcmp.clkb', 'vdda'),
        ('xcmp.xmrxp', 'reset_p', 'xcmp.xp', 'xcmp.clkb', 'vdda'),
        ('xcmp.xmrxn', 'reset_p', 'xcmp.xn', 'xcmp.clkb', 'vdda'),
    ]),
    ('S^', [
        ('xcmp.xazb', 'sg13g2_inv_1', {'Y': 'xcmp.azb', 'A': 'az_en'}),
        ('xcmp.xclkb', 'sg13g2_nor2_1', {'Y': 'xcmp.clkb', 'A': 'clk',
                                         'B': 'az_en'}),
        ('xcmp.xinvp', 'sg13g2_inv_1', {'Y': 'xcmp.sp', 'A': 'xcmp.lp'}),
        ('xcmp.xinvn', 'sg13g2_inv_1', {'Y': 'xcmp.sn', 'A': 'xcmp.ln'}),
        ('xcmp.xsrp', 'sg13g2_nor2_1', {'Y': 'xcmp.q', 'A': 'xcmp.sn',
                                        'B': 'xcmp.qb'}),
        ('xcmp.xsrn', 'sg13g2_nor3_1', {'Y': 'xcmp.qb', 'A': 'xcmp.sp',
                                        'B': 'xcmp.q', 'C': 'az_en'}),
        ('xcmp.xbuf', 'sg13g2_buf_1', {'X': 'cmp', 'A': 'xcmp.q'}),
    ]),
]

# Capacitor array: 7 x 4 sites, Cf in the centre column of the inner 5 x 2.
ARRAY_COLUMNS = 7
ARRAY_ROWS = 4
CF_COLUMN = 3


def row_plan():
    """Rows above the array and the nets each sends to the channel below."""
    return [(STEERING_ROW, ('cf', 'cst')),
            (COMPARATOR_ROW, ('xcmp.dn1', 'xcmp.dp1')),
            (source_row(), 'all'), (MIRROR_ROW, 'all')]


# nets drawn on top of their channel between vssa shields, bottom first
SHIELDED = ['cf', 'cst']

# Cascode gate lines, their driver inputs and iup take the lowest tracks above
# the steering row, the up path first, and the comparator's inner nets (the
# preamplifier's outputs, then the second stage, latch and set-reset latch)
# the lowest above the comparator row, so that their risers stay short.
NEAR = ['xsw.guc', 'xsw.guv', 'xsw.upt', 'xsw.upb', 'iup', 'xsw.gdc', 'xsw.gdv',
        'xsw.dnb', 'xsw.dnt', 'xsw.upn', 'xsw.upd', 'xsw.dnd', 'xsw.nsd',
        'xsw.stb', 'xsw.stt',
        'xsw.preb', 'xcmp.pap', 'xcmp.pan', 'xcmp.outp1', 'xcmp.outn1',
        'xcmp.outp2', 'xcmp.outn2', 'xcmp.q', 'xcmp.qb', 'xcmp.sp',
        'xcmp.sn', 'xcmp.lp', 'xcmp.ln', 'xcmp.xp', 'xcmp.xn', 'xcmp.foot',
        'xcmp.clkb', 'cmp']

# Cst's wiring must be four times Cf's. A track runs on past its last riser
# by this much (um), between the same shields. Cst needs no extra track now:
# the stretch path's gates and its drain wiring carry its share, and 4 um more
# of Cf track centres the extracted stretch factor.
CST_BALANCE = 0.0
CF_BALANCE = 4.0

PORTS = ['vdda', 'vssa', 'vbn', 'vcn', 'vcd', 'vbp', 'vcp', 'vchg', 'up_en',
         'dn_en', 'st_en', 'pre_en', 'az_en', 'clk', 'cmp']

# ----------------------------------------------------------------------------
# Layers and pitches
# ----------------------------------------------------------------------------

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0),
         6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN = (50, 2)
TEXT = (50, 25)

RISER_W = 0.2          # Metal2 riser
TRACK_W = 0.3          # Metal3 track
TRACK_PITCH = 0.8
SPINE_W = 0.3          # Metal4 spine
SPINE_PITCH = 2.0
MACRO_GAP = 1.0
GROUP_GAP = 4.0
TAP_GAP = 1.2          # macro edge to tap strip

# ----------------------------------------------------------------------------
# Layout and drawing helpers
# ----------------------------------------------------------------------------

# The kit's PCells load at start-up when KLAYOUT_PATH names the kit; load them
# here otherwise.
if db.Library.library_by_name('SG13_dev') is None:
    _python = os.path.join(PDK, 'libs.tech', 'klayout', 'python')
    sys.path += [_python, os.path.join(_python, 'pycell4klayout-api',
                                       'source', 'python')]
    import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('tdc_core')


def layer(spec):
    return layout.layer(spec[0], spec[1])


def box(cell, spec, x0, y0, x1, y1):
    cell.shapes(layer(spec)).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via_stack(cell, x, y, low, high):
    """Cuts and pads from metal level low up to high at one point."""
    for level in range(low, high + 1):
        if level == 6:
            half = 0.82
        elif level == 5 and high == 6:
            half = 0.31
        else:
            half = 0.195
        box(cell, METAL[level], x - half, y - half, x + half, y + half)
    for level in range(low, high):
        half = 0.21 if level == 5 else 0.095
        box(cell, CUT[level], x - half, y - half, x + half, y + half)


def pcell(name, params):
    cell = layout.create_cell(name, 'SG13_dev', params)
    if cell is None:
        sys.exit('PCell %s not found in the kit library SG13_dev' % name)
    return cell


def boxes(cell, spec):
    region = db.Region(cell.begin_shapes_rec(layer(spec))).merged()
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.each()),
                  key=lambda b: (b.left, b.bottom))


def um(value):
    return '%gu' % value


class Macro:
    """A placed device: its cell, its box and its pins for risers."""

    def __init__(self, cell, bbox, pins):
        self.cell = cell
        self.bbox = bbox
        self.pins = pins     # name: (x, y, level)


_macros = {}

# ----------------------------------------------------------------------------
# Device macros
# ----------------------------------------------------------------------------


def mos_macro(size):
    """PCell transistor with gate pad left, source bar below, drain above."""
    if size in _macros:
        return _macros[size]
    if SIZE[size][4:] == ('turned',):
        return turned_macro(size)
    kind, width, length, fingers = SIZE[size][:4]
    device = pcell(kind, {'w': um(width), 'l': um(length), 'ng': str(fingers)})
    cell = layout.create_cell('m_' + size)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))

    finger = width / fingers
    strips = [b for b in boxes(device, METAL[1]) if b.height() > finger / 2]
    gates = boxes(device, GATPOLY)
    right = max(b.right for b in boxes(device, ACTIV))

    # gate bar and contact
    box(cell, GATPOLY, -1.0, finger + 0.1, gates[-1].right, finger + 0.5)
    box(cell, GATPOLY, -1.0, finger + 0.1, -0.5, finger + 0.6)
    box(cell, CONT, -0.83, finger + 0.27, -0.67, finger + 0.43)
    via_stack(cell, -0.75, finger + 0.35, 1, 2)

    # source strips down, drain strips up
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            box(cell, METAL[1], strip.left, -1.1, strip.right, 0)
        else:
            box(cell, METAL[1], strip.left, finger, strip.right, finger + 1.1)
    box(cell, METAL[1], strips[0].left, -1.1, right + 0.7, -0.8)
    via_stack(cell, right + 0.5, -0.95, 1, 2)
    box(cell, METAL[1], strips[1].left, finger + 0.8, right + 1.4,
        finger + 1.1)
    via_stack(cell, right + 1.2, finger + 0.95, 1, 2)

    bbox = db.DBox(-1.0, -1.15, right + 1.4, finger + 1.15)
    pins = {'G': (-0.75, finger + 0.35, 2), 'S': (right + 0.5, -0.95, 2),
            'D': (right + 1.2, finger + 0.95, 2)}
    _macros[size] = Macro(cell, bbox, pins)
    return _macros[size]


def turned_macro(size):
    """Single long gate turned a quarter: source strip below, drain above."""
    kind, width, length, fingers = SIZE[size][:4]
    device = pcell(kind, {'w': um(width), 'l': um(length), 'ng': '1'})
    cell = layout.create_cell('m_' + size)
    cell.insert(db.DCellInstArray(device.cell_index(),
                                  db.DTrans(1, False, width, 0)))
    span = max(b.right for b in boxes(device, ACTIV))
    middle = span / 2

    # gate contact on the left
    box(cell, GATPOLY, -1.0, middle - 0.25, 0, middle + 0.25)
    box(cell, CONT, -0.83, middle - 0.08, -0.67, middle + 0.08)
    via_stack(cell, -0.75, middle, 1, 2)

    # strips out to the right
    box(cell, METAL[1], width - 0.2, 0.07, width + 0.7, 0.23)
    via_stack(cell, width + 0.5, 0.15, 1, 2)
    box(cell, METAL[1], width - 0.2, span - 0.23, width + 1.4, span - 0.07)
    via_stack(cell, width + 1.2, span - 0.15, 1, 2)

    bbox = db.DBox(-1.0, -0.3, width + 1.4, span + 0.3)
    pins = {'G': (-0.75, middle, 2), 'S': (width + 0.5, 0.15, 2),
            'D': (width + 1.2, span - 0.15, 2)}
    _macros[size] = Macro(cell, bbox, pins)
    return _macros[size]


def rhigh_macro(size):
    """Straight rhigh, bottom pad moved left so both risers are free."""
    if size in _macros:
        return _macros[size]
    _, width, length = SIZE[size]
    device = pcell('rhigh', {'w': um(width), 'l': um(length), 'b': '0'})
    cell = layout.create_cell('r_' + size)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    pads = boxes(device, METAL[1])
    low, high = pads[0], pads[-1]
    ylow = low.center().y
    box(cell, METAL[1], -1.1, low.bottom, low.right, low.top)
    via_stack(cell, -0.9, ylow, 1, 2)
    via_stack(cell, high.center().x, high.center().y, 1, 2)
    bbox = db.DBox(-1.2, low.bottom - 0.3, width + 0.3, high.top + 0.3)
    pins = {'B': (-0.9, ylow, 2), 'T': (high.center().x, high.center().y, 2)}
    _macros[size] = Macro(cell, bbox, pins)
    return _macros[size]


def mim_macro(size):
    """cap_cmim with the top plate tabbed right and the bottom plate left."""
    if size in _macros:
        return _macros[size]
    _, width, length = SIZE[size]
    device = pcell('cmim', {'w': um(width), 'l': um(length)})
    cell = layout.create_cell('c_' + size)
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans()))
    ymid = length / 2
    if length > 3.0:
        box(cell, METAL[6], width - 0.6, ymid - 0.82, width + 2.62,
            ymid + 0.82)
    else:
        # the PCell's plate is under TopMetal1's width here: cover it
        box(cell, METAL[6], 0.13, 0.13, width + 2.62, length - 0.13)
    via_stack(cell, width + 1.8, ymid, 2, 6)
    box(cell, METAL[5], -1.6, ymid - 0.4, 0, ymid + 0.4)
    via_stack(cell, -1.2, ymid, 2, 5)
    bbox = db.DBox(-1.6, -0.6, width + 2.62, length + 0.6)
    pins = {'T': (width + 1.8, ymid, 2), 'B': (-1.2, ymid, 2)}
    _macros[size] = Macro(cell, bbox, pins)
    return _macros[size]


_stdlib = db.Layout()
_stdlib.read(STDCELLS)

# Via1 on each pin of a kit cell (cell origin). Where two labels share a
# column, the via sits on another part of the pin so the risers clear.
STD_PIN = {
    'sg13g2_inv_1':  {'A': (0.47, 1.685), 'Y': (0.97, 1.69)},
    'sg13g2_inv_4':  {'A': (0.96, 1.71), 'Y': (2.39, 1.70)},
    'sg13g2_nor2_1': {'A': (0.515, 1.685), 'B': (1.43, 1.685),
                      'Y': (1.0, 0.9)},
    'sg13g2_nor3_1': {'A': (0.48, 1.68), 'B': (1.475, 1.68),
                      'C': (1.92, 1.68), 'Y': (1.06, 0.84)},
    'sg13g2_buf_1':  {'A': (0.48, 2.095), 'X': (1.45, 2.5)},
    'sg13g2_and2_1': {'A': (0.44, 0.68), 'B': (0.975, 1.65),
                      'X': (2.02, 2.65)},
    'sg13g2_nand2_1': {'A': (1.435, 1.685), 'B': (0.475, 1.685),
                       'Y': (0.96, 2.5)},
}


def std_macro(name):
    """Kit cell copied in, Via1 on every signal pin."""
    if name in _macros:
        return _macros[name]
    source = _stdlib.cell(name)
    cell = layout.create_cell(name)
    cell.copy_tree(source)
    pins = {}
    for pin, (x, y) in STD_PIN[name].items():
        box(cell, CUT[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(cell, METAL[2], x - 0.1, y - 0.195, x + 0.1, y + 0.195)
        pins[pin] = (x, y, 2)
    width = source.bbox().to_dtype(_stdlib.dbu).width() - 0.48
    _macros[name] = Macro(cell, db.DBox(0, 0, width, 3.78), pins)
    return _macros[name]


# ----------------------------------------------------------------------------
# Rows: groups of macros with taps, and the risers they need
# ----------------------------------------------------------------------------


class Row:
    def __init__(self, down=()):
        self.risers = []      # (net, x, y, level, direction)
        self.height = 0
        self.width = 0
        self.down = down      # nets whose risers go to the channel below

    def add(self, net, x, y, level):
        down = self.down == 'all' or net in self.down
        self.risers.append((net, x, y, level, 'down' if down else 'up'))


def tap_strip(cell, x0, x1, y, kind):
    """Substrate or well tie strip, 0.6 um of Activ under Metal1."""
    box(cell, ACTIV, x0, y - 0.3, x1, y + 0.3)
    box(cell, METAL[1], x0, y - 0.25, x1, y + 0.25)
    if kind == 'N':
        box(cell, PSD, x0 - 0.1, y - 0.4, x1 + 0.1, y + 0.4)
    x = x0 + 0.2
    while x + 0.16 < x1 - 0.1:
        box(cell, CONT, x, y - 0.08, x + 0.16, y + 0.08)
        x += 0.5


def place_group(cell, row, kind, items, x0, base):
    """Place one group from x0 with its bottom on base; return its box."""
    kind, _, well = kind.partition(':')
    if kind in ('N', 'P'):
        macros = [(item, mos_macro(item[1])) for item in items]
    elif kind == 'S':
        macros = [(item, std_macro(item[1])) for item in items]
    else:
        macros = [(item, (rhigh_macro if SIZE[item[1]][0] == 'rhigh'
                          else mim_macro)(item[1])) for item in items]

    tapped = kind in ('N', 'P')
    start = x0 + (3.0 if tapped else 1.5)
    ybottom = base + (TAP_GAP + 0.6 if tapped else 0)
    low = min(m.bbox.bottom for _, m in macros)
    height = max(m.bbox.top for _, m in macros) - low
    x = start
    for item, macro in macros:
        dx = x - macro.bbox.left
        dy = ybottom - low if kind != 'S' else ybottom
        cell.insert(db.DCellInstArray(macro.cell.cell_index(),
                                      db.DTrans(dx, dy)))
        if kind in ('N', 'P'):
            nets = {'D': item[2], 'G': item[3], 'S': item[4]}
            for pin, (px, py, level) in macro.pins.items():
                row.add(nets[pin], px + dx, py + dy, level)
        elif kind == 'X':
            nets = {'B': item[2], 'T': item[3]}
            if SIZE[item[1]][0] == 'cmim':
                nets = {'T': item[2], 'B': item[3]}
            for pin, (px, py, level) in macro.pins.items():
                row.add(nets[pin], px + dx, py + dy, level)
        else:
            for pin, net in item[2].items():
                px, py, level = macro.pins[pin]
                row.add(net, px + dx, py + dy, level)
        x += macro.bbox.width() + (MACRO_GAP if kind != 'S' else 0)
    x_end = x - (MACRO_GAP if kind != 'S' else 0)

    if kind == 'S':
        # rails out to the sides, one riser each
        box(cell, METAL[1], start - 1.5, ybottom - 0.22, start, ybottom + 0.22)
        via_stack(cell, start - 1.2, ybottom, 1, 2)
        row.add('vssa', start - 1.2, ybottom, 2)
        box(cell, METAL[1], x_end, ybottom + 3.56, x_end + 1.5,
            ybottom + 4.0)
        via_stack(cell, x_end + 1.2, ybottom + 3.78, 1, 2)
        row.add('vdda', x_end + 1.2, ybottom + 3.78, 2)
        return db.DBox(start - 1.5, base, x_end + 1.5, base + 4.0)

    if not tapped:
        return db.DBox(x0, base, x_end + 0.5, ybottom + height)

    # ties below and above, joined at the left end
    ytop = ybottom + height
    ylow_tap = ybottom - TAP_GAP - 0.3
    yhigh_tap = ytop + TAP_GAP + 0.3
    tap_strip(cell, x0 + 1.0, x_end + 0.5, ylow_tap, kind)
    tap_strip(cell, x0 + 1.0, x_end + 0.5, yhigh_tap, kind)
    box(cell, METAL[1], x0 + 1.0, ylow_tap, x0 + 1.4, yhigh_tap)
    supply = 'vssa' if kind == 'N' else (well or 'vdda')
    via_stack(cell, x0 + 1.2, yhigh_tap, 1, 2)
    row.add(supply, x0 + 1.2, yhigh_tap, 2)
    if kind == 'P':
        box(cell, NWELL, x0, ylow_tap - 1.0, x_end + 1.5, yhigh_tap + 1.0)
    return db.DBox(x0, base, x_end + 1.5, yhigh_tap + 1.0)


def place_row(cell, groups, x0, base, down):
    # A group whose kind ends in '^' sits against the top of the row, so that
    # the risers of its nets to the channel above stay short. Only such a row
    # places its groups once on a probe cell, to learn their heights.
    heights = [0.0] * len(groups)
    if any(kind.endswith('^') for kind, _ in groups):
        for index, (kind, items) in enumerate(groups):
            probe = layout.create_cell('probe')
            extent = place_group(probe, Row(), kind.rstrip('^'), items, 0.0,
                                 0.0)
            heights[index] = extent.height()
            layout.delete_cell(probe.cell_index())
    row = Row(down)
    x = x0
    top_edge = base
    for (kind, items), height in zip(groups, heights):
        lift = max(heights) - height if kind.endswith('^') else 0.0
        extent = place_group(cell, row, kind.rstrip('^'), items, x,
                             base + lift)
        x = extent.right + GROUP_GAP
        top_edge = max(top_edge, extent.top)
    row.height = top_edge - base
    row.width = x - x0
    return row


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

PITCH_X = 18.0
PITCH_Y = 16.0


def place_array(cell, row, x0, base):
    """MIM units on one Metal5 sheet; top plates to TopMetal1 columns."""
    unit = pcell('cmim', {'w': um(SIZE['unit'][1]), 'l': um(SIZE['unit'][2])})
    side = SIZE['unit'][1]
    ox, oy = x0 + 3.0, base + 3.0
    plate0, plate1 = 0.13, side - 0.13
    inner = {}

    for column in range(ARRAY_COLUMNS):
        for line in range(ARRAY_ROWS):
            ux, uy = ox + column * PITCH_X, oy + line * PITCH_Y
            cell.insert(db.DCellInstArray(unit.cell_index(),
                                          db.DTrans(ux, uy)))
            cx, cy = ux + side / 2, uy + side / 2
            dummy = (column in (0, ARRAY_COLUMNS - 1)
                     or line in (0, ARRAY_ROWS - 1))
            if not dummy:
                inner[(column, line)] = (ux, uy, cy)
                continue
            # dummy top plate to the sheet, outwards
            if line == 0:
                box(cell, METAL[6], cx - 0.82, uy + 0.5, cx + 0.82, uy - 2.32)
                via_stack(cell, cx, uy - 1.5, 5, 6)
            elif line == ARRAY_ROWS - 1:
                box(cell, METAL[6], cx - 0.82, uy + side - 0.5, cx + 0.82,
                    uy + side + 2.32)
                via_stack(cell, cx, uy + side + 1.5, 5, 6)
            elif column == 0:
                box(cell, METAL[6], ux + 0.5, cy - 0.82, ux - 2.32, cy + 0.82)
                via_stack(cell, ux - 1.5, cy, 5, 6)
            else:
                box(cell, METAL[6], ux + side - 0.5, cy - 0.82,
                    ux + side + 2.32, cy + 0.82)
                via_stack(cell, ux + side + 1.5, cy, 5, 6)

    # bottom plates: one sheet
    right = ox + (ARRAY_COLUMNS - 1) * PITCH_X + side + 3.0
    topy = oy + (ARRAY_ROWS - 1) * PITCH_Y + side + 3.0
    box(cell, METAL[5], ox - 3.0, oy - 3.0, right, topy)

    def channel_x(left_column):
        return ox + left_column * PITCH_X + plate1 + (PITCH_X - side + 0.26) / 2

    # Cst top plates: tabs into the channels beside columns 1-2 and 4-5
    cst_wires = {}
    for (column, line), (ux, uy, cy) in sorted(inner.items()):
        if column == CF_COLUMN:
            continue
        channel = 1 if column < CF_COLUMN else ARRAY_COLUMNS - 3
        wx = channel_x(channel)
        if wx > ux:
            box(cell, METAL[6], ux + plate1 - 0.5, cy - 0.82, wx + 0.82,
                cy + 0.82)
        else:
            box(cell, METAL[6], wx - 0.82, cy - 0.82, ux + plate0 + 0.5,
                cy + 0.82)
        cst_wires.setdefault(wx, []).append(cy)
    for wx, ys in sorted(cst_wires.items()):
        box(cell, METAL[6], wx - 0.82, oy - 3.0, wx + 0.82, max(ys) + 0.82)
        row.risers.append(('cst', wx, oy - 3.0, 6, 'down'))

    # Cf: plates bridged inside their column, out below the lower one, so
    # its wire never runs beside a Cst plate
    ux, uy, cy = inner[(CF_COLUMN, 1)]
    uy_high = inner[(CF_COLUMN, 2)][1]
    cx = ux + side / 2
    box(cell, METAL[6], cx - 3.0, uy + plate1 - 0.5, cx + 3.0,
        uy_high + plate0 + 0.5)
    wx = channel_x(CF_COLUMN - 1)
    tab_top = uy + plate0 + 1.64
    box(cell, METAL[6], wx - 0.82, uy + plate0, ux + plate0 + 0.5, tab_top)
    box(cell, METAL[6], wx - 0.82, oy - 3.0, wx + 0.82, tab_top)
    row.risers.append(('cf', wx, oy - 3.0, 6, 'down'))

    # vssa shields between the Cf column and its Cst neighbours
    shield_top = uy_high + plate1
    for channel, bottom in ((CF_COLUMN - 1, tab_top + 1.64),
                            (CF_COLUMN, uy + plate0)):
        shield_x = channel_x(channel)
        box(cell, METAL[6], shield_x - 0.82, bottom, shield_x + 0.82,
            shield_top)
        via_stack(cell, shield_x, shield_top - 0.82, 5, 6)

    # sheet to vssa below the Cf column
    sx = ox + CF_COLUMN * PITCH_X + side / 2
    row.risers.append(('vssa', sx, oy - 3.0, 5, 'down'))
    row.height = topy - base
    row.width = right - x0


def place_flipped_array(x0, base):
    """The array drawn with its wires leaving below, then turned over."""
    cell = layout.create_cell('cap_array')
    local = Row()
    place_array(cell, local, 0.0, 0.0)
    flip = db.DTrans(0, True, x0, base + local.height)
    top.insert(db.DCellInstArray(cell.cell_index(), flip))
    row = Row()
    for net, x, y, level, _ in local.risers:
        point = flip * db.DPoint(x, y)
        row.risers.append((net, point.x, point.y, level, 'up'))
    row.height = local.height
    row.width = local.width
    return row


# ----------------------------------------------------------------------------
# Channels and spine
# ----------------------------------------------------------------------------


def draw_riser(cell, net, x, y, level, direction, track_y):
    if level == 2:
        box(cell, METAL[2], x - RISER_W / 2, min(y, track_y - 0.195),
            x + RISER_W / 2, max(y, track_y + 0.195))
        box(cell, CUT[2], x - 0.095, track_y - 0.095, x + 0.095,
            track_y + 0.095)
    elif level == 6:
        box(cell, METAL[6], x - 0.82, y, x + 0.82, track_y)
        via_stack(cell, x, track_y, 3, 6)
    elif level == 5:
        box(cell, METAL[5], x - 0.5, y, x + 0.5, track_y)
        via_stack(cell, x, track_y, 3, 5)


def check_risers(rows):
    """Risers of one row must not touch unless they share a net."""
    problems = 0
    for index, row in enumerate(rows):
        spans = sorted(row.risers, key=lambda r: r[1])
        for a in range(len(spans)):
            for b in range(a + 1, len(spans)):
                if spans[b][1] - spans[a][1] >= 0.41:
                    break
                if spans[a][0] != spans[b][0] and spans[a][4] == spans[b][4]:
                    problems += 1
                    print('riser clash row %d: %s %s at x %.2f %.2f' % (
                        index, spans[a][0], spans[b][0], spans[a][1],
                        spans[b][1]))
    if problems:
        sys.exit('%d riser clashes' % problems)


def riser_clashes(rows, track_y):
    """Channels where Metal2 risers of two nets come too close."""
    spans = {}
    for index, (row, _) in enumerate(rows):
        for net, x, y, level, direction in row.risers:
            channel = index if direction == 'up' else index - 1
            ty = track_y[(channel, net)]
            if level == 2:
                spans.setdefault(channel, []).append(
                    (x, min(y, ty) - 0.2, max(y, ty) + 0.2, net))
    clashes = set()
    for channel, items in spans.items():
        items.sort()
        for a in range(len(items)):
            for b in range(a + 1, len(items)):
                if items[b][0] - items[a][0] >= 0.41:
                    break
                apart = items[b][0] - items[a][0] > 0.001
                if ((items[a][3] != items[b][3] or apart)
                        and items[a][1] < items[b][2]
                        and items[b][1] < items[a][2]):
                    clashes.add(channel)
                    if os.environ.get('RISER_DEBUG'):
                        print(channel, items[a], items[b])
    return clashes


def new_layout():
    global layout, top
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    top = layout.create_cell('tdc_core')
    _macros.clear()


def place_rows(track_counts, shifts):
    """All rows, each channel as tall as its count of tracks."""
    rows = []
    base = 0.0
    x0 = 1.0 + track_counts.get('spine', 0) * SPINE_PITCH + 4.0
    for index, spec in enumerate(['array'] + row_plan()):
        if spec == 'array':
            row = place_flipped_array(x0, base)
        else:
            row = place_row(top, spec[0], x0 + shifts.get(index, 0.0), base,
                            spec[1])
        rows.append((row, base))
        base += row.height + 4.0 + track_counts.get(index, 0) * TRACK_PITCH
    return rows


def channel_tracks(rows):
    """Track order of each channel, a vssa shield beside every track.

    Cst and Cf go on top, where no other riser crosses them."""
    channels = {}
    for index, (row, _) in enumerate(rows):
        for net, _, _, _, direction in row.risers:
            channel = index if direction == 'up' else index - 1
            channels.setdefault(channel, set()).add(net)
    below, above = {}, {}
    for index, (row, _) in enumerate(rows):
        for net, _, _, _, direction in row.risers:
            if direction == 'up':
                below.setdefault(index, set()).add(net)
            else:
                above.setdefault(index - 1, set()).add(net)
    order = {}
    for channel, nets in channels.items():
        # nets reached from below only, then from both sides, then from
        # above only, so that risers from the two rows rarely overlap
        def key(net):
            side = (0 if net not in above.get(channel, set()) else
                    2 if net not in below.get(channel, set()) else 1)
            shielded = SHIELDED.index(net) if net in SHIELDED else -1
            near = NEAR.index(net) if net in NEAR else len(NEAR)
            return (side, shielded, near, net)
        listed = sorted(nets, key=key)
        tracks = []
        for net in listed:
            tracks += ['#shield%d' % len(tracks), net]
        order[channel] = tracks + ['#shield%d' % len(tracks)]
    return order


def main():
    # First pass: the risers of every row give each channel its tracks.
    new_layout()
    first = place_rows({}, {})
    check_risers([row for row, _ in first])
    order = channel_tracks(first)
    nets_in = {}
    for channel, tracks in order.items():
        for net in tracks:
            nets_in.setdefault(net, []).append(channel)
    spine = ['vssa'] + sorted(
        n for n, where in nets_in.items()
        if n != 'vssa' and not n.startswith('#')
        and (len(where) > 1 or n in PORTS))

    # Second pass: draw again with room for the tracks and the spine. A row
    # whose risers would meet those of the row below in their shared
    # channel is moved right until they clear.
    counts = {channel: len(tracks) for channel, tracks in order.items()}
    counts['spine'] = len(spine)
    spine_x = {net: 1.0 + i * SPINE_PITCH for i, net in enumerate(spine)}
    shield_x = [x + SPINE_PITCH / 2 for x in spine_x.values()]
    shifts = {}
    for attempt in range(200):
        new_layout()
        rows = place_rows(counts, shifts)
        track_y = {}
        for channel, tracks in order.items():
            row, base = rows[channel]
            for t, net in enumerate(tracks):
                track_y[(channel, net)] = (base + row.height + 2.0
                                           + t * TRACK_PITCH)
        clashes = riser_clashes(rows, track_y)
        if not clashes:
            break
        channel = min(clashes)
        shifts[channel + 1] = shifts.get(channel + 1, 0.0) + 0.25
    else:
        sys.exit('riser clashes remain in channels %s' % sorted(clashes))

    # risers and tracks
    extent = {}
    for index, (row, _) in enumerate(rows):
        for net, x, y, level, direction in row.risers:
            channel = index if direction == 'up' else index - 1
            draw_riser(top, net, x, y, level, direction,
                       track_y[(channel, net)])
            lo, hi = extent.get((channel, net), (x, x))
            extent[(channel, net)] = (min(lo, x), max(hi, x))
    spine_ys = {net: [] for net in spine}
    for net, extra in (('cst', CST_BALANCE), ('cf', CF_BALANCE)):
        if extra:
            channel = next(c for c, tracks in order.items() if net in tracks)
            lo, hi = extent[(channel, net)]
            extent[(channel, net)] = (lo, hi + extra)
    for channel, tracks in order.items():
        right = max(hi for (c, _), (_, hi) in extent.items() if c == channel)
        for net in tracks:
            ty = track_y[(channel, net)]
            if net.startswith('#'):
                lo, hi, net = spine_x['vssa'], right, 'vssa'
                for sx in shield_x:
                    box(top, CUT[3], sx - 0.095, ty - 0.095, sx + 0.095,
                        ty + 0.095)
            else:
                lo, hi = extent[(channel, net)]
            if net in spine_x:
                lo = spine_x[net]
                spine_ys[net].append(ty)
            box(top, METAL[3], lo - 0.3, ty - TRACK_W / 2, hi + 0.3,
                ty + TRACK_W / 2)
    low = min(min(ys) for ys in spine_ys.values())
    high = max(max(ys) for ys in spine_ys.values())
    for sx in shield_x:
        box(top, METAL[4], sx - SPINE_W / 2, low - 0.3, sx + SPINE_W / 2,
            high + 0.3)
    for net, ys in spine_ys.items():
        sx = spine_x[net]
        box(top, METAL[4], sx - SPINE_W / 2, min(ys) - 0.3, sx + SPINE_W / 2,
            max(ys) + 0.3)
        for ty in ys:
            via_stack(top, sx, ty, 3, 4)

    # port labels on the spine; vbp has no device in the core
    for net in PORTS:
        if net in spine_x:
            sx, ly = spine_x[net], min(spine_ys[net])
        else:
            sx, ly = 1.0 + len(spine) * SPINE_PITCH + 1.0, 0.0
            box(top, METAL[4], sx - 0.3, ly - 0.3, sx + 0.3, ly + 0.3)
        box(top, PIN, sx - 0.15, ly - 0.15, sx + 0.15, ly + 0.15)
        top.shapes(layer(TEXT)).insert(db.DText(net, db.DTrans(sx, ly)))

    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    layout.write(OUT)
    bbox = top.dbbox()
    print('wrote %s, %.1f x %.1f um' % (OUT, bbox.width(), bbox.height()))


def snapshot(path):
    """PNG of the written layout, in the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(OUT, True)
    view.load_layer_props(os.path.join(PDK, 'libs.tech', 'klayout', 'tech',
                                       'sg13g2.lyp'))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1200, 760)
    print('wrote %s' % path)


if __name__ == '__main__':
    main()
    # klayout -zz -r layout/tdc_core.py -rd png=doc/layout_tdc_core.png
    if '--png' in sys.argv[1:]:
        snapshot(sys.argv[sys.argv.index('--png') + 1])
    elif globals().get('png'):
        snapshot(globals()['png'])
