import io
import os
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

from measure import static
from measure.static import ANODIC, CATHODIC, MeasureError

LSB = 10e-6


def ideal_codes(offset=1e-9):
    return [offset + code * LSB for code in range(64)]


def write(folder, name, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    (Path(folder) / name).write_text("\n".join(lines) + "\n")


def power_up_rows(phase, code, vddl):
    """The first microsecond of a run, with supplies, enables and bits rising from zero."""
    rows = []
    for share in (0.0, 0.2, 0.4):
        bits = [share * vddl * ((code >> bit) & 1) for bit in range(6)]
        enables = [share * vddl * (phase == "cathodic"), share * vddl * (phase == "anodic")]
        rows.append([share * 1.5e-6] + bits + enables + [0.0])
    return rows


def zero_rows(phase, current, vddl=1.2):
    """A power-up at code 0 as the linearity bench writes it, settling towards its current."""
    rows = power_up_rows(phase, 0, vddl)
    for step, share in enumerate((0.5, 0.9, 1.0, 1.0)):
        rows.append(state_row(1e-6 + step * 10e-6, phase, 0, share * current, vddl))
    return rows


def linearity_rows(phase, currents, vddl=1.2, stuck=None, last_share=1.0):
    """A staircase transient as the linearity bench writes it for one phase: a power-up at code
    63, then codes 63 down to 1, each settling towards its current, with a carry glitch into
    code 31."""
    rows = power_up_rows(phase, 63, vddl)
    time, previous = 1e-6, currents[63]
    for code in range(63, 0, -1):
        applied = code if stuck != code else code & ~1
        if code == 31:
            # carry glitch: all ones for 50 ns
            rows.append(state_row(time, phase, 63, previous, vddl))
            time += 50e-9
        target = currents[code]
        for share in (0.0, 0.5, 0.9, last_share, 1.0):
            rows.append(state_row(time, phase, applied, previous + share * (target - previous), vddl))
            time += 0.5e-6
        previous = target
    return rows


def state_row(time, phase, code, current, vddl):
    bits = [vddl * ((code >> bit) & 1) for bit in range(6)]
    enables = [vddl * (phase == "cathodic"), vddl * (phase == "anodic")]
    return [time] + bits + enables + [current]


def mirrored(codes):
    """The other phase's codes: the same code 0, steps of the other sign."""
    return [2 * codes[0] - value for value in codes]


def staircase_rows(anodic, cathodic, vddl=1.2, **options):
    """The staircase run as the linearity bench writes it: the cathodic staircase from power-up,
    a gap in idle in which the code goes back to 63, then the anodic staircase; options apply to
    the anodic one."""
    rows = linearity_rows("cathodic", cathodic, vddl)
    gap = rows[-1][0] + 0.5e-6
    rows.append(state_row(gap, None, 1, 0.0, vddl))
    rows.append(state_row(gap + 10e-6, None, 63, 0.0, vddl))
    # the anodic staircase without its power-up, from the end of the gap
    anodic_rows = linearity_rows("anodic", anodic, vddl, **options)[3:]
    offset = gap + 20e-6 - anodic_rows[0][0]
    return rows + [[row[0] + offset] + row[1:] for row in anodic_rows]


def write_linearity(folder, anodic, cathodic, zero=None, **options):
    """The two files of a linearity run; options apply to the anodic staircase. The one run at
    code 0 asks for the cathodic phase, as the bench does, and carries zero, by default the
    anodic code 0 (the channel has one code-0 current, whichever phase is asked)."""
    zero = anodic[0] if zero is None else zero
    write(folder, "linearity_zero.txt", LINEARITY_HEADER, zero_rows("cathodic", zero))
    write(folder, "linearity_staircase.txt", LINEARITY_HEADER, staircase_rows(anodic, cathodic, **options))


def balance_rows(anodic, cathodic, vddl=1.2):
    """The balance run: power-up in the anodic phase at code 63 to 30 us, 1 us in idle, then the
    cathodic phase to 60 us, each current settling towards its value."""
    rows = power_up_rows("anodic", 63, vddl)
    for time, share in ((1e-6, 0.5), (3e-6, 0.9), (10e-6, 1.0), (30e-6, 1.0)):
        rows.append(state_row(time, "anodic", 63, share * anodic, vddl))
    rows.append(state_row(30.002e-6, None, 63, 0.0, vddl))
    for time, share in ((31.002e-6, 0.5), (33e-6, 0.9), (40e-6, 1.0), (60e-6, 1.0)):
        rows.append(state_row(time, "cathodic", 63, share * cathodic, vddl))
    return rows


LINEARITY_HEADER = ["time"] + [f"v(d{bit})" for bit in range(6)] + ["v(cathodic)", "v(anodic)", "i(vout)"]


class Compliance(unittest.TestCase):
    vdd = 3.3

    def sweep(self, shape, polarity):
        voltages = [0.5 + k * (self.vdd - 1) / 40 for k in range(41)]
        return voltages, [polarity * 630e-6 * (1 + shape(v)) for v in voltages]

    def test_known_droop(self):
        # 1 % low at the bottom, flat elsewhere
        voltages, currents = self.sweep(lambda v: -0.01 if v < 0.6 else 0.0, CATHODIC)
        delta, middle = static.compliance(voltages, currents, self.vdd, CATHODIC)
        self.assertAlmostEqual(delta, 1.0, places=9)
        self.assertAlmostEqual(middle, 630e-6, places=12)

    def test_double_droop_doubles(self):
        voltages, currents = self.sweep(lambda v: 0.004 * (v - self.vdd / 2), ANODIC)
        single, _ = static.compliance(voltages, currents, self.vdd, ANODIC)
        voltages, currents = self.sweep(lambda v: 0.008 * (v - self.vdd / 2), ANODIC)
        double, _ = static.compliance(voltages, currents, self.vdd, ANODIC)
        self.assertAlmostEqual(single, 0.4 * (self.vdd / 2 - 0.5), places=9)
        self.assertAlmostEqual(double, 2 * single, places=9)

    def test_reference_is_the_middle(self):
        # a straight slope through the middle gives the same figure at both ends
        voltages, currents = self.sweep(lambda v: 0.002 * (v - self.vdd / 2), CATHODIC)
        delta, middle = static.compliance(voltages, currents, self.vdd, CATHODIC)
        self.assertAlmostEqual(middle, 630e-6, places=12)
        self.assertAlmostEqual(delta, 0.2 * (self.vdd / 2 - 0.5), places=9)

    def test_wrong_sign_fails(self):
        voltages, currents = self.sweep(lambda v: 0.0, ANODIC)
        with self.assertRaises(MeasureError):
            static.compliance(voltages, currents, self.vdd, CATHODIC)

    def test_short_sweep_fails(self):
        voltages, currents = self.sweep(lambda v: 0.0, ANODIC)
        with self.assertRaises(MeasureError):
            static.compliance(voltages[:-3], currents[:-3], self.vdd, ANODIC)
        with self.assertRaises(MeasureError):
            static.compliance(voltages[3:], currents[3:], self.vdd, ANODIC)


class Linearity(unittest.TestCase):
    def test_ideal(self):
        dnl, inl, lsb = static.endpoint_linearity(ideal_codes(), ANODIC)
        self.assertAlmostEqual(dnl, 0, places=9)
        self.assertAlmostEqual(inl, 0, places=9)
        self.assertAlmostEqual(lsb, LSB, places=15)

    def test_known_major_carry(self):
        # bit 5 half an LSB heavy: step 31 to 32 is 1.5 LSB raw
        currents = [code * LSB + (0.5 * LSB if code >= 32 else 0.0) for code in range(64)]
        dnl, inl, lsb = static.endpoint_linearity(currents, ANODIC)
        fitted = 63.5 * LSB / 63
        self.assertAlmostEqual(lsb, fitted, places=15)
        self.assertAlmostEqual(dnl, 1.5 * LSB / fitted - 1, places=9)
        self.assertAlmostEqual(inl, 32.5 * LSB / fitted - 32, places=9)

    def test_doubled_error_doubles(self):
        single = [code * LSB + (0.1 * LSB if code == 20 else 0.0) for code in range(64)]
        double = [code * LSB + (0.2 * LSB if code == 20 else 0.0) for code in range(64)]
        one = static.endpoint_linearity(single, ANODIC)
        two = static.endpoint_linearity(double, ANODIC)
        self.assertAlmostEqual(one[0], 0.1, places=9)
        self.assertAlmostEqual(two[0], 0.2, places=9)
        self.assertAlmostEqual(two[1], 2 * one[1], places=9)

    def test_cathodic_reads_negative(self):
        currents = [-value for value in ideal_codes()]
        dnl, inl, lsb = static.endpoint_linearity(currents, CATHODIC)
        self.assertAlmostEqual(lsb, LSB, places=15)
        with self.assertRaises(MeasureError):
            static.endpoint_linearity(currents, ANODIC)

    def test_wrong_count_fails(self):
        with self.assertRaises(MeasureError):
            static.endpoint_linearity(ideal_codes()[:63], ANODIC)
        with self.assertRaises(MeasureError):
            static.endpoint_linearity(ideal_codes() + [64 * LSB], ANODIC)

    def test_worse_phase_both_orders(self):
        self.assertEqual(static.worse({"anodic": (0.3, 0.1), "cathodic": (0.2, 0.4)}), (0.3, 0.4))
        self.assertEqual(static.worse({"anodic": (0.2, 0.4), "cathodic": (0.3, 0.1)}), (0.3, 0.4))
        with self.assertRaises(MeasureError):
            static.worse({})


class Balance(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(static.balance(633e-6, -630e-6), 100 * 3 / 630, places=9)
        self.assertAlmostEqual(static.balance(630e-6, -633e-6), 100 * 3 / 633, places=9)
        self.assertAlmostEqual(static.balance(1260e-6, -630e-6), 100.0, places=9)

    def test_sign_fails(self):
        with self.assertRaises(MeasureError):
            static.balance(-630e-6, 630e-6)
        with self.assertRaises(MeasureError):
            static.balance(630e-6, 630e-6)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = self.folder.name

    def run_main(self, bench, environment):
        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment), redirect_stdout(output), redirect_stderr(errors):
            status = static.main([bench, self.path])
        figures = {}
        for line in output.getvalue().splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return status, figures

    def assert_staircase_fails(self, rows):
        """The linearity measure fails on these staircase rows, with an ideal run at code 0."""
        write(self.path, "linearity_staircase.txt", LINEARITY_HEADER, rows)
        self.assertEqual(self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})[0], 1)

    def test_linearity_file_worse_phase(self):
        anodic = ideal_codes()
        cathodic = [anodic[0] - (code * LSB + (0.3 * LSB if code == 10 else 0.0)) for code in range(64)]
        write_linearity(self.path, anodic, cathodic)
        status, figures = self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["dnl_lsb"], 0.3, places=5)
        self.assertAlmostEqual(figures["dnl_cathodic_lsb"], 0.3, places=5)
        self.assertAlmostEqual(figures["dnl_anodic_lsb"], 0.0, places=5)
        self.assertAlmostEqual(figures["lsb_cathodic_ua"], 10.0, places=5)

        # the same error on the other phase
        write_linearity(self.path, mirrored(cathodic), mirrored(anodic))
        status, figures = self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["dnl_lsb"], 0.3, places=5)
        self.assertAlmostEqual(figures["dnl_anodic_lsb"], 0.3, places=5)
        self.assertAlmostEqual(figures["dnl_cathodic_lsb"], 0.0, places=5)

    def test_code_zero_counts(self):
        # the one code-0 run, half an LSB towards the anodic side, is each phase's code 0: it
        # moves the endpoint figures of both
        anodic = ideal_codes(offset=0.0)
        write_linearity(self.path, anodic, mirrored(anodic), zero=0.5 * LSB)
        status, figures = self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["dnl_anodic_lsb"], 1 - 0.5 * 63 / 62.5, places=5)
        self.assertAlmostEqual(figures["inl_anodic_lsb"], 1 - 0.5 * 63 / 62.5, places=5)
        self.assertAlmostEqual(figures["dnl_cathodic_lsb"], 1.5 * 63 / 63.5 - 1, places=5)

    def test_swapped_phases_fail(self):
        anodic = ideal_codes()
        write_linearity(self.path, [-value for value in anodic], anodic)
        status, figures = self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_linearity_missing_code_fails(self):
        anodic = ideal_codes()
        write_linearity(self.path, anodic, mirrored(anodic))
        rows = staircase_rows(anodic, mirrored(anodic))
        write(self.path, "linearity_staircase.txt", LINEARITY_HEADER, rows[:-5])
        self.assertEqual(self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})[0], 1)

    def test_missing_code_zero_fails(self):
        anodic = ideal_codes()
        write_linearity(self.path, anodic, mirrored(anodic))
        (Path(self.path) / "linearity_zero.txt").unlink()
        self.assertEqual(self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})[0], 1)
        # a code 0 run whose phase never reaches the channel
        write(self.path, "linearity_zero.txt", LINEARITY_HEADER, power_up_rows("cathodic", 0, 1.2))
        self.assertEqual(self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})[0], 1)

    def test_zero_run_at_another_code_fails(self):
        anodic = ideal_codes()
        write_linearity(self.path, anodic, mirrored(anodic))
        rows = power_up_rows("cathodic", 1, 1.2)
        for step in range(4):
            rows.append(state_row(1e-6 + step * 10e-6, "cathodic", 1, -anodic[1], 1.2))
        write(self.path, "linearity_zero.txt", LINEARITY_HEADER, rows)
        self.assertEqual(self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})[0], 1)

    def test_missing_staircase_file_fails(self):
        anodic = ideal_codes()
        write_linearity(self.path, anodic, mirrored(anodic))
        (Path(self.path) / "linearity_staircase.txt").unlink()
        self.assertEqual(self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})[0], 1)

    def test_missing_phase_fails(self):
        # a staircase run that stops in the gap, before the anodic phase
        anodic = ideal_codes()
        write_linearity(self.path, anodic, mirrored(anodic))
        rows = linearity_rows("cathodic", mirrored(anodic))
        rows.append(state_row(rows[-1][0] + 0.5e-6, None, 1, 0.0, 1.2))
        self.assert_staircase_fails(rows)

    def test_both_phases_in_a_hold_fail(self):
        anodic = ideal_codes()
        write_linearity(self.path, anodic, mirrored(anodic))
        rows = staircase_rows(anodic, mirrored(anodic))
        # the anodic enable high with the cathodic one through the end of cathodic code 1
        gap = next(index for index, row in enumerate(rows) if row[0] > 1e-6 and row[7] == 0 and row[8] == 0)
        rows[gap - 2][8] = rows[gap - 1][8] = 1.2
        self.assert_staircase_fails(rows)

    def test_code_zero_in_staircase_fails(self):
        anodic = ideal_codes()
        write_linearity(self.path, anodic, mirrored(anodic))
        rows = staircase_rows(anodic, mirrored(anodic))
        rows.append(state_row(rows[-1][0] + 1e-6, "anodic", 0, anodic[0], 1.2))
        rows.append(state_row(rows[-1][0] + 1e-6, "anodic", 0, anodic[0], 1.2))
        self.assert_staircase_fails(rows)

    def test_linearity_stuck_bit_fails(self):
        anodic = ideal_codes()
        write_linearity(self.path, anodic, mirrored(anodic), stuck=5)
        self.assertEqual(self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})[0], 1)

    def test_linearity_samples_settled_value(self):
        anodic = ideal_codes()
        write_linearity(self.path, anodic, mirrored(anodic))
        status, figures = self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})
        self.assertEqual(status, 0)
        self.assertLess(figures["dnl_lsb"], 1e-6)
        self.assertLess(figures["inl_lsb"], 1e-6)
        self.assertLess(figures["settle_lsb"], 1e-6)

    def test_unsettled_code_fails(self):
        # each anodic code still 2 % of a step short one point before its end
        anodic = ideal_codes()
        write_linearity(self.path, anodic, mirrored(anodic), last_share=0.98)
        status, figures = self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})
        self.assertEqual(status, 1)
        self.assertEqual(figures, {})

    def test_sink_file(self):
        vdd = 3.6
        voltages = [0.5 + k * (vdd - 1) / 40 for k in range(41)]
        currents = [-630e-6 * (1 + (0.002 if k == 40 else 0.0)) for k in range(41)]
        body = [1e-9 * k for k in range(41)]
        rows = [[v, v, i, b, 0.5 * b] for v, i, b in zip(voltages, currents, body)]
        write(self.path, "compliance.txt", ["v-sweep", "voltage", "current", "body_outs", "body_outc"], rows)
        status, figures = self.run_main("sink_compliance", {"SIGNOFF_VDD": str(vdd)})
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["delta_pct"], 0.2, places=5)
        self.assertAlmostEqual(figures["body_ua"], 0.04, places=8)
        self.assertAlmostEqual(figures["body_outc_ua"], 0.02, places=8)
        self.assertAlmostEqual(figures["body_pct"], 100 * 40e-9 / 630e-6, places=8)

    def test_balance_file(self):
        write(self.path, "balance.txt", LINEARITY_HEADER, balance_rows(636.3e-6, -630e-6))
        status, figures = self.run_main("balance", {"SIGNOFF_VDDL": "1.2"})
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["mismatch_pct"], 1.0, places=5)
        self.assertAlmostEqual(figures["anodic_ua"], 636.3, places=5)
        self.assertAlmostEqual(figures["cathodic_ua"], 630.0, places=5)

    def test_balance_reads_the_end_of_each_phase(self):
        # each phase rises through half and nine tenths of its current before it settles
        rows = balance_rows(630e-6, -630e-6)
        write(self.path, "balance.txt", LINEARITY_HEADER, rows)
        status, figures = self.run_main("balance", {"SIGNOFF_VDDL": "1.2"})
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["mismatch_pct"], 0.0, places=6)

    def test_balance_without_a_phase_fails(self):
        rows = [row for row in balance_rows(630e-6, -630e-6) if row[0] < 30.5e-6]
        write(self.path, "balance.txt", LINEARITY_HEADER, rows)
        self.assertEqual(self.run_main("balance", {"SIGNOFF_VDDL": "1.2"})[0], 1)

    def test_balance_at_another_code_fails(self):
        rows = balance_rows(630e-6, -630e-6)
        for row in rows[-3:]:
            row[6] = 0.0
        write(self.path, "balance.txt", LINEARITY_HEADER, rows)
        self.assertEqual(self.run_main("balance", {"SIGNOFF_VDDL": "1.2"})[0], 1)

    def test_missing_file_fails(self):
        self.assertEqual(self.run_main("balance", {"SIGNOFF_VDDL": "1.2"})[0], 1)
        self.assertEqual(self.run_main("linearity", {"SIGNOFF_VDDL": "1.2"})[0], 1)
        self.assertEqual(self.run_main("source_compliance", {"SIGNOFF_VDD": "3.3"})[0], 1)

    def test_missing_column_fails(self):
        write(self.path, "balance.txt", LINEARITY_HEADER[:-1], [row[:-1] for row in balance_rows(630e-6, -630e-6)])
        self.assertEqual(self.run_main("balance", {"SIGNOFF_VDDL": "1.2"})[0], 1)
        write(self.path, "compliance.txt", ["v-sweep", "voltage", "current"],
              [[0.5, 0.5, -630e-6], [1.65, 1.65, -630e-6], [2.8, 2.8, -630e-6]])
        self.assertEqual(self.run_main("sink_compliance", {"SIGNOFF_VDD": "3.3"})[0], 1)

    def test_garbled_row_fails(self):
        header = " ".join(LINEARITY_HEADER)
        rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in balance_rows(630e-6, -630e-6))
        for broken in (rows + "x\n", rows + "\n1e-3 0 0\n", rows.replace("6.300000000e-04", "nan", 1) + "\n", ""):
            (Path(self.path) / "balance.txt").write_text(header + "\n" + broken)
            self.assertEqual(self.run_main("balance", {"SIGNOFF_VDDL": "1.2"})[0], 1)

    def test_missing_supply_fails(self):
        write(self.path, "compliance.txt", ["v-sweep", "voltage", "current"],
              [[0.5, 0.5, 630e-6], [1.65, 1.65, 630e-6], [2.8, 2.8, 630e-6]])
        with mock.patch.dict(os.environ, {}, clear=False):
            os.environ.pop("SIGNOFF_VDD", None)
            self.assertEqual(self.run_main("source_compliance", {})[0], 1)
        self.assertEqual(self.run_main("source_compliance", {"SIGNOFF_VDD": "3.3"})[0], 0)

    def test_unknown_bench_fails(self):
        self.assertEqual(self.run_main("noise", {})[0], 1)


if __name__ == "__main__":
    unittest.main()
