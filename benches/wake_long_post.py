"""Post script of the wake_long bench (benches/wake_long.sp): reads the codes that the logic
printed (run.log) and wake_long.dat in the run folder, and prints
  first_code_err_lsb  the first code after the 100 us power-down against the mean of the steady
                      codes of the same input (the codes before the power-down and the later
                      ones after it), in codes (design review R5);
  t_first_code_us     from the long power-down's release to that code's VALID;
  boot_v_min          the smallest voltage on the P-side switch's bootstrap capacitor from the
                      power-down's start to its release (it must stay charged).
The times are those of the deck."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from zeboc_run import CODE_RE, read_post_inputs  # noqa: E402  the logic's line format

PD_RISE, RELEASE = 3775.3e-9, 104165.3e-9
T_STOP = 108.5e-6


def die(msg):
    sys.exit(f"wake_long_post: {msg}")


log, data = read_post_inputs("wake_long.dat", "wake_long_post")
t, boot = data[:, 0], data[:, 5]
if t[-1] < T_STOP * 0.999:
    die(f"the run stopped at {t[-1]:.4e} s")

codes = []
for m in CODE_RE.finditer(log):
    if re.search(r"[xXzZ]", m.group(4)):
        die(f"unknown value in {m.group(0)}")
    codes.append((float(m.group(1)) * 1e-9, float(m.group(2)) * 1e-9, int(m.group(3))))
for c in codes:
    print(f"# code {c[2]:4d} sampled at {c[0]*1e9:9.1f} ns, VALID at {c[1]*1e9:9.1f} ns")
before = [c for c in codes if c[1] < PD_RISE]
inside = [c for c in codes if PD_RISE <= c[1] <= RELEASE]
after = [c for c in codes if c[1] > RELEASE]
if inside:
    die(f"{len(inside)} code(s) came during the power-down")
if len(before) < 2 or len(after) < 3:
    die(f"too few codes: {len(before)} before the power-down, {len(after)} after it")
steady = np.mean([c[2] for c in before] + [c[2] for c in after[1:]])
first = after[0]
pd_span = (t >= PD_RISE) & (t <= RELEASE)
print(f"# steady code {steady:.2f}; first code after the power-down {first[2]}")
print(f"first_code_err_lsb = {abs(first[2] - steady):.2f}")
print(f"t_first_code_us = {(first[1] - RELEASE) * 1e6:.4f}")
print(f"boot_v_min = {float(np.min(boot[pd_span])):.3f}")
