"""The bias cell: main beta multiplier (NB_OA, NB_BUF, VCM) and the ring's own core (NB_VI)."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Cell

P = dict(
    r_ring=[("res_generic_nd", 1, 40.5), ("res_iso_pw", 2.65, 1.9)],   # in series from NSR to VSS
    n_nvr=24, w_m7=32, nf_m7=8, m7_mult=2,
    rf_l=196, mc1=None,
)


def build(p=P):
    ports = [("EN", "I"), ("FAST", "I"), ("NB_OA", "O"), ("NB_VI", "O"), ("NB_BUF", "O"), ("VCM", "O"),
             ("VDD", "B"), ("VSS", "B")]
    c = Cell("bias", "bias: beta-multiplier references, start-up, NB lines, VCM", ports)

    c.section("enable and FAST")
    c.fet("pfet", "MI1", "ENB", "EN", "VDD", "VDD", 1, 0.15, note="EN inverter")
    c.fet("nfet", "MI2", "ENB", "EN", "VSS", "VSS", 0.5, 0.15, note="small, static off")
    c.fet("pfet", "MI3", "FASTB", "FAST", "VDD", "VDD", 1, 0.15, note="FAST inverter")
    c.fet("nfet", "MI4", "FASTB", "FAST", "VSS", "VSS", 0.5, 0.15, note="small, static off")

    c.section("main core: 10 uA, NB_OA, NB_BUF, VCM")
    c.fet("pfet", "M3", "PB", "PB", "VDD", "VDD", 16, 2, nf=4, note="core diode; L=2 for CLM")
    c.fet("pfet", "M4", "NBC", "PB", "VDD", "VDD", 16, 2, nf=4, note="1:1 mirror; 1.2 V VSG")
    c.fet("nfet", "M2", "PB", "NBC", "NS", "VSS", 16, 2, nf=4, note="K=4 vs M1")
    c.fet("nfet", "M1", "NBC", "NBC", "VSS", "VSS", 4, 2, note="4x area of W=2 L=1: flicker")
    c.dev("res_high_po", "R1", ["VSS", "NS", "VSS"], "8.7 kohm sets 10 uA", W=0.69, L=17.35)
    c.fet("pfet", "M5", "NB_OA", "PB", "VDD", "VDD", 16, 2, nf=4, note="10 uA to OA line")
    c.fet("nfet", "M8", "NB_OA", "NB_OA", "VSS", "VSS", 2, 1, note="line diode W=2 L=1")
    c.fet("pfet", "M6", "NB_BUF", "PB", "VDD", "VDD", 16, 2, nf=4, note="10 uA to BUF line")
    c.fet("nfet", "M9", "NB_BUF", "NB_BUF", "VSS", "VSS", 2, 1, note="line diode W=2 L=1")
    c.fet("pfet", "MP1", "PB", "EN", "VDD", "VDD", 1, 0.15, note="off: PB to VDD")
    c.fet("nfet", "MP2", "NBC", "ENB", "VSS", "VSS", 1, 0.15, note="off: core gate low")
    c.fet("nfet", "MP3", "NB_OA", "ENB", "VSS", "VSS", 1, 0.15, note="off: line low")
    c.fet("nfet", "MP4", "NB_BUF", "ENB", "VSS", "VSS", 1, 0.15, note="off: line low")
    c.fet("pfet", "MS1", "LK", "ENB", "VDD", "VDD", 0.42, 0.15, note="off when EN=0")
    c.fet("pfet", "MS2", "X", "NBC", "LK", "VDD", 0.42, 2, note="weak pull-up, dies at NBC")
    c.fet("nfet", "MS3", "X", "NBC", "VSS", "VSS", 1, 0.5, note="senses core on")
    c.fet("nfet", "MS4", "X", "ENB", "VSS", "VSS", 0.42, 0.15, note="X low when off")
    c.fet("nfet", "MS5", "PB", "X", "VSS", "VSS", 0.42, 1, note="kick: limits to tens uA")

    c.section("ring core: NB_VI, temperature coefficient set by the resistor mix")
    c.fet("pfet", "MR3", "PBR", "PBR", "VDD", "VDD", 16, 2, nf=4, note="as M3")
    c.fet("pfet", "MR4", "NBR", "PBR", "VDD", "VDD", 16, 2, nf=4, note="as M4")
    c.fet("nfet", "MR2", "PBR", "NBR", "NSR", "VSS", 16, 2, nf=4, note="as M2")
    c.fet("nfet", "MR1", "NBR", "NBR", "VSS", "VSS", 4, 2, note="as M1")
    nodes = ["NSR"] + [f"NSR{i}" for i in range(1, len(p["r_ring"]))] + ["VSS"]
    for i, (kind, w, l) in enumerate(p["r_ring"]):
        body = "VDD" if kind in ("res_generic_pd", "res_iso_pw") else "VSS"
        c.dev(kind, f"RR{i + 1}", [nodes[i + 1], nodes[i], body], "", W=w, L=l)
    c.fet("pfet", "MR7", "NVR", "PBR", "VDD", "VDD", p["w_m7"], 2, nf=p["nf_m7"], mult=p["m7_mult"], note="6x: 60 uA charges the line in FAST")
    c.fet("nfet", "MR10", "NVR", "NVR", "VSS", "VSS", 2, 1, mult=p["n_nvr"], note="line diode, the vco's unit")
    c.dev("res_high_po", "RF", ["NB_VI", "NVR", "VSS"], "filter with the line's gates", W=0.35, L=p["rf_l"])
    c.fet("nfet", "MT1", "NVR", "FAST", "NB_VI", "VSS", 1, 0.15, note="bypass, FAST=1")
    c.fet("pfet", "MT2", "NB_VI", "FASTB", "NVR", "VDD", 1, 0.15, note="TG partner")
    if p["mc1"]:
        w, l, nf = p["mc1"]
        c.fet("nfet", "MC1", "VSS", "NB_VI", "VSS", "VSS", w, l, nf=nf, note="MOS cap")
    c.fet("pfet", "MRP1", "PBR", "EN", "VDD", "VDD", 1, 0.15, note="off: PBR to VDD")
    c.fet("nfet", "MRP2", "NBR", "ENB", "VSS", "VSS", 1, 0.15, note="off: core gate low")
    c.fet("nfet", "MP5", "NB_VI", "ENB", "VSS", "VSS", 1, 0.15, note="off: line low")
    c.fet("nfet", "MRP3", "NVR", "ENB", "VSS", "VSS", 1, 0.15, note="off: line low")
    c.fet("pfet", "MRS1", "LKR", "ENB", "VDD", "VDD", 0.42, 0.15, note="start-up, as MS1-MS5")
    c.fet("pfet", "MRS2", "XR", "NBR", "LKR", "VDD", 0.42, 2)
    c.fet("nfet", "MRS3", "XR", "NBR", "VSS", "VSS", 1, 0.5)
    c.fet("nfet", "MRS4", "XR", "ENB", "VSS", "VSS", 0.42, 0.15)
    c.fet("nfet", "MRS5", "PBR", "XR", "VSS", "VSS", 0.42, 1)

    c.section("VCM = VDD/2")
    c.fet("pfet", "MV1", "VT", "ENB", "VDD", "VDD", 4, 0.15, note="switch, Ron near MV2")
    c.dev("res_high_po", "RV1", ["VCM", "VT", "VSS"], "about 9 uA total", W=0.35, L=100)
    c.dev("res_high_po", "RV2", ["VB", "VCM", "VSS"], "matched to RV1", W=0.35, L=100)
    c.fet("nfet", "MV2", "VB", "EN", "VSS", "VSS", 1, 0.15, note="switch, Ron near MV1")
    c.fet("nfet", "MV3", "VCM", "ENB", "VSS", "VSS", 0.42, 0.15, note="off: VCM low")
    c.fet("nfet", "MC2", "VSS", "VCM", "VSS", "VSS", 8, 8, nf=2, note="MOS cap 0.5 pF, kickback")

    c.section("wire")
    for i, net in enumerate(["NB_OA", "NB_BUF", "NB_VI", "VCM"], start=1):
        c.dev("wire", f"wire{i}", [net, "VSS"], "wire", value={"NB_BUF": "100f"}.get(net, "50f"))
    return c


if __name__ == "__main__":
    cell = build()
    if len(sys.argv) > 1 and sys.argv[1] == "sch":
        sys.stdout.write(cell.schematic())
    else:
        sys.stdout.write(cell.spice())
