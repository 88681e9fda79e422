import cmath
import contextlib
import io
import math
import os
import tempfile
import unittest

from measure import loopgain

FREQUENCY = [10 ** (k / 20) for k in range(201)]

# single-pole transconductor into Ro || Co, breaking into a load RL || CL that a follower
# with a second pole senses
GM = 1e-3
RO = 1e6
CO = 1e-12
RL = 1e7
CL = 1e-12
SECOND_POLE = 100e6


def impedance(r, c, f):
    return r / (1 + 2j * math.pi * f * r * c)


def follower(f, pole=SECOND_POLE):
    return 1 / (1 + 1j * f / pole)


def true_gain(f, gm=GM):
    zs, zl = impedance(RO, CO, f), impedance(RL, CL, f)
    return gm * follower(f) * zs * zl / (zs + zl)


def injections(f, gm=GM):
    """v_driver, v_load from a 1 V series source and i_driver, i_load from a 1 A injection."""
    zs, zl = impedance(RO, CO, f), impedance(RL, CL, f)
    admittance = gm * follower(f) + 1 / zs + 1 / zl
    v_load = -1 / (zs * admittance)
    v_driver = v_load + 1
    v_node = 1 / admittance
    i_driver = -gm * follower(f) * v_node - v_node / zs
    i_load = v_node / zl
    return v_driver, v_load, i_driver, i_load


def analytic_margin(gm=GM):
    low, high = 1.0, 10e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(true_gain(middle, gm)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(true_gain(low, gm))), low


def write_ac(folder, name, loop, gm=GM, frequency=FREQUENCY, transform=None):
    rows_v, rows_i = [], []
    for f in frequency:
        v_driver, v_load, i_driver, i_load = injections(f, gm)
        if transform:
            v_driver, v_load, i_driver, i_load = transform(v_driver, v_load, i_driver, i_load)
        rows_v.append((f, v_driver, v_load))
        rows_i.append((f, i_driver, i_load))
    for suffix, names, rows in (
            ("v", (f"v(inj_{loop})", f"v(gate_{loop})"), rows_v),
            ("i", (f"i(vdrv_{loop})", f"i(vinj_{loop})"), rows_i)):
        with open(os.path.join(folder, f"{name}_{suffix}.txt"), "w") as handle:
            handle.write(" frequency " + " ".join(f"{n} {n}" for n in names) + "\n")
            for f, a, b in rows:
                handle.write(f" {f:.9e} {a.real:.9e} {a.imag:.9e} {b.real:.9e} {b.imag:.9e}\n")


def enabled_phase(state, code):
    return state if state in loopgain.OUTPUT_LOOPS and code != 0 else None


def write_op(folder, name, state, code, level, vdd=3.3, out_shift=0.0, drain_shift=0.0,
             enabled="as cased", out_current=0.0):
    out = loopgain.out_target(level, vdd) + out_shift
    vrn, vrp = 0.267, vdd - 0.29
    if enabled == "as cased":
        enabled = enabled_phase(state, code)
    values = {
        "v(vdd)": vdd, "v(out)": out, "i(lhold)": out_current,
        "v(cath)": vdd if enabled == "cathodic" else 0.0,
        "v(anod)": vdd if enabled == "anodic" else 0.0,
        "v(vrn)": vrn, "v(vrp)": vrp,
        "v(snk_xin)": vrn + drain_shift, "v(snk_xout)": vrn,
        "v(src_xin)": vrp, "v(src_xturn)": vrp, "v(src_xout)": vrp,
    }
    with open(os.path.join(folder, f"{name}_op.txt"), "w") as handle:
        handle.write(" vdd " + " ".join(values) + "\n")
        handle.write(f" {vdd:.9e} " + " ".join(f"{v:.9e}" for v in values.values()) + "\n")


def write_all(folder, gains=None):
    gains = gains or {}
    for loop, state, code, level in loopgain.cases():
        name = loopgain.case_name(loop, state, code, level)
        write_op(folder, name, state, code, level)
        write_ac(folder, name, loop, gm=gains.get(name, GM))


def find_case(loop, state, code, level="mid"):
    case = (loop, state, code, level)
    if case not in loopgain.cases():
        raise AssertionError(f"no case {case}")
    return case


def margin_from(transform=None, gm=GM):
    gain = [loopgain.loop_gain(*(transform or (lambda *x: x))(*injections(f, gm)))
            for f in FREQUENCY]
    return loopgain.phase_margin(FREQUENCY, gain)


