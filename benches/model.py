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

Simulated: the parameter decks (benches/core_params.py's header gives their lengths and times)
and about 82 000 model conversions (Verilator; the model is built once from its sources by
`make model` into build/model, or by the first run that needs it).

Prints, besides the figures above: the parameters it used, among them ct_cu, hold_gain,
hold_offset_mv, cmp_offset_mv, cmp_noise_mv, samp_noise_mv, sampler_hd2_dbc, sampler_hd3_dbc
(F1, F10, R3), delvto_v (F2), werr_K_units and werr_max_pct, wa_units, wb_units, and
the trim script's delta and residual. Exits non-zero when a simulation fails, the trim script
faults, or a line is missing. When the trim script refuses the
part (a refusal rule of trim/README.md), the figures before trim are printed, the ones after
trim are not (their rows fail as not measured), and the refusal is printed as a comment.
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


if __name__ == "__main__":
    main()
