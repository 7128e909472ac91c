import copy
import json
import math
import pathlib
import tempfile
import unittest
from unittest import mock

import numpy as np

from portlase import measure, model, model_bench, model_blocks, model_predict, patterns
from portlase.patterns import BIT_PERIOD, PATTERNS

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# a loop with one pole: the amplifier, follower and sink are straight lines and their poles lie far
# above the crossover, so I = I_zero + G v with G = A Asf gm and C dv/dt = Iset - eta (I - Ith) - v/R2
GAIN, FOLLOWER, GM = 10.0, 0.9, 0.04
R2, CPD = 1e4, 200e-12
THRESHOLD = 5e-3
I_ZERO = 20e-3
ISET1, ISET0 = 1.0e-3, 0.1e-3
FAR = 1e12
PD_THRESHOLD = 1.5
FREQUENCY = np.logspace(4, 9, 101)


def single_pole(poles=(FAR, FAR, FAR), gm=GM):
    """Parameters of the single-pole loop, with constant noise densities."""
    vref = 1.0
    gate_zero = 1.0
    aout_zero = gate_zero / FOLLOWER
    v_in = np.linspace(-0.5, 0.5, 201)
    gate = np.linspace(0.2, 2.0, 181)
    aout = np.linspace(0.1, 3.0, 291)
    grid = [2e-3, 15e-3, 28e-3]
    return {
        "generator": "tests/test_model.py",
        "corner": {"name": "tt", "temp_c": 27.0, "vdd_v": 3.3, "vddl_v": 1.2},
        "board": {"cpd_f": CPD, "pd_pin_f": 0.0, "photodiode_f": 0.0, "pd_wire_f": 0.0},
        "laser": {"threshold_a": THRESHOLD, "knee_a": 1e-9},
        "set_inputs": {"iset1_a": ISET1, "iset0_a": ISET0, "pd_v": [0.5, 1.5], "one_a": [ISET1, ISET1],
                       "zero_a": [ISET0, ISET0], "pd_capacitance_f": 0.0},
        "loop_amp": {"vref_v": vref, "r2_ohm": R2, "pd_capacitance_f": 0.0, "input_v": v_in.tolist(),
                     "aout_v": (aout_zero + GAIN * v_in).tolist(), "sink_a": grid, "gain": [GAIN] * 3,
                     "output_pole_hz": [poles[1]] * 3, "fold_pole_hz": [poles[0]] * 3},
        "gate_driver": {"aout_v": aout.tolist(), "gate_v": (FOLLOWER * aout).tolist(), "sink_a": grid,
                        "gain": [FOLLOWER] * 3, "gate_pole_hz": [poles[2]] * 3},
        "sink": {"gate_v": gate.tolist(), "current_a": (I_ZERO + gm * (gate - gate_zero)).tolist(),
                 "gm_sink_a": grid, "gm_eff_s": [gm] * 3},
        "drive_limit": {"imax_a": 0.06, "sink_a": [0.0, 0.1], "pd_copy_a": [0.0, 0.0]},
        "window": {"threshold_v": 0.5, "threshold_a": 2e-3, "pd_threshold_v": PD_THRESHOLD, "response_s": 10e-9},
        "noise": {"frequency_hz": FREQUENCY.tolist(), "sink_a": grid, "input_v_rthz": [[1e-9] * 101] * 3,
                  "r2_a_rthz": [0.0] * 101, "set_one_a_rthz": [0.0] * 101, "set_zero_a_rthz": [0.0] * 101},
    }


def settled_drive(eta, iset):
    """Balance eta (I - Ith) = Iset - (I - I_zero) / (G R2)."""
    g = GAIN * FOLLOWER * GM
    return (iset + eta * THRESHOLD + I_ZERO / (g * R2)) / (eta + 1 / (g * R2))


def time_constant(eta):
    return CPD / (eta * GAIN * FOLLOWER * GM + 1 / R2)


