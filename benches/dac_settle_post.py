"""Post script of the dac_settle bench: reads dac_settle.dat (time, top-plate difference) that
the deck wrote in the run folder and prints the settling figures. The edge times are those of
benches/dac_settle.sp: group i rises at 150 ns + 125 ns * i and falls 62.5 ns later."""
import os
import sys

import numpy as np

GROUPS = ["X11", "X10", "X9", "X8", "X7", "X6", "X5", "X4", "X3", "X2", "X1", "X0", "XA", "XB"]
UNITS = [480, 256, 136, 72, 40, 22, 12, 6, 4, 2, 1, 1, 63.5, 64]   # A: 63 units on P, 64 on N
WINDOW = 60e-9          # final value read 60 ns after the edge (the next edge is 62.5 ns later)
TOL_LSB = 0.25

path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dac_settle.dat")
try:
    data = np.loadtxt(path, skiprows=1)
except (OSError, ValueError) as err:
    sys.exit(f"dac_settle_post: cannot read {path}: {err}")
t, vd = data[:, 0], data[:, 1]
if t[-1] < 1.89e-6:
    sys.exit(f"dac_settle_post: the run stopped at {t[-1]:.3e} s")


def value_at(time):
    return float(np.interp(time, t, vd))


def edge(t0):
    """Step size and settling time of the edge at t0 (driver input edge)."""
    before = value_at(t0 - 1e-9)
    final = value_at(t0 + WINDOW)
    sel = (t >= t0) & (t <= t0 + WINDOW)
    return final - before, t[sel], vd[sel], final


steps = {}
for i, g in enumerate(GROUPS):
    t_rise = 150e-9 + 125e-9 * i
    steps[g] = (t_rise, t_rise + 62.5e-9)

step480 = edge(steps["X11"][0])[0]
lsb = abs(step480) / 480.0
if not lsb > 0:
    sys.exit("dac_settle_post: the 480 group made no step")
tol = TOL_LSB * lsb

worst, worst_name = 0.0, ""
for g, u in zip(GROUPS, UNITS):
    for direction, t0 in zip(("rise", "fall"), steps[g]):
        step, tt, vv, final = edge(t0)
        out = np.nonzero(np.abs(vv - final) > tol)[0]
        ts = (tt[out[-1]] - t0) if len(out) else 0.0
        if tt[out[-1]] >= t0 + WINDOW - 1e-9 if len(out) else False:
            sys.exit(f"dac_settle_post: {g} {direction} did not settle within the window")
        print(f"# {g:3s} {u:5g} units {direction}: step {step*1e3:8.2f} mV "
              f"({abs(step)/lsb:6.1f} LSB), settles in {ts*1e9:5.2f} ns")
        if ts > worst:
            worst, worst_name = ts, f"{g} {direction}"
print(f"# worst: {worst_name}")
print(f"lsb_mv = {lsb*1e3:.4f}")
print(f"t_settle_ns = {worst*1e9:.3f}")
