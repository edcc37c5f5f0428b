"""The divider: a TSPC 2/3 prescaler and a 3/4 program counter, N = 2 P + S."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Cell

P = dict(wn_p=1.5, wp_p=3.0, wn_c=0.84, wp_c=1.68, wn_l=0.42, wp_l=0.84)


def tspc(c, tag, clock, pull_up, pull_down, wn, wp, note=""):
    """Positive-edge TSPC flop whose D is given by its first stage: pull_up and pull_down are
    lists of series groups of parallel gates, built on node X (X = not D while the clock is low).
    Writes QB{tag} (stage 3) and Q{tag} (inverter); RSTN low forces Q = 0."""
    x, y, qb, q = f"X{tag}", f"Y{tag}", f"QB{tag}", f"Q{tag}"
    # stage 1: data pull-up in series with the clock PMOS
    top = "VDD"
    for index, group in enumerate(pull_up):
        nxt = f"u{tag}{index}"
        for k, gate in enumerate(group):
            c.fet("pfet", f"M{tag}u{index}{k}", nxt, gate, top, "VDD", wp, 0.15,
                  note=note if index == 0 and k == 0 else "")
        top = nxt
    c.fet("pfet", f"M{tag}c1", x, clock, top, "VDD", wp, 0.15)
    bottom = x
    for index, group in enumerate(pull_down):
        nxt = "VSS" if index == len(pull_down) - 1 else f"d{tag}{index}"
        for k, gate in enumerate(group):
            c.fet("nfet", f"M{tag}d{index}{k}", bottom, gate, nxt, "VSS", wn, 0.15)
        bottom = nxt
    # stage 2: precharge and evaluate
    c.fet("pfet", f"M{tag}c2", y, clock, "VDD", "VDD", wp, 0.15)
    c.fet("nfet", f"M{tag}e1", y, x, f"e{tag}", "VSS", 2 * wn, 0.15)
    c.fet("nfet", f"M{tag}e2", f"e{tag}", clock, "VSS", "VSS", 2 * wn, 0.15)
    # stage 3 with reset: RSTN low opens the pull-down and pulls QB high
    c.fet("pfet", f"M{tag}o1", qb, y, "VDD", "VDD", wp, 0.15)
    c.fet("pfet", f"M{tag}r1", qb, "RSTN", "VDD", "VDD", wn, 0.15)
    c.fet("nfet", f"M{tag}o2", qb, clock, f"o{tag}", "VSS", 2 * wn, 0.15)
    c.fet("nfet", f"M{tag}o3", f"o{tag}", y, f"r{tag}", "VSS", 2 * wn, 0.15)
    c.fet("nfet", f"M{tag}r2", f"r{tag}", "RSTN", "VSS", "VSS", 2 * wn, 0.15)
    # output inverter
    c.fet("pfet", f"M{tag}i1", q, qb, "VDD", "VDD", wp, 0.15)
    c.fet("nfet", f"M{tag}i2", q, qb, "VSS", "VSS", wn, 0.15)


def build(p=P):
    ports = [("CK", "I"), ("R6", "I"), ("R7", "I"), ("R8", "I"), ("RSTN", "I"), ("FB", "O"),
             ("FBL", "O"), ("VDD", "B"), ("VSS", "B")]
    c = Cell("div", "div: 2/3 prescaler and 3/4 counter, N = 2 P + S (6, 7, 8)", ports)

    c.section("2/3 prescaler at the clock rate: D1 = not(Q1 + Q2 MC), D2 = Q1")
    tspc(c, "1", "CK", [["QB1", "QB2"], ["QB1", "MCB"]],
         [["QB1"], ["QB2", "MCB"]], p["wn_p"], p["wp_p"], note="X1 = (Q1 + Q2)(Q1 + MC)")
    tspc(c, "2", "CK", [["Q1"]], [["Q1"]], p["wn_p"], p["wp_p"], note="D2 = Q1")

    c.section("3/4 program counter on Q1: Da = not(Pb + Pa K3), Db = Pa")
    tspc(c, "A", "Q1", [["QBB", "QBA"], ["QBB", "K3B"]], [["QBB"], ["QBA", "K3B"]], p["wn_c"], p["wp_c"],
         note="XA = (Pb + Pa)(Pb + K3)")
    tspc(c, "B", "Q1", [["QA"]], [["QA"]], p["wn_c"], p["wp_c"], note="Db = Pa")

    c.section("ratio logic: K3 = R6 + R7 (P = 3), MC = R7 and Pa = Pb = 0 (one 3-cycle)")
    c.fet("pfet", "MK1", "k1", "R6", "VDD", "VDD", p["wp_l"], 0.15, note="K3B = NOR(R6, R7)")
    c.fet("pfet", "MK2", "K3B", "R7", "k1", "VDD", p["wp_l"], 0.15)
    c.fet("nfet", "MK3", "K3B", "R6", "VSS", "VSS", p["wn_l"], 0.15)
    c.fet("nfet", "MK4", "K3B", "R7", "VSS", "VSS", p["wn_l"], 0.15)
    c.fet("pfet", "MS1", "MCB", "R7", "VDD", "VDD", p["wp_l"], 0.15, note="MCB = NAND(R7, QBA, QBB)")
    c.fet("pfet", "MS2", "MCB", "QBA", "VDD", "VDD", p["wp_l"], 0.15)
    c.fet("pfet", "MS3", "MCB", "QBB", "VDD", "VDD", p["wp_l"], 0.15)
    c.fet("nfet", "MS4", "MCB", "R7", "s1", "VSS", 2 * p["wn_l"], 0.15)
    c.fet("nfet", "MS5", "s1", "QBA", "s2", "VSS", 2 * p["wn_l"], 0.15)
    c.fet("nfet", "MS6", "s2", "QBB", "VSS", "VSS", 2 * p["wn_l"], 0.15)

    c.section("FB clock buffer: one branch to the PFD (FB), one to the logic (FBL)")
    c.fet("pfet", "MF1", "FBA", "QBA", "VDD", "VDD", 1.26, 0.15, note="FBA = Pa, drives the buffer alone")
    c.fet("nfet", "MF2", "FBA", "QBA", "VSS", "VSS", 0.63, 0.15)
    c.fet("pfet", "MF3", "FBB", "FBA", "VDD", "VDD", 2.52, 0.15, note="common stage, two branch gates")
    c.fet("nfet", "MF4", "FBB", "FBA", "VSS", "VSS", 1.26, 0.15)
    c.fet("pfet", "MF5", "FB", "FBB", "VDD", "VDD", 2.52, 0.15,
          note="PFD branch: receiver and 10 fF, its edge apart from FBL's load")
    c.fet("nfet", "MF6", "FB", "FBB", "VSS", "VSS", 1.26, 0.15)
    c.fet("pfet", "MF7", "FBL", "FBB", "VDD", "VDD", 5.04, 0.15,
          note="logic branch: clock pin and up to 60 fF of route")
    c.fet("nfet", "MF8", "FBL", "FBB", "VSS", "VSS", 2.52, 0.15)

    c.section("wire")
    c.dev("wire", "wire1", ["CK", "VSS"], "wire", value="5f")
    return c


if __name__ == "__main__":
    cell = build()
    if len(sys.argv) > 1 and sys.argv[1] == "sch":
        sys.stdout.write(cell.schematic())
    else:
        sys.stdout.write(cell.spice())