class SinglePoleLoop(unittest.TestCase):
    def setUp(self):
        self.parameters = model.Parameters(single_pole())

    def test_settled_levels_in_closed_form(self):
        # the amplifier input sits 38 mV below vref at the '0', so R2 takes 4% of Iset0
        for eta in (0.08, 0.16):
            for level, iset in ((1, ISET1), (0, ISET0)):
                settled = model.settle(self.parameters, eta, level)
                self.assertAlmostEqual(settled.i_drive / settled_drive(eta, iset), 1, delta=1e-7)
                self.assertAlmostEqual(settled.i_monitor / (eta * (settled_drive(eta, iset) - THRESHOLD)), 1,
                                       delta=1e-6)
        zero = model.settle(self.parameters, 0.08, 0)
        expected = (zero.v_pd - 1.0) / R2 / ISET0
        self.assertAlmostEqual(model.loop_error(self.parameters, zero), expected, delta=1e-6)
        self.assertGreater(abs(expected), 0.03)

    def test_no_monitor_current_is_held_by_the_limit(self):
        settled = model.settle(self.parameters, 0.0, 1)
        self.assertTrue(settled.limited)
        self.assertEqual(settled.i_drive, self.parameters.I_max)

    def test_step_time_constant(self):
        eta = 0.08
        tau = time_constant(eta)
        time, drive, _ = model.transient(self.parameters, eta, PATTERNS["edges"], BIT_PERIOD, step=tau / 200)
        _, _, rise, fall = model_predict.edge_times(time, drive)
        self.assertAlmostEqual(rise / (tau * math.log(9)), 1, delta=0.01)
        self.assertAlmostEqual(fall / (tau * math.log(9)), 1, delta=0.01)

    def test_closed_form_per_bit(self):
        eta = 0.08
        tau = time_constant(eta)
        bits = [1, 1, 0, 1]
        # sampled at 10% of each bit, 1.4 time constants in, where the step is still a quarter away
        monitors, drives = model.BitResponse(self.parameters, eta, BIT_PERIOD, fraction=0.1).run(bits)
        one, zero = settled_drive(eta, ISET1), settled_drive(eta, ISET0)
        decay = math.exp(-0.1 * BIT_PERIOD / tau)
        self.assertAlmostEqual(drives[1] / one, 1, delta=1e-6)
        self.assertAlmostEqual(drives[2] / (zero + (one - zero) * decay), 1, delta=1e-4)
        expected_monitor = eta * (drives[2] - THRESHOLD)
        self.assertAlmostEqual(monitors[2] / expected_monitor, 1, delta=1e-4)

    def test_closed_form_agrees_with_fixed_step(self):
        parameters = model.Parameters(single_pole(poles=(600e6, 250e6, 400e6)))
        bits = PATTERNS["track"]
        monitors, _ = model.BitResponse(parameters, 0.16, BIT_PERIOD, fraction=0.05).run(bits)
        time, _, light = model.transient(parameters, 0.16, bits, BIT_PERIOD, step=0.05e-9)
        sampled = np.interp((np.arange(len(bits)) + 0.05) * BIT_PERIOD, time, light)
        np.testing.assert_allclose(monitors, sampled, rtol=0.01)

    def test_crossover_and_phase_margin(self):
        # one extra pole at fp: |L| = 1 at w^2 = (wp^2 / 2)(sqrt(1 + 4 wc^2 / wp^2) - 1)
        pole = 60e6
        parameters = model.Parameters(single_pole(poles=(FAR, FAR, pole)))
        level = model.settle(parameters, 0.16, 1)
        crossover = GAIN * FOLLOWER * GM * 0.16 / (2 * math.pi * CPD)
        self.assertAlmostEqual(model.crossover_hz(parameters, level) / crossover, 1, delta=1e-3)
        unity = math.sqrt(pole ** 2 / 2 * (math.sqrt(1 + 4 * crossover ** 2 / pole ** 2) - 1))
        margin = 90 - math.degrees(math.atan(unity / pole))
        self.assertAlmostEqual(model.phase_margin_deg(parameters, level), margin, delta=0.2)
        self.assertAlmostEqual(model.dc_loop_gain_db(parameters, level),
                               20 * math.log10(GAIN * FOLLOWER * GM * 0.16 * R2), delta=0.01)

    def test_negative_feedback_settles(self):
        # a swapped sign in the PD balance would run the drive to a rail instead
        time, drive, _ = model.transient(self.parameters, 0.08, [1] * 5, BIT_PERIOD)
        self.assertAlmostEqual(drive[-1] / settled_drive(0.08, ISET1), 1, delta=1e-4)

    def test_drive_noise_against_the_integral(self):
        # G / (1 + L) = G0 (1 + s R2 C) / (K + s R2 C) with K = 1 + G0 eta R2, integrated from 10 kHz to 1 GHz
        eta = 0.08
        level = model.settle(self.parameters, eta, 1)
        g0 = GAIN * FOLLOWER * GM
        k = 1 + g0 * eta * R2
        a = 2 * math.pi * R2 * CPD
        low, high = 1e4, 1e9
        integral = (high - low) - (k ** 2 - 1) / (a * k) * (math.atan(a * high / k) - math.atan(a * low / k))
        expected = g0 * 1e-9 * math.sqrt(integral)
        self.assertAlmostEqual(model.drive_noise(self.parameters, level) / expected, 1, delta=0.01)


