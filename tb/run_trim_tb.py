#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# run_trim_tb.py: engine bench runner for zeboc_trim
# ---------------------------------------------------------------------------------------------
"""Engine bench of zeboc_trim (architecture section 8; design review E1, E2).

Records come from trim/tests/gen_records.py (synthetic parts, fixed seeds) and are written to
build/trim_tb/ (under signoff, to trim_tb/ in the run folder). Each is fed to the engine under Verilator (tb/zeboc_trim_tb.sv, learn mode) with
the logic's trim-mode timing, replayed from its start until the engine has used 32768 pairs.

Cases:
  script cases   the trim tests' records (trim/README.md, "Tests") that exist on chip: weights,
                 healthy_128_5, noise_at_limit, noiseless_nominal, noiseless_synthetic and
                 saturated, which the script accepts; flipped_sign, dead_group, no_injection,
                 half_injection, noisy and word_out_of_range, which it refuses. The script
                 (tclsh trim/odc_trim.tcl RECORD WORDS) runs on each.
  model records  the model's ODC run (benches/zeboc_model.py, odc_record: zeboc_sar in trim
                 mode with zeboc_core_rnm at the design's values, noise on, 4000 held samples):
                 model_nominal, and model_synthetic with the model bench's synthetic part
                 (tests/cases/synthetic_part.txt, about +-2 %); both accepted by the script.
  40 parts       w0..w10 each off nominal by a uniform draw within +-1.5 % (scaled to 1031,
                 seeds 100..139), injection +63.5 / -64 units (the drawn array), comparator
                 noise 0.3 LSB rms, 4000 held samples over +-0.7 V, record seeds 1000..1039.
  pd_restart     part 0 with PD after 1000 held samples, then the record again from its start.
  reset          Icarus (4-state), tb/zeboc_trim_tb.sv reset mode on part 0's record.

Checks, each a failure when missed:
  - every learn ends: TDONE rises 1 to 64 rising edges after the edge that took the 32768th
    used pair's "-" code; no "-" code comes while a pair is in work; WL, TDONE and TFAIL stay
    unchanged through 64 more held samples;
  - words, TFAIL, delta and the residual sum equal a bit-exact reference of the engine's
    arithmetic written here in numpy (reference());
  - the engine accepts (TFAIL = 0) every record the script accepts, with words 0..10 within
    0.1 unit of the record's true weights (the trim tests' bound), and refuses (TFAIL = 1) every
    record the script refuses;
  - pd_restart gives part 0's words; the reset test finds no unknown bit, every register at its
    reset value after PD, nothing learnt with LEARN = 1 and TRIM = 0, and the state it prints
    after 300 held samples equal to the reference's.
Figures (name = value): engine_vs_script_max_units, engine_vs_truth_max_units and
word10_err_max_units over the script cases the script accepts (words 0..9, word 10);
script_vs_truth_max_units; parts_vs_truth_max_units and parts_word10_err_max_units over the
accepted parts; refused_of_40; failures. Exits 2 when a case could not run (a missing tool, a
build or simulation error, a script fault, an unparsed line), else 0 whatever the failures.

Simulated: 55 learns of 32768 used pairs (about 1.05 million cycles of 16 MHz each, 66 ms) and
the reset test (about 20 000 cycles). CPU on this machine, one core, while it was shared: 105
to 130 s for the whole run (the Verilator build about 25 s, the learns 30 to 45 s, the trim
script 20 s, the reference 10 s). Usage: python3 tb/run_trim_tb.py [--out DIR]
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "trim", "tests"))
import gen_records as gen  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model as model_bench  # noqa: E402
import zeboc_model as zm  # noqa: E402
from run_tests import synth  # noqa: E402

# ---------------------------------------------------------------------------------------------
# Engine constants (rtl/zeboc_trim.sv)
# ---------------------------------------------------------------------------------------------
NOM = gen.NOMINAL
FRAC = 16
ONE = 1 << FRAC
PAIRS = 32768
WINDOW = 8192
W_MAX = (1 << 26) - 1
X_MIN, X_MAX = -(1 << 27), (1 << 27) - 1
D_MIN, D_MAX = -(1 << 24), (1 << 24) - 1
A_MIN, A_MAX = -(1 << 29), (1 << 29) - 1
RES_MAX = (1 << 21) - 1
DELTA_LO, DELTA_HI = 7130317, 9646899
RES_LIMIT = 1342177
FLIP_MIN = 100
WORD_NOM = (16 * NOM).astype(np.int64)
WORD_LO = WORD_NOM - WORD_NOM // 10
WORD_HI = WORD_NOM + WORD_NOM // 10

TOL_WORDS = 0.1         # unit: the trim tests' bound on words 0..10
LATENCY_MAX = 64        # rising edges from the 32768th used pair to TDONE
PD_AT = 1000            # held samples before the PD of pd_restart
RESET_SAMPLES = 300     # held samples of each learning step of the reset test
AFTER = 64              # held samples after TDONE

RTL = ["rtl/zeboc_ckgate.sv", "rtl/zeboc_trim.sv"]
TB = "tb/zeboc_trim_tb.sv"


class CannotRun(Exception):
    pass


def run(cmd, log, cwd=ROOT):
    """Run a command to a log file; CannotRun when it fails."""
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
    if p.returncode != 0:
        tail = open(log).read().splitlines()[-15:]
        raise CannotRun("%s exited with %d (log %s):\n  %s" % (cmd[0], p.returncode, log,
                                                                "\n  ".join(tail)))
    return open(log).read()


# ---------------------------------------------------------------------------------------------
# Records and stimulus
# ---------------------------------------------------------------------------------------------
def script_cases():
    """The trim tests' records that exist on chip: (name, weights, delta, record arguments,
    the script's expected verdict)."""
    w1 = synth(1, 0.04)
    w8 = synth(2, 0.04)
    w10 = NOM.copy()
    w10[3], w10[0] = 80.0, 472.0
    w12 = NOM.copy()
    w12[5] = 0.0
    inj1 = 64 * 1.03
    return [
        ("weights",             w1,  2 * inj1, dict(inj_plus=inj1, inj_minus=inj1, noise=0.19,
                                                    seed=101), "accept"),
        ("healthy_128_5",       NOM, 128.5, dict(inj_plus=64.25, inj_minus=64.25, noise=0.19,
                                                 seed=106), "accept"),
        ("noise_at_limit",      NOM, 128.5, dict(inj_plus=64.25, inj_minus=64.25,
                                                 noise=0.5 / 1.68, seed=107), "accept"),
        ("noiseless_nominal",   NOM, 128.5, dict(inj_plus=64.25, inj_minus=64.25, noise=0.0,
                                                 seed=108), "accept"),
        ("noiseless_synthetic", w8,  128.0, dict(inj_plus=64.0, inj_minus=64.0, noise=0.0,
                                                 seed=108), "accept"),
        ("saturated",           w1,  2 * inj1, dict(inj_plus=inj1, inj_minus=inj1, noise=0.19,
                                                    vmax=0.9, offset=5.0, seed=109), "accept"),
        ("flipped_sign",        w1,  -2 * inj1, dict(inj_plus=-inj1, inj_minus=-inj1,
                                                     noise=0.19, seed=102), "refuse"),
        ("dead_group",          w12, 128.0, dict(inj_plus=64.0, inj_minus=64.0, noise=0.19,
                                                 seed=112), "refuse"),
        ("no_injection",        w1,  0.0, dict(inj_plus=0.0, inj_minus=0.0, noise=0.19,
                                               seed=104), "refuse"),
        ("half_injection",      w1,  64.0, dict(inj_plus=32.0, inj_minus=32.0, noise=0.19,
                                                seed=105), "refuse"),
        ("noisy",               NOM, 128.0, dict(inj_plus=64.0, inj_minus=64.0, noise=1.0,
                                                 seed=111), "refuse"),
        ("word_out_of_range",   w10, 128.0, dict(inj_plus=64.0, inj_minus=64.0, noise=0.19,
                                                 seed=110), "refuse"),
    ]


