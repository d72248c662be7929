"""Draws the detector bank and calibration divider schematics from the sizes in sizes.spice."""
import sys
from pathlib import Path
from schlib import Sch, SYMS
import mksym

HERE = Path(__file__).resolve().parent
XDIR = sys.argv[1] if len(sys.argv) > 1 else str(HERE.parent)
PLAN_PATH = sys.argv[2] if len(sys.argv) > 2 else str(HERE / 'sizes.spice')


def write(name, sch):
    text, errors = sch.finish()
    for e in errors:
        print(name, 'ERROR', e)
    open(f'{XDIR}/{name}.sch', 'w').write(text)


# ---------------------------------------------------------------- code latch
def code_latch():
    s = Sch()
    s.port('ipin', 100, 0, 'D')
    s.port('ipin', 200, 130, 'LOAD', rot=3)
    s.port('ipin', 200, -130, 'LOADB', rot=1)
    s.port('opin', 760, -180, 'Q')
    s.port('opin', 760, 180, 'QB')
    s.port('iopin', 40, 220, 'VAUX')
    s.port('iopin', 40, 250, 'VSS')

    # pass pair
    tp = s.fet('pfet', 'Mtp', 200, -80, 0.42, 0.15, 1, 'Q', 'LOADB', 'D', rot=3, flip=1)
    tn = s.fet('nfet', 'Mtn', 200, 80, 0.42, 0.15, 1, 'Q', 'LOAD', 'D', rot=1, flip=1)
    s.wire([(100, 0), (140, 0)], 'D')
    s.wire([tp['S'], (140, -60), (140, 0), (140, 60), tn['S']], 'D')
    s.wire([tp['G'], (200, -130)], 'LOADB')
    s.wire([tn['G'], (200, 130)], 'LOAD')
    s.wire([tp['D'], (260, -60), (260, 0), (260, 60), tn['D']], 'Q')
    s.text(60, -250, 'W=0.42 L=0.15 pass pair: short channel so it overwrites the keeper', 0.25)

    # forward inverter
    fp = s.fet('pfet', 'Mfp', 400, -60, 0.42, 0.5, 1, 'QB', 'Q', 'VAUX')
    fn = s.fet('nfet', 'Mfn', 400, 60, 0.42, 0.5, 1, 'QB', 'Q', 'VSS')
    s.wire([(260, 0), (300, 0), (380, 0)], 'Q')
    s.wire([fp['G'], (380, 0), fn['G']], 'Q')
    s.wire([fp['D'], (420, 0), fn['D']], 'QB')
    s.wire([fp['S'], (420, -120)], 'VAUX')
    s.label(420, -120, 'VAUX', right=True)
    s.wire([fn['S'], (420, 120)], 'VSS')
    s.label(420, 120, 'VSS', right=True)
    s.text(330, 150, 'W=0.42 L=0.5: drives only the leg switch gates', 0.25)

    # keeper
    kp = s.fet('pfet', 'Mkp', 600, -60, 0.42, 4, 1, 'Q', 'QB', 'VAUX')
    kn = s.fet('nfet', 'Mkn', 600, 60, 0.42, 4, 1, 'Q', 'QB', 'VSS')
    s.wire([(420, 0), (580, 0)], 'QB')
    s.wire([kp['G'], (580, 0), kn['G']], 'QB')
    s.wire([kn['G'], (580, 180), (760, 180)], 'QB')
    s.wire([kp['D'], (620, 0), kn['D']], 'Q')
    s.wire([(620, 0), (680, 0), (680, -180), (300, -180), (300, 0)], 'Q')
    s.wire([(680, -180), (760, -180)], 'Q')
    s.wire([kp['S'], (620, -120)], 'VAUX')
    s.label(620, -120, 'VAUX', right=True)
    s.wire([kn['S'], (620, 120)], 'VSS')
    s.label(620, 120, 'VSS', right=True)
    s.text(560, -230, 'W=0.42 L=4: weak keeper, the pass pair overrides it', 0.25)
    write('code_latch', s)


