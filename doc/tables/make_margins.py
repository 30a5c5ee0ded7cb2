#!/usr/bin/env python3
"""Margins of every row of a whole signoff run, beside the schematic's.

    make_margins.py collect BUILD_DIR RUN > figures.csv
    make_margins.py table [LABEL=]EARLIER.csv ... EXTRACTED.csv > margins.rst

collect reads each configuration's spec/values.csv and report.json under
BUILD_DIR (build/signoff), and the ring bench's own figures, and keeps the
worst value of each row at each corner. table sets them against the rows of
signoff/*.toml, with the margins of earlier steps of the design beside them
(an earlier file with no label is the schematic's).
"""

import csv
import glob
import json
import os
import re
import sys

from config_files import ConfigError, config_parts

MAIN = "elkdroopclock"
CORNERS = ["tt", "ss", "ff"]
GOAL = "goal"

# the ring bench's own figures, held to the plan's budgets
BUDGETS = {
    "guard_kvco_max_mhz_v": (None, 62, "MHz/V"),
    "guard_fine_min_pct": (1.8, None, "%"),
    "serving_step_max_pct": (None, 2.5, "%"),
}

# what each bench simulates, for the table's last column
SOURCES = {
    (MAIN, "ring"): "ring, extracted",
    (MAIN, "droop"): "droop, extracted",
    (MAIN, "duty"): "duty, extracted",
    (MAIN, "loop"): "loop, extracted",
    (MAIN, "loop_edge"): "loop without the output path, extracted",
    (MAIN, "model"): "model",
    (MAIN, "outdiv"): "outdiv, schematic",
    (MAIN, "vwin"): "vwin, extracted",
    (MAIN, "logic"): "logic, model and Icarus",
    (MAIN, "flow"): "flow, routed logic",
    ("ring", "ring"): "ring configuration, Magic's netlist",
    ("lpf", "lpf"): "lpf configuration, Magic's netlist",
    ("bias", "bias"): "bias configuration, Magic's netlist",
    ("xor_pd", "xor_pd"): "xor_pd configuration, Magic's netlist",
    ("ref_rx", "ref_rx"): "ref_rx configuration, Magic's netlist",
    ("vwin", "vwin"): "vwin configuration, Magic's netlist",
    ("div16", "div16"): "div16 configuration, Magic's netlist",
    ("outdiv", "outdiv"): "outdiv configuration, Magic's netlist",
    ("outbuf", "outbuf"): "outbuf configuration, Magic's netlist",
    ("elkdroopclock_macro", "loop"): "macro configuration, the extracted macro",
}


def plain(value):
    if isinstance(value, list):
        return " and ".join(plain(one) for one in value)
    return f"{value:g}" if isinstance(value, (int, float)) else str(value)


def fail(message):
    sys.stderr.write(f"make_margins: {message}\n")
    sys.exit(1)


class Row:
    def __init__(self, config, entry, corners, benches):
        self.config = config
        self.name = entry["name"]
        self.key = self.name if config == MAIN else f"{config}:{self.name}"
        self.low, self.high = entry.get("min"), entry.get("max")
        self.unit = entry.get("unit", "")
        self.stretch = entry.get("stretch", False)
        self.goal = entry.get("goal", False)
        self.formula = entry.get("value", "")
        self.bench = entry.get("figure", "").split(".")[0]
        self.at = entry.get("at", {})
        self.corners = entry.get("corners", corners)
        self.no_corner = "no_corners" in benches.get(self.bench, {})

    def single(self):
        return self.goal or self.no_corner or bool(self.at) or len(self.corners) == 1

    def label(self):
        text = self.name if self.config == MAIN else f"{self.name} ({self.config} configuration)"
        return text + " (stretch)" * self.stretch

    def where(self):
        if self.goal:
            return f"goal, {self.formula}"
        if self.no_corner:
            return "no corner"
        if self.at:
            words = [self.corners[0]]
            if "temp" in self.at:
                words.append(f"{plain(self.at['temp'])} C")
            if "vdd" in self.at:
                words.append(f"{plain(self.at['vdd'])} V")
            words += [f"{name} {plain(value)}" for name, value in self.at.items()
                      if name not in ("temp", "vdd") and value != self.at.get("vdd")]
            return ", ".join(words)
        return self.corners[0]

    def figure_corners(self):
        return [GOAL] if self.goal else self.corners

    def bound(self):
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g}"
        elif self.low is not None:
            text = f"min {self.low:g}"
        elif self.high is not None:
            text = f"max {self.high:g}"
        else:
            return "none"
        return f"{text} {self.unit}".strip()

    def source(self, rows):
        if self.goal:
            names = re.findall(r"spec\.(\w+)", self.formula)
            benches = [rows[name].source(rows) for name in names if name in rows]
            if len(benches) != len(names) or not names:
                fail(f"goal {self.name} names a row that is not in the configuration")
            return "; ".join(benches)
        if (self.config, self.bench) not in SOURCES:
            fail(f"no source for bench {self.bench} of configuration {self.config}")
        return SOURCES[(self.config, self.bench)]


