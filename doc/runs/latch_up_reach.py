"""Largest sizes that the bulk ring's latch-up reach allows, found with the primitives' own checks."""

from verlay.checks import L_MAX, W_MAX, ParameterError
from verlay.primitives import cascode_mirror, diff_pair, pseudo_resistor

DEVICES = ["sg13_hv_nmos", "sg13_hv_pmos"]
STEP = 0.005


def passes(check, **point):
    try:
        check(**point)
    except ParameterError:
        return False
    return True


def largest(low, high, fits):
    """Largest value on the 5 nm grid from low to high that fits, or None; fits must fall off once."""
    first, last = round(low / STEP), round(high / STEP)
    if not fits(first * STEP):
        return None
    while first < last:
        middle = (first + last + 1) // 2
        if fits(round(middle * STEP, 3)):
            first = middle
        else:
            last = middle - 1
    return round(first * STEP, 3)


def show(value):
    return "none" if value is None else f"{value:.3f}"


def main():
    # diff_pair, the height at l = 20 um and the width at w = 100 um
    print("diff_pair, 1 dummy: fingers a side, largest w at l = 20 um, largest l at w = 100 um (n, p)")
    for fingers in (2, 4, 8, 16, 32):
        widths = set()
        lengths = []
        for device in DEVICES:
            point = {"device": device, "fingers": fingers, "dummies": 1}
            widths.add(largest(0.3, W_MAX, lambda w: passes(diff_pair.check, **point, w=w, l=L_MAX)))
            lengths.append(largest(0.45, L_MAX, lambda l: passes(diff_pair.check, **point, w=W_MAX, l=l)))
        print(f"  {fingers:2d}  w {', '.join(show(w) for w in sorted(widths))}  l {show(lengths[0])}, {show(lengths[1])}")

    # pseudo_resistor
    print("pseudo_resistor: segments, largest w at l = 20 um, largest l at w = 100 um")
    for segments in range(2, pseudo_resistor.SEGMENTS_MAX + 1):
        w = largest(0.3, W_MAX, lambda w: passes(pseudo_resistor.check, w=w, l=L_MAX, segments=segments))
        l = largest(0.45, L_MAX, lambda l: passes(pseudo_resistor.check, w=W_MAX, l=l, segments=segments))
        print(f"  {segments}  w {show(w)}  l {show(l)}")

    # cascode_mirror, M3's mirror (1:10, diode, 1 dummy) and a 1:2 mirror with short cascodes
    print("cascode_mirror, n-channel:")
    m3 = {"device": "sg13_hv_nmos", "w": 1.0, "l": L_MAX, "reference": 1, "output": 10,
          "cascode_l": 2.0, "diode": True, "dummies": 1}
    cascode_w = largest(0.3, W_MAX, lambda value: passes(cascode_mirror.check, **m3, cascode_w=value))
    print(f"  1:10 at w = 1 um, l = 20 um: largest cascode_w {show(cascode_w)}, w + cascode_w {show(1.0 + cascode_w)}")
    pair = {"device": "sg13_hv_nmos", "w": 1.0, "reference": 1, "output": 2, "cascode_w": 57.24,
            "cascode_l": 0.5, "diode": True, "dummies": 1}
    l = largest(0.45, L_MAX, lambda value: passes(cascode_mirror.check, **pair, l=value))
    print(f"  1:2 at w = 1 um, cascode 57.24 x 0.5 um: largest l {show(l)}")
    for device in DEVICES:
        tall = {**m3, "device": device, "w": W_MAX, "cascode_w": W_MAX, "l": 0.45, "cascode_l": 0.45}
        print(f"  {device} 1:10 at w = cascode_w = 100 um, l = cascode_l = 0.45 um: "
              f"{'passes' if passes(cascode_mirror.check, **tall) else 'refused'}")


if __name__ == "__main__":
    main()