# ---------------------------------------------------------------- detector channel
SIZES = {}
BANK = {}


def load_plan(path):
    from netlist import parse
    subs = parse(path)
    for sub in subs.values():
        for name, (model, nodes, params) in sub['inst'].items():
            if 'w' in params:
                SIZES[name[1:].lower()] = (params['w'], params['l'], params.get('nf', '1'), model, nodes)
    BANK.update(subs['detector_bank']['inst'])


def size(name):
    w, l, nf, _, _ = SIZES[name.lower()]
    return w, l, nf


def fet(s, kind, name, x, y, d, g, src, **kw):
    w, l, nf = size(name)
    return s.fet(kind, name, x, y, w, l, nf, d, g, src, **kw)


def wtext(name, fingers=True):
    w, l, nf = size(name)
    return f'{nf} x W={float(w) / int(nf):g}' if fingers and nf != '1' else f'W={w}'


def detector_channel(latch_pins):
    s = Sch()
    SYMS['latch'] = ('xschem/code_latch.sym', latch_pins, None)
    VAUX_Y, VSS_Y = -560, 400
    ctrl = dict(zip(['CAL_SEL', 'CAL_SELB', 'HALFB', 'LOAD', 'LOADB'], range(5)))

    # ports, in symbol order
    s.port('ipin', 100, -190, 'VPD')
    s.port('ipin', 100, -160, 'TAP')
    for net, k in ctrl.items():
        s.port('ipin', -200, -560 + 30 * k, net)
    for bit in range(4):
        s.port('ipin', 140 + 400 * bit, 560, f'T{bit}')
    s.port('ipin', -200, -410, 'READY')
    s.port('opin', 480, -400, 'VIN', rot=3)
    s.port('iopin', 1100, -20, 'N', rot=1)
    s.port('iopin', 1260, 320, 'S', rot=1)
    s.port('opin', 2080, -75, 'WR')
    s.port('iopin', -200, -350, 'VAUX')
    s.port('iopin', -200, -320, 'VSS')

    # input select
    sv = fet(s, 'nlvt', 'Msv', 200, -250, 'VIN', 'CAL_SELB', 'VPD')
    st = fet(s, 'nlvt', 'Mst', 400, -250, 'VIN', 'CAL_SEL', 'TAP')
    s.wire([(100, -190), (220, -190), sv['S']], 'VPD')
    s.wire([(100, -160), (420, -160), st['S']], 'TAP')
    s.label(*sv['G'], 'CAL_SELB')
    s.label(*st['G'], 'CAL_SEL')
    s.wire([sv['D'], (220, -310), (420, -310), st['D']], 'VIN')
    s.wire([(420, -310), (480, -310), (480, -150), (580, -150)], 'VIN')
    s.wire([(480, -310), (480, -400)], 'VIN')
    w, l, nf = size('Msv')
    s.text(100, -400, f'W={w} L={l} lvt: passes 0.15 to 0.55 V\nwith the gate at VAUX', 0.25)

    # reference side of the mirror, with the bit 1 leg
    pd = fet(s, 'pfet', 'Mpd', 600, -340, 'a', 'a', 'VAUX')
    p1 = fet(s, 'pfet', 'Mp1', 760, -340, 'a', 'a', 'm1')
    sp1 = fet(s, 'pfet', 'Msp1', 760, -460, 'm1', 'q1', 'VAUX')
    s.label(*sp1['G'], 'q1')
    s.wire([sp1['D'], p1['S']], 'm1')
    s.wire([p1['D'], (780, -280)], 'a')
    s.wire([sp1['S'], (780, VAUX_Y)], 'VAUX')
    cr = fet(s, 'nlvt', 'Mcr', 600, -150, 'a', 'VIN', 'r')
    s.wire([pd['D'], (620, -280), cr['D']], 'a')
    s.wire([pd['S'], (620, VAUX_Y)], 'VAUX')
    s.wire([cr['S'], (620, -60)], 'r')
    w, l, nf = size('Mcr')
    same = ',\nsame as the input side' if size('Mcr') == size('Mci') else ''
    s.text(640, -130, f'{nf} x W={float(w)/int(nf):g} L={l} lvt cascode{same}', 0.25)

    # reference legs
    ref = fet(s, 'nlvt', 'Mref', 440, 120, 'r', 'VSS', 'VSS')
    s.wire([ref['D'], (460, -60)], 'r')
    s.wire([ref['G'], (420, 180), (460, 180)], 'VSS')
    s.wire([ref['S'], (460, 180), (460, VSS_Y)], 'VSS')
    legs = [('Msh', 'Mrh', 560, 'HALFB', 'rh'), ('Ms0', 'Mr0', 680, 'q0', 'r0'),
            ('Ms2', 'Mr2', 800, 'q2', 'r2')]
    for switch, unit, x, gate, node in legs:
        sw = fet(s, 'nfet', switch, x, 0, 'r', gate, node)
        un = fet(s, 'nlvt', unit, x, 120, node, 'VSS', 'VSS')
        s.label(*sw['G'], gate)
        s.wire([sw['D'], (x + 20, -60)], 'r')
        s.wire([sw['S'], un['D']], node)
        s.wire([un['G'], (x - 20, 180), (x + 20, 180)], 'VSS')
        s.wire([un['S'], (x + 20, 180), (x + 20, VSS_Y)], 'VSS')
    s.wire([(460, -60), (580, -60), (620, -60), (700, -60), (820, -60)], 'r')
    w, l, nf = size('Mref')
    unit = float(w) / int(nf)
    assert all(float(size(n)[0]) / int(size(n)[2]) == unit for n in ('Mrh', 'Mr0', 'Mr2'))
    count = {n: size(n)[2] for n in ('Mref', 'Mrh', 'Mr0', 'Mr2')}
    s.text(380, 220, f'lvt units at VGS=0, W={unit:g} L={l} each: {count["Mref"]} fixed (Mref),\n'
           f'{count["Mrh"]} for the half LSB (on while HALFB is high),\n'
           f'{count["Mr0"]} for bit 0, {count["Mr2"]} for bit 2', 0.25)
    w, l, nf = size('Msh')
    s.text(540, 60, f'switches W={w} L={l}', 0.2)

    # output side of the mirror, with the bit 3 leg
    po = fet(s, 'pfet', 'Mpo', 1000, -340, 'x', 'a', 'VAUX')
    p3 = fet(s, 'pfet', 'Mp3', 1160, -340, 'x', 'a', 'm3')
    sp3 = fet(s, 'pfet', 'Msp3', 1160, -460, 'm3', 'qb3', 'VAUX')
    s.label(*sp3['G'], 'qb3')
    s.wire([sp3['D'], p3['S']], 'm3')
    for dev in (pd, p1, po, p3):
        s.wire([dev['G'], (dev['G'][0], -280)], 'a')
    s.wire([(580, -280), (620, -280), (740, -280), (780, -280), (980, -280), (1140, -280)], 'a')
    s.wire([po['S'], (1020, VAUX_Y)], 'VAUX')
    s.wire([sp3['S'], (1180, VAUX_Y)], 'VAUX')
    w, l, nf = size('Mpd')
    fingers = {float(size(n)[0]) / int(size(n)[2]) for n in ('Mpd', 'Mp1', 'Mpo', 'Mp3')}
    pitch = f' in {fingers.pop():g} um fingers' if len(fingers) == 1 else ''
    s.text(560, -700, f'L={l} mirror{pitch}: diode {wtext("Mpd")}, plus {wtext("Mp1")} while bit 1 is clear,\n'
           f'output {wtext("Mpo")}, plus {wtext("Mp3")} while bit 3 is set. '
           f'Leg switches W={size("Msp1")[0]} L={size("Msp1")[1]}', 0.25)

    # comparison node
    ci = fet(s, 'nlvt', 'Mci', 1000, -150, 'x', 'VIN', 'N')
    s.label(*ci['G'], 'VIN')
    s.wire([po['D'], (1020, -230), ci['D']], 'x')
    s.wire([p3['D'], (1180, -230)], 'x')
    hold = fet(s, 'pfet', 'Mhold', 1480, -460, 'x', 'READY', 'VAUX')
    s.label(*hold['G'], 'READY')
    s.wire([hold['S'], (1500, VAUX_Y)], 'VAUX')
    s.wire([hold['D'], (1500, -230)], 'x')
    s.wire([(1020, -230), (1180, -230), (1340, -230), (1500, -230), (1580, -230), (1580, -150), (1620, -150)], 'x')
    w, l, nf = size('Mhold')
    s.text(1520, -520, f'W={w} L={l}: holds x at VAUX until READY', 0.25)

    # input cascode and hysteresis unit
    s.wire([ci['S'], (1020, -80), (1100, -80), (1260, -80)], 'N')
    s.wire([(1100, -80), (1100, -20)], 'N')
    hy = fet(s, 'nfet', 'Mhy', 1240, 0, 'N', 'VIN', 'hy')
    sy = fet(s, 'nfet', 'Msy', 1240, 120, 'hy', 'WR', 'hz')
    sc = fet(s, 'nfet', 'Msc', 1240, 240, 'hz', 'CAL_SELB', 'S')
    s.wire([(1260, -80), hy['D']], 'N')
    s.wire([hy['S'], sy['D']], 'hy')
    s.wire([sy['S'], sc['D']], 'hz')
    s.wire([sc['S'], (1260, 320)], 'S')
    s.label(*hy['G'], 'VIN')
    s.label(*sy['G'], 'WR')
    s.label(*sc['G'], 'CAL_SELB')
    w, l, nf = size('Mci')
    s.text(1040, -120, f'{nf} x W={float(w)/int(nf):g} L={l} lvt\ninput cascode', 0.2)
    w, l, nf = size('Mhy')
    s.text(1320, 60, f'W={w} L={l}: a narrow extra input while WR is high, a few mV\nof hysteresis for LD420 and less below; off during the search', 0.25)

    # output stages
    p2 = fet(s, 'pfet', 'Mp2', 1640, -150, 'y', 'x', 'VAUX')
    n2 = fet(s, 'nlvt', 'Mn2', 1640, 0, 'y', 'VSS', 'VSS')
    s.wire([p2['D'], (1660, -75), n2['D']], 'y')
    s.wire([n2['G'], (1620, 60), (1660, 60)], 'VSS')
    s.wire([n2['S'], (1660, 60), (1660, VSS_Y)], 'VSS')
    s.wire([p2['S'], (1660, VAUX_Y)], 'VAUX')
    x = 1800
    for pname, nname, inp, out in (('Mp3o', 'Mn3o', 'y', 'z'), ('Mp4o', 'Mn4o', 'z', 'WR')):
        p = fet(s, 'pfet', pname, x, -150, out, inp, 'VAUX')
        n = fet(s, 'nfet', nname, x, 0, out, inp, 'VSS')
        s.wire([(x - 140, -75), (x - 20, -75)], inp)
        s.wire([p['G'], (x - 20, -75), n['G']], inp)
        s.wire([p['D'], (x + 20, -75), n['D']], out)
        s.wire([p['S'], (x + 20, VAUX_Y)], 'VAUX')
        s.wire([n['S'], (x + 20, VSS_Y)], 'VSS')
        x += 160
    s.wire([(1980, -75), (2080, -75)], 'WR')

    # strobe: READY low also clears y, whose starved pull-down takes seconds at ss, 0 C
    ry = fet(s, 'nfet', 'Mry', 1560, 0, 'y', 'ready_b', 'VSS')
    s.wire([ry['D'], (1580, -75), (1660, -75)], 'y')
    s.wire([ry['S'], (1580, VSS_Y)], 'VSS')
    s.label(*ry['G'], 'ready_b')
    rp = fet(s, 'pfet', 'Mrbp', 2200, -150, 'ready_b', 'READY', 'VAUX')
    rn = fet(s, 'nfet', 'Mrbn', 2200, 0, 'ready_b', 'READY', 'VSS')
    s.wire([(2140, -75), (2180, -75)], 'READY')
    s.wire([rp['G'], (2180, -75), rn['G']], 'READY')
    s.label(2140, -75, 'READY')
    s.wire([rp['D'], (2220, -75), rn['D']], 'ready_b')
    s.wire([(2220, -75), (2280, -75)], 'ready_b')
    s.label(2280, -75, 'ready_b', right=True)
    s.wire([rp['S'], (2220, VAUX_Y)], 'VAUX')
    s.wire([rn['S'], (2220, VSS_Y)], 'VSS')
    w, l, nf = size('Mry')
    s.text(1440, 100, f'W={w} L={l}: clears y\nwhile READY is low', 0.2)
    s.text(2160, 60, 'READY inverter', 0.2)
    wp, lp, _ = size('Mp2')
    wn, ln, _ = size('Mn2')
    wi, li, _ = size('Mp3o')
    s.text(1600, 120, f'starved stage W={wp} L={lp} on an lvt leakage load W={wn} L={ln},\n'
           f'then two W={wi} L={li} inverters', 0.25)

    # supplies
    s.wire([(620, VAUX_Y), (780, VAUX_Y), (1020, VAUX_Y), (1180, VAUX_Y), (1500, VAUX_Y),
            (1660, VAUX_Y), (1820, VAUX_Y), (1980, VAUX_Y), (2220, VAUX_Y)], 'VAUX')
    s.label(620, VAUX_Y, 'VAUX')
    s.wire([(460, VSS_Y), (580, VSS_Y), (700, VSS_Y), (820, VSS_Y), (1580, VSS_Y), (1660, VSS_Y),
            (1820, VSS_Y), (1980, VSS_Y), (2220, VSS_Y)], 'VSS')
    s.label(460, VSS_Y, 'VSS')

    # internal node names, as probed by the testbenches
    s.label(880, -280, 'a', right=True)
    s.label(520, -60, 'r', right=True)
    s.label(1420, -230, 'x', right=True)
    s.label(1720, -75, 'y', right=True)
    s.label(1880, -75, 'z', right=True)

    # code latches
    for bit in range(4):
        lx = 300 + 400 * bit
        q, qb = f'q{bit}', f'qb{bit}'
        pins = s.inst('latch', lx, 600, f'name=Xb{bit}',
                      {'D': f'T{bit}', 'LOAD': 'LOAD', 'LOADB': 'LOADB', 'Q': q, 'QB': qb,
                       'VAUX': 'VAUX', 'VSS': 'VSS'})
        s.wire([(140 + 400 * bit, 560), pins['D']], f'T{bit}')
        s.label(*pins['LOAD'], 'LOAD')
        s.label(*pins['LOADB'], 'LOADB')
        s.label(*pins['Q'], q, right=True)
        s.label(*pins['QB'], qb, right=True)
        s.label(*pins['VAUX'], 'VAUX', right=True)
        s.label(*pins['VSS'], 'VSS', right=True)
    s.text(140, 720, 'code latches: q0 and q2 switch reference legs, q1 and qb3 switch mirror legs', 0.25)
    write('detector_channel', s)


