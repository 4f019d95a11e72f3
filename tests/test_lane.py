import numpy as np
import pytest

from benches.lane import read_windows, read_words
from benches.spice import BenchError, log_trouble, rising_edges, subcircuits


def test_rising_edges_of_a_sine():
    times = np.sort(np.random.default_rng(1).uniform(0, 40e-9, 20000))
    volts = 0.9 + 0.9 * np.sin(2 * np.pi * 250e6 * times)
    edges = rising_edges(times, volts, 0.9, after=1e-9)
    assert np.allclose(edges, np.arange(1, 10) * 4e-9, atol=2e-12)


def test_rising_edges_ignore_falling_ones():
    times = np.linspace(0, 10e-9, 1001)
    volts = np.where(times < 5e-9, 1.8, 0.0)
    assert rising_edges(times, volts, 0.9).size == 0
    assert rising_edges(times, 1.8 - volts, 0.9) == pytest.approx([4.995e-9])


def test_words_are_read_in_arrival_order(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("1000 10000000\n9000 01100000\n")
    assert list(read_words(path)) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("text", ["1000 1000000\n", "1000 1000000x\n", "1000\n", "a b c\n"])
def test_garbled_words_raise(tmp_path, text):
    path = tmp_path / "words.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_words(path)


def test_missing_words_raise(tmp_path):
    with pytest.raises(BenchError):
        read_words(tmp_path / "words.txt")


def test_subcircuits_are_split_by_name():
    text = ".subckt a x y\nr1 x y 1\n.ends\n\n.SUBCKT B x\nc1 x 0 1f\n.ends b\n"
    blocks = subcircuits(text)
    assert sorted(blocks) == ["a", "b"]
    assert blocks["b"].endswith(".ends b")


def test_clean_log_passes():
    log = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
          "Note: Starting source stepping\nNote: Source stepping completed\nNo. of Data Rows : 1015\n"
    assert log_trouble(log) is None


@pytest.mark.parametrize("line", [
    "Warning: unknown subckt: xfoo a b nothing",
    "Error: no such vector v(ph0)",
    "doAnalyses: TRAN:  Timestep too small; time = 2.3e-08",
    "Fatal: Pclm = -0.001 is not positive",
])
def test_log_lines_that_void_a_run(line):
    assert log_trouble(f"Note: fine\n{line}\nNo. of Data Rows : 10\n") == line


@pytest.mark.parametrize("line", [
    "Warning: Eta0 = -0.0286127 is negative.",
    "Warning: Pdibl1 = -0.0121 is negative.",
    "Warning: Pdibl2 = -2.5e-05 is negative.",
    "Warning: A2 = 1.14778 is larger than 1. A2 is set to 1 and A1 is set to 0.",
])
def test_kit_parameter_warnings_pass(line):
    assert log_trouble(f"Note: fine\n{line}\nNo. of Data Rows : 10\n") is None


@pytest.mark.parametrize("line", [
    "Warning: Eta0 = -0.0286127 is negative. Model changed",
    "Warning: Nfactor = -0.5 is negative.",
    "Warning: A2 = 1.14778 is larger than 1.",
    "Warning: Eta0 = -0.0286127 is negative. Warning: unknown subckt",
])
def test_other_parameter_warnings_void_a_run(line):
    assert log_trouble(f"{line}\n") == line


def test_windows_are_counted_by_size(tmp_path):
    path = tmp_path / "windows.txt"
    path.write_text("100 0 0\n200 2 8\n300 1 8\n400 0 9\n500 1 7\n600 1 8\n")
    assert read_windows(path) == {7: 1, 8: 3, 9: 1}


@pytest.mark.parametrize("text", ["100 2 10\n", "100 2\n", "100 x 8\n", "100 0 0\n", ""])
def test_garbled_or_empty_windows_raise(tmp_path, text):
    path = tmp_path / "windows.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        read_windows(path)


def test_missing_windows_raise(tmp_path):
    with pytest.raises(BenchError):
        read_windows(tmp_path / "windows.txt")
