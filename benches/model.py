# ---------------------------------------------------------------------------------------------
# model.py: the model bench, trimmed by script and engine
# ---------------------------------------------------------------------------------------------
"""model: the SNDR row and the stretch rows on the real-number model (specification, Part 2;
architecture, section 5). Cells: zeboc_tg, zeboc_cdac (extracted), zeboc_drv, zeboc_cmp, through
zeboc_core.

1. Parameters, measured by this run on the same zeboc_core netlist, instance order and mismatch
   draw as the transistor benches at this corner and sample (design review F1, F2):
   benches/core_params.py: Ct/Cu and each weight from DC charge steps (the weights bench's code,
   benches/weights_meas.py), the hold step's gain and offset, the comparator's offset by a
   search, the comparator's and the sampling noise from .noise, and the sampler's harmonics at
   490 kHz from held samples of a sine (the track bench's method, made short; R3).
2. The ODC trim ramp on the model (zeboc_sar in trim mode with zeboc_core_rnm, noise on, 4000
   held samples over +-0.7 V), the production trim script on its record: twelve words.
3. With those words: the coherent sine (4096 samples, 2007 cycles, 489.99 kHz, -1 dBFS, noise
   and the sampler's harmonics on): sndr_db, sfdr_db, enob; the code-density ramp (64 hits a
   code on average, 5 % beyond the converter's own range, noise on): dnl_lsb (end codes
   excluded), missing_codes (codes 1..1022 never hit, review F5).
4. Before trim (specification, Part 2): the same sine with nominal words, sndr_untrimmed_db;
   the comparator offset; each weight's error against its nominal.
5. The trim engine on chip (architecture, section 8): zeboc_trim in the model, trim mode with
   LEARN = 1, noise on, a triangle over +-0.7 V (16 sweeps) until TDONE, 32768 used pairs:
   engine_tfail; words 0 to 9 and word 10 against the model's weights,
   engine_words_err_max_units and engine_word10_err_units; the sine with the learned words,
   sndr_engine_db.
6. Only at tt with no mismatch draw, a synthetic part (design review R9): the model's
   parameters with the weight errors of tests/cases/synthetic_part.txt (about +-2 % on
   decisions 0 to 10). The sine and the code-density ramp with nominal words, with the trim
   script's words and with the engine's: synthetic_sndr_{untrimmed,script,engine}_db,
   synthetic_dnl_{untrimmed,script,engine}_lsb; each trim's words against the synthetic
   weights.

Simulated: the parameter decks (benches/core_params.py's header gives their lengths and times)
and about 152 000 model conversions, 82 000 of them before the learn (Verilator; the model is
built once from its sources by `make model` into build/model, or by the first run that needs
it); at tt with no draw about 300 000 more for the synthetic part. Model CPU, one core: about
3 s the learn and 15 s the synthetic part (nominal parameters, tests outside signoff).

Prints, besides the figures above: the parameters it used, among them ct_cu, hold_gain,
hold_offset_mv, cmp_offset_mv, cmp_noise_mv, samp_noise_mv, sampler_hd2_dbc, sampler_hd3_dbc
(F1, F10, R3), delvto_v (F2), werr_K_units and werr_max_pct, wa_units, wb_units, and
the trim script's delta and residual. Exits non-zero when a simulation fails, the trim script
faults, the learn does not end as the engine must (TDONE within 64 edges of the 32768th used
pair, the words frozen after it), or a line is missing. When the trim script refuses the
part (a refusal rule of trim/README.md), the figures before trim are printed, the ones after
trim are not (their rows fail as not measured), and the refusal is printed as a comment; the
same holds for the engine's figures when it refuses (TFAIL = 1).

Word errors are in units of the model's weights scaled as the trim solves them, w0..w10
summing to 1031 and w11 = 1: the definition of the trim tests and the engine bench
(benches/zeboc_model.py, true_words).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core_params  # noqa: E402
import zeboc_model as zm  # noqa: E402
import zeboc_run as zr  # noqa: E402

TRIM_SEED = 101          # noise seeds of the model runs, fixed
SINE_SEED = 202
DENSITY_SEED = 303
LEARN_SEED = 404
SYNTHETIC_PART = os.path.join(zr.ROOT, "tests", "cases", "synthetic_part.txt")


def main():
    c = zr.Corner()
    zm.configure(build_dir=os.path.join(zr.ROOT, "build", "model"))
    p = core_params.measure(c, harmonics=True)
    mp = zm.from_core(p, harmonics=False)          # slow ramps: no 490 kHz sampler terms
    ms = zm.from_core(p, harmonics=True)           # the sine: the sampler's terms on

    # Before trim (specification, Part 2): the parameters, each weight's error, the comparator's
    # offset, and the sine with nominal words. Printed before the trim, so that they stand
    # when the trim script refuses the part.
    core_params.print_figures(p)
    su = zm.sine(c.dir, dict(ms, seed=SINE_SEED), zm.NOMINAL_WORDS, noise=True,
                 tag="sine_untrimmed")
    print(f"sndr_untrimmed_db = {zm.sndr_db(su):.3f}")
    print(f"sfdr_untrimmed_db = {zm.sfdr_db(su):.3f}")

    script_trim(c, p, mp, ms)
    engine_trim(c, mp, ms)
    if c.name == "tt" and not c.seed:
        synthetic(c, mp, ms)

    print("# model runs: tag, codes, CPU s")
    for tag, n, _sim_s, cpu in zm.RUNS:
        print(f"#   {tag:28s} {n:7d} {cpu:7.2f}")


def script_trim(c, p, mp, ms):
    """The production trim: the ODC record, the script, and the figures after trim."""
    rec = os.path.join(c.dir, "odc.rec")
    zm.odc_record(c.dir, dict(mp, noise=1), rec, seed=TRIM_SEED)
    words, delta, resid = zm.trim_report(c.dir, rec, refusal_ok=True)
    if words is None:
        # The production trim refused this part: no words, so no figure after trim. The rows
        # that need them (sndr, dnl, sfdr, codes_hit) get no value here and fail as such.
        for m in delta:
            print(f"# {m}")
        print("# the trim script refused the part: no figures after trim")
        return

    s = zm.sine(c.dir, dict(ms, seed=SINE_SEED), words, noise=True, tag="sine")
    d = zm.density(c.dir, dict(mp, seed=DENSITY_SEED), words, tag="density")
    zm.write_codes(os.path.join(c.dir, "model_sine.dat"), s)
    zm.write_codes(os.path.join(c.dir, "model_density.dat"), d)
    for k, w in enumerate(words):
        print(f"# word {k:2d}: {w:5d} (nominal {zm.NOMINAL_WORDS[k]:5d}); measured weight "
              f"{p['weights'][k]:9.4f} units")
    print(f"trim_delta_lsb = {delta:.4f}")
    print(f"trim_residual_lsb = {resid:.4f}")
    print(f"sndr_db = {zm.sndr_db(s):.3f}")
    print(f"sfdr_db = {zm.sfdr_db(s):.3f}")
    print(f"enob = {zm.enob(s):.4f}")
    print(f"dnl_lsb = {zm.dnl_lsb(d):.4f}")
    print(f"missing_codes = {zm.missing_codes(d)}")


def engine_trim(c, mp, ms):
    """The trim engine on chip: the learn, its words against the model's weights, and the sine
    with them."""
    le = zm.learn(c.dir, dict(mp, noise=1), seed=LEARN_SEED, tag="learn")
    print(f"# engine: TDONE {le['latency']:.0f} edges after the 32768th used pair, in held "
          f"sample {le['samples']} of the triangle")
    print(f"engine_tfail = {le['tfail']}")
    if le["tfail"]:
        # WL shows the nominal words: the rows on the learned words get no value and fail
        print("# the trim engine refused the part (TFAIL = 1): no figures with learned words")
        return

    truth = zm.true_words(mp)
    err = zm.word_errors(le["words"], mp)
    for k, w in enumerate(le["words"]):
        print(f"# engine word {k:2d}: {w:5d}; 16 x weight {16 * truth[k]:10.3f}")
    s = zm.sine(c.dir, dict(ms, seed=SINE_SEED), le["words"], noise=True, tag="sine_engine")
    print(f"engine_words_err_max_units = {max(abs(e) for e in err[:10]):.4f}")
    print(f"engine_word10_err_units = {abs(err[10]):.4f}")
    print(f"sndr_engine_db = {zm.sndr_db(s):.3f}")


def read_synthetic_part(path=SYNTHETIC_PART):
    """The synthetic part's fractional weight errors of decisions 0 to 10."""
    errs = {}
    for line in open(path):
        if line.startswith("#") or not line.strip():
            continue
        f = line.split()
        if len(f) != 2:
            zr.die(f"{path}: unparsed line {line!r}")
        errs[int(f[0])] = float(f[1])
    if sorted(errs) != list(range(11)):
        zr.die(f"{path}: decisions {sorted(errs)}, expected 0 to 10")
    return [errs[k] for k in range(11)]


