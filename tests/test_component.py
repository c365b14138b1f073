import re
import shutil
from pathlib import Path

import pytest

from inbisfit import cli, component, kit as kits, request
from inbisfit.ibis import check, extract, parse, read

ROOT = Path(__file__).resolve().parents[1]
RING = ROOT / "tests" / "cases" / "component"
HEADER = "pin,signal,cell,R_pin,L_pin,C_pin,inv_pin,tdelay_typ,tdelay_min,tdelay_max"
SUPPLIES = ["S1,iovdd,POWER,0.2,3n,0.5p,,,,", "S2,iovss,GND,0.2,3n,0.5p,,,,"]


def table(tmp_path, *rows, header=HEADER, supplies=True):
    path = tmp_path / "pins.csv"
    path.write_text("\n".join([header, *rows, *(SUPPLIES if supplies else [])]) + "\n")
    return path


def refused(path, match, kit=None):
    with pytest.raises(component.ComponentError, match=match):
        component.read_pins(path, kit)


@pytest.fixture
def build(tmp_path):
    """A build folder that holds the committed sample models."""
    folder = tmp_path / "build"
    (folder / "models").mkdir(parents=True)
    for path in (ROOT / "models").glob("*.ibs"):
        shutil.copyfile(path, folder / "models" / path.name)
    return folder


def test_ring_table_reads_every_row():
    rows = component.read_pins(RING / "ring_pins.csv")
    assert [row.pin for row in rows] == ["A1", "A2", "A3", "A4", "B1", "B2", "B3", "B4", "C1", "C2", "C3"]
    assert rows[0].cell is kits.cell("out4ma") and rows[0].values == (0.31, 4.2e-9, 0.72e-12)
    assert rows[0].texts == ("0.31", "4.2n", "0.72p")
    assert [row.model for row in rows if not row.signal_pin] == ["POWER", "GND", "POWER", "GND", "NC"]


def test_missing_table_is_refused(tmp_path):
    refused(tmp_path / "none.csv", "no such pin table")


def test_empty_table_is_refused(tmp_path):
    (tmp_path / "pins.csv").write_text("\n")
    refused(tmp_path / "pins.csv", "the pin table is empty")


@pytest.mark.parametrize("column", ["pin", "signal", "cell", "R_pin", "L_pin", "C_pin"])
def test_missing_column_is_refused(tmp_path, column):
    names = HEADER.split(",")
    index = names.index(column)
    rows = [",".join(field for place, field in enumerate(line.split(",")) if place != index)
            for line in ["P1,a,out4ma,0.2,3n,0.5p,,,,", *SUPPLIES]]
    header = ",".join(name for name in names if name != column)
    refused(table(tmp_path, *rows, header=header, supplies=False), f"the pin table has no column {column}$")


def test_pair_columns_may_be_left_out():
    rows = component.read_pins(RING / "ring_pins.csv")
    assert rows


def test_unknown_and_repeated_columns_are_refused(tmp_path):
    refused(table(tmp_path, "P1,a,out4ma,0.2,3n,0.5p,,,,,x", header=HEADER + ",L_Pln"), "the column 'L_Pln' is none of")
    refused(table(tmp_path, "P1,a,out4ma,0.2,3n,0.5p,,,,,0.1", header=HEADER + ",r_pin"),
            "the column R_pin is repeated")


def test_pair_is_read_with_its_tdelays_as_given(tmp_path):
    rows = component.read_pins(table(tmp_path, "P1,a,out4ma,0.2,3n,0.5p,,,,", "P2,b,out4ma,0.2,3n,0.5p,P1,-25p,1e-11,0",
                                     "P3,c,triout16ma,0.2,3n,0.5p,P4,5p,6p,7p", "P4,d,triout16ma,0.2,3n,0.5p,,,,"))
    assert [(row.pin, row.inv_pin, row.delay_texts) for row in rows[:4]] == [
        ("P1", "", ()), ("P2", "P1", ("-25p", "1e-11", "0")), ("P3", "P4", ("5p", "6p", "7p")), ("P4", "", ())]
    assert rows[1].delays == pytest.approx((-25e-12, 1e-11, 0.0))
    assert [(pair.pin, pair.inv_pin, pair.vdiff, pair.delays) for pair in component.pairs(rows)] == [
        ("P2", "P1", "0", ("-25p", "1e-11", "0")), ("P3", "P4", "0", ("5p", "6p", "7p"))]


PAIR = "P1,a,out4ma,0.2,3n,0.5p,P2,5p,5p,5p"


@pytest.mark.parametrize("rows, message", [
    (["P1,a,out4ma,0.2,3n,0.5p,,,5p,", "P2,b,out4ma,0.2,3n,0.5p,,,,"],
     "line 2: tdelay_min is filled, but inv_pin is blank"),
    (["P1,a,out4ma,0.2,3n,0.5p,P2,5p,5p,", "P2,b,out4ma,0.2,3n,0.5p,,,,"],
     "line 2: the pair of P1 and P2 leaves tdelay_max blank"),
    (["P1,a,out4ma,0.2,3n,0.5p,P2,5ps,5p,5p", "P2,b,out4ma,0.2,3n,0.5p,,,,"],
     "line 2: tdelay_typ 5ps is no number with an IBIS scale suffix"),
    (["P1,a,out4ma,0.2,3n,0.5p,P2,5p,1meg,5p", "P2,b,out4ma,0.2,3n,0.5p,,,,"], "line 2: tdelay_min 1meg uses M or meg"),
    (["P1,a,out4ma,0.2,3n,0.5p,P2,5p,5p,1e999", "P2,b,out4ma,0.2,3n,0.5p,,,,"], "line 2: tdelay_max 1e999 is not finite"),
    (["P1,a,out4ma,0.2,3n,0.5p,P23456,5p,5p,5p"], "line 2: inv_pin P23456 is over the 5 characters"),
    ([PAIR], "line 2: the pair of P1 and P2 has no row for P2"),
    (["P1,a,out4ma,0.2,3n,0.5p,P1,5p,5p,5p"], "line 2: the pair of P1 and P1 names one pin twice"),
    ([PAIR, "P2,b,out30ma,0.2,3n,0.5p,,,,"],
     "lines 2 and 3: the pair of P1 and P2 is on the unlike cells sg13g2_IOPadOut4mA and sg13g2_IOPadOut30mA"),
    ([PAIR.replace("out4ma", "in"), "P2,b,in,0.2,3n,0.5p,,,,"],
     "lines 2 and 3: the pair of P1 and P2 is on sg13g2_IOPadIn, whose Model_type is Input; [Diff Pin] makes"),
    ([PAIR.replace("out4ma", "inout30ma"), "P2,b,inout30ma,0.2,3n,0.5p,,,,"],
     "lines 2 and 3: the pair of P1 and P2 is on sg13g2_IOPadInOut30mA, whose Model_type is I/O"),
    (["P1,a,out4ma,0.2,3n,0.5p,S1,5p,5p,5p"],
     "lines 2 and 3: the pair of P1 and S1 is on sg13g2_iopadout4ma and POWER; a pair is two pins of one Output"),
    ([PAIR, "P2,b,out4ma,0.2,3n,0.5p,,,,", "P3,c,out4ma,0.2,3n,0.5p,P2,5p,5p,5p"],
     "lines 4 and 3: the pin P2 of the pair of P3 and P2 is in the pair of P1 and P2 on line 2 too"),
    ([PAIR, "P2,b,out4ma,0.2,3n,0.5p,P1,5p,5p,5p"],
     "lines 3 and 2: the pin P2 of the pair of P2 and P1 is in the pair of P1 and P2 on line 2 too"),
    (["P3,c,out4ma,0.2,3n,0.5p,P2,5p,5p,5p", PAIR, "P2,b,out4ma,0.2,3n,0.5p,,,,"],
     "lines 3 and 4: the pin P2 of the pair of P1 and P2 is in the pair of P3 and P2 on line 2 too"),
])
def test_bad_pair_is_refused_naming_its_rows(tmp_path, rows, message):
    refused(table(tmp_path, *rows), re.escape(message))


