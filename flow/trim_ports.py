#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# trim_ports.py: the engine's input cells for an unpowered VDDT
# ---------------------------------------------------------------------------------------------
"""The cells of zeboc_trim's gate netlist that its input ports reach, as a subcircuit for decks
that hold the engine's supply VDDT at 0 V (architecture section 8, design review E2).

usage: python3 flow/trim_ports.py [--depth N] flow/zeboc_trim.spice OUT.spice

Reads `.subckt zeboc_trim_gates` of flow/v2spice.py's output (ports CLK PD TRIM LEARN D11..D0
POL VALID WL167..WL0 TDONE TFAIL VPWR VGND, the kit's cell subcircuits after it) and writes
`.subckt zeboc_trim_inputs CLK PD TRIM LEARN D11..D0 POL VALID VPWR VGND` holding every cell
instance with a pin on one of the eighteen input ports (depth 1), or also the cells that those
cells drive, N levels deep. The kit's subcircuits of the cells kept are nested inside it, so
that a deck that also includes flow/zeboc_sar.spice gets no second definition of a kit cell.

With VDDT at 0 V every net of the engine sits at 0 V, so a pin of a kept cell that no kept cell
drives is tied to VGND; the nets that kept cells drive stay as their own nodes. The result is
the engine's load on the VDD domain, and is right only while VPWR is held at 0 V.

Fails (non-zero exit) on anything it can't read, and when an input port reaches a cell pin
that is not a transistor gate (then the VDD domain would see a junction or a channel, not only
gates): a missing subcircuit or port, a port order other than above, a device line that names no
kit device or a transistor without four terminals.
Run time 0.28 s wall on the first layout's netlist (4960 cells): 20 cells at depth 1 (a
dlygate4sd3_1 on each of D11..D0, POL and VALID, a clkdlybuf4s15_1 on each of PD, TRIM and
LEARN, and on CLK the two flops of the reset synchroniser and the clock gate), 59 at depth 2.
"""
import argparse
import os
import sys

BLOCK = "zeboc_trim_gates"
NAME = "zeboc_trim_inputs"
INPUTS = (["CLK", "PD", "TRIM", "LEARN"] + ["D%d" % k for k in range(11, -1, -1)]
          + ["POL", "VALID"])
OUTPUTS = ["WL%d" % k for k in range(167, -1, -1)] + ["TDONE", "TFAIL"]
SUPPLIES = ["VPWR", "VGND"]


def die(msg):
    sys.exit("trim_ports: %s" % msg)


# ---------------------------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------------------------
def subcircuits(path):
    """{name: (ports, body lines)} of every .subckt in the file, continuation lines joined."""
    with open(path) as fh:
        lines = fh.read().replace("\n+", " ").splitlines()
    found, cur = {}, None
    for line in lines:
        words = line.split()
        low = line.strip().lower()
        if low.startswith(".subckt"):
            if cur:
                die("%s: .subckt %s inside %s" % (path, words[1], cur))
            cur = words[1]
            found[cur] = ([w for w in words[2:] if "=" not in w], [])
        elif low.startswith(".ends"):
            cur = None
        elif cur and line.strip() and not line.startswith("*"):
            found[cur][1].append(line)
    return found


