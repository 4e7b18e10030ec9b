import numpy as np
import pytest

from measure import noise

FREQUENCY = np.logspace(0, 8, 161)


def write(path, frequency, density):
    np.savetxt(path, np.column_stack([frequency, density]))
    return path


def test_corner_of_white_plus_one_over_f():
    density = np.sqrt(1e-15 + 1e-11 / FREQUENCY)
    assert noise.flicker_corner(FREQUENCY, density) == pytest.approx(1e4, rel=0.01)


def test_floor_is_the_least_density_not_the_last():
    rising = np.sqrt(1e-15 + 1e-11 / FREQUENCY + 1e-15 * (FREQUENCY / 3e6) ** 4)
    assert noise.flicker_corner(FREQUENCY, rising) == pytest.approx(1e4, rel=0.05)
    falling = np.sqrt(1e-15 + 1e-11 / FREQUENCY)[::-1]
    with pytest.raises(noise.MeasureError):
        noise.flicker_corner(FREQUENCY, falling)


def test_rms_of_a_white_density():
    density = np.full_like(FREQUENCY, 40e-9)
    assert noise.rms(FREQUENCY, density) == pytest.approx(40e-9 * np.sqrt(1e7 - 10), rel=0.01)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / "spectrum.txt", FREQUENCY, np.sqrt(1e-15 + 1e-11 / FREQUENCY))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["spectrum.txt"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["flicker_corner_khz"]) == pytest.approx(10, rel=0.01)
    assert float(figures["noise_uvrms"]) > 0


def test_missing_spectrum_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["spectrum.txt"]) == 1


@pytest.mark.parametrize("text", ["1 2 3\n" * 20, "1 abc\n" * 20, "1 1\n2 1\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(noise.MeasureError):
        noise.read_spectrum(path)


def test_short_band_fails():
    frequency = np.logspace(2, 6, 81)
    with pytest.raises(noise.MeasureError):
        noise.rms(frequency, np.full_like(frequency, 40e-9))
