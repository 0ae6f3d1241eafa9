#!/usr/bin/env python3
"""Types out xschem/peak_det.sch as a circuit: each device with its size and reason, and the wires between its pins."""
import sys
import textwrap
from pathlib import Path

OUT = Path(__file__).resolve().parents[1] / "peak_det.sch"

# rails: the switched supply VDDS and ground VSSS run inside VDD and VSS
VDD_Y, VDDS_Y, VSSS_Y, VSS_Y = -1040, -920, 480, 600
N_BUS, P_BUS = -600, -570
TOP, MID = -780, -440

# pins of the kit's symbols, unrotated
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "cpara": {"c0": (0, -30), "c1": (0, 30)},
}
SYMBOLS = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
           "rppd": "sg13g2_pr/rppd.sym", "cap": "sg13g2_pr/cap_cmim.sym",
           "cpara": "sg13g2_pr/cap_cpara.sym"}

lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}"]
symbols, wires = [], []
count = {"label": 0}


class Device:
    """A placed symbol. For a MOSFET, column is the x of its drain, source and body pins;
    flip puts the gate on the right."""

    def __init__(self, name, kind, column, y, attrs, flip=False, rotation=0):
        self.name, self.kind, self.flip = name, kind, flip
        if kind in ("nmos", "pmos"):
            self.x = column + 20 if flip else column - 20
        else:
            self.x = column
        self.y = y
        self.pins = {}
        for pin, (px, py) in PINS[kind].items():
            if flip:
                px = -px
            if rotation == 1:
                px, py = -py, px
            elif rotation == 3:
                px, py = py, -px
            self.pins[pin] = (self.x + px, y + py)
        mirror = 1 if flip else 0
        symbols.append(f"C {{{SYMBOLS[kind]}}} {self.x} {y} {rotation} {mirror} {{name={name} {attrs}}}")

    def __getattr__(self, pin):
        try:
            return self.__dict__["pins"][pin]
        except KeyError:
            raise AttributeError(pin) from None

    def why(self, text, dx=None, dy=45, width=24, right=None):
        """Reason beside the device, by default under it on the side away from the gate."""
        if right is None:
            right = self.flip
        if dx is None:
            dx = -30 if self.flip else 30
        note(text, self.x + dx, self.y + dy, right=right, width=width)
        return self


def mos(kind, name, column, y, w, l, ng, flip=False):
    model = "sg13_lv_" + kind
    return Device(name, kind, column, y, f"l={l}u w={w}u ng={ng} m=1 model={model} spiceprefix=X", flip)


def nmos(*args, **options):
    return mos("nmos", *args, **options)


def pmos(*args, **options):
    return mos("pmos", *args, **options)


def rppd(name, x, y, rotation=0):
    return Device(name, "rppd", x, y, "w=0.5e-6 l=1230e-6 model=rppd body=VSS spiceprefix=X b=0 m=1",
                  rotation=rotation)


def cpara(name, x, y, femto, flip=False):
    return Device(name, "cpara", x, y, f"model=cparasitic C={femto}f spiceprefix=X", flip=flip)


def note(text, x, y, right=False, width=24, size=0.2, step=18):
    for k, part in enumerate(textwrap.wrap(text, width)):
        lines.append(f"T {{{part}}} {x} {y + step * k} 0 {1 if right else 0} {size} {size} {{}}")


def title(text, x, y):
    note(text, x, y, width=200, size=0.3)


def wire(*points):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        assert x1 == x2 or y1 == y2, f"diagonal wire {x1} {y1} {x2} {y2}"
        wires.append(f"N {x1} {y1} {x2} {y2} {{}}")


def label(point, net, right=False):
    count["label"] += 1
    symbols.append(f"C {{lab_pin.sym}} {point[0]} {point[1]} 0 {1 if right else 0} "
                   f"{{name=l{count['label']} lab={net}}}")


def net_name(point, net, vertical=False):
    count["label"] += 1
    symbols.append(f"C {{lab_wire.sym}} {point[0]} {point[1]} {1 if vertical else 0} 0 "
                   f"{{name=l{count['label']} lab={net}}}")


