import math

import numpy as np
import pytest

from wardscan import noise


def write_spectrum(path, frequency, density):
    path.write_text("".join(f"{f:.9e} {d:.9e}\n" for f, d in zip(frequency, density)))


def test_white_band_has_known_integral():
    frequency = np.logspace(0, 6, 400)
    density = np.full_like(frequency, 10e-9)
    assert noise.band_variance(frequency, density) == pytest.approx(1e-16 * (1e6 - 1), rel=1e-9, abs=0)


def test_cds_of_white_noise_is_twice_the_band():
    frequency = np.logspace(0, 7, 300)
    density = np.full_like(frequency, 10e-9)
    expected = 2 * 1e-16 * 1e7
    assert noise.cds_variance(frequency, density, noise.WINDOW) == pytest.approx(expected, rel=0.01, abs=0)


@pytest.mark.parametrize("cycles, weight", [(0.5, 4.0), (1.0, 0.0), (1.5, 4.0), (0.25, 2.0)])
def test_cds_weight_on_a_tone(cycles, weight):
    window = 390e-6
    tone = cycles / window
    frequency = np.linspace(tone * 0.999, tone * 1.001, 201)
    density = np.where(np.abs(frequency - tone) < tone * 2e-5, 1e-6, 1e-15)
    power = noise.band_variance(frequency, density)
    assert noise.cds_variance(frequency, density, window, points_per_period=4000) == pytest.approx(weight * power, abs=0.02 * power)


def test_cds_removes_slow_drift():
    frequency = np.logspace(0, 2, 200)
    density = 1e-6 / np.sqrt(frequency)
    assert noise.cds_variance(frequency, density, noise.WINDOW) < 0.05 * noise.band_variance(frequency, density)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        noise.read_columns(tmp_path / "hold_noise.txt", 2)


@pytest.mark.parametrize("text", ["1 2\nthree 4\n", "1 2\n", "1 2 3\n2 3 4\n", "2 1e-9\n1 1e-9\n", "1 nan\n2 1e-9\n", ""])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.read_columns(path, 2)


SPECTRA = {
    "transfer.txt": None,
    "follower.txt": 0.8,
    "hold_noise.txt": 3e-9,
    "column_noise.txt": 7e-9,
}
TRANSFER_CAPACITANCE = 0.85e-12


def write_known_files(folder, leave_out=None):
    frequency = np.logspace(0, 8, 161)
    for name, density in SPECTRA.items():
        if name == leave_out:
            continue
        if density is None:
            values = 1 / (2 * np.pi * frequency * TRANSFER_CAPACITANCE)
        else:
            values = np.full_like(frequency, density)
        write_spectrum(folder / name, frequency, values)
    return frequency[0], frequency[-1]


def test_input_electrons_from_known_files(tmp_path):
    low, high = write_known_files(tmp_path)
    electrons = noise.input_electrons(tmp_path)

    # white noise through two samples is 2 S (band) less a ripple that the window's sines leave
    window = noise.WINDOW
    track = SPECTRA["hold_noise.txt"] ** 2 * (2 * (high - low) - (np.sin(2 * np.pi * high * window)
                                                                  - np.sin(2 * np.pi * low * window)) / (np.pi * window))
    read = SPECTRA["column_noise.txt"] ** 2 * (high - low) / SPECTRA["follower.txt"] ** 2
    volts_per_electron = noise.ELECTRON / TRANSFER_CAPACITANCE
    expected = {
        "track": math.sqrt(track) / volts_per_electron,
        "read": math.sqrt(read) / volts_per_electron,
        "shot": math.sqrt((noise.DARK_CURRENT + noise.LEAKAGE_LIMIT) * window / noise.ELECTRON),
    }
    expected["input"] = math.sqrt(sum(value ** 2 for value in expected.values()))
    assert set(electrons) == set(expected)
    for name, value in expected.items():
        assert electrons[name] == pytest.approx(value, rel=0.01), name


@pytest.mark.parametrize("missing", sorted(SPECTRA))
def test_input_electrons_fails_without_each_file(tmp_path, missing):
    write_known_files(tmp_path, leave_out=missing)
    with pytest.raises(ValueError, match="missing"):
        noise.input_electrons(tmp_path)
