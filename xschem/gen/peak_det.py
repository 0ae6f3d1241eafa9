#!/usr/bin/env python3
"""Types out xschem/peak_det.sch from the device list below, one device and its pin labels per entry."""
import sys
from pathlib import Path

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "IB"),
         ("ipin", "OUT0"), ("ipin", "OUT90"), ("ipin", "OUT180"), ("ipin", "OUT270"),
         ("ipin", "VCM"), ("opin", "VDET")]

# (name, kind, params, pins, note); MOS pins are D G S B
SECTIONS = []


def section(title):
    SECTIONS.append((title, []))


def mos(name, kind, w, l, ng, d, g, s, b, note):
    SECTIONS[-1][1].append((name, kind, dict(w=w, l=l, ng=ng), (d, g, s, b), note))


def res(name, a, b, note):
    SECTIONS[-1][1].append((name, "rppd", {}, (a, b), note))


def wire(name, a, c, note):
    SECTIONS[-1][1].append((name, "cpara", dict(c=c), (a, "VSS"), note))


def cap(name, a, b, w, note):
    SECTIONS[-1][1].append((name, "cap_cmim", dict(w=w), (a, b), note))


N, P = "nmos", "pmos"

section("power-down")
mos("MI1", P, 0.5, 0.13, 1, "ENB", "EN", "VDD", "VDD", "inverter")
mos("MI2", N, 0.3, 0.13, 1, "ENB", "EN", "VSS", "VSS", "inverter")
mos("MI3", P, 0.5, 0.13, 1, "ENI", "ENB", "VDD", "VDD", "second inverter: the switches hang on ENI, so the EN pin sees two small gates")
mos("MI4", N, 0.3, 0.13, 1, "ENI", "ENB", "VSS", "VSS", "second inverter")
mos("MSP", P, 4, 0.13, 2, "VDDS", "ENB", "VDD", "VDD", "supply switch of every PMOS branch, wide for a small drop")
mos("MSN", N, 4, 0.13, 2, "VSSS", "ENI", "VSS", "VSS", "ground switch of every NMOS branch")
mos("MD1", N, 0.5, 0.13, 1, "IB", "ENB", "VSS", "VSS", "NMOS bias line to VSS")
mos("MUP", P, 0.5, 0.13, 1, "PB", "ENI", "VDD", "VDD", "PMOS bias line to VDD")
mos("MZ", N, 0.5, 0.13, 1, "VDET", "ENB", "VSS", "VSS", "VDET to VSS")

section("bias, units of W 1u L 4u, about 35 nA each at 1 uA in")
mos("MBN", N, 40, 4, 40, "IB", "IB", "VSSS", "VSS", "input diode, 40 units")
mos("MBP0", N, 1, 4, 1, "PB", "IB", "VSSS", "VSS", "one unit for the PMOS line")
mos("MBP", P, 1, 4, 1, "PB", "PB", "VDDS", "VDD", "PMOS diode, one unit")
mos("MVC0", N, 1, 4, 1, "VC", "IB", "VSSS", "VSS", "one unit for the fold gate")
mos("MVC", P, 0.3, 10, 1, "VC", "VC", "VDDS", "VDD", "narrow and long: holds the follower drains about 0.2 V under VDD")
mos("MKC0", P, 1, 4, 1, "KB", "PB", "VDDS", "VDD", "one unit for the cascode gate")
mos("MKC", N, 0.15, 50, 1, "KB", "KB", "VSSS", "VSS", "narrow and long: one VGS of MG plus about 0.12 V, so MF and MFC sit at the same fixed drain voltage")

VI = [("0", "OUT0"), ("180", "OUT180"), ("90", "OUT90"), ("270", "OUT270")]
for j, inp in VI:
    section(f"flipped voltage follower on {inp}, with a copy of its sink")
    mos(f"MS{j}", P, 4.5, 4, 5, f"DB{j}", "PB", "VDDS", "VDD", "four and a half units: four for the follower, above the peak V-I current even at a 0.6 uA unit, half for the fold")
    mos(f"MB{j}", N, 16, 2, 4, f"DB{j}", inp, f"FB{j}", "VSS", "follower, wide for a low VGS at a common mode of 0.55 V and large for matching")
    mos(f"MC{j}", P, 2, 0.5, 1, f"DP{j}", "VC", f"DB{j}", "VDD", "fold: holds the follower drain, moves DP")
    mos(f"MK{j}", N, 0.5, 4, 1, f"DP{j}", "IB", "VSSS", "VSS", "half a unit into the fold")
    mos(f"MG{j}", N, 1, 5, 1, f"FB{j}", "KB", f"K{j}", "VSS", "cascode on a fixed gate, so K does not follow the common mode")
    mos(f"MF{j}", N, 1, 12, 1, f"K{j}", f"DP{j}", "VSSS", "VSS", "sink of the loop, long for matching with MFC")
    mos(f"MGC{j}", N, 1, 5, 1, f"S{j}", "KB", f"KC{j}", "VSS", "same cascode, so the copy sees the drain voltage of MF")
    mos(f"MFC{j}", N, 1, 12, 1, f"KC{j}", f"DP{j}", "VSSS", "VSS", "copy of the sink current")

