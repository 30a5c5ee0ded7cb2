import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
SCRIPT = os.path.join(HERE, "make_loop_edge.py")
CASE = os.path.join(ROOT, "tests", "cases", "loop_edge")
VALUES = os.path.join("ss", "loop_edge", "spec", "values.csv")
FIGURES = os.path.join("ss", "loop_edge", "spec", "loop_edge", "ss", "command.log")
HEADER = "row,where,value,unit,netlist\n"


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, folder], capture_output=True, text=True)


class Table(unittest.TestCase):
    def scratch_case(self, path, text):
        """A copy of the case with one file written anew."""
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        shutil.copytree(CASE, folder, dirs_exist_ok=True)
        with open(os.path.join(folder, path), "w") as handle:
            handle.write(text)
        return folder

    def results(self, folder=CASE):
        result = run(folder)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = [line for line in result.stdout.splitlines() if line.startswith("| ")]
        heading, *rows = [[cell.strip() for cell in line.strip("|").split(" | ")] for line in lines]
        return {row[0]: dict(zip(heading, row)) for row in rows}

    def test_figures_of_a_point(self):
        ss = self.results()["ss"]
        self.assertEqual(ss["conditions"], "ss, 125 C, vdda 1.71 V, vcore 1.71 V, res and cap high")
        self.assertEqual(ss["band"], "13")
        self.assertEqual(ss["edge_candidates"], "11")
        self.assertEqual(ss["locked"], "1")
        self.assertEqual(ss["edge_kvco_mhz_v"], "missing")
        self.assertEqual(ss["step_error_pct"], "4.07")
        self.assertEqual(ss["result"], "every row met")
        self.assertEqual(ss["CPU (min)"], "24.3")
        self.assertEqual(ss["wall (min)"], "25.0")

    def test_worst_of_two_values_in_either_order(self):
        for first, second in (("4.06955", "12.5"), ("12.5", "4.06955")):
            folder = self.scratch_case(VALUES, HEADER + f"model_agreement_low_edge,ss,{first},%,schematic\n"
                                       f"model_agreement_low_edge,ss,{second},%,extracted\n")
            self.assertEqual(self.results(folder)["ss"]["step_error_pct"], "12.5")

    def test_miss_at_a_point_other_than_tt_shows(self):
        log = os.path.join("ss", "loop_edge.log")
        with open(os.path.join(CASE, log)) as handle:
            text = handle.read().replace("met on the schematic: 4.06955 % (at most 20)",
                                         "missed on the schematic: 25.5 % (at most 20)")
        folder = self.scratch_case(log, text)
        with open(os.path.join(folder, VALUES), "w") as handle:
            handle.write(HEADER + "model_agreement_low_edge,ss,25.5,%,schematic\n")
        ss = self.results(folder)["ss"]
        self.assertEqual([ss["step_error_pct"], ss["result"]], ["25.5", "1 rows missed"])

    def test_failed_run(self):
        ff_hot = self.results()["ff_hot"]
        self.assertEqual(ff_hot["result"], "failed: SIGNOFF ERROR: another run is using "
                         "build/loop_edge/ff_hot/loop_edge; give another --out")
        self.assertEqual([ff_hot[name] for name in ("conditions", "band", "step_error_pct")], ["missing"] * 3)
        self.assertEqual([ff_hot["CPU (min)"], ff_hot["wall (min)"]], ["0.0", "0.0"])

    def test_missing_and_empty_runs_fail(self):
        self.assertNotEqual(run(os.path.join(CASE, "none")).returncode, 0)
        self.assertNotEqual(run(self.scratch_case("runs.txt", "\n")).returncode, 0)

    def test_garbled_figure_lines(self):
        folder = self.scratch_case(VALUES, HEADER + "model_agreement_low_edge,ss,4.0x6955,%,schematic\n")
        self.assertNotEqual(run(folder).returncode, 0)

        folder = self.scratch_case(FIGURES, "edge_candidates = 11\nlocked = 1\nband = 1x3\n")
        ss = self.results(folder)["ss"]
        self.assertEqual(ss["band"], "missing")
        self.assertEqual(ss["edge_candidates"], "11")


if __name__ == "__main__":
    unittest.main()