def test_pair_without_its_tdelay_columns_is_refused(tmp_path):
    path = tmp_path / "pins.csv"
    path.write_text("pin,signal,cell,R_pin,L_pin,C_pin,inv_pin\nP1,a,out4ma,0.2,3n,0.5p,P2\nP2,b,out4ma,0.2,3n,0.5p,\n"
                    "S1,iovdd,POWER,0.2,3n,0.5p,\nS2,iovss,GND,0.2,3n,0.5p,\n")
    refused(path, "line 2: the pair of P1 and P2 leaves tdelay_typ blank")


@pytest.mark.parametrize("text, message", [
    ("3.1x", "L_pin 3.1x is no number with an IBIS scale suffix"),
    ("abc", "L_pin abc is no number"),
    ("3.1nH", "L_pin 3.1nH is no number"),
    ("1meg", "L_pin 1meg uses M or meg"),
    ("-3.1n", "L_pin -3.1n is negative"),
    ("1e999", "L_pin 1e999 is not finite"),
    ("inf", "L_pin inf is no number"),
    ("nan", "L_pin nan is no number"),
    ("", "L_pin is blank"),
])
def test_garbled_negative_or_infinite_value_is_refused(tmp_path, text, message):
    refused(table(tmp_path, f"P1,a,out4ma,0.2,{text},0.5p,,,,"), f"line 2: {re.escape(message)}")


def test_repeated_pin_names_both_lines(tmp_path):
    refused(table(tmp_path, "P1,a,out4ma,0.2,3n,0.5p,,,,", "P1,b,out4ma,0.2,3n,0.5p,,,,"),
            "line 3: the pin P1 is repeated from line 2")


def test_signal_on_two_pins_is_refused(tmp_path):
    refused(table(tmp_path, "P1,a,out4ma,0.2,3n,0.5p,,,,", "P2,a,in,0.2,3n,0.5p,,,,"),
            "line 3: the signal a is on the pin of line 2 too")


@pytest.mark.parametrize("field, good, bad, message", [
    ("pin", "P2345", "P23456", "the pin name P23456 is over the 5 characters of IBIS 5.0"),
    ("signal", "s" * 40, "s" * 41, f"the signal {'s' * 41} is over the 40 characters of IBIS 5.0"),
    ("R_pin", "0.2500000", "0.25000000", "R_pin 0.25000000 is over the 9 characters of IBIS 5.0"),
    ("L_pin", "3.100000n", "3.1000000n", "L_pin 3.1000000n is over the 9 characters of IBIS 5.0"),
    ("C_pin", "0.600000p", "0.6000000p", "C_pin 0.6000000p is over the 9 characters of IBIS 5.0"),
])
def test_field_just_past_its_length_is_refused(tmp_path, field, good, bad, message):
    fields = dict(zip(HEADER.split(","), ["P1", "a", "out4ma", "0.25", "3.1n", "0.6p", "", "", "", ""]))
    fields[field] = good
    assert len(component.read_pins(table(tmp_path, ",".join(fields.values())))) == 3
    fields[field] = bad
    refused(table(tmp_path, ",".join(fields.values())), f"line 2: {re.escape(message)}")


@pytest.mark.parametrize("cell, signal, message", [
    ("sg13g2_IOPadNoSuch", "a", "unknown cell sg13g2_IOPadNoSuch"),
    ("POWER", "iovss", "a POWER pin's signal is its net, iovdd or vdd, not iovss"),
    ("GND", "vdd", "a GND pin's signal is its net, iovss or vss, not vdd"),
    ("POWER", "vcc", "a POWER pin's signal is its net, iovdd or vdd, not vcc"),
    ("sg13g2_IOPadIOVdd", "iovdd", "the supply pad sg13g2_IOPadIOVdd is written as POWER with the signal iovdd"),
])
def test_unknown_cell_or_wrong_supply_is_refused(tmp_path, kit, cell, signal, message):
    refused(table(tmp_path, "P1,a,out4ma,0.2,3n,0.5p,,,,", f"P2,{signal},{cell},0.2,3n,0.5p,,,,"),
            f"line 3: {re.escape(message)}", kit)


def without_in(monkeypatch):
    """Take the In pad out of the cell table, as a pad cell of the kit that the table lacks."""
    monkeypatch.setattr(kits, "CELLS", {name: cell for name, cell in kits.CELLS.items() if name != "sg13g2_IOPadIn"})


def test_kit_lists_its_fifteen_pad_cells(kit):
    cells = kit.pad_cells()
    assert len(cells) == 15 and set(kits.SUPPLY_PADS) < set(cells) and set(kits.CELLS) < set(cells)


@pytest.mark.parametrize("name", ["sg13g2_IOPadIn", "in", "SG13G2_IOPADIN"])
def test_pad_cell_of_the_kit_without_a_model_is_refused(tmp_path, kit, monkeypatch, name):
    without_in(monkeypatch)
    refused(table(tmp_path, "P1,a,out4ma,0.2,3n,0.5p,,,,", f"P2,b,{name},0.2,3n,0.5p,,,,"),
            "line 3: sg13g2_IOPadIn is a cell that the build has no model for; the cells modelled here are "
            "sg13g2_IOPadOut4mA, ", kit)


def test_unknown_cell_of_no_kit_is_refused_as_unknown(tmp_path, kit):
    refused(table(tmp_path, "P1,a,out4ma,0.2,3n,0.5p,,,,", "P2,b,sg13g2_IOPadIn2,0.2,3n,0.5p,,,,"),
            "line 3: unknown cell sg13g2_IOPadIn2: ", kit)


def test_supply_words_in_lower_case_are_taken(tmp_path):
    rows = component.read_pins(table(tmp_path, "P1,a,out4ma,0.2,3n,0.5p,,,,", "P2,vdd,power,0.2,3n,0.5p,,,,",
                                     "P3,x,nc,0.2,3n,0.5p,,,,"))
    assert [row.model for row in rows] == ["sg13g2_iopadout4ma", "POWER", "NC", "POWER", "GND"]


@pytest.mark.parametrize("rows, message", [
    (["S1,iovdd,POWER,0.2,3n,0.5p,,,,", "S2,iovss,GND,0.2,3n,0.5p,,,,"], "has no pin of a pad cell"),
    (["P1,a,out4ma,0.2,3n,0.5p,,,,", "S1,iovdd,POWER,0.2,3n,0.5p,,,,"], "has no GND pin on iovss"),
    (["P1,a,out4ma,0.2,3n,0.5p,,,,", "S2,iovss,GND,0.2,3n,0.5p,,,,"], "has no POWER pin on iovdd"),
])
def test_table_without_pads_or_io_supplies_is_refused(tmp_path, rows, message):
    refused(table(tmp_path, *rows, supplies=False), message)