class Budget(Row):
    def __init__(self, name):
        low, high, unit = BUDGETS[name]
        super().__init__(MAIN, {"name": name, "min": low, "max": high, "unit": unit,
                                "figure": f"ring.{name}"}, CORNERS, {})


def configurations(root):
    """{config: {row key: Row}}, in the order of each configuration's files."""
    found = {}
    for path in sorted(glob.glob(os.path.join(root, "signoff", "*.toml"))):
        if path.endswith(".limits.toml"):
            continue
        config = os.path.basename(path)[:-len(".toml")]
        try:
            parts = config_parts(root, os.path.relpath(path, root))
        except ConfigError as error:
            fail(str(error))
        corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
        benches = {bench["name"]: bench for part in parts for bench in part.get("bench", [])}
        rows = {}
        for part in parts:
            for entry in part.get("spec", []):
                row = Row(config, entry, corners, benches)
                rows[row.key] = row
            for entry in part.get("goal", []):
                row = Row(config, {**entry, "name": entry["figure"], "goal": True}, corners, benches)
                rows[row.key] = row
        for row in rows.values():
            units = {rows[name].unit for name in re.findall(r"spec\.(\w+)", row.formula) if name in rows}
            if row.goal and not row.unit and len(units) == 1:
                row.unit = units.pop()
        found[config] = rows
    if MAIN not in found:
        fail(f"no signoff/{MAIN}.toml")
    return found


def worse(row, a, b):
    """The value nearer its bound, or further past it."""
    if row.high is not None and row.low is None:
        return max(a, b)
    return min(a, b)


