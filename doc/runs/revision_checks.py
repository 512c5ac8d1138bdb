"""Arithmetic of the plan's revision and of its review (P1, R11 to R15, and the revised S2 and S3).

Run with any Python 3: python3 doc/runs/revision_checks.py
"""

import math

BOLTZMANN = 1.380649e-23
UT = 0.025852
GATE_TO_OUT = 220e-6 * 6.6e6 * 1.0     # gm1 x k Rt x a_sf
A_IN = 0.69

# R11, one-end feed, 1 Ohm and 10 uA a tile
drops = [sum((17 - j) * 10e-6 * 1.0 for j in range(1, n + 1)) for n in range(1, 17)]
mean = sum(drops) / len(drops)
print(f"R11  end rows {drops[0] * 1e3:.2f} and {drops[-1] * 1e3:.2f} mV, "
      f"{(mean - drops[0]) * 1e3:.3f} and {(drops[-1] - mean) * 1e3:.3f} mV from the mean, "
      f"{(mean - drops[0]) * GATE_TO_OUT:.2f} and {(drops[-1] - mean) * GATE_TO_OUT:.2f} V at out")

# R12, three sigma of M1 against the trim
print(f"R12  3 sigma of M1 {3 * 0.10e-3 * 220e-6 * 1e9:.0f} nA, 5 % trim {0.05 * 10e-6 * 1e9:.0f} nA")

# R13, 100/2 replica at 1:10, gm/I of M1 about 22 /V
sigma_vt = 4.5e-3 / math.sqrt(100 * 2)
print(f"R13  replica threshold sigma {sigma_vt * 1e3:.3f} mV, "
      f"{sigma_vt * 22 * 100:.2f} % of M1's current, {3 * sigma_vt * 22 * 100:.2f} % at 3 sigma")

# R14, room for the row spread at 3.0 V
sigma_out = 0.15
print(f"R14  centred {(1.85 - 1.0) / 2 / sigma_out:.2f} sigma a side, fixed reference "
      f"{0.3 / sigma_out:.2f} sigma, {50 * (1 - math.erf(2 / math.sqrt(2))):.2f} % of rows above 2 sigma")

# R15, Mx in weak inversion
print(f"R15  1/gm of Mx at 0.5 uA {1.3 * UT / 0.5e-6 / 1e3:.1f} kOhm (n = 1.3), "
      f"current swing ±{1.075 / 6.6e6 * 1e6:.3f} uA over the range")

# P1, 1 fA through M0
print(f"P1   1 fA x 1e11 Ohm = {1e-15 * 1e11 * 1e3:.2f} mV at the gate, {1e-15 * 1e11 * GATE_TO_OUT:.3f} V at out")

# S2, M0's noise above 10 Hz on 14.5 pF, referred to in
total = math.sqrt(BOLTZMANN * 300.15 / 14.5e-12)
shares = ", ".join(f"{corner} Hz {total * math.sqrt(2 / math.pi * math.atan(corner / 10)) / A_IN * 1e6:.2f}"
                   for corner in (0.1, 0.3, 1.0))
print(f"S2   kT/C {total * 1e6:.1f} uVrms at the gate; above 10 Hz at the input: {shares} uVrms")

# S3, 2 ns of skew
charge = 10e-6 * 2e-9
step = 10 * charge / 0.5e-12
print(f"S3   {charge * 1e15:.0f} fC from col, {10 * charge * 1e12:.1f} pC on the node, {step:.2f} V on 0.5 pF, "
      f"{step * math.exp(-3.0 / 0.3) * 1e3:.3f} mV after 3 us with 0.3 us")
