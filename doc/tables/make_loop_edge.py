#!/usr/bin/env python3

import glob
import os
import sys

import make_crossings
from make_crossings import Run, cell, configuration, judged, number, where

ROOT = make_crossings.ROOT
CONFIG = "signoff/elkdroopclock.toml"
BENCH = "loop_edge"

# figures that the bench prints besides its row, in the order of the table
PRINTED = ["band", "edge_candidates", "edge_kvco_mhz_v", "edge_target_v", "edge_fref_mhz", "edge_ref_delay_ns", "locked",
           "step_final_vctrl_v", "step_model_final_vctrl_v"]


def fail(message):
    sys.stderr.write(f"make_loop_edge: {message}\n")
    sys.exit(1)


def printed(folder, point):
    """The bench's own 'name = value' lines, from its command log."""
    logs = glob.glob(os.path.join(folder, point, BENCH, "spec", BENCH, "*", "command.log"))
    if len(logs) > 1:
        fail(f"{point} has {len(logs)} command logs")
    found = {}
    if logs:
        with open(logs[0], errors="replace") as handle:
            for line in handle:
                name, equals, value = line.strip().partition(" = ")
                if equals and name in PRINTED and number(value) is not None:
                    found[name] = value
    return found


def table(folder, root=ROOT):
    rows, corners = configuration(root, CONFIG)
    make_crossings.CONFIG = CONFIG
    manifest = os.path.join(folder, "runs.txt")
    if not os.path.isfile(manifest):
        fail(f"no {manifest}")
    with open(manifest) as handle:
        points = [line.split()[0] for line in handle if line.split()]
    if not points:
        fail(f"{manifest} lists no run")

    heading = ["point", "conditions", *PRINTED, "step_error_pct", "result", "CPU (min)", "wall (min)"]
    lines = ["# Low-edge loop bench", "", f"Runs of make loop-edge-points in {folder}, on {CONFIG}.", "",
             "| " + " | ".join(heading) + " |", "|---" * len(heading) + "|"]
    spent = []
    for point in points:
        run = Run(folder, point, BENCH, rows, corners)
        conditions = where(run.label, corners) if run.label else "missing"
        figures = printed(folder, point)
        cells = [point, conditions] + [figures.get(name, "missing") for name in PRINTED]
        if run.fault:
            cells += ["missing", f"failed: {run.fault}"]
        else:
            values, _ = run.figure("step_error_pct", rows)
            # the row is written for tt, so its misses at these points count as the other points'
            own, other = judged(run, rows, corners)
            missed = own + other
            cells += [f"{max(values):.4g}" if values else "missing",
                      f"{len(missed)} rows missed" if missed else "every row met"]
        cells += [f"{seconds / 60:.1f}" if seconds is not None else "missing" for seconds in (run.cpu, run.wall)]
        if run.cpu is not None:
            spent.append(run.cpu)
        lines.append("| " + " | ".join(map(cell, cells)) + " |")
    lines += ["", f"CPU time of the {len(spent)} timed runs: {sum(spent) / 60:.1f} minutes."]
    print("\n".join(lines))


def main(argv):
    if len(argv) == 2:
        table(argv[1])
    else:
        fail("usage: make_loop_edge.py FOLDER")


if __name__ == "__main__":
    main(sys.argv)
