from pathlib import Path

import numpy as np
import pytest

from benches.farend import prbs7
from tests.icarus import compile_bench, run_bench

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "tb" / "tb_watchdog_chain.sv"
SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in ("fine_phase", "downsampler", "watchdog",
                                                  "clock_gate")]

# idle lines, offsets and noise in sampler sigmas. The noise of 0.1 sigma is
# about the front end's 0.5 mV rms against a sampler sigma of 5 to 9 mV.
DRAWS = 1000
DRAW_SEED = 24
SHARED = (0.0, 0.5, 1.0)
NOISE = (0.0, 0.1)
BUDGET = {0.0: 64, 0.1: 512}

# data on a ring held at 250 MHz, one spread period of PRBS7 with 0.3 UIpp of
# sinusoidal jitter and 0.02 UI rms of random jitter. The last stream holds the
# bimodal jitter that leaves a 0.6 UI eye still, with its edges on a phase
# boundary, which fills four phases in a third of its windows.
WINDOW_NS = 8.0
SPREAD_PPM = 5000.0
JITTER = dict(sj_uipp=0.3, rj_ui=0.02)
STREAMS = {
    "plus_300ppm_30khz_sj_20mhz": dict(JITTER, ppm=300.0, spread_khz=30.0, sj_mhz=20.0, seed=1),
    "minus_300ppm_33khz_sj_20mhz": dict(JITTER, ppm=-300.0, spread_khz=33.0, sj_mhz=20.0, seed=2),
    "plus_300ppm_33khz_sj_50mhz": dict(JITTER, ppm=300.0, spread_khz=33.0, sj_mhz=50.0, seed=3),
    "minus_300ppm_30khz_sj_50mhz": dict(JITTER, ppm=-300.0, spread_khz=30.0, sj_mhz=50.0, seed=4),
    "bimodal_0p4ui_on_a_boundary": dict(bj_ui=0.4, rj_ui=0.01, start=1.0, windows=4000, seed=5),
}

# draws that escape, by shared offset, noise and draw. Each holds a single run
# of three to five opposite samples a ring cycle, which reads as the data 1110
# repeated: two transitions on one or two phases, no short run and picks that
# change every cycle. Noise breaks some of them up, but not often enough.
DATA_LIKE = "reads as 1110 data: one run of {} a ring cycle, edges within three phases, picks that change"
LISTED_MISSES = {
    (0.0, 0.0, 54): "signs 11111110000011111111 " + DATA_LIKE.format("five zeros"),
    (0.5, 0.0, 142): "signs 11111111111111100001 " + DATA_LIKE.format("four zeros"),
    (0.5, 0.0, 933): "signs 11110000111111111111 " + DATA_LIKE.format("four zeros"),
    (0.5, 0.1, 142): "signs 11111111111111100001 " + DATA_LIKE.format("four zeros"),
    (1.0, 0.0, 220): "signs 11111111000111111111 " + DATA_LIKE.format("three zeros"),
    (1.0, 0.0, 637): "signs 11111111100011111111 " + DATA_LIKE.format("three zeros"),
    (1.0, 0.0, 830): "signs 00011111111111111111 " + DATA_LIKE.format("three zeros"),
    (1.0, 0.1, 220): "signs 11111111000111111111 " + DATA_LIKE.format("three zeros")
                     + "; noise makes 40 % of its windows idle",
    (1.0, 0.1, 637): "signs 11111111100011111111 " + DATA_LIKE.format("three zeros"),
}


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    build = tmp_path_factory.mktemp("watchdog_chain")
    program = compile_bench(build, BENCH, SOURCES)

    def run(lines):
        stimulus = build / "stimulus.txt"
        stimulus.write_text("".join(f"{line}\n" for line in lines))
        output = run_bench(program, f"+stimulus={stimulus}", timeout=300)
        assert output and output[-1] == "end", "testbench output is truncated"
        runs = []
        for line in output[:-1]:
            fields = line.split()
            assert fields[0] == "run" and len(fields) == 6, line
            windows, idle, peak, alarms, first = (int(field) for field in fields[1:])
            runs.append({"windows": windows, "idle": idle, "peak": peak, "alarms": alarms,
                         "first_alarm": first})
        return runs

    return run


