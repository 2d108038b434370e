import math
import tempfile
import unittest
from pathlib import Path

import numpy

from pulden.bench.common import read_waveform, spread
from pulden.ngspice import run_deck
from pulden.noise import (FLICKER_GAIN, NOISE_REALISATIONS, Fit, NoiseError, OverlaySource, fit_density,
                          overlay_sources, overlay_text, trnoise, window_matched, window_variance)
from pulden.vtc.noise_prediction import predicted_terms

GRID = [10 ** (index / 20) for index in range(20 * 9 + 1)]  # 1 Hz to 1 GHz
BAND = (1e3, 4e6)


def made_up(white, flicker, frequencies=GRID):
    return [white + flicker / f for f in frequencies]


class FitTest(unittest.TestCase):
    def test_recovers_both_terms(self):
        fit = fit_density(GRID, made_up(2e-26, 3e-22), BAND[1], BAND[0])
        self.assertAlmostEqual(fit.white / 2e-26, 1, places=9)
        self.assertAlmostEqual(fit.flicker / 3e-22, 1, places=9)
        self.assertAlmostEqual(fit.corner(), 1.5e4, delta=1)
        self.assertLess(fit.worst, 1e-9)

    def test_band_only(self):
        # A rise above the band does not reach the fit.
        density = [s * (1 + (f / 2e7) ** 2) for f, s in zip(GRID, made_up(2e-26, 0))]
        fit = fit_density(GRID, density, BAND[1], BAND[0])
        self.assertAlmostEqual(fit.white / 2e-26, 1, delta=0.05)

    def test_rising_density_has_no_flicker(self):
        density = [1e-26 * (1 + f / 1e6) for f in GRID]
        fit = fit_density(GRID, density, BAND[1], BAND[0])
        self.assertEqual(fit.flicker, 0.0)
        self.assertGreater(fit.white, 1e-26)

    def test_steep_density_has_no_white(self):
        density = [1e-14 / f ** 2 for f in GRID]
        fit = fit_density(GRID, density, BAND[1], BAND[0])
        self.assertEqual(fit.white, 0.0)
        self.assertGreater(fit.flicker, 0)

    def test_worst_deviation_in_either_order(self):
        # Steps of 30% and 10% at 10 kHz and 1 MHz, each way round
        for first, second in ((1.3, 1.1), (1.1, 1.3)):
            density = [1e-26 * (first if abs(f / 1e4 - 1) < 1e-6 else second if abs(f / 1e6 - 1) < 1e-6 else 1)
                       for f in GRID]
            fit = fit_density(GRID, density, BAND[1], BAND[0])
            self.assertGreater(fit.worst, 0.2)
            self.assertLess(fit.worst, 0.3)

    def test_bad_input(self):
        density = made_up(1e-26, 1e-22)
        with self.assertRaises(NoiseError):
            fit_density(GRID[::-1], density, BAND[1], BAND[0])
        with self.assertRaises(NoiseError):
            fit_density(GRID, density[:-1], BAND[1], BAND[0])
        with self.assertRaises(NoiseError):
            fit_density(GRID, [-value for value in density], BAND[1], BAND[0])
        with self.assertRaises(NoiseError):
            fit_density(GRID, density, 1.1e3, 1e3)
        with self.assertRaises(NoiseError):
            fit_density(GRID, [0.0] * len(GRID), BAND[1], BAND[0])
        with self.assertRaises(NoiseError):
            fit_density([], [], BAND[1], BAND[0])
        with self.assertRaises(NoiseError):
            fit_density(GRID, [math.nan] + density[1:], BAND[1], BAND[0])


class TrnoiseTest(unittest.TestCase):
    def test_white_amplitude(self):
        # 2 NA^2 NT = S: NA = sqrt(2e-26 / 2e-8) = 1 nA
        fit = Fit(2e-26, 0.0, *BAND, 0.0)
        self.assertEqual(trnoise(fit, 10e-9), "trnoise(1e-09 1e-08 0 0)")

    def test_flicker_amplitude(self):
        fit = Fit(2e-26, 1e-22 / math.pi, *BAND, 0.0)
        self.assertEqual(trnoise(fit, 10e-9), "trnoise(1e-09 1e-08 1 1e-11)")

    def test_bad_step(self):
        with self.assertRaises(NoiseError):
            trnoise(Fit(2e-26, 0.0, *BAND, 0.0), 0)