def synthetic(c, mp, ms):
    """Design review R9: the model at tt with about +-2 % weight errors, before trim, with the
    trim script's words and with the engine's."""
    errs = read_synthetic_part()
    sp, ss = dict(mp), dict(ms)
    for k, e in enumerate(errs):
        sp[f"w{k}"] = mp[f"w{k}"] * (1.0 + e)
        ss[f"w{k}"] = ms[f"w{k}"] * (1.0 + e)
    truth = zm.true_words(sp)
    print("# synthetic part: tt weights times 1 + error (tests/cases/synthetic_part.txt): "
          + " ".join(f"{sp[f'w{k}']:.3f}" for k in range(12)))

    def figures(label, words):
        s = zm.sine(c.dir, dict(ss, seed=SINE_SEED), words, noise=True,
                    tag=f"synthetic_sine_{label}")
        d = zm.density(c.dir, dict(sp, seed=DENSITY_SEED), words,
                       tag=f"synthetic_density_{label}")
        print(f"synthetic_sndr_{label}_db = {zm.sndr_db(s):.3f}")
        print(f"synthetic_dnl_{label}_lsb = {zm.dnl_lsb(d):.4f}")

    def word_figures(label, words):
        err = zm.word_errors(words, sp)
        for k, w in enumerate(words):
            print(f"# synthetic {label} word {k:2d}: {w:5d}; 16 x weight {16 * truth[k]:10.3f}")
        print(f"synthetic_{label}_words_err_max_units = {max(abs(e) for e in err[:10]):.4f}")
        print(f"synthetic_{label}_word10_err_units = {abs(err[10]):.4f}")

    # nominal words
    figures("untrimmed", zm.NOMINAL_WORDS)

    # the trim script
    rec = os.path.join(c.dir, "synthetic_odc.rec")
    zm.odc_record(c.dir, dict(sp, noise=1), rec, seed=TRIM_SEED, tag="synthetic_odc")
    words, delta, resid = zm.trim_report(c.dir, rec, refusal_ok=True)
    if words is None:
        for m in delta:
            print(f"# synthetic: {m}")
        print("# the trim script refused the synthetic part: no figures with its words")
    else:
        print(f"# synthetic: the script's delta {delta:.4f} LSB, residual {resid:.4f} LSB")
        word_figures("script", words)
        figures("script", words)

    # the trim engine
    le = zm.learn(c.dir, dict(sp, noise=1), seed=LEARN_SEED, tag="synthetic_learn")
    print(f"synthetic_engine_tfail = {le['tfail']}")
    if le["tfail"]:
        print("# the trim engine refused the synthetic part (TFAIL = 1): no figures with its "
              "words")
    else:
        word_figures("engine", le["words"])
        figures("engine", le["words"])


if __name__ == "__main__":
    main()
