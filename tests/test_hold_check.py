"""Hold margin measure on synthetic noise ramps"""
import pathlib
import sys

import numpy as np
import pytest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE))
import hold_check  # noqa: E402
from rawfile import write_raw  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
VVSS = 0.2
TIME = np.linspace(0.0, 90e-6, 9001)
NOISE = TIME / 90e-6 * 0.9


def cell(flip_at, starts_low=True):
    """q and qb of a cell that holds its state until the noise reaches flip_at, then swaps its nodes over 2 mV"""
    share = np.clip((NOISE - flip_at) / 2e-3, 0.0, 1.0)
    low = VVSS + (VDD - VVSS) * share
    high = VDD - (VDD - VVSS) * share
    return (low, high) if starts_low else (high, low)


def ramp(low=0.55, high=0.65, nominal=0.6):
    data = {"time": TIME, "v(noise_low)": NOISE}
    for name, flip, starts_low in (("low", low, True), ("high", high, False), ("nominal", nominal, True)):
        data[f"v(q_{name})"], data[f"v(qb_{name})"] = cell(flip, starts_low)
    return data


def test_flip_noise_known_answer():
    q, qb = cell(0.4321)
    # q and qb cross half way through the 2 mV swap
    assert hold_check.flip_noise(NOISE, q, qb) == pytest.approx(0.4331, abs=2e-5)


@pytest.mark.parametrize("low, high", [(0.55, 0.65), (0.65, 0.55)])
def test_margin_is_the_weaker_state_in_either_order(low, high, capsys):
    found = hold_check.margins(ramp(low, high))
    print(found)
    assert found["hold_margin_low_mv"] == pytest.approx(low + 1e-3, abs=2e-5)
    assert found["hold_margin_high_mv"] == pytest.approx(high + 1e-3, abs=2e-5)
    assert found["hold_margin_mv"] == pytest.approx(min(low, high) + 1e-3, abs=2e-5)
    assert found["hold_margin_nominal_mv"] == pytest.approx(0.601, abs=2e-5)


def test_cell_that_never_flips_fails():
    q, qb = cell(1.2)
    with pytest.raises(hold_check.HoldError, match="does not flip"):
        hold_check.flip_noise(NOISE, q, qb)


def test_balanced_start_or_falling_noise_fails():
    q, qb = cell(0.5)
    with pytest.raises(hold_check.HoldError, match="balanced"):
        hold_check.flip_noise(NOISE, np.full_like(q, 1.0), np.full_like(qb, 1.0))
    with pytest.raises(hold_check.HoldError, match="rise"):
        hold_check.flip_noise(NOISE[::-1], q, qb)
    with pytest.raises(hold_check.HoldError, match="points"):
        hold_check.flip_noise(NOISE[:1], q[:1], qb[:1])


def test_cell_in_the_wrong_state_fails():
    data = ramp()
    data["v(q_high)"], data["v(qb_high)"] = data["v(qb_high)"], data["v(q_high)"]
    with pytest.raises(hold_check.HoldError, match="start with q high"):
        hold_check.margins(data)


def test_missing_node_fails():
    data = ramp()
    del data["v(qb_nominal)"]
    with pytest.raises(waves.WaveError):
        hold_check.margins(data)


def test_main_prints_millivolts_from_the_raw_file(tmp_path, monkeypatch, capsys):
    write_raw(tmp_path / "hold_margin.raw", ramp(0.58, 0.62))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hold_check.main() == 0
    output = capsys.readouterr().out
    printed = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    print(output)
    assert "q low is the weak state" in output
    assert float(printed["hold_margin_mv"]) == pytest.approx(581.0, abs=0.05)
    assert float(printed["hold_margin_high_mv"]) == pytest.approx(621.0, abs=0.05)


def test_main_without_raw_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert hold_check.main() == 1
    assert " = " not in capsys.readouterr().out
