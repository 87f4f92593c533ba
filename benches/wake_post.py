"""Post script of the wake bench: reads the codes that the logic printed (run.log) and the VALID
and PD waveforms (wake.dat) in the run folder and prints t_first_code_us, first_code_err_lsb and
wake_sequence_ok (1 when VALID came only from whole conversions after each release, at the
expected edges, and fell at once when PD rose in the VALID cycle; F7). The first code after a
release is the first VALID after it, whatever its time. The times are those of
benches/wake.sp."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from zeboc_run import CODE_RE, read_post_inputs  # noqa: E402  the logic's line format

RELEASES = [100.3e-9, 3040.3e-9, 5638.7e-9]
PD_RISES = [2775.3e-9, 5200.3e-9]
T_CLK = 62.5e-9


def die(msg):
    sys.exit(f"wake_post: {msg}")


log, data = read_post_inputs("wake.dat", "wake_post")
t, valid, pd = data[:, 0], data[:, 1], data[:, 2]
if t[-1] < 9.89e-6:
    die(f"the run stopped at {t[-1]:.3e} s")
vdd = float(np.max(pd))

codes = []
for m in CODE_RE.finditer(log):
    if re.search(r"[xXzZ]", m.group(4)):
        die(f"unknown value in {m.group(0)}")
    codes.append((float(m.group(1)) * 1e-9, float(m.group(2)) * 1e-9, int(m.group(3))))

# Expected VALID times: the 19th rising clock edge after each release, then one a microsecond
# for every whole conversion before the next PD rise.
expected = []
ends = PD_RISES + [t[-1]]
for rel, end in zip(RELEASES, ends):
    first_edge = (int(rel / T_CLK) + 1) * T_CLK
    tv = first_edge + 18 * T_CLK
    while tv < end:
        expected.append(tv)
        tv += 16 * T_CLK
got = [c[1] for c in codes]
sequence_ok = int(len(got) == len(expected)
                  and all(abs(a - b) < 1e-9 for a, b in zip(got, expected)))
if not sequence_ok:
    print("# VALID times differ from whole conversions after each release: got "
          + ", ".join(f"{x*1e9:.1f}" for x in got) + " ns; expected "
          + ", ".join(f"{x*1e9:.1f}" for x in expected) + " ns")

# VALID must fall with PD (PD raised in the VALID cycle at 5200.3 ns).
i = np.searchsorted(t, PD_RISES[1] + 2e-9)
if valid[i] > vdd / 2:
    sequence_ok = 0
    print("# VALID stayed high after PD rose in the VALID cycle")

for c in codes:
    print(f"# code {c[2]:4d} sampled at {c[0]*1e9:8.1f} ns, VALID at {c[1]*1e9:8.1f} ns")

t_first = []
for rel in RELEASES:
    after = [c for c in codes if c[1] > rel]
    t_first.append(after[0][1] - rel)
    print(f"# release at {rel*1e9:.1f} ns: first VALID after {t_first[-1]*1e6:.3f} us")

# Release 2 converts A again: steady code of A from the two codes of release 1.
steady_a = np.mean([c[2] for c in codes if c[1] < PD_RISES[0]])
first_2 = [c for c in codes if c[1] > RELEASES[1]][0][2]
# Release 3 converts B: steady code from the codes after the first one.
after_3 = [c[2] for c in codes if c[1] > RELEASES[2]]
if len(after_3) < 3:
    die("too few codes after the last release")
steady_b = np.mean(after_3[1:])
err = max(abs(first_2 - steady_a), abs(after_3[0] - steady_b))
print(f"# steady codes: A {steady_a:.1f}, B {steady_b:.1f}; first codes {first_2}, {after_3[0]}")
print(f"wake_sequence_ok = {sequence_ok}")
print(f"t_first_code_us = {max(t_first)*1e6:.4f}")
print(f"first_code_err_lsb = {err:.2f}")
