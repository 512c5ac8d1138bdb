"""Hand figures of the channel from what doc/runs/channel_hand.sp prints.

Run with any Python 3: python3 doc/runs/channel_hand.py build/hand/channel_hand_tt.txt tt
"""

import math
import re
import sys

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
BAND = (10.0, 10e3)

# from signoff sim signoff/channel.toml ac|noise --schematic --corner CORNER --samples 0
SIMULATED = {
    "tt": {"gain_vv": 956.8, "gain_db": 59.616, "f_hp_hz": 0.191, "m1_uvrms": 1.596, "m0_uvrms": 1.926},
    "slow": {"gain_vv": 1068.8, "gain_db": 60.58, "f_hp_hz": 0.181, "m1_uvrms": 1.59, "m0_uvrms": 1.72},
    "fast": {"gain_vv": 842.5, "gain_db": 58.51, "f_hp_hz": 0.196, "m1_uvrms": 1.61, "m0_uvrms": 2.19},
}

NAMES = """trim_v ti_v tref_v out_v ti_hold_pa temperature_k
m1_fingers m1_gm m1_id m1_cgg m1_cgsol m1_cgdol m1_sid m1_sfl m1_vgs m1_vth m1_vds
m1_nfa m1_nfb m1_nfc m1_ef m2_gm m2_gmb m2_gds
m0_gds_a m0_gds_b m0_sid_a m0_sid_b m0_cap cin_units cin
copy_fingers mx_id mx_gm copy_id copy_gm rt_segments rt_current rt_ac
sink_fingers sink_gds source_fingers sf_gm sf_gds source_gds
pair_gm pair_id pair_out_gds pair_out_cap pair_in_cap load_gds load_cap load_gm mirror_cap
mx_gate_cap mxc_gm mxc_gmb xm_cap m3_cascodes m3_cap m3_cascode_gds m3_cascode_gm m3_mirror_gds
m2_cap idle_m2_cap idle_m2_id idle_m2_gds trim_cap trim_gds trim_gm trim_other_gm force_cap mxc_gds mx_gds m1_gds
rc_segments rc cc_units cc cti_units cti mx_vds mx_low_id mx_high_id
lone_point_gm lone_low_gm lone_high_gm
finger_gm finger_sid finger_sfl finger_uvrms
ac_gain_vv ac_divider ac_gate_corner_hz ac_out_corner_hz""".split()

COUNTS = {"m1_fingers": 100, "cin_units": 64, "copy_fingers": 10, "rt_segments": 26,
          "sink_fingers": 6, "source_fingers": 24, "m3_cascodes": 20, "rc_segments": 9, "cc_units": 5,
          "cti_units": 4}

# the column of the loop testbench: 16 rows, one selected, and the wire
ROWS = 16
WIRE = 0.4e-12

# the declared output range, as in the deck
OUT_RANGE = (0.95, 3.1)

LINE = re.compile(r"^(\w+) = (\S+)$")


def read(path):
    values = {}
    with open(path) as text:
        for number, line in enumerate(text, start=1):
            line = line.strip()
            if not line:
                continue
            match = LINE.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: not 'name = value': {line}")
            name, value = match.groups()
            if name in values:
                raise ValueError(f"{path}:{number}: {name} printed twice")
            try:
                number_value = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} = {value} is not a number") from None
            if not math.isfinite(number_value):
                raise ValueError(f"{path}:{number}: {name} = {value} is not finite")
            values[name] = number_value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    for name, count in COUNTS.items():
        if values[name] != count:
            raise ValueError(f"{path}: {name} = {values[name]:g}, expected {count}")
    return values


def flicker_integral(exponent, low, high):
    """Integral of f^-exponent df from low to high."""
    if abs(exponent - 1.0) < 1e-9:
        return math.log(high / low)
    return (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)


def lorentzian_fraction(corner, low, high):
    """Share of a Lorentzian's whole power that falls between low and high."""
    return 2 / math.pi * (math.atan(high / corner) - math.atan(low / corner))


def solve(matrix, vector):
    """Cramer's rule for a 3 x 3 complex system."""
    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = determinant(matrix)
    answer = []
    for column in range(3):
        replaced = [row[:column] + [vector[index]] + row[column + 1:] for index, row in enumerate(matrix)]
        answer.append(determinant(replaced) / whole)
    return answer


