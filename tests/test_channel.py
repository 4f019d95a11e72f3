import importlib.util
import os
import shutil
import subprocess
import tempfile

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPICE = os.path.join(ROOT, "channel", "channel.spice")


def _load_generator():
    spec = importlib.util.spec_from_file_location(
        "gen_channel", os.path.join(ROOT, "channel", "gen_channel.py"))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


gen = _load_generator()

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice is not on PATH")

# pulse test
# the p side is driven with +1 V and the n side with -0.5 V so that a swapped
# side or sign shows
T0, WIDTH, EDGE = 1e-9, 1e-9, 80e-12
AMP_P, AMP_N = 1.0, -0.5
T_STOP, T_MAX_STEP = 42e-9, 10e-12
FFT_DT, FFT_N = 5e-12, 2 ** 16          # 328 ns record

BENCH = """* channel test bench
.include {spice}
{sources}
rsp sp inp 50
rsn sn inn 50
xch inp inn outp outn 0 channel
rlp outp 0 50
rln outn 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
"""


class NgspiceError(RuntimeError):
    pass


def run_ngspice(sources, analyses, outputs, spice=SPICE):
    """Run the bench in a temporary folder and return {output file: text}.  A
    warning counts as a failure, because ngspice skips an element line it
    cannot read with only a warning."""
    with tempfile.TemporaryDirectory(prefix="channel_") as tmp:
        deck = os.path.join(tmp, "bench.cir")
        with open(deck, "w") as fh:
            fh.write(BENCH.format(spice=spice, sources=sources, analyses=analyses))
        proc = subprocess.run(["ngspice", "-b", deck], cwd=tmp, capture_output=True,
                              text=True, timeout=120)
        log = proc.stdout + proc.stderr
        if proc.returncode != 0 or "error" in log.lower() or "warning" in log.lower():
            raise NgspiceError(f"ngspice failed (exit {proc.returncode}):\n{log[-2000:]}")
        texts = {}
        for name in outputs:
            path = os.path.join(tmp, name)
            if not os.path.exists(path) or os.path.getsize(path) == 0:
                raise NgspiceError(f"ngspice wrote no {name}:\n{log[-2000:]}")
            with open(path) as fh:
                texts[name] = fh.read()
        return texts