def test_wrong_field_count_and_foreign_bytes_are_refused(tmp_path):
    refused(table(tmp_path, "P1,a,out4ma,0.2,3n,0.5p"), "line 2: 6 fields, where the header has 10")
    path = table(tmp_path, "P1,\u00e4,out4ma,0.2,3n,0.5p,,,,")
    refused(path, "the pin table is not 7-bit ASCII")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_package_is_the_mean_least_and_greatest_of_the_pad_pins(tmp_path, order):
    pads = ["P1,a,out4ma,0.1,1n,0.3p,,,,", "P2,b,in,0.4,4n,0.9p,,,,", "P3,c,out30ma,0.25,2.5n,0.6p,,,,"]
    rows = component.read_pins(table(tmp_path, *(pads[index] for index in order), "P9,x,NC,9,9n,9p,,,,"))
    found = component.package(rows)
    assert found["R_pkg"] == pytest.approx((0.25, 0.1, 0.4))
    assert found["L_pkg"] == pytest.approx((2.5e-9, 1e-9, 4e-9))
    assert found["C_pkg"] == pytest.approx((0.6e-12, 0.3e-12, 0.9e-12))


def test_mapping_ties_pads_to_the_io_rails_and_supplies_to_their_nets():
    rows = component.read_pins(RING / "ring_pins.csv")
    found = dict(component.mapping(rows))
    assert found["A1"] == ("iovss", "iovdd", "iovss", "iovdd")
    assert found["A3"] == ("NC", "iovdd") and found["A4"] == ("iovss", "NC")
    assert found["B3"] == ("NC", "vdd") and found["B4"] == ("vss", "NC")
    assert found["C3"] == ("NC", "NC")


@pytest.mark.parametrize("entry, names", [
    ({"bits": [2, 3, 4, 5], "offset": 1}, ["x[1]", "x[2]", "x[3]", "x[4]"]),
    ({"bits": [6, 7], "upto": 1}, ["x[1]", "x[0]"]),
    ({"bits": [6, 7, 8], "offset": 2, "upto": 1}, ["x[4]", "x[3]", "x[2]"]),
    ({"bits": [9]}, ["x"]),
    ({"bits": [9], "offset": 3}, ["x[3]"]),
])
def test_port_bits_are_named_by_offset_and_upto(entry, names):
    found = component.port_bits({"ports": {"x": {"direction": "inout", **entry}}})
    assert [found[bit] for bit in entry["bits"]] == names


def chip(kit, path, top):
    return component.chip_pads(component.yosys_netlist(path, top, kit), path)


def test_ring_chip_gives_each_pad_its_port_bit(kit):
    pads, supplies = chip(kit, RING / "ring_chip.v", "ring_chip")
    assert {name: pad.cell for name, pad in pads.items()} == {
        "dout[1]": "sg13g2_IOPadOut4mA", "dout[2]": "sg13g2_IOPadOut30mA", "tout[0]": "sg13g2_IOPadTriOut16mA",
        "tout[1]": "sg13g2_IOPadOut16mA", "io": "sg13g2_IOPadInOut30mA", "din": "sg13g2_IOPadIn"}
    assert pads["tout[0]"].instance == "tout0_pad"
    assert supplies == {"iovdd": ["iovdd_pad"], "iovss": ["iovss_pad"], "vdd": ["vdd_pad"], "vss": ["vss_pad"]}


def test_sample_chip_matches_its_pin_table_pad_by_pad(kit):
    module = component.yosys_netlist(RING / "sample_chip.v", "sample_chip", kit)
    bits = component.port_bits(module)
    table_rows = [line.split(",") for line in (RING / "sample_pins.csv").read_text().splitlines()[1:]]
    cells = {signal: cell for _, signal, cell, *_ in table_rows}
    instances = {bits[entry["connections"]["pad"][0]]: entry["type"] for entry in module["cells"].values()
                 if "pad" in entry["connections"]}
    assert instances == {signal: cell for signal, cell in cells.items() if cell.startswith("sg13g2_")}
    supplies = [entry["type"] for entry in module["cells"].values() if entry["type"] in kits.SUPPLY_PADS]
    for pad, (net, model) in kits.SUPPLY_PADS.items():
        assert supplies.count(pad) == sum(1 for _, signal, cell, *_ in table_rows if (signal, cell) == (net, model))


def test_sample_holds_every_pad_of_the_kit_both_bus_orders_and_a_no_connect(kit):
    kit_pads = set(re.findall(r"^module (sg13g2_IOPad\w+)", kit.verilog.read_text(), re.M))
    text = (RING / "sample_pins.csv").read_text()
    named = set(re.findall(r",(sg13g2_IOPad\w+),", text)) | {pad for pad, (net, model) in kits.SUPPLY_PADS.items()
                                                             if f",{net},{model}," in text}
    assert len(kit_pads) == 15 and named == kit_pads
    assert ",NC," in text
    verilog = (RING / "sample_chip.v").read_text()
    assert re.search(r"\[5:1\] dout", verilog) and re.search(r"\[0:2\] tout", verilog)


SAMPLE_CELLS = sorted(set(re.findall(r",(sg13g2_IOPad\w+),", (RING / "sample_pins.csv").read_text())))
LACKED = [cell for cell in SAMPLE_CELLS if cell not in kits.CELLS]


@pytest.mark.xfail(bool(LACKED), strict=True, raises=component.ComponentError,
                   reason=f"the cell table lacks {', '.join(LACKED)} of the sample, which the pin table refuses as "
                          "cells that the build has no model for")
def test_sample_table_matches_its_chip(kit):
    rows = component.read_pins(RING / "sample_pins.csv", kit)
    pads, supplies = chip(kit, RING / "sample_chip.v", "sample_chip")
    component.match_chip(rows, pads, supplies, "sample_pins.csv", "sample_chip.v")
    assert len(rows) == 32 and {row.cell.name for row in rows if row.signal_pin} == set(SAMPLE_CELLS)
    assert component.package(rows)["L_pkg"] == pytest.approx((52.9e-9 / 17, 2.5e-9, 3.7e-9))


def test_sample_largest_package_is_its_first_pin():
    lines = (RING / "sample_pins.csv").read_text().splitlines()[1:]
    inductances = [float(line.split(",")[4].rstrip("n")) for line in lines]
    assert inductances.index(max(inductances)) == 0


def ring_rows(**changes):
    rows = component.read_pins(RING / "ring_pins.csv")
    return [row for row in rows if row.pin not in changes.get("drop", ())]


def test_ring_table_matches_its_chip(kit):
    pads, supplies = chip(kit, RING / "ring_chip.v", "ring_chip")
    component.match_chip(ring_rows(), pads, supplies, "ring_pins.csv", "ring_chip.v")


def test_pad_without_a_pin_names_its_instance(kit):
    pads, supplies = chip(kit, RING / "ring_chip.v", "ring_chip")
    with pytest.raises(component.ComponentError, match=re.escape(
            "ring_chip.v: the pad instance din_pad (sg13g2_IOPadIn) on din has no pin in ring_pins.csv")):
        component.match_chip(ring_rows(drop=("C2",)), pads, supplies, "ring_pins.csv", "ring_chip.v")


def test_pin_without_a_pad_names_its_row(kit, tmp_path):
    pads, supplies = chip(kit, RING / "ring_chip.v", "ring_chip")
    path = tmp_path / "pins.csv"
    path.write_text((RING / "ring_pins.csv").read_text() + "C4,dout[3],sg13g2_IOPadOut4mA,0.2,3n,0.5p,,,,\n")
    with pytest.raises(component.ComponentError, match=re.escape(
            "line 13: the pin C4's signal dout[3] reaches no pad of ring_chip.v")):
        component.match_chip(component.read_pins(path), pads, supplies, path, "ring_chip.v")


