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


def rows(text):
    lines = [line for line in text.splitlines() if not line.startswith("#")][1:]
    return {(line.split(",")[0], line.split(",")[1]): float(line.split(",")[2]) for line in lines}


class Collect(unittest.TestCase):
    def test_worst_sample_in_both_orders(self):
        result = run("collect", CASE, "case")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = rows(result.stdout)
        self.assertEqual(figures[("duty_low", "tt")], 47.0)
        self.assertEqual(figures[("duty_low", "ss")], 46.0)
        self.assertEqual(figures[("duty_high", "tt")], 53.5)
        self.assertEqual(figures[("duty_high", "ss")], 54.0)
        self.assertEqual(figures[("guard_kvco_max_mhz_v", "ff")], 60.5)

    def test_margin_sign(self):
        with tempfile.TemporaryDirectory() as scratch:
            path = os.path.join(scratch, "figures.csv")
            with open(path, "w") as handle:
                handle.write(run("collect", CASE, "case").stdout)
            result = run("table", path, path)
            self.assertEqual(result.returncode, 0, result.stderr)
            lines = result.stdout.splitlines()
            # osc_high at 880 against min 896 misses by 16; spur -40 against max -32 holds by 8
            first = lines.index("   * - osc_high")
            self.assertEqual(lines[first + 8].strip(), "- -16")
            first = lines.index("   * - spur_50mhz")
            self.assertEqual(lines[first + 8].strip(), "- 8")

    def test_missing_and_garbled_input_fail(self):
        self.assertNotEqual(run("collect", os.path.join(CASE, "none"), "case").returncode, 0)
        with tempfile.TemporaryDirectory() as scratch:
            shutil.copytree(CASE, scratch, dirs_exist_ok=True)
            with open(os.path.join(scratch, "spec", "values.csv"), "a") as handle:
                handle.write("spur_50mhz,tt,minus forty,dBc,extracted\n")
            self.assertNotEqual(run("collect", scratch, "case").returncode, 0)
            os.remove(os.path.join(scratch, "spec", "ring", "ss", "post.log"))
            self.assertNotEqual(run("collect", scratch, "case").returncode, 0)


if __name__ == "__main__":
    unittest.main()