class TestWindow(unittest.TestCase):
    def setUp(self):
        data = single_pole()
        data["drive_limit"]["imax_a"] = 28e-3
        self.parameters = model.Parameters(data)

    def test_lasers_after_settling(self):
        settled = 5e-6
        for laser in ("in_range_0.08", "in_range_0.16"):
            self.assertTrue(model.in_window(self.parameters, laser, 1, settled))
            self.assertTrue(model.in_window(self.parameters, laser, 0, settled))
        self.assertFalse(model.in_window(self.parameters, "weak", 1, settled))
        self.assertTrue(model.in_window(self.parameters, "weak", 0, settled))
        for laser in ("open_photodiode", "dead"):
            self.assertFalse(model.in_window(self.parameters, laser, 1, settled))
            self.assertFalse(model.in_window(self.parameters, laser, 0, settled))

    def test_lasers_out_of_regulation(self):
        settled = 5e-6
        for laser in ("open_cathode", "high_forward_voltage"):
            self.assertFalse(model.in_window(self.parameters, laser, 1, settled))
        self.assertFalse(model.in_window(self.parameters, "open_cathode", 0, settled))
        # the '0' of 6.25 mA is within the 10 mA that the high forward voltage leaves
        self.assertTrue(model.in_window(self.parameters, "high_forward_voltage", 0, settled))
        for laser in ("in_range_0.08", "in_range_0.16", "weak", "dead"):
            for level in (0, 1):
                for time_s in (0.0, 50e-9, 1e-6, settled):
                    self.assertFalse(model.out_of_regulation(self.parameters, laser, level, time_s))

    def test_open_cathode_reads_inside_without_the_pd_decision(self):
        with mock.patch.object(model, "out_of_regulation", return_value=False):
            self.assertTrue(model.in_window(self.parameters, "open_cathode", 1, 5e-6))
            self.assertTrue(model.in_window(self.parameters, "high_forward_voltage", 1, 5e-6))

    def test_pd_climb_once_the_headroom_is_reached(self):
        # from the settled '0' towards 5 mA + 1 mA / 0.08, held at 10 mA, then PD climbs by the deficit over CPD
        eta, headroom = 0.08, 10e-3
        start = settled_drive(eta, ISET0)
        need = THRESHOLD + ISET1 / eta
        rate = GAIN * FOLLOWER * GM / CPD
        reach = math.log((need - start) / (need - headroom)) / (rate * eta)
        v_in = (headroom - I_ZERO) / (GAIN * FOLLOWER * GM)
        climb = (PD_THRESHOLD - 1.0 - v_in) * CPD / (ISET1 - eta * (headroom - THRESHOLD))
        trip = reach + climb
        self.assertFalse(model.out_of_regulation(self.parameters, "high_forward_voltage", 1, 0.98 * trip))
        self.assertTrue(model.out_of_regulation(self.parameters, "high_forward_voltage", 1, 1.02 * trip))

    def test_pd_return_after_the_other_level(self):
        # PD comes down from VDD by the monitor excess over Iset0 at the 10 mA headroom
        back = (3.3 - PD_THRESHOLD) * CPD / (0.08 * (10e-3 - THRESHOLD) - ISET0)
        self.assertTrue(model.out_of_regulation(self.parameters, "high_forward_voltage", 0, 0.98 * back))
        self.assertFalse(model.out_of_regulation(self.parameters, "high_forward_voltage", 0, 1.02 * back))
        for level in (0, 1):
            self.assertTrue(model.out_of_regulation(self.parameters, "open_cathode", level, 0.0))

    def test_pd_threshold_outside_vref_and_vdd_fails(self):
        for threshold in (0.9, 3.4):
            data = single_pole()
            data["window"]["pd_threshold_v"] = threshold
            with self.subTest(threshold=threshold), self.assertRaises(model.ParameterError):
                model.Parameters(data)
        data = single_pole()
        del data["window"]["pd_threshold_v"]
        with self.assertRaises(model.ParameterError):
            model.Parameters(data)

    def test_window_parked_until_it_responds(self):
        self.assertFalse(model.in_window(self.parameters, "in_range_0.08", 1, 5e-9))
        self.assertTrue(model.in_window(self.parameters, "in_range_0.08", 1, 15e-9))

    def test_first_order_approach(self):
        # from 4 mA towards the need of 5 mA + 1 mA / 0.08, one time constant k eta later
        eta = 0.08
        rate = GAIN * FOLLOWER * GM / CPD
        need = THRESHOLD + ISET1 / eta
        tau = 1 / (rate * eta)
        drive, engaged = model.test_drive(self.parameters, eta, 1, tau, start=4e-3)
        self.assertAlmostEqual(drive, need + (4e-3 - need) / math.e, delta=1e-9)
        self.assertFalse(engaged)
        # an open photodiode ramps at k Iset until the limit holds it
        drive, engaged = model.test_drive(self.parameters, 0.0, 1, 1e-9, start=4e-3)
        self.assertAlmostEqual(drive, 4e-3 + rate * ISET1 * 1e-9, delta=1e-9)
        _, engaged = model.test_drive(self.parameters, 0.0, 1, 1e-6, start=4e-3)
        self.assertTrue(engaged)

    def test_bad_arguments_fail(self):
        with self.assertRaises(ValueError):
            model.in_window(self.parameters, "nokit", 1, 1e-6)
        with self.assertRaises(ValueError):
            model.in_window(self.parameters, "weak", 2, 1e-6)
        with self.assertRaises(ValueError):
            model.in_window(self.parameters, "weak", 1, -1e-9)