def parse_wrdata(text, names, complex_values=False, min_rows=2):
    """(scale, {name: array}) from wrdata output written with wr_singlescale
    and wr_vecnames.  Anything malformed raises ValueError."""
    lines = [ln for ln in text.splitlines() if ln.strip()]
    if not lines:
        raise ValueError("empty ngspice output")
    header = lines[0].split()
    per = 2 if complex_values else 1
    expect = [n for n in names for _ in range(per)]
    if header[1:] != expect:
        raise ValueError(f"unexpected header {header!r}, wanted {expect!r}")
    rows = []
    for ln in lines[1:]:
        fields = ln.split()
        if len(fields) != 1 + len(expect):
            raise ValueError(f"bad row {ln!r}")
        rows.append([float(x) for x in fields])     # ValueError if not a number
    data = np.array(rows)
    if len(data) < min_rows:
        raise ValueError(f"only {len(data)} rows")
    if not np.all(np.isfinite(data)):
        raise ValueError("non-finite value in ngspice output")
    scale = data[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise ValueError("scale does not increase")
    cols = {}
    for i, name in enumerate(names):
        if complex_values:
            cols[name] = data[:, 1 + 2 * i] + 1j * data[:, 2 + 2 * i]
        else:
            cols[name] = data[:, 1 + i]
    return scale, cols


def _peak(t, v):
    """Peak value and time, refined by a parabola through the top 3 samples."""
    i = int(np.argmax(v))
    if i == 0 or i == len(v) - 1:
        raise ValueError("peak at the edge of the record")
    y0, y1, y2 = v[i - 1], v[i], v[i + 1]
    den = y0 - 2 * y1 + y2
    x = 0.5 * (y0 - y2) / den if den != 0 else 0.0
    dt = t[i + 1] - t[i]
    return y1 - 0.25 * (y0 - y2) * x, t[i] + x * dt


def compare_pulse(t_sim, v_sim, t_ref, v_ref, window=30e-9):
    """Peak error, peak-time error and rms difference of a simulated pulse
    response against the reference, over `window` from 5 ns before the peak."""
    t_sim, v_sim = np.asarray(t_sim, float), np.asarray(v_sim, float)
    if len(t_sim) < 10 or not np.all(np.isfinite(v_sim)):
        raise ValueError("no usable simulation")
    ref_peak, ref_time = _peak(t_ref, v_ref)
    if ref_peak <= 0:
        raise ValueError("reference has no positive peak")
    t_lo, t_hi = ref_time - 5e-9, ref_time - 5e-9 + window
    if t_sim[0] > t_lo or t_sim[-1] < t_hi:
        raise ValueError(f"simulation covers {t_sim[0]:.3g}..{t_sim[-1]:.3g} s,"
                         f" not {t_lo:.3g}..{t_hi:.3g} s")
    sel = (t_ref >= t_lo) & (t_ref <= t_hi)
    v_on_ref = np.interp(t_ref[sel], t_sim, v_sim)
    sim_peak, sim_time = _peak(t_ref[sel], v_on_ref)
    rms = np.sqrt(np.mean((v_on_ref - v_ref[sel]) ** 2))
    return {"peak_err": sim_peak / ref_peak - 1, "time_err": sim_time - ref_time,
            "rms_rel": rms / ref_peak, "peak": ref_peak, "peak_time": ref_time}


def check_pulse(metrics):
    """The tolerances of the pulse test; raises AssertionError."""
    assert abs(metrics["peak_err"]) < 0.05, metrics
    assert abs(metrics["time_err"]) < 20e-12, metrics
    assert metrics["rms_rel"] < 0.03, metrics


def _pwl(amp):
    pts = [(0, 0), (T0, 0), (T0 + EDGE, amp), (T0 + WIDTH, amp), (T0 + WIDTH + EDGE, 0)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def simulate_pulse():
    texts = run_ngspice(
        sources=f"vp sp 0 {_pwl(AMP_P)}\nvn sn 0 {_pwl(AMP_N)}",
        analyses=f"tran 1p {T_STOP:.6g} 0 {T_MAX_STEP:.6g}\nwrdata tran.txt v(outp) v(outn)",
        outputs=["tran.txt"])
    return parse_wrdata(texts["tran.txt"], ["v(outp)", "v(outn)"], min_rows=1000)


def reference_pulse(s21_of_f, amplitude=1.0):
    return gen.pulse_response(s21_of_f, amplitude=amplitude, width=WIDTH, edge=EDGE,
                              t0=T0, dt=FFT_DT, n=FFT_N)


@pytest.fixture(scope="module")
def unit_pulse():
    """FFT pulse response of the lines' S21 for a 1 V source."""
    return reference_pulse(gen.s21_line)


def twice_the_loss(f):
    """The lines' S21 with the loss doubled and the delay kept."""
    f = np.asarray(f, float)
    return gen.s21_line(f) ** 2 * np.exp(2j * np.pi * f * gen.DELAY)


# the committed netlist is what the generator writes

def test_netlist_is_regenerated_exactly(tmp_path):
    out = tmp_path / "channel.spice"
    gen.main(["--out", str(out)])
    with open(SPICE) as fh:
        committed = fh.read()
    assert out.read_text() == committed, \
        "channel/channel.spice is stale or hand-edited: run channel/gen_channel.py"
    assert committed.startswith("* Generated by channel/gen_channel.py -- do not edit by hand.")
    assert ".subckt channel inp inn outp outn gnd" in committed
    for banned in ("ltra", "txl", "cpl"):
        assert f" {banned}" not in committed.lower()


# loss at 500 MHz

def test_loss_at_nyquist_from_s21():
    f = np.array([gen.F_NYQ])
    line = gen.loss_db(gen.s21_line(f))[0]
    model = gen.loss_db(gen.s21_model(f))[0]
    assert abs(line - 14.0) < 0.3
    assert abs(model - 14.0) < 0.3
    assert abs(model - line) < 0.1
    # the scikit-rf Network of the ladder is the same cascade
    ntw = gen.network_model(np.array([100e6, gen.F_NYQ, 1e9]))
    assert np.allclose(ntw.s[:, 1, 0], gen.s21_model(ntw.f), rtol=1e-9)


def test_ladder_follows_the_lines():
    # the ladder against the RLGC lines it stands for, 20 MHz to 1.5 GHz
    f = np.geomspace(20e6, 1.5e9, 200)
    diff = gen.loss_db(gen.s21_model(f)) - gen.loss_db(gen.s21_line(f))
    assert np.max(np.abs(diff)) < 0.5
    # and each segment's line is lossier at 1 GHz than at 100 MHz
    for seg in gen.segments(gen.CABLE_FACTOR):
        lo, hi = gen.loss_db(gen.s21_of_abcd(gen.abcd_line(np.array([1e8, 1e9]), seg)))
        assert 0 < lo < hi


def check_ac(spice=SPICE):
    """ngspice .ac of a channel netlist against the S21; raises AssertionError."""
    texts = run_ngspice(
        sources="vp sp 0 dc 0 ac 1\nvn sn 0 dc 0 ac 0.5 180",
        analyses="ac lin 1 500meg 500meg\nwrdata nyq.txt v(outp) v(outn)\n"
                 "ac dec 5 10meg 3g\nwrdata sweep.txt v(outp) v(outn)",
        outputs=["nyq.txt", "sweep.txt"], spice=spice)
    f, v = parse_wrdata(texts["nyq.txt"], ["v(outp)", "v(outn)"], True, min_rows=1)
    assert f[0] == pytest.approx(500e6)
    line = gen.loss_db(gen.s21_line(f))[0]
    # S21 is 2 V(out) / V(source), and the n side is driven with -0.5 V
    for s21 in (2 * v["v(outp)"], 2 * v["v(outn)"] / -0.5):
        assert abs(gen.loss_db(s21)[0] - line) < 0.3
        assert abs(gen.loss_db(s21)[0] - 14.0) < 0.3
    # magnitude and phase, so delay and sign too
    f, v = parse_wrdata(texts["sweep.txt"], ["v(outp)", "v(outn)"], True, min_rows=10)
    model = gen.s21_model(f)
    for s21 in (2 * v["v(outp)"], 2 * v["v(outn)"] / -0.5):
        assert np.max(np.abs(s21 / model - 1)) < 0.01
    return gen.loss_db(2 * v["v(outp)"])


@needs_ngspice
def test_ngspice_ac_matches_s21():
    check_ac()


@needs_ngspice
def test_ac_check_catches_wrong_channels(tmp_path):
    doubled = []                                  # every loss section twice
    for st in gen.STAGES:
        doubled += [st, st] if st[0] == "section" else [st]
    mutants = {
        "double_loss": gen.netlist(doubled),
        "swapped_sides": gen.netlist().replace("xp inp outp gnd", "xp inp outn gnd")
                                      .replace("xn inn outn gnd", "xn inn outp gnd"),
    }
    for name, text in mutants.items():
        path = tmp_path / f"{name}.spice"
        path.write_text(text)
        with pytest.raises(AssertionError):
            check_ac(str(path))


# pulse response

@pytest.fixture(scope="module")
def pulse_sim():
    if shutil.which("ngspice") is None:
        pytest.skip("ngspice is not on PATH")
    return simulate_pulse()


def test_pulse_response_matches_fft(pulse_sim, unit_pulse):
    t, v = pulse_sim
    t_ref, unit = unit_pulse
    v_p, v_n = AMP_P * unit, AMP_N * unit
    results = {
        "p": compare_pulse(t, v["v(outp)"], t_ref, v_p),
        "n": compare_pulse(t, -v["v(outn)"], t_ref, -v_n),
        "diff": compare_pulse(t, v["v(outp)"] - v["v(outn)"], t_ref, v_p - v_n),
    }
    for m in results.values():
        check_pulse(m)
    # the peak arrives after the delay of the lines, well below the 0.75 V
    # that a lossless channel would give
    m = results["diff"]
    assert gen.DELAY < m["peak_time"] - T0 < gen.DELAY + 1.5e-9
    assert 0.15 < m["peak"] < 0.6


def test_pulse_check_catches_wrong_channels(pulse_sim, unit_pulse):
    """The comparison fails a channel with twice the loss, or a swapped sign."""
    t, v = pulse_sim
    t_ref, unit = unit_pulse
    v_p = AMP_P * unit
    twice = AMP_P * reference_pulse(twice_the_loss)[1]
    with pytest.raises(AssertionError):
        check_pulse(compare_pulse(t, v["v(outp)"], t_ref, twice))
    with pytest.raises((AssertionError, ValueError)):
        check_pulse(compare_pulse(t, -v["v(outp)"], t_ref, v_p))
    with pytest.raises((AssertionError, ValueError)):
        check_pulse(compare_pulse(t, v["v(outn)"], t_ref, v_p))


# a broken ngspice output raises

GOOD = """ time            v(outp)         v(outn)
 0.00000000e+00  0.00000000e+00  0.00000000e+00
 1.00000000e-12  1.00000000e-03 -5.00000000e-04
 2.00000000e-12  2.00000000e-03 -1.00000000e-03
"""


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    GOOD.replace("v(outn)", "v(out)"),                      # wrong vector
    GOOD.replace("-5.00000000e-04", "-5.0000000e-04 7"),     # extra column
    GOOD.replace("2.00000000e-03", "2.0000000#e-03"),        # garbled number
    GOOD.replace("1.00000000e-03", "nan"),                   # not finite
    GOOD.splitlines()[0] + "\n" + GOOD.splitlines()[1],      # too short
    GOOD.replace("2.00000000e-12", "0.50000000e-12"),        # time runs back
    GOOD[: len(GOOD) // 2],                                  # cut off mid-line
])
def test_garbled_output_raises(text):
    with pytest.raises(ValueError):
        parse_wrdata(text, ["v(outp)", "v(outn)"], min_rows=3)


def test_good_output_parses():
    t, v = parse_wrdata(GOOD, ["v(outp)", "v(outn)"], min_rows=3)
    assert list(t) == [0, 1e-12, 2e-12] and v["v(outn)"][1] == -5e-4


def test_short_simulation_raises(unit_pulse):
    t_ref, v_ref = unit_pulse
    t = np.linspace(0, 10e-9, 2000)            # ends before the pulse arrives
    with pytest.raises(ValueError):
        compare_pulse(t, np.zeros_like(t), t_ref, v_ref)
    with pytest.raises(ValueError):
        compare_pulse(t_ref, np.full_like(t_ref, np.nan), t_ref, v_ref)


@needs_ngspice
def test_missing_or_failed_ngspice_output_raises(tmp_path):
    with pytest.raises(NgspiceError):          # the analysis writes nothing
        run_ngspice(sources="vp sp 0 dc 0\nvn sn 0 dc 0", analyses="op",
                    outputs=["tran.txt"])
    bad = tmp_path / "bad.spice"                # a resistor with no value
    bad.write_text(".subckt channel inp inn outp outn gnd\nr1 inp outp\n"
                   "r2 inn outn 1\n.ends\n")
    with pytest.raises(NgspiceError):          # ngspice skips it with a warning
        run_ngspice(sources="vp sp 0 dc 0\nvn sn 0 dc 0", analyses="op",
                    outputs=[], spice=str(bad))
    with pytest.raises(NgspiceError):          # no netlist at all
        run_ngspice(sources="", analyses="op", outputs=[],
                    spice=str(tmp_path / "missing.spice"))