def port(kind, point, net, number, flip=False):
    symbols.append(f"C {{{kind}.sym}} {point[0]} {point[1]} 0 {1 if flip else 0} {{name=p{number} lab={net}}}")


def to_rail(device, pin, rail):
    wire(getattr(device, pin), (getattr(device, pin)[0], rail))


def body_to_rail(device, rail, reach=40):
    side = -1 if device.flip else 1
    x = device.B[0] + side * reach
    wire(device.B, (x, device.B[1]), (x, rail))


def body_label(device, net, reach=60):
    side = -1 if device.flip else 1
    x = device.B[0] + side * reach
    wire(device.B, (x, device.B[1]))
    label((x, device.B[1]), net, right=side > 0)


def gate_label(device, net):
    label(device.G, net, right=device.flip)


def diode(device, drop=60):
    """Gate to drain, through a point on the drain wire above an NMOS or below a PMOS."""
    step = -drop if device.kind == "nmos" else drop
    x = device.G[0] + (20 if device.flip else -20)
    wire(device.G, (x, device.y), (x, device.y + step), (device.D[0], device.y + step))


def mirror(diode_side, copy, drop=90):
    """Gates of a diode and its copy joined face to face, the diode's drain tied through the middle."""
    middle = (diode_side.G[0] + copy.G[0]) // 2
    step = -drop if diode_side.kind == "nmos" else drop
    wire(diode_side.G, (middle, diode_side.y), copy.G)
    wire((middle, diode_side.y), (middle, diode_side.y + step), (diode_side.D[0], diode_side.y + step))


# left to right: power-down, bias, the two sign comparators, the four channels, output
L = -2600
E1, E2, E3, E4 = L + 200, L + 460, L + 720, L + 980
BIAS = L + 1240
COMPARATOR = {"I": -300, "Q": 1500}
CHANNEL = {"0": 3300, "180": 4600, "90": 5900, "270": 7200}
WIRE_LOAD = 8300
O = 8500
VDET_X, RAIL_END = O + 1280, O + 1480

note("Generated by xschem/gen/peak_det.py; edit the generator, not this file", L, VDD_Y - 250, width=200, size=0.3)
title("Full-wave detector of both pairs: a flipped-voltage-follower V-I converter per output, sink copies "
      "steered by the sign of each pair, VDET = 2 (|i_I| + |i_Q|) R_O", L, VDD_Y - 200)

# ports, in the order of the subcircuit
port("iopin", (L, VDD_Y), "VDD", 1, flip=True)
port("iopin", (L, VSS_Y), "VSS", 2, flip=True)
port("ipin", (L, 0), "EN", 3)
port("ipin", (E2 + 160, 160), "IB", 4)
for number, phase in enumerate(("0", "90", "180", "270"), start=5):
    port("ipin", (CHANNEL[phase] - 140, MID), f"OUT{phase}", number)
port("ipin", (L, 320), "VCM", 9)
note("VCM is not used: each follower carries the common mode of its own output", L - 20, 350, width=30)
port("opin", (VDET_X, -650), "VDET", 10)

# power-down: two inverters, supply switches and the pulls on the bias lines
title("power-down", L + 100, VDD_Y - 100)
mi1 = pmos("MI1", E1, -120, 0.5, 0.13, 1).why("inverter", width=12)
mi2 = nmos("MI2", E1, 120, 0.3, 0.13, 1).why("inverter", width=12)
mi3 = pmos("MI3", E2, -120, 0.5, 0.13, 1).why(
    "second inverter: the switches hang on ENI, so the EN pin sees two small gates", width=30)
mi4 = nmos("MI4", E2, 120, 0.3, 0.13, 1).why("second inverter", width=12)
mup = pmos("MUP", E3, TOP, 0.5, 0.13, 1).why("PMOS bias line to VDD", width=12)
md1 = nmos("MD1", E3, 300, 0.5, 0.13, 1).why("NMOS bias line to VSS", width=12)
msp = pmos("MSP", E4, VDDS_Y - 30, 4, 0.13, 2).why(
    "supply switch of every PMOS branch, wide for a small drop", dx=70, dy=-40, width=30)
