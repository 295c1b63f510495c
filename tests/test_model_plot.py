"""docs/plot_bathtub.py draws from a params file and fails on a broken one."""
import numpy as np
import pytest

from docs import plot_bathtub
from model import params as pm
from model import synthetic


def test_bathtub_plot_from_a_params_file(tmp_path, capsys):
    f = tmp_path / "params.json"
    pm.save(synthetic.params(), f)
    out = tmp_path / "bathtub.png"
    assert plot_bathtub.main([str(f), str(out), "--delay", "31", "--run", "test run"]) == 0
    assert out.stat().st_size > 10000
    said = capsys.readouterr().out
    assert "model estimate" in said and "0.9" in said          # 0.90 ps of jitter assumed
    p = synthetic.params()
    p["link"]["pulses_v"] = np.zeros((2, 10))
    pm.save(p, f)
    with pytest.raises(pm.ParamsError):
        plot_bathtub.main([str(f), str(out)])
