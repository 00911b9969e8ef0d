import math

import numpy as np
from numpy.polynomial import polynomial as poly

# LOOP CONSTANTS
PERIOD = 10e-9  # limit cycle, 1/(4 Td)
DAMPING = 1.1  # two real poles, so an RC ladder can reach them
RIN = 10e3  # input resistor per side
G_DC_RATIO = 4.5  # DC path through G is 4.5 Rin, so a 1.8 V pq swing balances 0.4 V
C_RATIO = 0.2  # C2/C1, below the 0.21 that damping 1.1 allows

# RES_HIGH_PO, TYPICAL, FROM THE KIT'S SCALABLE MODEL
SHEET_OHMS = 325.0
HEAD_OHMS = 345.8312
RES_WIDTH = 0.35


def tustin_lowpass():
    """T(z) = 1/(1 - z^-1)^2 mapped by z = (1 + s/2)/(1 - s/2), then G = T/(1 + T).

    Polynomials are in ascending powers of s, normalised to the period.
    """
    one_minus_zinv = ([0.0, 1.0], [1.0, 0.5])  # s / (1 + s/2)
    numerator = poly.polypow(one_minus_zinv[1], 2)  # T = (1 + s/2)^2 / s^2
    denominator = poly.polypow(one_minus_zinv[0], 2)
    g_num = numerator
    g_den = poly.polyadd(denominator, numerator)
    scale = g_den[-1]
    g_num, g_den = g_num / scale, g_den / scale
    f_num = poly.polysub(g_den, g_num)
    return g_num, g_den, f_num


def real_poles(natural, damping):
    """Poles a, b (normalised) with a b = natural^2 and a + b = 2 damping natural."""
    total, product = 2 * damping * natural, natural**2
    root = math.sqrt(total**2 - 4 * product)
    return (total + root) / 2, (total - root) / 2


def ladder(a, b, f_high):
    """C1 series, R1 shunt to vss, C2 series, R3 into the summing node.

    Y(s) = (1/R3) s^2 / (s^2 + s (G1/C1 + Gy/C1 + Gy/C2) + G1 Gy/(C1 C2)), Gy = 1/R3.
    """
    g0 = 1 / (G_DC_RATIO * RIN)
    r3 = 1 / (f_high * g0)
    total, product = (a + b) / PERIOD, a * b / PERIOD**2
    k = C_RATIO
    # u = G1/C1, v = Gy/C1: u + v (1 + 1/k) = total, u v / k = product
    slope = 1 + 1 / k
    disc = total**2 - 4 * slope * product * k
    if disc < 0:
        raise ValueError(f"C2/C1 = {k} cannot reach damping {DAMPING}")
    v = (total + math.sqrt(disc)) / (2 * slope)
    u = total - slope * v
    c1 = (1 / r3) / v
    c2 = k * c1
    r1 = 1 / (u * c1)
    return {"R1": r1, "R3": r3, "C1": c1, "C2": c2, "RG": 1 / g0}


def ladder_poles(parts):
    g1, gy = 1 / parts["R1"], 1 / parts["R3"]
    c1, c2 = parts["C1"], parts["C2"]
    denominator = [g1 * gy / (c1 * c2), g1 / c1 + gy / c1 + gy / c2, 1.0]
    return sorted(-np.real(poly.polyroots(denominator)) * PERIOD)


def res_length(ohms, width=RES_WIDTH):
    """Drawn length of a res_high_po of this width for a typical resistance."""
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    head = HEAD_OHMS / (weff + 0.1558)
    return (ohms - head) * weff / SHEET_OHMS - 0.247


def mim_side(farads):
    """Side of a square cap_mim_m3_1 at 2 fF/um2 on (W + 0.15)(L + 0.15)."""
    return math.sqrt(farads / 2e-15) - 0.15


def main():
    g_num, g_den, f_num = tustin_lowpass()
    print("TUSTIN FORMS, s NORMALISED TO THE PERIOD")
    print(f"G(s) = ({g_num[2]:.3g} s^2 + {g_num[1]:.3g} s + {g_num[0]:.3g}) / (s^2 + {g_den[1]:.3g} s + {g_den[0]:.3g})")
    print(f"F(s) = ({f_num[2]:.3g} s^2 + {f_num[1]:.3g} s + {f_num[0]:.3g}) / (s^2 + {g_den[1]:.3g} s + {g_den[0]:.3g})")

    natural = math.sqrt(g_den[0])
    a, b = real_poles(natural, DAMPING)
    print()
    print(f"REAL POLES AT DAMPING {DAMPING}")
    print(f"natural = {natural:.4f}  ({natural / PERIOD / 2 / math.pi / 1e6:.2f} MHz)")
    print(f"a = {a:.4f}  ({a / PERIOD / 2 / math.pi / 1e6:.2f} MHz)")
    print(f"b = {b:.4f}  ({b / PERIOD / 2 / math.pi / 1e6:.2f} MHz)")
    print(f"F(s) = {f_num[2]:.3g} s^2 / ((s + {a:.4f})(s + {b:.4f})),  G = 1 - F")

    parts = ladder(a, b, f_num[2])
    print()
    print("F LADDER, ONE PER DRIVEN SIDE")
    for name in ("C1", "C2"):
        print(f"{name} = {parts[name] * 1e12:.4f} pF  (square MIM side {mim_side(parts[name]):.2f} um)")
    for name in ("R1", "R3", "RG"):
        print(f"{name} = {parts[name] / 1e3:.3f} kOhm  (res_high_po w={RES_WIDTH} l={res_length(parts[name]):.2f} um)")
    check = ladder_poles(parts)
    print(f"ladder poles = {check[0]:.4f}, {check[1]:.4f}")
    print()
    print("G = 1 - F: RG from pq to its summing node, and an F ladder from pqb to the same node.")


if __name__ == "__main__":
    main()
