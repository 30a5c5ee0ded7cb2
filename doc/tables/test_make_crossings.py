import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
SCRIPT = os.path.join(HERE, "make_crossings.py")
CASE = os.path.join(ROOT, "tests", "cases", "crossings")


def run(*args):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)


def section(text, heading):
    """Rows of the markdown table under a heading, as lists of cells."""
    lines = text.splitlines()
    start = lines.index(heading) if heading else 0
    found = []
    for line in lines[start + 1:]:
        if line.startswith("#"):
            break
        if line.startswith("| ") and not line.startswith("|---"):
            found.append([cell.strip() for cell in line.strip("|").split(" | ")])
    return found


def scratch_case():
    folder = tempfile.mkdtemp()
    shutil.copytree(CASE, folder, dirs_exist_ok=True)
    return folder


class Table(unittest.TestCase):
    def table(self, folder=CASE):
        result = run("table", folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        return result.stdout

    def results(self, text):
        heading, *rows = section(text, "# Crossings")
        return {row[0]: dict(zip(heading, row)) for row in rows}

    def test_figures_of_each_point(self):
        found = self.results(self.table())
        apart = found["rails_apart_core_high"]
        self.assertEqual(apart["conditions"], "tt, 27 C, vdda 1.71 V, vcore 1.89 V, res and cap typical")
        self.assertEqual(apart["f_low_mhz"], "518.51")
        self.assertEqual(apart["f_high_mhz"], "1390")
        self.assertEqual(apart["overlap_min_mhz"], "23.775")
        self.assertEqual(apart["bw_min_mhz"], "0.31 missed")
        self.assertEqual(apart["bw_max_mhz"], "2.9")
        self.assertEqual(apart["lock_misses"], "0")
        self.assertEqual(apart["droop_slips"], "2 missed")
        self.assertNotIn("step_error_pct", apart)
        low = found["ss_rc_low_125c"]
        self.assertEqual(low["conditions"], "ss_rc_low, 125 C, vdda 1.71 V, vcore 1.71 V, res and cap low")

    def test_missing_figure_is_not_zero(self):
        found = self.results(self.table())
        self.assertEqual(found["rails_apart_core_high"]["rj_ps"], "missing")
        self.assertEqual(found["ss_rc_low_125c"]["f_low_mhz"], "missing")
        self.assertEqual(found["ss_rc_low_125c"]["lock_misses"], "missing")

    def test_failed_runs_and_their_reasons(self):
        runs = {(row[0], row[1]): row for row in section(self.table(), "## Runs")[1:]}
        self.assertEqual(runs[("rails_apart_core_high", "ring")][2:4], ["every row met", "4.3"])
        self.assertEqual(runs[("rails_apart_core_high", "model")][2:4], ["4 rows missed", "25.0"])
        self.assertTrue(runs[("ss_rc_low_125c", "ring")][2].startswith("failed: the deck of bench ring failed"))
        self.assertEqual(runs[("ss_rc_low_125c", "model")][2:4], ["failed: no log, so the run never started or was stopped", "missing"])

    def test_misses_only_of_rows_written_for_the_point(self):
        text = self.table()
        misses = {(row[0], row[1]): row[2] for row in section(text, "## Misses")[1:]}
        self.assertEqual(misses, {
            ("rails_apart_core_high", "bandwidth_min"): "missed",
            ("rails_apart_core_high", "random_jitter"): "not measured",
            ("rails_apart_core_high", "droop_no_slip"): "missed (stretch)",
            ("rails_apart_core_high", "random_jitter_typical"): "not measured (stretch)",
        })
        others = {(row[0], row[1]) for row in section(text, "## Rows written for other points")[1:]}
        self.assertEqual(others, {("rails_apart_core_high", "bandwidth_min_ss_cold")})

    def test_figure_printed_twice_in_either_order(self):
        for first, second in (("530.2", "518.507"), ("518.507", "530.2")):
            folder = scratch_case()
            path = os.path.join(folder, "rails_apart_core_high", "ring", "spec", "values.csv")
            with open(path, "a") as handle:
                for row in ("osc_low", "osc_low_ss_cold"):
                    handle.write(f"{row},tt temp=27.0 vcore=1.89 vdd=1.71,{first},MHz,schematic\n")
                    handle.write(f"{row},tt temp=27.0 vcore=1.89 vdd=1.71,{second},MHz,schematic\n")
            found = self.results(self.table(folder))
            self.assertEqual(found["rails_apart_core_high"]["f_low_mhz"], "518.51 to 530.2")
            shutil.rmtree(folder)

    def test_missing_and_garbled_input_fail(self):
        self.assertNotEqual(run("table", os.path.join(CASE, "none")).returncode, 0)
        damage = {
            "runs.txt": "rails_apart_core_high\n",
            "rails_apart_core_high/ring/spec/values.csv": "osc_low,tt temp=27.0 vcore=1.89 vdd=1.71,fast,MHz,schematic\n",
            "rails_apart_core_high/model/spec/values.csv": "no_such_row,tt temp=27.0 vcore=1.89 vdd=1.71,1,,schematic\n",
        }
        for path, text in damage.items():
            folder = scratch_case()
            with open(os.path.join(folder, path), "a") as handle:
                handle.write(text)
            self.assertNotEqual(run("table", folder).returncode, 0, path)
            shutil.rmtree(folder)

        # a run whose values were read at another point than its log names
        folder = scratch_case()
        path = os.path.join(folder, "rails_apart_core_high", "ring", "spec", "values.csv")
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text.replace("temp=27.0", "temp=-40", 1))
        self.assertNotEqual(run("table", folder).returncode, 0)
        shutil.rmtree(folder)

        # a run that was stopped before signoff printed its end
        folder = scratch_case()
        path = os.path.join(folder, "rails_apart_core_high", "ring.log")
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(text.replace("exit: 0\n", ""))
        runs = {(row[0], row[1]): row for row in section(self.table(folder), "## Runs")[1:]}
        self.assertTrue(runs[("rails_apart_core_high", "ring")][2].startswith("failed: the run did not finish"))
        shutil.rmtree(folder)

        # a run whose values signoff never wrote
        folder = scratch_case()
        os.remove(os.path.join(folder, "rails_apart_core_high", "ring", "spec", "values.csv"))
        found = self.results(self.table(folder))
        self.assertEqual(found["rails_apart_core_high"]["f_low_mhz"], "missing")
        runs = {(row[0], row[1]): row for row in section(self.table(folder), "## Runs")[1:]}
        self.assertTrue(runs[("rails_apart_core_high", "ring")][2].startswith("failed: no "))
        shutil.rmtree(folder)


