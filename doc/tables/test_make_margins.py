import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
SCRIPT = os.path.join(HERE, "make_margins.py")
CASE = os.path.join(ROOT, "tests", "cases", "margins")


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def figures(text):
    lines = [line for line in text.splitlines() if not line.startswith("#")][1:]
    return {(line.split(",")[0], line.split(",")[1]): float(line.split(",")[2]) for line in lines}


def tables(text):
    """{heading: {row label: [cells after the label]}} of a generated margins table."""
    found = {}
    heading = None
    row = None
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line.startswith("~~~"):
            heading = lines[number - 1]
            found[heading] = {}
        elif line.startswith("   * - "):
            row = [line[len("   * - "):]]
            found[heading][row[0]] = row
        elif line.startswith("     - "):
            row.append(line[len("     - "):])
    return {name: {label: cells[1:] for label, cells in rows.items()} for name, rows in found.items()}


class Collect(unittest.TestCase):
    def collected(self):
        result = run("collect", CASE, "case")
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def test_worst_sample_in_both_orders(self):
        found = self.collected()
        self.assertEqual(found[("duty_low", "tt")], 47.0)
        self.assertEqual(found[("duty_low", "ss")], 46.0)
        self.assertEqual(found[("duty_high", "tt")], 53.5)
        self.assertEqual(found[("duty_high", "ss")], 54.0)

    def test_sample_statistic_in_both_orders(self):
        found = self.collected()
        self.assertEqual(found[("duty_low_3sigma", "tt")], 46.5)
        self.assertEqual(found[("duty_high_3sigma", "ss")], 53.0)

    def test_budgets_crossing_goal_and_ring_configuration(self):
        found = self.collected()
        self.assertEqual(found[("guard_kvco_max_mhz_v", "tt")], 63.0)
        self.assertEqual(found[("guard_kvco_max_mhz_v", "ff")], 60.5)
        self.assertEqual(found[("band_overlap_ss_cold", "ss")], 15.5)
        self.assertEqual(found[("power_total_mw", "goal")], 7.5)
        self.assertEqual(found[("ring:osc_high", "ss")], 970.0)
        self.assertNotIn(("ring:osc_high", "ff"), found)

    def test_missing_and_garbled_input_fail(self):
        self.assertNotEqual(run("collect", os.path.join(CASE, "none"), "case").returncode, 0)
        damage = {
            "elkdroopclock/spec/values.csv": "spur_50mhz,tt,minus forty,dBc,configured\n",
            "ring/spec/values.csv": "osc_low,tt,500,MHz,layout\n",
            "elkdroopclock/report.json": "}",
        }
        for path, text in damage.items():
            with tempfile.TemporaryDirectory() as scratch:
                shutil.copytree(CASE, scratch, dirs_exist_ok=True)
                with open(os.path.join(scratch, path), "a") as handle:
                    handle.write(text)
                self.assertNotEqual(run("collect", scratch, "case").returncode, 0, path)
        for path in ["elkdroopclock/spec/ring/ss/post.log", "ring/spec/values.csv", "ring/report.json"]:
            with tempfile.TemporaryDirectory() as scratch:
                shutil.copytree(CASE, scratch, dirs_exist_ok=True)
                os.remove(os.path.join(scratch, path))
                self.assertNotEqual(run("collect", scratch, "case").returncode, 0, path)

    def test_unknown_row_or_corner_fails(self):
        for line in ["osc_middle,tt,800,MHz,configured\n", "power,ss,6.5,mW,configured\n",
                     "osc_low_ss_cold,tt,360,MHz,configured\n"]:
            with tempfile.TemporaryDirectory() as scratch:
                shutil.copytree(CASE, scratch, dirs_exist_ok=True)
                with open(os.path.join(scratch, "elkdroopclock", "spec", "values.csv"), "a") as handle:
                    handle.write(line)
                self.assertNotEqual(run("collect", scratch, "case").returncode, 0, line)


