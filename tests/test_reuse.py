import pytest

from benches.spice import BenchError, Reuse, report

SETTINGS = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "125", "SIGNOFF_SEED": ""}


def point(tmp_path, name, title, netlist="x1 a b ring\n", settings=SETTINGS):
    folder = tmp_path / "ring" / name
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(f"* {title}\n.lib sky130.lib.spice ss\n.temp 125\n")
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    environ = {**settings, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": title}
    return {"header": str(header), "netlist": str(cells), "dir": folder}, environ


def test_crossing_on_a_corner_reuses_its_figures(tmp_path):
    where, environ = point(tmp_path, "slow", "slow")
    Reuse(where, environ).keep(["tune_low_mhz = 194.2", "tune_high_mhz = 296.8"])
    where, environ = point(tmp_path, "slow_temp_125_vdd_1.71", "slow temp=125 vdd=1.71")
    reuse = Reuse(where, environ)
    assert reuse.lines() == ["tune_low_mhz = 194.2", "tune_high_mhz = 296.8"]
    assert "ring/slow" in (where["dir"] / "reused.txt").read_text()


@pytest.mark.parametrize("change", ["netlist", "temp", "seed"])
def test_another_run_is_not_reused(tmp_path, change):
    where, environ = point(tmp_path, "slow", "slow")
    Reuse(where, environ).keep(["tune_low_mhz = 194.2"])
    netlist = "x1 a c ring\n" if change == "netlist" else "x1 a b ring\n"
    settings = dict(SETTINGS)
    if change == "temp":
        settings["SIGNOFF_TEMP"] = "-40"
    if change == "seed":
        settings["SIGNOFF_SEED"] = "2"
    where, environ = point(tmp_path, "other", "other", netlist, settings)
    assert Reuse(where, environ).lines() is None


def test_report_measures_once(tmp_path, capsys, monkeypatch):
    calls = []

    def measure():
        calls.append(1)
        return {"ring_mhz": 249.8182}

    for name in ("fast", "fast_temp_-40_vdd_1.89"):
        where, environ = point(tmp_path, name, name)
        monkeypatch.setattr("os.environ", environ)
        report(where, measure)
    assert len(calls) == 1
    assert capsys.readouterr().out.splitlines() == ["ring_mhz = 249.818", "ring_mhz = 249.818"]


def test_missing_netlist_fails(tmp_path):
    where, environ = point(tmp_path, "slow", "slow")
    (where["dir"] / "cells.spice").unlink()
    with pytest.raises(BenchError):
        Reuse(where, environ)
