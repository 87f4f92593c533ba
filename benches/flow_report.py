"""flow_report.py: the bench `flow`: figures of the logic's final layout from the flow's report.

`make flow` runs ORFS on the logic's RTL (flow/config.mk; sky130hd, slow and fast corners) and then
flow/report.tcl on the final layout, which writes build/flow/report.txt, and flow/v2spice.py,
which writes the final gate netlist build/flow/zeboc_sar.spice. The power and pd benches
simulate the committed copy of that netlist, flow/zeboc_sar.spice (`make gates` writes it), so
that `make test` can run the converter's sign-off while the flow runs beside it. This bench
checks that the two are the same file, byte for byte: the benches simulated the logic that the
flow builds from rtl/ today. It runs no tool and simulates nothing (no corners: the report
holds both of the flow's Liberty corners).

While `make test` runs the flow, build/flow.running holds the flow's process id; this bench
waits for that process to end (a poll every 5 s, at most WAIT_POLLS polls), then fails if
build/flow.rc holds a non-zero exit code of the flow.

Prints:
  setup_slack_ns    worst setup slack over the slow and fast corners
  hold_slack_ns     worst hold slack over the slow and fast corners
  setup_slack_slow_ns, hold_slack_fast_ns  the same at the corner that binds each
  violations        setup plus hold violating endpoints plus max slew, max capacitance and max
                    fanout violations, summed over both corners
  cells             kit cells of the final layout, fill and tap cells excluded (antenna diodes
                    counted)
  cells_synth       kit cells out of synthesis (before repair, clock tree and hold buffers)
  hold_buffers, clock_buffers  the delay cells of hold repair and the clock-tree buffers
Fails (non-zero exit, no figures) when the report or one of its lines is missing or unread, when
it is older than an input of the flow (run `make flow`), when the flow failed or still runs after
the wait, or when flow/zeboc_sar.spice differs from build/flow/zeboc_sar.spice (run `make gates`
and commit it).
Simulates nothing; run time 0.37 s wall, 0.25 s CPU (`time python3 benches/flow_report.py`). The
flow itself (`make flow`) takes about 7 minutes wall and 13 CPU-minutes (flow/config.mk).
"""
import os
import re
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
REPORT = os.path.join(ROOT, "build", "flow", "report.txt")
SYNTH_STAT = os.path.join(ROOT, "build", "flow", "reports", "sky130hd", "zeboc_sar", "base",
                          "synth_stat.txt")
INPUTS = [os.path.join(ROOT, "rtl", f) for f in ("zeboc_ckgate.sv", "zeboc_sar.sv")] + [
    os.path.join(ROOT, "flow", f) for f in ("config.mk", "constraint.sdc", "bind_ckgate.tcl",
                                            "cts_nets.tcl", "corners.mk", "report.tcl")]
BUILT_GATES = os.path.join(ROOT, "build", "flow", "zeboc_sar.spice")
COMMITTED_GATES = os.path.join(ROOT, "flow", "zeboc_sar.spice")
RUNNING = os.path.join(ROOT, "build", "flow.running")
FLOW_RC = os.path.join(ROOT, "build", "flow.rc")
WAIT_POLLS = 720                       # 5 s each: an hour; the flow takes about 7 minutes
RULES = ["setup_violations", "hold_violations", "max_slew", "max_cap", "max_fanout"]


PREFIX = ["flow_report"]               # the bench's name in its messages


def die(msg):
    sys.exit(f"{PREFIX[0]}: {msg}")


def rel(path):
    return os.path.relpath(path, ROOT)


# ---------------------------------------------------------------------------------------------
# Shared with the trim engine's bench (benches/trim_flow_report.py)
# ---------------------------------------------------------------------------------------------
def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def wait_for_flow(running, flow_rc, what, out):
    """Wait while make test's flow runs; fail if it failed or outlasts the wait."""
    if os.path.isfile(running):
        text = open(running).read().strip()
        if not text.isdigit():
            die(f"unread process id in {rel(running)}: {text!r}")
        pid = int(text)
        for _ in range(WAIT_POLLS):
            if not alive(pid):
                break
            time.sleep(5)
        else:
            die(f"{what} (process {pid}) still runs after {WAIT_POLLS} polls of 5 s")
    if os.path.isfile(flow_rc):
        rc = open(flow_rc).read().strip()
        if rc != "0":
            die(f"{what} failed (exit {rc!r} in {rel(flow_rc)}; its output is in {out})")