section("V-I resistors, 4 units of 625 kOhm per pair: i = (FB0 - FB180) / 2.5 MOhm")
for pair, a, b in (("RI", "FB0", "FB180"), ("RQ", "FB90", "FB270")):
    nodes = [a] + [f"{pair}{k}" for k in range(1, 4)] + [b]
    for k in range(4):
        res(f"{pair}{k + 1}", nodes[k], nodes[k + 1], f"{'I' if pair == 'RI' else 'Q'} pair, unit {k + 1} of 4")

for tag, inp, inn, lp, ln in (("I", "OUT0", "OUT180", "OUT270", "OUT90"),
                              ("Q", "OUT90", "OUT270", "OUT0", "OUT180")):
    section(f"steering drive from {inp} - {inn}, led by {lp} - {ln}")
    mos(f"MT{tag}", N, 3, 4, 3, f"T{tag}", "IB", "VSSS", "VSS", "tail, three units")
    mos(f"MP{tag}1", N, 2, 0.5, 1, f"D{tag}1", inp, f"T{tag}", "VSS", "input pair, small for a low input capacitance")
    mos(f"MP{tag}2", N, 2, 0.5, 1, f"D{tag}2", inn, f"T{tag}", "VSS", "input pair")
    mos(f"MTA{tag}", N, 0.5, 5, 1, f"TA{tag}", "IB", "VSSS", "VSS", "lead tail")
    mos(f"MA{tag}1", N, 0.5, 0.5, 1, f"D{tag}1", lp, f"TA{tag}", "VSS", "lead pair: adds a seventh of the quadrature pair, so the steering turns about 8 degrees early and cancels most of the delay of the drive")
    mos(f"MA{tag}2", N, 0.5, 0.5, 1, f"D{tag}2", ln, f"TA{tag}", "VSS", "lead pair")
    mos(f"ML{tag}1", P, 1, 1, 1, f"D{tag}1", f"D{tag}1", "VDDS", "VDD", "diode load")
    mos(f"ML{tag}2", P, 1, 1, 1, f"D{tag}2", f"D{tag}2", "VDDS", "VDD", "diode load")
    mos(f"ML{tag}3", P, 0.5, 1, 1, f"D{tag}1", f"D{tag}2", "VDDS", "VDD", "cross-coupled at half the diode: gain 3 near zero, no hysteresis; the starved side rises to VDD")
    mos(f"ML{tag}4", P, 0.5, 1, 1, f"D{tag}2", f"D{tag}1", "VDDS", "VDD", "cross-coupled")
    mos(f"MM{tag}1", P, 1, 1, 1, f"G{tag}1", f"D{tag}1", "VDDS", "VDD", "copy of the pair current")
    mos(f"MM{tag}2", P, 1, 1, 1, f"G{tag}2", f"D{tag}2", "VDDS", "VDD", "copy of the pair current")
    mos(f"ME{tag}1", N, 0.15, 16, 1, f"G{tag}1", f"G{tag}1", f"H{tag}1", "VSS", "two diodes in series: G swings from VSS to two VGS, 0.3 V or more at fast, and holds S high enough for the copy cascodes")
    mos(f"ME{tag}2", N, 0.15, 16, 1, f"H{tag}1", f"H{tag}1", "VSSS", "VSS", "lower diode")
    mos(f"ME{tag}3", N, 0.15, 16, 1, f"G{tag}2", f"G{tag}2", f"H{tag}2", "VSS", "two diodes in series")
    mos(f"ME{tag}4", N, 0.15, 16, 1, f"H{tag}2", f"H{tag}2", "VSSS", "VSS", "lower diode")

section("estimated wire loads of the steering lines and the switched rails")
for k, net in enumerate(("GI1", "GI2", "GQ1", "GQ2")):
    wire(f"CW{k + 1}", net, 2, "2 fF: each steering line runs to two pairs")
