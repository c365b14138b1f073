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
def files(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "own.toml").write_text(OWN)
    return tmp_path / "signoff"


@pytest.fixture()
def config(files):
    return pending.configuration(files / "own.toml")


def test_configuration_takes_its_name_rows_and_benches(config):
    assert config.name == "own"
    assert set(config.rows) == {"out16ma_total_current", "out16ma_clamp_extraction", "out4ma_total_current"}
    assert config.benches == {"model_out16ma"}


def test_row_without_a_bench_may_stand(config):
    assert pending.problems(config, "own:spec:out4ma_total_current  not built yet\n") == []


def test_row_whose_bench_exists_fails(config):
    found = pending.problems(config, "own:spec:out16ma_total_current  still open\n")
    assert len(found) == 1 and "model_out16ma" in found[0]


def test_rows_in_either_order(config):
    text = ("own:spec:out4ma_total_current  open\n", "own:spec:out16ma_total_current  open\n")
    forward = pending.problems(config, "".join(text))
    backward = pending.problems(config, "".join(reversed(text)))
    assert len(forward) == len(backward) == 1
    assert forward[0].startswith("line 2:") and backward[0].startswith("line 1:")


def test_stretch_row_with_its_bench_passes_this_check(config):
    assert pending.problems(config, "own:spec:out16ma_clamp_extraction  missed at max, 4.6%\n") == []


def test_project_rows_may_stand(config):
    text = ("inbisfit:cell:sg13g2_IOPadIn  not built yet\n"
            "inbisfit:stretch:out16ma_clamp_extraction  missed at max, 4.59% of the clamp peak\n"
            "inbisfit:fault:clamp_sign  not built yet\n"
            "inbisfit:table:surrogate  not built yet\n"
            "inbisfit:study:cost  not built yet\n"
            "inbisfit:release:package_parasitics  next release\n")
    assert pending.problems(config, text) == []


@pytest.mark.parametrize("line, says", [
    ("inbisfit:cell  not built yet", "inbisfit:KIND:NAME"),
    ("inbisfit:cell:*  not built yet", "inbisfit:KIND:NAME"),
    ("inbisfit:*:sg13g2_IOPadIn  not built yet", "inbisfit:KIND:NAME"),
    ("inbisfit:cell:sg13g2_IOPadIn  tool: signoff fails a row", "can't start with 'tool:'"),
    ("inbisfit:wish:sg13g2_IOPadIn  not built yet", "the kind wish, which is none of"),
    ("inbisfit:Cell:sg13g2_IOPadIn  not built yet", "the kind Cell, which is none of"),
    ("own:spec:cells_sg13g2_IOPadIn  tool: signoff fails it", "no row of the specification"),
    ("own:spec:cells_sg13g2_IOPadIn  not built yet", "no row of the specification"),
    ("nokit:spec:out4ma_total_current  not built yet", "names neither"),
])
def test_one_problem(config, line, says):
    found = pending.problems(config, f"{line}\n")
    assert len(found) == 1 and says in found[0]


def test_signoff_checks_and_patterns_are_left_to_signoff(config):
    text = ("own:faults:clamp_sign  the fault is not caught yet\n"
            "own:spec:out4ma_*  not built yet\n"
            "own-dense:spec:out4ma_total_current  not built yet\n"
            "# a comment\n\n")
    assert pending.problems(config, text) == []


def test_unknown_row_and_garbled_lines_fail(config):
    assert pending.problems(config, "own:spec:nokit_row  open\n")
    assert pending.problems(config, "own:spec:out4ma_total_current\n")
    assert pending.problems(config, "own:spec:out4ma_total_current   \n")
    assert pending.problems(config, "not a key at all\n")


def test_listing_puts_tool_rows_apart():
    text = ("own:spec:out4ma_total_current  not built yet\n"
            "own:lock:files  tool: the lock check reads a stale copy\n"
            "inbisfit:cell:sg13g2_IOPadIn  not built yet\n")
    assert pending.listing(text) == [
        "own:spec:out4ma_total_current  not built yet",
        "inbisfit:cell:sg13g2_IOPadIn  not built yet",
        "'tool:' rows, where signoff itself is wrong or can't serve the design: 1",
        "own:lock:files  tool: the lock check reads a stale copy",
    ]


def test_main_lists_and_passes_a_clean_list(files, capsys):
    (files / "pending").write_text("inbisfit:cell:sg13g2_IOPadIn  not built yet\n")
    assert pending.main([str(files / "own.toml"), str(files / "pending"), "--list"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "inbisfit:cell:sg13g2_IOPadIn  not built yet",
        "'tool:' rows, where signoff itself is wrong or can't serve the design: 0",
    ]


def test_main_fails_on_a_problem(files, capsys):
    (files / "pending").write_text("own:spec:out16ma_total_current  still open\n")
    assert pending.main([str(files / "own.toml"), str(files / "pending")]) == 1
    assert "model_out16ma" in capsys.readouterr().err


def test_missing_and_garbled_files_fail(files, tmp_path):
    (files / "pending").write_text("inbisfit:cell:sg13g2_IOPadIn  not built yet\n")
    assert pending.main([str(files / "none.toml"), str(files / "pending")]) == 2
    assert pending.main([str(files / "own.toml"), str(files / "none")]) == 2
    (files / "garbled.toml").write_text("include = [\n")
    assert pending.main([str(files / "garbled.toml"), str(files / "pending")]) == 2
    assert pending.main([str(files / "own.toml")]) == 2
    with pytest.raises(FileNotFoundError):
        pending.configuration(tmp_path / "signoff" / "none.toml")
