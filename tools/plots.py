"""Makes the datasheet's plots (doc/plots/*.png) from the run folders of a sign-off run
(build/signoff/zeboc/spec/BENCH/CORNER/). Run `make plots` after `make test`; the plots name the
bench and corner they come from, and doc/plots/README.md names the run.

Needs matplotlib (`pip install matplotlib` where it is missing).
"""
import os
import re
import sys

import numpy as np

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    sys.exit("plots.py: matplotlib is missing (pip install matplotlib)")

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import track_post  # noqa: E402

RUN = os.path.join("build", "signoff", "zeboc", "spec")
OUT = os.path.join("doc", "plots")
T_CONV = 1e-6


def load(bench, corner, name):
    path = os.path.join(RUN, bench, corner, name)
    if not os.path.exists(path):
        sys.exit(f"plots.py: {path} is missing: run `make test` first")
    with open(path) as fh:
        names = [n.lower() for n in fh.readline().split()]
    return names, np.loadtxt(path, skiprows=1)


def ramp(corner="tt"):
    log = open(os.path.join(RUN, "adc_ramp", corner, "command.log")).read()
    rows = re.findall(r"# level ([-+0-9.]+) V: DOUT\s+(\d+)", log)
    if len(rows) != 11:
        sys.exit("plots.py: the adc_ramp log has no 11 levels")
    v = np.array([float(a) for a, _ in rows[1:]])
    code = np.array([int(b) for _, b in rows[1:]])
    ramp_sel = np.abs(v) < 0.75
    vr, cr = v[ramp_sel], code[ramp_sel]
    line = cr[0] + (cr[-1] - cr[0]) * (vr - vr[0]) / (vr[-1] - vr[0])
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    a1.plot(v, code, "o-")
    a1.set_ylabel("DOUT (trim words)")
    a1.set_title(f"Whole converter on transistors after trim, adc_ramp at {corner}")
    a1.grid(True)
    a2.stem(vr, cr - line)
    a2.set_ylabel("code - endpoint line (LSB)")
    a2.set_xlabel("differential input (V)")
    a2.set_ylim(-3, 3)
    a2.grid(True)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, f"ramp_{corner}.png"), dpi=80)
    plt.close(fig)


def conversion(corner="tt", n=3):
    names, d = load("adc_ramp", corner, "adc_ramp.dat")
    t = d[:, 0]
    t0 = 187.5e-9 + n * T_CONV
    sel = (t >= t0) & (t <= t0 + T_CONV + 100e-9)
    tt = (t[sel] - t0) * 1e9
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True,
                                 gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(tt, d[sel, 1] * 1e3)
    a1.set_ylabel("TOPP - TOPN (mV)")
    a1.set_ylim(-300, 300)
    a1.set_title(f"One conversion (-0.5 V), adc_ramp at {corner}")
    a1.grid(True)
    for col, label, off in ((2, "CMPCK", 0), (3, "CMPP", 2.2), (4, "TRK", 4.4)):
        a2.plot(tt, d[sel, col] + off, label=label)
    a2.set_yticks([0.9, 3.1, 5.3])
    a2.set_yticklabels(["CMPCK", "CMPP", "TRK"])
    a2.set_xlabel("time from the start of the conversion (ns)")
    a2.grid(True)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, f"conversion_{corner}.png"), dpi=80)
    plt.close(fig)


def settle(corner="ss_cold"):
    names, d = load("dac_settle", corner, "dac_settle.dat")
    t, vd = d[:, 0], d[:, 1]
    lsb = abs(np.interp(210e-9, t, vd) - np.interp(149e-9, t, vd)) / 480
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for t0, label in ((150e-9, "480 group rising"), (212.5e-9, "480 group falling")):
        sel = (t >= t0 - 2e-9) & (t <= t0 + 30e-9)
        final = np.interp(t0 + 60e-9, t, vd)
        ax.plot((t[sel] - t0) * 1e9, (vd[sel] - final) / lsb, label=label)
    ax.axhline(0.25, color="k", lw=0.8, ls="--")
    ax.axhline(-0.25, color="k", lw=0.8, ls="--")
    ax.set_ylim(-3, 3)
    ax.set_xlabel("time from the X edge (ns)")
    ax.set_ylabel("top plate - final (LSB)")
    ax.set_title(f"DAC settling, dac_settle at {corner} (extracted array)")
    ax.legend()
    ax.grid(True)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, f"settle_{corner}.png"), dpi=80)
    plt.close(fig)