# ---------------------------------------------------------------- detector bank
PORTS = (['VPD', 'TAP250', 'TAP310', 'TAP370', 'TAP420', 'CAL_SEL', 'HALF', 'LOAD']
         + [f'T{level}_{bit}' for level in (250, 310, 370, 420) for bit in range(4)]
         + ['WR0', 'WR1', 'WR2', 'WR3', 'VAUX', 'VSS', 'READY'])
LEVELS = (250, 310, 370, 420)


def stack_chain(level):
    """Devices of one level stack from the input down to VSS, as (name, model, d, g, s)."""
    devices = {k[1:]: (m, n) for k, (m, n, p) in BANK.items() if k.startswith('xm')}
    chain = []
    node = f'n{level}'
    while node != 'vss':
        hits = [(k, m, n) for k, (m, n) in devices.items() if n[0] == node and k not in [c[0] for c in chain]]
        assert len(hits) == 1, (level, node, hits)
        k, m, n = hits[0]
        chain.append((k, m, n[0], n[1], n[2]))
        node = n[2]
    return chain


def detector_bank(channel_pins):
    s = Sch()
    SYMS['channel'] = ('xschem/detector_channel.sym', channel_pins, None)
    for k, net in enumerate(PORTS):
        kind = 'opin' if net.startswith('WR') else 'iopin' if net in ('VAUX', 'VSS') else 'ipin'
        s.port(kind, -400, 20 * k, net)

    # shared control inverters
    for k, (inp, out) in enumerate((('CAL_SEL', 'CAL_SELB'), ('HALF', 'HALFB'), ('LOAD', 'LOADB'))):
        x = 100 + 260 * k
        tag = {'CAL_SELB': 'cb', 'HALFB': 'hb', 'LOADB': 'lb'}[out]
        p = fet(s, 'pfet', f'M{tag}p', x, -320, out, inp, 'VAUX')
        n = fet(s, 'nfet', f'M{tag}n', x, -200, out, inp, 'VSS')
        s.wire([p['G'], (x - 20, -260), n['G']], inp)
        s.wire([(x - 60, -260), (x - 20, -260)], inp)
        s.label(x - 60, -260, inp)
        s.wire([p['D'], (x + 20, -260), n['D']], out)
        s.wire([(x + 20, -260), (x + 100, -260)], out)
        s.label(x + 100, -260, out, right=True)
        s.wire([p['S'], (x + 20, -380)], 'VAUX')
        s.wire([n['S'], (x + 20, -140)], 'VSS')
    s.wire([(120, -380), (380, -380), (640, -380)], 'VAUX')
    s.wire([(120, -140), (380, -140), (640, -140)], 'VSS')
    s.label(120, -380, 'VAUX')
    s.label(120, -140, 'VSS')
    w, l, nf = size('Mcbp')
    s.text(60, -460, f'shared inverters, W={w} L={l}: static, minimum size', 0.3)

    # channels with their level stacks
    for k, level in enumerate(LEVELS):
        cx, cy = 300, 240 + 600 * k
        conns = {'VPD': 'VPD', 'TAP': f'TAP{level}', 'CAL_SEL': 'CAL_SEL', 'CAL_SELB': 'CAL_SELB',
                 'HALFB': 'HALFB', 'LOAD': 'LOAD', 'LOADB': 'LOADB', 'READY': 'READY',
                 'VIN': f'vin{level}', 'N': f'n{level}', 'S': f's{level}', 'WR': f'WR{k}',
                 'VAUX': 'VAUX', 'VSS': 'VSS'}
        for bit in range(4):
            conns[f'T{bit}'] = f'T{level}_{bit}'
        pins = s.inst('channel', cx, cy, f'name=X{level}', conns)
        for pin, net in conns.items():
            if pin not in ('VIN', 'N', 'S', 'WR'):
                s.label(*pins[pin], net, right=pin in ('VAUX', 'VSS'))
        s.text(cx - 100, cy - 270, f'LD{level}', 0.5)

        wr = pins['WR']
        s.wire([wr, (cx + 460, wr[1])], f'WR{k}')
        s.label(cx + 460, wr[1], f'WR{k}', right=True)

        # level stack: the input device, then diodes down to VSS
        sx = cx + 260
        chain = stack_chain(level)
        name, model, d, g, src = chain[0]
        kind = {'sky130_fd_pr__nfet_01v8': 'nfet', 'sky130_fd_pr__nfet_01v8_lvt': 'nlvt'}
        mi = fet(s, kind[model], 'M' + name[1:], sx, cy - 60, f'n{level}', f'vin{level}', src)
        assert src == f's{level}', chain
        s.wire([pins['VIN'], mi['G']], f'vin{level}')
        s.wire([pins['N'], (sx + 20, cy - 120), mi['D']], f'n{level}')
        s.wire([pins['S'], (sx - 20, cy), (sx + 20, cy)], src)
        s.wire([mi['S'], (sx + 20, cy)], src)
        y = cy + 30
        above = None
        for name, model, d, g, src in chain[1:]:
            dev = fet(s, kind[model], 'M' + name[1:], sx, y, d, d, 'VSS' if src == 'vss' else src)
            net = 'VSS' if d == 'vss' else d
            if above is None:
                s.wire([(sx + 20, cy), dev['D']], net)
                s.wire([(sx - 20, cy), dev['G']], net)
            else:
                s.wire([above['S'], (sx + 20, y - 45), dev['D']], net)
                s.wire([dev['G'], (sx - 20, y - 45), (sx + 20, y - 45)], net)
            above = dev
            y += 90
        s.wire([above['S'], (sx + 20, above['S'][1] + 30)], 'VSS')
        s.label(sx + 20, above['S'][1] + 30, 'VSS', right=True)
        parts = []
        for name, model, d, g, src in chain:
            w, l, nf = size('M' + name[1:])
            flavor = ' lvt' if model.endswith('lvt') else ''
            parts.append(f'{"input" if d == f"n{level}" else "diode"} {nf} x W={float(w)/int(nf):g} L={l}{flavor}')
        s.text(sx + 100, cy - 40, f'sized for the {level} mV trip\n' + '\n'.join(parts), 0.25)
    s.text(700, -120, 'level stacks: the narrower the stack, the more gate drive it needs\n'
           'to carry the mirrored reference, so the higher its trip', 0.3)
    write('detector_bank', s)


