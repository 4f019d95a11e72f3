import os
import re
import shutil
import subprocess
import tempfile

import numpy as np
import pytest

from benches import farend


def test_prbs7_period_and_ones():
    seq = farend.prbs7(0x7F, 3 * 127)
    period = seq[:127]
    assert np.array_equal(seq[127:254], period) and np.array_equal(seq[254:], period)
    assert int(period.sum()) == 64
    for shift in range(1, 127):                 # no shorter period
        assert not np.array_equal(np.roll(period, shift), period)
    assert set(np.unique(seq)) == {0, 1}


def test_prbs7_first_bits_seed_7f():
    # by hand from b[n] = b[n-6] xor b[n-7], with b[-7..-1] = 1 (seed 0x7F):
    # b0..b5 = 1^1 = 0; b6 = b0^b-1 = 1; b7..b11 = 0; b12 = b6^b5 = 1;
    # b13 = b7^b6 = 1; b14..b17 = 0; b18 = b12^b11 = 1; b19 = b13^b12 = 0;
    # b20 = b14^b13 = 1.
    expected = [0, 0, 0, 0, 0, 0, 1,
                0, 0, 0, 0, 0, 1, 1,
                0, 0, 0, 0, 1, 0, 1]
    assert farend.prbs7(0x7F, 21).tolist() == expected


def test_prbs7_every_seed_is_a_shift_of_one_sequence():
    ref = np.tile(farend.prbs7(1, 127), 2)
    for seed in range(1, 128):
        seq = farend.prbs7(seed, 127)
        assert any(np.array_equal(ref[s:s + 127], seq) for s in range(127)), seed


@pytest.mark.parametrize("seed", [0, 128, -1])
def test_prbs7_invalid_seed_raises(seed):
    with pytest.raises(ValueError):
        farend.prbs7(seed, 10)


def test_prbs7_non_integer_seed_raises():
    with pytest.raises(TypeError):
        farend.prbs7(1.5, 10)


def _pwl_points(lines, element):
    """(t, v) points of PWL source `element` in the lines."""
    start = next(i for i, ln in enumerate(lines) if ln.split()[0] == element)
    text = lines[start]
    for ln in lines[start + 1:]:
        if not ln.startswith("+"):
            break
        text += " " + ln[1:]
    body = re.search(r"pwl\((.*)\)", text).group(1)
    nums = [float(x) for x in body.split()]
    return np.array(nums[0::2]), np.array(nums[1::2])


def test_pwl_edges_at_plus_1000_ppm():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    start = 2e-9
    lines, edges = farend.spice_lines(bits, ppm=1000, start=start, nodes=("a", "b"))
    ui = 1e-9 / 1.001                           # faster far end: shorter UI
    assert np.allclose(edges, start + ui * np.arange(len(bits)), rtol=0, atol=1e-16)
    assert edges[1] - edges[0] == pytest.approx(999.000999e-12, abs=1e-18)

    t, v = _pwl_points(lines, "vfep")
    changes = [1, 3, 4, 5, 7]                   # bits that differ from the one before
    expect_t = [0.0]
    for k in changes:
        expect_t += [start + k * ui - 40e-12, start + k * ui + 40e-12]
    assert np.allclose(t, expect_t, rtol=0, atol=1e-17)
    levels = [0.8] + [lv for k in changes for lv in (1.6 if bits[k - 1] else 0.8,
                                                       1.6 if bits[k] else 0.8)]
    assert np.allclose(v, levels)
    t_n, v_n = _pwl_points(lines, "vfen")
    assert np.array_equal(t_n, t) and np.allclose(v + v_n, 2.4)     # the n side mirrors
    assert "rfep fesp a 50" in lines and "rfen fesn b 50" in lines


def test_pwl_nominal_and_slow():
    _, edges = farend.spice_lines([1, 0, 1], ppm=0)
    assert np.allclose(edges, [0, 1e-9, 2e-9], atol=1e-18)
    _, edges = farend.spice_lines([1, 0, 1], ppm=-500)
    assert edges[1] == pytest.approx(1e-9 / (1 - 500e-6), abs=1e-18)


def test_bad_bits_raise():
    for bits in ([], [0, 2, 1], [[0, 1]]):
        with pytest.raises(ValueError):
            farend.spice_lines(bits)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
def test_into_matched_load_in_ngspice():
    """800 mVppd and 1.2 V common mode into 100 ohm, crossing at the edges."""
    bits = farend.prbs7(0x7F, 30)
    lines, edges = farend.spice_lines(bits, ppm=1000, start=0.5e-9, nodes=("a", "b"))
    deck = ["* far end into 100 ohm", *lines, "rload a b 100", "rcm1 a cm 1e6",
            "rcm2 b cm 1e6", "ccm cm 0 1p", ".control", "set num_threads=1",
            "set wr_singlescale", "tran 1p 31n 0 5p",
            "wrdata out.txt v(a)-v(b) v(a)+v(b)", ".endc", ".end"]
    with tempfile.TemporaryDirectory(prefix="farend_") as tmp:
        with open(os.path.join(tmp, "deck.cir"), "w") as fh:
            fh.write("\n".join(deck) + "\n")
        proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp, capture_output=True,
                              text=True, timeout=60)
        assert proc.returncode == 0, proc.stdout + proc.stderr
        data = np.loadtxt(os.path.join(tmp, "out.txt"))
    t, diff, twice_cm = data[:, 0], data[:, 1], data[:, 2]
    assert diff.max() == pytest.approx(0.4, abs=1e-3)
    assert diff.min() == pytest.approx(-0.4, abs=1e-3)
    assert np.allclose(twice_cm, 2.4, atol=1e-3)
    # zero crossings of the differential fall on the bit edges
    crossings = t[:-1][np.sign(diff[:-1]) != np.sign(diff[1:])]
    changes = edges[1:][np.diff(bits) != 0]
    assert len(crossings) == len(changes)
    assert np.max(np.abs(crossings - changes)) < 6e-12


def test_timing_is_read_back_from_the_deck():
    lines, edges = farend.spice_lines([0, 1, 1, 0], ppm=300.0, start=0.123456e-9)
    ui, start = farend.timing_in_deck("title\n" + "\n".join(lines) + "\n.end\n")
    assert ui == pytest.approx(edges[1] - edges[0], rel=1e-9)
    assert start == pytest.approx(0.123456e-9, rel=1e-6)


@pytest.mark.parametrize("text", ["title\n.end\n", "* far end: 4 bits, UI x ps (+0 ppm), first bit at 0 ns\n",
                                  "* far end: 4 bits, UI 1000.000000 ps (+0 ppm), first bit at 0 ns\n" * 2])
def test_missing_or_garbled_far_end_line_raises(text):
    with pytest.raises(ValueError):
        farend.timing_in_deck(text)
