"""Weights and Ct/Cu of zeboc_core from DC charge steps (ZEBOC architecture, sections 1
and 5). The weights bench runs this module, and so do the model, adc_ramp and odc_levels benches
for the model's parameters (benches/core_params.py; design review F1, F2): benches share code,
never results.

The deck: zeboc_core from cells/zeboc_core.spice on signoff's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so the same netlist, instance order and seed as any other run of the core
at that corner and sample. VINP and VINN each through 50 ohm from 0.9 V (0 V differential).
TRK high for 200 ns, then low. CMPCK low throughout: the comparator stays in reset and puts
no kickback in the measured steps (its input pair still loads the top plates). The control
word starts at the sampled state X = 1000_0110_0100, XA = 1, XB = 0; 100 ns after TRK falls,
each of X11..X0, XA, XB in turn is toggled away from its sampled value and back, each level
held 60 ns (0.2 ns edges); then the twelve groups all at 0, all at 1, and back to the sampled
state. Simulated length 2.14 us: about 23 s of ngspice at one thread on the extracted array
(2521 unit instances); with 100 ns levels (3.4 us) it took about 32 s.

A level's value is the mean top-plate difference over its last 20 ns. A pin's step is the
level at x = 0 minus the level at x = 1, the mean of the toggling edge's and the return
edge's: this cancels a drift of the held difference that is linear in time; the two edges'
difference is returned as a check (step_mismatch_units). Toggling from the sampled state
moves the plates by up to 0.4 V each, but oppositely (complementary switching), so a
top-plate capacitance linear in its voltage cancels from the differential step; what is left
is second order, seen as the full swing against the sum of the twelve steps (swing_err_pct).
Settling: each level's last 20 ns mean against the 20 ns before it, relative to the step read
from that level (settle_ppm, the worst level). A slow tail stays on the largest levels: the
comparator's tail node floats while CMPCK is low and charges through the input pair.

Weights in units, normalised as the trim script normalises (the twelve sum to 1032):
  w_k = 1032 * step_k / sum_j step_j; the halves A and B in the same units (nominal 63.5 and 64);
  Ct/Cu = 2 * Vref * 1032 / sum_j step_j with Vref = VREFP - VREFN; one code 2u = sum_j / 1032.

Numerics: maximum time step 2 ns, since the figures are settled DC levels and the levels are
static; 0.5 ns gave the same weights within 0.0002 unit (schematic array, ss_cold). Gear
integration: the trapezoidal rule rings on the held levels (2 ns period, 20 uV peak to peak);
both gave the same weights within 0.0003 unit. reltol 1e-4: on the extracted array it gives
every figure the weights bench prints (weights, halves, Ct/Cu, settling, swing) to the last
digit printed by 1e-5, at tt and at ss_cold, in 37 and 46 s of CPU against about 50 (`signoff
sim signoff/zeboc.toml weights --corner tt --samples 0 -j 1`, and --corner ss_cold, on commit
2400a3f with only RELTOL changed, a shared machine); on the schematic array 1e-4 had moved the
weights by up to 0.0024 unit (tt), so 1e-5 was used before the array was drawn. Levels of 60 ns
and device bypass (`.option bypass=1`: a device whose terminal voltages have not moved beyond
the tolerances keeps its last evaluation) against 100 ns levels without bypass, the model
bench at tt (`signoff sim signoff/zeboc.toml model --corner tt --samples 0 -j 1`, on commit 2126be6 with only these settings changed, side by side with the commit's own run on the same machine load):
weights within 0.006 unit (the 480 group; werr_max_pct 0.187 against 0.153), Ct/Cu 1220.135
against 1220.090, levels settled to 39 ppm of their steps (limit 1000), 22.6 s against 31.6 s.

Also read: delvto of the core's TRKB inverter NMOS (XMTI_N, a schematic device of
cells/zeboc_core.spice), @m.xcore.xmti_n.msky130_fd_pr__nfet_01v8[delvto], which the benches
that run the model print too, to show the same mismatch draw (F2). The comparator's input device
served until the leaves were drawn: an extracted leaf renumbers its devices.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import zeboc_run as zr  # noqa: E402

UNITS = zr.UNITS                                          # decision k = 0 .. 11
GROUP_PINS = [f"X{11 - k}" for k in range(12)]            # decision k is X[11 - k]
HALF_PINS = ["XA", "XB"]
PINS = GROUP_PINS + HALF_PINS
# each offset half in the trim's units: P's A has 63 units and N's 64, so A injects 63.5
# (a half-integer injection, layout/zeboc_cdac.tcl); B has 64 on each side
HALF_NOMINAL = {"A": 63.5, "B": 64.0}
SAMPLED = {p: 0 for p in PINS}                            # X = 1000_0110_0100, XA = 1, XB = 0
SAMPLED.update({"X11": 1, "X6": 1, "X5": 1, "X2": 1, "XA": 1})
UNITS_SUM = sum(UNITS)                                    # 1032

CM = 0.9                  # input common mode, V
T_TRACK = 200e-9          # TRK high
T_FIRST = 100e-9          # hold before the first level is read
T_LEVEL = 60e-9          # each level
T_WIN = 20e-9             # mean over the last 20 ns of a level
T_EDGE = 0.2e-9
T_MAX = 2e-9              # maximum time step
RELTOL = 1e-4
METHOD = "gear"
DELVTO_DEV = "m.xcore.xmti_n.msky130_fd_pr__nfet_01v8"
DAT = "weights.dat"


def levels():
    """The control-word levels in time order: (name, {pin: value})."""
    seq = [("sampled", dict(SAMPLED))]
    for p in PINS:
        toggled = dict(SAMPLED)
        toggled[p] = 1 - SAMPLED[p]
        seq += [(f"{p} toggled", toggled), (f"{p} back", dict(SAMPLED))]
    seq.append(("groups 0", {**SAMPLED, **{p: 0 for p in GROUP_PINS}}))
    seq.append(("groups 1", {**SAMPLED, **{p: 1 for p in GROUP_PINS}}))
    seq.append(("sampled again", dict(SAMPLED)))
    return seq


def level_start(i):
    """Level i starts at this time (its edge); level 0 at TRK's fall."""
    return T_TRACK if i == 0 else T_TRACK + T_FIRST + (i - 1) * T_LEVEL


