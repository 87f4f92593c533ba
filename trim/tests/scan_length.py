#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# scan_length.py: healthy records of several lengths through the trim script
# ---------------------------------------------------------------------------------------------
"""scan_length.py: healthy records of several lengths through the trim script.

Measures how many used pairs a healthy record needs (the script's MIN_PAIRS, design review,
finding R10). For each count of held samples it writes healthy records with gen_records.py
(a ramp over +-0.7 V, so every pair is used) and runs trim/odc_trim.tcl on each, with
MIN_PAIRS lowered to 1 in a copy of the script so that the fit's own rules decide:

  parts       nominal weights, and w_0..w_10 within +-4 % of nominal (seeds 1 to 5, as the
              tests' case weights)
  delta       127.5 (the drawn array: +63.5, -64) and 128.5 (the tests' healthy cases)
  noise       0, 0.09 (this design's comparator), 0.19 (the budget), 0.30 LSB rms (the
              specification's 0.5 mV)
  seeds       12 noise seeds a noisy condition (--seeds), 1 for noise 0
  offset      comparator offset drawn uniform within +-3 units, so that the ramp's steps fall
              differently on the bins

It prints one line a count (refusals by rule, refusals of the noisy runs, runs accepted with a
word more than 0.1 unit off, and the spread of the fitted w_10), then every run refused by a
rule other than the pair count or accepted with a word off. Fixed seeds; one process.
Run from anywhere: python3 trim/tests/scan_length.py [--seeds N] [COUNT ...]
"""
import argparse
import os
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
import gen_records as gen  # noqa: E402
import run_tests  # noqa: E402

OUT = os.path.join("build", "trim_tests", "scan")
COUNTS = [500, 750, 1000, 1250, 1500, 1750, 2000, 2500, 3000, 4000]
DELTAS = [(63.5, 64.0), (64.25, 64.25)]
NOISES = [0.0, 0.09, 0.19, 0.30]
NOISE_SEEDS = 12
TOL_W = 0.1


def script_without_minimum():
    """A copy of the script with MIN_PAIRS set to 1; fails if the setting is not found."""
    text = open(os.path.join("trim", "odc_trim.tcl")).read()
    new, n = re.subn(r"^set MIN_PAIRS +[0-9]+", "set MIN_PAIRS 1", text, flags=re.M)
    if n != 1:
        sys.exit("scan_length: no line 'set MIN_PAIRS N' in trim/odc_trim.tcl")
    path = os.path.join(OUT, "odc_trim_no_minimum.tcl")
    with open(path, "w") as f:
        f.write(new)
    return path


def run_one(script, rec, out, w_true):
    """(refusal messages, fitted weight-10 error, largest word error of words 0 to 10) in
    units; the errors are None when the script stopped before the fit."""
    p = subprocess.run(["tclsh", script, rec, out], capture_output=True, text=True)
    if p.returncode not in (0, 1):
        sys.exit("scan_length: the script exited with status %d on %s" % (p.returncode, rec))
    msgs = [l[len("odc_trim: refused: "):] for l in p.stderr.splitlines()
            if l.startswith("odc_trim: refused: ")]
    if p.returncode == 1 and not msgs:
        sys.exit("scan_length: exit status 1 without a refusal message on %s" % rec)
    fitted = [l.split() for l in p.stdout.splitlines() if re.match(r"  w\d", l)]
    if len(fitted) != 12:
        return msgs, None, None
    w = np.array([float(f[1]) for f in fitted])
    words = np.array([int(f[-1]) for f in fitted])
    return msgs, float(w[10] - w_true[10]), float(np.abs(words[:11] / 16.0 - w_true[:11]).max())


def rule_of(msgs):
    """The refusal's rule, short: pairs, word 10, words, residual, delta or other."""
    text = " ".join(msgs)
    if "too few pairs" in text:
        return "pairs"
    if "word 10 (" in text and not re.search(r"word [0-9] \(", text):
        return "word 10"
    if re.search(r"word [0-9]+ \(", text):
        return "words"
    if "residual" in text:
        return "residual"
    if "delta" in text:
        return "delta"
    return "other"


def main():
    os.chdir(ROOT)
    os.makedirs(OUT, exist_ok=True)
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("counts", type=int, nargs="*", default=COUNTS, metavar="COUNT")
    ap.add_argument("--seeds", type=int, default=NOISE_SEEDS,
                    help="noise seeds a noisy condition (default %d)" % NOISE_SEEDS)
    a = ap.parse_args()
    script = script_without_minimum()
    parts = [("nominal", gen.NOMINAL)] + [("synth%d" % s, run_tests.synth(s, 0.04))
                                          for s in range(1, 6)]
    rec = os.path.join(OUT, "scan.rec")
    out = os.path.join(OUT, "scan.words")
    rules = ["pairs", "word 10", "words", "residual", "delta", "other"]
    misses = []

    # Header
    print("refused: all runs by rule (pairs: too few pairs with d+ != d-), and the noisy runs "
          "(noise > 0) alone; accepted with a word more than %.1f unit off its true weight; the "
          "fitted w_10's error (unrounded): largest of the noisy runs, standard deviation at "
          "each noise (LSB rms)" % TOL_W)
    print("%6s %5s %6s %8s %6s %6s %7s %9s %9s |%s" % (
        "pairs", "runs", "pairs", "word 10", "words", "other", "noisy", "word>0.1", "max|e10|",
        "".join("  sd@%.2f" % x for x in NOISES)))

    # One line a count
    for n in a.counts:
        runs = off = noisy_refused = 0
        refused = dict((r, 0) for r in rules)
        e10 = dict((x, []) for x in NOISES)
        for part, w in parts:
            for di, (inj_p, inj_m) in enumerate(DELTAS):
                for ni, noise in enumerate(NOISES):
                    for s in range(a.seeds if noise > 0 else 1):
                        seed = 100000 * n + 1000 * di + 100 * ni + s
                        offset = np.random.default_rng(seed).uniform(-3.0, 3.0)
                        gen.make_record(rec, w, inj_p, inj_m, noise, n, offset=offset,
                                        seed=seed, title="scan_length %s" % part)
                        msgs, err10, errw = run_one(script, rec, out, w)
                        runs += 1
                        if err10 is not None:
                            e10[noise].append(err10)
                        if msgs:
                            refused[rule_of(msgs)] += 1
                            noisy_refused += noise > 0
                            what = "; ".join(msgs)
                        elif errw > TOL_W:
                            off += 1
                            what = "accepted, a word %.3f unit off" % errw
                        else:
                            continue
                        if rule_of(msgs) != "pairs":
                            misses.append("%5d %-8s delta %.1f noise %.2f seed %d offset %+.2f: "
                                          "%s" % (n, part, inj_p + inj_m, noise, seed, offset,
                                                  what))
        noisy = np.concatenate([np.array(e10[x]) for x in NOISES if x > 0])
        print("%6d %5d %6d %8d %6d %6d %7d %9d %9s |%s" % (
            n, runs, refused["pairs"], refused["word 10"], refused["words"],
            refused["residual"] + refused["delta"] + refused["other"], noisy_refused, off,
            "%.3f" % np.abs(noisy).max() if noisy.size else "-",
            "".join("  %7s" % ("%.3f" % np.std(e10[x]) if e10[x] else "-") for x in NOISES)),
            flush=True)

    # The runs refused by another rule than pairs, or accepted with a word off
    print("refused by another rule than pairs, or accepted with a word more than %.1f unit off:"
          % TOL_W)
    for m in misses:
        print("  " + m)


if __name__ == "__main__":
    main()
