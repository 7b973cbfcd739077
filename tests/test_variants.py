"""Bench variant tests"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import variants  # noqa: E402

NFET = 8.32 * 0.5 * 0.2 + 0.49 * 0.5
PFET = 8.16 * 1.0 * 0.15 + 0.13 * 1.0
INVERTER = 8.32 * 0.5 * 0.15 + 0.49 * 0.5 + 8.16 * 2 * 0.15 + 0.13 * 2


# column variants

def test_column_variant_replaces_cell_zero_alone():
    text = variants.COLUMN.read_text()
    result = variants.column_variant(text, "column_read3s", "bitcell_read3s")
    lines = result.splitlines()
    cells = [line.split() for line in lines if line.startswith("xcell")]
    print(f"{len(cells)} cells in the variant")
    assert cells[0][0] == "xcell0" and cells[0][-1] == "bitcell_read3s"
    assert all(words[-1] == "bitcell" for words in cells[1:])
    assert len(cells) == 16
    assert [line for line in lines if line.startswith(".subckt")][0].split()[1] == "column_read3s"
    assert lines[-1] == ".ends column_read3s"
    product = [line for line in text.splitlines() if line and not line.startswith("*")]
    derived = [line.replace("bitcell_read3s", "bitcell").replace("column_read3s", "column")
               for line in lines if line and not line.startswith(("*", ".include", "cwiring_"))]
    assert derived == product


def test_column_variant_carries_the_drawn_wiring():
    text = variants.COLUMN.read_text()
    lines = variants.column_variant(text, "column_read3s", "bitcell_read3s").splitlines()
    wiring = {line.split()[1]: line.split()[3] for line in lines if line.startswith("cwiring_")}
    print(f"wiring on {sorted(wiring)}")
    assert wiring["bl"] == f"{variants.COLUMN_WIRING_FF['bl']}f"
    assert wiring["blb"] == f"{variants.COLUMN_WIRING_FF['blb']}f"
    assert wiring["sat"] == wiring["sab"] == "3.2f"
    assert all(wiring[f"wl{row}"] == f"{variants.COLUMN_WIRING_FF['wl']}f" for row in range(16))
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == [f"../../cells/{leaf}.sp" for leaf in variants.LEAF_CELLS]
    assert all((variants.OUTPUT / path).resolve().exists() for path in includes)


@pytest.mark.parametrize("change", [
    ("xcell0 ", "xcell_zero "),
    ("xcell1 ", "xcell0 "),
    ("wl0 vdd vvss vss bitcell", "wl0 vdd vvss vss bitcell_other"),
    (".ends column", ".ends"),
])
def test_column_variant_rejects_other_netlists(change):
    text = variants.COLUMN.read_text()
    assert change[0] in text
    with pytest.raises(variants.VariantError):
        variants.column_variant(text.replace(change[0], change[1], 1), "column_read3s", "bitcell_read3s")


# missing column loads

def test_net_load_known_answers():
    library = variants.read_library([(CASES / "small_macro.sp").read_text()])
    assert variants.net_load(library, "column", "wl0") == pytest.approx(NFET + 1.0)
    assert variants.net_load(library, "column", "pre_n") == pytest.approx(PFET)
    assert variants.net_load(library, "io", "pre_n") == pytest.approx(INVERTER)
    assert variants.net_load(library, "inverter", "a", {"wn": 0.5}) == pytest.approx(INVERTER)


def test_net_on_a_drain_fails():
    library = variants.read_library([(CASES / "small_macro.sp").read_text()])
    with pytest.raises(variants.VariantError, match="drain or source"):
        variants.net_load(library, "column", "bl")


def test_missing_loads_count_only_shared_nets():
    library = variants.read_library([(CASES / "small_macro.sp").read_text()])
    loads = variants.missing_loads(library, top="top")
    print(loads)
    assert set(loads) == {"wl0", "pre_n"}
    assert loads["wl0"] == pytest.approx((2 * (NFET + 1.0), 0.0, 2))
    assert loads["pre_n"] == pytest.approx((2 * (PFET + INVERTER), 5.0, 4))


def test_missing_loads_need_the_kept_instances():
    library = variants.read_library([(CASES / "small_macro.sp").read_text()])
    with pytest.raises(variants.VariantError, match="no instance"):
        variants.missing_loads(library, top="top", kept=("xcolumn9", "xio0"))


def test_product_loads_cover_fifteen_columns():
    library = variants.read_library(path.read_text() for path in sorted(variants.CELLS.glob("*.sp")))
    loads = variants.missing_loads(library)
    for net, (load, wire, count) in loads.items():
        print(f"{net}: {count} instances, {load:.1f} fF and {wire:.1f} fF of wire")
    assert {f"wl{row}" for row in range(16)} | {"pre_n", "iso", "sae", "lat", "lat_n", "wden_n", "hold"} == set(loads)
    assert loads["wl0"][2] == 15
    assert loads["sae"][2] == 30
    assert 20.0 < loads["wl0"][0] < 50.0
    text = variants.missing_columns(loads)
    assert text.splitlines()[5].split()[1:] == ["missing_columns", *loads, "vss"]


def test_mirrored_variant_swaps_cell_zero_bitlines_alone():
    text = variants.COLUMN.read_text()
    result = variants.column_variant(text, "column_read3s_mirrored", "bitcell_read3s", mirrored=True)
    cells = [line.split() for line in result.splitlines() if line.startswith("xcell")]
    assert cells[0][:3] == ["xcell0", "blb", "bl"]
    assert cells[0][-1] == "bitcell_read3s"
    assert all(words[1:3] == ["bl", "blb"] and words[-1] == "bitcell" for words in cells[1:])


def test_cleared_cells_name_the_schematic_and_the_drawn_cells():
    lines = [line for line in variants.cleared_cells().splitlines() if line.startswith(".ic")]
    assert len(lines) == 256 + 16
    assert lines[0] == ".ic v(xdut.xcolumn0.xcell0.q)=0 v(xdut.xcolumn0.xcell0.qb)={vdd}"
    assert lines[16] == ".ic v(xdut.xcolumn1.xcell0_q)=0 v(xdut.xcolumn1.xcell0_qb)={vdd}"
    assert lines[255] == ".ic v(xdut.xcolumn15.xcell15_q)=0 v(xdut.xcolumn15.xcell15_qb)={vdd}"
    assert lines[256] == ".ic v(xdut.xio0.data)=0 v(xdut.xio0.data_n)={vdd}"
    assert lines[-1] == ".ic v(xdut.xio15.data)=0 v(xdut.xio15.data_n)={vdd}"


def test_stored_cells_set_both_nodes_of_every_drawn_cell():
    lines = [line for line in variants.stored_cells([0x0001, 0x8000]).splitlines() if line.startswith(".ic")]
    assert len(lines) == 32
    assert lines[0] == ".ic v(xdut.xcolumn0.xcell0_q)={vdd} v(xdut.xcolumn0.xcell0_qb)=0"
    assert lines[1] == ".ic v(xdut.xcolumn1.xcell0_qb)={vdd} v(xdut.xcolumn1.xcell0_q)=0"
    assert lines[16] == ".ic v(xdut.xcolumn0.xcell1_qb)={vdd} v(xdut.xcolumn0.xcell1_q)=0"
    assert lines[31] == ".ic v(xdut.xcolumn15.xcell1_q)={vdd} v(xdut.xcolumn15.xcell1_qb)=0"



def test_cleared_cells_hold_given_words_in_the_drawn_columns():
    lines = [line for line in variants.cleared_cells(words={1: 0x0006}).splitlines() if line.startswith(".ic")]
    assert len(lines) == 256 + 16
    # bit 0 of the word is 0, so column 0 holds q low; rows without a word stay cleared
    assert lines[1] == ".ic v(xdut.xcolumn0.xcell1.q)=0 v(xdut.xcolumn0.xcell1.qb)={vdd}"
    assert lines[16 + 1] == ".ic v(xdut.xcolumn1.xcell1_q)={vdd} v(xdut.xcolumn1.xcell1_qb)=0"
    assert lines[32 + 1] == ".ic v(xdut.xcolumn2.xcell1_q)={vdd} v(xdut.xcolumn2.xcell1_qb)=0"
    assert lines[48 + 1] == ".ic v(xdut.xcolumn3.xcell1_q)=0 v(xdut.xcolumn3.xcell1_qb)={vdd}"
    assert lines[16] == ".ic v(xdut.xcolumn1.xcell0_q)=0 v(xdut.xcolumn1.xcell0_qb)={vdd}"


def test_current_variant_puts_the_mirrored_cell_in_column_zero():
    column = variants.TOP_VARIANTS["bigkeep16_current3s"][0]
    cell, mirrored = variants.COLUMN_VARIANTS[column]
    assert (cell, mirrored) == ("bitcell_current3s", True)
    top = variants.top_variant(variants.TOP.read_text(), {0: column})
    instances = [line.split() for line in top.splitlines() if line.startswith("xcolumn")]
    assert instances[0][0] == "xcolumn0" and instances[0][-1] == column
    assert all(words[-1] == "column" for words in instances[1:])
    text = variants.column_variant(variants.COLUMN.read_text(), column, cell, mirrored)
    first = next(line.split() for line in text.splitlines() if line.startswith("xcell0 "))
    assert first[1:3] == ["blb", "bl"] and first[-1] == "bitcell_current3s"


def test_stored_cells_high_only_hold_the_high_node_alone():
    lines = [line for line in variants.stored_cells([0x0001], high_only=True).splitlines() if line.startswith(".ic")]
    assert len(lines) == 16
    assert lines[0] == ".ic v(xdut.xcolumn0.xcell0_q)={vdd}"
    assert lines[1] == ".ic v(xdut.xcolumn1.xcell0_qb)={vdd}"


# rails variant

def test_rails_variant_moves_only_the_vdd_of_the_listed_blocks():
    text = variants.rails_variant(variants.TOP.read_text())
    lines = [line.split() for line in text.splitlines()]
    power = next(words for words in lines if words[:1] == ["xpower"])
    assert power[2] == "vdd_power" and power[-1] == "power_rails"
    columns = [words for words in lines if words[:1] and words[0].startswith("xcolumn")]
    assert len(columns) == 16 and all("vdd_array" in words and "vdd" not in words for words in columns)
    sources = [words for words in lines if words[:1] and words[0].startswith("vrail_")]
    assert sorted(words[0] for words in sources) == ["vrail_array", "vrail_decoder", "vrail_power", "vrail_timing"]
    assert all(words[1] == "vdd" and words[3] == "0" for words in sources)
    io = [words for words in lines if words[:1] and words[0].startswith("xio")]
    assert len(io) == 16 and all("vdd" not in words for words in io)


def test_rails_variant_rejects_a_top_without_its_blocks():
    text = "\n".join(line for line in variants.TOP.read_text().splitlines() if not line.startswith("xdecoder"))
    with pytest.raises(variants.VariantError):
        variants.rails_variant(text)


def test_power_rails_puts_each_part_on_its_own_source():
    text = variants.power_rails((ROOT / "cells" / "power.sp").read_text())
    lines = [line.split() for line in text.splitlines()]
    assert ["vpart_header", "vdd", "vdd_header", "0"] in lines
    assert ["vpart_clamp", "vss_clamp", "vss", "0"] in lines
    headers = [words for words in lines if words[:1] and words[0].startswith("xheader")]
    assert len(headers) == 9 and all(words[3] == "vdd_header" and words[4] == "vdd" for words in headers)
    assert any(words[:2] == [".subckt", "sleep_delay"] for words in lines)
    assert not any(words[:2] == [".subckt", "power"] for words in lines)


def test_power_rails_rejects_a_part_on_another_rail():
    text = (ROOT / "cells" / "power.sp").read_text().replace("xclamp vvss vvss vss vss", "xclamp vvss vvss vdd vss")
    with pytest.raises(variants.VariantError):
        variants.power_rails(text)


# wake variant

def test_wake_variant_places_the_retention_column_beside_the_current_one():
    columns = variants.TOP_VARIANTS["bigkeep16_wake"]
    top = variants.top_variant(variants.TOP.read_text(), columns)
    instances = [line.split() for line in top.splitlines() if line.startswith("xcolumn")]
    print(f"columns: {[words[-1] for words in instances[:3]]}")
    assert instances[0][-1] == "column_current3s_mirrored"
    assert instances[variants.HOLD_COLUMN][-1] == "column_hold3s"
    assert all(words[-1] == "column" for words in instances[2:])
    includes = [line.split()[1] for line in top.splitlines() if line.startswith(".include")]
    assert includes == ["../../cells/column.sp", "column_current3s_mirrored.sp", "column_hold3s.sp", "../../benches/bitcell_3sigma.sp"]
    assert variants.COLUMN_VARIANTS["column_hold3s"] == ("bitcell_hold3s", False)


def test_top_variant_with_an_absent_column_fails():
    with pytest.raises(variants.VariantError, match="expected columns"):
        variants.top_variant(variants.TOP.read_text(), {0: "column_read3s", 16: "column_write3s"})


def test_high_only_cells_hold_the_high_node_of_each_cell_alone():
    text = variants.cleared_cells(words={0: 0x5555, 1: 0xAAAA}, schematic=(0, 1), mirrored=(0,), high_only=True)
    lines = [line for line in text.splitlines() if line.startswith(".ic")]
    assert len(lines) == 256
    assert not any("xio" in line for line in lines)
    # column 0: the mirrored cell holds the 1 of row 0 with q low, row 1 holds 0
    assert lines[0] == ".ic v(xdut.xcolumn0.xcell0.qb)={vdd}"
    assert lines[1] == ".ic v(xdut.xcolumn0.xcell1.qb)={vdd}"
    # column 1, a schematic copy: 0 in row 0, 1 in row 1, 0 below
    assert lines[16] == ".ic v(xdut.xcolumn1.xcell0.qb)={vdd}"
    assert lines[17] == ".ic v(xdut.xcolumn1.xcell1.q)={vdd}"
    assert lines[18] == ".ic v(xdut.xcolumn1.xcell2.qb)={vdd}"
    # column 2, drawn: 1 in row 0, 0 in row 1
    assert lines[32] == ".ic v(xdut.xcolumn2.xcell0_q)={vdd}"
    assert lines[33] == ".ic v(xdut.xcolumn2.xcell1_qb)={vdd}"


def test_mirrored_cell_zero_swaps_the_stored_state_alone():
    plain = [line for line in variants.cleared_cells(words={0: 0x0003}).splitlines() if line.startswith(".ic")]
    mirrored = [line for line in variants.cleared_cells(words={0: 0x0003}, mirrored=(1,)).splitlines() if line.startswith(".ic")]
    assert plain[16] == ".ic v(xdut.xcolumn1.xcell0_q)={vdd} v(xdut.xcolumn1.xcell0_qb)=0"
    assert mirrored[16] == ".ic v(xdut.xcolumn1.xcell0_q)=0 v(xdut.xcolumn1.xcell0_qb)={vdd}"
    assert [line for index, line in enumerate(plain) if index != 16] == [line for index, line in enumerate(mirrored) if index != 16]


def test_power_probe_loads_known_answer():
    library = variants.read_library([(CASES / "small_power.sp").read_text()])
    loads = variants.missing_loads(library, top="top", kept=("xpower",), blocks=("power", "timing", "io"))
    print(loads)
    # inh: one NOR input, hold: the timing inverter and two io clear gates
    assert loads["inh"] == pytest.approx((NFET + PFET, 0.0, 1))
    assert loads["hold"] == pytest.approx((INVERTER + 2 * NFET, 2.0, 3))
    text = variants.power_probe(loads)
    cards = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("cload_")}
    assert cards["cload_inh"][1:] == ["inh", "vss", f"{NFET + PFET:.1f}f"]
    assert cards["cload_hold"][1:] == ["hold", "vss", f"{INVERTER + 2 * NFET + 2.0:.1f}f"]
    assert "xpower sleep vdd vddp vvss vss inh hold power" in text.splitlines()


def test_power_probe_refuses_other_outputs():
    with pytest.raises(variants.VariantError, match="not inh and hold"):
        variants.power_probe({"inh": (3.0, 0.0, 1), "hold": (18.0, 0.0, 17), "vddp": (100.0, 0.0, 3)})
    with pytest.raises(variants.VariantError, match="not inh and hold"):
        variants.power_probe({"inh": (3.0, 0.0, 1)})


def test_product_power_outputs_carry_timing_and_sixteen_io():
    library = variants.read_library(path.read_text() for path in sorted(variants.CELLS.glob("*.sp")))
    loads = variants.missing_loads(library, kept=("xpower",), blocks=("power", "timing", "row_decoder", "column", "io"))
    print(loads)
    assert set(loads) == {"inh", "hold"}
    assert loads["inh"][2] == 1 and loads["hold"][2] == 17
    assert 1.0 < loads["inh"][0] < 10.0 and 10.0 < loads["hold"][0] < 40.0


# open gates of the retention cell

def test_open_gates_move_each_offset_to_its_own_port():
    generated = (variants.ROOT / "benches" / "bitcell_3sigma.sp").read_text()
    text = variants.open_gates(generated, "bitcell_hold3s")
    lines = text.splitlines()
    header = lines[2].split()
    print(header)
    assert header[:2] == [".subckt", "bitcell_hold3s_open"]
    assert header[2:10] == ["bl", "blb", "wl", "vdd", "vvss", "vss", "q", "qb"]
    assert header[10:] == [f"in_{name}" for name in ("access_t", "access_b", "down_t", "down_b", "up_t", "up_b")]
    cards = {line.split()[0]: line.split() for line in lines if line.startswith(("rshift_", "ishift_", "x"))}
    # NMOS offset from its port to the inner gate, PMOS from the inner gate to its port
    assert cards["rshift_down_b"][1:3] == ["in_down_b", "gate_down_b"]
    assert cards["ishift_up_b"][1:3] == ["in_up_b", "gate_up_b"]
    assert cards["xdown_b"][1:5] == ["qb", "gate_down_b", "vvss", "vss"]
    original = generated.split(".subckt bitcell_hold3s ")[1].split(".ends")[0]
    currents = [line.split()[-1] for line in original.splitlines() if line.startswith("ishift_")]
    assert currents == [line.split()[-1] for line in lines if line.startswith("ishift_")]
    assert lines[-1] == ".ends bitcell_hold3s_open"


def test_open_gates_of_an_absent_or_unshifted_cell_fail():
    with pytest.raises(variants.VariantError, match="no subckt"):
        variants.open_gates(".subckt other a b\n.ends other\n", "bitcell_hold3s")
    with pytest.raises(variants.VariantError, match="no gate offsets"):
        variants.open_gates(variants.COLUMN.read_text().replace(".subckt column", ".subckt bitcell_hold3s"), "bitcell_hold3s")
