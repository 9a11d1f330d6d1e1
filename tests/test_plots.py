# ------------------------------------------------------------
# test_plots.py  Datasheet plot script: fit and missing inputs
# ------------------------------------------------------------
import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from measure.linearity import linearity


def load_plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_deviation_peak_is_the_linearity_error():
    plots = load_plots()
    vind = np.linspace(-0.6, 0.6, 301)
    voutd = 5 * vind - 2 * vind ** 3 + 0.01
    output, percent = plots.deviation(vind, voutd)
    error, _ = linearity(vind, voutd)
    assert np.abs(percent).max() == pytest.approx(error, rel=1e-9)
    assert output.min() >= -0.4 and output.max() <= 0.4


def test_missing_folder_is_named_and_nothing_written(case_dir, monkeypatch, capsys):
    plots = load_plots()
    monkeypatch.setattr(plots, "ROOT", case_dir)
    monkeypatch.setattr(plots, "OUT", case_dir / "out")
    (case_dir / "signoff" / "drystep").mkdir(parents=True)
    needed = [case_dir / "signoff" / "drystep" / "spec" / "ac" / corner for corner in plots.CORNERS]
    monkeypatch.setattr(plots, "PLOTS", {"gain_error": (None, needed), "gain_response": (None, needed)})

    assert plots.main([]) == 1
    message = capsys.readouterr().err
    assert "signoff/drystep/spec (for gain_error, gain_response)" in message
    assert message.count("signoff/drystep/spec") == 1
    assert not (case_dir / "out").exists()


def test_unknown_plot_is_refused(capsys):
    plots = load_plots()
    with pytest.raises(SystemExit) as stop:
        plots.main(["gain"])
    assert stop.value.code == 2
    assert "unknown plot gain" in capsys.readouterr().err