class ParameterFiles(unittest.TestCase):
    def load_from(self, folder, corner="tt"):
        with mock.patch.object(model, "PARAMETER_FOLDER", pathlib.Path(folder)):
            return model.load_parameters(corner)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(model.ParameterError):
                self.load_from(folder)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "tt.json").write_text((CASES / "model_garbled.json").read_text())
            with self.assertRaises(model.ParameterError):
                self.load_from(folder)

    def test_missing_key_or_bad_table_fails(self):
        for damage in ("no_generator", "no_r2", "short_table", "falling_table", "nan"):
            data = copy.deepcopy(single_pole())
            if damage == "no_generator":
                del data["generator"]
            elif damage == "no_r2":
                del data["loop_amp"]["r2_ohm"]
            elif damage == "short_table":
                data["set_inputs"]["one_a"] = data["set_inputs"]["one_a"][:1]
            elif damage == "falling_table":
                data["sink"]["current_a"] = data["sink"]["current_a"][::-1]
            else:
                data["gate_driver"]["gain"][1] = float("nan")
            with tempfile.TemporaryDirectory() as folder:
                (pathlib.Path(folder) / "tt.json").write_text(json.dumps(data))
                with self.subTest(damage=damage), self.assertRaises(model.ParameterError):
                    self.load_from(folder)

    def test_wrong_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (pathlib.Path(folder) / "ss_hot.json").write_text(json.dumps(single_pole()))
            with self.assertRaises(model.ParameterError):
                self.load_from(folder, "ss_hot")

    def test_committed_files_load(self):
        for corner in model.CORNERS:
            parameters = model.load_parameters(corner)
            self.assertIn("model_parameters", parameters.generator)
            self.assertGreater(parameters.I_max, 26.9e-3)


