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
LOGIC_RTL = ["zeboc_ckgate.sv", "zeboc_sar.sv"]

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


def logic_rtl():
    """The product logic's sources (zeboc_trim.sv is a block of its own)."""
    return [os.path.join(ROOT, "rtl", f) for f in LOGIC_RTL]


def compile_logic(run_dir, words=NOMINAL_WORDS, trim_mode=0, name="zeboc_logic.vvp"):
    rtl = logic_rtl()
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
# A schematic device of the core (the TRKB inverter's NMOS): its delvto, printed by every run,
# shows the mismatch draw. The extracted leaves renumber their own devices.
DELVTO_DEV = "m.xadc.xcore.xmti_n.msky130_fd_pr__nfet_01v8"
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


# The whole converter converting DC levels (adc_ramp, odc_levels): PD high from t = 0, falling
# between the clock edges at 62.5 and 125 ns; the reset synchroniser's output rises at the next
# rising edge (125 ns) and cycle 0 of the first conversion begins one edge later (187.5 ns).
T_PD = 100.3e-9
CM = 0.9                              # input common mode, V
T_STEP_BEFORE = 479.7e-9              # an input step comes this long before its track phase


def first_sample_start():
    """Start of the first conversion (cycle 0) after PD falls at T_PD; the benches check every
    code's sample time against this frame and fail if the logic differs."""
    return (int(T_PD / T_CLK) + 1) * T_CLK + T_CLK


def level_deck(c, title, levels, period, t_max, save, dat, vectors, tag):
    """Deck text: the converter (deck_head) with PD released at T_PD and the input (50 ohm a
    side, CM 0.9 V) at levels[n] V differential for the sample that starts at
    first_sample_start() + n * period. Each level after the first is applied T_STEP_BEFORE
    ahead of its track phase, in the previous sample's last conversion, off the clock edges, so
    that no source breakpoint meets a logic event. The run ends 2.5 cycles after the last
    sample's period. `save` and `vectors` are node lists for `save` and for `wrdata` into `dat`;
    the core's delvto device is echoed as `<tag>_delvto_v` (design review F2)."""
    t_first = first_sample_start()
    pts_p, pts_n = [], []
    for n, v in enumerate(levels):
        if n == 0:
            pts_p, pts_n = [(0.0, CM + v / 2)], [(0.0, CM - v / 2)]
            continue
        t_change = t_first + n * period - T_STEP_BEFORE
        pts_p += [(t_change, pts_p[-1][1]), (t_change + 1e-9, CM + v / 2)]
        pts_n += [(t_change, pts_n[-1][1]), (t_change + 1e-9, CM - v / 2)]
    t_stop = t_first + len(levels) * period + 2.5 * T_CLK
    return converter_deck(c, title, pwl(pts_p), pwl(pts_n), t_stop, t_max, save, dat, vectors,
                          tag)


def converter_deck(c, title, source_p, source_n, t_stop, t_max, save, dat, vectors, tag,
                   options=""):
    """Deck text: the converter (deck_head) with PD released at T_PD, each input driven through
    50 ohm by the source given (ngspice source text), a transient to t_stop at a maximum step
    t_max, the delvto echo and wrdata of `vectors` into `dat`. `options` is an extra line."""
    return deck_head(c, title) + "\n".join([
        options,
        f"Vpd pd 0 pwl(0 {{vdd}} {T_PD:.5e} {{vdd}} {T_PD + 0.2e-9:.5e} 0)",
        f"Vsp srcp 0 {source_p}",
        f"Vsn srcn 0 {source_n}",
        "Rsp srcp vinp 50",
        "Rsn srcn vinn 50",
        ".control",
        "set num_threads=1",
        "save " + " ".join(save),
        f"tran 0.1n {t_stop:.4e} 0 {t_max:.1e}",
        f"let dvt = @{DELVTO_DEV}[delvto]",
        f"echo {tag}_delvto_v = $&dvt",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {dat} " + " ".join(vectors),
        ".endc",
        ".end",
    ]) + "\n"


CODE_RE = re.compile(r"ZEBOC_CODE t_sample_ns=(\S+) t_valid_ns=(\S+) dout=(\d+) d=([0-9a-fA-FxXzZ]+) pol=(\S+)")


