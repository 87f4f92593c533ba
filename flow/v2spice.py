# ---------------------------------------------------------------------------------------------
# v2spice.py: a block's gate netlist as a SPICE subcircuit
# ---------------------------------------------------------------------------------------------
"""A block's gate netlist as a SPICE subcircuit on the kit's cells.

usage: python3 flow/v2spice.py NETLIST.v KIT_CELLS.spice OUT.spice

Reads the flow's structural Verilog of zeboc_sar or zeboc_trim (flow/flow.mk, flow/trim.mk: the
final netlist, 6_final.v) and writes `.subckt MODULE_gates` with one X line a cell instance, its
pins in the order of the kit's subcircuit (libs.ref/sky130_fd_sc_hd/spice), and VPWR, VPB on the
subcircuit's VPWR, VGND, VNB on its VGND. Cells that hold no device (fill and tap cells) are left
out and counted. The subcircuits of the cells used are copied after it, so that the file stands
alone.
Bus bits become one port each (W[3] -> W3); the subcircuit's ports are in the fixed order of
the block's entry in BLOCKS below (benches/zeboc_gates.spice instantiates zeboc_sar_gates).
Fails (non-zero exit) on anything it can't read: a module not in BLOCKS, an unknown cell or pin,
a port other than the block's, a syntax it doesn't parse.
Run time 0.45 s wall, 0.33 s CPU on the 408-cell netlist (`time python3 flow/v2spice.py ...`).
"""
import os
import re
import sys

# Subcircuit ports of each block, in this order: (name, msb, lsb), msb = lsb = None for a
# scalar; and the make rule that writes its netlist, named in the output's first line.
BLOCKS = {
    "zeboc_sar": ([("CLK", None, None), ("PD", None, None), ("TRIM", None, None),
                   ("CMPP", None, None), ("CMPN", None, None), ("W", 167, 0),
                   ("TRK", None, None), ("CMPCK", None, None), ("X", 11, 0), ("XA", None, None),
                   ("XB", None, None), ("VALID", None, None), ("POL", None, None), ("DOUT", 9, 0),
                   ("D", 11, 0)],
                  "make flow; make gates copies it to flow/zeboc_sar.spice"),
    "zeboc_trim": ([("CLK", None, None), ("PD", None, None), ("TRIM", None, None),
                    ("LEARN", None, None), ("D", 11, 0), ("POL", None, None),
                    ("VALID", None, None), ("WL", 167, 0), ("TDONE", None, None),
                    ("TFAIL", None, None)],
                   "make trim-flow; make trim-gates copies it to flow/zeboc_trim.spice"),
}
SUPPLY = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND"}


def die(msg):
    sys.exit(f"v2spice: {msg}")


def shown_path(path):
    """The kit file's path as written in the output, with $PDK_ROOT for the kit's folder, so
    that the netlist is the same on every machine (flow/zeboc_sar.spice is committed)."""
    root = os.environ.get("PDK_ROOT", "")
    full = os.path.abspath(path)
    if root and full.startswith(os.path.abspath(root) + os.sep):
        return "$PDK_ROOT" + full[len(os.path.abspath(root)):]
    return full


def kit_cells(path):
    """{cell: (pins in order, number of devices, the subcircuit's text)} from the kit's SPICE."""
    cells, cur = {}, None
    with open(path) as fh:
        lines = fh.read().replace("\n+", " ").splitlines()
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            f = line.split()
            cur = f[1]
            cells[cur] = [[p for p in f[2:] if "=" not in p], 0, [line]]
        elif cur:
            cells[cur][2].append(line)
            if low.startswith(".ends"):
                cur = None
            elif low[:1] in "xmrcd":
                cells[cur][1] += 1
    return {k: (v[0], v[1], "\n".join(v[2])) for k, v in cells.items()}


TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bhdo][0-9a-fA-FxXzZ_]+|\d+|\S")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return TOKEN.findall(text)


def statements(toks):
    """Split the module body into statements at ';' (the header too)."""
    out, cur = [], []
    for t in toks:
        if t == ";":
            out.append(cur)
            cur = []
        else:
            cur.append(t)
    return out


