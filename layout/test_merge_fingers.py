import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "merge_fingers.py")
CASE = os.path.join(os.path.dirname(HERE), "tests", "cases", "merge", "fingers.spice")


def merge(source, *kept):
    with tempfile.TemporaryDirectory() as scratch:
        target = os.path.join(scratch, "merged.spice")
        result = subprocess.run([sys.executable, SCRIPT, source, target, *kept],
                                capture_output=True, text=True)
        text = open(target).read() if result.returncode == 0 else ""
    return result.returncode, text


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            params = dict(field.split("=") for field in fields if "=" in field)
            found[fields[0]] = (fields[1:6], {key: float(value) for key, value in params.items()})
    return found


class Merge(unittest.TestCase):
    def test_fingers_with_swapped_sides(self):
        status, text = merge(CASE)
        self.assertEqual(status, 0)
        nodes, params = devices(text)["X0"]
        # X0 has mid as drain, X1 has it as source: mid's side sums 0.2 + 0.6
        self.assertEqual(nodes, ["mid", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8"])
        self.assertAlmostEqual(params["ad"], 0.8)
        self.assertAlmostEqual(params["pd"], 6.1)
        self.assertAlmostEqual(params["as"], 0.7)
        self.assertAlmostEqual(params["ps"], 5.7)
        self.assertAlmostEqual(params["w"], 2.0)
        self.assertEqual(params["nf"], 2)

    def test_other_length_model_and_lines_stay(self):
        status, text = merge(CASE)
        found = devices(text)
        self.assertEqual(sorted(found), ["X0", "X2", "X3", "X5", "X6"])
        self.assertEqual(found["X3"][1]["nf"], 2)
        self.assertEqual(found["X5"][1]["l"], 0.3)
        self.assertIn("Cw0 mid vss 1.5e-15", text)

    def test_kept_gate(self):
        status, text = merge(CASE, "mid")
        found = devices(text)
        self.assertEqual(sorted(found), ["X0", "X2", "X3", "X4", "X5", "X6"])
        self.assertNotIn("nf", found["X3"][1])

    def test_missing_and_garbled_input_fail(self):
        self.assertNotEqual(merge(CASE + ".none")[0], 0)
        with tempfile.TemporaryDirectory() as scratch:
            garbled = os.path.join(scratch, "garbled.spice")
            with open(garbled, "w") as handle:
                handle.write(open(CASE).read().replace("w=2 l=0.15", "w=two l=0.15"))
            self.assertNotEqual(merge(garbled)[0], 0)


if __name__ == "__main__":
    unittest.main()