def test_pin_whose_cell_is_not_its_pad_names_both(kit, tmp_path):
    pads, supplies = chip(kit, RING / "ring_chip.v", "ring_chip")
    path = tmp_path / "pins.csv"
    path.write_text((RING / "ring_pins.csv").read_text().replace("tout[1],sg13g2_IOPadOut16mA",
                                                                  "tout[1],sg13g2_IOPadOut30mA"))
    with pytest.raises(component.ComponentError, match=re.escape(
            "the pin B2 names sg13g2_IOPadOut30mA, but the pad of tout[1] in ring_chip.v is tout1_pad, a "
            "sg13g2_IOPadOut16mA")):
        component.match_chip(component.read_pins(path), pads, supplies, path, "ring_chip.v")


def test_supply_pins_must_match_the_supply_pads(kit, tmp_path):
    pads, supplies = chip(kit, RING / "ring_chip.v", "ring_chip")
    with pytest.raises(component.ComponentError, match=re.escape(
            "ring_chip.v has 1 vss pads (vss_pad) and ring_pins.csv 0 vss pins (none)")):
        component.match_chip(ring_rows(drop=("B4",)), pads, supplies, "ring_pins.csv", "ring_chip.v")


def variant(tmp_path, old, new):
    path = tmp_path / "chip.v"
    text = (RING / "ring_chip.v").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    (".pad(din)", ".pad(din_core)", "the pad instance din_pad (sg13g2_IOPadIn) has its pad pin on no bit of a "
                                    "top-level port"),
    (".pad(din)", ".pad(io)", "the pad instances din_pad and io_pad are both on io"),
    (".pad(din)", ".pad()", "the pad instance din_pad (sg13g2_IOPadIn) has its pad pin on no bit"),
    ("sg13g2_IOPadIn din_pad", "sg13g2_IOPadNoSuch din_pad", "Yosys refuses it: ERROR: Module `\\sg13g2_IOPadNoSuch'"),
    ("endmodule", "", "Yosys refuses it: "),
])
def test_chip_that_yosys_or_the_pad_rules_refuse_names_the_file(kit, tmp_path, old, new, message):
    path = variant(tmp_path, old, new)
    with pytest.raises(component.ComponentError, match=f"^{re.escape(f'{path}: {message}')}"):
        chip(kit, path, "ring_chip")


def test_pad_instance_of_a_cell_without_a_model_is_refused(kit, monkeypatch):
    without_in(monkeypatch)
    with pytest.raises(component.ComponentError, match=re.escape(
            f"{RING / 'ring_chip.v'}: the pad instance din_pad: sg13g2_IOPadIn is a cell that the build has no model "
            "for")):
        chip(kit, RING / "ring_chip.v", "ring_chip")


def test_yosys_runs_with_tmpdir_at_tmp(kit, monkeypatch):
    calls = []
    run = component.subprocess.run

    def spy(*arguments, **options):
        calls.append(options["env"]["TMPDIR"])
        return run(*arguments, **options)

    monkeypatch.setenv("TMPDIR", str(Path("/tmp") / ("long" * 40)))
    monkeypatch.setattr(component.subprocess, "run", spy)
    assert chip(kit, RING / "ring_chip.v", "ring_chip")[0]
    assert calls == ["/tmp"]


def test_missing_top_module_missing_file_and_missing_yosys_are_refused(kit, tmp_path, monkeypatch):
    with pytest.raises(component.ComponentError, match="Yosys refuses it: ERROR"):
        chip(kit, RING / "ring_chip.v", "no_chip")
    with pytest.raises(component.ComponentError, match="no such Verilog file"):
        chip(kit, tmp_path / "none.v", "ring_chip")
    monkeypatch.setattr(component.shutil, "which", lambda name: None)
    with pytest.raises(component.ComponentError, match="yosys not found on PATH"):
        chip(kit, RING / "ring_chip.v", "ring_chip")


def ring_component(build, kit, **options):
    return component.component_text(RING / "ring_pins.csv", "ring_chip", "inbisfit sample", build,
                                    RING / "ring_chip.v", "ring_chip", kit=kit, **options)


def test_ring_component_passes_both_readers_with_every_model_as_the_build_wrote_it(build, kit):
    name, text = ring_component(build, kit)
    assert name == "ring_chip.ibs"
    assert check.check_text(text, name) == [] and check.peer_messages(text) == []
    ibis, _ = parse.read_text(text)
    assert [model.name for model in ibis.models] == [
        "sg13g2_iopadout4ma", "sg13g2_iopadout30ma", "sg13g2_iopadtriout16ma", "sg13g2_iopadout16ma",
        "sg13g2_iopadinout30ma", "sg13g2_iopadin"]
    for model in ibis.models:
        _, _, section = read.model_parts((build / "models" / f"{model.name}.ibs").read_text())
        assert "\n".join(section) in text
    assert [(pin.name, pin.signal, pin.model, pin.values) for pin in ibis.pins][:2] == [
        ("A1", "dout[1]", "sg13g2_iopadout4ma", (0.31, 4.2e-9, 0.72e-12)),
        ("A2", "dout[2]", "sg13g2_iopadout30ma", (0.18, 2.6e-9, 0.45e-12))]
    assert ibis.package["L_pkg"][:3] == pytest.approx((3.21667e-9, 2.2e-9, 4.2e-9))
    assert [(row.pin, row.buses) for row in ibis.mapping][:4] == [
        ("A1", ("iovss", "iovdd", "iovss", "iovdd")), ("A2", ("iovss", "iovdd", "iovss", "iovdd")),
        ("A3", ("NC", "iovdd")), ("A4", ("iovss", "NC"))]
    notes = " ".join(text.split("[Notes]")[1].split("[Disclaimer]")[0].split())
    assert "The package values of [Package] and [Pin] are those of the pin table ring_pins.csv, given by the " \
           "user and not measured." in notes
    assert "Package parasitics are not modelled yet" not in notes
    assert "Made by: inbisfit component ring_pins.csv --name ring_chip --manufacturer 'inbisfit sample' " \
           "--verilog ring_chip.v --top ring_chip" in notes


def test_notes_shared_by_every_model_stand_once_and_the_others_name_their_models():
    merged = component.merged_notes({"a": ["typ: tt.", "one", "Package parasitics are not modelled yet and are "
                                           "zero.", "Made by: inbisfit build a"],
                                     "b": ["typ: tt.", "two", "one", "Made by: inbisfit build b"],
                                     "c": ["typ: tt.", "one"]})
    assert merged == ["typ: tt.", "one", "b: two"]


def test_cell_without_a_model_in_the_build_is_refused(build, kit):
    (build / "models" / "sg13g2_iopadin.ibs").unlink()
    with pytest.raises(component.ComponentError, match=re.escape(
            f"the build in {build} has no model of sg13g2_IOPadIn: inbisfit build sg13g2_IOPadIn --out {build} "
            "writes it")):
        ring_component(build, kit)


class Fit:
    conditions = [None] * 12


class Surrogate:
    """Stands in for a saved surrogate: it predicts each column as the committed model's typ column, moved to the
    condition asked."""

    engine = "ngspice-45"
    fits = {process: Fit() for process in kits.PROCESSES}

    def __init__(self, cell):
        self.model = read.read_model((ROOT / "models" / f"{cell.name.lower()}.ibs").read_text())

    def predict(self, condition, span):
        column = read.column(self.model, "typ", condition)
        if column.rising:
            column.ramp_rise, column.ramp_fall = extract.ramp(column.rising[0]), extract.ramp(column.falling[-1])
        return column


