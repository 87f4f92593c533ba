#!/bin/sh
# synth_check.sh: synthesise zeboc_sar once with Yosys onto sky130_fd_sc_hd (tt liberty) and
# print the kit cell count as "cells = N" (review F11: at most about 350).
# Also prints, as a note, the cells' summed leakage from the ff_100C_1v95 liberty: the nearest
# kit liberty to ff_hot (1.98 V, 85 C); it is an estimate from the tables, not a simulation.
# Exits non-zero on a Yosys error or when a cell is left unmapped to the kit.
# The clock gates are written as a latch and an AND (rtl/zeboc_ckgate.sv), so here each counts
# as two cells (sky130_fd_sc_hd__dlxtn + an AND); bound to sky130_fd_sc_hd__dlclkp it is one.
set -u
cd "$(dirname "$0")/.." || exit 2
OUT=build/sar_synth
mkdir -p "$OUT" || exit 2
LIBDIR="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIB="$LIBDIR/sky130_fd_sc_hd__tt_025C_1v80.lib"
LEAKLIB="$LIBDIR/sky130_fd_sc_hd__ff_100C_1v95.lib"
if ! command -v yosys >/dev/null 2>&1; then
  echo "synth_check: yosys not found" >&2
  exit 2
fi
if [ ! -f "$LIB" ]; then
  echo "synth_check: liberty $LIB not found" >&2
  exit 2
fi

# The kit's lpflow isolation cells are not general logic; ORFS leaves them out too.
if ! yosys -q -l "$OUT/yosys.log" -p "read_slang rtl/zeboc_ckgate.sv rtl/zeboc_sar.sv; synth -top zeboc_sar; \
     dfflibmap -liberty $LIB; abc -liberty $LIB -dont_use sky130_fd_sc_hd__lpflow_*; \
     opt_clean; write_verilog -noattr $OUT/zeboc_sar_net.v; \
     tee -q -o $OUT/stat.json stat -json" >/dev/null 2>&1; then
  grep -i -B2 -A4 "error" "$OUT/yosys.log" | head -30 >&2
  echo "synth_check: yosys failed (log in $OUT/yosys.log)" >&2
  exit 2
fi

python3 - "$OUT/stat.json" "$OUT/zeboc_sar_net.v" "$LEAKLIB" <<'EOF'
import json, re, sys
stat = json.load(open(sys.argv[1]))
mod = stat["modules"]["\\zeboc_sar"]
types = mod["num_cells_by_type"]
bad = {t: n for t, n in types.items() if not t.startswith("sky130_fd_sc_hd__")}
kinds = sorted(types.items(), key=lambda x: -x[1])
flops = sum(n for t, n in types.items() if re.search(r"__(df|dl|sdf|edf)", t))
print("synth_check: %d cell types, %d flops and latches; most used: %s" % (
    len(types), flops, ", ".join("%s %d" % (t.replace("sky130_fd_sc_hd__", ""), n)
                                 for t, n in kinds[:6])))
try:
    lib = open(sys.argv[3]).read()
    leak = {}
    starts = list(re.finditer(r'\n\s*cell \("?(sky130_fd_sc_hd__\w+)"?\)\s*\{', lib))
    for i, m in enumerate(starts):
        end = starts[i + 1].start() if i + 1 < len(starts) else len(lib)
        mm = re.search(r"cell_leakage_power\s*:\s*([0-9.eE+-]+)", lib[m.end():end])
        if mm:
            leak[m.group(1)] = float(mm.group(1))
    total = sum(leak[t] * n for t, n in types.items() if t in leak)
    missing = [t for t in types if t not in leak]
    print("synth_check: leakage from ff_100C_1v95 tables %.0f nW, %.2f uA at 1.95 V%s" % (
        total, total / 1950.0, (" (no value for %s)" % missing) if missing else ""))
except OSError:
    print("synth_check: no ff liberty, leakage not estimated")
if bad:
    print("synth_check: cells not mapped to the kit: %s" % bad, file=sys.stderr)
    sys.exit(3)
print("cells = %d" % mod["num_cells"])
EOF