def corner_fits(scale):
    return {
        "sampling": Fit(3e-16 * scale, 0.0, *BAND, 0.0),
        "ramp": Fit(2.3e-26 * scale, 1.7e-23, *BAND, 0.0),
        "mn1": Fit(1.9e-25 * scale, 7.8e-21, *BAND, 0.0),
    }


class OverlayTest(unittest.TestCase):
    def test_sources(self):
        sources = overlay_sources(corner_fits(1), 0.85e-12, 0.72e-6, 0)
        by_name = {source.name: source for source in sources}
        self.assertEqual(by_name["sampling"].kind, "voltage")
        self.assertEqual((by_name["sampling"].plus, by_name["sampling"].minus), ("xdut_vin", "vin"))
        self.assertEqual((by_name["ramp"].plus, by_name["ramp"].minus), ("xdut.GATE", "0"))
        self.assertEqual((by_name["mn1"].plus, by_name["mn1"].minus), ("xdut.DRAIN", "0"))
        self.assertAlmostEqual(by_name["ramp"].step, 0.72e-6 / 25)

        # R = S / 4kT = 19.9 kohm at 0 C, so the step is R Cs / 10 = 1.69 ns.
        self.assertAlmostEqual(by_name["sampling"].step * 1e9, 1.69, delta=0.01)

    def test_current_source_lines(self):
        source = OverlaySource("mn1", "current", "xdut.DRAIN", "0", Fit(2e-26, 0, *BAND, 0), 1e-8)
        self.assertEqual(source.lines(), ["VN_MN1 n_mn1 0 dc 0 trnoise(1e-09 1e-08 0 0)",
                                          "GN_MN1 xdut.DRAIN 0 n_mn1 0 1"])

    def test_two_corners_differ(self):
        cold = overlay_text("tt_0", overlay_sources(corner_fits(1), 0.85e-12, 0.72e-6, 0))
        hot = overlay_text("ff_85", overlay_sources(corner_fits(1.31), 0.77e-12, 0.59e-6, 85))
        self.assertNotEqual(cold.splitlines()[1:], hot.splitlines()[1:])

    def test_missing_fit(self):
        fits = corner_fits(1)
        del fits["mn1"]
        with self.assertRaises(NoiseError):
            overlay_sources(fits, 0.85e-12, 0.72e-6, 0)

    def test_bad_kind(self):
        with self.assertRaises(NoiseError):
            OverlaySource("ramp", "charge", "a", "0", Fit(1e-26, 0, *BAND, 0), 1e-8).lines()


class WindowTest(unittest.TestCase):
    def test_white_window_against_hand_value(self):
        # A white density S integrated over T has a variance S T / 2.
        variance = window_variance(GRID, [1e-26] * len(GRID), 0.7e-6, 500, 0.75e-6)
        self.assertAlmostEqual(variance / (1e-26 * 0.7e-6 / 2), 1, delta=0.003)

    def test_instants_of_a_low_pass(self):
        # S0 / (1 + (f / fp)^2) has a variance S0 fp pi / 2, less what lies above the data.
        frequencies = [10 ** (index / 20) for index in range(20 * 9 + 1)]
        density = [1e-16 / (1 + (f / 1e7) ** 2) for f in frequencies]
        variance = window_variance(frequencies, density, 0, 500, 50e-9)
        self.assertAlmostEqual(variance / (1e-16 * 1e7 * math.pi / 2), 1 - 2 / math.pi * 1e7 / 1e9, delta=0.003)

    def test_mean_removes_the_lowest_frequencies(self):
        # A 1/f density gains about ln 2 of T^2 K for every doubling of the record.
        short = window_variance(GRID, made_up(0, 1e-20), 0.7e-6, 200, 1e-6)
        long = window_variance(GRID, made_up(0, 1e-20), 0.7e-6, 400, 1e-6)
        self.assertAlmostEqual((long - short) / (0.7e-6 ** 2 * 1e-20), math.log(2), delta=0.05)

    def test_bad_input(self):
        density = [1e-26] * len(GRID)
        for count in (1, 2.5, True):
            with self.assertRaises(NoiseError):
                window_variance(GRID, density, 0.7e-6, count, 1e-6)
        with self.assertRaises(NoiseError):
            window_variance(GRID, density, 1.1e-6, 500, 1e-6)
        with self.assertRaises(NoiseError):
            window_variance(GRID, density, -1e-6, 500, 1e-6)
        with self.assertRaises(NoiseError):
            window_variance(GRID, density[:-1], 0.7e-6, 500, 1e-6)