class Table(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.scratch.name, "figures.csv")
        with open(self.path, "w") as handle:
            handle.write(run("collect", CASE, "case").stdout)

    def tearDown(self):
        self.scratch.cleanup()

    def table(self, schematic=None):
        result = run("table", schematic or self.path, self.path)
        self.assertEqual(result.returncode, 0, result.stderr)
        return tables(result.stdout)

    def test_margin_sign(self):
        every = self.table()["Rows at every corner"]
        # osc_high at 880 against min 896 misses by 16; spur -40 against max -32 holds by 8
        self.assertEqual(every["osc_high"], ["min 896 MHz", "not run", "880", "not run", "-16", "-16",
                                             "ring, extracted"])
        self.assertEqual(every["spur_50mhz"][4], "8")
        self.assertEqual(every["duty_low"][1:5], ["47", "46", "not run", "1"])
        self.assertEqual(every["duty_high"][1:5], ["53.5", "54", "not run", "1"])

    def test_row_with_no_figure_prints_not_run(self):
        parts = self.table()
        self.assertEqual(parts["Rows at every corner"]["lock_time"][1:6],
                         ["not run", "not run", "not run", "not run", "not run"])
        self.assertEqual(parts["Rows with one figure"]["flow_setup_slow"][2:5], ["not run", "not run", "not run"])
        self.assertEqual(parts["Rows with one figure"]["logic_power"][2], "not run")

    def test_one_figure_rows(self):
        single = self.table()["Rows with one figure"]
        self.assertEqual(single["band_overlap_ss_cold"][:4], ["min 15 MHz", "ss, -40 C, 1.71 V", "15.5", "0.5"])
        self.assertEqual(single["power"][:4], ["max 20 mW", "tt", "6", "14"])
        self.assertEqual(single["power_total_mw"][0], "max 20 mW")
        self.assertEqual(single["power_total_mw"][2:4], ["7.5", "12.5"])
        self.assertEqual(single["logic_bench"][1:3], ["no corner", "0"])

    def test_ring_configuration_and_budgets(self):
        parts = self.table()
        self.assertEqual(parts["Rows at every corner"]["osc_high (ring configuration)"][1:5],
                         ["1300", "970", "not run", "74"])
        budgets = parts["Ring budgets of the plan"]
        self.assertEqual(budgets["guard_kvco_max_mhz_v"], ["max 62 MHz/V", "63", "55", "60.5", "-1", "-1"])
        self.assertEqual(budgets["serving_step_max_pct"][4], "-0.1")

    def test_schematic_margin_from_older_collection(self):
        older = os.path.join(self.scratch.name, "older.csv")
        with open(older, "w") as handle:
            handle.write("# collected by doc/tables/make_margins.py from older\n"
                         "row,corner,value,unit\nosc_high,tt,900,MHz\nosc_high,ss,950,MHz\n")
        every = self.table(older)["Rows at every corner"]
        self.assertEqual(every["osc_high"][5], "4")
        self.assertEqual(every["spur_50mhz"][5], "not run")
        self.assertEqual(every["osc_high (ring configuration)"][5], "not collected")

    def test_labelled_steps_in_order(self):
        older = os.path.join(self.scratch.name, "older.csv")
        with open(older, "w") as handle:
            handle.write("# collected by doc/tables/make_margins.py from older run\n"
                         "row,corner,value,unit\nosc_high,tt,900,MHz\n")
        newer = os.path.join(self.scratch.name, "newer.csv")
        with open(newer, "w") as handle:
            handle.write("# collected by doc/tables/make_margins.py from newer run\n"
                         "row,corner,value,unit\nosc_high,tt,910,MHz\nosc_high,ss,899,MHz\n")
        for steps, expected in (([older, f"Ring drawn={newer}"], ["-16", "4", "3"]),
                                ([f"Ring drawn={newer}", older], ["-16", "3", "4"])):
            result = run("table", *steps, self.path)
            self.assertEqual(result.returncode, 0, result.stderr)
            every = tables(result.stdout)["Rows at every corner"]
            self.assertEqual(every["osc_high"][4:7], expected)
            header = every["Row"]
            self.assertEqual(header[4:7], ["Margin", *[("Ring drawn" if "=" in step else "Schematic") + " margin"
                                                        for step in steps]])
        self.assertIn("Schematic margins: older run. Ring drawn margins: newer run.",
                      run("table", older, f"Ring drawn={newer}", self.path).stdout)
        self.assertNotEqual(run("table", f"={newer}", self.path).returncode, 0)

    def test_foreign_or_stale_file_fails(self):
        foreign = os.path.join(self.scratch.name, "foreign.csv")
        with open(foreign, "w") as handle:
            handle.write("row,corner,value,unit\nosc_high,tt,900,MHz\n")
        self.assertNotEqual(run("table", foreign, self.path).returncode, 0)
        with open(self.path, "a") as handle:
            handle.write("osc_middle,tt,800,MHz\n")
        self.assertNotEqual(run("table", self.path, self.path).returncode, 0)


if __name__ == "__main__":
    unittest.main()