def loop_gain(frequency, loop, extra):
    """Return ratio of the conveyor loop broken at the pair's input (nodes gx, cc, col)."""
    s = 2j * math.pi * frequency
    pair = loop["gm_pair"]
    force = loop["gm_x"]
    if extra:
        pair *= 0.5 * (1 + 1 / (1 + s / loop["mirror_pole"]))
        force /= 1 + s / loop["cascode_pole"]
    rc = 1 / loop["rc"]
    matrix = [[loop["g1"] + s * loop["c1"] + rc, -rc, 0],
              [-rc, rc + s * loop["cc"], -s * loop["cc"]],
              [force, -s * loop["cc"], loop["g2"] + s * (loop["c2"] + loop["cc"])]]
    column = solve(matrix, [pair, 0, 0])[2]
    return -column


def margin(loop, extra):
    """Unity-gain frequency and phase margin, the phase followed up from 1 mHz."""
    frequency = 1e-3
    step = 10 ** 0.001
    previous = loop_gain(frequency, loop, extra)
    phase = math.degrees(math.atan2(previous.imag, previous.real))
    while frequency < 1e10:
        frequency *= step
        value = loop_gain(frequency, loop, extra)
        phase += math.degrees(math.atan2((value / previous).imag, (value / previous).real))
        if abs(value) < 1 <= abs(previous):
            low, high = frequency / step, frequency
            for _ in range(40):
                middle = math.sqrt(low * high)
                if abs(loop_gain(middle, loop, extra)) >= 1:
                    low = middle
                else:
                    high = middle
            crossing = loop_gain(high, loop, extra)
            phase += math.degrees(math.atan2((crossing / value).imag, (crossing / value).real))
            return high, 180 + phase
        previous = value
    raise ValueError("the loop gain never falls to 1")


def show(name, value, unit=""):
    print(f"{name} = {value:.4g}" + (f"  {unit}" if unit else ""))


def against(name, hand, simulated, unit):
    print(f"{name} = {hand:.4g}  {unit}, simulated {simulated:.4g}, hand / simulated {hand / simulated:.3f}")


def closed_loop_poles(loop):
    """Roots of the closed loop's cubic, gx, cc and col only, in rad/s."""
    scale = loop["gm_pair"] / loop["cc"]

    def characteristic(s):
        rc = 1 / loop["rc"]
        return [[loop["g1"] + s * loop["c1"] + rc, -rc, -loop["gm_pair"]],
                [-rc, rc + s * loop["cc"], -s * loop["cc"]],
                [loop["gm_x"], -s * loop["cc"], loop["g2"] + s * (loop["c2"] + loop["cc"])]]

    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))

    # coefficients in s / scale from four points on the unit circle
    points = [complex(math.cos(math.pi * k / 2), math.sin(math.pi * k / 2)) for k in range(4)]
    samples = [determinant(characteristic(z * scale)) for z in points]
    coefficients = [sum(sample / z ** k for sample, z in zip(samples, points)).real / 4 for k in range(4)]
    monic = [c / coefficients[3] for c in coefficients]

    # Durand-Kerner
    roots = [complex(0.4, 0.9) ** k for k in range(3)]
    for _ in range(500):
        updated = []
        for index, root in enumerate(roots):
            value = monic[0] + root * (monic[1] + root * (monic[2] + root))
            others = 1
            for other_index, other in enumerate(roots):
                if other_index != index:
                    others *= root - other
            updated.append(root - value / others)
        roots = updated
    return sorted((root * scale for root in roots), key=lambda root: abs(root.real))