def draw_offsets():
    return np.random.default_rng(DRAW_SEED).standard_normal((DRAWS, 20))


def idle_line(offsets, noise, seed):
    values = " ".join(f"{value:.6f}" for value in offsets)
    return f"idle {BUDGET[noise]} {noise} {seed} {values}"


def signs(offsets):
    return "".join("1" if value > 0 else "0" for value in offsets)


def test_chain_known_answers(chain):
    constant = idle_line(-np.ones(20), 0.0, 1)
    alternating = idle_line(np.repeat([-1.0, 1.0, -1.0, 1.0], 5), 0.0, 1)
    zeros = "data 100 " + " ".join(["0000000000"] * 100)
    runs = chain([constant, alternating, zeros])
    assert [(run["alarms"], run["first_alarm"]) for run in runs] == [(1, 20), (0, -1), (5, 20)]
    assert runs[1]["windows"] == BUDGET[0.0] and runs[1]["idle"] == 0


@pytest.mark.parametrize("line", ["idle 64 0.1 1 0.5", "data 3 0000000000", "quiet 1"])
def test_chain_refuses_a_garbled_run(chain, line):
    with pytest.raises(AssertionError):
        chain([line])


@pytest.fixture(scope="module")
def sweep(chain):
    offsets = draw_offsets()
    settings = [(shared, noise) for shared in SHARED for noise in NOISE]
    lines = [idle_line(offsets[draw] + shared, noise, 1 + draw + DRAWS * index)
             for index, (shared, noise) in enumerate(settings) for draw in range(DRAWS)]
    runs = chain(lines)
    assert len(runs) == len(lines), "missing runs"

    missed = {}
    for index, setting in enumerate(settings):
        chunk = runs[index * DRAWS:(index + 1) * DRAWS]
        missed[setting] = [draw for draw, run in enumerate(chunk) if run["alarms"] == 0]
        latest = max(run["first_alarm"] for run in chunk)
        print(f"shared offset {setting[0]} sigma, noise {setting[1]} sigma: "
              f"{len(missed[setting])} of {DRAWS} missed, latest alarm after {latest} windows")
        for draw in missed[setting]:
            run = chunk[draw]
            print(f"  missed draw {draw}: signs {signs(offsets[draw] + setting[0])}, "
                  f"{run['idle']} idle of {run['windows']} windows, peak count {run['peak']}")
    return missed


@pytest.mark.parametrize("shared", SHARED)
@pytest.mark.parametrize("noise", NOISE)
def test_idle_draws_expire(sweep, shared, noise):
    listed = {draw for (listed_shared, listed_noise, draw) in LISTED_MISSES
              if (listed_shared, listed_noise) == (shared, noise)}
    unlisted = sorted(set(sweep[(shared, noise)]) - listed)
    assert not unlisted, f"draws missed: {unlisted}"


@pytest.mark.parametrize("setting", [
    pytest.param(key, id=f"draw{key[2]}_shared{key[0]}_noise{key[1]}",
                 marks=pytest.mark.xfail(strict=True, reason=f"draw {key[2]}, {reason}"))
    for key, reason in LISTED_MISSES.items()])
def test_listed_miss(sweep, setting):
    shared, noise, draw = setting
    assert draw not in sweep[(shared, noise)]