def check_current(built, committed, report, synth_stat, inputs, flow_target, gates_target,
                  committed_note):
    """The committed netlist equal to the flow's, and the report newer than every input."""
    for path in (built, committed):
        if not os.path.isfile(path):
            die(f"{rel(path)} not found: run `make {flow_target}` (and `make {gates_target}`)")
    if open(built, "rb").read() != open(committed, "rb").read():
        die(f"{rel(committed)}{committed_note} differs from the flow's {rel(built)}: run "
            f"`make {gates_target}` and commit it")
    for path in (report, synth_stat):
        if not os.path.isfile(path):
            die(f"{rel(path)} not found: run `make {flow_target}` first")
    made = min(os.path.getmtime(report), os.path.getmtime(synth_stat))
    for path in inputs:
        if not os.path.isfile(path):
            die(f"flow input {rel(path)} not found")
        if os.path.getmtime(path) > made:
            die(f"the report {rel(report)} is older than {rel(path)}: run `make {flow_target}`")


def read_report(report, checks=()):
    """{corner: figures}, {routing check: count} of the checks named, the cell count and
    {master: count}; any other line fails."""
    corners, counts, cells, by_master = {}, {}, None, {}
    for line in open(report):
        f = line.split()
        if not f:
            continue
        if f[0] == "corner":
            if len(f) != 2 + 2 * (2 + len(RULES)):
                die(f"unread line: {line.strip()}")
            kv = dict(zip(f[2::2], f[3::2]))
            try:
                corners[f[1]] = {"setup": float(kv["setup_slack_ns"]),
                                 "hold": float(kv["hold_slack_ns"]),
                                 **{r: int(kv[r]) for r in RULES}}
            except (KeyError, ValueError):
                die(f"unread line: {line.strip()}")
        elif f[0] in checks and len(f) == 2 and f[1].isdigit():
            counts[f[0]] = int(f[1])
        elif f[0] == "cells" and len(f) == 2:
            cells = int(f[1])
        elif f[0] == "cell" and len(f) == 3:
            by_master[f[1]] = int(f[2])
        elif f[0] != "excluded":
            die(f"unread line: {line.strip()}")
    for c in ("slow", "fast"):
        if c not in corners:
            die(f"no line for the {c} corner in {rel(report)}")
    for c in checks:
        if c not in counts:
            die(f"no {c} line in {rel(report)}")
    if cells is None or not by_master or sum(by_master.values()) != cells:
        die("the cell count is missing or disagrees with the cells listed")
    return corners, counts, cells, by_master


def synth_cells(synth_stat):
    """Kit cells out of synthesis, from Yosys's statistics."""
    synth = None
    for line in open(synth_stat):
        m = re.match(r"\s*(\d+)\s+\S+\s+cells\s*$", line)
        if m:
            synth = int(m.group(1))
    if synth is None:
        die(f"no cell count in {rel(synth_stat)}")
    return synth


# ---------------------------------------------------------------------------------------------
# The logic's bench
# ---------------------------------------------------------------------------------------------
def main():
    wait_for_flow(RUNNING, FLOW_RC, "the flow", "build/flow.out")
    check_current(BUILT_GATES, COMMITTED_GATES, REPORT, SYNTH_STAT, INPUTS, "flow", "gates",
                  ", which the power and pd benches simulate,")
    corners, _, cells, by_master = read_report(REPORT)
    synth = synth_cells(SYNTH_STAT)

    hold_buffers = sum(n for m, n in by_master.items() if "__dlygate" in m)
    clock_buffers = sum(n for m, n in by_master.items() if "__clkbuf" in m)
    setup = min(c["setup"] for c in corners.values())
    hold = min(c["hold"] for c in corners.values())
    violations = sum(c[r] for c in corners.values() for r in RULES)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"setup_slack_slow_ns = {corners['slow']['setup']:.4f}")
    print(f"hold_slack_fast_ns = {corners['fast']['hold']:.4f}")
    print(f"violations = {violations}")
    print(f"cells = {cells}")
    print(f"cells_synth = {synth}")
    print(f"hold_buffers = {hold_buffers}")
    print(f"clock_buffers = {clock_buffers}")


if __name__ == "__main__":
    main()
