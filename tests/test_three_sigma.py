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
RUN = {"command": "signoff sim signoff/bigkeep16.toml bitcell_sensitivity --corner tt --at vdd=1.4", "commit": "0123abc"}


def logged_table():
    data = three_sigma.read_log((CASES / "sensitivity_run.log").read_text(), NAMES)
    return three_sigma.table_text(data | RUN)


def cell_shifts(text, name):
    """{device: shift in volts} of one generated subckt"""
    shifts = {}
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0].startswith("ishift_"):
            shifts[words[0].removeprefix("ishift_")] = float(words[4]) * three_sigma.SHIFT_OHMS
    return shifts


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


def test_current_shifts_known_answer_in_any_unit():
    # weighted sigma s: -4 and -0.4 uA, norm sqrt(16.16) = 4.02 uA
    sigmas = {"access": 0.04, "down": 0.02}
    shifts = three_sigma.worst_shifts(sigmas, {"access": -100.0, "down": -20.0})
    print(f"shifts {shifts}")
    assert shifts["access"] == pytest.approx(3 * 0.04 * 4 / math.sqrt(16.16), rel=1e-9)
    assert shifts["access"] == pytest.approx(0.1194045, rel=1e-5)
    assert shifts["down"] == pytest.approx(0.005970, rel=1e-3)
    in_amperes = three_sigma.worst_shifts(sigmas, {"access": -100e-6, "down": -20e-6})
    assert in_amperes == pytest.approx(shifts, rel=1e-9)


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
    assert data["current"]["margin_ua"] == pytest.approx(66.0418)
    assert data["current"]["sensitivity"]["access_t"] == pytest.approx(-121.37)
    assert data["current"]["sensitivity"]["down_t"] == pytest.approx(-22.7)
    assert data["hold"]["margin_v"] == pytest.approx(0.64325)
    assert (data["hold"]["vdd_v"], data["hold"]["vvss_v"]) == (1.8, 0.19)
    assert data["hold"]["sensitivity"]["down_b"] == pytest.approx(0.6365)
    assert data["hold"]["sensitivity"]["up_b"] == pytest.approx(-0.324925)


@pytest.mark.parametrize("change", [
    ("s_read_down_b = 0.38\n", ""),
    ("s_write_up_b = 0.29", "s_write_up_b = 0.2x9"),
    ("s_read_up_b = -0.185", "s_read_up_b = nan"),
    ("supply_v = 1.4\n", ""),
    ("Circuit: * run at tt, 1.4 v, 25 c\n", ""),
    ("s_read_access_t = 0.3075\n", "s_read_access_t = 0.3075\ns_read_access_t = 0.31\n"),
    ("read_current_ua = 66.0418\n", ""),
    ("read_current_ua = 66.0418", "read_current_ua = 66.04.18"),
    ("s_current_down_t = -22.7\n", ""),
    ("s_current_access_t = -121.37", "s_current_access_t = inf"),
    ("s_current_up_b = 0", "s_current_up_b = 0\ns_current_up_b = 1"),
    ("hold_snm_v = 0.64325\n", ""),
    ("hold_vvss_v = 0.19\n", ""),
    ("hold_vdd_v = 1.8", "hold_vdd_v = 1.8V"),
    ("hold_vvss_v = 0.19", "hold_vvss_v = 1.9"),
    ("hold_vvss_v = 0.19", "hold_vvss_v = -0.19"),
    ("s_hold_up_b = -0.324925\n", ""),
    ("s_hold_down_b = 0.6365", "s_hold_down_b = nan"),
])
def test_read_log_rejects_missing_or_garbled_lines(change):
    text = (CASES / "sensitivity_run.log").read_text()
    assert change[0] in text
    with pytest.raises(three_sigma.InputError):
        three_sigma.read_log(text.replace(change[0], change[1]), NAMES)


def test_table_round_trip():
    data = three_sigma.read_log((CASES / "sensitivity_run.log").read_text(), NAMES)
    again = three_sigma.read_table(logged_table(), NAMES)
    for direction in ("read", "write", "current"):
        assert again[direction]["sensitivity"] == pytest.approx(data[direction]["sensitivity"])
    assert again["current"]["margin_ua"] == pytest.approx(66.0418)
    assert again["hold"]["margin_v"] == pytest.approx(0.64325)
    assert (again["hold"]["vdd_v"], again["hold"]["vvss_v"]) == (1.8, 0.19)
    assert again["supply_v"] == data["supply_v"]
    assert again["command"] == RUN["command"]


