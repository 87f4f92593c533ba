"""adc_ramp: the whole converter on transistors (zeboc_core) with its logic in d_cosim,
converting the 8-level ramp (-0.7, -0.5, ..., +0.7 V differential) and the two ends +-0.8 V,
one conversion a level, each after the input has settled, with trim words from the trim script
run on the model at the same corner and mismatch draw (specification, Part 2: rows inl and
model_agreement). Input common mode 0.9 V, each input through 50 ohm.

1. Parameters of the model, measured by this run on the same zeboc_core netlist, instance order
   and seed as its transistor run (benches/core_params.py without the harmonics deck: the ramp
   is DC; design review F1, F2).
2. The ODC trim ramp on the model (noise on), the production trim script: twelve words.
3. The model at the same levels with those words, noise off.
4. The transistor run with those words compiled into the logic.

Transistor run: power-down for 100 ns, release, one warm-up conversion at 0 V, then the 10
levels: about 11.3 us of transient in one ngspice run (one thread), maximum time step
T_MAX = 0.5 ns. At a mismatch draw the two ends +-0.8 V are left out (9.3 us): they serve only
range_ok, a row judged at the corners, where the range moves with the cap corners; mismatch
moves it by nothing that shows (Ct/Cu 1220.03 to 1220.18 over the 30 draws at tt against
1220.09 at tt, the model bench in bash .ci/run on a clean clone of commit 2126be6).
Before and after (signoff sim signoff/zeboc.toml adc_ramp --corner tt --samples 0 -j 1, extracted
array, on the tree of the commit that sets it, the machine shared with other runs):
  0.1 ns: 13.4 CPU-minutes; 0.5 ns: 4.3 CPU-minutes. The codes agree at 8 of the 11 levels and
  differ by one code at 0 V and +-0.1 V, which lie within a fraction of a code of a threshold
  (offset -0.5 code): inl_untrimmed_lsb 0.571 at 0.1 ns, 0.429 at 0.5 ns. A DC level does not
  care where its sample instant falls, which moves by up to 0.4 ns at 0.5 ns; a sine would.
  1 ns (tt, commit 2400a3f): inl_lsb 3.000 and model_err_lsb 2.000 against 0.857 and 1.000, and
  more CPU (393 against 326 s), the steps rejected at the comparator's regeneration: not used.
  Device bypass (`.option bypass=1` in zeboc_run.deck_head), on commit 2126be6 with only these settings changed, side by side with the commit's own run on the same machine load: the codes of 8 of
  the 11 levels the same, three one code apart (-0.8, -0.7 and -0.5 V, each within a code of a
  threshold), inl_lsb 1.000 against 0.857, model_err_lsb 1.000 for both; 269 against 299 s of
  CPU for the whole command. KLU (the default solver's codes within a code) took more CPU.

Prints:
  inl_lsb            largest distance of a ramp level's corrected code (trimmed words) from the
                     line through the codes of the first and last levels
  model_err_lsb      largest |transistor code - model code| over the 8 ramp levels, same words,
                     model noise off
  inl_untrimmed_lsb  inl_lsb for nominal words (16 w), the codes recomputed from the raw
                     decisions D of the same run (the words change only the correction, not the
                     search): the project's row `convert`
  range_ok           1 when -0.8 V and +0.8 V convert unsaturated and in order (trimmed codes);
                     at the corners only
  lsb_mv, offset_lsb one code (from the +-0.7 V codes) and the 0 V-interpolated code against 512
  delvto_tran_v, delvto_params_v   the delvto of the core's TRKB inverter NMOS in the transistor run
                     and in the parameter decks (F2); the bench fails if they differ
and each level's codes as comments. When the trim script refuses the part (a refusal rule of
trim/README.md), the transistors convert with nominal words, the refusal is printed as a
comment, and inl_lsb and model_err_lsb are not printed (their rows fail as not measured).
Writes adc_ramp.dat (top-plate difference, CMPCK, CMPP,
TRK, VALID) in the run folder for the datasheet's plots.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core_params  # noqa: E402
import zeboc_model as zm  # noqa: E402
import zeboc_run as zr  # noqa: E402

RAMP = [-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7]
ENDS = [-0.8, 0.8]
LEVELS = [0.0, ENDS[0]] + RAMP + [ENDS[1]]    # at a corner; the first is the warm-up conversion
LEVELS_DRAW = [0.0] + RAMP                    # at a mismatch draw (see the header)
T_MAX = 0.5e-9     # maximum time step (see the header)
TRIM_SEED = 101    # noise seed of the model's trim ramp, fixed


def is_draw(c):
    """True at a mismatch draw: signoff's header switches the kit's mismatch on."""
    text = open(c.header).read()
    return re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", text, re.M | re.I) is not None


def main():
    c = zr.Corner()
    levels = LEVELS_DRAW if is_draw(c) else LEVELS
    zm.configure(build_dir=os.path.join(zr.ROOT, "build", "model"))
    params = core_params.measure(c, harmonics=False)
    mp = zm.from_core(params, harmonics=False)
    rec = os.path.join(c.dir, "odc.rec")
    zm.odc_record(c.dir, dict(mp, noise=1), rec, seed=TRIM_SEED)
    words, delta, resid = zm.trim_report(c.dir, rec, refusal_ok=True)
    refused = words is None
    if refused:
        # The production trim refused the part: the transistors convert with nominal words,
        # for the untrimmed figures; inl_lsb and model_err_lsb are not printed (their rows fail
        # as not measured).
        for m in delta:
            print(f"# {m}")
        words = list(zr.NOMINAL_WORDS)
    model_codes = zm.run_levels(c.dir, mp, words, levels[1:], noise=False)
    codes, delvto = transistor_codes(c, words, levels)
    print(f"delvto_tran_v = {delvto:.6e}")
    print(f"delvto_params_v = {params['delvto']:.6e}")
    if delvto != params["delvto"]:
        zr.die(f"the mismatch draws differ: delvto {delvto:.6e} V in the transistor run, "
               f"{params['delvto']:.6e} V in the parameter decks (design review F2)")

    untrimmed = [dout_from_d(code["d"], zr.NOMINAL_WORDS) for code in codes]
    for n, (code, v) in enumerate(zip(codes, levels)):
        model = f"  model {model_codes[n - 1]:4d}" if n else ""
        print(f"# level {v:+.2f} V: DOUT {code['dout']:4d}  D {zr.raw_sum(code['d']):4d}  "
              f"nominal words {untrimmed[n]:4d}{model}  (sampled at {code['t_sample']*1e9:.1f} ns)")
    if refused:
        print("# the trim script refused the part: nominal words, no figures after trim")
    else:
        print("# trim words: " + " ".join(str(w) for w in words)
              + f" (delta {delta:.3f}, residual {resid:.3f} LSB)")
    by_level = {v: n for n, v in enumerate(levels) if n}
    trimmed = [codes[by_level[v]]["dout"] for v in RAMP]
    nominal = [untrimmed[by_level[v]] for v in RAMP]
    modelled = [model_codes[by_level[v] - 1] for v in RAMP]
    inl, slope, offset = endpoint_inl(trimmed)
    inl_u, _, _ = endpoint_inl(nominal)
    if not refused:
        print(f"inl_lsb = {inl:.3f}")
        print(f"model_err_lsb = {max(abs(a - b) for a, b in zip(trimmed, modelled)):.3f}")
    print(f"inl_untrimmed_lsb = {inl_u:.3f}")
    if levels is LEVELS:
        lo, hi = codes[by_level[ENDS[0]]], codes[by_level[ENDS[1]]]
        range_ok = int(0 < zr.raw_sum(lo["d"]) < zr.raw_sum(hi["d"]) < 1032
                       and 0 < lo["dout"] < trimmed[0] and trimmed[-1] < hi["dout"] < 1023)
        print(f"range_ok = {range_ok}")
    else:
        print("# a mismatch draw: the ends +-0.8 V are converted at the corners only (range_ok)")
    print(f"lsb_mv = {1e3 / slope if slope > 0 else float('nan'):.4f}")
    print(f"offset_lsb = {offset:.2f}")


def endpoint_inl(ramp_codes):
    """Largest distance of the ramp's codes from the line through the first and last; the
    line's slope (codes a volt) and its 0 V code against 512."""
    c0, c1 = ramp_codes[0], ramp_codes[-1]
    slope = (c1 - c0) / (RAMP[-1] - RAMP[0])
    inl = max(abs(code - (c0 + slope * (v - RAMP[0]))) for v, code in zip(RAMP, ramp_codes))
    return inl, slope, (c0 + slope * (0.0 - RAMP[0])) - 512


