import json
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(HERE))
import figures  # noqa: E402

CASES = HERE.parent / "tests" / "cases" / "flow"
PHASE_FILES = {"rise": "div_rise_sync.first$_DFF_PN0_/D", "fall": "div_fall_sync.first$_DFF_NN0_/D"}


def case(name):
    return (CASES / name).read_text()


def titled(title, body):
    return f"\n{'=' * 74}\n{title}\n{'-' * 74}\n{body}"


def control_report(phase=None, count=None, skip=()):
    phase = phase or {"rise": "rise", "fall": "fall"}
    count = count or [f"bit{9 if bit % 2 else 0}" for bit in range(10)]
    parts = []
    for scene in figures.SCENES:
        for side in ("max", "min"):
            parts.append(titled(f"{scene} report_checks -path_delay {side}", case(f"slack_{scene}_{side}.rpt")))
    for scene in figures.SCENES:
        for slot, source in phase.items():
            parts.append(titled(f"{scene} phase {PHASE_FILES[slot]}", case(f"phase_{scene}_{source}.rpt")))
        for bit, source in enumerate(count):
            parts.append(titled(f"{scene} count div4_sync.first[{bit}]$_DFF_PN0_/D",
                                case(f"count_{scene}_{source}.rpt")))
    for scene in figures.SCENES:
        for side in ("max", "min"):
            for run in ("derated", "bare"):
                parts.append(titled(f"{scene} derate {side} {run}", case(f"derate_{scene}_{side}_{run}.rpt")))
    return "".join(part for part in parts if not any(word in part.splitlines()[2] for word in skip))


class Routing(unittest.TestCase):
    def test_last_count_against_the_drc_list(self):
        self.assertEqual(figures.route_violations(case("route.log"), case("route_drc_two.rpt")), 2)

    def test_count_and_list_disagree(self):
        with self.assertRaises(figures.ReportError):
            figures.route_violations(case("route.log"), "")

    def test_unfinished_routing(self):
        with self.assertRaises(figures.ReportError):
            figures.route_violations(case("route_unfinished.log"), case("route_drc_two.rpt"))

    def test_last_antenna_check(self):
        self.assertEqual(figures.antenna_violations(case("route.log")), 1)

    def test_no_antenna_check(self):
        with self.assertRaises(figures.ReportError):
            figures.antenna_violations(case("route_no_antenna.log"))


class Slack(unittest.TestCase):
    def test_known_worst(self):
        self.assertAlmostEqual(figures.worst_endpoint_slack(case("slack_slow_max.rpt"), "max"), 0.3426, places=4)
        self.assertAlmostEqual(figures.worst_endpoint_slack(case("slack_fast_min.rpt"), "min"), 0.0626, places=4)

    def test_negative_slack_in_both_orders(self):
        for name in ("slack_violated.rpt", "slack_violated_reversed.rpt"):
            self.assertAlmostEqual(figures.worst_endpoint_slack(case(name), "max"), -0.41, places=4)

    def test_bad_tables_fail(self):
        for name, side in (("slack_sign_mismatch.rpt", "max"), ("slack_garbled.rpt", "max"),
                           ("slack_no_paths.rpt", "max"), ("slack_slow_max.rpt", "min")):
            with self.subTest(name=name, side=side), self.assertRaises(figures.ReportError):
                figures.worst_endpoint_slack(case(name), side)


class Paths(unittest.TestCase):
    def test_phase_pair(self):
        early, late = figures.min_max_pair(case("phase_slow_rise.rpt"), "slow", "clk_div")
        self.assertAlmostEqual(early.insertion, 0.9327, places=4)
        self.assertAlmostEqual(early.arrival_from_edge, 0.4976, places=4)
        self.assertAlmostEqual(late.insertion, 0.8439, places=4)
        self.assertAlmostEqual(late.arrival_from_edge, 0.5797, places=4)

    def test_falling_capture_edge(self):
        early, late = figures.min_max_pair(case("phase_slow_fall.rpt"), "slow", "clk_div")
        self.assertAlmostEqual(early.insertion, 0.8498, places=4)
        self.assertAlmostEqual(late.insertion, 0.7688, places=4)

    def test_wrong_corner_or_start(self):
        with self.assertRaises(figures.ReportError):
            figures.min_max_pair(case("phase_slow_rise.rpt"), "fast", "clk_div")
        with self.assertRaises(figures.ReportError):
            figures.min_max_pair(case("count_slow_bit0.rpt"), "slow", "clk_div")

    def test_garbled_path(self):
        text = case("phase_slow_rise.rpt").replace("0.4976   data arrival time", "0.4976   data arrival")
        with self.assertRaises(figures.ReportError):
            figures.parse_paths(text)


