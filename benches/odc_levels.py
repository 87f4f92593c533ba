"""odc_levels: the logic's trim mode on transistors (design review, finding F9). The whole
converter (zeboc_core on transistors, the logic in d_cosim with TRIM = 1) converts a few of the
8-level ramp's levels in trim mode: each held sample twice, with +63.5 units injected (XA = 0,
POL = 1; P's half A has 63 units, N's 64) and then -64 units (XB = 1, POL = 0), 32 cycles a
sample (architecture, section 3).
For each level, D+ - D- (the raw decisions of the two conversions, each summed with the nominal
unit weights) is compared with the same difference from the real-number model run on
parameters measured by this bench on the same zeboc_core netlist and mismatch draw
(benches/core_params.py), model noise off. The two agree only if the trim mode injects the
right charge with the right sign in both halves on transistors as the model's equations say.

Simulated on transistors: power-down for 100 ns, release, one warm-up sample at 0 V, then the
levels below, one sample (two conversions) each: about 10.3 us of transient in one ngspice run
at one thread, maximum time step T_MAX = 0.5 ns (as adc_ramp, whose DC levels it shares).
Plus the parameter decks (core_params, without the harmonics deck) and one model run.

Prints: odc_delta_err_lsb (largest |(D+ - D-) on transistors - (D+ - D-) on the model| over the
levels, in units of one code), delta_mean_lsb (the transistors' mean D+ - D-), and each level's
codes as comments. Exits non-zero when a simulation fails, a code is missing, POL does not
alternate 1, 0 with both codes of a pair from one sample, or the two runs' mismatch draws differ
(delvto of the core's TRKB inverter NMOS, design review F2).
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core_params  # noqa: E402
import zeboc_model as zm  # noqa: E402
import zeboc_run as zr  # noqa: E402

LEVELS = [-0.7, -0.3, 0.1, 0.5]        # a few of the 8-level ramp's levels, V differential
ALL = [0.0] + LEVELS                   # the first sample is the warm-up
T_SAMPLE = 32 * zr.T_CLK               # trim mode: 32 cycles a held sample
T_MAX = 0.5e-9


def transistor_codes(c):
    zr.compile_logic(c.dir, trim_mode=1)
    # each level's sample: two conversions from t_first + n*T_SAMPLE; the input moves in the
    # previous sample's "-" conversion (zeboc_run.level_deck)
    t_first = zr.first_sample_start()
    deck = zr.level_deck(
        c, "odc_levels: whole converter in trim mode, a few ramp levels", ALL, T_SAMPLE, T_MAX,
        save=["v(valid)", "v(trk)", "v(xadc.xcore.topp)", "v(xadc.xcore.topn)", "v(xadc.cmpck)",
              "v(xadc.xa)", "v(xadc.xb)"],
        dat="odc_levels.dat",
        vectors=["v(xadc.xcore.topp)-v(xadc.xcore.topn)", "v(xadc.cmpck)", "v(trk)",
                 "v(xadc.xa)", "v(xadc.xb)", "v(valid)"],
        tag="odc")
    text = zr.run_ngspice(c, deck, "odc_levels.sp", "odc_levels.log")
    m = re.search(r"^odc_delvto_v = (\S+)\s*$", text, re.M)
    if not m:
        zr.die("ngspice printed no delvto for " + zr.DELVTO_DEV)
    codes = zr.parse_codes(text)
    if len(codes) != 2 * len(ALL):
        zr.die(f"expected {2 * len(ALL)} codes (two a sample), the logic printed {len(codes)}")
    pairs = []
    for n in range(len(ALL)):
        plus, minus = codes[2 * n], codes[2 * n + 1]
        if (plus["pol"], minus["pol"]) != (1, 0):
            zr.die(f"sample {n}: POL {plus['pol']}, {minus['pol']}, expected 1 then 0")
        if abs(plus["t_sample"] - minus["t_sample"]) > 1e-12:
            zr.die(f"sample {n}: the two codes come from different samples")
        start = t_first + n * T_SAMPLE
        if not start + 3.0 * zr.T_CLK < plus["t_sample"] < start + 4.0 * zr.T_CLK:
            zr.die(f"sample {n} taken at {plus['t_sample']*1e9:.1f} ns, expected about "
                   f"{(start + 3.5 * zr.T_CLK)*1e9:.1f} ns")
        pairs.append((plus, minus))
    return pairs[1:], float(m.group(1))


def main():
    c = zr.Corner()
    zm.configure(build_dir=os.path.join(zr.ROOT, "build", "model"))
    params = core_params.measure(c, harmonics=False)
    pairs, delvto = transistor_codes(c)
    print(f"delvto_tran_v = {delvto:.6e}")
    print(f"delvto_params_v = {params['delvto']:.6e}")
    if delvto != params["delvto"]:
        zr.die(f"the mismatch draws differ: delvto {delvto:.6e} V in the transistor run, "
               f"{params['delvto']:.6e} V in the parameter decks (design review F2)")
    mp = zm.from_core(params, harmonics=False)
    mc = zm.convert(c.dir, dict(mp, noise=0), zm.NOMINAL_WORDS, ("levels", LEVELS), trim_mode=1,
                    tag="odc_model")
    model = [(mc[2 * i]["d"], mc[2 * i + 1]["d"]) for i in range(len(LEVELS))]
    if any((mc[2 * i]["pol"], mc[2 * i + 1]["pol"]) != (1, 0) for i in range(len(LEVELS))):
        zr.die("the model's trim-mode codes do not alternate POL 1, 0")
    errs, deltas = [], []
    for v, (plus, minus), (mp, mm) in zip(LEVELS, pairs, model):
        dt = zr.raw_sum(plus["d"]) - zr.raw_sum(minus["d"])
        dm = zr.raw_sum(mp) - zr.raw_sum(mm)
        deltas.append(dt)
        errs.append(abs(dt - dm))
        print(f"# level {v:+.2f} V: transistors D+ {zr.raw_sum(plus['d']):4d} D- "
              f"{zr.raw_sum(minus['d']):4d} delta {dt:4d}; model D+ {zr.raw_sum(mp):4d} "
              f"D- {zr.raw_sum(mm):4d} delta {dm:4d}")
    print(f"odc_delta_err_lsb = {max(errs):.3f}")
    print(f"delta_mean_lsb = {sum(deltas) / len(deltas):.3f}")


if __name__ == "__main__":
    main()
