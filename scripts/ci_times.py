#!/usr/bin/env python3
"""Where a sign-off run spent its time, bench by bench and corner by corner, from its run folders.

A run's start is the time signoff wrote its cells.spice, its end the newest file under its folder
(ngspice's log, the post script's log). CPU time assumes one thread a run, which the benches set.
Usage: python3 scripts/ci_times.py build/signoff/balun [--runs]
"""
import argparse
import os
import sys


def runs(folder):
    """[(bench, corner, start, end)] of the spec runs under a signoff run folder."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        sys.exit(f"ci_times: no spec folder in {folder}")
    out = []
    for bench in sorted(os.listdir(spec)):
        bdir = os.path.join(spec, bench)
        if not os.path.isdir(bdir):
            continue
        for corner in sorted(os.listdir(bdir)):
            cdir = os.path.join(bdir, corner)
            start_file = os.path.join(cdir, "cells.spice")
            if not os.path.isfile(start_file):
                sys.exit(f"ci_times: no cells.spice in {cdir}")
            start = os.stat(start_file).st_mtime
            end = max(os.stat(os.path.join(d, f)).st_mtime
                      for d, _, files in os.walk(cdir) for f in files)
            out.append((bench, corner, start, end))
    if not out:
        sys.exit(f"ci_times: no runs under {spec}")
    return out


def table(rs):
    """Markdown lines: per bench, runs, CPU seconds, longest run, first start and last end."""
    t0 = min(r[2] for r in rs)
    benches = {}
    for b, c, s, e in rs:
        benches.setdefault(b, []).append((c, s - t0, e - t0))
    lines = ["| bench | runs | CPU s | longest run s | from s | to s |",
             "|---|---|---|---|---|---|"]
    total = 0.0
    for b, items in sorted(benches.items(), key=lambda kv: -sum(e - s for _, s, e in kv[1])):
        cpu = sum(e - s for _, s, e in items)
        total += cpu
        longest = max(items, key=lambda i: i[2] - i[1])
        lines.append(f"| {b} | {len(items)} | {cpu:.0f} | {longest[2] - longest[1]:.0f} "
                     f"({longest[0]}) | {min(s for _, s, _ in items):.0f} | "
                     f"{max(e for _, _, e in items):.0f} |")
    span = max(r[3] for r in rs) - t0
    lines.append(f"| all | {len(rs)} | {total:.0f} | | 0 | {span:.0f} |")
    return lines


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("folder")
    ap.add_argument("--runs", action="store_true", help="one line per run as well")
    a = ap.parse_args()
    rs = runs(a.folder)
    print("\n".join(table(rs)))
    if a.runs:
        t0 = min(r[2] for r in rs)
        for b, c, s, e in sorted(rs, key=lambda r: r[2]):
            print(f"{b:10s} {c:28s} start {s - t0:6.0f} s  took {e - s:6.0f} s")


if __name__ == "__main__":
    main()