def rc_data(ramp_white):
    """Densities of a 20 kohm sampling network on 0.85 pF and a white ramp source."""
    resistance, cs = 20e-3 * 1e6, 0.85e-12
    white = 4 * 1.380649e-23 * 300 * resistance
    gain = [1 / (1 + (2 * math.pi * f * resistance * cs) ** 2) for f in GRID]
    return {
        "frequencies": GRID,
        "sampling_in": [white] * len(GRID),
        "sampling_out": [white * g for g in gain],
        "ramp": [ramp_white] * len(GRID),
        "mn1": [1e-25] * len(GRID),
    }


class WindowMatchTest(unittest.TestCase):
    WINDOW, PERIOD = 0.72e-6, 2e-6

    def matched(self, fit, density):
        return window_matched(fit, GRID, density, self.WINDOW, NOISE_REALISATIONS, self.PERIOD)

    def test_a_fitting_density_keeps_the_fit(self):
        fit = Fit(2e-26, 3e-22, *BAND, 0.0)
        matched = self.matched(fit, made_up(2e-26, 3e-22))
        self.assertAlmostEqual(matched.white / 2e-26, 1, places=3)
        self.assertEqual(matched.flicker, 3e-22)
        self.assertAlmostEqual(matched.raised, 1, places=3)

    def test_twice_the_white_density(self):
        matched = self.matched(Fit(2e-26, 0.0, *BAND, 0.0), made_up(4e-26, 0.0))
        self.assertAlmostEqual(matched.raised, 2, places=6)

    def test_a_rise_above_the_band_raises_the_white_term(self):
        # Against S T / 2 for a white density, a window passes S / (2 pi^2 f) of it
        # above f, so a density 10 times higher above 10 MHz adds 9 / (pi^2 T f).
        density = [2e-26 * (10 if f > 1e7 else 1) for f in GRID]
        matched = self.matched(Fit(2e-26, 0.0, *BAND, 0.0), density)
        hand = 1 + 9 / (math.pi ** 2 * self.WINDOW * 1e7)
        self.assertAlmostEqual(matched.raised / hand, 1, delta=0.02)
        target = window_variance(GRID, density, self.WINDOW, NOISE_REALISATIONS, self.PERIOD)
        fitted = window_variance(GRID, [matched.density(f) for f in GRID], self.WINDOW, NOISE_REALISATIONS,
                                 self.PERIOD)
        self.assertAlmostEqual(fitted / target, 1, places=6)

    def test_flicker_above_the_density_fails(self):
        with self.assertRaises(NoiseError):
            self.matched(Fit(1e-26, 1e-19, *BAND, 0.0), made_up(1e-26, 1e-22))

    def test_garbled_density_fails(self):
        with self.assertRaises(NoiseError):
            self.matched(Fit(1e-26, 0.0, *BAND, 0.0), [-1e-26] + made_up(1e-26, 0.0)[1:])
        with self.assertRaises(NoiseError):
            self.matched(Fit(1e-26, 0.0, *BAND, 0.0), made_up(1e-26, 0.0)[1:])