def run_ngspice(c, deck_text, deck_name, log_name, timeout_s=3000, shared=False):
    """Run ngspice in the run folder; return the log text. Fails on any ngspice error.
    shared=True: the deck is one that several benches run on the same corner and draw (the
    model's parameter decks: adc_ramp, model, odc_levels and weights all measure them). Its
    log and the files it writes with wrdata are kept under build/shared_runs, named by a hash
    of everything the simulation reads (shared_key), and an identical deck later or in another
    bench copies them instead of simulating again; one that asks while the first still runs
    waits for it (a lock a key)."""
    if shared:
        return shared_run(c, deck_text, deck_name, log_name, timeout_s)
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


SHARED_DIR = os.path.join(ROOT, "build", "shared_runs")
INCLUDE_RE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)", re.M | re.I)


def _hash_text(h, text, seen, base, run_dir):
    """Feed a netlist's lines into h, the run folder's path taken out and without comment lines
    (a comment moves no node), then every project file it includes, recursively (a relative
    path from the including file's folder); the kit's own files (under PDK_ROOT) are read by
    path alone."""
    lines = [l.replace(run_dir, "<RUN>") for l in text.splitlines()
             if not l.lstrip().startswith("*")]
    h.update("\n".join(lines).encode())
    pdk = os.path.abspath(os.environ.get("PDK_ROOT", "/nonexistent-kit-root")) + os.sep
    for name in INCLUDE_RE.findall(text):
        path = os.path.abspath(os.path.join(base, name))
        if path in seen:
            continue
        seen.add(path)
        h.update(f"\n<include {path.replace(run_dir, '<RUN>')}>\n".encode())
        if path.startswith(pdk):
            continue
        if not os.path.isfile(path):
            die(f"a deck includes {path}, which is missing")
        _hash_text(h, open(path, errors="replace").read(), seen, os.path.dirname(path), run_dir)


def shared_key(c, deck_text):
    """Hash of what one simulation reads: the deck with the run folder's path taken out, every
    project file it includes (header with corner, seed and supplies; the extracted leaves;
    the core), the run folder's .spiceinit and ngspice's version."""
    import hashlib
    h = hashlib.sha256()
    _hash_text(h, deck_text, set(), c.dir, c.dir)
    h.update(open(os.path.join(c.dir, ".spiceinit")).read().encode())
    h.update(subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout.encode())
    return h.hexdigest()[:32]


def shared_run(c, deck_text, deck_name, log_name, timeout_s):
    import fcntl
    import shutil
    outputs = re.findall(r"^\s*wrdata\s+(\S+)", deck_text, re.M)
    key = shared_key(c, deck_text)
    os.makedirs(SHARED_DIR, exist_ok=True)
    store = os.path.join(SHARED_DIR, key)
    with open(store + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not os.path.isfile(os.path.join(store, "complete")):
            text = run_ngspice(c, deck_text, deck_name, log_name, timeout_s)
            tmp = store + f".tmp{os.getpid()}"
            shutil.rmtree(tmp, ignore_errors=True)
            os.makedirs(tmp)
            for f in outputs + [log_name]:
                src = os.path.join(c.dir, f)
                if not os.path.isfile(src):
                    die(f"ngspice on {deck_name} wrote no {f}")
                shutil.copy(src, os.path.join(tmp, os.path.basename(f)))
            with open(os.path.join(tmp, "deck.sp"), "w") as fh:
                fh.write(deck_text)
            with open(os.path.join(tmp, "complete"), "w") as fh:
                fh.write(f"simulated in {c.dir}\n")
            shutil.rmtree(store, ignore_errors=True)
            os.rename(tmp, store)
            return text
    origin = open(os.path.join(store, "complete")).read().split(" in ", 1)[1].strip()
    with open(os.path.join(c.dir, deck_name), "w") as fh:
        fh.write(deck_text)
    for f in outputs:
        shutil.copy(os.path.join(store, os.path.basename(f)), os.path.join(c.dir, f))
    text = open(os.path.join(store, log_name), errors="replace").read()
    with open(os.path.join(c.dir, log_name), "w") as fh:
        fh.write(f"* shared result: this deck, identical in all it reads, was simulated in "
                 f"{origin}; its log follows\n" + text)
    return text


def was_shared(c, log_name):
    """True when the run folder's log is a shared result copied by shared_run."""
    with open(os.path.join(c.dir, log_name), errors="replace") as fh:
        return fh.readline().startswith("* shared result:")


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
