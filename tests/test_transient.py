import contextlib
import io
import math
import os
import tempfile
import unittest

from measure import transient

STEP = 0.1e-6
EDGE = 10e-9
FINE = 0.5e-9
CATHODIC = (10e-6, 60e-6)
ANODIC = (70e-6, 120e-6)


def level(t, window, high=1.2):
    rise, fall = window
    if t <= rise or t >= fall + EDGE:
        return 0.0
    if t < rise + EDGE:
        return high * (t - rise) / EDGE
    if t > fall:
        return high * (1 - (t - fall) / EDGE)
    return high


def pulse(cathodic_current=-630e-6, anodic_current=630e-6, idle=150e-6, cathodic=CATHODIC,
          anodic=ANODIC, end=150e-6, shorting=None, discharge=0.0, spikes=(), fine=True):
    times = []
    t = 0.0
    while t <= end + 1e-12:
        times.append(t)
        t += STEP
    # edges fall between points, so place a point on each edge corner, and 0.5 ns steps for
    # 50 ns after each corner as the simulator takes near an edge
    for window in (cathodic, anodic) + ((shorting,) if shorting else ()):
        for corner in window:
            times += [corner, corner + EDGE]
            if fine:
                times += [corner + n * FINE for n in range(1, 100)]
    times = sorted(set(round(t, 12) for t in times))

    rows = []
    for t in times:
        enable_c, enable_a = level(t, cathodic), level(t, anodic)
        enable_s = level(t, shorting) if shorting else 0.0
        out = cathodic_current if enable_c > 0.6 else anodic_current if enable_a > 0.6 else 0.0
        quiescent = idle if out == 0 else idle + 2e-6
        vdd = -(quiescent + max(out, 0.0))
        if enable_s > 0.6:
            out = discharge
        for start, width, extra in spikes:
            if start <= t < start + width:
                out += extra
        rows.append([t, enable_c, enable_a, enable_s, out, vdd, -1e-9, 5e-6, 1.65])
    return rows


HEADER = ["time", "v(cathodic)", "v(anodic)", "v(shorting)", "i(vel)", "i(vvdd)",
          "i(vvddl)", "i(viref)", "v(out)"]