def part_cases():
    """Forty synthetic parts: +-1.5 % weights, the drawn array's injection, 0.3 LSB noise."""
    return [("part_%02d" % i, synth(100 + i, 0.015), 127.5,
             dict(inj_plus=63.5, inj_minus=64.0, noise=0.3, seed=1000 + i), None)
            for i in range(40)]


def model_cases():
    """Records of the model's ODC run (the model at the design's values, noise on): the nominal
    part and the model bench's synthetic part (design review R9). (name, weight errors, seed)"""
    return [("model_nominal", [0.0] * 11, 505),
            ("model_synthetic", model_bench.read_synthetic_part(), 506)]


def model_record(out, name, errors, seed):
    """The model's ODC record of a part: its path and the part's true weights (w0..w10 scaled
    to 1031, w11 = 1, as the generator's)."""
    p = zm.nominal_params()
    for k, e in enumerate(errors):
        p["w%d" % k] *= 1.0 + e
    rec = os.path.join(out, name + ".rec")
    zm.odc_record(out, p, rec, seed=seed, tag=name)
    return rec, np.array(zm.true_words(p))


def read_record(path):
    """Held samples of a record as two arrays of D codes (decision 0 in bit 11)."""
    plus, minus = [], []
    for line in open(path):
        m = re.match(r"^\+ ([01]{12}) - ([01]{12})( \S+)?$", line.rstrip("\n"))
        if m:
            plus.append(int(m.group(1), 2))
            minus.append(int(m.group(2), 2))
        elif not (line.startswith("#") or line.startswith("end ")):
            raise CannotRun("%s: unparsed line %r" % (path, line[:60]))
    return np.array(plus, dtype=np.int64), np.array(minus, dtype=np.int64)