class KnownLoop(unittest.TestCase):

    def test_double_injection_is_exact(self):
        for f in (1.0, 1e5, 65e6, 1e9):
            measured = loopgain.loop_gain(*injections(f))
            self.assertAlmostEqual(abs(measured / true_gain(f) - 1), 0, places=9)

    def test_margin_and_crossover(self):
        expected, crossover = analytic_margin()
        self.assertGreater(expected, 45)
        self.assertLess(expected, 70)
        margin, measured_crossover = margin_from()
        self.assertAlmostEqual(margin, expected, delta=1.0)
        self.assertAlmostEqual(measured_crossover / crossover, 1, delta=0.02)

    def test_factor_two_moves_margin(self):
        doubled, _ = analytic_margin(2 * GM)
        margin, _ = margin_from(gm=2 * GM)
        self.assertAlmostEqual(margin, doubled, delta=1.0)
        self.assertGreater(margin_from()[0] - margin, 5)

    def test_single_injection_is_not_enough(self):
        # voltage run alone misses the loading by the driver's own impedance
        margin_v, _ = margin_from(lambda vd, vl, idr, il: (vd, vl, idr * 1e12, il))
        self.assertGreater(abs(margin_v - margin_from()[0]), 5)

    def test_swapped_current_sign_moves_margin(self):
        swapped = lambda vd, vl, idr, il: (vd, vl, idr, -il)
        try:
            margin, _ = margin_from(swapped)
        except loopgain.LoopGainError:
            return
        self.assertGreater(abs(margin - margin_from()[0]), 5)

    def test_swapped_voltage_sides_move_margin(self):
        swapped = lambda vd, vl, idr, il: (vl, vd, idr, il)
        with self.assertRaises(loopgain.LoopGainError):
            margin_from(swapped)

    def test_positive_feedback_fails(self):
        with self.assertRaises(loopgain.LoopGainError):
            margin_from(gm=-GM)


class MarginEdges(unittest.TestCase):

    def test_no_crossing_fails(self):
        gain = [1e3 / (1 + 1j * f / 1e12) for f in FREQUENCY]
        with self.assertRaises(loopgain.LoopGainError):
            loopgain.phase_margin(FREQUENCY, gain)

    def test_below_one_at_start_fails(self):
        gain = [0.5 / (1 + 1j * f / 1e3) for f in FREQUENCY]
        with self.assertRaises(loopgain.LoopGainError):
            loopgain.phase_margin(FREQUENCY, gain)

    def test_first_crossing_is_taken(self):
        # falls through 1 near 4.5 kHz, climbs back above 1 and falls again above 10 MHz
        gain = [20 / (1 + 1j * f / 1e3) ** 2 * (1 + 1j * f / 1e4) ** 3 / (1 + 1j * f / 1e7) ** 4
                for f in FREQUENCY]
        self.assertGreater(abs(gain[FREQUENCY.index(1e6)]), 1)
        margin, crossover = loopgain.phase_margin(FREQUENCY, gain)
        self.assertGreater(crossover, 3e3)
        self.assertLess(crossover, 6e3)

    def test_unwrapped_phase(self):
        # three poles take the phase past -180 before the crossing
        gain = [1e6 / (1 + 1j * f / 10) ** 3 for f in FREQUENCY]
        margin, _ = loopgain.phase_margin(FREQUENCY, gain)
        self.assertLess(margin, -30)


