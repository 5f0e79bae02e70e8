import importlib.util
import io
import subprocess
import sys
import unittest
from fractions import Fraction
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "trim_log.py"

specification = importlib.util.spec_from_file_location("trim_log", TOOL)
trim_log = importlib.util.module_from_spec(specification)
specification.loader.exec_module(trim_log)


def run_tool(*arguments, text=None):
    return subprocess.run([sys.executable, str(TOOL), *arguments], input=text,
                          capture_output=True, text=True, timeout=60)


def reduce_case(name):
    parts = trim_log.read_log((CASES / name).read_text(), name)
    return trim_log.reduce_log(parts)


def sections(output):
    frequencies, trims = output.split("\n\n")
    return frequencies.splitlines(), trims.splitlines()


class KnownAnswers(unittest.TestCase):
    def test_frequency_is_count_times_reference_over_window(self):
        results, messages = reduce_case("trim_log_known.csv")
        self.assertEqual(messages, [])
        # 4112 edges over 4096 periods of 2 MHz, and 64 edges over 64 periods
        self.assertEqual(results["P01"][0][58], Fraction(2_007_812_5, 10))
        self.assertEqual(results["P03"][0][52], Fraction(2_000_000))
        self.assertEqual(results["P02"][0][32], Fraction(4600 * 2_000_000, 4096))

    def test_codes_by_the_rule(self):
        results, _ = reduce_case("trim_log_known.csv")
        codes = {part: code for part, (_, code) in results.items()}
        self.assertEqual(codes, {"P01": 58, "P02": 6, "P03": 52, "P04": 0})

    def test_output(self):
        result = run_tool(str(CASES / "trim_log_known.csv"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "")
        frequencies, trims = sections(result.stdout)
        self.assertEqual(frequencies[0], "part,code,frequency_mhz")
        self.assertIn("P01,58,2.0078125", frequencies)
        self.assertIn("P03,52,2.0000000", frequencies)
        self.assertEqual(len(frequencies), 1 + 6 + 6 + 6 + 6)
        self.assertEqual(trims, ["part,trim_code,frequency_mhz", "P01,58,2.0078125",
                                 "P02,6,1.9970703", "P03,52,2.0000000", "P04,0,"])

    def test_columns_in_any_order(self):
        result = run_tool(str(CASES / "trim_log_columns.csv"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(sections(result.stdout)[1], ["part,trim_code,frequency_mhz", "P01,58,2.0078125"])

    def test_standard_input(self):
        result = run_tool("-", text=(CASES / "trim_log_columns.csv").read_text())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("P01,58,2.0078125", result.stdout)


class SearchRule(unittest.TestCase):
    @staticmethod
    def geometric(base_hz, step):
        return {code: Fraction(base_hz) * Fraction(step) ** code for code in range(64)}

    def test_threshold_is_kept_and_just_above_is_not(self):
        # 2008 edges over 1000 periods of 1 MHz is the threshold exactly
        frequencies = trim_log.part_frequencies("P", [(2, {"code": "40", "window": "1000", "f_ref_hz": "1e6", "count": "2008"}),
                                                       (3, {"code": "41", "window": "1000", "f_ref_hz": "1e6", "count": "2009"})])
        self.assertEqual(frequencies[40], trim_log.THRESHOLD_HZ)
        curve = self.geometric(1_500_000, "1.008")
        curve.update(frequencies)
        curve.update({code: Fraction(2_100_000) for code in range(42, 64)})
        self.assertEqual(trim_log.search_rule("P", curve), 40)

    def test_both_sides_of_code_32(self):
        # slow part above code 32, fast part below, each within one code of the last one at or below the threshold
        for base, expected in ((1_500_000, 36), (1_800_000, 13)):
            curve = self.geometric(base, "1.008")
            best = max(code for code, value in curve.items() if value <= trim_log.THRESHOLD_HZ)
            self.assertEqual(trim_log.search_rule("P", curve), best)
            self.assertEqual(best, expected)

    def test_extremes(self):
        self.assertEqual(trim_log.search_rule("P", self.geometric(1_000_000, "1.008")), 63)
        self.assertEqual(trim_log.search_rule("P", self.geometric(3_000_000, "1.008")), 0)

    def test_a_code_above_is_dropped_in_either_order(self):
        low = {code: Fraction(1_900_000) for code in range(64)}
        high = {code: Fraction(2_100_000) for code in range(64)}
        mixed = dict(low)
        mixed[32] = Fraction(2_100_000)
        self.assertEqual(trim_log.search_rule("P", mixed), 31)
        mixed = dict(high)
        mixed[32] = Fraction(1_900_000)
        self.assertEqual(trim_log.search_rule("P", mixed), 32)


class BadLogs(unittest.TestCase):
    def assert_fails(self, name, status, *fragments):
        result = run_tool(str(CASES / name))
        self.assertEqual(result.returncode, status, result.stdout + result.stderr)
        for fragment in fragments:
            self.assertIn(fragment, result.stderr)
        if status == 2:
            self.assertEqual(result.stdout, "")
        return result

    def test_missing_code(self):
        result = self.assert_fails("trim_log_missing_code.csv", 1, "part P01: no count at code 58")
        # the complete part is still reduced
        self.assertEqual(sections(result.stdout)[1], ["part,trim_code,frequency_mhz", "P02,6,1.9970703"])

    def test_bad_logs(self):
        for name, status, fragment in (
                ("trim_log_repeat.csv", 1, "code 58 has count 4112 on line 6 and 4115 on line 8"),
                ("trim_log_mixed_window.csv", 1, "part P01: mixed windows 2048, 4096"),
                ("trim_log_mixed_reference.csv", 1, "mixed reference frequencies 1000000, 2000000 Hz"),
                ("trim_log_garbled.csv", 1, "count '39S0' on line 3 is not an integer"),
                ("trim_log_short_row.csv", 2, "line 4 has 3 fields, not 5"),
                ("trim_log_truncated.csv", 2, "may be truncated"),
                ("trim_log_headless.csv", 2, "must name the fields part,code,window,f_ref_hz,count"),
                ("trim_log_empty.csv", 2, "is empty")):
            with self.subTest(log=name):
                self.assert_fails(name, status, fragment)

    def test_no_file(self):
        result = run_tool(str(CASES / "trim_log_absent.csv"))
        self.assertEqual(result.returncode, 2)
        self.assertIn("No such file", result.stderr)

    def test_bad_fields(self):
        header = "part,code,window,f_ref_hz,count\n"
        for row, fragment in (("P,64,4096,2e6,4000", "code 64 on line 2 is outside 0 to 63"),
                              ("P,32,0,2e6,4000", "window 0 on line 2 is not positive"),
                              ("P,32,4096,-2e6,4000", "f_ref_hz -2e6 on line 2 is not positive"),
                              ("P,32,4096,2e6,0", "count 0 at code 32 on line 2 shows no clk edges"),
                              ("P,32,4096,nan,4000", "f_ref_hz 'nan' on line 2 is not a number"),
                              ("P,32,4096.5,2e6,4000", "window '4096.5' on line 2 is not an integer")):
            with self.subTest(row=row):
                parts = trim_log.read_log(header + row + "\n", "log")
                results, messages = trim_log.reduce_log(parts)
                self.assertEqual(results, {})
                self.assertEqual(len(messages), 1)
                self.assertIn(fragment, messages[0])

    def test_header_only(self):
        with self.assertRaisesRegex(trim_log.LogError, "holds no counts"):
            trim_log.read_log("part,code,window,f_ref_hz,count\n", "log")


if __name__ == "__main__":
    unittest.main()