wire("CW7", "VDDS", 20, "20 fF: switched supply rail across the cell")
wire("CW8", "VSSS", 20, "20 fF: switched ground rail across the cell")

section("steering pairs: the larger sink copy of each V-I pair to P, the smaller to N")
for j, gp, gn in (("0", "GI2", "GI1"), ("180", "GI1", "GI2"), ("90", "GQ2", "GQ1"), ("270", "GQ1", "GQ2")):
    mos(f"MWP{j}", N, 3, 0.35, 1, "P", gp, f"S{j}", "VSS", "to P, wide to stay in weak inversion, where the swing of G steers all but 0.2%")
    mos(f"MWN{j}", N, 3, 0.35, 1, "N", gn, f"S{j}", "VSS", "to N")

section("output: P - N = 2 (|i| of both pairs) into R and C")
mos("MDN", P, 32, 4, 8, "N", "N", "VDDS", "VDD", "diode on N: W/L 8 for a low VSG, so the steering pairs keep their headroom at 1.08 V; its offset weighs the whole N current")
mos("MMN", P, 32, 4, 8, "P", "N", "VDDS", "VDD", "N back into P; with MDN about 3 pF on N, which then settles within 10 us of EN")
mos("MDP", P, 16, 4, 4, "P", "P", "VDDS", "VDD", "diode carries P - N; small gates keep its pole well above that of VDET")
mos("MOP", P, 15.8, 4, 4, "VDET", "P", "VDDS", "VDD", "copy into VDET, 1.3% narrower than MDP to centre the set point on 150 mV")
nodes = ["VDET"] + [f"RO{k}" for k in range(1, 3)] + ["VSS"]
for k in range(3):
    res(f"RO{k + 1}", nodes[k], nodes[k + 1], f"output, unit {k + 1} of 3: R = 0.75 of a V-I resistor")
cap("CO", "VDET", "VSS", 11, "0.18 pF: with the OTA gate and wire the step response of VDET has a time constant near 1 us")

RPPD = dict(w="0.5e-6", l="1230e-6")


def main(path):
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {Generated by xschem/gen/peak_det.py from its device list; edit the generator, not this file} -400 -160 0 0 0.3 0.3 {}"]
    for i, (kind, name) in enumerate(PORTS):
        out.append(f"C {{{kind}.sym}} -400 {40 * i} 0 0 {{name=p{i + 1} lab={name}}}")
    out.append("T {VCM is not used: each follower carries the common mode of its own output} -400 420 0 0 0.2 0.2 {}")
    count = 0

    def label(x, y, net, left=False):
        nonlocal count
        count += 1
        rot = "0 1" if left else "0 0"
        out.append(f"C {{lab_pin.sym}} {x} {y} {rot} {{name=l{count} sig_type=std_logic lab={net}}}")

    row_y = 0
    for title, devices in SECTIONS:
        out.append(f"T {{{title}}} -100 {row_y - 110} 0 0 0.35 0.35 {{}}")
        for k, (name, kind, prm, pins, note) in enumerate(devices):
            x = 400 * (k % 6)
            y = row_y + 220 * (k // 6)
            if kind in ("nmos", "pmos"):
                model = f"sg13_lv_{kind}"
                out.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={prm['l']}u w={prm['w']}u ng={prm['ng']} m=1 model={model} spiceprefix=X}}")
                d, g, s, b = pins
                top, bottom = (d, s) if kind == "nmos" else (s, d)
                label(x + 20, y - 30, top)
                label(x - 20, y, g, left=True)
                label(x + 20, y + 30, bottom)
                label(x + 20, y, b)
            elif kind == "rppd":
                out.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={RPPD['w']} l={RPPD['l']} model=rppd body=VSS spiceprefix=X b=0 m=1}}")
                label(x, y - 30, pins[0])
                label(x, y + 30, pins[1])
            elif kind == "cpara":
                out.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={prm['c']}f spiceprefix=X}}")
                label(x, y - 30, pins[0])
                label(x, y + 30, pins[1])
            else:
                w = prm["w"]
                out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w}e-6 l={w}e-6 m=1 spiceprefix=X}}")
                label(x, y - 30, pins[0])
                label(x, y + 30, pins[1])
            out.append(f"T {{{note}}} {x + 60} {y - 60} 0 0 0.2 0.2 {{}}")
        row_y += 220 * ((len(devices) + 5) // 6) + 220
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "peak_det.sch")
