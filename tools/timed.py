"""Runs the sign-off command given on the command line, passes its output and exit code through,
and then prints the whole run's wall time and CPU time (user + system of every process it
waited for, ngspice runs included), and each bench's wall time (F12): for every run folder under
build/signoff/<config>/spec/<bench>/<corner or sample>/, the time from its first file to its
last-written file. A bench with no run folder is printed as 'not run'.

usage: python3 tools/timed.py signoff run signoff/zeboc.toml
"""
import os
import resource
import subprocess
import sys
import time
import tomllib


def bench_names(config):
    with open(config, "rb") as fh:
        return [b["name"] for b in tomllib.load(fh).get("bench", [])]


def folder_span(path):
    times = []
    for root, _dirs, files in os.walk(path):
        for f in files:
            times.append(os.stat(os.path.join(root, f)).st_mtime)
    return (max(times) - min(times)) if times else None


def main():
    cmd = sys.argv[1:]
    if not cmd:
        sys.exit("usage: timed.py COMMAND ...")
    config = next((a for a in cmd if a.endswith(".toml")), None)
    start = time.time()
    rc = subprocess.call(cmd)
    total = time.time() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    if config:
        name = os.path.splitext(os.path.basename(config))[0]
        spec = os.path.join("build", "signoff", name, "spec")
        print(f"== bench wall times (whole run {total / 60:.1f} min wall, {cpu / 60:.1f} CPU-min "
              f"on {os.cpu_count()} cores) ==")
        for bench in bench_names(config):
            bdir = os.path.join(spec, bench)
            runs = sorted(os.listdir(bdir)) if os.path.isdir(bdir) else []
            spans = [(r, folder_span(os.path.join(bdir, r))) for r in runs]
            spans = [(r, s) for r, s in spans if s is not None]
            if not spans:
                print(f"{bench:12s} not run")
                continue
            worst = max(spans, key=lambda x: x[1])
            print(f"{bench:12s} {len(spans):2d} runs, longest {worst[1] / 60:5.1f} min "
                  f"({worst[0]}), sum {sum(s for _, s in spans) / 60:6.1f} min")
    sys.exit(rc)


if __name__ == "__main__":
    main()