def test_component_at_a_condition_holds_the_model_command_s_models(build, kit, monkeypatch):
    monkeypatch.setattr(request, "load", lambda cell, folder, kit: Surrogate(cell))
    # The stand-in moves the typ tables to each condition, so keep every column at 3.3 V.
    condition = component.Condition(3.3, 85.0, 0.0, (0.0, 100.0))
    name, text = ring_component(build, kit, condition=condition)
    assert name == "ring_chip_3p3v_85c.ibs"
    assert check.check_text(text, name) == [] and check.peer_messages(text) == []
    for cell in ("out4ma", "in", "inout30ma"):
        _, written = request.model_text(kits.cell(cell), build, 3.3, 85.0, 0.0, (0.0, 100.0), kit=kit)
        assert "\n".join(read.model_parts(written)[2]) in text
    assert "[Temperature Range]            85          100            0" in text
    assert "--supply 3.3 --temperature 85 --tolerance 0 --temperature-range 0 100" in " ".join(text.split())


def test_component_at_a_condition_outside_the_domain_is_refused(build, kit, monkeypatch):
    monkeypatch.setattr(request, "load", lambda cell, folder, kit: Surrogate(cell))
    with pytest.raises(request.RequestError, match="the typ column would lie at iovdd 3.7 V"):
        ring_component(build, kit, condition=component.Condition(3.7, 25.0))


def test_component_name_that_is_no_word_or_too_long_is_refused(build, kit):
    with pytest.raises(component.ComponentError, match="is not a word"):
        component.component_text(RING / "ring_pins.csv", "ring chip", "m", build, kit=kit)
    assert component.component_text(RING / "ring_pins.csv", "r" * 36, "m", build, kit=kit)[0] == "r" * 36 + ".ibs"
    with pytest.raises(component.ComponentError, match="is over 40 characters"):
        component.component_text(RING / "ring_pins.csv", "r" * 37, "m", build, kit=kit)


def test_manufacturer_just_past_its_length_is_refused(build, kit):
    assert component.component_text(RING / "ring_pins.csv", "ring", "m" * 40, build, kit=kit)
    with pytest.raises(component.ComponentError, match=r"\[Manufacturer\] must be 1 to 40 characters"):
        component.component_text(RING / "ring_pins.csv", "ring", "m" * 41, build, kit=kit)


def test_signal_that_makes_a_pin_row_too_long_is_refused(build, kit, tmp_path):
    path = tmp_path / "pins.csv"
    path.write_text((RING / "ring_pins.csv").read_text().replace("C2,din,", f"C2,{'d' * 40},"))
    with pytest.raises(component.ComponentError, match="a line is over 80 characters"):
        component.component_text(path, "ring", "m", build, kit=kit)