class Sequences(unittest.TestCase):
    def test_prbs7_matches_the_bench_pattern(self):
        self.assertEqual(model.prbs(7), patterns.prbs7())

    def test_prbs15_is_maximal(self):
        bits = model.prbs(15)
        self.assertEqual(len(bits), 32767)
        self.assertEqual(sum(bits), 16384)
        self.assertEqual(model.prbs(15, 32767 + 20)[32767:], bits[:20])

    def test_extinction_of_settled_levels(self):
        parameters = model.Parameters(single_pole())
        lowest, highest = model_predict.extinction(parameters, 0.08, order=7)
        one = 0.08 * (settled_drive(0.08, ISET1) - THRESHOLD)
        zero = 0.08 * (settled_drive(0.08, ISET0) - THRESHOLD)
        self.assertAlmostEqual(lowest, 10 * math.log10(one / zero), delta=1e-3)
        self.assertGreaterEqual(highest, lowest)


class EdgeFigures(unittest.TestCase):
    def test_exponential_edges_and_slope(self):
        tau = 8e-9
        time = np.arange(0, 3e-6, 0.05e-9)
        drive = np.full_like(time, 5e-3)
        rising = (time >= 1.8e-6) & (time < 2.0e-6)
        drive[rising] = 15e-3 - 10e-3 * np.exp(-(time[rising] - 1.8e-6) / tau)
        falling = time >= 2.0e-6
        top = 15e-3 - 10e-3 * math.exp(-200e-9 / tau)
        drive[falling] = 5e-3 + (top - 5e-3) * np.exp(-(time[falling] - 2.0e-6) / tau)
        low, high, rise, fall = model_predict.edge_times(time, drive)
        self.assertAlmostEqual(rise / (tau * math.log(9)), 1, delta=0.002)
        self.assertAlmostEqual(fall / (tau * math.log(9)), 1, delta=0.002)
        slope = model_predict.mid_slope(time, drive, low, high, True, 1.7e-6)
        self.assertAlmostEqual(slope / ((high - low) / 2 / tau), 1, delta=0.005)


def write_real(path, scale, vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (scale, vector)]))


def write_complex(path, frequency, vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors
                                      for column in (frequency, np.real(vector), np.imag(vector))]))


