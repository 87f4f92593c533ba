# ---------------------------------------------------------------------------------------------
# zeboc_model.py: model build, runs and code analysis
# ---------------------------------------------------------------------------------------------
"""zeboc_model: the ZEBOC model for the benches: the product logic zeboc_sar with the real-number
core zeboc_core_rnm (architecture, sections 1 and 5) and the trim engine zeboc_trim (section 8),
built and run under model/zeboc_model_tb.sv, and the analysis of its codes.

Runs (each in a run folder; the files of a run are named by its tag there):
  run_levels(run_dir, params, words, levels, noise=False, trim_mode=0) -> DOUT codes
  convert(run_dir, params, words, src, trim_mode=0, tag) -> one dict a VALID
  odc_record(run_dir, params, path, seed=None) -> pairs: the trim ramp (+-0.7 V, 4000 held
      samples, TRIM = 1) written as the trim script's record (trim/README.md, "The record")
  trim(run_dir, record, words_path=None) -> twelve words, from tclsh trim/odc_trim.tcl
  learn(run_dir, params, seed=None) -> the trim engine's words and TFAIL: trim mode with
      LEARN = 1 on a triangle over +-0.7 V (16 sweeps) until TDONE, 32768 used pairs
  sine(run_dir, params, words, noise=True) -> 4096 codes of the -1 dBFS, 2007-cycle sine
  density(run_dir, params, words, hits=64, noise=True) -> codes of a ramp beyond the range
Analysis (numpy): sndr_db, sfdr_db, enob (coherent sine, no window), dnl_lsb, inl_lsb (code
density, end codes excluded). reference_decisions / reference_code recompute the model's
equations in Python (noise off) for the cross-check.

params is a dict of the core's 24 parameters (model/zeboc_core_rnm.sv: g o h2 h3 sn ct_cu
w0..w11 wa wb vos cn noise seed) and, optionally, the pins vrefp and vrefn (1.0 and 0.0 V when
absent, the values of every corner). nominal_params() gives the design's values. words are the
twelve Q10.4 trim words, decision 0 first.

Simulator: Verilator (default) or Icarus (configure(sim="icarus")); both run the same sources
and give the same codes, noise included ($dist_normal is the standard's algorithm in both).
Verilator is 2-state: it is built with --x-initial-edge, so that PD rising at time 0 (from X) is
an edge and the asynchronous reset of the logic acts, as in Icarus.
Measured (python3 benches/zeboc_model.py selftest, one thread, the machine shared):
  Verilator 5.046: build 20 s of CPU once (a build is named by a hash of its sources, in the run
  folder or in configure(build_dir=...)), then about 40 us of CPU a conversion: 0.2 s the sine,
  0.4 s the trim ramp (8000 codes), 3 s the code-density ramp (70 272 codes), 2.9 s the
  learn (65 572 codes, the engine included).
  Icarus 13: no build to speak of, about 1.6 ms a conversion: 6.3 s the sine, 13.7 s the trim
  ramp, 106 to 118 s the code-density ramp.

Run alone: python3 benches/zeboc_model.py selftest [--dir DIR] [--sim verilator|icarus]: the
Python cross-check; nominal and +-3 %-perturbed weights, untrimmed, trimmed through the real
trim mode and the trim script, and with ideal words; the learn on the perturbed part, its words
against the true weights and against a bit-exact reference of the engine fed the codes that the
model wrote (tb/run_trim_tb.py); CPU times. Exits 1 when a cross-check finds a difference.
`sweep` (same options): trimmed and ideal-word SNDR, SFDR, DNL and INL with weights off by
+-0.5, +-1 and +-3 %.
`build --dir build/model` makes the build that the benches share (make model; the benches
call configure(build_dir=build/model) and build there themselves if make has not).
"""
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import zeboc_run as zr  # noqa: E402

ROOT = zr.ROOT
UNITS = zr.UNITS
NOMINAL_WORDS = zr.NOMINAL_WORDS
SAMPLED = 0b1000_0110_0100          # X in the sampled state (480, 22, 12, 2)
PARAM_NAMES = (["g", "o", "h2", "h3", "sn", "ct_cu"] + [f"w{k}" for k in range(12)]
               + ["wa", "wb", "vos", "cn", "noise", "seed"])
CM = 0.9                            # input common mode, V
SIM = "verilator"

# Specification, Part 2: the sine of the SNDR row and the trim ramp.
SINE_N, SINE_CYCLES, SINE_AMP = 4096, 2007, 0.713
T_SAMPLE = zr.T_CONV                # 1 us in normal mode
TRIM_N, TRIM_VMAX = 4000, 0.7

# The learn (architecture, section 8): a triangle over +-0.7 V, 16 sweeps in 32768 held samples.
# Its period is an eighth of a sample longer than 4096 samples, so that the eight periods' held
# levels interleave instead of repeating. LEARN_N leaves room for saturated pairs, which the
# engine skips; the run ends LEARN_AFTER held samples after TDONE.
LEARN_PAIRS = 32768
LEARN_VMAX = 0.7
LEARN_PERIOD = 4096.125             # held samples a period
LEARN_FIN = 1.0 / (LEARN_PERIOD * 2 * zr.T_CONV)
LEARN_N = 40960
LEARN_AFTER = 16
LEARN_LATENCY = 64                  # rising edges, the 32768th used pair to TDONE