msn = nmos("MSN", E4, VSSS_Y + 30, 4, 0.13, 2).why("ground switch of every NMOS branch", dx=160, dy=-10, width=30)

wire((L, 0), (E1 - 60, 0))
for first, second in ((mi1, mi2), (mi3, mi4)):
    x = first.G[0] - 20
    wire(first.G, (x, first.y), (x, 0), (x, second.y), second.G)
    wire(first.D, (first.D[0], 0), second.D)
    to_rail(first, "S", VDD_Y)
    to_rail(second, "S", VSS_Y)
    body_to_rail(first, VDD_Y)
    body_to_rail(second, VSS_Y)
wire((E1, 0), (E2 - 60, 0))
net_name((E1 + 130, 0), "ENB")
wire((E2, 0), (E2 + 100, 0))
label((E2 + 100, 0), "ENI", right=True)

to_rail(mup, "S", VDD_Y)
body_to_rail(mup, VDD_Y)
gate_label(mup, "ENI")
wire(mup.D, (E3, TOP + 80))
label((E3, TOP + 80), "PB", right=True)
to_rail(md1, "S", VSS_Y)
body_to_rail(md1, VSS_Y)
gate_label(md1, "ENB")

to_rail(msp, "S", VDD_Y)
body_to_rail(msp, VDD_Y)
gate_label(msp, "ENB")
to_rail(msn, "S", VSS_Y)
body_to_rail(msn, VSS_Y)
gate_label(msn, "ENI")

# bias
b = BIAS
title("bias, units of W 1u L 4u, about 35 nA each at 1 uA in", b - 100, VDD_Y - 100)
mbn = nmos("MBN", b, 300, 40, 4, 40, flip=True).why("input diode, 40 units", width=12)
mbp0 = nmos("MBP0", b + 240, 300, 1, 4, 1).why("one unit for the PMOS line", width=14)
mbp = pmos("MBP", b + 240, TOP, 1, 4, 1, flip=True).why("PMOS diode, one unit", width=12)
mkc0 = pmos("MKC0", b + 480, TOP, 1, 4, 1).why("one unit for the cascode gate", width=16)
mkc = nmos("MKC", b + 480, 300, 0.15, 50, 1).why(
    "narrow and long: one VGS of MG plus about 0.12 V, so MF and MFC sit at the same fixed drain voltage",
    dy=-300, width=20)
mvc0 = nmos("MVC0", b + 760, 300, 1, 4, 1).why("one unit for the fold gate", width=14)
mvc = pmos("MVC", b + 760, TOP, 0.3, 10, 1).why(
    "narrow and long: holds the follower drains about 0.2 V under VDD", width=20)

wire((E2 + 160, 160), (E3, 160), (b, 160), mbn.D)
wire((E3, 160), md1.D)
net_name((b - 100, 160), "IB")
mirror(mbn, mbp0, drop=60)
wire(mbp0.D, mbp.D)
net_name((b + 240, -300), "PB", vertical=True)
mirror(mbp, mkc0)
wire(mkc0.D, mkc.D)
diode(mkc)
net_name((b + 480, -300), "KB", vertical=True)
wire(mvc0.D, mvc.D)
diode(mvc)
net_name((b + 760, -300), "VC", vertical=True)
gate_label(mvc0, "IB")
for device in (mbn, mbp0, mkc, mvc0):
    to_rail(device, "S", VSSS_Y)
    body_label(device, "VSS")
for device in (mbp, mkc0, mvc):
    to_rail(device, "S", VDDS_Y)
    body_label(device, "VDD")


