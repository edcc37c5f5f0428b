"""The vco cell: replica-biased CML ring, steered band units, V-to-I."""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Cell

P = dict(
    base=12, steps=[3, 3, 3, 4, 5, 7, 8],
    w_in=4, l_in=0.15, w_ld=4, l_ld=0.15,
    w_dc=2, l_dc=1, w_md=1, l_md=0.5,
    w_sw=1, l_sw=0.15, w_cas=1, l_cas=0.15, r_u_l=45, r_u_w=0.35, n_vcg=4,
    k_vbv=24, c_vcg=(10, 10),
    w_vi=10, l_vi=0.5, n_vit=12, r_deg_l=49, r_deg_w=0.69,
    w_pv=12, l_pv=0.5, pv_ratio=3,
    w_oi=4, l_oi=0.5, n_ot=10, w_op=2, l_op=0.5, w_on=1, l_on=0.5,
    c_vpl=(14, 14), r_z=8,
    r_sw_l=20, r_sw_w=0.69, n_sw=6, c_ref_w=7, c_ref_l=7,
    n_rep=10, c_node="8f",
)


def build(p=P):
    ports = [("VCP", "I"), ("VCN", "I"), ("B0", "I"), ("B1", "I"), ("B2", "I"), ("EN", "I"),
             ("FAST", "I"), ("NB_VI", "I"), ("IREP", "O")] + \
            [(f"S{k}{s}", "O") for k in range(1, 5) for s in "PN"] + [("VDD", "B"), ("VSS", "B")]
    c = Cell("vco", "vco: V-to-I, steered band units, replica-biased four-stage CML ring", ports)

    c.section("enable")
    c.fet("pfet", "MEI1", "ENB", "EN", "VDD", "VDD", 1, 0.15, note="EN inverter")
    c.fet("nfet", "MEI2", "ENB", "EN", "VSS", "VSS", 0.5, 0.15, note="EN inverter")
    c.fet("nfet", "MEV1", "VPL", "ENB", "VSS", "VSS", 1, 0.15, note="off: loads on, ring nodes at VDD")
    c.fet("nfet", "MEV2", "VBV", "ENB", "VSS", "VSS", 1, 0.15, note="off: Vd path off")

    c.section("band decoder: B2..B0 to thermometer T1..T7")
    # T1B = NOR3(B0, B1, B2)
    c.fet("pfet", "MD1a", "d1a", "B0", "VDD", "VDD", 2, 0.15)
    c.fet("pfet", "MD1b", "d1b", "B1", "d1a", "VDD", 2, 0.15)
    c.fet("pfet", "MD1c", "TB1", "B2", "d1b", "VDD", 2, 0.15)
    c.fet("nfet", "MD1d", "TB1", "B0", "VSS", "VSS", 0.5, 0.15)
    c.fet("nfet", "MD1e", "TB1", "B1", "VSS", "VSS", 0.5, 0.15)
    c.fet("nfet", "MD1f", "TB1", "B2", "VSS", "VSS", 0.5, 0.15)
    # T2B = NOR2(B1, B2)
    c.fet("pfet", "MD2a", "d2a", "B1", "VDD", "VDD", 2, 0.15)
    c.fet("pfet", "MD2b", "TB2", "B2", "d2a", "VDD", 2, 0.15)
    c.fet("nfet", "MD2c", "TB2", "B1", "VSS", "VSS", 0.5, 0.15)
    c.fet("nfet", "MD2d", "TB2", "B2", "VSS", "VSS", 0.5, 0.15)
    # T3B = AOI21: not(B2 + B0 B1)
    c.fet("pfet", "MD3a", "d3a", "B2", "VDD", "VDD", 2, 0.15)
    c.fet("pfet", "MD3b", "TB3", "B0", "d3a", "VDD", 2, 0.15)
    c.fet("pfet", "MD3c", "TB3", "B1", "d3a", "VDD", 2, 0.15)
    c.fet("nfet", "MD3d", "TB3", "B2", "VSS", "VSS", 0.5, 0.15)
    c.fet("nfet", "MD3e", "TB3", "B0", "d3b", "VSS", 1, 0.15)
    c.fet("nfet", "MD3f", "d3b", "B1", "VSS", "VSS", 1, 0.15)
    # T4B = not B2
    c.fet("pfet", "MD4a", "TB4", "B2", "VDD", "VDD", 1, 0.15)
    c.fet("nfet", "MD4b", "TB4", "B2", "VSS", "VSS", 0.5, 0.15)
    # T5B = OAI21: not(B2 (B0 + B1))
    c.fet("pfet", "MD5a", "TB5", "B2", "VDD", "VDD", 1, 0.15)
    c.fet("pfet", "MD5b", "TB5", "B0", "d5a", "VDD", 2, 0.15)
    c.fet("pfet", "MD5c", "d5a", "B1", "VDD", "VDD", 2, 0.15)
    c.fet("nfet", "MD5d", "TB5", "B2", "d5b", "VSS", 1, 0.15)
    c.fet("nfet", "MD5e", "d5b", "B0", "VSS", "VSS", 1, 0.15)
    c.fet("nfet", "MD5f", "d5b", "B1", "VSS", "VSS", 1, 0.15)
    # T6B = NAND2(B2, B1)
    c.fet("pfet", "MD6a", "TB6", "B2", "VDD", "VDD", 1, 0.15)
    c.fet("pfet", "MD6b", "TB6", "B1", "VDD", "VDD", 1, 0.15)
    c.fet("nfet", "MD6c", "TB6", "B2", "d6a", "VSS", 1, 0.15)
    c.fet("nfet", "MD6d", "d6a", "B1", "VSS", "VSS", 1, 0.15)
    # T7B = NAND3(B2, B1, B0)
    c.fet("pfet", "MD7a", "TB7", "B2", "VDD", "VDD", 1, 0.15)
    c.fet("pfet", "MD7b", "TB7", "B1", "VDD", "VDD", 1, 0.15)
    c.fet("pfet", "MD7c", "TB7", "B0", "VDD", "VDD", 1, 0.15)
    c.fet("nfet", "MD7d", "TB7", "B2", "d7a", "VSS", 1.5, 0.15)
    c.fet("nfet", "MD7e", "d7a", "B1", "d7b", "VSS", 1.5, 0.15)
    c.fet("nfet", "MD7f", "d7b", "B0", "VSS", "VSS", 1.5, 0.15)
    for g in range(1, 8):
        c.fet("pfet", f"MT{g}a", f"T{g}", f"TB{g}", "VDD", "VDD", 1, 0.15)
        c.fet("nfet", f"MT{g}b", f"T{g}", f"TB{g}", "VSS", "VSS", 0.5, 0.15)

    c.section("V-to-I: one unit of Vd current for the VBV line")
    c.fet("nfet_lvt", "MV1", "DV1", "VCP", "XS1", "VSS", p["w_vi"], p["l_vi"], note="low Vt: VCP down to 0.65 V")
    c.fet("nfet_lvt", "MV2", "DV2", "VCN", "XS2", "VSS", p["w_vi"], p["l_vi"])
    c.dev("res_high_po", "RDEG", ["XS2", "XS1", "VSS"], "Rdeg: sets Vg", W=p["r_deg_w"], L=p["r_deg_l"])
    c.fet("nfet", "MVT1", "XS1", "NB_VI", "VSS", "VSS", p["w_dc"], p["l_dc"], mult=p["n_vit"], note="tail, NB_VI units")
    c.fet("nfet", "MVT2", "XS2", "NB_VI", "VSS", "VSS", p["w_dc"], p["l_dc"], mult=p["n_vit"])
    c.fet("pfet", "MVP1", "DV1", "DV1", "VDD", "VDD", p["w_pv"], p["l_pv"], note="I1 diode")
    c.fet("pfet", "MVP2", "DV2", "DV2", "VDD", "VDD", p["w_pv"], p["l_pv"], note="I2 diode, balance")
    c.fet("pfet", "MVP3", "VBV", "DV1", "VDD", "VDD", p["w_pv"], p["l_pv"], mult=p["pv_ratio"], note="I1 to VBV")
    c.fet("nfet", "MVB", "VBV", "VBV", "VSS", "VSS", p["w_md"], p["l_md"], mult=p["k_vbv"], note="VBV diode")

    c.section("swing reference and replica loop")
    c.dev("res_xhigh_po", "RSW", ["VREF", "VDD", "VSS"], "sets the swing", W=p["r_sw_w"], L=p["r_sw_l"])
    c.fet("nfet", "MSW", "VREF", "NB_VI", "VSS", "VSS", p["w_dc"], p["l_dc"], mult=p["n_sw"])
    c.fet("pfet", "MCR", "VDD", "VREF", "VDD", "VDD", p["c_ref_w"], p["c_ref_l"], note="VREF filter")
    c.fet("pfet", "MRL", "VREP", "VPL", "VDD", "VDD", p["w_ld"], p["l_ld"], note="replica load")
    c.fet("nfet", "MRI", "VREP", "VDD", "TLR", "VSS", p["w_in"], p["l_in"], note="replica on side")
    c.fet("nfet", "MOA", "OA", "VREP", "OTL", "VSS", p["w_oi"], p["l_oi"])
    c.fet("nfet", "MOB", "OB", "VREF", "OTL", "VSS", p["w_oi"], p["l_oi"])
    c.fet("nfet", "MOT", "OTL", "NB_VI", "VSS", "VSS", p["w_dc"], p["l_dc"], mult=p["n_ot"])
    c.fet("pfet", "MOPA", "OA", "OA", "VDD", "VDD", p["w_op"], p["l_op"])
    c.fet("pfet", "MOPB", "OB", "OB", "VDD", "VDD", p["w_op"], p["l_op"])
    c.fet("pfet", "MOPC", "VPL", "OA", "VDD", "VDD", p["w_op"], p["l_op"])
    c.fet("pfet", "MOPD", "ONB", "OB", "VDD", "VDD", p["w_op"], p["l_op"])
    c.fet("nfet", "MONA", "ONB", "ONB", "VSS", "VSS", p["w_on"], p["l_on"])
    c.fet("nfet", "MONB", "VPL", "ONB", "VSS", "VSS", p["w_on"], p["l_on"])
    if p["r_z"]:
        c.dev("mim", "CPL", ["VPZ", "VPL"], "dominant pole", W=p["c_vpl"][0], L=p["c_vpl"][1], MF=1)
        c.dev("res_high_po", "RZ", ["VPZ", "VDD", "VSS"], "zero: phase margin", W=0.69, L=p["r_z"])
    else:
        c.dev("mim", "CPL", ["VDD", "VPL"], "dominant pole", W=p["c_vpl"][0], L=p["c_vpl"][1], MF=1)

    c.section("ring: four CML stages")
    for k in range(1, 5):
        inp, inn = ("S4N", "S4P") if k == 1 else (f"S{k-1}P", f"S{k-1}N")
        c.fet("nfet", f"MA{k}", f"S{k}N", inp, f"TL{k}", "VSS", p["w_in"], p["l_in"])
        c.fet("nfet", f"MB{k}", f"S{k}P", inn, f"TL{k}", "VSS", p["w_in"], p["l_in"])
        c.fet("pfet", f"MLA{k}", f"S{k}P", "VPL", "VDD", "VDD", p["w_ld"], p["l_ld"])
        c.fet("pfet", f"MLB{k}", f"S{k}N", "VPL", "VDD", "VDD", p["w_ld"], p["l_ld"])

    c.section("cascode gate VCG: unit drains held near 0.25 V in either steering state")
    c.fet("nfet", "MGN", "GP", "NB_VI", "VSS", "VSS", p["w_dc"], p["l_dc"], mult=p["n_vcg"], note="reference units")
    c.fet("pfet", "MGP1", "GP", "GP", "VDD", "VDD", 2, 1)
    c.fet("pfet", "MGP2", "VCG", "GP", "VDD", "VDD", 2, 1)
    c.fet("nfet", "MGC", "VCG", "VCG", "VGU", "VSS", p["w_cas"], p["l_cas"], mult=p["n_vcg"], note="cascode replica")
    c.dev("res_high_po", "RU", ["VSS", "VGU", "VSS"], "sets the unit drain", W=p["r_u_w"], L=p["r_u_l"])
    c.dev("mim", "CCG", ["VCG", "VSS"], "holds VCG while bands switch", W=p["c_vcg"][0], L=p["c_vcg"][1], MF=1)

    c.section("tails: band units with cascodes, steered on the drain side")
    for t in ["1", "2", "3", "4", "R"]:
        tail = f"TL{t}"
        for g, size in enumerate([p["base"]] + p["steps"]):
            node = f"U{t}{g}"
            c.fet("nfet", f"MU{t}{g}", node, "NB_VI", "VSS", "VSS", p["w_dc"], p["l_dc"], mult=size)
            c.fet("nfet", f"MW{t}{g}", node, "VBV", "VSS", "VSS", p["w_md"], p["l_md"], mult=size)
            if g == 0:
                c.fet("nfet", f"MC{t}{g}", tail, "VCG", node, "VSS", p["w_cas"], p["l_cas"], mult=size, note="base units, always on")
                continue
            top = f"K{t}{g}"
            c.fet("nfet", f"MC{t}{g}", top, "VCG", node, "VSS", p["w_cas"], p["l_cas"], mult=size)
            c.fet("nfet", f"MS{t}{g}", tail, f"T{g}", top, "VSS", p["w_sw"], p["l_sw"], mult=size)
            c.fet("nfet", f"MX{t}{g}", "VDD", f"TB{g}", top, "VSS", p["w_sw"], p["l_sw"], mult=size)

    c.section("IREP: one DC unit for the pump")
    c.fet("nfet", "MREP", "UREP", "NB_VI", "VSS", "VSS", p["w_dc"], p["l_dc"], mult=p["n_rep"], note="DC units only")
    c.fet("nfet", "MREPC", "IREP", "VCG", "UREP", "VSS", p["w_cas"], p["l_cas"], mult=p["n_rep"], note="cascode, as the tails")

    c.section("wire")
    for i, k in enumerate([f"S{k}{s}" for k in range(1, 5) for s in "PN"], start=1):
        c.dev("wire", f"wire{i}", [k, "VSS"], "wire", value=p["c_node"])
    c.dev("wire", "wire9", ["IREP", "VSS"], "wire", value="10f")
    return c


if __name__ == "__main__":
    cell = build()
    if len(sys.argv) > 1 and sys.argv[1] == "sch":
        sys.stdout.write(cell.schematic())
    else:
        sys.stdout.write(cell.spice())
