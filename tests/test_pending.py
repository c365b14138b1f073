import pytest

from inbisfit import pending

LIMITS = """
[[spec]]
name = "out16ma_total_current"
figure = "model_out16ma.total_current_error_pct_of_peak"
max = 2

[[spec]]
name = "out16ma_clamp_extraction"
figure = "model_out16ma.clamp_extraction_error_pct_of_peak"
max = 2
stretch = true

[[spec]]
name = "out4ma_total_current"
figure = "model_out4ma.total_current_error_pct_of_peak"
max = 2
"""
OWN = """
include = "signoff/limits.toml"

[[bench]]
name = "model_out16ma"
command = "true"
"""


@pytest.fixture()
def config(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "own.toml").write_text(OWN)
    return pending.configuration(tmp_path / "signoff" / "own.toml")


def test_row_without_a_bench_may_stand(config):
    assert pending.problems(*config, "sg13g2_io:spec:out4ma_total_current  not built yet\n") == []


def test_row_whose_bench_exists_fails(config):
    found = pending.problems(*config, "sg13g2_io:spec:out16ma_total_current  still open\n")
    assert len(found) == 1 and "model_out16ma" in found[0]


def test_rows_in_either_order(config):
    text = ("sg13g2_io:spec:out4ma_total_current  open\n", "sg13g2_io:spec:out16ma_total_current  open\n")
    assert len(pending.problems(*config, "".join(text))) == 1
    assert len(pending.problems(*config, "".join(reversed(text)))) == 1


def test_stretch_row_with_its_bench_may_stand(config):
    assert pending.problems(*config, "sg13g2_io:spec:out16ma_clamp_extraction  tool: missed, 4.6%\n") == []


def test_item_of_no_row_needs_a_tool_reason(config):
    assert pending.problems(*config, "sg13g2_io:spec:cells_sg13g2_IOPadIn  tool: signoff fails it\n") == []
    assert pending.problems(*config, "sg13g2_io:spec:cells_sg13g2_IOPadIn  not built yet\n")


def test_unknown_row_and_garbled_lines_fail(config):
    assert pending.problems(*config, "sg13g2_io:spec:nokit_row  open\n")
    assert pending.problems(*config, "sg13g2_io:spec:out4ma_total_current\n")
    assert pending.problems(*config, "not a key at all\n")


def test_other_keys_are_the_project_own(config):
    assert pending.problems(*config, "sg13g2_io:faults:clamp_sign  not built yet\n# a comment\n\n") == []


def test_missing_files_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        pending.configuration(tmp_path / "signoff" / "none.toml")
    assert pending.main([str(tmp_path / "x.toml")]) == 2
