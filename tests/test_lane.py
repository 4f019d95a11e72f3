import math

import numpy as np
import pytest

from benches.lane import BenchError, log_trouble, read_words, rising_edges, search, subcircuits


def synthetic_ring(base, band_ratio, code_ratio, bend=0.0):
    def ring(band, code):
        shape = code / 31 + bend * math.sin(math.pi * code / 31)
        return base * band_ratio ** band * code_ratio ** shape
    return ring


def nearest(ring, bands=range(4)):
    band = min(bands, key=lambda b: abs(math.log(ring(b, 16) / 250e6)))
    code = min(range(32), key=lambda c: abs(ring(band, c) - 250e6))
    return band, code


@pytest.mark.parametrize("ring", [
    synthetic_ring(150e6, 1.2, 1.55),
    synthetic_ring(120e6, 1.25, 2.0, bend=0.3),
    synthetic_ring(190e6, 1.15, 1.7, bend=-0.2),
    synthetic_ring(100e6, 1.2, 2.1),
])
def test_search_finds_the_nearest_band_and_code(ring):
    pick = search(ring)
    assert (pick["band"], pick["code"]) == nearest(ring)
    assert pick["ring_hz"] == pytest.approx(ring(pick["band"], pick["code"]))
    assert len(pick["measured"]) <= 9


def test_search_of_a_slow_ring_ends_at_its_fastest_setting():
    ring = synthetic_ring(60e6, 1.2, 1.55)
    pick = search(ring)
    assert (pick["band"], pick["code"]) == (3, 31)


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
