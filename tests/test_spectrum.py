import numpy as np
import pytest

from luzds.spectrum import level_dbfs, one_bin_amplitude, sndr_db
from luzds.waves import MeasurementError

FS = 64e6
BAND = 1e6
N = 1024


def tone(bin_, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(N) / N + phase)


def test_known_sndr():
    # tone of 1 at bin 5; in-band spurs of 1e-3 and 2e-3: SNDR = 10 log10(1 / 5e-6) = 53.010 dB
    codes = tone(5, 1.0) + tone(9, 1e-3, 0.3) + tone(13, 2e-3, 1.1)
    assert sndr_db(codes, FS, BAND) == pytest.approx(53.0103, abs=0.01)


def test_out_of_band_power_is_ignored():
    codes = tone(5, 1.0) + tone(9, 1e-3, 0.3) + tone(13, 2e-3, 1.1) + tone(100, 0.3)
    assert sndr_db(codes, FS, BAND) == pytest.approx(53.0103, abs=0.01)


def test_doubled_noise_costs_six_db():
    clean = sndr_db(tone(5, 1.0) + tone(11, 1e-3), FS, BAND)
    doubled = sndr_db(tone(5, 1.0) + tone(11, 2e-3), FS, BAND)
    assert clean - doubled == pytest.approx(20 * np.log10(2), abs=0.01)


@pytest.mark.parametrize("big, small", [(5, 11), (11, 5)])
def test_larger_tone_is_the_signal_in_either_order(big, small):
    codes = tone(big, 1.0) + tone(small, 0.01)
    assert sndr_db(codes, FS, BAND) == pytest.approx(40.0, abs=0.01)


def test_signal_bin_outside_band_fails():
    with pytest.raises(MeasurementError, match="not inside the band"):
        sndr_db(tone(5, 1.0) + tone(9, 1e-3), FS, BAND, signal_bin=40)


def test_short_record_fails():
    with pytest.raises(MeasurementError, match="too few"):
        sndr_db(np.ones(16), FS, BAND)


def test_one_bin_amplitude_and_level():
    samples = 1.75 * np.sin(2 * np.pi * 2 * np.arange(128) / 128 + 0.7) + 0.2
    amplitude = one_bin_amplitude(samples, 2)
    assert amplitude == pytest.approx(1.75, rel=1e-9)
    assert level_dbfs(amplitude, 3.5) == pytest.approx(-6.0206, abs=1e-3)
    assert level_dbfs(one_bin_amplitude(samples / 2, 2), 3.5) == pytest.approx(-12.0412, abs=1e-3)


def test_one_bin_rejects_impossible_period_count():
    with pytest.raises(MeasurementError):
        one_bin_amplitude(np.zeros(128), 64)


def test_window_keeps_an_off_grid_out_of_band_tone_out_of_the_band():
    # An unwindowed record leaks the large tone at bin 300.5 into every band bin.
    codes = tone(5, 1.0) + tone(9, 1e-3, 0.3) + tone(13, 2e-3, 1.1) + tone(300.5, 1.0)
    assert sndr_db(codes, FS, BAND) == pytest.approx(53.0103, abs=0.05)


def test_spur_at_the_top_of_the_band_counts():
    # bin 15 is 937.5 kHz, inside 1 MHz and outside half of it
    assert sndr_db(tone(5, 1.0) + tone(15, 1e-3), FS, BAND) == pytest.approx(60.0, abs=0.01)


def test_spur_just_above_the_band_does_not_count():
    assert sndr_db(tone(5, 1.0) + tone(15, 1e-3) + tone(18, 1.0), FS, BAND) == pytest.approx(60.0, abs=0.01)


def test_dc_and_its_bin_are_not_noise():
    # A component at bin 1 leaks a quarter of its power into bin 2 through the window, and only that
    # counts: noise = 1.5 (1e-3)^2 + (2e-3)^2 / 4 against a signal of 1.5.
    codes = 0.8 + tone(5, 1.0) + tone(11, 1e-3) + tone(1, 2e-3)
    assert sndr_db(codes, FS, BAND) == pytest.approx(10 * np.log10(1.5 / 2.5e-6), abs=0.01)
