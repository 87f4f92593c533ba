# ---------------------------------------------------------------------------------------------
# trim_flow_report.py: the bench trim_flow, the trim engine's final layout
# ---------------------------------------------------------------------------------------------
"""The bench `trim_flow`: figures of the trim engine's final layout from its flow's report.

`make trim-flow` (flow/trim.mk) runs ORFS on rtl/zeboc_trim.sv (flow/trim/config.mk; sky130hd,
slow and fast corners, 5 % derate) and then flow/report.tcl on the final layout, which writes
build/trim_flow/report.txt, with the routing's own checks added (its lines drc and antenna), and
flow/v2spice.py, which writes the final gate netlist build/trim_flow/zeboc_trim.spice. The
engine is a hard block of its own on the supply VDDT (architecture, section 8; design review,
finding E2). The committed copy of that netlist, flow/zeboc_trim.spice (`make trim-gates`
writes it), is the one that benches simulate; this bench checks that the two are the same file,
byte for byte. It runs no tool and simulates nothing (no corners: the report holds both of the
flow's Liberty corners).

While `make test` runs the engine's flow, build/trim_flow.running holds its process id; this
bench waits for that process to end (benches/flow_report.py, wait_for_flow: at most an hour), then fails if
build/trim_flow.rc holds a non-zero exit code of the flow.

Prints:
  setup_slack_ns      worst setup slack over the slow and fast corners
  hold_slack_ns       worst hold slack over the slow and fast corners
  setup_slack_slow_ns, hold_slack_fast_ns  the same at the corner that binds each
  violations          all of the four below, summed
  timing_violations   setup plus hold violating endpoints, both corners
  rule_violations     max slew, max capacitance and max fanout violations, both corners
  drc_violations      violations left by detailed routing (its final DRC report)
  antenna_violations  nets that break an antenna rule after routing's antenna repair
  cells               kit cells of the final layout, fill and tap cells excluded (antenna diodes
                      counted)
  flops               flip-flops of the final layout (the leakage that E2 moved to VDDT)
  cells_synth         kit cells out of synthesis (before repair, clock tree and hold buffers)
  hold_buffers, clock_buffers  the delay cells of hold repair and the clock-tree buffers
Fails (non-zero exit, no figures) when the report or one of its lines is missing or unread, when
it is older than an input of the flow (run `make trim-flow`), when the flow failed or still runs
after the wait, when flow/zeboc_trim.spice differs from build/trim_flow/zeboc_trim.spice, or when
flow/zeboc_trim_inputs.spice differs from what flow/trim_ports.py makes of it (run `make
trim-gates` and commit both).
Simulates nothing; run time 0.24 s wall, 0.22 s CPU (`time python3 benches/trim_flow_report.py`).
The flow itself (`make trim-flow`) takes about 21 minutes wall and 21 CPU-minutes
(flow/trim/config.mk).
"""
import os
import re
import subprocess
import sys
import tempfile

# ---------------------------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------------------------
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "trim_flow")
REPORT = os.path.join(WORK, "report.txt")
SYNTH_STAT = os.path.join(WORK, "reports", "sky130hd", "zeboc_trim", "base", "synth_stat.txt")
BUILT_GATES = os.path.join(WORK, "zeboc_trim.spice")
COMMITTED_GATES = os.path.join(ROOT, "flow", "zeboc_trim.spice")
INPUTS = [os.path.join(ROOT, p) for p in (
    "rtl/zeboc_trim.sv", "rtl/zeboc_ckgate.sv", "flow/trim/config.mk", "flow/trim/constraint.sdc",
    "flow/trim/fastroute.tcl", "flow/bind_ckgate.tcl", "flow/cts_nets.tcl", "flow/corners.mk",
    "flow/report.tcl", "flow/trim.mk")]
RUNNING = os.path.join(ROOT, "build", "trim_flow.running")
FLOW_RC = os.path.join(ROOT, "build", "trim_flow.rc")
INPUT_CELLS = os.path.join(ROOT, "flow", "zeboc_trim_inputs.spice")

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import flow_report as fr  # noqa: E402

fr.PREFIX[0] = "trim_flow_report"
die, rel, RULES = fr.die, fr.rel, fr.RULES


def main():
    fr.wait_for_flow(RUNNING, FLOW_RC, "the engine's flow", "build/trim_flow.out")
    fr.check_current(BUILT_GATES, COMMITTED_GATES, REPORT, SYNTH_STAT, INPUTS, "trim-flow",
                     "trim-gates", "")

    # Committed input cells equal to those the committed netlist gives (flow/trim_ports.py)
    with tempfile.TemporaryDirectory() as tmp:
        fresh = os.path.join(tmp, "zeboc_trim_inputs.spice")
        p = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "trim_ports.py"),
                            COMMITTED_GATES, fresh], capture_output=True, text=True)
        if p.returncode != 0:
            die("flow/trim_ports.py failed: " + (p.stderr or p.stdout).strip())
        if not os.path.isfile(INPUT_CELLS) or open(fresh, "rb").read() != open(INPUT_CELLS,
                                                                                "rb").read():
            die("flow/zeboc_trim_inputs.spice differs from what flow/trim_ports.py makes of "
                "flow/zeboc_trim.spice: run `make trim-gates` and commit it")

    # Figures
    corners, checks, cells, by_master = fr.read_report(REPORT, ("drc", "antenna"))
    synth = fr.synth_cells(SYNTH_STAT)
    timing = sum(c[r] for c in corners.values() for r in RULES[:2])
    rules = sum(c[r] for c in corners.values() for r in RULES[2:])
    flops = sum(n for m, n in by_master.items() if re.match(r"sky130_fd_sc_hd__(e|s)?df", m))
    hold_buffers = sum(n for m, n in by_master.items() if "__dlygate" in m)
    clock_buffers = sum(n for m, n in by_master.items() if "__clkbuf" in m)
    print(f"setup_slack_ns = {min(c['setup'] for c in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(c['hold'] for c in corners.values()):.4f}")
    print(f"setup_slack_slow_ns = {corners['slow']['setup']:.4f}")
    print(f"hold_slack_fast_ns = {corners['fast']['hold']:.4f}")
    print(f"violations = {timing + rules + checks['drc'] + checks['antenna']}")
    print(f"timing_violations = {timing}")
    print(f"rule_violations = {rules}")
    print(f"drc_violations = {checks['drc']}")
    print(f"antenna_violations = {checks['antenna']}")
    print(f"cells = {cells}")
    print(f"flops = {flops}")
    print(f"cells_synth = {synth}")
    print(f"hold_buffers = {hold_buffers}")
    print(f"clock_buffers = {clock_buffers}")


if __name__ == "__main__":
    main()