def test_table_with_other_devices_fails():
    text = logged_table().replace("up_b = 0.29", "up_x = 0.29")
    with pytest.raises(three_sigma.InputError, match="lists"):
        three_sigma.read_table(text, NAMES)


@pytest.mark.parametrize("change", [
    ("[current]\nmargin_ua = 66.0418\n\n[current.sensitivity]\n", "[other]\n"),
    ("margin_ua = 66.0418\n", ""),
    ("margin_ua = 66.0418\n", 'margin_ua = "66"\n'),
    ('commit = "0123abc"\n', ""),
    ('commit = "0123abc"\n', 'commit = " "\n'),
    ("vvss_v = 0.19\n", ""),
    ("vdd_v = 1.8\n", 'vdd_v = "1.8"\n'),
])
def test_table_without_the_current_direction_or_its_run_fails(change):
    text = logged_table()
    assert change[0] in text
    with pytest.raises(three_sigma.InputError):
        three_sigma.read_table(text.replace(change[0], change[1]), NAMES)


def test_log_without_its_run_is_refused(capsys):
    with pytest.raises(SystemExit):
        three_sigma.main(["--log", str(CASES / "sensitivity_run.log")])
    assert "--command" in capsys.readouterr().err


# generated cell

def test_offsets_weaken_for_a_positive_shift():
    ports, devices = three_sigma.parse_cell()
    shifts = dict.fromkeys(NAMES, 0.0) | {"access_t": 0.05, "up_b": 0.07}
    lines = three_sigma.cell_subckt("probe", ports, devices, shifts)
    cards = {line.split()[0]: line.split() for line in lines if line.startswith(("ishift_", "rshift_"))}
    # The source drives its current out of its first node into its second, and it
    # returns through the resistor, so the second node sits I R above the first.
    # NMOS: the net sits above the inner gate, so the inner gate is lower
    assert cards["ishift_access_t"][1:3] == ["gate_access_t", "wl"]
    assert float(cards["ishift_access_t"][4]) * float(cards["rshift_access_t"][3]) == pytest.approx(0.05)
    assert sorted(cards["rshift_access_t"][1:3]) == ["gate_access_t", "wl"]
    # PMOS: the inner gate sits above the net
    assert cards["ishift_up_b"][1:3] == ["q", "gate_up_b"]
    assert float(cards["ishift_up_b"][4]) * float(cards["rshift_up_b"][3]) == pytest.approx(0.07)
    assert not any(line.startswith("vshift_") for line in lines)
    assert lines[0].split()[2:] == ports


def test_current_cell_weakens_the_read_path(kit):
    print("generating the cells from the case log")
    text = three_sigma.generate(logged_table(), kit=kit)
    shifts = cell_shifts(text, "bitcell_current3s")
    print(f"bitcell_current3s: {shifts}")
    # 3 x 44.31 mV x 5378 / 5406 and 3 x 24.33 mV x 552 / 5406, in uA/V x mV
    assert shifts["access_t"] == pytest.approx(0.13222, abs=0.0002)
    assert shifts["down_t"] == pytest.approx(0.00746, abs=0.0002)
    assert [shifts[name] for name in ("access_b", "down_b", "up_t", "up_b")] == [0.0] * 4
    assert cell_shifts(text, "bitcell_read3s")["access_t"] == pytest.approx(-0.09157, abs=1e-5)
    assert cell_shifts(text, "bitcell_write3s")["access_b"] == pytest.approx(0.13024, abs=1e-5)


def test_hold_cell_weakens_q_low_through_the_inverter_it_drives(kit):
    text = three_sigma.generate(logged_table(), kit=kit)
    shifts = cell_shifts(text, "bitcell_hold3s")
    print(f"bitcell_hold3s: {shifts}")
    # 3 x 24.33 mV x 15.49 / 16.28 and 3 x 15.27 mV x 4.96 / 16.28, in V/V x mV
    assert shifts["down_b"] == pytest.approx(-0.06943, abs=0.0002)
    assert shifts["up_b"] == pytest.approx(0.01396, abs=0.0002)
    assert abs(shifts["access_t"]) < 0.001 and abs(shifts["down_t"]) < 0.005
    comments = [line for line in text.split(".subckt bitcell_hold3s")[1].splitlines() if line.startswith("*")]
    print(comments[:2])
    assert "VDD 1.8 V and VVSS 0.19 V, 643.2 mV without shifts" in comments[0]
    assert comments[1] == "* q low is the weak state: the shifts lower its margin and raise that of q high"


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