def name_of(tok):
    return tok[1:] if tok.startswith("\\") else tok


def parse(path):
    toks = tokens(open(path).read())
    if "module" not in toks or "endmodule" not in toks:
        die(f"{path}: no module")
    body = toks[toks.index("module"):toks.index("endmodule")]
    stmts = statements(body)
    module = stmts[0][1]
    vectors = {}           # name -> (msb, lsb)
    directions = {}
    instances = []
    assigns = []
    for st in stmts[1:]:
        if not st:
            continue
        kw = st[0]
        if kw in ("input", "output", "inout", "wire"):
            rng = None
            rest = st[1:]
            if rest and rest[0] == "[":
                j = rest.index("]")
                msb, lsb = int(rest[1]), int(rest[3])
                rng = (msb, lsb)
                rest = rest[j + 1:]
            for n in [name_of(t) for t in rest if t != ","]:
                if rng:
                    vectors[n] = rng
                if kw != "wire":
                    directions[n] = kw
        elif kw == "assign":
            if "=" not in st:
                die(f"unparsed assign: {' '.join(st)}")
            i = st.index("=")
            assigns.append((st[1:i], st[i + 1:]))
        else:
            # CELL INST ( .PIN(expr), ... )
            cell, inst = st[0], name_of(st[1])
            if st[2] != "(" or st[-1] != ")":
                die(f"unparsed statement: {' '.join(st[:12])} ...")
            conns = {}
            i = 3
            while i < len(st) - 1:
                if st[i] == ",":
                    i += 1
                    continue
                if st[i] != "." or st[i + 2] != "(":
                    die(f"{inst}: only named connections are read ({' '.join(st[i:i + 6])})")
                pin = st[i + 1]
                depth, j = 1, i + 3
                while depth:
                    depth += {"(": 1, ")": -1}.get(st[j], 0)
                    j += 1
                conns[pin] = st[i + 3:j - 1]
                i = j
            instances.append((cell, inst, conns))
    return module, vectors, directions, instances, assigns


def bits(expr, vectors):
    """Net names of one Verilog expression (an identifier, a bit select, a constant, a concat)."""
    if not expr:
        return []
    if expr[0] == "{":
        out = []
        part = []
        for t in expr[1:-1] + [","]:
            if t == "," and part:
                out += bits(part, vectors)
                part = []
            elif t != ",":
                part.append(t)
        return out
    t = expr[0]
    m = re.fullmatch(r"(\d+)'b([01]+)", t)
    if m:
        return ["VPWR" if c == "1" else "VGND" for c in m.group(2)]
    if t.startswith("\\"):
        n = t[1:]
        return [n]
    if len(expr) == 4 and expr[1] == "[" and expr[3] == "]":
        return [f"{t}[{expr[2]}]"]
    if len(expr) == 1:
        if t in vectors:
            msb, lsb = vectors[t]
            step = -1 if msb >= lsb else 1
            return [f"{t}[{i}]" for i in range(msb, lsb + step, step)]
        return [t]
    die(f"unparsed expression: {' '.join(expr)}")


