import re

import pytest

from inbisfit import kit as kits


def transit_times(text):
    return {name.lower(): value for name, value in
            re.findall(r"(?im)^\.model\s+(\w+)\s+d\s*\(.*?\btt\s*=\s*([0-9.eE+-]+)", text)}


def test_diode_copy_zeroes_darea_and_dperim_only(kit, tmp_path):
    original = transit_times((kit.models / "diodes.lib").read_text())
    copy = transit_times(kit.diode_copy(tmp_path).read_text())
    assert float(original["darea"]) == pytest.approx(0.7009e-6)
    assert copy["darea"] == "0" and copy["dperim"] == "0"
    assert copy["dparea"] == original["dparea"] and copy["dpperim"] == original["dpperim"]


def test_diode_copy_takes_another_transit_time(kit, tmp_path):
    zero = kit.diode_copy(tmp_path)
    path = kit.diode_copy(tmp_path, 1e-9)
    copy = transit_times(path.read_text())
    assert (zero.name, path.name) == ("diodes_tt0.lib", "diodes_tt1e-09.lib")
    assert copy["darea"] == "1e-09" and copy["dperim"] == "1e-09"
    assert copy["dparea"] == transit_times(zero.read_text())["dparea"]


def test_kit_transit_time_is_read_from_the_kit(kit):
    assert kit.transit_time() == pytest.approx(0.7009e-6)


def test_diode_copy_fails_when_a_model_is_missing(kit, tmp_path):
    fake = tmp_path / "kit" / "ihp-sg13g2"
    for path in (kit.models / "diodes.lib", kit.models / "cornerMOShv.lib", kit.spiceinit, kit.netlist):
        target = fake / path.relative_to(kit.root)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_bytes(path.read_bytes())
    lib = fake / (kit.models / "diodes.lib").relative_to(kit.root)
    lib.write_text(re.sub(r"(?im)^\.model\s+dperim.*$", "", lib.read_text()))
    with pytest.raises(kits.KitError, match="found 1"):
        kits.Kit(tmp_path / "kit").diode_copy(tmp_path / "out")


def test_core_supply_follows_iovdd():
    assert [kits.core_supply(value) for value in (3.0, 3.3, 3.6)] == pytest.approx([1.08, 1.2, 1.32])


def test_columns_are_the_specification_corners():
    columns = kits.column_conditions()
    assert (columns["typ"].process, columns["typ"].iovdd, columns["typ"].temperature) == ("tt", 3.3, 25.0)
    assert (columns["min"].process, columns["min"].iovdd, columns["min"].temperature) == ("ss", 3.0, 125.0)
    assert (columns["max"].process, columns["max"].iovdd, columns["max"].temperature) == ("ff", 3.6, -40.0)


def test_cell_by_either_name_and_unknown_cell():
    assert kits.cell("out16ma").name == "sg13g2_IOPadOut16mA"
    assert kits.cell("sg13g2_iopadout16ma").name == "sg13g2_IOPadOut16mA"
    with pytest.raises(kits.KitError, match="unknown cell nokit"):
        kits.cell("nokit")


def test_every_output_only_pad_has_a_three_state_twin_in_the_table():
    twins = {cell.short: kits.twin(cell) for cell in kits.CELLS.values() if cell.output and not cell.enable}
    assert {short: twin.short for short, twin in twins.items()} == {
        "out4ma": "triout4ma", "out16ma": "triout16ma", "out30ma": "triout30ma"}
    for twin in twins.values():
        assert kits.CELLS[twin.name] is twin
        assert (twin.model_type, twin.enable, twin.twin) == ("3-state", True, None)
    with pytest.raises(kits.KitError, match="sg13g2_IOPadTriOut4mA has no disabled twin"):
        kits.twin(kits.cell("triout4ma"))


def test_ports_through_an_include(kit, tmp_path):
    top = tmp_path / "cells.spice"
    top.write_text(f'* cells\n.include "{kit.netlist}"\n')
    assert kits.ports(top, "sg13g2_IOPadOut16mA") == ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]
    with pytest.raises(kits.KitError):
        kits.ports(top, "sg13g2_IOPadNokit")


def test_unknown_process_fails():
    with pytest.raises(kits.KitError):
        kits.condition("nokit", 3.3, 25.0)
