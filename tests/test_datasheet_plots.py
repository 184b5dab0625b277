"""The datasheet's plot script fails on a run it can't read."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "tools" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_missing_run_fails(tmp_path, capsys):
    assert plots.main(["settle", "--run", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_unknown_plot_fails(tmp_path, capsys):
    assert plots.main(["bode", "--run", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "unknown plot bode" in capsys.readouterr().err


def test_offset_without_its_figure_fails(tmp_path, capsys):
    for c in plots.CORNERS:
        for k in range(1, 11):
            d = tmp_path / "spec" / "gain" / f"{c}_gsel_1_sample_{k}"
            d.mkdir(parents=True)
            (d / "run.log").write_text("slope = 7.99\nvos_mv = 1.5\n" if k != 4 else "slope = 7.99\n")
    assert plots.main(["offset", "--run", str(tmp_path), "--out", str(tmp_path)]) == 1
    err = capsys.readouterr().err
    assert "sample_4" in err and "no vos_mv" in err
    assert not (tmp_path / "ds_offset.png").exists()


def test_offset_limit_read_from_the_configuration(tmp_path):
    cfg = tmp_path / "c.toml"
    cfg.write_text('[[spec]]\nname = "gain_g8"\nfigure = "gain.err_pct"\nmax = 1.0\n'
                   '[[spec]]\nname = "offset"\nfigure = "gain.vos_abs_mv"\nmax = 10.0\n')
    assert plots.row_max("offset", str(cfg)) == 10.0
    assert plots.row_max("gain_g8", str(cfg)) == 1.0


def test_offset_limit_missing_or_garbled_fails(tmp_path):
    cfg = tmp_path / "c.toml"
    cfg.write_text('[[spec]]\nname = "gain_g8"\nfigure = "gain.err_pct"\nmax = 1.0\n')
    with pytest.raises(plots.MeasError):
        plots.row_max("offset", str(cfg))
    cfg.write_text('[[spec]\nname = "offset"\n')
    with pytest.raises(plots.MeasError):
        plots.row_max("offset", str(cfg))


def power_runs(root, values):
    for where, v in values.items():
        d = root / "spec" / "power" / where
        d.mkdir(parents=True)
        (d / "run.log").write_text(f"rt = 1\ntotal_uw = {v}\n" if v is not None else "rt = 1\n")


@pytest.mark.parametrize("values", [
    {"tt": 19.2, "tt_rate_2": 9.7, "tt_rate_4": 4.8},
    {"tt": 4.8, "tt_rate_2": 9.7, "tt_rate_4": 19.2}])
def test_power_by_rate_reads_each_rate(tmp_path, values):
    power_runs(tmp_path, values)
    got = plots.power_by_rate(str(tmp_path))
    assert [(r, f) for r, f, _ in got] == [(1, 50.0), (2, 25.0), (4, 12.5)]
    assert [u for _, _, u in got] == [values["tt"], values["tt_rate_2"], values["tt_rate_4"]]


def test_power_rate_without_a_rate_fails(tmp_path, capsys):
    power_runs(tmp_path, {"tt": 19.2, "tt_rate_2": None, "tt_rate_4": 4.8})
    with pytest.raises(plots.MeasError, match="tt_rate_2.*no total_uw"):
        plots.power_by_rate(str(tmp_path))
    assert plots.main(["power_rate", "--run", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "ds_power_rate.png").exists()