class PredictionTest(unittest.TestCase):
    def terms(self, ramp_white):
        data = rc_data(ramp_white)
        fits = {name: fit_density(GRID, data[key], *BAND[::-1])
                for name, key in (("sampling", "sampling_in"), ("ramp", "ramp"), ("mn1", "mn1"))}
        return predicted_terms(data, fits, 0.85e-12, 0.72e-6, NOISE_REALISATIONS, 2e-6)

    def test_terms_against_hand_values(self):
        terms = self.terms(5e-26)
        # kT/C at 300 K and 0.85 pF, and sqrt(S T / 2) / C
        self.assertAlmostEqual(terms["sampled_v"] * 1e6, 69.8, delta=0.7)
        self.assertAlmostEqual(terms["slope_v"] * 1e6, math.sqrt(5e-26 * 0.72e-6 / 2) / 0.85e-12 * 1e6,
                               delta=0.5)
        self.assertAlmostEqual(terms["total_v"], math.hypot(terms["sampled_v"], terms["slope_v"]))

    def test_doubled_variance_is_seen(self):
        # Twice the variance of the current-source term must move the slope term by more
        # than 25% plus three standard errors of a spread at the bench's realisation count.
        base, doubled = self.terms(5e-26), self.terms(10e-26)
        error = 1 / math.sqrt(2 * (NOISE_REALISATIONS - 1))
        self.assertGreater(doubled["slope_v"] / base["slope_v"] - 1, 0.25 + 3 * error)


class AmplitudeTest(unittest.TestCase):
    """The overlay's trnoise against hand values on a capacitor, in ngspice."""

    def integrate(self, fit, window, count, step):
        period = window + 40e-9
        source = OverlaySource("test", "current", "0", "int", fit, step)
        deck = "\n".join([
            "* overlay amplitude on a capacitor",
            *source.lines(),
            "CINT int 0 1p",
            f"VRESET reset 0 PULSE(1 0 20n 1n 1n {window + 10e-9:g} {period:g})",
            "BRESET int 0 I = v(int) * v(reset) * 1m",
            ".control",
            f"tran {step:g} {(count + 1) * period:g} 0 {step:g}",
            "wrdata int.tran v(int)",
            ".endc",
            ".end",
        ])
        ends = [index * period + 20.5e-9 + window for index in range(count)]
        with tempfile.TemporaryDirectory() as folder:
            run_deck(deck, folder, "amplitude")
            time, (values,) = read_waveform(Path(folder) / "int.tran", 1, ends[-1])
        return spread(time, values, ends)[0], period

    def test_white_current_on_a_capacitor(self):
        # 4kT/R of 1 Mohm at 300 K integrated on 1 pF for 1 us: sqrt(S T / 2) / C = 91.0 uV.
        # One- and two-sided densities differ by a factor of 2 in variance.
        density = 4 * 1.380649e-23 * 300 / 1e6
        measured, _ = self.integrate(Fit(density, 0.0, *BAND, 0.0), 1e-6, 2000, 40e-9)
        hand = math.sqrt(density * 1e-6 / 2) / 1e-12
        self.assertAlmostEqual(hand * 1e6, 91.0, delta=0.1)
        self.assertAlmostEqual(measured / hand, 1, delta=0.1)

    def test_flicker_density(self):
        # The 1/f part's density over 30 kHz to 3 MHz against NAMP^2 / (pi f), from a
        # periodogram of the source itself.
        step = 20e-9
        fit = Fit(0.0, 1e-20, *BAND, 0.0)
        deck = "\n".join([
            "* overlay flicker density",
            f"VN n 0 dc 0 {trnoise(fit, step)}",
            "RN n 0 1k",
            ".control",
            f"tran {step:g} 2m 0 {step:g}",
            "wrdata n.tran v(n)",
            ".endc",
            ".end",
        ])
        with tempfile.TemporaryDirectory() as folder:
            run_deck(deck, folder, "flicker")
            time, (values,) = read_waveform(Path(folder) / "n.tran", 1, 2e-3)
        grid = numpy.arange(0, time[-1], step)
        samples = numpy.interp(grid, time, values)
        length = 2 ** 13
        window = numpy.hanning(length)
        power = 0
        segments = len(samples) // length
        for index in range(segments):
            piece = samples[index * length:(index + 1) * length]
            spectrum = numpy.fft.rfft((piece - piece.mean()) * window)
            power = power + numpy.abs(spectrum) ** 2 * 2 * step / numpy.sum(window ** 2)
        frequencies = numpy.fft.rfftfreq(length, step)
        band = (frequencies > 3e4) & (frequencies < 3e6)
        ratio = numpy.mean(power[band] / segments * frequencies[band]) / fit.flicker
        self.assertAlmostEqual(ratio, 1, delta=0.1)
        self.assertAlmostEqual(FLICKER_GAIN, 1 / math.pi)


if __name__ == "__main__":
    unittest.main()
