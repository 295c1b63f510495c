"""docs/plot_bathtub.py draws from a params file, slot by slot, and fails on a broken one."""
import numpy as np
import pytest

from docs import plot_bathtub
from model import params as pm
from model import stateye, synthetic
from test_model_link import SHIFTS


def test_bathtub_plot_from_a_params_file(tmp_path, capsys):
    f = tmp_path / "params.json"
    p = synthetic.params(fall_delay_s=10e-12, slot_shift_s=SHIFTS, n_ui=8)     # the tail within 0.05 mV by 8 UI
    pm.save(p, f)
    out = tmp_path / "bathtub.png"
    assert plot_bathtub.main([str(f), str(out), "--delay", "31", "--run", "test run"]) == 0
    assert out.stat().st_size > 10000
    said = capsys.readouterr().out
    assert "model estimate" in said and "0.90 ps" in said and "slot 0" in said     # 0.90 ps of jitter assumed
    # slot 3 (its rising edges 5 ps late): the width printed is that slot's
    assert plot_bathtub.main([str(f), str(out), "--slot", "3"]) == 0
    w3 = stateye.StatEye(pm.load(f)).widths(slot=3)[0]
    assert f"slot 3: worst sub-eye width at 1e-12 = {min(w3):.4f} UI" in capsys.readouterr().out
    with pytest.raises(SystemExit):
        plot_bathtub.main([str(f), str(out), "--slot", "4"])


def test_bathtub_plot_refuses_a_broken_params_file(tmp_path):
    f = tmp_path / "params.json"
    p = synthetic.params()
    p["link"]["edges_v"] = np.asarray(p["link"]["edges_v"])[:, :, :300]      # cut before the edges settle
    pm.save(p, f)
    with pytest.raises(pm.ParamsError, match="from its step"):
        plot_bathtub.main([str(f), str(tmp_path / "b.png")])
    del p["link"]["slot_shift_s"]
    pm.save(p, f)
    with pytest.raises(pm.ParamsError, match="slot_shift_s"):
        plot_bathtub.main([str(f), str(tmp_path / "b.png")])