def used_pairs(plus, minus, pairs=PAIRS):
    """The first `pairs` used pairs of the record replayed, as decision arrays (pairs x 12,
    decision k in column k), and the held samples needed to reach them."""
    sat = lambda c: (c == 0) | (c == 0xFFF)
    keep = np.flatnonzero(~(sat(plus) | sat(minus)))
    if keep.size == 0:
        return None, len(plus)
    reps = -(-pairs // keep.size)
    idx = (keep[None, :] + len(plus) * np.arange(reps)[:, None]).ravel()[:pairs]
    bits = lambda c: ((c[:, None] >> (11 - np.arange(12))[None, :]) & 1).astype(np.int64)
    n = len(plus)
    return (bits(plus[idx % n]), bits(minus[idx % n])), int(idx[-1]) + 1


def write_stimulus(path, plus, minus):
    with open(path, "w") as f:
        f.write("".join("%03x %03x\n" % (p, m) for p, m in zip(plus, minus)))


def run_script(rec, words_path, log):
    """The production trim on a record: (verdict, words or None)."""
    if os.path.exists(words_path):
        os.remove(words_path)
    p = subprocess.run(["tclsh", "trim/odc_trim.tcl", rec, words_path], cwd=ROOT,
                       capture_output=True, text=True)
    with open(log, "w") as f:
        f.write("exit status %d\n--- stdout\n%s--- stderr\n%s" % (p.returncode, p.stdout,
                                                                 p.stderr))
    if p.returncode == 1 and "odc_trim: refused:" in p.stderr:
        return "refuse", None
    if p.returncode != 0:
        raise CannotRun("trim script exited with %d on %s (log %s)" % (p.returncode, rec, log))
    words = [int(l) for l in open(words_path).read().split("\n") if l.strip()
             and not l.startswith("#")]
    if len(words) != 12:
        raise CannotRun("trim script wrote %d words for %s" % (len(words), rec))
    return "accept", np.array(words)


# ---------------------------------------------------------------------------------------------
# Reference of the engine's arithmetic
# ---------------------------------------------------------------------------------------------
GEAR = [4, 4, 4, 4, 5, 5, 6, 6, 7, 7, 8, 9, 12, 12, 13, 13]   # m for each 2048 used pairs


def gear(c):
    return GEAR[c >> 11]


def reference(streams, pairs=PAIRS):
    """The engine's learn and closing pass on R streams of used pairs at once, with the
    register widths, saturation and rounding of rtl/zeboc_trim.sv. Returns a dict of arrays:
    words (R x 12, as on WL), tfail, delta, res, and learnt (the state before the closing
    pass)."""
    # decisions in the engine's order 11 .. 0
    dp_all = np.ascontiguousarray(np.stack([s[0][:pairs] for s in streams], 1)[:, :, ::-1])
    dm_all = np.ascontiguousarray(np.stack([s[1][:pairs] for s in streams], 1)[:, :, ::-1])
    r = dp_all.shape[1]
    w = np.tile(WORD_NOM[:10] << 12, (r, 1))
    w10 = np.full(r, ONE, np.int64)
    delta = np.full(r, 128 * ONE, np.int64)
    res = np.zeros(r, np.int64)
    flips = np.zeros((r, 11), np.int64)
    wk = np.zeros((r, 12), np.int64)        # w11, w10, w9 .. w0
    wk[:, 0] = ONE
    wsum = np.zeros(r, np.int64)            # sum of w0..w9 over the last WINDOW pairs
    for c in range(pairs):
        dp, dm = dp_all[c], dm_all[c]
        e = dp - dm
        flips += (e[:, :0:-1] != 0) & (flips < FLIP_MIN)
        wk[:, 1] = w10
        wk[:, 2:] = w[:, ::-1]
        acc, sp, sm, exact = error_sums(dp, dm, e, wk, delta)
        if not exact:
            acc, sp, sm = error_steps(dp, dm, e, wk, delta)
        acc = np.minimum(np.maximum(acc + sp, A_MIN), A_MAX)
        acc = np.minimum(np.maximum(acc - sm, A_MIN), A_MAX)

        # residual over the last 8192 pairs
        if c >= pairs - WINDOW:
            mag = np.where(acc < 0, -acc - 1, acc)
            hi = mag >> (FRAC - 3)
            q = np.where(hi >= 127, 127, hi + ((mag >> (FRAC - 4)) & 1))
            res = np.minimum(res + q * q, RES_MAX)

        # update
        m = gear(c)
        g = (acc >> (m + 1)) + ((acc >> m) & 1)
        ag = (e[:, :1:-1] - e[:, [1]]) * g[:, None]
        w = np.minimum(np.maximum(w - ag, 0), W_MAX)
        path = w10[:, None] + np.cumsum(ag, 1)
        if path.min() >= X_MIN and path.max() <= X_MAX:
            w10 = path[:, -1]
        else:
            for k in range(10):
                w10 = np.minimum(np.maximum(w10 + ag[:, k], X_MIN), X_MAX)
        delta = np.minimum(np.maximum(delta + g, D_MIN), D_MAX)
        if c >= pairs - WINDOW:
            wsum += w.sum(1)

    # closing pass
    learnt = dict(w=w.copy(), w10=w10.copy(), flips=flips.copy(), delta=delta.copy(),
                  wsum_mean=wsum / WINDOW)
    acc = np.full(r, 1031 * ONE, np.int64)
    for k in range(10):
        acc = np.clip(acc - w[:, k], A_MIN, A_MAX)
    acc = np.clip(acc + (1 << (FRAC - 5)), A_MIN, A_MAX)
    words = np.zeros((r, 12), np.int64)
    words_ok = np.ones(r, bool)

    def check(x, k):
        word = (x >> (FRAC - 4)) & 0x3FFF
        return (x >= 0) & (x < (1 << 26)) & (word >= WORD_LO[k]) & (word <= WORD_HI[k])
    words_ok &= check(acc, 10)
    words[:, 10] = (acc >> (FRAC - 4)) & 0x3FFF
    for k in range(10):
        x = w[:, k] + (1 << (FRAC - 5))
        words_ok &= check(x, k)
        w[:, k] = np.clip(x, 0, W_MAX)
        words[:, k] = w[:, k] >> (FRAC - 4)
    words[:, 11] = 16
    tfail = ~(words_ok & (flips == FLIP_MIN).all(1) & (delta >= DELTA_LO)
              & (delta <= DELTA_HI) & (res <= RES_LIMIT))
    words[tfail] = WORD_NOM
    return dict(words=words, tfail=tfail, delta=delta, res=res, learnt=learnt)


def error_sums(dp, dm, e, wk, delta):
    """Steps 0..12 as sums (arrays in the engine's order, decision 11 first), exact while no
    partial sum reaches a register's limit (exact is False otherwise): acc = 2 sum e_k w_k -
    2 delta; each bin width s = min over d_k = 0 of clamp(w_k - T_k, 0, W_MAX), T_k the sum of
    d_j w_j over j > k."""
    acc_path = np.cumsum(e * wk, 1)
    acc_path *= 2
    acc_path -= 2 * delta[:, None]
    lo, hi = acc_path.min(), acc_path.max()
    exact = lo >= A_MIN and hi <= A_MAX
    widths = []
    for d in (dp, dm):
        dw = d * wk
        taken = np.cumsum(dw, 1)
        exact = exact and taken.min() >= X_MIN and taken.max() <= X_MAX
        cand = np.minimum(np.maximum(wk - taken + dw, 0), W_MAX)
        cand[d == 1] = W_MAX
        widths.append(cand.min(1))
    return acc_path[:, -1], widths[0], widths[1], exact


def error_steps(dp, dm, e, wk, delta):
    """Steps 0..12 one decision at a time, saturating at every step (same order as
    error_sums)."""
    r = len(delta)
    acc = np.clip(-2 * delta, A_MIN, A_MAX)
    tp = np.zeros(r, np.int64)
    tm = np.zeros(r, np.int64)
    sp = np.full(r, W_MAX, np.int64)
    sm = np.full(r, W_MAX, np.int64)
    for k in range(12):
        acc = np.clip(acc + 2 * e[:, k] * wk[:, k], A_MIN, A_MAX)
        p1, m1 = dp[:, k] == 1, dm[:, k] == 1
        sp = np.where(p1, sp, np.minimum(sp, np.clip(wk[:, k] - tp, 0, W_MAX)))
        tp = np.where(p1, np.clip(tp + wk[:, k], X_MIN, X_MAX), tp)
        sm = np.where(m1, sm, np.minimum(sm, np.clip(wk[:, k] - tm, 0, W_MAX)))
        tm = np.where(m1, np.clip(tm + wk[:, k], X_MIN, X_MAX), tm)
    return acc, sp, sm


# ---------------------------------------------------------------------------------------------
# Simulators
# ---------------------------------------------------------------------------------------------
def build_verilator(out):
    vdir = os.path.join(out, "verilator")
    if os.path.isdir(vdir):
        shutil.rmtree(vdir)
    # One build job; --x-initial-edge makes PD's rise at time 0 an edge, so that the engine's
    # asynchronous reset acts in a 2-state simulator (as in the model's build)
    run(["verilator", "--binary", "--timing", "--x-initial-edge", "--build-jobs", "1",
         "-Wno-fatal", "-CFLAGS", "-O2", "--top-module", "zeboc_trim_tb", "-Mdir", vdir,
         "-o", "zeboc_trim_tb"] + RTL + [TB], os.path.join(out, "verilator_build.log"))
    exe = os.path.join(vdir, "zeboc_trim_tb")
    if not os.path.isfile(exe):
        raise CannotRun("Verilator built no %s" % exe)
    return exe


def parse_tb(text, names, where):
    got = {}
    for line in text.splitlines():
        m = re.match(r"^trim_tb: (\w+) = (.*)$", line)
        if m:
            got[m.group(1)] = m.group(2).split()
    missing = [n for n in names if n not in got]
    if missing:
        raise CannotRun("%s printed no %s" % (where, ", ".join(missing)))
    return got


LEARN_LINES = ["tdone", "tfail", "done_sample", "done_latency", "overruns", "frozen", "rules",
               "delta_raw", "res_raw", "words"]


def learn(exe, out, name, samples, pd_at=0):
    args = [exe, "+stim=" + os.path.join(out, name + ".stim"), "+samples=%d" % samples,
            "+after=%d" % AFTER]
    if pd_at:
        args.append("+pd_at=%d" % pd_at)
    text = run(args, os.path.join(out, name + ("_pd" if pd_at else "") + ".log"))
    g = parse_tb(text, LEARN_LINES, "learn " + name)
    return {k: [int(x) for x in v] for k, v in g.items()}


# ---------------------------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser(description="engine bench of zeboc_trim")
    # Under signoff, its run folder: two runs at once never share a build
    default = (os.path.join(os.environ["SIGNOFF_DIR"], "trim_tb") if os.environ.get("SIGNOFF_DIR")
               else os.path.join(ROOT, "build", "trim_tb"))
    ap.add_argument("--out", default=default)
    out = os.path.abspath(ap.parse_args().out)
    os.makedirs(out, exist_ok=True)
    for tool in ("verilator", "iverilog", "vvp", "tclsh"):
        if shutil.which(tool) is None:
            raise CannotRun("%s not found" % tool)

    failures = []

    def check(ok, what):
        if not ok:
            failures.append(what)
        return ok

    # records, stimulus, the script
    zm.configure(build_dir=os.path.join(ROOT, "build", "model"))   # shared with the model bench
    models = {}
    for name, errors, seed in model_cases():
        rec, w_true = model_record(out, name, errors, seed)
        models[name] = (w_true, rec)
    cases = (script_cases() + [(name, w, 127.5, None, "accept") for name, (w, _) in models.items()]
             + part_cases())
    data = {}
    for name, w_true, delta_true, kw, expect in cases:
        rec = os.path.join(out, name + ".rec")
        if kw is not None:
            gen.make_record(rec, w_true, n=4000, title="engine bench case " + name, **kw)
        plus, minus = read_record(rec)
        write_stimulus(os.path.join(out, name + ".stim"), plus, minus)
        stream, samples = used_pairs(plus, minus)
        if stream is None:
            raise CannotRun("record %s has no used pair" % name)
        d = dict(w=np.asarray(w_true), delta=delta_true, stream=stream, samples=samples,
                 plus=plus, minus=minus, script=None)
        if expect is not None:
            verdict, words = run_script(rec, os.path.join(out, name + ".words"),
                                        os.path.join(out, name + ".script.log"))
            d["script"], d["script_words"] = verdict, words
            check(verdict == expect, "%s: the script's verdict is %s, the trim tests expect %s"
                  % (name, verdict, expect))
        data[name] = d

    # the engine
    exe = build_verilator(out)
    names = [c[0] for c in cases]
    sim = {}
    for name in names:
        sim[name] = learn(exe, out, name, data[name]["samples"] + 64)
    sim_pd = learn(exe, out, "part_00", data["part_00"]["samples"] + PD_AT + 64, pd_at=PD_AT)

    # the reference
    ref = reference([data[n]["stream"] for n in names])

    for i, name in enumerate(names):
        s = sim[name]
        check(s["tdone"] == [1], "%s: TDONE did not rise" % name)
        check(0 < s["done_latency"][0] <= LATENCY_MAX,
              "%s: TDONE rose %d edges after the 32768th used pair" % (name, s["done_latency"][0]))
        check(s["overruns"] == [0], "%s: %d overruns" % (name, s["overruns"][0]))
        check(s["frozen"] == [1], "%s: WL, TDONE or TFAIL moved after TDONE" % name)
        rw = ref["words"][i].tolist()
        same = (s["words"] == rw and s["tfail"][0] == int(ref["tfail"][i])
                and s["delta_raw"][0] == ref["delta"][i] and s["res_raw"][0] == ref["res"][i])
        check(same, "%s: engine differs from the reference: words %s tfail %d delta %d res %d, "
              "reference %s %d %d %d" % (name, s["words"], s["tfail"][0], s["delta_raw"][0],
                                         s["res_raw"][0], rw, ref["tfail"][i], ref["delta"][i],
                                         ref["res"][i]))
    check(sim_pd["words"] == sim["part_00"]["words"] and sim_pd["tfail"] == sim["part_00"]["tfail"]
          and sim_pd["tdone"] == [1],
          "pd_restart: words %s, part_00's %s" % (sim_pd["words"], sim["part_00"]["words"]))

    # reset test (Icarus)
    vvp = os.path.join(out, "zeboc_trim_tb.vvp")
    run(["iverilog", "-g2012", "-o", vvp, "-s", "zeboc_trim_tb"] + RTL + [TB],
        os.path.join(out, "icarus_build.log"))
    text = run(["vvp", "-n", vvp, "+stim=" + os.path.join(out, "part_00.stim"), "+mode=reset",
                "+samples=%d" % RESET_SAMPLES], os.path.join(out, "reset.log"))
    g = parse_tb(text, ["unknown_bits", "reset_errors", "learn_without_trim", "state_count",
                        "state_w", "state_w10", "state_delta", "state_flips"], "reset test")
    g = {k: [int(x) for x in v] for k, v in g.items()}
    check(g["unknown_bits"] == [0], "reset: %d unknown bits" % g["unknown_bits"][0])
    check(g["reset_errors"] == [0], "reset: %d registers off their reset value"
          % g["reset_errors"][0])
    check(g["learn_without_trim"] == [0], "reset: LEARN without TRIM used %d pairs"
          % g["learn_without_trim"][0])
    n_icarus = g["state_count"][0]
    st = data["part_00"]["stream"]
    part = reference([(st[0][:n_icarus], st[1][:n_icarus])], pairs=n_icarus)["learnt"]
    check(n_icarus > 0 and g["state_w"] == part["w"][0].tolist()
          and g["state_w10"][0] == part["w10"][0] and g["state_delta"][0] == part["delta"][0]
          and g["state_flips"] == part["flips"][0].tolist(),
          "reset: Icarus state after %d pairs differs from the reference" % n_icarus)

    # verdicts and words
    print("trim_tb: case                  script  engine  rules(w f d r)  delta    resid  "
          "vs script  vs truth  word10")
    vs_script, vs_truth, w10_err, s_truth = [], [], [], []
    p_truth, p_w10, refused, word_lines = [], [], [], []
    for name in names:
        d, s = data[name], sim[name]
        words = np.array(s["words"])
        tfail = s["tfail"][0] == 1
        wt = d["w"]
        err = words[:11] / 16.0 - wt[:11]
        delta = s["delta_raw"][0] / ONE
        resid = "%6.3f" % (s["res_raw"][0] / 256.0 / WINDOW) ** 0.5
        if s["res_raw"][0] == RES_MAX:
            resid = ">1.000"     # the sum saturated
        line = "trim_tb: %-20s  %-6s  %-6s  %s        %8.3f %s" % (
            name, d["script"] or "-", "refuse" if tfail else "accept",
            " ".join(str(x) for x in s["rules"]), delta, resid)
        if d["script"] == "accept":
            dv = np.abs(words[:11] - d["script_words"][:11]).max() / 16.0
            vs_script.append(dv)
            s_truth.append(np.abs(d["script_words"][:11] / 16.0 - wt[:11]).max())
            if check(not tfail, "%s: the engine refuses a record the script accepts" % name):
                vs_truth.append(np.abs(err[:10]).max())
                w10_err.append(abs(err[10]))
                check(np.abs(err).max() <= TOL_WORDS, "%s: a word %.3f unit off the truth"
                      % (name, np.abs(err).max()))
            line += "  %9.4f  %8.4f  %+.4f" % (dv, np.abs(err[:10]).max(), err[10])
            word_lines.append("trim_tb: %-20s engine %s" % (name, " ".join(map(str, words))))
            word_lines.append("trim_tb: %-20s script %s" % ("", " ".join(
                map(str, d["script_words"]))))
            word_lines.append("trim_tb: %-20s 16 w   %s" % ("", " ".join(
                "%.1f" % x for x in 16 * wt)))
        elif d["script"] == "refuse":
            check(tfail, "%s: the engine accepts a record the script refuses" % name)
        else:
            if tfail:
                refused.append(name)
            else:
                p_truth.append(np.abs(err[:10]).max())
                p_w10.append(abs(err[10]))
            line += "  %9s  %8.4f  %+.4f" % ("-", np.abs(err[:10]).max(), err[10])
        print(line)

    print("trim_tb: words of the records the script accepts, decision 0 first")
    for line in word_lines:
        print(line)
    if refused:
        print("trim_tb: parts refused: " + ", ".join(refused))
    for f in failures:
        print("trim_tb: MISS " + f)
    # A figure over no accepted record is not printed (its row then fails as not measured)
    for fig, vals in (("engine_vs_script_max_units", vs_script),
                      ("engine_vs_truth_max_units", vs_truth),
                      ("word10_err_max_units", w10_err),
                      ("script_vs_truth_max_units", s_truth),
                      ("parts_vs_truth_max_units", p_truth),
                      ("parts_word10_err_max_units", p_w10)):
        if vals:
            print("%s = %.4f" % (fig, max(vals)))
        else:
            print("trim_tb: %s not measured: no record accepted" % fig)
    print("refused_of_40 = %d" % len(refused))
    print("failures = %d" % len(failures))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CannotRun as e:
        print("trim_tb: could not run: %s" % e, file=sys.stderr)
        sys.exit(2)