class Folder(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def measure(self):
        out = io.StringIO()
        result = loopgain.measure(self.folder, out)
        return result, out.getvalue()

    def test_picks_least_in_both_orders(self):
        cases = [loopgain.case_name(*case) for case in loopgain.cases()]
        first, last = cases[0], cases[-1]
        for weak, strong in ((first, last), (last, first)):
            write_all(self.folder, {weak: 3 * GM, strong: 1.5 * GM})
            (margin, name), text = self.measure()
            self.assertEqual(name, weak)
            self.assertAlmostEqual(margin, analytic_margin(3 * GM)[0], delta=1.0)
            self.assertIn(f"{strong}_pm_deg = ", text)

    def test_main_prints_figure(self):
        write_all(self.folder)
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            status = loopgain.main([self.folder])
        self.assertEqual(status, 0)
        line = [l for l in out.getvalue().splitlines() if l.startswith("pm_min_deg = ")]
        self.assertEqual(len(line), 1)
        self.assertAlmostEqual(float(line[0].split("=")[1]), analytic_margin()[0], delta=1.0)

    def assert_fails(self):
        with self.assertRaises(loopgain.LoopGainError):
            self.measure()
        out = io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(io.StringIO()):
            status = loopgain.main([self.folder])
        self.assertNotEqual(status, 0)
        self.assertNotIn("pm_min_deg", out.getvalue())

    def test_missing_file(self):
        write_all(self.folder)
        name = loopgain.case_name(*loopgain.cases()[3])
        os.remove(os.path.join(self.folder, f"{name}_i.txt"))
        self.assert_fails()

    def test_missing_operating_point(self):
        write_all(self.folder)
        name = loopgain.case_name(*loopgain.cases()[0])
        os.remove(os.path.join(self.folder, f"{name}_op.txt"))
        self.assert_fails()

    def test_missing_column(self):
        write_all(self.folder)
        loop, phase, code, level = loopgain.cases()[1]
        path = os.path.join(self.folder, f"{loopgain.case_name(loop, phase, code, level)}_i.txt")
        with open(path) as handle:
            lines = handle.readlines()
        lines[0] = lines[0].replace(f"i(vinj_{loop})", "i(vother)")
        with open(path, "w") as handle:
            handle.writelines(lines)
        self.assert_fails()

    def test_garbled_row(self):
        write_all(self.folder)
        name = loopgain.case_name(*loopgain.cases()[2])
        path = os.path.join(self.folder, f"{name}_v.txt")
        with open(path) as handle:
            lines = handle.readlines()
        lines[50] = lines[50].replace("e", "x", 1)
        with open(path, "w") as handle:
            handle.writelines(lines)
        self.assert_fails()

    def test_short_row(self):
        write_all(self.folder)
        name = loopgain.case_name(*loopgain.cases()[2])
        path = os.path.join(self.folder, f"{name}_v.txt")
        with open(path) as handle:
            lines = handle.readlines()
        lines[80] = " ".join(lines[80].split()[:-1]) + "\n"
        with open(path, "w") as handle:
            handle.writelines(lines)
        self.assert_fails()

    def test_no_crossing_case_fails(self):
        write_all(self.folder)
        loop, phase, code, level = loopgain.cases()[4]
        write_ac(self.folder, loopgain.case_name(loop, phase, code, level), loop,
                 frequency=FREQUENCY[:100])
        self.assert_fails()

    def test_out_off_target_fails(self):
        write_all(self.folder)
        loop, state, code, level = loopgain.cases()[5]
        write_op(self.folder, loopgain.case_name(loop, state, code, level), state, code, level,
                 out_shift=0.02)
        self.assert_fails()

    def test_drain_off_target_fails(self):
        write_all(self.folder)
        loop, state, code, level = loopgain.cases()[6]
        write_op(self.folder, loopgain.case_name(loop, state, code, level), state, code, level,
                 drain_shift=-0.06)
        self.assert_fails()

    def test_idle_drain_off_target_fails(self):
        write_all(self.folder)
        case = find_case("srcturn", "idle", 1)
        write_op(self.folder, loopgain.case_name(*case), "idle", 1, "mid", drain_shift=0.06)
        self.assert_fails()

    def test_small_offsets_pass(self):
        write_all(self.folder)
        loop, state, code, level = loopgain.cases()[6]
        write_op(self.folder, loopgain.case_name(loop, state, code, level), state, code, level,
                 out_shift=0.005, drain_shift=0.04)
        self.measure()

    def test_wrong_phase_enables_fail(self):
        write_all(self.folder)
        case = find_case("sinkin", "cathodic", 63)
        write_op(self.folder, loopgain.case_name(*case), "cathodic", 63, "mid", enabled="anodic")
        self.assert_fails()

    def test_idle_enable_fails(self):
        write_all(self.folder)
        case = find_case("sinkin", "idle", 63)
        write_op(self.folder, loopgain.case_name(*case), "idle", 63, "mid", enabled="cathodic")
        self.assert_fails()

    def test_enable_at_code_0_fails(self):
        write_all(self.folder)
        for state in ("cathodic", "anodic"):
            case = find_case("srcin", state, 0)
            write_op(self.folder, loopgain.case_name(*case), state, 0, "mid", enabled=state)
            with self.subTest(state=state):
                self.assert_fails()
            write_op(self.folder, loopgain.case_name(*case), state, 0, "mid")

    def test_output_current_at_code_0_fails(self):
        write_all(self.folder)
        # 20 times a 1 uA keep-alive, either sign
        for current in (20e-6, -20e-6):
            case = find_case("sinkin", "anodic", 0)
            write_op(self.folder, loopgain.case_name(*case), "anodic", 0, "mid",
                     out_current=current)
            with self.subTest(current=current):
                self.assert_fails()

    def test_leakage_at_code_0_passes(self):
        write_all(self.folder)
        case = find_case("sinkin", "cathodic", 0)
        write_op(self.folder, loopgain.case_name(*case), "cathodic", 0, "mid", out_current=-8e-9)
        self.measure()


class Cases(unittest.TestCase):

    def test_input_loops_in_every_state_and_code(self):
        cases = loopgain.cases()
        for loop in loopgain.INPUT_LOOPS:
            for state in loopgain.STATES:
                for code in (0, 1, 63):
                    self.assertIn((loop, state, code, "mid"), cases)

    def test_output_loops_in_their_own_phase_above_code_0(self):
        cases = loopgain.cases()
        for state, loop in loopgain.OUTPUT_LOOPS.items():
            for code in (1, 63):
                for level in ("low", "mid", "high"):
                    self.assertIn((loop, state, code, level), cases)
            others = [case for case in cases if case[0] == loop and (case[1] != state or case[2] == 0)]
            self.assertEqual(others, [])

    def test_each_case_once(self):
        cases = loopgain.cases()
        self.assertEqual(len(cases), len(set(cases)))
        self.assertEqual(len(cases), 3 * 3 * 3 + 2 * 2 * 3)

if __name__ == "__main__":
    unittest.main()