def main():
    if len(sys.argv) != 4:
        die("usage: v2spice.py NETLIST.v KIT_CELLS.spice OUT.spice")
    vpath, kpath, out = sys.argv[1:]
    for p in (vpath, kpath):
        if not os.path.isfile(p):
            die(f"{p} not found")
    kit = kit_cells(kpath)
    module, vectors, directions, instances, assigns = parse(vpath)
    if module not in BLOCKS:
        die(f"module {module} is none of {sorted(BLOCKS)}")
    ports_spec, made_by = BLOCKS[module]
    subckt = f"{module}_gates"

    # The ports must be exactly the block's.
    want = {n for n, _, _ in ports_spec}
    if set(directions) != want:
        die(f"ports differ from the expected set: extra {sorted(set(directions) - want)}, "
            f"missing {sorted(want - set(directions))}")
    port_bits = []
    for n, msb, lsb in ports_spec:
        if msb is None:
            if n in vectors:
                die(f"port {n} is a vector in the netlist")
            port_bits.append((n, n))
        else:
            if vectors.get(n) != (msb, lsb):
                die(f"port {n} is not [{msb}:{lsb}] in the netlist")
            port_bits += [(f"{n}[{i}]", f"{n}{i}") for i in range(msb, lsb - 1, -1)]

    # Aliases from assign statements (union of nets), ports and supplies keep their names.
    parent = {}

    def find(a):
        while parent.get(a, a) != a:
            a = parent[a]
        return a

    fixed = {v for v, _ in port_bits} | {"VPWR", "VGND"}
    for lhs, rhs in assigns:
        lb, rb = bits(lhs, vectors), bits(rhs, vectors)
        if len(lb) != len(rb):
            die(f"assign of unequal widths: {' '.join(lhs)} = {' '.join(rhs)}")
        for a, b in zip(lb, rb):
            ra, rb_ = find(a), find(b)
            if ra == rb_:
                continue
            if ra in fixed and rb_ in fixed:
                die(f"assign joins two ports or supplies: {ra} and {rb_}")
            if ra in fixed:
                parent[rb_] = ra
            else:
                parent[ra] = rb_

    spice_name = {v: s for v, s in port_bits}
    spice_name.update({"VPWR": "VPWR", "VGND": "VGND"})
    used = {s.lower() for s in spice_name.values()}

    def node(net):
        net = find(net)
        if net in spice_name:
            return spice_name[net]
        s = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)
        base, k = s, 1
        while s.lower() in used:
            k += 1
            s = f"{base}_{k}"
        used.add(s.lower())
        spice_name[net] = s
        return s

    lines, skipped, counts, floating = [], {}, {}, 0
    for cell, inst, conns in instances:
        if cell not in kit:
            die(f"cell {cell} (instance {inst}) is not in {kpath}")
        pins, ndev, _ = kit[cell]
        if ndev == 0:
            skipped[cell] = skipped.get(cell, 0) + 1
            continue
        counts[cell] = counts.get(cell, 0) + 1
        for p in conns:
            if p not in pins:
                die(f"{inst}: pin {p} is not a pin of {cell}")
        nodes = []
        for p in pins:
            if p in SUPPLY and p not in conns:
                nodes.append(SUPPLY[p])
            elif p in conns and conns[p]:
                b = bits(conns[p], vectors)
                if len(b) != 1:
                    die(f"{inst}.{p}: {len(b)} bits on one pin")
                nodes.append(SUPPLY.get(b[0], node(b[0])) if p in SUPPLY else node(b[0]))
            else:
                floating += 1
                nodes.append(f"nc_{floating}")
        xname = "X" + re.sub(r"[^A-Za-z0-9_]", "_", inst)
        lines.append(f"{xname} {' '.join(nodes)} {cell}")

    ports = [s for _, s in port_bits]
    ncells = sum(counts.values())
    with open(out, "w") as fh:
        fh.write(f"* {subckt}: generated by flow/v2spice.py from "
                 f"{os.path.basename(vpath)} of the flow ({made_by}): do not edit.\n")
        fh.write(f"* {ncells} kit cells with devices, {len(counts)} kinds; left out, no devices: "
                 + (", ".join(f"{k} {v}" for k, v in sorted(skipped.items())) or "none")
                 + f"; {floating} unconnected cell pins.\n")
        fh.write("* Supplies: VPWR (VPB on it), VGND (VNB on it). The cells' subcircuits follow, "
                 f"as in {shown_path(kpath)}.\n")
        fh.write(f".subckt {subckt}\n")
        for i in range(0, len(ports), 12):
            fh.write("+ " + " ".join(ports[i:i + 12]) + "\n")
        fh.write("+ VPWR VGND\n")
        fh.write("\n".join(lines) + "\n")
        fh.write(f".ends {subckt}\n")
        for cell in sorted(counts):
            fh.write("\n" + kit[cell][2] + "\n")
    print(f"v2spice: {out}: {ncells} cells ({sum(skipped.values())} "
          f"fill/tap cells left out), {floating} unconnected pins")


if __name__ == "__main__":
    main()
