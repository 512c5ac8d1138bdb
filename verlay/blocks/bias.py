"""Bias cell: the reference mirror and M3, the M1 and M0 replicas, the cascode levels and the column servo."""

from ..primitives import cascode_mirror
from ..spice import Subckt
from . import parts

PORTS = ["ibias", "col", "ti", "tref", "v1", "vcas", "vreb", "nw", "pb", "vpc", "vdd", "vss"]


def schematic(sizes, name="bias"):
    block = sizes["bias"]
    m3 = block["m3"]
    mirror = cascode_mirror.schematic(f"{name}_m3", "sg13_hv_nmos", m3["w"], m3["l"], 1, m3["output"],
                                      m3["cascode_w"], m3["cascode_l"], False, 1)
    circuit = Subckt(name, PORTS)
    finger = {"w": m3["w"], "l": m3["l"], "count": 1}
    cascode = {"w": m3["cascode_w"], "l": m3["cascode_l"], "count": 1}

    # The input current flows into a plain diode, whose gate line sets M3 and
    # the other NMOS sources. M3's mirror is the open variant, so that its
    # reference unit is the M1 replica's sink, and no PMOS mirror's noise is
    # multiplied by ten into the column.
    parts.nmos(circuit, "REF_", ["ibias", "ibias", "vss", "vss"], finger, 2)
    circuit.instance("M3", mirror, ["v1", "col", "ncas", "ibias", "vss", "vss"])
    parts.nmos(circuit, "SP_", ["pb", "ibias", "vss", "vss"], finger, 1)
    parts.pmos(circuit, "PB_", ["pb", "pb", "vdd", "vdd"], block["pb_diode"])

    def sink(label, drain, count):
        parts.nmos(circuit, f"{label}_", [f"{label.lower()}_m", "ibias", "vss", "vss"], finger, count)
        parts.nmos(circuit, f"{label}C_", [drain, "ncas", f"{label.lower()}_m", "vss"], cascode, count)

    # levels fed from the gate line
    sink("SV", "vcas", 1)
    sink("SC", "vpc", 1)
    parts.pmos(circuit, "VCAS_", ["vcas", "vcas", "vdd", "vdd"], block["vcas_diode"])
    parts.pmos(circuit, "VPC_", ["vpc", "vpc", "vdd", "vdd"], block["vpc_diode"])

    # levels fed from pb
    source = dict(block["pb_diode"], count=1)
    parts.pmos(circuit, "PN_", ["ncas", "pb", "vdd", "vdd"], source)
    parts.pmos(circuit, "PW_", ["nw", "pb", "vdd", "vdd"], source)
    parts.pmos(circuit, "PL_", ["nlo", "pb", "vdd", "vdd"], source)
    stack = block["ncas_diode"]
    nodes = ["ncas"] + [f"ncas_{index}" for index in range(1, stack["count"])] + ["vss"]
    for index in range(stack["count"]):
        parts.nmos(circuit, f"NCAS{index}_", [nodes[index], nodes[index], nodes[index + 1], "vss"], stack, 1)
    parts.nmos(circuit, "NW_", ["nw", "nw", "vss", "vss"], block["nw_diode"])

    # weak-inversion lines for the M0 replica and the servo
    parts.nmos(circuit, "NLO_", ["nlo", "nlo", "vss", "vss"], block["nlo_diode"])
    parts.nmos(circuit, "FLO_", ["plo", "nlo", "vss", "vss"], block["nlo_diode"], 1)
    parts.pmos(circuit, "PLO_", ["plo", "plo", "vdd", "vdd"], block["plo_diode"])
    parts.pmos(circuit, "FQ_", ["nq", "plo", "vdd", "vdd"], block["plo_diode"], 1)
    parts.nmos(circuit, "NQ_", ["nq", "nq", "vss", "vss"], block["nq_diode"])

    # M1 replica, its drain held at M1's drain level by the cascode
    parts.pmos(circuit, "R1_", ["r1_d", "v1", "vdd", "vdd"], block["replica"])
    parts.pmos(circuit, "R1C_", ["v1", "vcas", "r1_d", "vdd"], block["replica_cascode"])

    # M0 replica: the follower keeps its drain a VSG below vreb, so it stays saturated when hot
    parts.pmos(circuit, "R0_", ["r0_d", "vreb", "v1", "v1"], block["m0_replica"])
    parts.nmos(circuit, "R0S_", ["r0_d", "nq", "vss", "vss"], block["m0_replica_sink"])
    parts.pmos(circuit, "R0F_", ["vss", "r0_d", "vreb", "vdd"], block["vreb_follower"])
    parts.pmos(circuit, "R0B_", ["vreb", "plo", "vdd", "vdd"], block["plo_diode"], 1)

    # Small NMOS followers take ti and tref down to the pair, so that the
    # pair's gates add nothing to ti's capacitance
    parts.nmos(circuit, "FA_", ["vdd", "tref", "fa", "vss"], block["servo_follower"])
    parts.nmos(circuit, "FB_", ["vdd", "ti", "fb", "vss"], block["servo_follower"])
    parts.nmos(circuit, "FAS_", ["fa", "nlo", "vss", "vss"], block["nlo_diode"], 1)
    parts.nmos(circuit, "FBS_", ["fb", "nlo", "vss", "vss"], block["nlo_diode"], 1)

    # servo transconductor: a long PMOS pair in strong inversion on its tail,
    # for a wide linear range
    parts.nmos(circuit, "SN_", ["sl", "nlo", "vss", "vss"], block["nlo_diode"], block["servo_tail"])
    parts.pmos(circuit, "SL_", ["sl", "sl", "vdd", "vdd"], block["servo_line"])
    parts.pmos(circuit, "ST_", ["st", "sl", "vdd", "vdd"], block["servo_line"])
    parts.pmos(circuit, "SA_", ["sa", "fa", "st", "st"], block["servo_pair"])
    parts.pmos(circuit, "SB_", ["sb", "fb", "st", "st"], block["servo_pair"])
    parts.nmos(circuit, "LA_", ["sa", "sa", "vss", "vss"], block["servo_load"])
    parts.nmos(circuit, "LB_", ["sb", "sb", "vss", "vss"], block["servo_load"])
    # A bleed from the plo line into each load keeps the scaled outputs and
    # their nodes above femtoamperes when the pair is overdriven
    parts.pmos(circuit, "BA_", ["sa", "plo", "vdd", "vdd"], block["plo_diode"], 1)
    parts.pmos(circuit, "BB_", ["sb", "plo", "vdd", "vdd"], block["plo_diode"], 1)

    # tref's side sinks from the integrator, ti's side sources through a PMOS
    # mirror. No PMOS of the output path then has its drain far below its
    # gate, where the kit's GIDL current reaches picoamperes.
    parts.nmos(circuit, "OA_", ["trim", "sa", "vss", "vss"], block["servo_out"])
    parts.nmos(circuit, "OB_", ["sm", "sb", "vss", "vss"], block["servo_out"])
    parts.pmos(circuit, "OM_", ["sm", "sm", "vdd", "vdd"], block["servo_mirror"])
    parts.pmos(circuit, "ON_", ["trim", "sm", "vdd", "vdd"], block["servo_mirror"])
    # Cs: a thick-oxide MOS capacitor in inversion, which the kit's MIM limit does not count
    parts.nmos(circuit, "CS_", ["vss", "trim", "vss", "vss"], block["cs"])

    # trim: a pair steers part of its tail into the column
    parts.nmos(circuit, "T1_", ["col", "trim", "trim_s", "vss"], block["trim_pair"])
    parts.nmos(circuit, "T2_", ["vdd", "vcas", "trim_s", "vss"], block["trim_pair"])
    sink("TT", "trim_s", block["trim_tail"])
    return [mirror, circuit]
