# ---------------------------------------------------------------------------------------------
# side_by_side.py: two runs' corner figures per row, with margin change
# ---------------------------------------------------------------------------------------------
# Usage: python3 tools/side_by_side.py CONFIG BEFORE_VALUES_CSV AFTER_VALUES_CSV
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from results import CORNERS, fmt, logged, rows_of  # noqa: E402


def corner_values(path, rows):
    """Row name -> {corner: value}, corners only (the draws are not compared). Rows judged on
    their draws take the corner runs' own printed figures."""
    if not os.path.exists(path):
        sys.exit(f"side_by_side.py: {path} is missing")
    out = {}
    for r in csv.DictReader(open(path)):
        if r["where"] in CORNERS:
            out.setdefault(r["row"], {})[r["where"]] = float(r["value"])
    spec = os.path.dirname(path)
    for row in rows:
        if row.get("samples") and not row.get("statistic") and row["name"] not in out:
            for c in CORNERS:
                v = logged(spec, row["figure"], c)
                if v is not None:
                    out.setdefault(row["name"], {})[c] = v
    return out


def margin(row, values):
    """Distance of the worst corner value from the row's limit (None without a limit)."""
    lo, hi = row.get("min"), row.get("max")
    if not values or (lo is None and hi is None):
        return None
    m = []
    if hi is not None:
        m.append(hi - max(values))
    if lo is not None:
        m.append(min(values) - lo)
    return min(m)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: side_by_side.py CONFIG BEFORE_VALUES_CSV AFTER_VALUES_CSV")
    config, before_path, after_path = sys.argv[1:]
    rows = rows_of(config)
    before, after = corner_values(before_path, rows), corner_values(after_path, rows)
    print(f"| row | limit | {' | '.join(CORNERS)} | margin before, after | change of margin |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for row in rows:
        name = row["name"]
        a, b = before.get(name, {}), after.get(name, {})
        if not a and not b:
            continue
        lo, hi = row.get("min"), row.get("max")
        limit = " to ".join(x for x in [f">= {lo}" if lo is not None else "",
                                         f"<= {hi}" if hi is not None else ""] if x)
        cells = []
        for c in CORNERS:
            cells.append("" if c not in a and c not in b else f"{fmt(a.get(c))} / {fmt(b.get(c))}")
        ma, mb = margin(row, list(a.values())), margin(row, list(b.values()))
        change = ""
        if ma is not None and mb is not None and ma > 0:
            change = f"{100 * (mb - ma) / ma:+.0f} %"
        print(f"| {name} | {limit} {row.get('unit', '')} | " + " | ".join(cells)
              + f" | {fmt(ma)}, {fmt(mb)} | {change} |")


if __name__ == "__main__":
    main()
