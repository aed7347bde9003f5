"""Large-signal write of an SI memory cell: the error left at the end of the write window.

Solves C dv/dt = I_in - id(v) for a cell holding (1 + m_from) Ib that is written to (1 + m_to) Ib, with
tau0 = C / gm at the bias point, for a square-law device and for a moderate-inversion (EKV-like) device with
gm/ID given at the bias. Prints the error at the end of the window in % of Ib (review R4; second review,
case on tau0).

    python3 tools/large_signal_settling.py [--window 10e-9]
"""
import argparse

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

N_UT = 1.3 * 0.02585  # slope factor times thermal voltage at 27 C


def square_law():
    return (lambda v: max(v, 0.0) ** 2), 2.0  # Ib = 1 at v = 1; gm at the bias = 2


def moderate_inversion(gm_id):
    def law(v):
        return np.logaddexp(0.0, v / (2 * N_UT)) ** 2

    def gm_over_id(v):
        return 1 / (N_UT * np.logaddexp(0.0, v / (2 * N_UT)) * (1 + np.exp(-v / (2 * N_UT))))

    v_bias = brentq(lambda v: gm_over_id(v) - gm_id, -2, 5)
    scale = 1 / law(v_bias)
    return (lambda v: scale * law(v)), gm_id


def error_pct(device, tau0, window, m_from=0.9, m_to=-0.9):
    current, gm = device
    v0 = brentq(lambda v: current(v) - (1 + m_from), -5, 50)
    target = 1 + m_to
    c = tau0 * gm
    end = solve_ivp(lambda t, v: [(target - current(v[0])) / c], (0, window), [v0], rtol=1e-10, atol=1e-14)
    return 100 * abs(current(end.y[0, -1]) - target)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--window", type=float, default=10e-9)
    args = parser.parse_args()
    devices = {"square law": square_law(), "gm/ID 8": moderate_inversion(8), "gm/ID 12": moderate_inversion(12)}
    print(f"write +0.9 -> -0.9 of Ib in {args.window * 1e9:g} ns: error at the end, % of Ib")
    print("tau0 ns  " + "  ".join(f"{name:>10}" for name in devices))
    for tau0 in (0.8e-9, 0.6e-9, 0.5e-9, 0.4e-9, 0.3e-9):
        row = "  ".join(f"{error_pct(d, tau0, args.window):10.3f}" for d in devices.values())
        print(f"{tau0 * 1e9:7.2f}  {row}")


if __name__ == "__main__":
    main()