class ClockTree(unittest.TestCase):
    expected = {
        "clk_ref_insertion_min_ns": 0.3082,
        "clk_ref_insertion_max_ns": 0.9327,
        "clk_div_arrival_min_ns": 0.1890,
        "clk_div_arrival_max_ns": 0.5797,
        "sample_skew_min_ns": 0.0863,
        "sample_skew_max_ns": 0.4351,
    }

    def test_phase_in_both_orders(self):
        for phase in ({"rise": "rise", "fall": "fall"}, {"rise": "fall", "fall": "rise"}):
            _, tree = figures.phase_figures(figures.sections(control_report(phase=phase)))
            for key, value in self.expected.items():
                self.assertAlmostEqual(tree[key], value, places=4, msg=key)

    def test_count_skew_in_both_orders(self):
        # slow: latest offset 1.4083 - 0.8368 (bit 9), earliest 1.0980 - 0.9333 (bit 0)
        for count in (["bit0", "bit9"], ["bit9", "bit0"]):
            _, tree = figures.count_figures(figures.sections(control_report(count=count * 5)), flops=10)
            self.assertAlmostEqual(tree["count_skew_max_ns"], 0.4068, places=4)

    def test_missing_flop(self):
        found = figures.sections(control_report(skip=("div4_sync.first[3]",)))
        with self.assertRaises(figures.ReportError):
            figures.count_figures(found)

    def test_compare(self):
        committed = figures.read_clock_tree("# generated\n" + "".join(
            f"{key} = 0.5000\n" for key in figures.CLOCK_TREE_KEYS))
        figures.compare(committed, dict(committed, sample_skew_max_ns=0.5050))
        with self.assertRaises(figures.ReportError):
            figures.compare(committed, dict(committed, sample_skew_max_ns=0.4940))
        with self.assertRaises(figures.ReportError):
            figures.read_clock_tree("sample_skew_min_ns = 0.1\n")
        with self.assertRaises(figures.ReportError):
            figures.read_clock_tree("sample_skew_min_ns: 0.1\n")


class Derate(unittest.TestCase):
    def test_known_derate(self):
        self.assertAlmostEqual(figures.derate_percent(figures.sections(control_report())), 5.0, places=3)

    def test_swapped_runs_read_negative(self):
        text = control_report().replace(" derated\n", " was_derated\n").replace(" bare\n", " derated\n")
        text = text.replace(" was_derated\n", " bare\n")
        self.assertAlmostEqual(figures.derate_percent(figures.sections(text)), -5.26, places=2)

    def test_missing_run(self):
        with self.assertRaises(figures.ReportError):
            figures.derate_percent(figures.sections(control_report(skip=("fast derate min bare",))))


class Power(unittest.TestCase):
    def test_total(self):
        self.assertAlmostEqual(figures.power_mw(case("power_tt.rpt")), 1.571044, places=6)

    def test_bad_reports(self):
        for name in ("power_garbled.rpt", "power_no_unit.rpt"):
            with self.subTest(name=name), self.assertRaises(figures.ReportError):
                figures.power_mw(case(name))


class Collect(unittest.TestCase):
    def work(self, scratch, report, metrics):
        for folder in ("logs", "reports"):
            (scratch / folder / figures.STAGE).mkdir(parents=True)
        logs, reports = scratch / "logs" / figures.STAGE, scratch / "reports" / figures.STAGE
        shutil.copy(CASES / "route.log", logs / "5_2_route.log")
        shutil.copy(CASES / "route_drc_two.rpt", reports / "5_route_drc.rpt")
        shutil.copy(CASES / "power_tt.rpt", reports / "6_power_tt.rpt")
        (logs / "6_report.json").write_text(json.dumps(metrics))
        (reports / "6_ctrl.rpt").write_text(report)

    def test_whole_run(self):
        with tempfile.TemporaryDirectory() as scratch:
            scratch = Path(scratch)
            self.work(scratch, control_report(count=["bit0"] * 10),
                      {"finish__timing__setup__ws": 0.3426, "finish__timing__hold__ws": 0.0626})
            found, tree = figures.collect(scratch)
        self.assertEqual(found["route_violations"], 2)
        self.assertEqual(found["antenna_violations"], 1)
        self.assertAlmostEqual(found["setup_slack_slow_ns"], 0.3426, places=4)
        self.assertAlmostEqual(found["setup_slack_fast_ns"], 0.8120, places=4)
        self.assertAlmostEqual(found["hold_slack_slow_ns"], 0.1318, places=4)
        self.assertAlmostEqual(found["hold_slack_fast_ns"], 0.0626, places=4)
        self.assertAlmostEqual(found["power_mw"], 1.571044, places=6)
        self.assertEqual(sorted(tree), sorted(figures.CLOCK_TREE_KEYS))

    def test_flow_slack_disagrees(self):
        with tempfile.TemporaryDirectory() as scratch:
            scratch = Path(scratch)
            self.work(scratch, control_report(count=["bit0"] * 10),
                      {"finish__timing__setup__ws": 0.30, "finish__timing__hold__ws": 0.0626})
            with self.assertRaises(figures.ReportError):
                figures.collect(scratch)

    def test_missing_report(self):
        with tempfile.TemporaryDirectory() as scratch:
            scratch = Path(scratch)
            self.work(scratch, control_report(),
                      {"finish__timing__setup__ws": 0.3426, "finish__timing__hold__ws": 0.0626})
            (scratch / "reports" / figures.STAGE / "6_power_tt.rpt").unlink()
            with self.assertRaises(figures.ReportError):
                figures.collect(scratch)


if __name__ == "__main__":
    unittest.main()
