"""Post script of benches/cmp_noise.sp: maximum-likelihood fit of a cumulative gaussian to the
S-curve that the deck printed ("scurve: level_mV ones evaluations"), from run.log in
$SIGNOFF_DIR. Prints scurve_sigma_mv (the fitted sigma), noise_check_mv (that sigma with the
deck's reset-noise term added in quadrature, to compare with noise_mv) and check_ratio
(noise_check_mv / noise_mv). Exits non-zero when the data are missing or the fit is unbounded.
"""
import math
import os
import re
import sys

import numpy as np

log = open(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")).read()
pts = [(float(a), int(float(b)), int(float(c)))
       for a, b, c in re.findall(r"^scurve: (\S+) (\S+) (\S+)\s*$", log, re.M)]
rst = re.findall(r"^scurve_reset_mv: (\S+)\s*$", log, re.M)
nmv = re.findall(r"^noise_mv\s*=\s*(\S+)", log, re.M)
if len(pts) != 6 or not rst or not nmv:
    sys.exit("cmp_noise_post: the deck's S-curve or noise figures are missing from run.log")
x = np.array([p[0] for p in pts])
k = np.array([p[1] for p in pts])
n = np.array([p[2] for p in pts])
if k.sum() == 0 or k.sum() == n.sum() or np.all((k == 0) | (k == n)):
    sys.exit("cmp_noise_post: the S-curve has no transition; sigma can't be fitted")

erf = np.vectorize(math.erf)


def loglik(mu, sig):
    p = 0.5 * (1 + erf((x - mu) / (sig * math.sqrt(2))))
    p = np.clip(p, 1e-12, 1 - 1e-12)
    return float(np.sum(k * np.log(p) + (n - k) * np.log(1 - p)))


span = x.max() - x.min()
mus = np.linspace(x.min(), x.max(), 161)
sigs = np.geomspace(span / 200, span * 2, 301)
best = max((loglik(m, s), m, s) for m in mus for s in sigs)
# refine around the grid optimum
_, m0, s0 = best
mus = np.linspace(m0 - span / 80, m0 + span / 80, 81)
sigs = np.linspace(s0 * 0.9, s0 * 1.1, 81)
best = max((loglik(m, s), m, s) for m in mus for s in sigs)
_, mu, sig = best
if sig <= span / 200 * 1.01 or sig >= span * 2 * 0.99:
    sys.exit("cmp_noise_post: the fitted sigma sits on the edge of its range")
reset = float(rst[-1])
check = math.hypot(sig, reset)
print(f"scurve_sigma_mv = {sig:.5g}")
print(f"scurve_mu_mv = {mu:.5g}")
print(f"noise_check_mv = {check:.5g}")
print(f"check_ratio = {check / float(nmv[-1]):.4g}")