SOURCES = [os.path.join(ROOT, "model", "zeboc_model_tb.sv"),
           os.path.join(ROOT, "model", "zeboc_core_rnm.sv")]


def nominal_params(ct_cu=1220.0, cn=0.19e-3, sn=0.05e-3, vos=0.0, noise=1, seed=1):
    """The design's values: unit hold gain, nominal weights and offset halves."""
    p = {"g": 1.0, "o": 0.0, "h2": 0.0, "h3": 0.0, "sn": sn, "ct_cu": ct_cu,
         "wa": 63.5, "wb": 64.0, "vos": vos, "cn": cn, "noise": noise, "seed": seed}
    for k, u in enumerate(UNITS):
        p[f"w{k}"] = float(u)
    return p


def lsb_v(params):
    """One code (one unit of weight) as input volts: 2 Vref / (Ct/Cu) / g."""
    vref = params.get("vrefp", 1.0) - params.get("vrefn", 0.0)
    return 2.0 * vref / params["ct_cu"] / params["g"]


def write_params(path, params):
    missing = [n for n in PARAM_NAMES if n not in params]
    extra = [n for n in params if n not in PARAM_NAMES + ["vrefp", "vrefn"]]
    if missing or extra:
        zr.die(f"model parameters: missing {missing}, unknown {extra}")
    with open(path, "w") as fh:
        fh.write("# generated by benches/zeboc_model.py: parameters of zeboc_core_rnm, one run\n")
        for n in PARAM_NAMES:
            v = params[n]
            if n in ("noise", "seed"):
                if int(v) != v:
                    zr.die(f"model parameter {n} = {v} is not an integer")
                fh.write(f"{n} {int(v)}\n")
            else:
                fh.write(f"{n} {float(v)!r}\n")


# ---- build ----------------------------------------------------------------------------------

def _rtl():
    return [os.path.join(ROOT, "rtl", f) for f in ("zeboc_ckgate.sv", "zeboc_sar.sv",
                                                   "zeboc_trim.sv")]


_CPU = {"build": 0.0}
_BUILD_DIR = [None]


def _child_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def configure(sim=None, build_dir=None):
    """Choose the simulator ("verilator" or "icarus") and where the model is built: in each run
    folder (build_dir None, the default) or in one folder that many runs share; either way a
    build is named by a hash of its sources, tool and flags and is made once."""
    global SIM
    if sim is not None:
        SIM = sim
    _BUILD_DIR[0] = build_dir


def _build_cmd(sim, bdir, trace=False):
    # trace: the build that can write the engine's state (+trace=FILE), for inspection only
    define = ["-DZEBOC_MODEL_TRACE"] if trace else []
    if sim == "icarus":
        return ["iverilog", "-g2012", "-o", os.path.join(bdir, "zeboc_model.vvp"),
                "-s", "zeboc_model_tb"] + define + SOURCES + _rtl()
    if sim == "verilator":
        # --x-initial-edge: PD's rise from X at time 0 is an edge (see the module docstring).
        # One build job: one thread a run. C++ at -O1: builds in 20 s instead of 25 s (-Os) and
        # runs a conversion in 40 us instead of 47 us.
        return ["verilator", "--binary", "--timing", "--x-initial-edge", "--build-jobs", "1",
                "-Wno-fatal", "-Wno-ZERODLY", "-CFLAGS", "-O1", "--top-module", "zeboc_model_tb",
                "-Mdir", bdir, "-o", "zeboc_model"] + define + SOURCES + _rtl()
    zr.die(f"unknown simulator {sim}: verilator or icarus")


def _run_cmd(sim, bdir):
    if sim == "icarus":
        return ["vvp", "-n", os.path.join(bdir, "zeboc_model.vvp")]
    return [os.path.join(bdir, "zeboc_model")]