def sampler():
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for corner in ("tt", "ss_cold"):
        names, d = load("track", corner, "track.dat")
        t = d[:, names.index("time")]
        vd = d[:, names.index("v(xcore.topp)")] - d[:, names.index("v(xcore.topn)")]
        held = np.array([np.interp(k * T_CONV + track_post.T_READ, t, vd)
                         for k in range(track_post.FIRST_SINE,
                                        track_post.FIRST_SINE + track_post.N_SINE)])
        spec = np.abs(np.fft.rfft(held))
        db = 20 * np.log10(np.maximum(spec, 1e-12) / spec.max())
        ax.plot(np.arange(len(db)), db, "o-", ms=3, label=corner)
    ax.set_xlabel(f"bin ({track_post.N_SINE} held samples, signal in bin {track_post.CYCLES})")
    ax.set_ylabel("dB below the signal")
    ax.set_ylim(-110, 5)
    ax.set_title("Sampler: held top-plate difference, -1 dBFS sine")
    ax.legend()
    ax.grid(True)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "sampler_spectrum.png"), dpi=80)
    plt.close(fig)


def worst_corner(figure, lowest=True):
    """The corner (no draws) with the worst value of a model figure, read from the model
    bench's run logs (a corner where the trim script refused the part has no such figure)."""
    vals = {}
    for corner in ("tt", "ss_cold", "ss_hot", "ff_hot"):
        path = os.path.join(RUN, "model", corner, "command.log")
        if not os.path.exists(path):
            sys.exit(f"plots.py: {path} is missing: run `make test` first")
        m = re.search(rf"^{figure} = (\S+)", open(path).read(), re.M)
        if m:
            vals[corner] = float(m.group(1))
    if not vals:
        sys.exit(f"plots.py: no model run printed {figure}")
    return (min if lowest else max)(vals, key=vals.get)


def codes(bench, corner, name):
    path = os.path.join(RUN, bench, corner, name)
    if not os.path.exists(path):
        sys.exit(f"plots.py: {path} is missing: run `make test` first")
    return np.loadtxt(path, comments="#").astype(int)


def model_spectrum():
    corner = worst_corner("sndr_db")
    x = codes("model", corner, "model_sine.dat").astype(float)
    spec = np.abs(np.fft.rfft(x)) ** 2
    spec[1:-1] *= 2
    k = int(np.argmax(spec[1:])) + 1
    db = 10 * np.log10(np.maximum(spec, 1e-30) / spec[k])
    sndr = 10 * np.log10(spec[k] / (spec[1:].sum() - spec[k]))
    f = np.arange(len(spec)) / len(x) * 1e3     # kHz at 1 MS/s
    fig, ax = plt.subplots(figsize=(7, 3.8))
    ax.plot(f[1:], db[1:], lw=0.7)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("dB below the signal")
    ax.set_ylim(-130, 5)
    ax.set_title(f"Model after trim, 4096-point sine at 489.99 kHz, -1 dBFS, {corner} "
                 f"(worst corner): SNDR {sndr:.2f} dB")
    ax.title.set_fontsize(9)
    ax.grid(True)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "model_spectrum.png"), dpi=80)
    plt.close(fig)


def model_linearity():
    corner = worst_corner("dnl_lsb", lowest=False)
    x = codes("model", corner, "model_density.dat")
    h = np.bincount(x, minlength=1024)[:1024].astype(float)
    dnl = h[1:1023] / h[1:1023].mean() - 1.0
    inl = np.cumsum(dnl)
    inl = inl - np.linspace(inl[0], inl[-1], inl.size)
    c = np.arange(1, 1023)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    a1.plot(c, dnl, lw=0.6)
    a1.set_ylabel("DNL (LSB)")
    a1.set_title(f"Model after trim, code density (end codes excluded), {corner} (worst DNL)")
    a1.title.set_fontsize(9)
    a1.grid(True)
    a2.plot(c, inl, lw=0.6)
    a2.set_ylabel("INL (LSB)")
    a2.set_xlabel("code")
    a2.grid(True)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, "model_dnl_inl.png"), dpi=80)
    plt.close(fig)


def wake(corner="ss_cold"):
    names, d = load("wake", corner, "wake.dat")
    t = d[:, 0] * 1e6
    fig, ax = plt.subplots(figsize=(7, 3))
    for col, label, off in ((2, "PD", 4.4), (3, "TRK", 2.2), (1, "VALID", 0.0)):
        ax.plot(t, d[:, col] + off, lw=0.7, label=label)
    ax.set_yticks([0.8, 3.0, 5.2])
    ax.set_yticklabels(["VALID", "TRK", "PD"])
    ax.set_xlabel("time (us)")
    ax.set_title(f"Wake sequence on transistors, wake bench at {corner}")
    ax.grid(True)
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, f"wake_{corner}.png"), dpi=80)
    plt.close(fig)


def main():
    os.makedirs(OUT, exist_ok=True)
    ramp()
    conversion()
    settle()
    sampler()
    model_spectrum()
    model_linearity()
    wake()
    print(f"plots written to {OUT}")


if __name__ == "__main__":
    main()