# ---------------------------------------------------------------- calibration divider
def cal_divider():
    s = Sch()
    step = 240
    right = 4 * step
    # port pins, in the old order
    s.port('iopin', right, -120, 'VHOST', rot=3)
    s.port('opin', 2 * step + 40, 360, 'TAP250')
    s.port('opin', 3 * step - 40, 40, 'TAP310', rot=2)
    s.port('opin', 3 * step - 40, 520, 'TAP370', rot=2)
    s.port('opin', right + 40, 600, 'TAP420')
    s.port('ipin', -480, 760, 'DIV_EN')
    s.port('iopin', -560, 560, 'VAUX')
    s.port('iopin', -560, 590, 'VSS')

    # 50 unit string in five columns of ten, up, down, up, down, up
    names = {unit: f'n{unit}' for unit in range(1, 51)}
    names[0] = 'bot'
    names[25], names[31], names[37], names[42], names[50] = 'TAP250', 'TAP310', 'TAP370', 'TAP420', 'VHOST'
    ends = {}
    rails = []
    for col in range(5):
        x = step * col
        up = col % 2 == 0
        for k in range(10):
            unit = 10 * col + k + 1
            row = 9 - k if up else k
            pins = s.inst('res', x, 80 * row, f'name=R{unit} L=160 model=res_high_po_0p35 spiceprefix=X mult=1',
                          {'M': names[unit - 1], 'P': names[unit], 'B': 'VSS'}, rot=0 if up else 2)
            ends[unit] = pins
            if k:
                s.wire([ends[unit - 1]['P'], pins['M']], names[unit - 1])
        rail = sorted((ends[10 * col + k + 1]['B'] for k in range(10)), key=lambda p: p[1])
        s.wire([(rail[0][0], -80)] + rail, 'VSS')
        rails.append((rail[0][0], -80))
    for col in range(4):
        s.wire([ends[10 * col + 10]['P'], ends[10 * col + 11]['M']], names[10 * col + 10])
    s.wire(rails, 'VSS')
    s.label(*rails[0], 'VSS')
    s.wire([ends[50]['P'], (right, -120)], 'VHOST')

    # taps
    s.wire([(2 * step, 360), (2 * step + 40, 360)], 'TAP250')
    s.wire([(3 * step, 40), (3 * step - 40, 40)], 'TAP310')
    s.wire([(3 * step, 520), (3 * step - 40, 520)], 'TAP370')
    s.wire([(right, 600), (right + 40, 600)], 'TAP420')
    s.text(-40, -260, 'res_high_po_0p35 string, 50 equal units of L=160:\n'
           'every tap is an exact fraction of VHOST (25, 31, 37 and 42 of 50),\n'
           'and the long units keep the string current low', 0.3)

    # enable buffer and foot switch
    for name_p, name_n, x, inp, out in (('Mbp1', 'Mbn1', -400, 'DIV_EN', 'enb'), ('Mbp2', 'Mbn2', -220, 'enb', 'en')):
        p = s.fet('pfet', name_p, x, 700, 0.42, 1, 1, out, inp, 'VAUX')
        n = s.fet('nfet', name_n, x, 820, 0.42, 1, 1, out, inp, 'VSS')
        s.wire([p['G'], (x - 20, 760), n['G']], inp)
        s.wire([p['D'], (x + 20, 760), n['D']], out)
        s.wire([p['S'], (x + 20, 640)], 'VAUX')
        s.wire([n['S'], (x + 20, 880)], 'VSS')
    s.wire([(-480, 760), (-420, 760)], 'DIV_EN')
    s.wire([(-380, 760), (-240, 760)], 'enb')
    s.wire([(-380, 640), (-200, 640)], 'VAUX')
    s.wire([(-380, 880), (-200, 880)], 'VSS')
    s.label(-380, 640, 'VAUX')
    s.label(-380, 880, 'VSS')
    foot = s.fet('nfet', 'Mfoot', -20, 810, 4, 0.5, 1, 'bot', 'en', 'VSS')
    s.wire([(-200, 760), (-100, 760), (-100, 810), foot['G']], 'en')
    s.wire([ends[1]['M'], foot['D']], 'bot')
    s.wire([foot['S'], (0, 870)], 'VSS')
    s.label(0, 870, 'VSS', right=True)
    s.label(-320, 760, 'enb', right=True)
    s.label(-150, 760, 'en', right=True)
    s.label(0, 765, 'bot', right=True)
    s.text(-500, 920, 'enable buffer, W=0.42 L=1: static, minimum size', 0.25)
    s.text(60, 800, 'W=4 L=0.5 foot switch:\nsmall next to the string', 0.25)

    # tap wire loads
    for k, tap in enumerate(('TAP250', 'TAP310', 'TAP370', 'TAP420')):
        c = s.cap(right + 300 + 100 * k, 300, '5f', tap, 'VSS', name=f'cw{k}')
        s.label(*c['p'], tap, right=True)
    s.wire([(right + 300 + 100 * k, 330) for k in range(4)], 'VSS')
    s.label(right + 300, 330, 'VSS')
    s.text(right + 280, 380, 'estimated tap wire load, 5 fF each', 0.25)
    write('cal_divider', s)


if __name__ == '__main__':
    load_plan(PLAN_PATH)
    latch_pins = mksym.latch(f'{XDIR}/code_latch.sym')
    channel_pins = mksym.channel(f'{XDIR}/detector_channel.sym')
    code_latch()
    detector_channel(latch_pins)
    detector_bank(channel_pins)
    cal_divider()
