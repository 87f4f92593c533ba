"""Post script of benches/cdac_weights.sp: each group's weight error from wiring, from the
effective capacitances that the deck printed ("group: k E_P E_N", fF) in run.log in $SIGNOFF_DIR.
A side's unit is cu = sum_k E(k) / n, n its active units (1160 on N; 1159 on P, whose half A has
63 units and one unit on VSS, for a half-integer ODC injection), so what every unit carries
alike moves no weight; err_k = E(k) / cu - w_k, in units, w_k that side's nominal count.
Prints cu_p_ff, cu_n_ff, ct_cu (Ct / cu of the larger side), err_max_unit (the largest |err_k|
of both sides) and err_p<k>, err_n<k> for each group.
Exits non-zero when a group or a top-plate capacitance is missing.
"""
import os
import re
import sys

WEIGHTS = {"11": 480, "10": 256, "9": 136, "8": 72, "7": 40, "6": 22, "5": 12, "4": 6,
           "3": 4, "2": 2, "1": 1, "0": 1, "a": 64, "b": 64}
# Nominal units per side: P's offset half A has 63 (its 64th unit is on VSS), N's 64.
SIDE_WEIGHTS = {"p": {**WEIGHTS, "a": 63}, "n": WEIGHTS}

log = open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")).read()
rows = {k: (float(p), float(n))
        for k, p, n in re.findall(r"^group: (\w+) (\S+) (\S+)\s*$", log, re.M)}
ct = {s: re.findall(rf"^ct_{s}_ff\s*=\s*(\S+)", log, re.M) for s in "pn"}
if set(rows) != set(WEIGHTS) or not ct["p"] or not ct["n"]:
    sys.exit("cdac_weights_post: groups or top-plate capacitances are missing from run.log")

worst, ratio = 0.0, 0.0
for i, s in enumerate("pn"):
    weights = SIDE_WEIGHTS[s]
    cu = sum(rows[k][i] for k in weights) / sum(weights.values())
    if cu <= 0:
        sys.exit(f"cdac_weights_post: side {s} has no capacitance")
    print(f"cu_{s}_ff = {cu:.5f}")
    ratio = max(ratio, float(ct[s][-1]) / cu)
    for k, w in weights.items():
        err = rows[k][i] / cu - w
        worst = max(worst, abs(err))
        print(f"err_{s}{k} = {err:.5f}")
print(f"ct_cu = {ratio:.2f}")
print(f"err_max_unit = {worst:.5f}")