def build(run_dir, sim=None, trace=False):
    """Compile the model (once for given sources, tool and flags); return the command to run."""
    sim = sim or SIM
    base = os.path.abspath(_BUILD_DIR[0] or run_dir)
    os.makedirs(base, exist_ok=True)
    h = hashlib.sha256(" ".join(_build_cmd(sim, "BDIR", trace)).encode())
    for f in SOURCES + _rtl():
        h.update(f.encode() + b"\0" + open(f, "rb").read() + b"\0")
    bdir = os.path.join(base, f"zeboc_model_{sim}_{h.hexdigest()[:12]}")
    run = _run_cmd(sim, bdir)
    if os.path.exists(run[-1]):
        return run
    tmp = f"{bdir}.tmp{os.getpid()}"
    os.makedirs(tmp, exist_ok=True)
    cmd = _build_cmd(sim, tmp, trace)
    t0 = _child_cpu()
    try:
        res = subprocess.run(cmd, capture_output=True, text=True, cwd=tmp)
    except FileNotFoundError:
        zr.die(f"{cmd[0]} not found: the model cannot be built")
    _CPU["build"] += _child_cpu() - t0
    with open(os.path.join(tmp, "build.log"), "w") as fh:
        fh.write(" ".join(cmd) + "\n" + res.stdout + res.stderr)
    if res.returncode != 0 or not os.path.exists(_run_cmd(sim, tmp)[-1]):
        zr.die(f"{cmd[0]} failed to build the model (log in {tmp}/build.log):\n"
               + (res.stdout + res.stderr)[-2000:])
    try:
        os.rename(tmp, bdir)            # atomic: a build made at the same time by another run
    except OSError:                     # of the same sources wins, and this one is dropped
        shutil.rmtree(tmp, ignore_errors=True)
    if not os.path.exists(run[-1]):
        zr.die(f"the model build {bdir} has no {run[-1]}")
    return run


# ---- runs -----------------------------------------------------------------------------------

def words_hex(words):
    """The 168-bit W as hex digits: decision k's word in W[14k+13:14k]."""
    return zr.words_param(words).split("'h")[1]


LINE_RE = re.compile(r"^(\S+) (\S+) (\d+) ([0-9a-fA-F]{3}) ([01])$")
TDONE_RE = re.compile(r"^tdone (\S+) (\d+) ([01]) ([0-9a-fA-F]{42})$")
FROZEN_RE = re.compile(r"^frozen ([01])$")
RUNS = []     # (tag, conversions, simulated s, CPU s) of every run, for the timings


def convert(run_dir, params, words, src, trim_mode=0, tag="model", sim=None):
    """Run the model; return one dict a VALID: t_sample (s), vin (V), dout, d (12 bits, decision
    0 the MSB), pol. src is ("levels", [v, ...]), ("ramp", v0, v1, n), ("sine", amp, fin, n)
    or ("triangle", amp, fin, n). LEARN is 0: the engine stays idle."""
    return _simulate(run_dir, params, words, src, trim_mode, False, tag, sim)[0]


