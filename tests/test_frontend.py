import numpy as np
import pytest

from benches import farend
from benches import frontend

UI = 1e-9


def tone(amplitude, offset=1.2, slope=0.0, phase=0.3, length=8e-9, points=4000):
    times = np.linspace(0, length, points)
    volts = offset + slope * times + amplitude * np.sin(2 * np.pi * frontend.TONE_HZ * times + phase)
    return times, volts


def test_tone_amplitude_reads_the_tone_beside_offset_and_slope():
    times, volts = tone(0.25, slope=2e7)
    assert frontend.tone_amplitude(times, volts, 2e-9, 6e-9) == pytest.approx(0.25, rel=1e-3)


def test_tone_amplitude_ignores_sign_and_scales_with_the_wave():
    times, volts = tone(0.1)
    flipped = frontend.tone_amplitude(times, 2.4 - volts, 1e-9, 5e-9)
    doubled = frontend.tone_amplitude(times, 2 * volts, 1e-9, 5e-9)
    assert flipped == pytest.approx(0.1, rel=1e-3)
    assert doubled == pytest.approx(0.2, rel=1e-3)


def test_tone_amplitude_of_a_square_wave_is_near_its_fundamental():
    # the slope term takes a few per cent of a square wave over two periods
    times = np.linspace(0, 8e-9, 8001)
    square = np.where(np.floor(times / UI) % 2 == 0, 0.4, -0.4)
    assert frontend.tone_amplitude(times, square, 2e-9, 6e-9) == pytest.approx(4 * 0.4 / np.pi, rel=0.05)


@pytest.mark.parametrize("window", [(-1e-9, 2e-9), (6e-9, 9e-9), (3e-9, 3e-9)])
def test_tone_window_outside_the_record_fails(window):
    times, volts = tone(0.1)
    with pytest.raises(ValueError):
        frontend.tone_amplitude(times, volts, *window)


def test_garbled_waveform_fails():
    times, volts = tone(0.1)
    volts[100] = np.nan
    with pytest.raises(ValueError):
        frontend.tone_amplitude(times, volts, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        frontend.tone_amplitude(times[::-1], volts, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        frontend.tone_amplitude(times[:5], volts[:5], 0, 1e-12)


def margins(first, second):
    return {"vds_a": 0.50, "vdsat_a": 0.50 - first, "vds_b": 0.40, "vdsat_b": 0.40 - second}


def test_saturation_margin_is_the_worst_device_in_either_order():
    assert frontend.saturation_margins(margins(0.12, -0.03), ("a", "b")) == pytest.approx(-0.03)
    assert frontend.saturation_margins(margins(-0.03, 0.12), ("a", "b")) == pytest.approx(-0.03)
    assert frontend.saturation_margins(margins(0.12, 0.05), ("a", "b")) == pytest.approx(0.05)


def test_saturation_margin_without_a_value_fails():
    values = margins(0.1, 0.1)
    del values["vdsat_b"]
    with pytest.raises(ValueError):
        frontend.saturation_margins(values, ("a", "b"))
    with pytest.raises(ValueError):
        frontend.saturation_margins(margins(0.1, 0.1), ())
    with pytest.raises(ValueError):
        frontend.saturation_margins({**margins(0.1, 0.1), "vds_a": float("nan")}, ("a", "b"))


def test_read_values_takes_ngspice_print_lines(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vds_xm1 = 5.765125e-01\nLevel = 1.19503e+00\n\ncurrent = 2.047e-03\n")
    values = frontend.read_values(path, ["vds_xm1", "level", "current"])
    assert values == {"vds_xm1": pytest.approx(0.5765125), "level": pytest.approx(1.19503),
                      "current": pytest.approx(2.047e-3)}


@pytest.mark.parametrize("text", ["level = 1.2\n", "level = 1.2\ncurrent = nan\n", "level = 1.2\ncurrent = x\n", ""])
def test_read_values_with_a_missing_or_garbled_value_fails(tmp_path, text):
    path = tmp_path / "op.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        frontend.read_values(path, ["level", "current"])


def test_read_values_without_a_file_fails(tmp_path):
    with pytest.raises(ValueError):
        frontend.read_values(tmp_path / "op.txt", ["level"])


def pwl_levels(lines):
    words = " ".join(line[2:] for line in lines if line.startswith("+ ") and line != "+ )").split()
    return [float(value) for value in words[1::2]]


def test_pad_sources_scale_the_swing_about_the_common_mode():
    bits = frontend.pattern()
    full, edges = frontend.pad_sources("large", farend.VSWING, bits, ("p", "n"))
    tenth, same = frontend.pad_sources("small", farend.VSWING / 10, bits, ("p", "n"))
    assert np.array_equal(edges, same)
    wide = np.array(pwl_levels(full)) - farend.VCM
    narrow = np.array(pwl_levels(tenth)) - farend.VCM
    assert np.allclose(narrow, wide / 10, atol=1e-6)
    assert wide[0] == pytest.approx(farend.VSWING)
    assert any(line.startswith("vlargep ") and "ac 0.5 0 pwl(" in line for line in full)
    assert any(line.startswith("vsmalln ") and "ac 0.5 180 pwl(" in line for line in tenth)


def test_pattern_is_a_run_then_toggling():
    bits = frontend.pattern()
    assert bits[:frontend.RUN_BITS].tolist() == [1] * frontend.RUN_BITS
    assert np.all(np.diff(bits[frontend.RUN_BITS - 1:]) != 0)
