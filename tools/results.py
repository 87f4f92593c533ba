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


def logged(spec, figure, corner):
    """A figure as a corner run printed it in its log, under the run's spec folder (for rows
    that signoff judges on their draws only, whose corner runs print the figure too); None when
    the run printed none."""
    bench, fig = figure.split(".", 1)
    folder = os.path.join(spec, bench, corner)
    for log in ("command.log", "post.log", "run.log"):
        path = os.path.join(folder, log)
        if os.path.exists(path):
            m = re.search(rf"^{re.escape(fig)}\s*=\s*(-?[0-9.eE+-]+)\s*$", open(path).read(), re.M)
            if m:
                return float(m.group(1))
    return None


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
        from_log = set()
        if row.get("samples") and not row.get("statistic") and not by_corner:
            # judged on the draws only: the corner runs' own figures, marked *
            for c in CORNERS:
                v = logged(os.path.join("build", "signoff", name, "spec"), row["figure"], c)
                if v is not None:
                    by_corner[c] = v
                    from_log.add(c)
        status, text = judged.get(rname, ("", ""))
        if row.get("statistic"):
            # a statistic over the draws: signoff's own words for the value it judged
            draws, by_corner = [], {}
            allv_text = text.split(";")[0]
        worst_draw = None
        if draws:
            worst_draw = (min(draws) if lo is not None and hi is None else
                          max(draws, key=lambda v: abs(v)) if lo is not None else max(draws))
        allv = [v for c, v in by_corner.items() if c not in from_log] + draws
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
            if row.get("stretch"):
                status = "stretch: reported, not judged" if got else "stretch, not measured"
            else:
                status = "not in the report"
        unit = row.get("unit", "")
        cells = [fmt(by_corner.get(c)) + ("*" if c in from_log else "") for c in CORNERS]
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
    print("\\* the corner run's own figure, from its log: signoff judges this row on its draws.")


if __name__ == "__main__":
    main()