class Pending(unittest.TestCase):
    def test_rows_of_the_runs_replaced_and_others_kept(self):
        folder = scratch_case()
        path = os.path.join(folder, "pending")
        with open(path, "w") as handle:
            handle.write("ring_serving_step the largest band step, kept as it was\n"
                         "crossings/ss_rc_low_125c/band_overlap missed at the crossing: 12.9 MHz in an earlier run\n"
                         "crossings/rails_apart_core_high/step_error_pct missed at the crossing: a row no longer there\n"
                         "crossings/ff_rc_high_125c/band_overlap missed at the crossing: 11.4 MHz, a point not run\n")
        result = run("pending", folder, path)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(path) as handle:
            keys = [line.split()[0] for line in handle if line.strip()]
        self.assertEqual(keys, [
            "ring_serving_step",
            "crossings/ff_rc_high_125c/band_overlap",
            "crossings/rails_apart_core_high/bandwidth_min",
            "crossings/rails_apart_core_high/random_jitter",
            "crossings/rails_apart_core_high/droop_no_slip",
            "crossings/rails_apart_core_high/random_jitter_typical",
            "crossings/ss_rc_low_125c/ring",
            "crossings/ss_rc_low_125c/model",
        ])
        with open(path) as handle:
            lines = handle.read().splitlines()
        self.assertIn("0.31 MHz (at least 1)", lines[2])
        self.assertIn("model bench of make crossings", lines[2])
        self.assertIn("the run failed at the crossing: no log", lines[7])
        self.assertNotEqual(run("pending", folder, os.path.join(folder, "none")).returncode, 0)
        shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
