import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent

sys.path.insert(0, str(ROOT / "tools"))
spec = importlib.util.spec_from_file_location("modes", ROOT / "tools" / "modes.py")
modes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(modes)


def test_the_setting_that_was_asked_for_passes(tmp_path):
    (tmp_path / "setting.txt").write_text("gain 2 period 5E-06 iref 1.35E-06\n")
    assert modes.setting_error(tmp_path, 2, "5u", "1.35u", ("gain", "period", "iref")) is None


def test_another_setting_or_none_fails(tmp_path):
    (tmp_path / "setting.txt").write_text("gain 4 iref 1E-06\n")
    assert "gain" in modes.setting_error(tmp_path, 8, "20u", "1u", ("gain", "iref"))
    assert "period" in modes.setting_error(tmp_path, 4, "10u", "1u", ("gain", "period"))
    (tmp_path / "setting.txt").unlink()
    assert "setting.txt" in modes.setting_error(tmp_path, 4, "10u", "1u", ("gain",))


def test_samples_are_told_from_the_nominal_run(tmp_path, monkeypatch):
    monkeypatch.setattr(modes, "ROOT", tmp_path)
    base = tmp_path / "out" / "spec" / "offset"
    for name in ("tt_gain_2_period_5u", "tt_gain_2_period_5u_sample_1", "tt_gain_2_period_5u_sample_12"):
        (base / name).mkdir(parents=True)
    nominal, samples = modes.folders("out", "offset")
    assert nominal.name == "tt_gain_2_period_5u"
    assert sorted(samples) == [1, 12]


def test_figures_skip_what_is_not_a_number(tmp_path):
    (tmp_path / "post.log").write_text("thd_db = -71.5\nvod_pp_v = nan\nnote = text\n")
    figures = modes.figures(tmp_path)
    assert figures["thd_db"] == -71.5
    assert "note" not in figures
