#!/usr/bin/env python3

import csv
import math
import os
import re
import sys

from config_files import ConfigError, config_parts

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CONFIG = "signoff/crossings/crossings.toml"
PREFIX = "crossings/"

# figures of the results table, by bench
FIGURES = {
    "ring": ["f_low_mhz", "f_high_mhz", "overlap_min_mhz"],
    "model": ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "rj_ps", "lock_misses", "droop_slips", "skew_misses",
              "rail_drift_lock_drops", "rail_drift_slips", "held_start_misses"],
    "loop": ["locked", "step_error_pct", "spur_50_dbc", "power_mw"],
}

MISSED = ("missed", "not measured")


def fail(message):
    sys.stderr.write(f"make_crossings: {message}\n")
    sys.exit(1)


def configuration(root, name):
    """Rows by name and corners by name, from the configuration and every file that it includes."""
    try:
        parts = config_parts(root, name)
    except ConfigError as error:
        fail(str(error))
    rows, corners = {}, {}
    for part in parts:
        for entry in part.get("spec", []):
            rows[entry["name"]] = entry
        for entry in part.get("corner", []):
            corners.setdefault(entry["name"], {}).update(entry)
    return rows, corners


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def conditions(label, corners):
    """Corner and {temp, vdd, vcore} of a point as signoff names it (tt temp=27.0 vcore=1.89 vdd=1.71)."""
    words = label.split()
    if not words or words[0] not in corners:
        return None, {}
    corner = corners[words[0]]
    found = {"temp": corner.get("temp"), "vdd": corner.get("vdd"), **corner.get("params", {})}
    for word in words[1:]:
        name, _, value = word.partition("=")
        if number(value) is None:
            return None, {}
        found[name] = number(value)
    return words[0], found


class Run:
    def __init__(self, folder, point, bench, rows, corners):
        self.point, self.bench = point, bench
        self.log = os.path.join(folder, point, f"{bench}.log")
        self.label = None
        self.summary = ""
        self.verdicts = {}
        self.values = {}
        self.exit = None
        self.cpu = self.wall = None
        self.fault = ""
        self.read(folder, rows, corners)

    def read(self, folder, rows, corners):
        if not os.path.isfile(self.log):
            self.fault = "no log, so the run never started or was stopped"
            return
        said = []
        with open(self.log, errors="replace") as handle:
            for line in handle:
                line = line.rstrip("\n")
                verdict = re.fullmatch(r"row (\S+), ([a-z ]+): (.*)", line)
                group = re.fullmatch(rf"{re.escape(self.bench)} (\S+(?: \w+=[-+.\w]+)*): (.*)", line)
                timing = re.fullmatch(r"time: ([\d.]+) s user, ([\d.]+) s system, ([\d.]+) s wall", line)
                if verdict:
                    status = verdict[2].removesuffix(" on the schematic")
                    if verdict[1] not in rows:
                        fail(f"{self.log} judges {verdict[1]}, which is no row of {CONFIG}")
                    self.verdicts[verdict[1]] = (status, verdict[3])
                elif group and group[1].split()[0] in corners:
                    if self.label is not None:
                        fail(f"{self.log} holds more than one point")
                    self.label, self.summary = group[1], group[2]
                elif timing:
                    self.cpu, self.wall = float(timing[1]) + float(timing[2]), float(timing[3])
                elif re.fullmatch(r"exit: \d+", line):
                    self.exit = int(line.split()[1])
                elif line.strip():
                    said.append(line.strip())
        last = said[-1] if said else "the log is empty"
        if self.exit is None:
            self.fault = f"the run did not finish ({last})"
            return
        if self.exit not in (0, 1) or self.label is None:
            self.fault = last
            return
        if conditions(self.label, corners)[0] is None:
            fail(f"{self.log} names the point {self.label!r}, which is not read")
        self.read_values(os.path.join(folder, self.point, self.bench, "spec", "values.csv"), rows)
        if not self.fault and not any(rows[name].get("figure", "").startswith(f"{self.bench}.") for name in self.values):
            self.fault = self.summary

    def read_values(self, path, rows):
        if not os.path.isfile(path):
            self.fault = f"no {path}"
            return
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                name, where, value = record.get("row"), record.get("where"), number(record.get("value") or "")
                if name not in rows or value is None:
                    fail(f"unreadable line in {path}: {record}")
                if where != self.label:
                    fail(f"{path} gives {name} at {where!r}, but the run is at {self.label!r}")
                self.values.setdefault(name, []).append(value)

    def figure(self, name, rows):
        """Values of the figure BENCH.NAME, read through the rows that carry it."""
        carrying = [row for row, entry in rows.items() if entry.get("figure") == f"{self.bench}.{name}"]
        if not carrying:
            fail(f"no row of {CONFIG} carries {self.bench}.{name}")
        found = {tuple(self.values[row]) for row in carrying if row in self.values}
        if len(found) > 1:
            fail(f"the rows on {self.bench}.{name} give different values in {self.log}")
        return (list(found.pop()), carrying) if found else (None, carrying)