def command(capsys, *arguments):
    code = cli.main(["component", *map(str, arguments)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_command_writes_the_component_and_prints_its_path(build, kit, capsys):
    code, out, err = command(capsys, RING / "ring_pins.csv", "--name", "ring_chip", "--manufacturer", "m",
                             "--verilog", RING / "ring_chip.v", "--top", "ring_chip", "--build", build)
    assert code == 0
    assert out.strip() == str(build / "components" / "ring_chip.ibs")
    assert check.check_file(build / "components" / "ring_chip.ibs") == []


@pytest.mark.parametrize("arguments, message", [
    (["--supply", "3.3"], "--supply and --temperature go together"),
    (["--tolerance", "3"], "--tolerance needs --supply and --temperature"),
    (["--clip"], "--clip needs --supply and --temperature"),
    (["--temperature-range", "0", "85"], "--temperature-range needs --supply and --temperature"),
    (["--verilog", str(RING / "ring_chip.v")], "--verilog and --top go together"),
])
def test_command_with_incomplete_options_exits_two_and_writes_nothing(build, kit, capsys, arguments, message):
    code, out, err = command(capsys, RING / "ring_pins.csv", "--name", "ring", "--manufacturer", "m", "--build",
                             build, *arguments)
    assert code == 2 and out == ""
    assert err == f"inbisfit: {message}\n"
    assert not (build / "components").exists()


def edited(old, new):
    def edit(text):
        assert old in text, old
        return text.replace(old, new, 1)
    return edit


def without_c_pin(text):
    return "".join(",".join(field for index, field in enumerate(line.split(",")) if index != 5) + "\n"
                   for line in text.splitlines())


def refused_command(capsys, build, pins, *options, verilog=RING / "ring_chip.v"):
    """The message of a component command that must print one line, exit 2 and write nothing."""
    code, out, err = command(capsys, pins, "--name", "ring", "--manufacturer", "m", "--verilog", verilog, "--top",
                             "ring_chip", "--build", build, *options)
    assert code == 2 and out == "" and err.count("\n") == 1, (code, out, err)
    assert not (build / "components").exists()
    return err


@pytest.mark.parametrize("edit, message", [
    (without_c_pin, "pins.csv: the pin table has no column C_pin"),
    (edited("0.31,4.2n", "0.31,4.2x"), "line 2: L_pin 4.2x is no number"),
    (edited("0.31,4.2n", "-0.31,4.2n"), "line 2: R_pin -0.31 is negative"),
    (edited("0.31,4.2n", "0.31,1e999"), "line 2: L_pin 1e999 is not finite"),
    (edited("C3,nc,", "A1,nc,"), "line 12: the pin A1 is repeated from line 2"),
    (edited("C3,nc,", "C34567,nc,"), "line 12: the pin name C34567 is over the 5 characters of IBIS 5.0"),
    (edited("0.31,4.2n", "0.31,4.2000000n"), "line 2: L_pin 4.2000000n is over the 9 characters of IBIS 5.0"),
    (edited("C2,din,", "C2,dout[1],"), "line 11: the signal dout[1] is on the pin of line 2 too"),
    (edited("sg13g2_IOPadIn,", "sg13g2_IOPadNoSuch,"), "line 11: unknown cell sg13g2_IOPadNoSuch"),
    (edited("0.72p,,,,", "0.72p,,,,5p"), "line 2: tdelay_max is filled, but inv_pin is blank"),
    (edited("0.72p,,,,", "0.72p,Z9,5p,5p,5p"), "line 2: the pair of A1 and Z9 has no row for Z9"),
    (edited("0.72p,,,,", "0.72p,A2,5p,5p,5p"),
     "lines 2 and 3: the pair of A1 and A2 is on the unlike cells sg13g2_IOPadOut4mA and sg13g2_IOPadOut30mA"),
    (edited("C3,nc,NC,0.1,1.5n,0.3p,,,,", "C3,nc,sg13g2_IOPadIn,0.1,1.5n,0.3p,C2,0,0,0"),
     "lines 12 and 11: the pair of C3 and C2 is on sg13g2_IOPadIn, whose Model_type is Input"),
    (edited("C3,nc,NC,0.1,1.5n,0.3p,,,,", "C3,nc,sg13g2_IOPadInOut30mA,0.1,1.5n,0.3p,C1,0,0,0"),
     "lines 12 and 10: the pair of C3 and C1 is on sg13g2_IOPadInOut30mA, whose Model_type is I/O"),
    (lambda text: edited("C3,nc,NC,0.1,1.5n,0.3p,,,,", "C3,nc,sg13g2_IOPadAnalog,0.1,1.5n,0.3p,C2,0,0,0")(
        edited("C2,din,sg13g2_IOPadIn,", "C2,din,sg13g2_IOPadAnalog,")(text)),
     "lines 12 and 11: the pair of C3 and C2 is on sg13g2_IOPadAnalog, whose Model_type is Terminator"),
    (lambda text: edited("C3,nc,NC,0.1,1.5n,0.3p,,,,", "C3,nc,sg13g2_IOPadOut4mA,0.1,1.5n,0.3p,A1,0,0,0")(
        edited("0.72p,,,,", "0.72p,C3,0,0,0")(text)),
     "lines 12 and 2: the pin C3 of the pair of C3 and A1 is in the pair of A1 and C3 on line 2 too"),
    (edited("din,sg13g2_IOPadIn", "dnn,sg13g2_IOPadIn"), "line 11: the pin C2's signal dnn reaches no pad"),
    (edited("C2,din,sg13g2_IOPadIn,0.27,3.8n,0.66p,,,,\n", ""),
     "ring_chip.v: the pad instance din_pad (sg13g2_IOPadIn) on din has no pin in"),
])
def test_command_with_a_bad_table_prints_one_line_exits_two_and_writes_nothing(build, kit, capsys, tmp_path, edit,
                                                                              message):
    path = tmp_path / "pins.csv"
    path.write_text(edit((RING / "ring_pins.csv").read_text()))
    assert message in refused_command(capsys, build, path)


def test_command_with_a_good_table_just_inside_each_length_writes_it(build, kit, capsys, tmp_path):
    path = tmp_path / "pins.csv"
    path.write_text((RING / "ring_pins.csv").read_text().replace("C3,nc,", "C3456,nc,").replace(
        "0.31,4.2n", "0.31,4.200000n"))
    code, out, err = command(capsys, path, "--name", "ring", "--manufacturer", "m", "--build", build)
    assert code == 0 and check.check_file(Path(out.strip())) == []


def test_command_without_its_table_is_refused(build, kit, capsys, tmp_path):
    assert "none.csv: no such pin table" in refused_command(capsys, build, tmp_path / "none.csv")


def test_command_without_its_chip_file_is_refused(build, kit, capsys, tmp_path):
    err = refused_command(capsys, build, RING / "ring_pins.csv", verilog=tmp_path / "none.v")
    assert f"{tmp_path / 'none.v'}: no such Verilog file" in err


def test_command_with_a_chip_that_yosys_refuses_is_refused(build, kit, capsys, tmp_path):
    path = variant(tmp_path, "endmodule", "")
    assert f"{path}: Yosys refuses it: " in refused_command(capsys, build, RING / "ring_pins.csv", verilog=path)


def test_command_with_a_cell_that_the_build_lacks_is_refused(build, kit, capsys):
    (build / "models" / "sg13g2_iopadout30ma.ibs").unlink()
    assert "the build in" in refused_command(capsys, build, RING / "ring_pins.csv")


def test_command_with_a_cell_that_the_cell_table_lacks_is_refused(build, kit, capsys, monkeypatch):
    without_in(monkeypatch)
    err = refused_command(capsys, build, RING / "ring_pins.csv")
    assert "line 11: sg13g2_IOPadIn is a cell that the build has no model for" in err


def test_command_at_a_condition_without_a_surrogate_is_refused(build, kit, capsys):
    err = refused_command(capsys, build, RING / "ring_pins.csv", "--supply", "3.3", "--temperature", "25")
    assert "surrogate" in err and "not found: inbisfit build sg13g2_IOPadOut4mA" in err


@pytest.fixture
def ring_text(build, kit):
    return ring_component(build, kit)[1]


def messages(text, old, new, count=1):
    assert text.count(old) >= count, old
    changed = text.replace(old, new, count)
    return [(message.rule, message.text) for message in check.check_text(changed, "ring_chip.ibs")]


@pytest.mark.parametrize("old, new, expected", [
    ("B2    tout[1]", "A1    tout[1]", ("pin", "the pin A1 is repeated from line")),
    ("0.31  4.2n  0.72p", "0.31  NA    0.72p", ("pin", "the pin A1 gives some of R_pin, L_pin and C_pin")),
    ("0.31  4.2n  0.72p", "NA    NA    NA", ("pin", "the pin A2 gives all of R_pin, L_pin and C_pin, where the first "
                                                  "pin A1 gives none")),
    ("0.31  4.2n", "-0.31 4.2n", ("pin", "R_pin of the pin A1 is -0.31, below 0")),
    ("0.31  4.2n  0.72p", "0.31  4.2n  7.2000e-13", ("columns", "the C_pin entry 7.2000e-13 is over 9 characters")),
    ("0.31  4.2n  0.72p", "0.31  4.2n  7.200e-13", None),
    ("[Component]     ring_chip", "[Component]     " + "c" * 41, ("columns", f"[Component] {'c' * 41} is over 40")),
    ("[Component]     ring_chip", "[Component]     " + "c" * 40, None),
])
def test_checker_pin_rules_with_a_case_just_past_each_limit(ring_text, old, new, expected):
    found = messages(ring_text, old, new)
    if expected is None:
        assert found == []
    else:
        assert any(rule == expected[0] and text.startswith(expected[1]) for rule, text in found), found


def length_messages(text, old, new):
    """The checker's column messages on the text with each of old replaced by the same place of new."""
    for before, after in zip(old, new):
        assert text.count(before) == 1, before
        text = text.replace(before, after)
    return [message.text for message in check.check_text(text, "ring_chip.ibs") if message.rule == "columns"]


def model_named(name):
    return ("[Model]         " + name + "\n", f"din         {name} ")


@pytest.mark.parametrize("old, inside, past, expected", [
    ("C2    din ", "C2345 din ", "C2345X din ", "the pin name C2345X is over 5 characters"),
    ("C2            iovss", "C2345         iovss", "C2345X        iovss", "the pin name C2345X is over 5 characters"),
    ("din         sg13g2_iopadin ", "d" * 40 + " sg13g2_iopadin ", "d" * 41 + " sg13g2_iopadin ",
     f"the signal name {'d' * 41} is over 40 characters"),
    (model_named("sg13g2_iopadin"), model_named("m" * 40), model_named("m" * 41),
     f"the model name {'m' * 41} is over 40 characters"),
    ("0.27  3.8n", "0.2700000 3.8n", "0.27000000 3.8n", "the R_pin entry 0.27000000 is over 9 characters"),
    ("0.27  3.8n", "0.27  3.800000n", "0.27  3.8000000n", "the L_pin entry 3.8000000n is over 9 characters"),
    ("[Manufacturer]  inbisfit sample", "[Manufacturer]  " + "m" * 40, "[Manufacturer]  " + "m" * 41,
     f"[Manufacturer] {'m' * 41} is over 40 characters"),
])
def test_checker_field_just_inside_and_just_past_its_length(ring_text, old, inside, past, expected):
    old, inside, past = ((words,) if isinstance(words, str) else words for words in (old, inside, past))
    assert length_messages(ring_text, old, inside) == []
    assert set(length_messages(ring_text, old, past)) == {expected}


@pytest.mark.parametrize("row, expected", [
    ("R_pkg                        230m         150m         310m", None),
    ("R_pkg                        230m         240m         310m", "the min R_pkg 0.24 lies above the typ 0.23"),
    ("R_pkg                        230m         150m         220m", "the typ R_pkg 0.23 lies above the max 0.22"),
    ("R_pkg                        230m          NA          220m", "the typ R_pkg 0.23 lies above the max 0.22"),
    ("R_pkg                        230m         240m          NA", "the min R_pkg 0.24 lies above the typ 0.23"),
    ("R_pkg                       -230m        -240m         310m", "the typ R_pkg is -0.23, below 0"),
])
def test_checker_package_order_in_both_senses(ring_text, row, expected):
    found = messages(ring_text, "R_pkg                        230m         150m         310m", row)
    texts = [text for rule, text in found if rule == "package"]
    assert texts == [] if expected is None else expected in texts


def remapped(text, pin, *words):
    """The text with the [Pin Mapping] row of pin replaced by words, or left out without words."""
    head, mapping = text.split("[Pin Mapping]")
    section, rest = mapping.split("\n\n", 1)
    rows = [row if row.split()[0] != pin else " ".join(words) for row in section.split("\n")[1:]]
    return "\n\n".join(["[Pin Mapping]".join([head, "\n".join([section.split("\n")[0], *filter(None, rows)])]),
                         rest])


def mapping_messages(text):
    return [message.text for message in check.check_text(text, "ring_chip.ibs") if message.rule == "pin_mapping"]


def test_peer_reader_skips_pin_mapping_so_only_the_checker_sees_a_garbled_row(ring_text):
    garbled = remapped(ring_text, "A1", "A1", "iovss", "no", "such", "buses", "here")
    assert check.peer_messages(garbled) == []
    assert mapping_messages(garbled)


def test_remapped_row_as_written_passes(ring_text):
    assert mapping_messages(remapped(ring_text, "A1", "A1", "iovss", "iovdd", "iovss", "iovdd")) == []


@pytest.mark.parametrize("pin, words, expected", [
    ("A1", ("A1", "ground", "iovdd", "iovss", "iovdd"), "the pulldown_ref bus ground of the pin A1 has no GND pin"),
    ("A1", ("A1", "iovss", "iovdd", "iovss", "vdd2"), "the power_clamp_ref bus vdd2 of the pin A1 has no POWER pin"),
    ("A1", ("A1", "iovss", "iovss", "iovss", "iovdd"), "the pullup_ref bus iovss of the pin A1 has no POWER pin"),
    ("A1", ("A1", "iovss", "iovdd", "vss", "iovdd"), None),
    ("A3", ("A3", "iovdd", "NC"), "the POWER pin A3 must give its bus under pullup_ref alone"),
    ("A4", ("A4", "iovss", "iovss"), "the GND pin A4 must give its bus under pulldown_ref alone"),
    ("C3", ("C9", "NC", "NC"), "[Pin Mapping] names C9, which is no pin of [Pin]"),
    ("C3", ("A1", "NC", "NC"), "the pin A1 is repeated from line"),
    ("C3", (), "the pin C3 has no [Pin Mapping] row"),
])
def test_checker_pin_mapping_rules(ring_text, pin, words, expected):
    found = mapping_messages(remapped(ring_text, pin, *words))
    assert found == [] if expected is None else any(text.startswith(expected) for text in found), found


@pytest.mark.parametrize("length", [15, 16])
def test_checker_bus_label_just_past_fifteen_characters(ring_text, length):
    label = "v" * length
    found = check.check_text(remapped(ring_text, "B3", "B3", "NC", label), "ring_chip.ibs")
    expected = [] if length == 15 else [("columns", f"the bus label {label} is over 15 characters")]
    assert [(message.rule, message.text) for message in found] == expected


def test_checker_places_pin_mapping_between_pin_and_model(ring_text):
    mapping = ring_text[ring_text.index("[Pin Mapping]"):ring_text.index("\n[Model]")]
    moved = ring_text.replace(mapping, "").replace("\n[End]", "\n" + mapping + "\n[End]")
    assert ("keyword", "[Pin Mapping] is out of order, after [Model]") in [
        (message.rule, message.text) for message in check.check_text(moved, "ring_chip.ibs")]


PAIR_ROW = "C3,nc,sg13g2_IOPadOut4mA,0.1,1.5n,0.3p,A1,-25p,10p,1e-11"
DIFF_ROW = "C3         A1      0     -25p       10p        1e-11"


@pytest.fixture
def pair_text(build, kit, tmp_path):
    """The ring component, without its chip, with the pin C3 an Out4mA pad paired with A1."""
    path = tmp_path / "pins.csv"
    path.write_text((RING / "ring_pins.csv").read_text().replace("C3,nc,NC,0.1,1.5n,0.3p,,,,", PAIR_ROW))
    return component.component_text(path, "ring_chip", "m", build, kit=kit)[1]


def test_pair_is_written_in_diff_pin_with_tdelay_as_given_and_passes_both_readers(pair_text):
    section = pair_text[pair_text.index("\n[Diff Pin]"):pair_text.index("\n[Model]")].strip().splitlines()
    assert section == ["[Diff Pin] inv_pin vdiff tdelay_typ tdelay_min tdelay_max", DIFF_ROW]
    assert pair_text.index("\n[Pin Mapping]") < pair_text.index("\n[Diff Pin]") < pair_text.index("\n[Model]")
    assert check.check_text(pair_text, "ring_chip.ibs") == [] and check.peer_messages(pair_text) == []
    ibis, _ = parse.read_text(pair_text)
    (row,) = ibis.diff_pins
    assert (row.pin, row.inv_pin, row.vdiff) == ("C3", "A1", 0.0)
    assert row.delays == pytest.approx((-25e-12, 10e-12, 1e-11))
    assert component.PAIR_NOTE.split(".")[0] in " ".join(pair_text.split())


def test_component_without_pairs_has_no_diff_pin(ring_text):
    assert "[Diff Pin]" not in ring_text


def diff_messages(text, *changes):
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new, 1)
    return [(message.rule, message.text) for message in check.check_text(text, "ring_chip.ibs")]


# the [Pin] rows of C1 and C2 with the other receiver's model
C1_IN = ("sg13g2_iopadinout30ma  0.15", "sg13g2_iopadin         0.15")
C2_INOUT = ("sg13g2_iopadin         0.27", "sg13g2_iopadinout30ma  0.27")


@pytest.mark.parametrize("changes, expected", [
    ([(DIFF_ROW, "C3 A1 0 -25p NA NA")], None),
    ([(DIFF_ROW, "C3 Z9 0 0 0 0")], ("diff_pin", "the pair of C3 and Z9 names Z9, which is no pin of [Pin]")),
    ([(DIFF_ROW, "C3 C3 0 0 0 0")], ("diff_pin", "the pair of C3 and C3 names one pin twice")),
    ([(DIFF_ROW, "C3 A2 0 0 0 0")], ("diff_pin", "the pair of C3 and A2 (pins on lines")),
    ([(DIFF_ROW, "C2 C1 0 0 0 0"), C1_IN],
     ("diff_pin", "the pair of C2 and C1 (pins on lines")),
    ([(DIFF_ROW, "C1 C2 0 0 0 0"), C2_INOUT],
     ("diff_pin", "the pair of C1 and C2 (pins on lines")),
    ([(DIFF_ROW, "A3 B3 0 0 0 0")], ("diff_pin", "the pair of A3 and B3 (pins on lines")),
    ([(DIFF_ROW, "C3 A1 0.1 0 0 0")], ("diff_pin", "the pair of C3 and A1 has vdiff 0.1 V, not 0 V")),
    ([(DIFF_ROW, DIFF_ROW + "\nA1 C3 0 0 0 0")], ("diff_pin", "the pin A1 of the pair of A1 and C3 is in the pair of "
                                                              "line")),
    ([(DIFF_ROW, "C3 A1 0 NA 0 0")], ("na", "tdelay_typ cannot be NA")),
    ([(DIFF_ROW, "C3 A1 0 5ps 0 0")], ("number", "5ps in tdelay_typ is not a number")),
    ([(DIFF_ROW, "C3 A1 0 0 0")], ("columns", "the [Diff Pin] row has 5 columns, not 6")),
    ([("[Diff Pin] inv_pin vdiff", "[Diff Pin] inv_pin vdif")], ("columns", "the [Diff Pin] heading must be")),
])
def test_checker_diff_pin_rules(pair_text, changes, expected):
    found = diff_messages(pair_text, *changes)
    if expected is None:
        assert found == []
    else:
        assert any(rule == expected[0] and text.startswith(expected[1]) for rule, text in found), found


@pytest.mark.parametrize("changes, words", [
    ([(DIFF_ROW, "C3 A2 0 0 0 0")], "is on the unlike models sg13g2_iopadout4ma and sg13g2_iopadout30ma"),
    ([(DIFF_ROW, "C2 C1 0 0 0 0"), C1_IN],
     "is on sg13g2_iopadin, whose Model_type is Input; a pair is two pins of one Output or 3-state model"),
    ([(DIFF_ROW, "C1 C2 0 0 0 0"), C2_INOUT],
     "is on sg13g2_iopadinout30ma, whose Model_type is I/O"),
    ([(DIFF_ROW, "A3 B3 0 0 0 0")], "is on POWER, which is no [Model] of this file"),
])
def test_checker_refuses_a_pair_of_a_receiver_a_supply_or_unlike_models(pair_text, changes, words):
    found = [text for rule, text in diff_messages(pair_text, *changes) if rule == "diff_pin"]
    assert len(found) == 1 and words in found[0], found


def test_checker_places_diff_pin_between_pin_mapping_and_model(pair_text):
    pairs = pair_text[pair_text.index("\n[Diff Pin]") + 1:pair_text.index("\n[Model]")]
    moved = pair_text.replace(pairs, "").replace("\n[End]", "\n" + pairs + "\n[End]")
    assert ("keyword", "[Diff Pin] is out of order, after [Model]") in [
        (message.rule, message.text) for message in check.check_text(moved, "ring_chip.ibs")]


def test_sample_pairs_are_two_out4ma_pins_and_two_out30ma_pins_with_a_tdelay_of_their_own():
    rows = [line.split(",") for line in (RING / "sample_pins.csv").read_text().splitlines()[1:]]
    cells = {row[0]: row[2] for row in rows}
    pairs = [(row[0], row[6], tuple(row[7:])) for row in rows if row[6]]
    assert pairs == [("1", "2", ("0", "0", "0")), ("6", "5", ("-150p", "-200p", "-120p"))]
    assert [(cells[pin], cells[inv_pin]) for pin, inv_pin, _ in pairs] == [
        ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut4mA"), ("sg13g2_IOPadOut30mA", "sg13g2_IOPadOut30mA")]


def test_model_parts_read_back_what_the_writer_wrote():
    source, notes, section = read.model_parts((ROOT / "models" / "sg13g2_iopadin.ibs").read_text())
    assert source.startswith("inbisfit 0.1.0 from ngspice-45 runs of ihp-sg13g2")
    assert notes[0] == "typ: tt, iovdd 3.3 V, vdd 1.2 V, 25 C."
    assert notes[-1].startswith("Made by: inbisfit build")
    assert section[:2] == ["", "[Model]         sg13g2_iopadin"] and section[-1].strip()
    with pytest.raises(read.ReadError, match="the file has 0 models, not one"):
        read.model_parts("[IBIS Ver] 5.0\n[End]\n")


@pytest.mark.parametrize("cell, pins", [("out4ma", ["1", "2"]), ("out30ma", ["5", "6"])])
def test_pair_table_keeps_the_pair_of_the_cell_and_the_supply_rows_as_written(tmp_path, kit, cell, pins):
    path = component.pair_table(RING / "sample_pins.csv", kits.cell(cell), tmp_path / "pair.csv")
    lines = path.read_text().splitlines()
    sample = (RING / "sample_pins.csv").read_text().splitlines()
    assert lines[0] == sample[0] and all(line in sample for line in lines)
    assert [line.split(",")[0] for line in lines[1:] if ",POWER," not in line and ",GND," not in line] == pins
    assert sum(1 for line in sample if ",POWER," in line or ",GND," in line) == len(lines) - 3
    rows = component.read_pins(path, kit)
    assert [(row.pin, row.inv_pin) for row in rows if row.inv_pin] == [(pins[0], pins[1])] if cell == "out4ma" else \
        [(pins[1], pins[0])]


def test_pair_table_without_a_pair_of_the_cell_fails(tmp_path):
    with pytest.raises(component.ComponentError, match="the pin table has no pair on two pins of sg13g2_IOPadOut16mA"):
        component.pair_table(RING / "sample_pins.csv", kits.cell("out16ma"), tmp_path / "pair.csv")
    with pytest.raises(component.ComponentError, match="the pin table can't be read"):
        component.pair_table(tmp_path / "none.csv", kits.cell("out4ma"), tmp_path / "pair.csv")


@pytest.mark.parametrize("cell, pins", [("out4ma", ["1", "2"]), ("out30ma", ["1", "2", "5"]),
                                        ("in", ["1", "2", "26"])])
def test_package_table_keeps_the_largest_package_the_first_pin_of_the_cell_its_pair_and_the_supply_rows(tmp_path, cell,
                                                                                                      pins):
    lines = (RING / "sample_pins.csv").read_text().splitlines()
    path = component.package_table(RING / "sample_pins.csv", kits.cell(cell), tmp_path / "cut.csv")
    kept = path.read_text().splitlines()
    supplies = [line for line in lines[1:] if line.split(",")[2] in ("POWER", "GND")]
    assert kept == [lines[0], *(line for line in lines[1:] if line.split(",")[0] in pins or line in supplies)]
    assert len(supplies) == 14
    rows = component.read_pins(path)
    assert {row.cell.name for row in rows if row.signal_pin} == {kits.cell("out4ma").name, kits.cell(cell).name}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_package_table_takes_the_largest_l_pin_in_any_order_and_the_first_of_equals(tmp_path, order):
    pads = ["P1,a,out4ma,0.1,3.7n,0.3p,,,,", "P2,b,in,0.4,3.8n,0.9p,,,,", "P3,c,out30ma,0.2,3.8n,0.6p,,,,"]
    path = table(tmp_path, *(pads[index] for index in order))
    kept = component.package_table(path, kits.cell("out4ma"), tmp_path / "cut.csv").read_text().splitlines()
    largest = next(pads[index] for index in order if index > 0)
    assert kept[1:] == [line for line in path.read_text().splitlines()[1:] if line in (pads[0], largest, *SUPPLIES)]


@pytest.mark.parametrize("rows, cell, message", [
    (["P1,a,out4ma,0.1,3.7n,0.3p,,,,"], "in", "the pin table has no pin of sg13g2_IOPadIn"),
    (["P1,a,out4ma,0.1,3.7x,0.3p,,,,"], "out4ma", "line 2: L_pin '3.7x' is no finite number"),
    (["P1,a,out4ma,0.1,1e999,0.3p,,,,"], "out4ma", "line 2: L_pin '1e999' is no finite number"),
    (["P1,a,out4ma,0.1,,0.3p,,,,"], "out4ma", "line 2: L_pin '' is no finite number"),
])
def test_package_table_without_the_cell_or_with_a_garbled_l_pin_fails(tmp_path, rows, cell, message):
    with pytest.raises(component.ComponentError, match=re.escape(message)):
        component.package_table(table(tmp_path, *rows), kits.cell(cell), tmp_path / "cut.csv")
    assert not (tmp_path / "cut.csv").exists()


def test_package_table_without_its_file_or_column_fails(tmp_path):
    with pytest.raises(component.ComponentError, match="no such pin table"):
        component.package_table(tmp_path / "none.csv", kits.cell("out4ma"), tmp_path / "cut.csv")
    path = table(tmp_path, "P1,a,out4ma,0.1,3.7n,0.3p,,,,", header=HEADER.replace("L_pin", "Lpin"))
    with pytest.raises(component.ComponentError, match="the pin table has no column L_pin"):
        component.package_table(path, kits.cell("out4ma"), tmp_path / "cut.csv")
    (tmp_path / "empty.csv").write_text("\n")
    with pytest.raises(component.ComponentError, match="the pin table is empty"):
        component.package_table(tmp_path / "empty.csv", kits.cell("out4ma"), tmp_path / "cut.csv")
