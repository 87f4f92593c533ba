#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# word10_scan.py: word 10's error against gears, noise and input
# ---------------------------------------------------------------------------------------------
"""Word 10's error on the engine bench's forty parts (design review E1), from the bench's
bit-exact reference of the engine (run_trim_tb.reference) and the trim script. Not part of CI:
python3 tb/word10_scan.py [--out DIR]. Prints one line a case: mean, spread and largest error of
word 10 before rounding, the largest on WL after rounding, words 0 to 9's largest, refusals."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_trim_tb as t  # noqa: E402

BUILT = list(t.GEAR)
FAST  = [4, 4, 4, 5, 6, 7, 8, 9, 10, 11, 12, 12, 13, 13, 14, 14]
PARTS = 40


# ---------------------------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------------------------
def replayed(out, noise):
    """The bench's parts: 4000-sample ramps, replayed to 32768 used pairs."""
    streams, truth, recs = [], [], []
    for i in range(PARTS):
        w = np.asarray(t.synth(100 + i, 0.015), float)
        rec = os.path.join(out, "part_%02d_noise_%.2f.rec" % (i, noise))
        t.gen.make_record(rec, w, n=4000, title="word10_scan", inj_plus=63.5, inj_minus=64.0,
                          noise=noise, seed=1000 + i)
        plus, minus = t.read_record(rec)
        streams.append(t.used_pairs(plus, minus)[0])
        truth.append(w)
        recs.append(rec)
    return streams, np.array(truth), recs


def triangle(noise, samples=34000, periods=8):
    """Fresh pairs of a triangle over +-0.7 V, as on chip."""
    weights = 1 << np.arange(11, -1, -1)
    streams, truth = [], []
    for i in range(PARTS):
        w = np.asarray(t.synth(100 + i, 0.015), float)
        rng = np.random.default_rng(1000 + i)
        phase = (np.arange(samples) * periods / samples) % 1.0
        levels = 0.7 * (4 * np.abs(phase - 0.5) - 1)
        v = levels / t.gen.UNIT_V + w[t.gen.SAMPLED].sum()
        plus = (t.gen.convert(v + 63.5, w, noise, rng) * weights).sum(1)
        minus = (t.gen.convert(v - 64.0, w, noise, rng) * weights).sum(1)
        streams.append(t.used_pairs(plus, minus)[0])
        truth.append(w)
    return streams, np.array(truth)


# ---------------------------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------------------------
def line(label, word10, wl10, words, refused):
    print("%-44s  mean %+.4f  spread %.4f  largest %.4f  WL %.4f  words 0-9 %.4f  refused %d"
          % (label, word10.mean(), word10.std(), np.abs(word10).max(), np.abs(wl10).max(),
             np.abs(words).max(), refused), flush=True)


def engine(label, streams, truth, gear, average=False):
    t.GEAR = gear
    r = t.reference(streams)
    wsum = r["learnt"]["wsum_mean" if average else "w"]
    wsum = wsum if average else wsum.sum(1)
    word10 = 1031 - wsum / t.ONE - truth[:, 10]
    wl10 = (np.round(16 * (1031 - wsum / t.ONE)) / 16 - truth[:, 10]) if average \
        else r["words"][:, 10] / 16 - truth[:, 10]
    words = r["words"][:, :10] / 16 - truth[:, :10]
    line(label, word10, wl10, words, int(r["tfail"].sum()))


def script(label, recs, truth):
    word10, words, refused = [], [], 0
    for i, rec in enumerate(recs):
        verdict, w = t.run_script(rec, rec + ".words", rec + ".log")
        if w is None:
            refused += 1
            continue
        word10.append(w[10] / 16 - truth[i, 10])
        words.append(w[:10] / 16 - truth[i, :10])
    word10 = np.array(word10)
    line(label + " (after rounding)", word10, word10, np.array(words), refused)


def main():
    ap = argparse.ArgumentParser(description="word 10's error on the engine bench's parts")
    ap.add_argument("--out", default=os.path.join(t.ROOT, "build", "word10_scan"))
    out = os.path.abspath(ap.parse_args().out)
    os.makedirs(out, exist_ok=True)

    # gear as built, against noise
    for noise in (0.0, 0.15, 0.3, 0.5):
        streams, truth, recs = replayed(out, noise)
        engine("engine, replayed, noise %.2f" % noise, streams, truth, BUILT)
        if noise == 0.3:
            script("script, 4000 samples, noise 0.30", recs, truth)
            engine("attempt 1b: fast gear, replayed, noise 0.30", streams, truth, FAST)
            engine("attempt 3: sum averaged, replayed, noise 0.30", streams, truth, BUILT,
                   average=True)

    # on-chip input
    streams, truth = triangle(0.3)
    engine("engine, triangle, noise 0.30", streams, truth, BUILT)
    engine("attempt 1: fast gear, triangle, noise 0.30", streams, truth, FAST)


if __name__ == "__main__":
    main()