def applies(entry, corner, point, corners):
    """Whether a row is written for this point: its corners share the process, and its at table holds the point."""
    processes = {corners.get(name, {}).get("process") for name in entry.get("corners", [])}
    if processes and corners[corner].get("process") not in processes:
        return False
    for name, value in entry.get("at", {}).items():
        wanted = value if isinstance(value, list) else [value]
        if point.get(name) is None or not any(math.isclose(point[name], one) for one in wanted):
            return False
    return True


def runs(folder, rows, corners):
    manifest = os.path.join(folder, "runs.txt")
    if not os.path.isfile(manifest):
        fail(f"no {manifest}")
    found = []
    with open(manifest) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or words[1] not in FIGURES:
                fail(f"unreadable line in {manifest}: {line.strip()}")
            found.append(Run(folder, words[0], words[1], rows, corners))
    if not found:
        fail(f"{manifest} lists no run")
    return found


def judged(run, rows, corners):
    """(misses, misses of rows written for other points) of a run that gave figures."""
    if run.fault:
        return [], []
    corner, point = conditions(run.label, corners)
    own, other = [], []
    for name, (status, text) in run.verdicts.items():
        if status in MISSED:
            status += " (stretch)" * bool(rows[name].get("stretch"))
            (own if applies(rows[name], corner, point, corners) else other).append((name, status, text))
    return own, other


def shown(values):
    if values is None:
        return "missing"
    return f"{min(values):.5g}" if len(set(values)) == 1 else f"{min(values):.5g} to {max(values):.5g}"


def where(label, corners):
    corner, point = conditions(label, corners)
    words = [corner, f"{point['temp']:g} C", f"vdda {point['vdd']:g} V"]
    if point.get("vcore") is not None:
        words.append(f"vcore {point['vcore']:g} V")
    res, cap = corners[corner].get("res", "typical"), corners[corner].get("cap", "typical")
    words.append(f"res and cap {res}" if res == cap else f"res {res}, cap {cap}")
    return ", ".join(words)


def cell(text):
    return str(text).replace("|", r"\|")