def dout_from_d(d, words):
    """The logic's correction (architecture section 1): DOUT = clamp(((S + 8) >> 4) - 4, 0,
    1023), S = sum of d_k W_k, D[11 - k] = d_k."""
    s = sum(w for k, w in enumerate(words) if (d >> (11 - k)) & 1)
    return min(max(((min(s, (1 << 18) - 1) + 8) >> 4) - 4, 0), 1023)


def transistor_codes(c, words, levels):
    """The transistor run with the words compiled into the logic; its codes (one a level, the
    warm-up first) and the delvto of the core's TRKB inverter NMOS."""
    zr.compile_logic(c.dir, words=words)
    # Conversion n tracks from t_first + n*T_CONV for 3.5 T_CLK; its level is applied in the
    # previous conversion's hold phase (zeboc_run.level_deck). t_first is checked below against
    # the sample times the logic reports.
    t_first = zr.first_sample_start()
    deck = zr.level_deck(
        c, "adc_ramp: whole converter, 8-level ramp and +-0.8 V", levels, zr.T_CONV, T_MAX,
        save=["v(valid)", "v(trk)", "v(xadc.xcore.topp)", "v(xadc.xcore.topn)", "v(xadc.cmpck)",
              "v(xadc.cmpp)"],
        # a few nodes for the datasheet's conversion plot (tools/plots.py)
        dat="adc_ramp.dat",
        vectors=["v(xadc.xcore.topp)-v(xadc.xcore.topn)", "v(xadc.cmpck)", "v(xadc.cmpp)",
                 "v(trk)", "v(valid)"],
        tag="adc_ramp")
    text = zr.run_ngspice(c, deck, "adc_ramp.sp", "adc_ramp.log")
    m = re.search(r"^adc_ramp_delvto_v = (\S+)\s*$", text, re.M)
    if not m:
        zr.die("ngspice printed no delvto for " + zr.DELVTO_DEV)
    codes = zr.parse_codes(text)
    if len(codes) != len(levels):
        zr.die(f"expected {len(levels)} codes, the logic printed {len(codes)}")
    # Each code's sample must fall in its own level's settled window.
    for n, code in enumerate(codes):
        start = t_first + n * zr.T_CONV
        if not start + 3.0 * zr.T_CLK < code["t_sample"] < start + 4.0 * zr.T_CLK:
            zr.die(f"conversion {n} sampled at {code['t_sample']*1e9:.1f} ns, "
                   f"expected about {(start + 3.5 * zr.T_CLK)*1e9:.1f} ns")
    return codes, float(m.group(1))


if __name__ == "__main__":
    main()
