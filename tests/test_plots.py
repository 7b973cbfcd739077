"""Datasheet plot inputs"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"


def test_values_by_corner_in_corner_order():
    values = plots.read_values(CASES / "values.csv")
    assert plots.per_corner(values, "access_time") == [1.2, 1.9, 0.9, 1.6, 1.5]


def test_row_missing_a_corner_fails():
    values = plots.read_values(CASES / "values.csv")
    with pytest.raises(plots.PlotError):
        plots.per_corner(values, "bl_differential_all")


def test_garbled_or_missing_values_fail():
    with pytest.raises(plots.PlotError):
        plots.read_values(CASES / "values_garbled.csv")
    with pytest.raises(plots.PlotError):
        plots.read_values(CASES / "no_such_values.csv")


def test_vddmin_sorted_by_rise_time_in_ns():
    curves = plots.vddmin_by_rise(plots.read_values(CASES / "values.csv"))
    assert curves["tt"] == [(0.05, 0.86), (1.0, 0.84)]
    assert curves["ss_cold"] == [(0.25, 1.06)]


def test_offsets_by_corner_keep_their_sign():
    offsets = plots.read_offsets(CASES / "sa_offset")
    assert offsets == {"tt": [-5.1], "ss_cold": [3.25]}


def test_garbled_or_absent_offsets_fail():
    with pytest.raises(plots.PlotError):
        plots.read_offsets(CASES / "garbled" / "sa_offset")
    with pytest.raises(plots.PlotError):
        plots.read_offsets(CASES / "no_such_folder")
