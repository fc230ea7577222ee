"""Why R_o: a first-order model of the LNA's output network (a study, not a bench; no kit device, no ngspice).

    .venv/bin/python blocks/lna/output_match_model.py

The cascode is a current source into node c2: L_D (3.46 nH, Q 11 at 5.5 GHz, series loss) || tank shunt R_sh ||
40 fF (Q2 and wire C) || 3 kohm (Q2's output); series C_o1 to the 50-ohm port, optionally R_o from the port to ground.
The MIM corner scales C_o1 by 0.9 / 1.0 / 1.1 (cornerCAP cap_bcs / typ / wcs). For each topology the sizes (R_sh, C_o1
and R_o) are chosen by Nelder-Mead for the best worst-case |S22| over 5.2-5.8 GHz and the three MIM corners, with the
power delivered to the port held at or above a target (dB re 1 W for 1 A into c2). The real design was then sized on
the kit models (otrex/recentre.py); this model only compares the two topologies.
"""
import numpy as np
from scipy.optimize import minimize

F = np.linspace(5.2e9, 5.8e9, 13)
W = 2 * np.pi * F
L_D, Q_D, C_P, R_OUT = 3.46e-9, 11.0, 40e-15, 3000.0
MIM = (0.9, 1.0, 1.1)


def network(r_sh: float, c_o: float, r_o: float | None, k: float):
    """(|S22| dB, power into the 50-ohm port dB) over F for MIM scale k; r_o None = no port shunt."""
    y_tank = 1 / (2 * np.pi * 5.5e9 * L_D / Q_D + 1j * W * L_D) + 1 / r_sh + 1j * W * C_P + 1 / R_OUT
    z_c = 1 / (1j * W * c_o * k)
    z_back = z_c + 1 / y_tank
    z_port = z_back if r_o is None else 1 / (1 / r_o + 1 / z_back)
    s22 = (z_port - 50) / (z_port + 50)
    z_load = 50.0 if r_o is None else 1 / (1 / 50 + 1 / r_o)
    v = 1 / (y_tank + 1 / (z_c + z_load))
    v_port = v * z_load / (z_c + z_load)
    return 20 * np.log10(abs(s22)), 10 * np.log10(abs(v_port) ** 2 / 50)


def worst(x, with_r_o: bool):
    r_sh, c_o, r_o = x[0], x[1] * 1e-12, (x[2] if with_r_o else None)
    runs = [network(r_sh, c_o, r_o, k) for k in MIM]
    return max(s.max() for s, _ in runs), min(p.min() for _, p in runs)


def best(with_r_o: bool, p_target: float):
    def cost(x):
        if x[0] < 50 or x[1] <= 0.05 or (with_r_o and x[2] < 20):
            return 99.0
        s, p = worst(x, with_r_o)
        return s + 10 * max(0.0, p_target - p)
    starts = ([290, 0.33, 150], [500, 0.25, 100], [1000, 0.2, 120])
    r = min((minimize(cost, x0, method="Nelder-Mead") for x0 in starts), key=lambda r: r.fun)
    return r.x, worst(r.x, with_r_o)


if __name__ == "__main__":
    for p_target in (16.5, 17.0, 17.5):
        for with_r_o in (False, True):
            x, (s, p) = best(with_r_o, p_target)
            tail = f", R_o {x[2]:.0f} ohm" if with_r_o else ""
            print(f"P >= {p_target} dB, {'L-match + R_o' if with_r_o else 'L-match     '}: R_sh {x[0]:.0f} ohm, "
                  f"C_o1 {x[1] * 1e3:.0f} fF{tail}: worst S22 {s:.2f} dB, P {p:.2f} dB")