class Folder:
    def __init__(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = self.folder.name

    def write(self, name, rows, header=HEADER):
        with open(os.path.join(self.path, name), "w") as handle:
            handle.write(" ".join(header) + "\n")
            for row in rows:
                handle.write(" ".join(str(value) for value in row) + "\n")

    def table(self, name, columns):
        return transient.read_table(os.path.join(self.path, name), columns)


class ChannelTest(unittest.TestCase):
    def setUp(self):
        self.folder = Folder()
        self.addCleanup(self.folder.folder.cleanup)

    def figures(self, rows, code=63):
        self.folder.write("channel.txt", rows)
        return transient.channel(self.folder.table("channel.txt", transient.COLUMNS["channel"]),
                               code)

    def test_full_scale_pulse(self):
        figures = self.figures(pulse())
        self.assertLess(figures["charge_error_pct"], 0.05)
        self.assertAlmostEqual(figures["cathodic_charge_nc"], 31.5, delta=0.02)
        self.assertAlmostEqual(figures["anodic_charge_nc"], 31.5, delta=0.02)
        self.assertAlmostEqual(figures["cathodic_width_us"], 50.0, delta=0.01)
        self.assertAlmostEqual(figures["iref_ua"], 5.0, delta=1e-6)

    def test_phase_low_by_two_percent(self):
        figures = self.figures(pulse(cathodic_current=-617.4e-6))
        self.assertAlmostEqual(figures["cathodic_error_pct"], 2.0, delta=0.05)
        self.assertAlmostEqual(figures["charge_error_pct"], 2.0, delta=0.05)

    def test_factor_of_two(self):
        figures = self.figures(pulse(anodic_current=1260e-6))
        self.assertAlmostEqual(figures["anodic_error_pct"], 100.0, delta=0.1)

    def test_wrong_sign(self):
        figures = self.figures(pulse(cathodic_current=630e-6))
        self.assertAlmostEqual(figures["cathodic_charge_nc"], -31.5, delta=0.02)
        self.assertAlmostEqual(figures["charge_error_pct"], 200.0, delta=0.2)

    def test_wrong_code(self):
        figures = self.figures(pulse(), code=31)
        self.assertGreater(figures["charge_error_pct"], 100.0)

    def test_window_from_edges(self):
        shifted = ((12e-6, 52e-6), (70e-6, 130e-6))
        figures = self.figures(pulse(cathodic=shifted[0], anodic=shifted[1]))
        self.assertAlmostEqual(figures["cathodic_width_us"], 40.0, delta=0.01)
        self.assertAlmostEqual(figures["anodic_width_us"], 60.0, delta=0.01)
        self.assertLess(figures["charge_error_pct"], 0.05)

    def test_worse_phase_either_order(self):
        low_cathodic = self.figures(pulse(cathodic_current=-623.7e-6, anodic_current=642.6e-6))
        self.assertAlmostEqual(low_cathodic["charge_error_pct"], 2.0, delta=0.05)
        low_anodic = self.figures(pulse(cathodic_current=-642.6e-6, anodic_current=623.7e-6))
        self.assertAlmostEqual(low_anodic["charge_error_pct"], 2.0, delta=0.05)
        self.assertAlmostEqual(low_anodic["cathodic_error_pct"], 2.0, delta=0.05)
        self.assertAlmostEqual(low_cathodic["anodic_error_pct"], 2.0, delta=0.05)

    def test_discharge_after_anodic_phase_not_counted(self):
        # 0.4 V left on the electrode discharges through 1 kOhm once shorting is asserted
        shorting = (ANODIC[1], 140e-6)
        figures = self.figures(pulse(shorting=shorting, discharge=-400e-6))
        self.assertAlmostEqual(figures["anodic_charge_nc"], 31.5, delta=0.02)
        self.assertLess(figures["charge_error_pct"], 0.05)

    def test_shorting_cuts_the_anodic_tail(self):
        # counting 1 us of the discharge would read 0.4 nC low, 1.3 %
        shorting = (ANODIC[1], 140e-6)
        reference = self.figures(pulse(shorting=shorting))
        figures = self.figures(pulse(shorting=shorting, discharge=-400e-6))
        self.assertAlmostEqual(figures["anodic_charge_nc"], reference["anodic_charge_nc"],
                               delta=1e-3)

    def test_phase_imbalance(self):
        figures = self.figures(pulse(anodic_current=623.7e-6))
        self.assertAlmostEqual(figures["phase_imbalance_pct"], 1.0, delta=0.02)
        figures = self.figures(pulse(cathodic_current=-623.7e-6))
        self.assertAlmostEqual(figures["phase_imbalance_pct"], 1.0, delta=0.02)
        figures = self.figures(pulse(cathodic_current=-617.4e-6, anodic_current=642.6e-6))
        self.assertAlmostEqual(figures["phase_imbalance_pct"], 4.0, delta=0.05)
        self.assertLess(self.figures(pulse())["phase_imbalance_pct"], 0.01)

    def test_phases_swapped(self):
        with self.assertRaises(transient.MeasureError):
            self.figures(pulse(cathodic=ANODIC, anodic=CATHODIC))

    def test_enable_never_asserted(self):
        rows = pulse()
        for row in rows:
            row[2] = 0.0
        with self.assertRaises(transient.MeasureError):
            self.figures(rows)

    def test_enable_left_asserted(self):
        with self.assertRaises(transient.MeasureError):
            self.figures(pulse(anodic=(70e-6, 200e-6)))


class TurnOnTest(unittest.TestCase):
    def setUp(self):
        self.folder = Folder()
        self.addCleanup(self.folder.folder.cleanup)

    def figures(self, rows):
        self.folder.write("channel.txt", rows)
        return transient.turn_on_figures(self.folder.table("channel.txt",
                                                           transient.COLUMNS["channel"]))

    def test_clean_phases(self):
        figures = self.figures(pulse())
        self.assertAlmostEqual(figures["turn_on_peak_pct"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["cathodic_settled_ua"], 630.0, delta=0.01)
        self.assertAlmostEqual(figures["anodic_settled_ua"], 630.0, delta=0.01)
        self.assertLess(figures["cathodic_settle_100ns_pct"], 0.01)

    def test_cathodic_spike(self):
        # 1000 uA for 10 ns, 5 ns after the enable starts to rise, as in DR-18
        spike = (CATHODIC[0] + 5e-9, 10e-9, -370e-6)
        figures = self.figures(pulse(spikes=[spike]))
        self.assertAlmostEqual(figures["cathodic_peak_pct"], 58.73, delta=0.05)
        self.assertAlmostEqual(figures["anodic_peak_pct"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["turn_on_peak_pct"], 58.73, delta=0.05)
        self.assertLess(figures["cathodic_settle_100ns_pct"], 0.01)

    def test_worse_phase_either_order(self):
        cathodic = (CATHODIC[0] + 5e-9, 10e-9, -126e-6)
        anodic = (ANODIC[0] + 5e-9, 10e-9, 63e-6)
        figures = self.figures(pulse(spikes=[cathodic, anodic]))
        self.assertAlmostEqual(figures["turn_on_peak_pct"], 20.0, delta=0.05)
        self.assertAlmostEqual(figures["anodic_peak_pct"], 10.0, delta=0.05)
        cathodic = (CATHODIC[0] + 5e-9, 10e-9, -63e-6)
        anodic = (ANODIC[0] + 5e-9, 10e-9, 126e-6)
        figures = self.figures(pulse(spikes=[cathodic, anodic]))
        self.assertAlmostEqual(figures["turn_on_peak_pct"], 20.0, delta=0.05)
        self.assertAlmostEqual(figures["cathodic_peak_pct"], 10.0, delta=0.05)

    def test_factor_of_two(self):
        spike = (ANODIC[0] + 5e-9, 10e-9, 630e-6)
        self.assertAlmostEqual(self.figures(pulse(spikes=[spike]))["anodic_peak_pct"], 100.0,
                               delta=0.1)

    def test_dip_is_not_a_peak(self):
        spike = (CATHODIC[0] + 5e-9, 10e-9, 315e-6)
        figures = self.figures(pulse(spikes=[spike]))
        self.assertAlmostEqual(figures["cathodic_peak_pct"], 0.0, delta=0.01)

    def test_peak_after_the_first_microsecond_not_counted(self):
        spike = (CATHODIC[0] + 2e-6, 0.2e-6, -315e-6)
        figures = self.figures(pulse(spikes=[spike]))
        self.assertAlmostEqual(figures["cathodic_peak_pct"], 0.0, delta=0.01)
        self.assertAlmostEqual(figures["cathodic_settle_100ns_pct"], 50.0, delta=0.1)

    def test_settling_from_100_ns(self):
        # 6 % low until 250 ns after the enable, then settled
        low = (CATHODIC[0], 250e-9, 37.8e-6)
        figures = self.figures(pulse(spikes=[low]))
        self.assertAlmostEqual(figures["cathodic_settle_100ns_pct"], 6.0, delta=0.05)
        early = (ANODIC[0], 90e-9, -37.8e-6)
        figures = self.figures(pulse(spikes=[early]))
        self.assertLess(figures["anodic_settle_100ns_pct"], 0.01)

    def test_coarse_record_fails(self):
        with self.assertRaises(transient.MeasureError):
            self.figures(pulse(fine=False))

    def test_wrong_sign_fails(self):
        with self.assertRaises(transient.MeasureError):
            self.figures(pulse(cathodic_current=630e-6))

    def test_missing_phase_fails(self):
        rows = pulse()
        for row in rows:
            row[1] = 0.0
        with self.assertRaises(transient.MeasureError):
            self.figures(rows)


class SupplyTest(unittest.TestCase):
    def setUp(self):
        self.folder = Folder()
        self.addCleanup(self.folder.folder.cleanup)

    def figures(self, rows):
        self.folder.write("supply.txt", rows)
        return transient.supply(self.folder.table("supply.txt", transient.COLUMNS["supply"]))

    def test_output_current_taken_out_of_anodic_phase_only(self):
        figures = self.figures(pulse())
        self.assertAlmostEqual(figures["cathodic_iq_ua"], 152.001, delta=0.01)
        self.assertAlmostEqual(figures["anodic_iq_ua"], 152.001, delta=0.01)

    def test_worse_phase_either_order(self):
        rows = pulse()
        for row in rows:
            if row[1] > 0.6:
                row[5] -= 30e-6
        figures = self.figures(rows)
        self.assertAlmostEqual(figures["iq_ua"], 182.001, delta=0.01)

        rows = pulse()
        for row in rows:
            if row[2] > 0.6:
                row[5] -= 30e-6
        figures = self.figures(rows)
        self.assertAlmostEqual(figures["iq_ua"], 182.001, delta=0.01)
        self.assertAlmostEqual(figures["cathodic_iq_ua"], 152.001, delta=0.01)

    def test_code_zero_gives_equal_phases(self):
        figures = self.figures(pulse(cathodic_current=0.0, anodic_current=0.0))
        self.assertAlmostEqual(figures["cathodic_iq_ua"], 150.001, delta=0.01)
        self.assertAlmostEqual(figures["anodic_iq_ua"], 150.001, delta=0.01)

    def test_negative_current_fails(self):
        rows = pulse()
        for row in rows:
            row[5] = -row[5]
        with self.assertRaises(transient.MeasureError):
            self.figures(rows)


def ramp_up(tau=2e-6, delay=0.0, final=630e-6, end=100e-6, vdd=3.3):
    """vdd ramped in 10 us, sink current rising from delay past 90 % of vdd with tau."""
    rows = []
    steps = int(end / STEP)
    for index in range(steps + 1):
        t = index * STEP
        supply = vdd * min(1.0, t / 10e-6)
        since = t - 9e-6 - delay
        current = final * (1 - math.exp(-since / tau)) if since > 0 else 0.0
        rows.append([t, supply, -current])
    return rows


class StartupTest(unittest.TestCase):
    def setUp(self):
        self.folder = Folder()
        self.addCleanup(self.folder.folder.cleanup)

    def figures(self, rows):
        self.folder.write("startup.txt", rows, ["time", "v(vdd)", "i(vout)"])
        return transient.startup(self.folder.table("startup.txt", transient.COLUMNS["startup"]))

    def test_exponential_settling(self):
        # within 1 % after tau ln(100), 9.21 us for tau = 2 us
        figures = self.figures(ramp_up())
        self.assertAlmostEqual(figures["vdd_90_us"], 9.0, delta=0.01)
        self.assertAlmostEqual(figures["settle_us"], 9.21, delta=0.11)
        self.assertAlmostEqual(figures["final_ua"], 630.0, delta=0.01)

    def test_factor_of_two(self):
        figures = self.figures(ramp_up(tau=4e-6))
        self.assertAlmostEqual(figures["settle_us"], 18.42, delta=0.11)

    def test_late_start(self):
        figures = self.figures(ramp_up(delay=30e-6))
        self.assertAlmostEqual(figures["settle_us"], 39.21, delta=0.11)

    def test_never_starts_fails_the_row(self):
        figures = self.figures(ramp_up(final=0.0))
        self.assertGreater(figures["settle_us"], 50.0)

    def test_starts_at_a_wrong_current(self):
        figures = self.figures(ramp_up(final=300e-6))
        self.assertGreater(figures["settle_us"], 50.0)

    def test_vdd_never_rises(self):
        rows = ramp_up()
        for row in rows:
            row[1] = 0.0
        with self.assertRaises(transient.MeasureError):
            self.figures(rows)


class InputTest(unittest.TestCase):
    def setUp(self):
        self.folder = Folder()
        self.addCleanup(self.folder.folder.cleanup)

    def run_main(self, bench="channel"):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return transient.main([bench, "--dir", self.folder.path])

    def test_missing_file(self):
        self.assertEqual(self.run_main(), 1)

    def test_missing_column(self):
        self.folder.write("channel.txt", [row[:4] for row in pulse()], HEADER[:4])
        self.assertEqual(self.run_main(), 1)

    def test_garbled_row(self):
        rows = pulse()
        rows[100][4] = "-6.3e-4x"
        self.folder.write("channel.txt", rows)
        self.assertEqual(self.run_main(), 1)

    def test_short_row(self):
        rows = pulse()
        rows[100] = rows[100][:-1]
        self.folder.write("channel.txt", rows)
        self.assertEqual(self.run_main(), 1)

    def test_startup_missing_column(self):
        self.folder.write("startup.txt", [row[:2] for row in ramp_up()], ["time", "v(vdd)"])
        self.assertEqual(self.run_main("startup"), 1)

    def test_empty_file(self):
        open(os.path.join(self.folder.path, "supply.txt"), "w").close()
        self.assertEqual(self.run_main("supply"), 1)

    def test_good_run(self):
        self.folder.write("channel.txt", pulse())
        self.assertEqual(self.run_main(), 0)

    def test_coarse_run_fails(self):
        self.folder.write("channel.txt", pulse(fine=False))
        self.assertEqual(self.run_main(), 1)

    def test_good_run_prints_the_turn_on(self):
        self.folder.write("channel.txt", pulse(spikes=[(ANODIC[0] + 5e-9, 10e-9, 63e-6)]))
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            self.assertEqual(transient.main(["channel", "--dir", self.folder.path]), 0)
        lines = dict(line.split(" = ") for line in printed.getvalue().splitlines())
        self.assertAlmostEqual(float(lines["turn_on_peak_pct"]), 10.0, delta=0.05)
        self.assertIn("phase_imbalance_pct", lines)


if __name__ == "__main__":
    unittest.main()