def gate_only_pins(cell, ports, body):
    """Pins of a kit cell that reach nothing but transistor gates inside it."""
    other = set()
    gates = set()
    for line in body:
        words = line.split()
        models = [i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")]
        if not words[0].upper().startswith("X") or len(models) != 1:
            die("%s: unread device line: %s" % (cell, line))
        nodes = words[1:models[0]]
        if "fet" in words[models[0]]:
            if len(nodes) != 4:
                die("%s: a transistor with %d terminals: %s" % (cell, len(nodes), line))
            gates.add(nodes[1])
            other.update(nodes[:1] + nodes[2:])
        else:
            other.update(nodes)
    return {p for p in ports if p in gates and p not in other}


# ---------------------------------------------------------------------------------------------
# Selection
# ---------------------------------------------------------------------------------------------
def select(instances, cells, depth):
    """Instances kept, in netlist order, and the nets that kept cells drive."""
    kept, driven = [], set()
    reach = set(INPUTS)
    for level in range(depth):
        new = []
        for inst in instances:
            if inst in kept or inst in new:
                continue
            name, nodes, cell = inst
            ports, _, gate_pins = cells[cell]
            hits = [p for p, n in zip(ports, nodes) if n in reach and n not in SUPPLIES]
            if not hits:
                continue
            for pin, node in zip(ports, nodes):
                if node in INPUTS and pin not in gate_pins:
                    die("input port %s reaches pin %s of %s (%s), not only gates"
                        % (node, pin, name, cell))
            new.append(inst)
        kept += new
        reach = set()
        for name, nodes, cell in new:
            ports, _, gate_pins = cells[cell]
            for pin, node in zip(ports, nodes):
                if pin not in gate_pins and node not in SUPPLIES:
                    reach.add(node)
        driven |= reach
    return [i for i in instances if i in kept], driven


# ---------------------------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------------------------
def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--depth", type=int, default=1, help="levels of cells kept (1: input cells)")
    ap.add_argument("netlist")
    ap.add_argument("out")
    args = ap.parse_args()
    if args.depth < 1:
        die("--depth must be 1 or more")
    if not os.path.isfile(args.netlist):
        die("%s not found" % args.netlist)

    found = subcircuits(args.netlist)
    if BLOCK not in found:
        die("%s holds no .subckt %s" % (args.netlist, BLOCK))
    ports, body = found[BLOCK]
    if ports != INPUTS + OUTPUTS + SUPPLIES:
        die("ports of %s are not CLK PD TRIM LEARN D11..D0 POL VALID WL167..WL0 TDONE TFAIL "
            "VPWR VGND" % BLOCK)

    # instances and their cells
    instances, cells = [], {}
    for line in body:
        words = line.split()
        if not words[0].upper().startswith("X"):
            die("unread line in %s: %s" % (BLOCK, line))
        cell = words[-1]
        if cell not in found:
            die("cell %s of %s is not defined in %s" % (cell, words[0], args.netlist))
        if cell not in cells:
            cports, cbody = found[cell]
            cells[cell] = (cports, cbody, gate_only_pins(cell, cports, cbody))
        if len(words) - 2 != len(cells[cell][0]):
            die("%s: %d nodes for the %d pins of %s" % (words[0], len(words) - 2,
                                                         len(cells[cell][0]), cell))
        instances.append((words[0], tuple(words[1:-1]), cell))

    kept, driven = select(instances, cells, args.depth)
    missing = [p for p in INPUTS if not any(p in nodes for _, nodes, _ in kept)]
    if missing:
        die("input ports that reach no cell: %s" % " ".join(missing))

    # pins that no kept cell drives go to VGND
    lines, tied = [], 0
    for name, nodes, cell in kept:
        out = []
        for node in nodes:
            if node in INPUTS or node in SUPPLIES or node in driven:
                out.append(node)
            else:
                out.append("VGND")
                tied += 1
        lines.append("%s %s %s" % (name, " ".join(out), cell))

    kinds = sorted({cell for _, _, cell in kept})
    with open(args.out, "w") as fh:
        fh.write("* %s: generated by flow/trim_ports.py (depth %d) from %s: do not edit.\n"
                 % (NAME, args.depth, os.path.basename(args.netlist)))
        fh.write("* The cells of %s that its input ports reach, for a VPWR held at 0 V\n"
                 "* only: %d cells, %d pins tied to VGND.\n" % (BLOCK, len(kept), tied))
        fh.write(".subckt %s %s\n+ %s\n" % (NAME, " ".join(INPUTS[:10]),
                                             " ".join(INPUTS[10:] + SUPPLIES)))
        fh.write("\n".join(lines) + "\n")
        for cell in kinds:
            cports, cbody = found[cell][:2]
            fh.write("\n.subckt %s %s\n%s\n.ends %s\n" % (cell, " ".join(cports),
                                                          "\n".join(cbody), cell))
        fh.write(".ends %s\n" % NAME)
    print("trim_ports: %s: %d cells (%s), %d pins tied to VGND"
          % (args.out, len(kept), ", ".join(kinds), tied))


if __name__ == "__main__":
    main()
