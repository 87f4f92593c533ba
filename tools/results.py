"""Prints the results table of a sign-off run as Markdown: each row of the configurations, its
figure and limit, the value at each corner, the worst over the mismatch draws, the margin of the
worst value against the limit, and whether the row is met, missed or open (on signoff/pending).

It reads what signoff wrote (build/signoff/NAME/spec/values.csv for the values, report.json for
each row's status as signoff judged it) and the rows' limits from the configurations; it judges
nothing itself: the margin is only the worst value's distance from the limit.

usage: python3 tools/results.py [signoff/zeboc.toml signoff/cdac.toml]
"""
import csv
import json
import os
import re
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files it includes, in order."""
    with open(config, "rb") as fh:
        data = tomllib.load(fh)
    rows = []
    if "include" in data:
        for inc in ([data["include"]] if isinstance(data["include"], str) else data["include"]):
            rows += rows_of(inc)
    return rows + data.get("spec", [])


def statuses(name):
    """Each spec item's status as signoff's report gives it."""
    path = os.path.join("build", "signoff", name, "report.json")
    if not os.path.exists(path):
        sys.exit(f"results.py: {path} is missing: run `make test` first")
    items = json.load(open(path))["checks"].get("spec", {}).get("items", [])
    out = {}
    for i in items:
        word = {"pass": "met"}.get(i["status"], i["status"])
        if i["status"] != "pass" and i.get("pending"):
            word = "open (signoff/pending)"
        out[i["name"]] = (word, i.get("text", ""))
    return out


def fmt(v):
    return "" if v is None else f"{v:.4g}"


def table(config):
    name = os.path.splitext(os.path.basename(config))[0]
    path = os.path.join("build", "signoff", name, "spec", "values.csv")
    if not os.path.exists(path):
        sys.exit(f"results.py: {path} is missing: run `make test` first")
    values = {}
    for r in csv.DictReader(open(path)):
        values.setdefault(r["row"], []).append((r["where"], float(r["value"])))
    judged = statuses(name)
    out = [f"| row | figure | limit | {' | '.join(CORNERS)} | draws (worst of N) | margin | status |",
           "|---|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for row in rows_of(config):
        rname = row["name"]
        lo, hi = row.get("min"), row.get("max")
        limit = " to ".join(x for x in [f">= {lo}" if lo is not None else "",
                                         f"<= {hi}" if hi is not None else ""] if x)
        got = values.get(rname, [])
        by_corner = {w: v for w, v in got if w in CORNERS}
        draws = [v for w, v in got if w not in CORNERS]
        status, text = judged.get(rname, ("", ""))
        if row.get("statistic"):
            # a statistic over the draws: signoff's own words for the value it judged
            draws, by_corner = [], {}
            allv_text = text.split(";")[0]
        worst_draw = None
        if draws:
            worst_draw = (min(draws) if lo is not None and hi is None else
                          max(draws, key=lambda v: abs(v)) if lo is not None else max(draws))
        allv = list(by_corner.values()) + draws
        if row.get("statistic"):
            judged_value = re.match(r"\s*(-?[0-9.eE+-]+)", allv_text)
            allv = [float(judged_value.group(1))] if judged_value else []
        margin = ""
        if allv:
            m = []
            if hi is not None:
                m.append(hi - max(allv))
            if lo is not None:
                m.append(min(allv) - lo)
            margin = fmt(min(m))
        if not status:
            status = "stretch, not measured" if row.get("stretch") else "not in the report"
        unit = row.get("unit", "")
        cells = [fmt(by_corner.get(c)) for c in CORNERS]
        dcell = f"{fmt(worst_draw)} of {len(draws)}" if draws else ""
        if row.get("statistic"):
            dcell = allv_text
        out.append(f"| {rname} | {row['figure']} | {limit} {unit} | " + " | ".join(cells)
                   + f" | {dcell} | {margin} | {status} |")
    return "\n".join(out)


def main():
    configs = sys.argv[1:] or ["signoff/zeboc.toml", "signoff/cdac.toml"]
    for config in configs:
        print(f"### {config}\n")
        print(table(config))
        print()


if __name__ == "__main__":
    main()
