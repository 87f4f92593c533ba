"""Shared pieces of the command benches that simulate the whole converter (adc_ramp, later the
model's parameter runs): the corner from signoff's environment, the logic compiled for d_cosim,
a deck around zeboc_adc, one ngspice run, and the codes that the logic prints.

signoff sets SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (models, corner, seed, .param vdd,
vrefp, vrefn), SIGNOFF_NETLIST (the leaf cells) and SIGNOFF_VDD; everything here fails loudly
when one of them, a tool, or a simulation is missing: a check that can't run is never a pass.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_CLK = 62.5e-9                      # 16 MHz
T_CONV = 16 * T_CLK                  # 1 MS/s
UNITS = [480, 256, 136, 72, 40, 22, 12, 6, 4, 2, 1, 1]   # decision k = 0 .. 11
NOMINAL_WORDS = [16 * u for u in UNITS]                   # Q10.4

# The kit's models want ngspice's HSPICE-compatible reading, as signoff's own runs set it.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def die(msg):
    sys.exit(f"{os.path.basename(sys.argv[0])}: {msg}")


def env(name):
    value = os.environ.get(name)
    if not value:
        die(f"{name} is not set: run this bench through signoff (signoff sim or run)")
    return value


class Corner:
    def __init__(self):
        self.dir = env("SIGNOFF_DIR")
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.vrefp = float(env("SIGNOFF_VREFP"))
        self.vrefn = float(env("SIGNOFF_VREFN"))
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        os.makedirs(self.dir, exist_ok=True)
        with open(os.path.join(self.dir, ".spiceinit"), "w") as fh:
            fh.write(SPICEINIT)


def words_param(words):
    """168-bit W as a Verilog literal: decision k's word in W[14k+13:14k]."""
    value = 0
    for k, w in enumerate(words):
        if not 0 <= w < (1 << 14):
            die(f"trim word {k} = {w} is outside Q10.4")
        value |= int(w) << (14 * k)
    return f"168'h{value:042x}"


def compile_logic(run_dir, words=NOMINAL_WORDS, trim_mode=0, name="zeboc_logic.vvp"):
    rtl = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
                 if f.endswith(".sv"))
    cmd = ["iverilog", "-g2012", "-o", os.path.join(run_dir, name),
           f"-Pzeboc_cosim.W={words_param(words)}", f"-Pzeboc_cosim.TRIM_MODE={trim_mode}",
           "-s", "zeboc_cosim", os.path.join(ROOT, "benches", "zeboc_cosim.sv")] + rtl
    res = subprocess.run(cmd, capture_output=True, text=True)
    if res.returncode != 0:
        die("iverilog failed:\n" + res.stdout + res.stderr)


# The 16 MHz clock reaches only the logic, through an adc_bridge at VDD/2, so a sine that
# crosses VDD/2 rising at 62.5 ns * n (0.12 V/ns there) gives the logic the same edges as a
# pulse. A pulse source is not used: its breakpoints, meeting d_cosim's own event breakpoints,
# stop ngspice with "timestep too small" (doc/failures.md).
CLOCK = "Vclk clk 0 sin({vdd/2} 1.2 16meg 0 0 0)"


def deck_head(c, title):
    return "\n".join([
        title,
        f".include {c.header}",
        f".include {c.netlist}",
        f".include {ROOT}/cells/zeboc_core.spice",
        f".include {ROOT}/benches/zeboc_adc.spice",
        "XADC vinp vinn vrefp vrefn vdd 0 clk pd valid trk zeboc_adc",
        "Vdd vdd 0 {vdd}",
        "Vrp vrefp 0 {vrefp}",
        "Vrn vrefn 0 {vrefn}",
        CLOCK,
    ]) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


CODE_RE = re.compile(r"ZEBOC_CODE t_sample_ns=(\S+) t_valid_ns=(\S+) dout=(\d+) d=([0-9a-fA-FxXzZ]+) pol=(\S+)")


def run_ngspice(c, deck_text, deck_name, log_name, timeout_s=3000):
    """Run ngspice in the run folder; return the log text. Fails on any ngspice error."""
    deck = os.path.join(c.dir, deck_name)
    with open(deck, "w") as fh:
        fh.write(deck_text)
    log = os.path.join(c.dir, log_name)
    with open(log, "w") as out:
        try:
            res = subprocess.run(["ngspice", "-b", deck], cwd=c.dir, stdout=out,
                                 stderr=subprocess.STDOUT, timeout=timeout_s)
        except subprocess.TimeoutExpired:
            die(f"ngspice on {deck_name} ran past {timeout_s} s")
    text = open(log, errors="replace").read()
    bad = [l for l in text.splitlines()
           if re.search(r"\berror\b", l, re.I) and "reltol" not in l.lower()]
    if res.returncode != 0 or bad:
        die(f"ngspice failed on {deck_name} (exit {res.returncode}): "
            + "; ".join(bad[:3]) + f"; see {log}")
    return text


def parse_codes(text):
    codes = []
    for m in CODE_RE.finditer(text):
        d = m.group(4)
        if re.search(r"[xXzZ]", d) or re.search(r"[xXzZ]", m.group(5)):
            die(f"the logic printed an unknown value: {m.group(0)}")
        codes.append({"t_sample": float(m.group(1)) * 1e-9, "t_valid": float(m.group(2)) * 1e-9,
                      "dout": int(m.group(3)), "d": int(d, 16), "pol": int(m.group(5))})
    return codes


def raw_sum(d):
    """D = sum of decisions times nominal unit weights (D[11 - k] is decision k)."""
    return sum(UNITS[k] for k in range(12) if (d >> (11 - k)) & 1)


def read_post_inputs(dat_name, tool):
    """For a deck's post script: the run's log (run.log) and its wrdata file, both in
    $SIGNOFF_DIR; exits with the tool's name when either cannot be read."""
    import numpy as np
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        log = open(os.path.join(run, "run.log"), errors="replace").read()
        data = np.loadtxt(os.path.join(run, dat_name), skiprows=1)
    except (OSError, ValueError) as err:
        sys.exit(f"{tool}: cannot read the run's output: {err}")
    return log, data