def table(folder, root=ROOT):
    rows, corners = configuration(root, CONFIG)
    every = runs(folder, rows, corners)
    points = list(dict.fromkeys(run.point for run in every))
    benches = [bench for bench in FIGURES if any(run.bench == bench for run in every)]

    heading = ["point", "conditions"] + [name for bench in benches for name in FIGURES[bench]]
    lines = ["# Crossings", "", f"Runs of make crossings in {folder}, on {CONFIG}.", "",
             "| " + " | ".join(heading) + " |", "|---" * len(heading) + "|"]
    for point in points:
        mine = {run.bench: run for run in every if run.point == point}
        labels = {run.label for run in mine.values() if run.label}
        if len(labels) > 1:
            fail(f"the runs of {point} were made at different points: {', '.join(sorted(labels))}")
        cells = [point, where(labels.pop(), corners) if labels else "missing"]
        for bench in benches:
            run = mine.get(bench)
            missed = {name for name, _, _ in judged(run, rows, corners)[0]} if run else set()
            for name in FIGURES[bench]:
                if run is None or run.fault:
                    cells.append("missing")
                    continue
                values, carrying = run.figure(name, rows)
                cells.append(shown(values) + " missed" * bool(values and missed & set(carrying)))
        lines.append("| " + " | ".join(map(cell, cells)) + " |")

    lines += ["", "## Runs", "", "| point | bench | result | CPU (min) | wall (min) | log |", "|---|---|---|---|---|---|"]
    for run in every:
        if run.fault:
            result = f"failed: {run.fault}"
        else:
            own = judged(run, rows, corners)[0]
            result = f"{len(own)} rows missed" if own else "every row met"
        times = [f"{seconds / 60:.1f}" if seconds is not None else "missing" for seconds in (run.cpu, run.wall)]
        lines.append("| " + " | ".join(map(cell, [run.point, run.bench, result, *times, run.log])) + " |")
    spent = [run.cpu for run in every if run.cpu is not None]
    lines += ["", f"CPU time of the {len(spent)} timed runs: {sum(spent) / 60:.1f} minutes."]

    misses, others = [], []
    for run in every:
        own, other = judged(run, rows, corners)
        misses += [(run, *miss) for miss in own]
        others += [(run, *miss) for miss in other]
    lines += ["", "## Misses", ""]
    if misses:
        lines += ["| point | row | status | figure |", "|---|---|---|---|"]
        lines += ["| " + " | ".join(map(cell, [run.point, name, status, text])) + " |" for run, name, status, text in misses]
    else:
        lines.append("No row written for these points was missed in the runs that gave figures.")
    if others:
        lines += ["", "## Rows written for other points", "",
                  "These rows name other corners or conditions, and signoff judged them here because --corner and --at apply to every row.", "",
                  "| point | row | status | figure |", "|---|---|---|---|"]
        lines += ["| " + " | ".join(map(cell, [run.point, name, status, text])) + " |" for run, name, status, text in others]
    lines += ["", "## Every row judged", "", "| point | bench | row | status | figure |", "|---|---|---|---|---|"]
    for run in every:
        lines += ["| " + " | ".join(map(cell, [run.point, run.bench, name, status, text])) + " |"
                  for name, (status, text) in run.verdicts.items()]
    print("\n".join(lines))


def pending_rows(folder, rows, corners):
    every = runs(folder, rows, corners)
    made = []
    for run in every:
        if run.fault:
            made.append(f"{PREFIX}{run.point}/{run.bench} the run failed at the crossing: {run.fault} (make crossings, {run.log})")
        for name, status, text in judged(run, rows, corners)[0]:
            made.append(f"{PREFIX}{run.point}/{name} {status} at the crossing: {text} ({run.bench} bench of make crossings, {run.log})")
    return every, made


def pending(folder, path, root=ROOT):
    """Rewrites the crossing rows of the runs in the folder, and keeps every other line."""
    rows, corners = configuration(root, CONFIG)
    every, made = pending_rows(folder, rows, corners)
    ran = {(run.point, run.bench) for run in every}

    def replaced(key):
        if not key.startswith(PREFIX) or key.count("/") != 2:
            return False
        _, point, name = key.split("/")
        if name in FIGURES:
            return (point, name) in ran
        if name in rows:
            return (point, rows[name].get("figure", "").split(".")[0]) in ran
        return point in {one for one, _ in ran}

    try:
        with open(path) as handle:
            kept = [line.rstrip("\n") for line in handle if not line.strip() or not replaced(line.split()[0])]
    except OSError as error:
        fail(f"{path}: {error}")
    while kept and not kept[-1].strip():
        kept.pop()
    with open(path, "w") as handle:
        handle.write("".join(line + "\n" for line in kept + made))


def main(argv):
    if len(argv) == 3 and argv[1] == "table":
        table(argv[2])
    elif len(argv) == 4 and argv[1] == "pending":
        pending(argv[2], argv[3])
    else:
        fail("usage: make_crossings.py table FOLDER | pending FOLDER PENDING_FILE")


if __name__ == "__main__":
    main(sys.argv)