def _simulate(run_dir, params, words, src, trim_mode, learn_mode, tag, sim, extra=(),
              trace=False):
    """One model run: the codes (as convert) and the learn's lines (tdone, frozen; None in
    normal runs). In learn mode src's n is the most held samples the run may take; trace runs
    the build that can write the engine's state."""
    os.makedirs(run_dir, exist_ok=True)
    run = build(run_dir, sim, trace)
    pfile = os.path.join(run_dir, f"{tag}.params")
    out = os.path.join(run_dir, f"{tag}.codes")
    write_params(pfile, params)
    args = [f"+rnm_params={pfile}", f"+W={words_hex(words)}", f"+trim={int(trim_mode)}",
            f"+learn={int(bool(learn_mode))}",
            f"+vrefp={params.get('vrefp', 1.0)!r}", f"+vrefn={params.get('vrefn', 0.0)!r}",
            f"+cm={CM!r}", f"+out={out}"] + list(extra)
    if src[0] == "levels":
        lfile = os.path.join(run_dir, f"{tag}.levels")
        with open(lfile, "w") as fh:
            fh.write("".join(f"{float(v)!r}\n" for v in src[1]))
        args += ["+src=levels", f"+levels={lfile}"]
        n = len(src[1])
    elif src[0] == "ramp":
        args += ["+src=ramp", f"+v0={float(src[1])!r}", f"+v1={float(src[2])!r}",
                 f"+n={int(src[3])}"]
        n = int(src[3])
    elif src[0] in ("sine", "triangle"):
        args += [f"+src={src[0]}", f"+amp={float(src[1])!r}", f"+fin={float(src[2])!r}",
                 f"+n={int(src[3])}"]
        n = int(src[3])
    else:
        zr.die(f"unknown source {src[0]}")
    if os.path.exists(out):
        os.remove(out)
    t0 = _child_cpu()
    with open(os.path.join(run_dir, f"{tag}.log"), "w") as log:
        res = subprocess.run(run + args, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    cpu = _child_cpu() - t0
    text = open(os.path.join(run_dir, f"{tag}.log"), errors="replace").read()
    if res.returncode != 0 or re.search(r"^(\[\d+\] )?(%Fatal|%Error|FATAL|ERROR)|\berror:",
                                        text, re.M):
        zr.die(f"the model run {tag} failed (exit {res.returncode}): {text.strip()[-600:]}")
    codes = []
    tdone = frozen = None
    try:
        lines = open(out).read().splitlines()
    except OSError as err:
        zr.die(f"the model run {tag} wrote no codes: {err}")
    for line in lines:
        if line.startswith("#"):
            continue
        m = LINE_RE.match(line)
        if m:
            codes.append({"t_sample": float(m.group(1)) * 1e-9, "vin": float(m.group(2)),
                          "dout": int(m.group(3)), "d": int(m.group(4), 16),
                          "pol": int(m.group(5))})
            continue
        m = TDONE_RE.match(line) if learn_mode else None
        if m and tdone is None:
            wl = int(m.group(4), 16)
            tdone = {"t": float(m.group(1)) * 1e-9, "codes": int(m.group(2)),
                     "tfail": int(m.group(3)),
                     "words": [(wl >> (14 * k)) & 0x3FFF for k in range(12)]}
            continue
        m = FROZEN_RE.match(line) if learn_mode else None
        if m and frozen is None and tdone is not None:
            frozen = int(m.group(1))
            continue
        zr.die(f"{out}: unparsed line: {line!r}")
    if learn_mode:
        if tdone is None or frozen is None:
            zr.die(f"the model run {tag} ended without its tdone and frozen lines")
    else:
        expect = n * (2 if trim_mode else 1)
        if len(codes) != expect:
            zr.die(f"the model run {tag}: {len(codes)} codes, expected {expect}")
    RUNS.append((tag, len(codes), len(codes) * T_SAMPLE, cpu))
    return codes, (dict(tdone, frozen=frozen) if learn_mode else None)


def run_levels(run_dir, params, words, levels, noise=False, trim_mode=0, tag="levels", sim=None):
    """DOUT of one conversion at each DC level (V differential), in order; noise off unless
    asked (the specification's model_err is taken with the model's noise off)."""
    p = dict(params, noise=int(bool(noise)))
    return [c["dout"] for c in convert(run_dir, p, words, ("levels", list(levels)), trim_mode,
                                       tag, sim)]


def _bits(d):
    return format(d, "012b")    # decision 0 first (D[11 - k] = d_k)


def odc_record(run_dir, params, path, seed=None, n=TRIM_N, vmax=TRIM_VMAX, tag="odc", sim=None):
    """Trim mode (TRIM = 1) over a slow ramp of n held samples from -vmax to +vmax, noise as in
    params (keep it on: trim/README.md, limits of the method); each held sample's "+" code
    (POL = 1) and "-" code (POL = 0) written as one data line of the trim script's record.
    Returns the number of pairs."""
    p = dict(params)
    if seed is not None:
        p["seed"] = seed
    codes = convert(run_dir, p, NOMINAL_WORDS, ("ramp", -vmax, vmax, n), 1, tag, sim)
    lines = ["# ODC record generated by benches/zeboc_model.py from the model "
             "(zeboc_sar, TRIM = 1, with zeboc_core_rnm)",
             f"# ramp {-vmax:+.3f} V to {vmax:+.3f} V, {n} held samples; seed {int(p['seed'])}; "
             f"noise {int(p['noise'])}; cn {p['cn']:.4g} V, sn {p['sn']:.4g} V"]
    for i in range(n):
        plus, minus = codes[2 * i], codes[2 * i + 1]
        if (plus["pol"], minus["pol"]) != (1, 0) or plus["t_sample"] != minus["t_sample"]:
            zr.die(f"trim-mode codes of held sample {i} are not a + / - pair on one sample: "
                   f"{plus} {minus}")
        lines.append(f"+ {_bits(plus['d'])} - {_bits(minus['d'])} {plus['vin']:.6f}")
    lines.append(f"end {n}")
    with open(path, "w", newline="\n") as fh:
        fh.write("\n".join(lines) + "\n")
    return n


def run_trim(record, words_path):
    """One run of the production trim script on a record; its log (exit status, stdout,
    stderr) goes beside the words. Returns the completed process; a missing tclsh stops the
    caller."""
    try:
        res = subprocess.run(["tclsh", os.path.join(ROOT, "trim", "odc_trim.tcl"), record,
                              words_path], capture_output=True, text=True)
    except FileNotFoundError:
        zr.die("tclsh not found: the trim script cannot run")
    with open(words_path + ".log", "w") as fh:
        fh.write(f"exit status {res.returncode}\n--- stdout\n{res.stdout}--- stderr\n{res.stderr}")
    return res


def read_words(res, record, words_path):
    """The twelve words of a run that gave them; anything else stops the caller with the
    script's messages."""
    if res.returncode != 0:
        zr.die(f"the trim script gave no words (exit {res.returncode}) on {record}:\n"
               + res.stderr.strip())
    words = [int(l) for l in open(words_path).read().splitlines() if l and not l.startswith("#")]
    if len(words) != 12:
        zr.die(f"{words_path}: {len(words)} words, expected 12")
    return words


def trim(run_dir, record, words_path=None):
    """The production trim script on a record; return its twelve words. A refusal, a fault of
    the script or a missing tclsh stops the caller with the script's messages."""
    os.makedirs(run_dir, exist_ok=True)
    words_path = words_path or os.path.join(run_dir, os.path.basename(record) + ".words")
    return read_words(run_trim(record, words_path), record, words_path)


def trim_report(run_dir, record, words_path=None, refusal_ok=False):
    """trim(), and the fit's delta and residual rms (LSB) as the script printed them. With
    refusal_ok, a refusal (exit status 1 with the script's refusal message) returns (None,
    messages, None) instead of stopping the caller; a fault of the script still stops it."""
    os.makedirs(run_dir, exist_ok=True)
    words_path = words_path or os.path.join(run_dir, os.path.basename(record) + ".words")
    res = run_trim(record, words_path)
    refused = [l for l in res.stderr.splitlines() if l.startswith("odc_trim: refused: ")]
    if refusal_ok and res.returncode == 1 and refused:
        return None, refused, None
    words = read_words(res, record, words_path)
    m1 = re.search(r"^delta = (\S+) LSB", res.stdout, re.M)
    m2 = re.search(r"^residual_rms = (\S+) LSB", res.stdout, re.M)
    if not m1 or not m2:
        zr.die(f"the trim script printed no delta or residual ({words_path}.log)")
    return words, float(m1.group(1)), float(m2.group(1))


def _used(d):
    """A code the engine and the script use: its twelve decisions neither all 0 nor all 1."""
    return d not in (0x000, 0xFFF)


def learn(run_dir, params, seed=None, tag="learn", trace=False, sim=None):
    """The trim engine on the model (architecture, section 8): trim mode with LEARN = 1, the
    words W nominal, noise as in params, a triangle over +-LEARN_VMAX (16 sweeps), run to TDONE
    and LEARN_AFTER held samples more. Returns a dict: words (twelve, as WL shows them: the
    nominal words when tfail), tfail (0 or 1), latency (rising edges from the 32768th used
    pair to TDONE), t_done (s), samples (held samples up to that pair), codes (as convert,
    every code of the run), trace (the engine's state every 64 used pairs as rows of pairs,
    delta, w0..w9, w10 in units, from a build of its own; None unless asked). Stops the caller when TDONE does not come within LEARN_N held samples, when
    it does not follow the LEARN_PAIRS-th used pair within LEARN_LATENCY edges, or when the
    words move after it."""
    p = dict(params)
    if seed is not None:
        p["seed"] = seed
    extra = [f"+after={LEARN_AFTER}"]
    tpath = os.path.join(run_dir, f"{tag}.trace")
    if trace:
        extra.append(f"+trace={tpath}")
    codes, info = _simulate(run_dir, p, NOMINAL_WORDS,
                            ("triangle", LEARN_VMAX, LEARN_FIN, LEARN_N), 1, True, tag, sim,
                            extra, trace)

    # The 32768th used pair, and TDONE after it. The engine registers a "-" code at the edge
    # that ends its VALID cycle, 30.5 cycles after its sample's instant (cycle 3.5 of the pair
    # before); TDONE must follow within LEARN_LATENCY rising edges, the engine bench's bound. A
    # pair missed or counted twice moves TDONE by a whole pair, 32 edges, and fails it.
    used, last = 0, None
    for i in range(0, len(codes) - 1, 2):
        plus, minus = codes[i], codes[i + 1]
        if (plus["pol"], minus["pol"]) != (1, 0) or plus["t_sample"] != minus["t_sample"]:
            zr.die(f"learn {tag}: codes {i} and {i + 1} are not a + / - pair on one sample")
        used += _used(plus["d"]) and _used(minus["d"])
        if used == LEARN_PAIRS:
            last = i // 2
            break
    if last is None:
        zr.die(f"learn {tag}: {used} used pairs in the run, fewer than {LEARN_PAIRS}")
    t_reg = codes[2 * last]["t_sample"] + 30.5 * zr.T_CLK
    latency = (info["t"] - t_reg) / zr.T_CLK
    if not 0 < latency <= LEARN_LATENCY:
        zr.die(f"learn {tag}: TDONE rose {latency:.1f} edges after the {LEARN_PAIRS}th used "
               f"pair was registered, not within 1 to {LEARN_LATENCY}")
    if info["frozen"] != 1:
        zr.die(f"learn {tag}: WL, TDONE or TFAIL moved after TDONE")

    rows = None
    if trace:
        rows = np.loadtxt(tpath, comments="#", ndmin=2) / np.r_[1.0, [65536.0] * 12]
    return {"words": info["words"], "tfail": info["tfail"], "latency": latency,
            "t_done": info["t"], "samples": last + 1, "codes": codes, "trace": rows}


def true_words(params):
    """The weights the trim solves for, in units: w0..w10 scaled so that they sum to 1031 and
    w11 = 1, the sum rule of the script and the engine. The trim tests and the engine bench
    define their true weights the same way (trim/tests/run_tests.py, synth)."""
    w = [params[f"w{k}"] for k in range(12)]
    scale = 1031.0 / sum(w[:11])
    return [x * scale for x in w[:11]] + [1.0]


def word_errors(words, params):
    """Each word 0..10 in units (word / 16) minus its true weight (true_words)."""
    t = true_words(params)
    return [words[k] / 16.0 - t[k] for k in range(11)]


def from_core(p, harmonics):
    """The model's parameters from a core_params.measure() result: the weights, Ct/Cu, the hold
    step, the comparator's offset and noise and the sampling noise as measured; the sampler's
    polynomial only with harmonics (it was measured at 490 kHz, where it comes from the input's
    slope: the DC levels and slow ramps run without it). Noise on, seed 1 until a run sets it."""
    q = {"g": p["g"], "o": p["o"], "h2": p["h2"] if harmonics else 0.0,
         "h3": p["h3"] if harmonics else 0.0, "sn": p["sn"], "ct_cu": p["ct_cu"],
         "wa": p["wa"], "wb": p["wb"], "vos": p["vos"], "cn": p["cn"], "noise": 1, "seed": 1,
         "vrefp": p["vrefp"], "vrefn": p["vrefn"]}
    for k in range(12):
        q[f"w{k}"] = p["weights"][k]
    return q


def write_codes(path, codes):
    """The codes of a run, one a line, for the datasheet's plots (generated, never committed)."""
    with open(path, "w") as fh:
        fh.write("# generated by benches/zeboc_model.py: DOUT, one conversion a line\n")
        fh.write("".join(f"{int(x)}\n" for x in codes))


def sine(run_dir, params, words, noise=True, amp=SINE_AMP, cycles=SINE_CYCLES, n=SINE_N,
         tag="sine", sim=None):
    """n codes of a coherent sine, cycles cycles in n samples at 1 MS/s (2007 / 4096 MHz =
    489.99 kHz), amp volts peak differential (-1 dBFS: 0.713 V), common mode 0.9 V."""
    fin = cycles / (n * T_SAMPLE)
    p = dict(params, noise=int(bool(noise)))
    return np.array([c["dout"] for c in convert(run_dir, p, words, ("sine", amp, fin, n), 0,
                                                tag, sim)])


def density_span(params):
    """Half-span of the code-density ramp: 5 % beyond the converter's own range (+-516 codes
    and the offsets), at least 0.9 V."""
    c = lsb_v(params)
    own = 516 * c + (abs(params["o"]) + abs(params["vos"])) / params["g"]
    return max(0.9, 1.05 * own)


def density(run_dir, params, words, hits=64, noise=True, tag="density", sim=None):
    """Codes of a slow ramp slightly beyond the converter's range (density_span), with `hits`
    held samples a code on average."""
    v = density_span(params)
    n = int(math.ceil(hits * 2 * v / lsb_v(params)))
    p = dict(params, noise=int(bool(noise)))
    return np.array([c["dout"] for c in convert(run_dir, p, words, ("ramp", -v, v, n), 0,
                                                tag, sim)])


# ---- analysis -------------------------------------------------------------------------------

def _power(codes):
    """One-sided power of each bin 0 .. N/2 (no window)."""
    x = np.asarray(codes, dtype=float)
    n = x.size
    spec = np.abs(np.fft.rfft(x)) ** 2
    spec[1:-1] *= 2.0 if n % 2 == 0 else 1.0
    return spec


def _signal_bin(p, cycles):
    k = int(np.argmax(p[1:])) + 1
    if cycles is not None and k != cycles:
        zr.die(f"the largest bin is {k}, the sine is in bin {cycles}")
    return k


def sndr_db(codes, cycles=SINE_CYCLES):
    """Signal over every other bin but DC, coherent sine, no window."""
    p = _power(codes)
    k = _signal_bin(p, cycles)
    return 10 * math.log10(p[k] / (p[1:].sum() - p[k]))


def sfdr_db(codes, cycles=SINE_CYCLES):
    """Signal over the largest other bin but DC."""
    p = _power(codes)
    k = _signal_bin(p, cycles)
    others = np.delete(p[1:], k - 1)
    return 10 * math.log10(p[k] / others.max())


def enob(codes, cycles=SINE_CYCLES):
    return (sndr_db(codes, cycles) - 1.76) / 6.02


def _density_dnl(codes, min_hits=32):
    h = np.bincount(np.asarray(codes, dtype=int), minlength=1024)[:1024]
    inner = h[1:1023].astype(float)     # end codes 0 and 1023 excluded
    mean = inner.mean()
    if mean < min_hits:
        zr.die(f"code density: {mean:.1f} hits a code on average, fewer than {min_hits}")
    return inner / mean - 1.0


def missing_codes(codes):
    """Codes 1 .. 1022 that the code-density ramp never hit (review F5: every code is hit)."""
    h = np.bincount(np.asarray(codes, dtype=int), minlength=1024)[:1024]
    return int((h[1:1023] == 0).sum())


def dnl_lsb(codes):
    """Largest |DNL| of codes 1 .. 1022 against the uniform expectation of a linear ramp."""
    return float(np.abs(_density_dnl(codes)).max())


def inl_lsb(codes):
    """Largest |INL| of the transitions of codes 1 .. 1022, endpoint fit by code density."""
    dnl = _density_dnl(codes)
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return float(np.abs(inl).max())


# ---- Python recomputation of the model's equations (noise off) ------------------------------

def reference_decisions(params, vin, inj=0):
    """Twelve decisions (decision 0 first) of the model's equations for a differential input vin
    (V, as the core held it); inj 0 normal, +1 the "+" conversion, -1 the "-" one. The float
    operations are those of model/zeboc_core_rnm.sv, in the same order."""
    g, o, h2, h3 = params["g"], params["o"], params["h2"], params["h3"]
    v_held = g * vin + o + h2 * vin * vin + h3 * vin * vin * vin + 0.0
    c = 2.0 * (params.get("vrefp", 1.0) - params.get("vrefn", 0.0)) / params["ct_cu"]
    xa, xb = {0: (1, 0), 1: (0, 0), -1: (1, 1)}[inj]
    d = []
    for k in range(12):
        x = d + [1] + [0] * (11 - k)        # trial k: earlier decisions, own bit, rest clear
        u = 0.0
        for j in range(12):
            s = (SAMPLED >> (11 - j)) & 1
            u += (float(x[j]) - float(s)) * params[f"w{j}"]
        u += (float(xa) - 1.0) * params["wa"]
        u += float(xb) * params["wb"]
        v_td = v_held - c * u
        d.append(1 if v_td + 0.0 > params["vos"] else 0)
    return d


def reference_code(params, words, vin, inj=0):
    """DOUT = clamp(((S + 8) >> 4) - 4, 0, 1023), S = sum d_k W_k (architecture, section 1)."""
    d = reference_decisions(params, vin, inj)
    s = sum(w for dk, w in zip(d, words) if dk)
    return min(max(((s + 8) >> 4) - 4, 0), 1023)


# ---- selftest -------------------------------------------------------------------------------

def perturbed_params(frac=0.03, seed=3, **kw):
    """Nominal parameters with every weight off by +-frac (sign drawn with a fixed seed)."""
    p = nominal_params(**kw)
    rng = np.random.default_rng(seed)
    for k, s in enumerate(rng.choice([-1.0, 1.0], 12)):
        p[f"w{k}"] = UNITS[k] * (1.0 + s * frac)
    return p


def selftest(run_dir, sim):
    configure(sim=sim)
    os.makedirs(run_dir, exist_ok=True)
    t = time.time()
    build(run_dir)
    print(f"# build ({sim}): {time.time() - t:.1f} s wall, {_CPU['build']:.1f} s CPU")

    nom = nominal_params()
    ramp = [-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7]
    # Cross-check: the model's codes against the same equations in Python, noise off, normal
    # mode and both trim conversions, nominal and perturbed parameters (the latter with a hold
    # step, sampler terms, an offset and Ct/Cu off nominal, so that every term is exercised).
    pert = perturbed_params()
    odd = dict(pert, g=0.997, o=1.3e-3, h2=2e-3, h3=-4e-3, vos=-0.6e-3, ct_cu=1189.0)
    words_odd = [16 * u + (k % 3) - 1 for k, u in enumerate(UNITS)]
    fine = list(np.linspace(-0.86, 0.86, 301))
    worst = 0
    for name, p, w, lv in (("nominal", nom, NOMINAL_WORDS, ramp),
                           ("perturbed", odd, words_odd, ramp + fine)):
        for tm in (0, 1):
            cs = convert(run_dir, dict(p, noise=0), w, ("levels", lv), tm, f"xcheck_{name}_{tm}")
            miss = 0
            for i, cd in enumerate(cs):
                inj = 0 if tm == 0 else (1 if cd["pol"] else -1)
                ref_d = reference_decisions(p, cd["vin"], inj)
                ref_c = reference_code(p, w, cd["vin"], inj)
                if int("".join(map(str, ref_d)), 2) != cd["d"] or ref_c != cd["dout"]:
                    miss += 1
                    if miss <= 3:
                        print(f"# MISMATCH {name} trim={tm} vin={cd['vin']!r}: model "
                              f"{_bits(cd['d'])} {cd['dout']}, python {''.join(map(str, ref_d))}"
                              f" {ref_c}")
            worst = max(worst, miss)
            print(f"# cross-check {name}, trim mode {tm}: {len(cs)} codes, {miss} differ")
            if name == "nominal" and tm == 0:
                print("# nominal, 8 levels: " + " ".join(f"{v:+.1f}:{c['dout']}"
                                                         for v, c in zip(ramp, cs)))
    print(f"xcheck_mismatches = {worst}")

    def figures(label, p, words):
        s = sine(run_dir, p, words, tag=f"sine_{label}")
        print(f"sndr_{label}_db = {sndr_db(s):.2f}")
        print(f"sfdr_{label}_db = {sfdr_db(s):.2f}")
        print(f"enob_{label} = {enob(s):.3f}")
        return s

    figures("nominal", nom, NOMINAL_WORDS)
    dn = density(run_dir, nom, NOMINAL_WORDS, tag="density_nominal")
    print(f"dnl_nominal_lsb = {dnl_lsb(dn):.3f}")
    print(f"inl_nominal_lsb = {inl_lsb(dn):.3f}")

    # +-3 % weights: untrimmed, the ODC record of the real trim mode, the trim script, trimmed.
    print("# perturbed weights: " + " ".join(f"{pert[f'w{k}']:.2f}" for k in range(12)))
    figures("untrimmed", pert, NOMINAL_WORDS)
    rec = os.path.join(run_dir, "odc_perturbed.rec")
    odc_record(run_dir, pert, rec, seed=11)
    words = trim(run_dir, rec)
    print("# trimmed words: " + " ".join(map(str, words)))
    scale = sum(pert[f"w{k}"] for k in range(12)) / 1032.0
    err = [words[k] / 16.0 - pert[f"w{k}"] / scale for k in range(11)]
    print(f"trim_word_err_max_unit = {max(err, key=abs):+.3f}")
    figures("trimmed", pert, words)
    ideal = [round(16 * pert[f"w{k}"] / scale) for k in range(12)]
    print("# ideal words (16 w / scale, rounded): " + " ".join(map(str, ideal)))
    figures("ideal_words", pert, ideal)
    dt = density(run_dir, pert, words, tag="density_trimmed")
    print(f"dnl_trimmed_lsb = {dnl_lsb(dt):.3f}")
    print(f"inl_trimmed_lsb = {inl_lsb(dt):.3f}")
    du = density(run_dir, pert, NOMINAL_WORDS, tag="density_untrimmed")
    print(f"dnl_untrimmed_lsb = {dnl_lsb(du):.3f}")

    # The learn on the perturbed part, and the same codes through the engine bench's bit-exact
    # reference of zeboc_trim: the engine saw the stream that the model wrote.
    le = learn(run_dir, dict(pert, seed=11))
    print("# learned words: " + " ".join(map(str, le["words"])))
    print(f"learn_tfail = {le['tfail']}")
    print(f"learn_latency_edges = {le['latency']:.1f}")
    err = word_errors(le["words"], pert)
    print(f"learn_word_err_max_unit = {max(err[:10], key=abs):+.3f}")
    print(f"learn_word10_err_unit = {err[10]:+.3f}")
    sys.path.insert(0, os.path.join(ROOT, "tb"))
    import run_trim_tb as rt
    cs = le["codes"][:2 * le["samples"]]
    plus = np.array([c["d"] for c in cs[0::2]], dtype=np.int64)
    minus = np.array([c["d"] for c in cs[1::2]], dtype=np.int64)
    ref = rt.reference([rt.used_pairs(plus, minus)[0]])
    ref_words = ref["words"][0].tolist()
    differ = int(ref_words != le["words"] or int(ref["tfail"][0]) != le["tfail"])
    print("# reference words: " + " ".join(map(str, ref_words)))
    print(f"learn_reference_mismatches = {differ}")
    worst = max(worst, differ)
    figures("learned", pert, le["words"])

    print("# runs: tag, codes, CPU s")
    for tag, n, _sim_s, cpu in RUNS:
        print(f"#   {tag:28s} {n:7d} {cpu:7.2f}")
    return worst


def sweep(run_dir, sim, fracs=(0.005, 0.01, 0.03)):
    """Trimmed (real trim mode, trim script) and ideal-word figures for weights off by +-frac."""
    configure(sim=sim)
    for frac in fracs:
        pct = f"{frac * 100:g}".replace(".", "p")
        p = perturbed_params(frac=frac)
        scale = sum(p[f"w{k}"] for k in range(12)) / 1032.0
        ideal = [round(16 * p[f"w{k}"] / scale) for k in range(12)]
        rec = os.path.join(run_dir, f"odc_{pct}.rec")
        odc_record(run_dir, p, rec, seed=11, tag=f"odc_{pct}")
        words = trim(run_dir, rec)
        for label, w in (("trimmed", words), ("ideal_words", ideal)):
            s = sine(run_dir, p, w, tag=f"sine_{pct}_{label}")
            d = density(run_dir, p, w, tag=f"density_{pct}_{label}")
            print(f"sndr_{pct}pct_{label}_db = {sndr_db(s):.2f}")
            print(f"sfdr_{pct}pct_{label}_db = {sfdr_db(s):.2f}")
            print(f"dnl_{pct}pct_{label}_lsb = {dnl_lsb(d):.3f}")
            print(f"inl_{pct}pct_{label}_lsb = {inl_lsb(d):.3f}")


def main():
    import argparse
    ap = argparse.ArgumentParser(description="ZEBOC model runner")
    ap.add_argument("cmd", choices=["selftest", "sweep", "build"])
    ap.add_argument("--dir", default=os.path.join(ROOT, "build", "model_selftest"))
    ap.add_argument("--sim", default=SIM, choices=["verilator", "icarus"])
    a = ap.parse_args()
    if a.cmd == "build":            # make model: the build that the benches' runs share
        configure(sim=a.sim, build_dir=a.dir)
        print(" ".join(build(a.dir)))
        return
    if a.cmd == "sweep":
        sweep(a.dir, a.sim)
        return
    bad = selftest(a.dir, a.sim)
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