def level_end(i):
    return T_TRACK + T_FIRST + i * T_LEVEL


def drive(x):
    return "{vdd}" if x else "0"


def deck(c, title):
    seq = levels()
    t_stop = level_end(len(seq) - 1)
    lines = [
        title,
        f".include {c.header}",
        f".include {c.netlist}",
        f".include {zr.ROOT}/cells/zeboc_core.spice",
        "XCORE vinp vinn vrefp vrefn vdd 0 trk cmpck "
        + " ".join(p.lower() for p in PINS) + " cmpp cmpn zeboc_core",
        "Vdd vdd 0 {vdd}",
        "Vrp vrefp 0 {vrefp}",
        "Vrn vrefn 0 {vrefn}",
        f"Vsp srcp 0 {CM}",
        f"Vsn srcn 0 {CM}",
        "Rsp srcp vinp 50",
        "Rsn srcn vinn 50",
        f"Vtrk trk 0 pwl(0 {{vdd}} {T_TRACK:.4e} {{vdd}} {T_TRACK + T_EDGE:.4e} 0)",
        "Vck cmpck 0 0",
    ]
    for p in PINS:
        pts = [f"0 {drive(SAMPLED[p])}"]
        for i in range(1, len(seq)):
            before, after = seq[i - 1][1][p], seq[i][1][p]
            if before != after:
                t = level_start(i)
                pts.append(f"{t:.4e} {drive(before)} {t + T_EDGE:.4e} {drive(after)}")
        lines.append(f"V{p.lower()} {p.lower()} 0 pwl({' '.join(pts)})")
    lines += [
        f".option reltol={RELTOL} method={METHOD} bypass=1",
        ".control",
        "set num_threads=1",
        "save v(xcore.topp) v(xcore.topn)",
        f"tran 0.2n {t_stop:.4e} 0 {T_MAX:.1e}",
        f"let dvt = @{DELVTO_DEV}[delvto]",
        "echo weights_delvto_v = $&dvt",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DAT} v(xcore.topp) v(xcore.topn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_dat(path):
    if not os.path.exists(path):
        zr.die(f"{path} is missing: ngspice did not write the top plates")
    with open(path) as fh:
        names = [n.lower() for n in fh.readline().split()]
        rows = [[float(x) for x in line.split()] for line in fh if line.strip()]
    want = ["time", "v(xcore.topp)", "v(xcore.topn)"]
    if names != want:
        zr.die(f"{path} has columns {names}, expected {want}")
    if not rows:
        zr.die(f"{path} has no data")
    t = [r[0] for r in rows]
    vd = [r[1] - r[2] for r in rows]
    return t, vd


def interp(t, y, x, i):
    """y at time x, with t[i] <= x <= t[i + 1]."""
    if t[i + 1] == t[i]:
        return y[i]
    return y[i] + (y[i + 1] - y[i]) * (x - t[i]) / (t[i + 1] - t[i])


def mean(t, y, a, b):
    """Time average of y over [a, b] (trapezoids on the simulator's own points)."""
    if a < t[0] or b > t[-1]:
        zr.die(f"the run ({t[0]:.3e} to {t[-1]:.3e} s) does not cover {a:.3e} to {b:.3e} s")
    lo = next(i for i in range(len(t) - 1) if t[i + 1] >= a)
    pts = [(a, interp(t, y, a, lo))]
    i = lo + 1
    while i < len(t) and t[i] < b:
        pts.append((t[i], y[i]))
        i += 1
    pts.append((b, interp(t, y, b, i - 1)))
    area = sum((x1 - x0) * (y0 + y1) / 2 for (x0, y0), (x1, y1) in zip(pts, pts[1:]))
    return area / (b - a)


def measure(c, title="weights: zeboc_core, DC charge steps of each group and offset half"):
    """Simulate and return the figures as a dict (see the module's docstring)."""
    text = zr.run_ngspice(c, deck(c, title), "weights.sp", "weights.log", shared=True)
    m = re.search(r"^weights_delvto_v = (\S+)\s*$", text, re.M)
    if not m:
        zr.die("ngspice printed no delvto for " + DELVTO_DEV)
    try:
        delvto = float(m.group(1))
    except ValueError:
        zr.die(f"unparsed delvto: {m.group(0)}")
    t, vd = read_dat(os.path.join(c.dir, DAT))

    seq = levels()
    value, early = [], []
    for i in range(len(seq)):
        end = level_end(i)
        value.append(mean(t, vd, end - T_WIN, end))
        early.append(mean(t, vd, end - 2 * T_WIN, end - T_WIN))
    index = {name: i for i, (name, _) in enumerate(seq)}

    step, mismatch = {}, {}
    for p in PINS:
        i = index[f"{p} toggled"]
        sign = 1 if SAMPLED[p] == 0 else -1       # step = V(x = 0) - V(x = 1)
        first = sign * (value[i - 1] - value[i])
        second = sign * (value[i + 1] - value[i])
        step[p] = (first + second) / 2
        mismatch[p] = first - second
    total = sum(step[p] for p in GROUP_PINS)
    vref = c.vrefp - c.vrefn
    if not total > 0 or vref <= 0:
        zr.die(f"sum of the twelve steps {total:.6g} V with Vref {vref:.4g} V: no array here")
    code = total / UNITS_SUM                      # one code 2u, V
    swing = value[index["groups 0"]] - value[index["groups 1"]]
    # Settling: each level's last 20 ns mean against the 20 ns before, relative to the step
    # read from it (a pin's three levels, the swing's two; at least one code), ppm; the worst.
    # A dead or reversed group is not refused here: its weight error fails the rows.
    drift = [abs(v - e) for v, e in zip(value, early)]
    settle = max(max(drift[index[f"{p} toggled"] + j] for j in (-1, 0, 1))
                 / max(abs(step[p]), code) for p in PINS)
    settle = 1e6 * max(settle, max(drift[index["groups 0"]:index["groups 1"] + 1])
                       / max(abs(swing), code))
    return {
        "weights": [UNITS_SUM * step[p] / total for p in GROUP_PINS],
        "wa": UNITS_SUM * step["XA"] / total,
        "wb": UNITS_SUM * step["XB"] / total,
        "ct_cu": 2 * vref * UNITS_SUM / total,
        "code_mv": code * 1e3,
        "step_mismatch_units": max(abs(v) for v in mismatch.values()) / code,
        "swing_err_pct": 100 * (swing - total) / total,
        "settle_ppm": settle,
        "held_mv": value[0] * 1e3,
        "delvto_v": delvto,
        "steps_v": step,
    }