def collect(build, run, configs):
    worst = {}
    units = {}
    for config, rows in configs.items():
        folder = os.path.join(build, config)
        values = os.path.join(folder, "spec", "values.csv")
        if not os.path.isfile(values):
            fail(f"no {values}")
        with open(values, newline="") as handle:
            for record in csv.DictReader(handle):
                try:
                    name, where, value = record["row"], record["where"], float(record["value"])
                except (KeyError, TypeError, ValueError):
                    fail(f"unreadable line in {values}: {record}")
                key = name if config == MAIN else f"{config}:{name}"
                if key not in rows or rows[key].goal:
                    fail(f"{values} names {name}, which is no row of signoff/{config}.toml")
                row = rows[key]
                # a statistic over samples is given at "tt, 3sigma of 16 samples"
                corner = re.split(r"[\s,]+", where.strip())[0]
                if corner not in row.corners:
                    fail(f"{values} gives {name} at {where!r}, which is not one of its corners")
                slot = (key, corner)
                worst[slot] = value if slot not in worst else worse(row, worst[slot], value)
                units[key] = row.unit

        report = os.path.join(folder, "report.json")
        try:
            with open(report) as handle:
                figures = json.load(handle)["figures"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            fail(f"unreadable {report}: {error}")
        for key, row in rows.items():
            if row.goal and row.name in figures:
                try:
                    worst[(key, GOAL)] = float(figures[row.name])
                except (TypeError, ValueError):
                    fail(f"goal {row.name} in {report} is not a number")
                units[key] = row.unit

    for corner in CORNERS:
        log = os.path.join(build, MAIN, "spec", "ring", corner, "post.log")
        if not os.path.isfile(log):
            fail(f"no {log}")
        found = {}
        with open(log) as handle:
            for line in handle:
                parts = line.split()
                if len(parts) == 3 and parts[1] == "=" and parts[0] in BUDGETS:
                    try:
                        found[parts[0]] = float(parts[2])
                    except ValueError:
                        fail(f"unreadable line in {log}: {line.strip()}")
        for name, (_, _, unit) in BUDGETS.items():
            if name not in found:
                fail(f"no {name} in {log}")
            worst[(name, corner)] = found[name]
            units[name] = unit

    writer = csv.writer(sys.stdout, lineterminator="\n")
    print(f"# collected by doc/tables/make_margins.py from {run}")
    print(f"# configurations: {' '.join(configs)}")
    writer.writerow(["row", "corner", "value", "unit"])
    for (key, corner), value in sorted(worst.items()):
        writer.writerow([key, corner, f"{value:.6g}", units[key]])


def read_figures(path):
    if not os.path.isfile(path):
        fail(f"no {path}")
    figures = {}
    with open(path, newline="") as handle:
        first = handle.readline()
        if not first.startswith("# collected by") or " from " not in first:
            fail(f"{path} was not written by collect")
        source = first.split(" from ", 1)[1].strip()
        # files collected before the ring configuration was read hold the main configuration alone
        collected = {MAIN}
        start = handle.tell()
        second = handle.readline()
        if second.startswith("# configurations:"):
            collected = set(second.split(":", 1)[1].split())
        else:
            handle.seek(start)
        for record in csv.DictReader(handle):
            try:
                figures[(record["row"], record["corner"])] = float(record["value"])
            except (KeyError, TypeError, ValueError):
                fail(f"unreadable line in {path}: {record}")
    return figures, source, collected


def margin(row, value):
    if row.low is not None and row.high is not None:
        return min(value - row.low, row.high - value)
    if row.low is not None:
        return value - row.low
    if row.high is not None:
        return row.high - value
    return None


def least_margin(row, figures, collected):
    if row.config not in collected:
        return "not collected"
    values = [figures[(row.key, corner)] for corner in row.figure_corners() if (row.key, corner) in figures]
    if not values:
        return "not run"
    margins = [margin(row, value) for value in values]
    if None in margins:
        return ""
    return f"{min(margins):.3g}"


def figure(row, corner, figures, collected):
    if row.config not in collected:
        return "not collected"
    value = figures.get((row.key, corner))
    return "not run" if value is None else f"{value:.4g}"


def list_table(header, lines):
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for cells in [header] + lines:
        print("   * - " + "\n     - ".join(cells))
    print()


def table(steps, extracted_path, configs):
    earlier = []
    for step in steps:
        label, path = step.split("=", 1) if "=" in step else ("Schematic", step)
        if not label:
            fail(f"no label before '=' in {step}")
        earlier.append((label, *read_figures(path)))
    extracted, extracted_run, extracted_configs = read_figures(extracted_path)
    rows = {key: row for config in configs.values() for key, row in config.items()}
    budgets = {name: Budget(name) for name in BUDGETS}
    stale = sorted({key for key, _ in extracted} - set(rows) - set(budgets))
    if stale:
        fail(f"{extracted_path} holds {', '.join(stale)}, which are no rows now")

    every = []
    single = []
    for row in rows.values():
        margins = [least_margin(row, extracted, extracted_configs),
                   *[least_margin(row, figures, collected) for _, figures, _, collected in earlier]]
        source = row.source(rows)
        if row.single():
            corner = row.figure_corners()[0]
            single.append([row.label(), row.bound(), row.where(),
                           figure(row, corner, extracted, extracted_configs), *margins, source])
        else:
            every.append([row.label(), row.bound(),
                          *[figure(row, corner, extracted, extracted_configs)
                            if corner in row.corners else "" for corner in CORNERS],
                          *margins, source])
    plan = [[row.label(), row.bound(),
             *[figure(row, corner, extracted, extracted_configs) for corner in CORNERS],
             least_margin(row, extracted, extracted_configs),
             *[least_margin(row, figures, collected) for _, figures, _, collected in earlier]]
            for row in budgets.values()]
    columns = ["Margin", *[f"{label} margin" for label, *_ in earlier]]
    runs = " ".join(f"{label} margins: {run}." for label, _, run, _ in earlier)

    print(".. generated by doc/tables/make_margins.py; do not edit")
    print()
    print(f"Figures and margins: {extracted_run}. {runs}".rstrip())
    print()
    print("Rows at every corner")
    print("~~~~~~~~~~~~~~~~~~~~")
    print()
    list_table(["Row", "Limit", "tt", "ss", "ff", *columns, "Bench, source"], every)
    print("Rows with one figure")
    print("~~~~~~~~~~~~~~~~~~~~")
    print()
    list_table(["Row", "Limit", "Where", "Figure", *columns, "Bench, source"], single)
    print("Ring budgets of the plan")
    print("~~~~~~~~~~~~~~~~~~~~~~~~")
    print()
    list_table(["Figure", "Budget", "tt", "ss", "ff", *columns], plan)


def main(argv):
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    if len(argv) == 4 and argv[1] == "collect":
        collect(argv[2], argv[3], configurations(root))
    elif len(argv) >= 4 and argv[1] == "table":
        table(argv[2:-1], argv[-1], configurations(root))
    else:
        fail("usage: make_margins.py collect BUILD_DIR RUN | table [LABEL=]EARLIER.csv ... EXTRACTED.csv")


if __name__ == "__main__":
    main(sys.argv)