def comparator(tag, inp, inn, lead_p, lead_n, wire_caps):
    """Sign of one pair, led by the quadrature pair, into two steering lines."""
    k = COMPARATOR[tag]
    a, b, c, d, e, f = k, k + 240, k + 480, k + 720, k + 960, k + 1200
    title(f"steering drive from {inp} - {inn}, led by {lead_p} - {lead_n}", k - 100, VDD_Y - 100)

    def reason(device, text, **options):
        original = device.name.replace(tag, "I")
        if device.name == original:
            device.why(text, **options)
        else:
            device.why(f"as {original}")

    mm1 = pmos(f"MM{tag}1", a, TOP, 1, 1, 1, flip=True)
    ml1 = pmos(f"ML{tag}1", b, TOP, 1, 1, 1)
    ml3 = pmos(f"ML{tag}3", c, TOP, 0.5, 1, 1, flip=True)
    ml4 = pmos(f"ML{tag}4", d, TOP, 0.5, 1, 1)
    ml2 = pmos(f"ML{tag}2", e, TOP, 1, 1, 1, flip=True)
    mm2 = pmos(f"MM{tag}2", f, TOP, 1, 1, 1)
    ma1 = nmos(f"MA{tag}1", b, MID, 0.5, 0.5, 1)
    mp1 = nmos(f"MP{tag}1", c, MID, 2, 0.5, 1)
    mp2 = nmos(f"MP{tag}2", d, MID, 2, 0.5, 1, flip=True)
    ma2 = nmos(f"MA{tag}2", e, MID, 0.5, 0.5, 1, flip=True)
    mt = nmos(f"MT{tag}", (c + d) // 2, -200, 3, 4, 3)
    mta = nmos(f"MTA{tag}", (d + e) // 2 + 20, -60, 0.5, 5, 1)
    me1 = nmos(f"ME{tag}1", a, 160, 0.15, 16, 1)
    me2 = nmos(f"ME{tag}2", a, 340, 0.15, 16, 1)
    me3 = nmos(f"ME{tag}3", f, 160, 0.15, 16, 1, flip=True)
    me4 = nmos(f"ME{tag}4", f, 340, 0.15, 16, 1, flip=True)

    reason(mm1, "copy of the pair current", width=14)
    reason(mm2, "copy of the pair current", width=14)
    reason(ml1, "diode load", width=12)
    reason(ml2, "diode load", width=12)
    reason(ml3, "cross-coupled at half the diode: gain 3 near zero, no hysteresis; the starved side rises to VDD",
           dx=-10, dy=190, right=False, width=34)
    reason(ml4, "cross-coupled", width=14)
    reason(mp1, "input pair, small for a low input capacitance", width=16)
    reason(mp2, "input pair", width=12)
    reason(ma1, "lead pair: adds a seventh of the quadrature pair, so the steering turns about 8 degrees early "
           "and cancels most of the delay of the drive", dx=-60, dy=80, right=True, width=22)
    reason(ma2, "lead pair", width=12)
    reason(mt, "tail, three units", width=12)
    reason(mta, "lead tail", width=12)
    reason(me1, "two diodes in series: G swings from VSS to two VGS, 0.3 V or more at fast, and holds S high "
           "enough for the copy cascodes", dx=-50, right=True, width=22)
    reason(me2, "lower diode", width=12)
    reason(me3, "two diodes in series", dx=50, right=False, width=14)
    reason(me4, "lower diode", width=12)

    # loads, the cross-coupled pair drawn as an X between the drain lines
    mirror(ml1, mm1)
    mirror(ml2, mm2)
    wire(ml3.G, (c + 80, TOP), (c + 80, TOP + 60), (d, TOP + 60))
    wire(ml4.G, (d - 80, TOP), (d - 80, TOP + 120), (c, TOP + 120))
    for left, right, net in ((ml1, ml3, f"D{tag}1"), (ml4, ml2, f"D{tag}2")):
        wire(left.D, (left.D[0], TOP + 160), (right.D[0], TOP + 160), right.D)
        net_name(((left.D[0] + right.D[0]) // 2, TOP + 160), net)
    for device in (ma1, mp1, mp2, ma2):
        wire((device.D[0], TOP + 160), device.D)
    for device in (mm1, ml1, ml3, ml4, ml2, mm2):
        to_rail(device, "S", VDDS_Y)
        body_label(device, "VDD")

    # input pair on its tail, lead pair on its own tail around it
    for device, net in ((ma1, lead_p), (mp1, inp), (mp2, inn), (ma2, lead_n)):
        gate_label(device, net)
    wire(mp1.S, (mt.D[0], mp1.S[1]), mp2.S)
    wire((mt.D[0], mp1.S[1]), mt.D)
    net_name((mt.D[0], -280), f"T{tag}", vertical=True)
    wire(mp1.B, mp2.B)
    net_name(((c + d) // 2, MID), "VSS")
    wire(ma1.S, (b, -330), (mta.D[0], -330), (e, -330), ma2.S)
    wire((mta.D[0], -330), mta.D)
    net_name((b + 80, -330), f"TA{tag}")
    for device in (mt, mta):
        gate_label(device, "IB")
        to_rail(device, "S", VSSS_Y)
        body_label(device, "VSS")
    body_label(ma1, "VSS")
    body_label(ma2, "VSS")

    # steering lines: each copy into two stacked diodes, with its wire load
    for side, mm, upper, lower, cw in ((1, mm1, me1, me2, wire_caps[0]), (2, mm2, me3, me4, wire_caps[1])):
        column = mm.D[0]
        outward = -1 if side == 1 else 1
        wire(mm.D, upper.D)
        net_name((column, -400), f"G{tag}{side}", vertical=True)
        diode(upper)
        wire(upper.S, lower.D)
        net_name((column, (upper.S[1] + lower.D[1]) // 2), f"H{tag}{side}", vertical=True)
        diode(lower)
        to_rail(lower, "S", VSSS_Y)
        body_label(upper, "VSS")
        body_label(lower, "VSS")
        load = cpara(cw, column + outward * 140, -120, 2, flip=outward > 0)
        wire((column, -180), (load.x, -180), load.c0)
        label(load.c1, "VSS", right=outward > 0)
        text = "2 fF: each steering line runs to two pairs" if tag == "I" else f"as CW{side}"
        note(text, load.x + outward * 20, -280, right=outward < 0, width=16)


comparator("I", "OUT0", "OUT180", "OUT270", "OUT90", ("CW1", "CW2"))
comparator("Q", "OUT90", "OUT270", "OUT0", "OUT180", ("CW3", "CW4"))


def channel(j, steer_p, steer_n):
    """Flipped voltage follower on OUTj, its fold and sink, and the sink copy on its steering pair."""
    c = CHANNEL[j]
    title(f"flipped voltage follower on OUT{j}, with a copy of its sink", c - 100, VDD_Y - 100)

    def reason(device, text, **options):
        original = device.name[: -len(j)] + "0"
        if device.name == original:
            device.why(text, **options)
        else:
            device.why(f"as {original}")

    ms = pmos(f"MS{j}", c, TOP, 4.5, 4, 5)
    mb = nmos(f"MB{j}", c, MID, 16, 2, 4)
    mc = pmos(f"MC{j}", c + 240, MID, 2, 0.5, 1)
    mk = nmos(f"MK{j}", c + 240, 320, 0.5, 4, 1)
    mg = nmos(f"MG{j}", c, -80, 1, 5, 1)
    mf = nmos(f"MF{j}", c, 100, 1, 12, 1, flip=True)
    mwn = nmos(f"MWN{j}", c + 440, MID, 3, 0.35, 1)
    mwp = nmos(f"MWP{j}", c + 640, MID, 3, 0.35, 1, flip=True)
    mgc = nmos(f"MGC{j}", c + 540, -20, 1, 5, 1)
    mfc = nmos(f"MFC{j}", c + 540, 160, 1, 12, 1)

    reason(ms, "four and a half units: four for the follower, above the peak V-I current even at a 0.6 uA unit, "
           "half for the fold", width=26)
    reason(mb, "follower, wide for a low VGS at a common mode of 0.55 V and large for matching", width=26)
    reason(mc, "fold: holds the follower drain, moves DP", width=18)
    reason(mk, "half a unit into the fold", width=16)
    reason(mg, "cascode on a fixed gate, so K does not follow the common mode", width=34)
    reason(mf, "sink of the loop, long for matching with MFC", width=18)
    reason(mgc, "same cascode, so the copy sees the drain voltage of MF", width=28)
    reason(mfc, "copy of the sink current", width=16)
    reason(mwp, "to P, wide to stay in weak inversion, where the swing of G steers all but 0.2%",
           dx=0, right=False, width=22)
    reason(mwn, "to N", dx=-5, right=True)
    if j == "0":
        note("steering pairs: the larger sink copy of each V-I pair to P, the smaller to N", c + 440, N_BUS - 90,
             width=44)

    # follower and fold
    wire((c - 140, MID), mb.G)
    to_rail(ms, "S", VDDS_Y)
    gate_label(ms, "PB")
    body_label(ms, "VDD")
    wire(ms.D, (c, -520), mb.D)
    wire((c, -520), (c + 240, -520), mc.S)
    net_name((c + 120, -520), f"DB{j}")
    gate_label(mc, "VC")
    body_label(mc, "VDD")
    body_label(mb, "VSS")
    wire(mb.S, mg.D)
    net_name((c, -180), f"FB{j}", vertical=True)
    gate_label(mg, "KB")
    body_label(mg, "VSS")
    wire(mg.S, mf.D)
    net_name((c, 30), f"K{j}", vertical=True)
    to_rail(mf, "S", VSSS_Y)
    body_label(mf, "VSS")

    # DP drives the sink and its copy
    wire(mc.D, mk.D)
    net_name((c + 240, -200), f"DP{j}", vertical=True)
    wire((c + 240, mf.y), mf.G)
    wire((c + 240, mfc.y), mfc.G)
    gate_label(mk, "IB")
    to_rail(mk, "S", VSSS_Y)
    body_label(mk, "VSS")

    # copy into the steering pair
    wire(mwn.S, (c + 540, mwn.S[1]), mwp.S)
    wire((c + 540, mwn.S[1]), mgc.D)
    net_name((c + 540, -330), f"S{j}", vertical=True)
    wire(mwn.B, mwp.B)
    net_name((c + 540, MID), "VSS")
    gate_label(mwn, steer_n)
    gate_label(mwp, steer_p)
    wire(mwn.D, (mwn.D[0], N_BUS))
    wire(mwp.D, (mwp.D[0], P_BUS))
    gate_label(mgc, "KB")
    body_label(mgc, "VSS")
    wire(mgc.S, mfc.D)
    net_name((c + 540, 85), f"KC{j}", vertical=True)
    to_rail(mfc, "S", VSSS_Y)
    body_label(mfc, "VSS")


for j, steer_p, steer_n in (("0", "GI2", "GI1"), ("180", "GI1", "GI2"), ("90", "GQ2", "GQ1"), ("270", "GQ1", "GQ2")):
    channel(j, steer_p, steer_n)


def vi_resistor(pair, left, right):
    """Four units from FB of one channel to FB of the next, drawn along the sheet."""
    x0 = CHANNEL[left]
    y = -250
    units = [rppd(f"{pair}{k}", x0 + 620 + 150 * k, y, rotation=3) for k in range(1, 5)]
    wire((x0, y), units[0].P)
    for k, (a, b) in enumerate(zip(units, units[1:]), start=1):
        wire(a.M, b.P)
        net_name(((a.M[0] + b.P[0]) // 2, y), f"{pair}{k}")
    wire(units[-1].M, (CHANNEL[right], y))
    for k, unit in enumerate(units, start=1):
        note(f"unit {k} of 4", unit.x - 40, y - 60, width=14)
    name = "I" if pair == "RI" else "Q"
    note(f"V-I resistor of the {name} pair, 4 units of 625 kOhm: i = (FB{left} - FB{right}) / 2.5 MOhm",
         x0 + 900, y - 120, width=34)


vi_resistor("RI", "0", "180")
vi_resistor("RQ", "90", "270")

# output: P - N = 2 (|i| of both pairs) into R and C
title("output: P - N = 2 (|i| of both pairs) into R and C", O - 100, VDD_Y - 100)
mdn = pmos("MDN", O, TOP, 32, 4, 8, flip=True).why(
    "diode on N: W/L 8 for a low VSG, so the steering pairs keep their headroom at 1.08 V; "
    "its offset weighs the whole N current", dx=-40, dy=60, width=22)
mmn = pmos("MMN", O + 200, TOP, 32, 4, 8).why(
    "N back into P; with MDN about 3 pF on N, which then settles within 10 us of EN", dy=100, width=18)
mdp = pmos("MDP", O + 480, TOP, 16, 4, 4, flip=True).why(
    "diode carries P - N; small gates keep its pole well above that of VDET", dx=-40, dy=260, width=18)
mop = pmos("MOP", O + 680, TOP, 15.8, 4, 4).why(
    "copy into VDET, 1.3% narrower than MDP to centre the set point on 150 mV", width=22)
ro = [rppd(f"RO{k}", O + 680, -400 + 150 * (k - 1)) for k in range(1, 4)]
co = Device("CO", "cap", O + 880, -300, "model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X")
mz = nmos("MZ", O + 1080, -300, 0.5, 0.13, 1).why("VDET to VSS", width=12)

wire((CHANNEL["0"] + 440, N_BUS), (O, N_BUS), mdn.D)
net_name((O - 300, N_BUS), "N")
wire((CHANNEL["0"] + 640, P_BUS), (mdp.D[0], P_BUS), mdp.D)
net_name((O - 300, P_BUS), "P")
mirror(mdn, mmn)
wire(mmn.D, (mmn.D[0], P_BUS))
mirror(mdp, mop)
for device in (mdn, mmn, mdp, mop):
    to_rail(device, "S", VDDS_Y)
    body_label(device, "VDD")

wire(mop.D, (mop.D[0], -650), (co.x, -650), (mz.D[0], -650), (VDET_X, -650))
wire((mop.D[0], -650), ro[0].P)
for k, (a, b) in enumerate(zip(ro, ro[1:]), start=1):
    wire(a.M, b.P)
    net_name((a.M[0], (a.M[1] + b.P[1]) // 2), f"RO{k}", vertical=True)
to_rail(ro[-1], "M", VSS_Y)
for k, unit in enumerate(ro, start=1):
    note(f"output, unit {k} of 3: R = 0.75 of a V-I resistor", unit.x - 30, unit.y - 10, right=True, width=22)
wire((co.x, -650), co.c0)
to_rail(co, "c1", VSS_Y)
note("0.18 pF: with the OTA gate and wire the step response of VDET has a time constant near 1 us",
     co.x + 30, -250, width=18)
wire((mz.D[0], -650), mz.D)
to_rail(mz, "S", VSS_Y)
body_to_rail(mz, VSS_Y)
gate_label(mz, "ENB")

# estimated wire loads of the switched rails
cw7 = cpara("CW7", RAIL_END, 0, 20)
cw8 = cpara("CW8", WIRE_LOAD, VSSS_Y + 60, 20)
note("20 fF: switched supply rail across the cell", RAIL_END + 20, 40, width=14)
note("20 fF: switched ground rail across the cell", WIRE_LOAD - 20, VSSS_Y + 50, right=True, width=24)
wire((RAIL_END, VDDS_Y), cw7.c0)
to_rail(cw7, "c1", VSS_Y)
wire((WIRE_LOAD, VSSS_Y), cw8.c0)
to_rail(cw8, "c1", VSS_Y)

# rails: past the switches every body reaches VDD or VSS through its own label
wire((L, VDD_Y), (msp.B[0] + 40, VDD_Y))
wire(msp.D, (RAIL_END, VDDS_Y))
wire(msn.D, (WIRE_LOAD, VSSS_Y))
wire((L, VSS_Y), (RAIL_END, VSS_Y))
for x in (E4 + 200, COMPARATOR["I"] - 200, CHANNEL["0"] - 200, O - 200):
    net_name((x, VDDS_Y), "VDDS")
for x in (E4 + 200, COMPARATOR["I"] - 200, CHANNEL["0"] - 200, WIRE_LOAD - 200):
    net_name((x, VSSS_Y), "VSSS")


def main(path):
    Path(path).write_text("\n".join(lines + wires + symbols) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else OUT)
