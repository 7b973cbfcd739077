"""3-sigma bit-cell tests"""
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import three_sigma  # noqa: E402

NAMES = ["access_t", "access_b", "down_t", "down_b", "up_t", "up_b"]


@pytest.fixture(scope="module")
def kit():
    print("reading the kit's mismatch expressions")
    return three_sigma.Kit.from_pdk()


@pytest.fixture(scope="module")
def test_kit():
    return three_sigma.Kit.from_pdk(CASES / "kit")


# sigma from the kit

def test_nfet_sigma_carries_size_factors(kit):
    sigma = kit.sigma("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
    bare = kit.pelgrom("sky130_fd_pr__nfet_01v8", 0.42, 0.15)
    print(f"nfet_01v8 0.42 x 0.15: {sigma * 1e3:.2f} mV against {bare * 1e3:.2f} mV bare")
    assert sigma == pytest.approx(55.6e-3, rel=0.01)
    assert bare == pytest.approx(13.4e-3, rel=0.01)


def test_pfet_and_lvt_sigma_are_bare_pelgrom(kit):
    pfet = kit.sigma("sky130_fd_pr__pfet_01v8", 0.42, 0.35)
    lvt = kit.sigma("sky130_fd_pr__nfet_01v8_lvt", 2.0, 0.5)
    print(f"pfet_01v8 0.42 x 0.35: {pfet * 1e3:.2f} mV, nfet_01v8_lvt 2 x 0.5: {lvt * 1e3:.2f} mV")
    assert pfet == pytest.approx(5.856e-3 / math.sqrt(0.42 * 0.35), rel=1e-6)
    assert lvt == pytest.approx(5.456e-3, rel=1e-6)


def test_test_kit_known_answers(test_kit):
    # 2 mV um / sqrt(0.25 um2) = 4 mV, times (2 / 0.5 + 1) = 5
    assert test_kit.sigma("test_nfet", 0.5, 0.5) == pytest.approx(20e-3, rel=1e-9)
    # 4 mV um / sqrt(0.25 um2), its factor applies to the corner term alone
    assert test_kit.sigma("test_pfet", 1.0, 0.25) == pytest.approx(8e-3, rel=1e-9)
    assert test_kit.sigma("test_nfet", 0.5, 0.5, mult=4) == pytest.approx(10e-3, rel=1e-9)


def test_kit_without_delvto_or_with_unknown_names_fails(test_kit):
    with pytest.raises(three_sigma.InputError, match="no delvto"):
        test_kit.sigma("test_plain", 1.0, 1.0)
    with pytest.raises(three_sigma.InputError, match="unknown_knob"):
        test_kit.sigma("test_foreign", 1.0, 1.0)
    with pytest.raises(three_sigma.InputError, match="no subckt"):
        test_kit.sigma("test_absent", 1.0, 1.0)
    with pytest.raises(three_sigma.InputError, match="positive"):
        test_kit.sigma("test_nfet", 0.0, 1.0)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(three_sigma.InputError):
        three_sigma.Kit.from_pdk(tmp_path)


# worst direction

def test_worst_shifts_known_answer():
    sigmas = {"first": 0.01, "second": 0.02}
    sensitivities = {"first": 1.0, "second": -1.0}
    shifts = three_sigma.worst_shifts(sigmas, sensitivities)
    norm = math.sqrt(0.01 ** 2 + 0.02 ** 2)
    assert shifts["first"] == pytest.approx(-3 * 0.01 * 0.01 / norm)
    assert shifts["second"] == pytest.approx(3 * 0.02 * 0.02 / norm)
    loss = sum(sensitivities[name] * shifts[name] for name in shifts)
    assert loss == pytest.approx(-3 * norm)
    assert sum((shifts[name] / sigmas[name]) ** 2 for name in shifts) == pytest.approx(9.0)


def test_worst_shifts_follow_the_devices_in_either_order():
    forward = three_sigma.worst_shifts({"a": 0.03, "b": 0.01}, {"a": 0.2, "b": 0.5})
    backward = three_sigma.worst_shifts({"b": 0.01, "a": 0.03}, {"b": 0.5, "a": 0.2})
    assert forward == pytest.approx(backward)
    assert forward["a"] < forward["b"] < 0


def test_worst_shifts_reject_bad_input():
    with pytest.raises(three_sigma.InputError, match="zero"):
        three_sigma.worst_shifts({"a": 0.01}, {"a": 0.0})
    with pytest.raises(three_sigma.InputError, match="differ"):
        three_sigma.worst_shifts({"a": 0.01}, {"b": 1.0})


# sensitivity log and table

def test_read_log_known_answer():
    data = three_sigma.read_log((CASES / "sensitivity_run.log").read_text(), NAMES)
    assert data["corner"] == "tt"
    assert data["temp_c"] == 25.0
    assert data["supply_v"] == 1.4
    assert data["read"]["margin_v"] == pytest.approx(0.325247)
    assert data["read"]["sensitivity"]["down_t"] == pytest.approx(-0.435)
    assert data["write"]["sensitivity"]["access_b"] == pytest.approx(-0.8375)


@pytest.mark.parametrize("change", [
    ("s_read_down_b = 0.38\n", ""),
    ("s_write_up_b = 0.29", "s_write_up_b = 0.2x9"),
    ("s_read_up_b = -0.185", "s_read_up_b = nan"),
    ("supply_v = 1.4\n", ""),
    ("Circuit: * run at tt, 1.4 v, 25 c\n", ""),
    ("s_read_access_t = 0.3075\n", "s_read_access_t = 0.3075\ns_read_access_t = 0.31\n"),
])
def test_read_log_rejects_missing_or_garbled_lines(change):
    text = (CASES / "sensitivity_run.log").read_text()
    assert change[0] in text
    with pytest.raises(three_sigma.InputError):
        three_sigma.read_log(text.replace(change[0], change[1]), NAMES)


def test_table_round_trip():
    data = three_sigma.read_log((CASES / "sensitivity_run.log").read_text(), NAMES)
    again = three_sigma.read_table(three_sigma.table_text(data), NAMES)
    for direction in ("read", "write"):
        assert again[direction]["sensitivity"] == pytest.approx(data[direction]["sensitivity"])
    assert again["supply_v"] == data["supply_v"]


def test_table_with_other_devices_fails():
    data = three_sigma.read_log((CASES / "sensitivity_run.log").read_text(), NAMES)
    text = three_sigma.table_text(data).replace("up_b = 0.29", "up_x = 0.29")
    with pytest.raises(three_sigma.InputError, match="lists"):
        three_sigma.read_table(text, NAMES)


# generated cell

def test_sources_weaken_for_a_positive_shift():
    ports, devices = three_sigma.parse_cell()
    shifts = dict.fromkeys(NAMES, 0.0) | {"access_t": 0.05, "up_b": 0.07}
    lines = three_sigma.cell_subckt("probe", ports, devices, shifts)
    sources = {line.split()[0]: line.split() for line in lines if line.startswith("vshift_")}
    # NMOS: the source's positive end is the net, so the inner gate sits lower
    assert sources["vshift_access_t"][1:3] == ["wl", "gate_access_t"]
    assert float(sources["vshift_access_t"][4]) == pytest.approx(0.05)
    # PMOS: the positive end is the inner gate, so it sits higher
    assert sources["vshift_up_b"][1:3] == ["gate_up_b", "q"]
    assert float(sources["vshift_up_b"][4]) == pytest.approx(0.07)
    assert lines[0].split()[2:] == ports


def test_committed_cell_matches_the_generator(kit):
    print("regenerating benches/bitcell_3sigma.sp")
    text = three_sigma.generate(three_sigma.TABLE.read_text(), kit=kit)
    assert three_sigma.OUTPUT.read_text() == text, "rerun python3 benches/three_sigma.py"


def test_cell_with_a_multiplier_fails(tmp_path):
    cell = tmp_path / "bitcell.sp"
    cell.write_text(three_sigma.CELL.read_text().replace("xup_b qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42",
                                                         "xup_b qb q vdd vdd sky130_fd_pr__pfet_01v8 m=2 w=0.42"))
    with pytest.raises(three_sigma.InputError, match="multiplier"):
        three_sigma.parse_cell(cell)
