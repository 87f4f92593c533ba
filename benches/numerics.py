# ---------------------------------------------------------------------------------------------
# numerics.py: converter deck settings against tight tolerances, moving input
# ---------------------------------------------------------------------------------------------
import math
import os
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core_params as cp  # noqa: E402
import weights_meas as wm  # noqa: E402
import zeboc_run as zr  # noqa: E402
from adc_ramp import T_MAX  # noqa: E402

# Input: -1 dBFS sine near Nyquist, 7 cycles in 16 conversions (every sample at its own phase)
F_IN = 7 / 16 / zr.T_CONV           # 437.5 kHz
A_PEAK = 0.713                       # V peak differential
N_CONV = 16                          # compared conversions; the first tracks from the operating point

# Conversion timing (ZEBOC architecture, section 3)
T = zr.T_CLK
T_TRK = 3.5 * T                      # TRK falls: the sample
T_EDGE = 0.2e-9                      # edges of TRK, CMPCK and X, as the logic's bridges make them
T_SAMPLE_READ = T_TRK + 25e-9        # held sample, before trial 1
T_DECISION_READ = T / 2 - 1e-9       # in each decision cycle, just before CMPCK would rise
CODE_V = 2 * 1.0 / 1220              # one code 2u at tt (Ct/Cu about 1220), for the search only
LSB = 1.6 / 1024                     # V, the specification's LSB of input
SETTINGS = {
    "bench":     "",                               # the whole-converter decks' own options
    "reference": ".option reltol=1e-5 bypass=0",
}

TOP = ["v(xcore.topp)", "v(xcore.topn)"]


def search(v_sample):
    """Decisions of an ideal search on the held sample: trial k keeps its group while the top
    plates would still be above each other (units set beyond the sampled state's 516)."""
    target = sum(zr.UNITS) / 2 + v_sample / CODE_V
    kept, decisions = 0, []
    for w in zr.UNITS:
        d = int(kept + w < target)
        kept += d * w
        decisions.append(d)
    return decisions


def schedules():
    """PWL points of every X pin over N_CONV open-loop conversions: the sampled state while
    tracking, then the trials of the search on each sample."""
    t_conv = zr.T_CONV
    points = {p: [(0.0, wm.SAMPLED[p])] for p in wm.GROUP_PINS}

    def step(pts, t, level):
        if pts[-1][1] != level:
            pts += [(t, pts[-1][1]), (t + T_EDGE, level)]

    for n in range(N_CONV):
        start = n * t_conv
        t_s = start + T_TRK
        v_s = A_PEAK * math.sin(2 * math.pi * F_IN * t_s)
        decisions = search(v_s)
        word = [0] * 12
        for k in range(12):
            word[k] = 1
            t_trial = start + (4 + k) * T
            for j, pin in enumerate(wm.GROUP_PINS):
                step(points[pin], t_trial, word[j])
            word[k] = decisions[k]
        for pin in wm.GROUP_PINS:
            step(points[pin], start + t_conv, wm.SAMPLED[pin])
    return points


def deck(c, name):
    """The core converting open loop: the sine through 50 ohm a side, TRK with the conversion's
    timing, each X pin from the schedules, no comparator feedback, so both settings see the
    same stimulus."""
    t_stop = N_CONV * zr.T_CONV
    amp = A_PEAK / 2
    points = schedules()
    driven = {f"v{p.lower()}" for p in wm.GROUP_PINS}
    lines = [line for line in cp.head(c, f"numerics: zeboc_core converting a {F_IN / 1e3:.1f} "
                                         f"kHz sine open loop ({name})")
             if line.split()[0].lower() not in driven]

    def pwl(pts):
        return "pwl(" + " ".join(f"{t:.6e} {{vdd*{v}}}" for t, v in pts) + ")"

    lines += [SETTINGS[name]]
    lines += [f"V{p.lower()} {p.lower()} 0 {pwl(points[p])}" for p in wm.GROUP_PINS]
    lines += [
        f"Vtrk trk 0 pulse({{vdd}} 0 {T_TRK - T_EDGE / 2:.5e} {T_EDGE:.1e} {T_EDGE:.1e} "
        f"{zr.T_CONV - T_TRK - T_EDGE:.5e} {zr.T_CONV:.1e})",
        # Comparator held in reset: its evaluations doubled the reference's CPU time and moved
        # no read by more than 0.035 LSB between the two settings (Design failures, note 27)
        "Vck cmpck 0 0",
        f"Vsp srcp 0 sin({zr.CM} {amp} {F_IN:.6e})",
        f"Vsn srcn 0 sin({zr.CM} {-amp} {F_IN:.6e})",
        "Rsp srcp vinp 50",
        "Rsn srcn vinn 50",
    ]
    lines += cp.control(TOP, [f"tran 0.1n {t_stop:.4e} 0 {T_MAX:.1e}"]
                        + cp.wrdata(f"{name}.dat", TOP))
    return "\n".join(lines) + "\n"


def read_instants():
    """Held sample and the twelve decision instants of every conversion."""
    out = []
    for n in range(N_CONV):
        start = n * zr.T_CONV
        out.append(start + T_SAMPLE_READ)
        out += [start + (4 + k) * T + T_DECISION_READ for k in range(12)]
    return np.array(out)


def run(c, name):
    """Top-plate difference at every read instant and the run's CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    zr.run_ngspice(c, deck(c, name), f"{name}.sp", f"{name}.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    data = np.loadtxt(os.path.join(c.dir, f"{name}.dat"), skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3:
        zr.die(f"{name}.dat: unexpected columns")
    time, diff = data[:, 0], data[:, 1] - data[:, 2]
    t_read = read_instants()
    if time[-1] < t_read[-1]:
        zr.die(f"{name}: the transient stopped at {time[-1] * 1e6:.3f} us")
    return np.interp(t_read, time, diff), cpu


def main():
    c = zr.Corner()
    bench, cpu_bench = run(c, "bench")
    ref, cpu_ref = run(c, "reference")

    # Worst read of each conversion
    err = np.abs(bench - ref) / LSB
    per_conv = err.reshape(N_CONV, 13)
    for n, row in enumerate(per_conv):
        k = int(np.argmax(row))
        where = "sample" if k == 0 else f"decision {k - 1}"
        print(f"# conversion {n:2d}: held {bench[13 * n] * 1e3:9.4f} mV, largest "
              f"difference {row[k]:.4f} LSB at the {where}")
    print(f"# CPU seconds: bench settings {cpu_bench:.1f}, reference {cpu_ref:.1f}")
    print(f"held_diff_lsb = {err.max():.4f}")
    print(f"held_diff_sample_lsb = {per_conv[:, 0].max():.4f}")
    print(f"held_diff_rms_lsb = {np.sqrt(np.mean(err ** 2)):.4f}")
    residue = np.abs(ref.reshape(N_CONV, 13)[:, -1]) / LSB
    print(f"last_residue_lsb = {residue.max():.3f}")


if __name__ == "__main__":
    main()