def far_position(times, ppm=0.0, spread_khz=0.0, sj_uipp=0.0, sj_mhz=1.0, start=0.0):
    """The far end's position in UI at each time in ns, 1 Gb/s times (1 + ppm)
    and the down-spread, less the sinusoidal jitter."""
    cycle = (times * spread_khz * 1e-6) % 1.0
    triangle = np.where(cycle < 0.5, 2 * cycle, 2 - 2 * cycle)
    rate = (1 + ppm * 1e-6) * (1 - SPREAD_PPM * 1e-6 * triangle)
    steps = np.diff(times, prepend=times[0])
    position = start + np.cumsum(0.5 * (rate + np.roll(rate, 1)) * steps)
    return position - 0.5 * sj_uipp * np.sin(2 * np.pi * sj_mhz * 1e-3 * times)


def sampled_stream(rj_ui=0.0, bj_ui=0.0, start=0.37, windows=None, seed=1, **far_end):
    """Ring samples every 200 ps of PRBS7, 40 a window with sample 0 first, each
    edge moved by its random and bimodal jitter; windows=None gives one spread period."""
    if windows is None:
        windows = int(np.ceil(1e6 / far_end["spread_khz"] / WINDOW_NS))
    position = far_position(np.arange(windows * 40) * 0.2, start=start, **far_end)

    rng = np.random.default_rng(seed)
    count = int(position[-1]) + 3
    shifts = rj_ui * rng.standard_normal(count)
    shifts += np.where(rng.random(count) < 0.5, -0.5, 0.5) * bj_ui
    shifts = np.clip(shifts, -0.45, 0.45)
    index = np.floor(position).astype(int)
    bit = index - (position < index + shifts[index])
    bit += position >= index + 1 + shifts[index + 1]
    return prbs7(0x5A, count)[bit].reshape(windows, 40)


def data_line(samples):
    weights = 1 << np.arange(40, dtype=np.uint64)
    values = (samples.astype(np.uint64) * weights).sum(axis=1)
    return f"data {len(samples)} " + " ".join(f"{int(value):010x}" for value in values)


def edge_phases(samples):
    flat = samples.ravel()
    return (np.flatnonzero(flat[1:] != flat[:-1]) + 1) % 5


@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_far_end_loses_the_mean_spread(ppm):
    period = 1e6 / 30.0
    position = far_position(np.linspace(0.0, period, 20001), ppm=ppm, spread_khz=30.0)
    assert position[-1] == pytest.approx(period * (1 + ppm * 1e-6) * (1 - 2500e-6), abs=0.01)


def test_sinusoidal_jitter_peak_to_peak():
    times = np.linspace(0.0, 200.0, 20001)
    moved = far_position(times, sj_uipp=0.3, sj_mhz=20.0) - times
    assert moved.max() - moved.min() == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("sj_uipp, phases", [(0.0, {4}), (0.3, {2, 3, 4})])
def test_stream_edges_fall_on_known_phases(sj_uipp, phases):
    start = 0.37 if sj_uipp == 0.0 else 0.5
    samples = sampled_stream(start=start, sj_uipp=sj_uipp, sj_mhz=20.0, windows=400)
    assert set(edge_phases(samples)) == phases
    assert 0.9 < 2 * len(edge_phases(samples)) / (samples.size / 5) < 1.1


def test_bimodal_stream_fills_four_phases():
    phases = set(edge_phases(sampled_stream(**STREAMS["bimodal_0p4ui_on_a_boundary"])))
    assert phases == {4, 0, 1, 2}


@pytest.fixture(scope="module")
def streams(chain):
    runs = chain([data_line(sampled_stream(**stream)) for stream in STREAMS.values()])
    assert len(runs) == len(STREAMS), "missing runs"
    for name, run in zip(STREAMS, runs):
        print(f"{name}: {run['alarms']} false alarms, {run['idle']} idle of "
              f"{run['windows']} windows, peak count {run['peak']}")
    return dict(zip(STREAMS, runs))


@pytest.mark.parametrize("name", STREAMS)
def test_prbs_never_alarms(streams, name):
    assert streams[name]["alarms"] == 0