def figures(values, corner):
    v = values
    simulated = SIMULATED[corner]
    kt = BOLTZMANN * v["temperature_k"]
    thermal_voltage = kt / CHARGE
    width = BAND[1] - BAND[0]

    # gate node
    source_conductance = v["m2_gm"] + v["m2_gmb"] + v["m2_gds"]
    drain_gain = v["m1_gm"] / source_conductance
    miller = v["m1_cgdol"] * drain_gain
    overlap = v["m1_cgsol"] + v["m1_cgdol"]
    parasitic = v["m0_cap"] + miller
    gate = v["cin"] + v["m1_cgg"] + overlap + parasitic
    a_in = v["cin"] / gate
    show("cin_pf", v["cin"] * 1e12, "pF")
    show("m1_cgg_pf", v["m1_cgg"] * 1e12, "pF, intrinsic")
    show("m1_overlap_pf", overlap * 1e12, "pF, cgsol + cgdol")
    show("m1_drain_gain", -drain_gain, "V/V, gate to M1's drain through M2's source")
    show("cpar_pf", parasitic * 1e12, f"pF, Miller part of cgdol {miller * 1e12:.4g} and M0 {v['m0_cap'] * 1e12:.4g}")
    show("c_gate_pf", gate * 1e12, "pF")
    show("a_in", a_in)
    show("a_in_ac", v["ac_divider"], "from the deck's ac at 1 kHz")

    # gain
    k = v["copy_id"] / v["mx_id"]
    rt = v["ti_v"] / v["rt_current"]
    a_sf = v["sf_gm"] / (v["sf_gm"] + v["sf_gds"] + v["source_gds"])
    gain = a_in * v["m1_gm"] * k * rt * a_sf
    loaded = gain * (1 / rt) / (1 / rt + v["sink_gds"])
    show("gm1_us", v["m1_gm"] * 1e6, "uS")
    show("k", k, f"copy current over Mx current, gm ratio {v['copy_gm'] / v['mx_gm']:.4f}")
    show("rt_kohm", rt * 1e-3, f"kOhm, v(ti) / I (the kit's incremental sum is {v['rt_ac'] * 1e-3:.4g})")
    show("mx_gm_us", v["mx_gm"] * 1e6, f"uS at {v['mx_id'] * 1e6:.4g} uA")
    show("sf_gm_us", v["sf_gm"] * 1e6, "uS")
    show("a_sf", a_sf)
    against("gain_vv", gain, simulated["gain_vv"], "V/V")
    print(f"gain_db = {20 * math.log10(gain):.4g}  dB, simulated {simulated['gain_db']:.4g}, "
          f"hand - simulated {20 * math.log10(gain) - simulated['gain_db']:.3f} dB")
    show("sink_gds_ns", v["sink_gds"] * 1e9, f"nS against 1/Rt = {1e9 / rt:.4g} nS")
    against("gain_loaded_vv", loaded, simulated["gain_vv"], "V/V, Rt in parallel with the sink")
    show("deck_gain_vv", v["ac_gain_vv"], "V/V, the deck's own ac at 1 kHz")

    # M1's own noise, gate-referred, then referred to in
    slope = v["m1_id"] / (v["m1_gm"] * thermal_voltage)
    thermal_hand = 4 * kt * slope / (2 * v["m1_gm"])
    thermal_kit = v["m1_sid"] / v["m1_gm"] ** 2
    flicker_1hz = v["m1_sfl"] / v["m1_gm"] ** 2
    integral = flicker_integral(v["m1_ef"], *BAND)
    show("m1_vgt_mv", (v["m1_vgs"] - v["m1_vth"]) * 1e3, f"mV, VSG less the threshold at {v['m1_id'] * 1e6:.4g} uA")
    show("m1_n", slope, "Id / (gm UT)")
    show("m1_thermal_nv", math.sqrt(thermal_hand) * 1e9, "nV/rtHz, 4kT n / (2 gm)")
    show("m1_thermal_kit_nv", math.sqrt(thermal_kit) * 1e9, "nV/rtHz, the kit's sid / gm^2")
    show("m1_flicker_1hz_uv", math.sqrt(flicker_1hz) * 1e6, f"uV/rtHz at 1 Hz, falling as f^-{v['m1_ef']:.4g} in power")
    show("m1_corner_hz", (flicker_1hz / thermal_kit) ** (1 / v["m1_ef"]), "Hz, where flicker meets the kit's thermal")
    finger = (v["finger_sid"] * width + v["finger_sfl"] * integral) / v["finger_gm"] ** 2
    against("finger_uvrms", math.sqrt(finger) * 1e6, v["finger_uvrms"], "uVrms, one finger, against the deck's .noise")
    flicker_band = flicker_1hz * integral
    m1_hand = math.sqrt(thermal_hand * width + flicker_band) / a_in
    m1_kit = math.sqrt(thermal_kit * width + flicker_band) / a_in
    feedback = 1 - v["m1_cgdol"] * drain_gain / gate
    show("m1_gate_uvrms", math.sqrt(thermal_kit * width + flicker_band) * 1e6,
         f"uVrms, thermal {math.sqrt(thermal_kit * width) * 1e6:.4g}, flicker {math.sqrt(flicker_band) * 1e6:.4g}")
    against("m1_uvrms", m1_hand * 1e6, simulated["m1_uvrms"], "uVrms, thermal by 4kT n / (2 gm)")
    against("m1_kit_uvrms", m1_kit * 1e6, simulated["m1_uvrms"], "uVrms, thermal by the kit's sid")
    against("m1_fed_back_uvrms", m1_kit * feedback * 1e6, simulated["m1_uvrms"],
            f"uVrms, with the drain noise fed back through cgdol (x {feedback:.4f})")

    # M0, kT/C on the gate node over a Lorentzian
    resistance = 1 / v["m0_gds_a"] + 1 / v["m0_gds_b"]
    gate_corner = 1 / (2 * math.pi * resistance * gate)
    total = math.sqrt(kt / gate)
    show("m0_gohm", resistance * 1e-9, "GOhm, two segments in series")
    show("m0_thermal_ratio", (v["m0_sid_a"] + v["m0_sid_b"]) / (4 * kt * (v["m0_gds_a"] + v["m0_gds_b"])),
         "the kit's sid over 4kT gds")
    show("f_gate_hz", gate_corner, f"Hz, the deck's ac gives {v['ac_gate_corner_hz']:.4g}")
    show("f_hp_deck_hz", v["ac_out_corner_hz"], f"Hz, the channel's own -3 dB point (simulated {simulated['f_hp_hz']})")
    show("ktc_uvrms", total * 1e6, "uVrms at the gate")
    for label, f_corner in (("gate", gate_corner), ("channel", simulated["f_hp_hz"])):
        simple = total * math.sqrt(2 / math.pi * f_corner / BAND[0]) / a_in
        exact = total * math.sqrt(lorentzian_fraction(f_corner, *BAND)) / a_in
        against(f"m0_{label}_simple_uvrms", simple * 1e6, simulated["m0_uvrms"],
                f"uVrms, above 10 Hz, corner {f_corner:.4g} Hz")
        against(f"m0_{label}_exact_uvrms", exact * 1e6, simulated["m0_uvrms"],
                f"uVrms, 10 Hz to 10 kHz, corner {f_corner:.4g} Hz")

    # conveyor loop
    gx = v["mx_gate_cap"] + v["pair_out_cap"] + v["load_cap"]
    idle = ROWS - 1

    # each drain on col looks into a stack: the top device's gds over the
    # lower device's gain, (gm + gmb) of the top one over the conductance below
    def stack(top_gds, top_gm, below):
        return top_gds * below / (top_gm + top_gds + below)

    column_conductance = {
        "M2": stack(v["m2_gds"], v["m2_gm"] + v["m2_gmb"], v["m1_gds"]),
        "idle M2": idle * v["idle_m2_gds"],
        "M3": stack(v["m3_cascode_gds"], v["m3_cascode_gm"], v["m3_mirror_gds"]),
        "trim": stack(v["trim_gds"], v["trim_gm"], v["trim_other_gm"]),
        "MXC": stack(v["mxc_gds"], v["mxc_gm"] + v["mxc_gmb"], v["mx_gds"]),
    }
    column = (v["m3_cap"] + v["m2_cap"] + idle * v["idle_m2_cap"] + v["trim_cap"] + v["force_cap"]
              + v["pair_in_cap"] + WIRE)
    loop = {"gm_pair": v["pair_gm"], "gm_x": v["mx_gm"], "g1": v["pair_out_gds"] + v["load_gds"],
            "g2": sum(column_conductance.values()), "c1": gx, "c2": column, "rc": v["rc"], "cc": v["cc"],
            "mirror_pole": v["load_gm"] / v["mirror_cap"], "cascode_pole": (v["mxc_gm"] + v["mxc_gmb"]) / v["xm_cap"]}
    show("pair_gm_us", v["pair_gm"] * 1e6, f"uS, one side at {2 * v['pair_id'] * 1e6:.4g} uA")
    show("gx_pf", gx * 1e12, f"pF, Mx and its ten copies {v['mx_gate_cap'] * 1e12:.4g}")
    show("col_pf", column * 1e12, f"pF, {ROWS} rows {(v['m2_cap'] + idle * v['idle_m2_cap']) * 1e12:.4g}, "
         f"M3 {v['m3_cap'] * 1e12:.4g}, pair input {v['pair_in_cap'] * 1e12:.4g}, wire {WIRE * 1e12:.4g}")
    show("gx_mohm", 1e-6 / loop["g1"], "MOhm")
    show("col_mohm", 1e-6 / loop["g2"], "MOhm, " + ", ".join(f"{name} {value * 1e9:.3g}" for name, value in column_conductance.items()) + " nS")
    show("rc_kohm", v["rc"] * 1e-3, f"kOhm, against 1/gm of Mx {1e-3 / v['mx_gm']:.4g} kOhm")
    show("cc_pf", v["cc"] * 1e12, "pF")
    show("cti_pf", v["cti"] * 1e12, f"pF, on ti outside the loop, Rt Cti {v['ti_v'] / v['rt_current'] * v['cti'] * 1e9:.4g} ns")
    c1, c2, cc = gx, column, v["cc"]
    dc = v["pair_gm"] * v["mx_gm"] / (loop["g1"] * loop["g2"])
    p1 = loop["g1"] * loop["g2"] / (v["mx_gm"] * cc) / (2 * math.pi)
    p2 = v["mx_gm"] * cc / (c1 * c2 + cc * (c1 + c2)) / (2 * math.pi)
    p3 = 1 / (v["rc"] * c1 * c2 / (c1 + c2)) / (2 * math.pi)
    show("loop_dc_db", 20 * math.log10(dc), "dB")
    show("p1_hz", p1, "Hz, gx split down by Cc")
    show("p2_mhz", p2 * 1e-6, "MHz, the column split up by Cc")
    show("p3_mhz", p3 * 1e-6, "MHz, Rc against gx and the column in series")
    show("ugf_simple_mhz", v["pair_gm"] / cc / (2 * math.pi) * 1e-6, "MHz, gm of the pair over Cc")
    show("mirror_pole_mhz", loop["mirror_pole"] / (2 * math.pi) * 1e-6, "MHz, with its zero at twice that")
    show("cascode_pole_mhz", loop["cascode_pole"] / (2 * math.pi) * 1e-6, "MHz")
    ugf, pm = margin(loop, False)
    show("ugf_three_node_mhz", ugf * 1e-6, "MHz, gx, cc and col only")
    show("pm_three_node_deg", pm, "degrees, gx, cc and col only")

    # the range points: Mx's own gm at the operating point, a lone Mx's at the ends
    show("lone_point_gm_us", v["lone_point_gm"] * 1e6, f"uS, a lone Mx at Mx's own current (Mx {v['mx_gm'] * 1e6:.4g})")
    points = (("low", OUT_RANGE[0], v["mx_low_id"], v["lone_low_gm"]),
              ("point", v["out_v"], v["mx_id"], v["mx_gm"]),
              ("high", OUT_RANGE[1], v["mx_high_id"], v["lone_high_gm"]))
    for label, level, current, gm_x in points:
        scaled = dict(loop, gm_x=gm_x)
        ugf, pm = margin(scaled, True)
        zero = 1 / (cc * (v["rc"] - 1 / gm_x)) / (2 * math.pi)
        slowest = closed_loop_poles(scaled)[0]
        show(f"mx_{label}_ua", current * 1e6, f"uA with out at {level:.4g} V")
        show(f"gm_x_{label}_us", gm_x * 1e6, f"uS, 1/gm {1e-3 / gm_x:.4g} kOhm against Rc {v['rc'] * 1e-3:.4g} kOhm")
        show(f"zero_{label}_mhz", zero * 1e-6, "MHz, left half-plane" if zero > 0 else "MHz, right half-plane")
        show(f"ugf_{label}_mhz", ugf * 1e-6, "MHz, every pole")
        show(f"pm_{label}_deg", pm, "degrees, every pole")
        show(f"tau_{label}_us", -1e6 / slowest.real,
             f"us, the slowest closed-loop pole at {abs(slowest) / (2 * math.pi) * 1e-6:.4g} MHz, gx, cc and col only")

    # the point itself
    show("trim_v", v["trim_v"], "V")
    show("ti_error_mv", (v["ti_v"] - v["tref_v"]) * 1e3, "mV")
    show("ti_hold_pa", v["ti_hold_pa"], "pA")


def main(argv):
    if len(argv) != 3 or argv[2] not in SIMULATED:
        print(f"usage: python3 doc/runs/channel_hand.py FILE {'|'.join(SIMULATED)}", file=sys.stderr)
        return 2
    try:
        values = read(argv[1])
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        figures(values, argv[2])
    except (ValueError, ZeroDivisionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