class BlockFit(unittest.TestCase):
    """fit() on block-run files written from a chain whose figures are known."""

    VREF, AMP, OUT_POLE, FOLD_POLE, ROUT = 0.99, 9.0, 250e6, 700e6, 4.4e3
    ASF, GATE_POLE, VGS = 0.97, 400e6, 0.8
    K, VT = 0.03, 0.5
    R2, C_AMP, C_SET = 140e3, 0.5e-12, 0.06e-12
    IMAX, WINDOW_DELAY = 28.2e-3, 12e-9
    NOISE_V, NOISE_I = 3e-9, 2e-12

    def sink(self, gate):
        return self.K * np.maximum(gate - self.VT, 0) ** 2

    def write_runs(self, folder):
        folder = pathlib.Path(folder)
        for deck in model_blocks.BLOCK_DECKS:
            (folder / deck).mkdir()
        s = lambda f: 2j * np.pi * f  # noqa: E731
        frequency = np.logspace(4, 10, 121)
        noise_frequency = np.logspace(4, 9, 101)
        logs = {}

        # sink, I = K (gate - VT)^2
        gate = np.arange(0.3, 2.2, 1e-3)
        write_real(folder / "sink/sink_dc.txt", gate, [self.sink(gate)])

        # loop_amp chain, aout = 1.8 + A vin
        pd = np.arange(0.5, 1.5, 0.5e-3)
        vin = pd - self.VREF
        aout = 1.8 + self.AMP * vin
        chain_gate = self.ASF * (aout - self.VGS)
        write_real(folder / "loop_amp/loop_amp_dc.txt", pd,
                   [vin, aout, chain_gate, self.sink(chain_gate), -vin / self.R2])
        targets = ["4.6m", "15m", "27m"]
        lines = []
        for target in targets:
            h = self.AMP / ((1 + s(frequency) / (2 * np.pi * self.FOLD_POLE))
                            * (1 + s(frequency) / (2 * np.pi * self.OUT_POLE)))
            ipd = -(1 / self.R2 + s(frequency) * self.C_AMP)
            write_complex(folder / f"loop_amp/gain_{target}.txt", frequency,
                          [h, np.ones_like(frequency), np.zeros_like(frequency), ipd])
            write_complex(folder / f"loop_amp/impedance_{target}.txt", frequency,
                          [self.ROUT / (1 + s(frequency) / (2 * np.pi * self.OUT_POLE))])
            write_real(folder / f"loop_amp/noise_{target}.txt", noise_frequency,
                       [np.full_like(noise_frequency, self.NOISE_V)])
            write_real(folder / f"loop_amp/pd_noise_{target}.txt", noise_frequency,
                       [np.full_like(noise_frequency, self.NOISE_I)])
            lines.append(f"op_{target} = {self.VREF} 1.8 1.0 {model_blocks.spice_number(target)}")
        logs["loop_amp"] = "\n".join(lines) + "\n"

        # gate_driver, gate = Asf (aout - vgs) with one pole
        aout = np.arange(0.8, 3.0, 2e-3)
        follower_gate = self.ASF * (aout - self.VGS)
        write_real(folder / "gate_driver/gate_driver_dc.txt", aout, [follower_gate, self.sink(follower_gate)])
        for target in targets:
            write_complex(folder / f"gate_driver/follower_{target}.txt", frequency,
                          [self.ASF / (1 + s(frequency) / (2 * np.pi * self.GATE_POLE))])

        # set_inputs: 1.03 mA and 95 uA falling by 1 uS with pd, and the node's capacitance
        pd = np.arange(0.6, 1.4001, 0.05)
        write_real(folder / "set_inputs/set_one_dc.txt", pd, [1.03e-3 - 1e-6 * (pd - 1)])
        write_real(folder / "set_inputs/set_zero_dc.txt", pd, [95e-6 - 1e-7 * (pd - 1)])
        for state in ("one", "zero"):
            write_complex(folder / f"set_inputs/set_{state}_ac.txt", np.array([1e6]),
                          [np.array([-s(1e6) * self.C_SET])])
            write_real(folder / f"set_inputs/set_{state}_noise.txt", noise_frequency,
                       [np.full_like(noise_frequency, self.NOISE_I)])
        logs["set_inputs"] = "pins = 0.00103 9.5e-05\n"

        # drive limit, the pull-down growing tenfold every 0.1 mA through 50 uA at IMAX
        current = np.arange(2e-3, 31e-3, 20e-6)
        pull = 50e-6 * 10 ** ((current - self.IMAX) / 0.1e-3)
        write_real(folder / "drive_limit/drive_limit_dc.txt", current, [-pull, -pull * 8])
        logs["drive_limit"] = "pins = 0.00103 9.5e-05\n"

        # window: tmode through vdd/2 at 20.5 ns, in_window through vddl/2 WINDOW_DELAY later
        time = np.arange(0, 120e-9, 0.05e-9)
        tmode = np.clip((time - 20e-9) / 1e-9, 0, 1) * 3.3
        in_window = np.clip((time - 20e-9 - self.WINDOW_DELAY) / 1e-9, 0, 1) * 1.2
        write_real(folder / "window/window_tran.txt", time, [tmode, in_window])
        logs["window"] = "threshold_v = 0.8\npd_threshold_v = 1.46\n"
        logs["sink"] = logs["gate_driver"] = ""
        return logs

    def test_known_chain(self):
        corner = {"name": "tt", "temp_c": 27.0, "vdd_v": 3.3, "vddl_v": 1.2}
        with tempfile.TemporaryDirectory() as folder:
            logs = self.write_runs(folder)
            data = model_blocks.fit(folder, logs, corner, "tests/test_model.py")
        amp, driver, sink = data["loop_amp"], data["gate_driver"], data["sink"]
        self.assertAlmostEqual(amp["vref_v"], self.VREF, places=9)
        self.assertAlmostEqual(amp["r2_ohm"] / self.R2, 1, delta=1e-6)
        self.assertAlmostEqual(amp["pd_capacitance_f"] / self.C_AMP, 1, delta=1e-6)
        np.testing.assert_allclose(amp["gain"], self.AMP, rtol=1e-3)
        np.testing.assert_allclose(amp["output_pole_hz"], self.OUT_POLE, rtol=0.01)
        np.testing.assert_allclose(amp["fold_pole_hz"], self.FOLD_POLE, rtol=0.01)
        np.testing.assert_allclose(driver["gain"], self.ASF, rtol=1e-3)
        np.testing.assert_allclose(driver["gate_pole_hz"], self.GATE_POLE, rtol=0.01)

        # gm_eff = 2 sqrt(K I)
        at = np.array(sink["gm_sink_a"])
        np.testing.assert_allclose(sink["gm_eff_s"], 2 * np.sqrt(self.K * at), rtol=1e-3)

        steering = data["set_inputs"]
        self.assertEqual((steering["iset1_a"], steering["iset0_a"]), (1.03e-3, 9.5e-5))
        self.assertAlmostEqual(steering["pd_capacitance_f"] / self.C_SET, 1, delta=1e-6)
        self.assertAlmostEqual(data["drive_limit"]["imax_a"] / self.IMAX, 1, delta=1e-5)
        window = data["window"]
        self.assertAlmostEqual(window["response_s"] / self.WINDOW_DELAY, 1, delta=1e-3)
        self.assertAlmostEqual(window["threshold_a"] / self.sink(0.8), 1, delta=1e-3)
        self.assertEqual(window["pd_threshold_v"], 1.46)

        parameters = model.Parameters(data)
        self.assertAlmostEqual(parameters.CPD, 207.08e-12 + self.C_AMP + self.C_SET, delta=1e-15)
        self.assertAlmostEqual(parameters.g_pd(1), -1e-6, delta=1e-9)
        self.assertAlmostEqual(parameters.v_in(15e-3),
                               (self.VT + math.sqrt(15e-3 / self.K)) / self.ASF / self.AMP
                               + (self.VGS - 1.8) / self.AMP, delta=2e-4)

    def test_missing_or_wrong_pd_threshold_fails(self):
        corner = {"name": "tt", "temp_c": 27.0, "vdd_v": 3.3, "vddl_v": 1.2}
        for text in ("threshold_v = 0.8\n", "threshold_v = 0.8\npd_threshold_v = 3.5\n",
                     "threshold_v = 0.8\npd_threshold_v = garbled\n"):
            with tempfile.TemporaryDirectory() as folder:
                logs = self.write_runs(folder)
                logs["window"] = text
                with self.subTest(text=text), self.assertRaises(measure.MeasureError):
                    model_blocks.fit(folder, logs, corner, "tests/test_model.py")

    def test_missing_run_fails(self):
        corner = {"name": "tt", "temp_c": 27.0, "vdd_v": 3.3, "vddl_v": 1.2}
        with tempfile.TemporaryDirectory() as folder:
            logs = self.write_runs(folder)
            (pathlib.Path(folder) / "window/window_tran.txt").unlink()
            with self.assertRaises(measure.MeasureError):
                model_blocks.fit(folder, logs, corner, "tests/test_model.py")


