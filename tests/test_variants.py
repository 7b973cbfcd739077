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
    # column 0 keeps q low whatever the word, rows without a word stay cleared
    assert lines[1] == ".ic v(xdut.xcolumn0.xcell1.q)=0 v(xdut.xcolumn0.xcell1.qb)={vdd}"
    assert lines[16 + 1] == ".ic v(xdut.xcolumn1.xcell1_q)={vdd} v(xdut.xcolumn1.xcell1_qb)=0"
    assert lines[32 + 1] == ".ic v(xdut.xcolumn2.xcell1_q)={vdd} v(xdut.xcolumn2.xcell1_qb)=0"
    assert lines[48 + 1] == ".ic v(xdut.xcolumn3.xcell1_q)=0 v(xdut.xcolumn3.xcell1_qb)={vdd}"
    assert lines[16] == ".ic v(xdut.xcolumn1.xcell0_q)=0 v(xdut.xcolumn1.xcell0_qb)={vdd}"


def test_current_variant_puts_the_mirrored_cell_in_column_zero():
    column = variants.TOP_VARIANTS["bigkeep16_current3s"]
    cell, mirrored = variants.COLUMN_VARIANTS[column]
    assert (cell, mirrored) == ("bitcell_current3s", True)
    top = variants.top_variant(variants.TOP.read_text(), column)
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