class Measurements(unittest.TestCase):
    def test_single_pole_corner_and_phase(self):
        frequency = np.logspace(4, 10, 241)
        response = 5 / (1 + 1j * frequency / 300e6)
        self.assertAlmostEqual(model_blocks.corner_frequency(frequency, response) / 300e6, 1, delta=0.005)
        self.assertAlmostEqual(model_blocks.phase_frequency(frequency, response, -45) / 300e6, 1, delta=0.005)

    def test_capacitance_sign(self):
        frequency = np.array([1e6])
        admittance = 1e-5 + 2j * np.pi * frequency * 3e-12
        self.assertAlmostEqual(model_blocks.capacitance(frequency, admittance) / 3e-12, 1, delta=1e-9)
        self.assertLess(model_blocks.capacitance(frequency, -admittance), 0)

    def test_resistance_needs_a_rising_current(self):
        voltage = np.linspace(0.9, 1.1, 11)
        self.assertAlmostEqual(model_blocks.resistance(voltage, voltage / 1e5, voltage > 0), 1e5, delta=1e-3)
        with self.assertRaises(measure.MeasureError):
            model_blocks.resistance(voltage, -voltage / 1e5, voltage > 0)

    def test_spice_numbers(self):
        self.assertEqual(model_blocks.spice_number("4.6m"), 4.6e-3)
        self.assertEqual(model_blocks.spice_number("200p"), 200e-12)
        self.assertEqual(model_blocks.spice_number("1meg"), 1e6)
        with self.assertRaises(ValueError):
            model_blocks.spice_number("{cpd}")

    def test_laser_and_board_from_their_netlists(self):
        threshold, knee = model_blocks.laser_threshold(-40)
        self.assertAlmostEqual(threshold, 4e-3, delta=1e-9)
        self.assertAlmostEqual(model_blocks.laser_threshold(105)[0], 4e-3 * math.exp(145 / 116), delta=1e-9)
        self.assertAlmostEqual(knee, 20e-6, delta=1e-12)
        board = model_blocks.board_capacitances()
        self.assertEqual(board["cpd_f"], 200e-12)
        self.assertEqual(board["photodiode_f"], 5e-12)

    def test_whole_loop_levels_and_difference(self):
        time = np.linspace(0, 2e-6, 4001)
        monitor = np.where(time < 1e-6, 96e-6, 1.04e-3)
        with tempfile.TemporaryDirectory() as folder:
            write_real(pathlib.Path(folder) / "loop.txt", time, [monitor, monitor, monitor, monitor])
            zero, one = model_bench.settled_levels(folder)
        self.assertEqual((zero, one), (96e-6, 1.04e-3))
        self.assertAlmostEqual(model_bench.difference_pct(1.03e-3, 1.04e-3), 100 / 104, delta=1e-9)
        self.assertAlmostEqual(model_bench.difference_pct(1.05e-3, 1.04e-3), 100 / 104, delta=1e-9)
        with self.assertRaises(measure.MeasureError):
            model_bench.difference_pct(1e-3, 0.0)


if __name__ == "__main__":
    unittest.main()
