import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

PASSING = """\
case lock_200: start
check lock_200_locked: pass after 1930 ns
check lock_200_one_period: pass line delay 5.000 ns, period 5.000 ns
case lock_200: pass
benches/logic/loop_bench.sv:479: $finish called at 4116600189 (1fs)
"""

LIBERTY = """\
library ("small") {
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("Y") { function : "!A"; }
  }
  cell ("sky130_fd_sc_hd__dlxtp_1") {
    latch ("IQ","IQ_N") { data_in : "D"; enable : "GATE"; }
  }
  cell ("sky130_fd_sc_hd__dfrtp_1") {
    ff ("IQ","IQ_N") { next_state : "D"; clocked_on : "CLK"; }
  }
}
"""


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def netlist(*types):
    cells = {f"cell{i}": {"type": name} for i, name in enumerate(types)}
    return {"modules": {"toucan_logic": {"cells": cells}}}


def test_passing_case_has_no_failure():
    assert load_bench().judge_case("lock_200", PASSING) == []


def test_failing_check_is_counted():
    text = PASSING.replace("check lock_200_one_period: pass line delay 5.000 ns",
                           "check lock_200_one_period: FAIL line delay 10.000 ns")
    failures = load_bench().judge_case("lock_200", text)
    assert len(failures) == 1
    assert "one_period" in failures[0]


def test_failing_check_counts_even_when_the_case_says_pass():
    text = PASSING + "check late_check: FAIL after the verdict\n"
    assert len(load_bench().judge_case("lock_200", text)) == 1


def test_assertion_is_counted():
    text = PASSING.replace(
        "case lock_200: pass",
        "assertion no_runt: FAIL at 10711.947 ns: low phase of 0.230 ns\ncase lock_200: pass")
    assert len(load_bench().judge_case("lock_200", text)) == 1


def test_simulator_error_is_counted():
    text = PASSING + "VVP ERROR: %cmp/u operand width mismatch\n"
    assert len(load_bench().judge_case("lock_200", text)) == 1


def test_unfinished_case_fails():
    text = "\n".join(line for line in PASSING.splitlines() if line != "case lock_200: pass")
    failures = load_bench().judge_case("lock_200", text)
    assert any("did not finish" in failure for failure in failures)


def test_case_without_checks_fails():
    text = "case lock_200: start\ncase lock_200: pass\n"
    assert load_bench().judge_case("lock_200", text) != []


def test_case_that_says_fail_without_a_reason_fails():
    text = "case lock_200: start\ncheck a: pass\ncase lock_200: FAIL 1\n"
    assert load_bench().judge_case("lock_200", text) != []


@pytest.mark.parametrize("text", [
    "",
    "check lock_200_locked: pass\ncase lock_200: pass\n",
    PASSING.replace("case lock_200: start", "case lock_200 start"),
    PASSING.replace("check lock_200_locked: pass", "check lock_200_locked passed"),
    PASSING.replace("case lock_200: start", "case lock_240: start"),
    "assertion no_runt: maybe\n" + PASSING,
])
def test_missing_or_garbled_output_raises(text):
    with pytest.raises(ValueError):
        load_bench().judge_case("lock_200", text)


def test_reset_count_is_read():
    bench = load_bench()
    assert bench.reset_unknown_outputs("x\nreset_unknown_outputs = 0\n") == 0
    assert bench.reset_unknown_outputs("reset_unknown_outputs = 3\n") == 3


@pytest.mark.parametrize("text", [
    "",
    "reset_unknown_outputs = \n",
    "reset_unknown_outputs = x\n",
    "reset_unknown_outputs = -1\n",
    "reset_unknown_outputs = 0\nreset_unknown_outputs = 0\n",
])
def test_missing_or_garbled_reset_count_raises(text):
    with pytest.raises(ValueError):
        load_bench().reset_unknown_outputs(text)


def test_liberty_latches_are_found():
    cells, latches = load_bench().liberty_cells(LIBERTY)
    assert cells == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dlxtp_1",
                     "sky130_fd_sc_hd__dfrtp_1"}
    assert latches == {"sky130_fd_sc_hd__dlxtp_1"}


def test_liberty_without_cells_raises():
    with pytest.raises(ValueError):
        load_bench().liberty_cells("library (empty) { }\n")


def test_netlist_of_library_cells_passes():
    bench = load_bench()
    cells, latches = bench.liberty_cells(LIBERTY)
    assert bench.netlist_problems(
        netlist("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1"), cells, latches) == []


def test_netlist_latch_and_foreign_cell_fail():
    bench = load_bench()
    cells, latches = bench.liberty_cells(LIBERTY)
    problems = bench.netlist_problems(
        netlist("sky130_fd_sc_hd__dlxtp_1", "$_DLATCH_P_", "sky130_fd_sc_hd__inv_1"),
        cells, latches)
    assert len(problems) == 2
    assert any("dlxtp_1 is a latch" in problem for problem in problems)
    assert any("$_DLATCH_P_ is not in the library" in problem for problem in problems)


@pytest.mark.parametrize("content", [{}, {"modules": {"toucan_logic": {"cells": {}}}}])
def test_empty_netlist_raises(content):
    bench = load_bench()
    cells, latches = bench.liberty_cells(LIBERTY)
    with pytest.raises(ValueError):
        bench.netlist_problems(content, cells, latches)


def reset_count(tmp_path, rtl):
    bench = load_bench()
    files = bench.rtl_files(rtl)
    image = bench.compile_bench(tmp_path, "reset_test",
                                files + [ROOT / "benches" / "logic" / "reset_test.sv"], {},
                                "reset_test.vvp")
    text = bench.run(["vvp", "-n", image], tmp_path, "reset_test.log")
    return bench.reset_unknown_outputs(text)


def test_reset_test_passes_the_logic(tmp_path):
    assert reset_count(tmp_path, ROOT / "rtl") == 0


def test_reset_test_counts_a_planted_unknown(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    stage = rtl / "toucan_output_stage.sv"
    text = stage.read_text()
    planted = "      spine_run                <= 1'b0;\n"
    assert text.count(planted) == 1
    stage.write_text(text.replace(planted, ""))
    # run, and the selector reset that waits for run to fall
    assert reset_count(tmp_path, rtl) == 2


def test_checker_catches_a_band_change_with_the_spine_live(tmp_path):
    bench = load_bench()
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    stage = rtl / "toucan_output_stage.sv"
    text = stage.read_text()
    # the band bits skip the extra flop, so they move with run instead of a clock after it
    for bit, decode in (("band1", "band != 2'd0"), ("band2", "band == 2'd2")):
        line = f"      loop_{bit}               <= loop_{bit}_early;\n"
        assert text.count(line) == 1
        text = text.replace(line, f"      loop_{bit}               <= ({decode});\n")
    stage.write_text(text)
    sources = bench.rtl_files(rtl) + bench.model_files() + [
        ROOT / "benches" / "logic" / "toucan_logic_checker.sv",
        ROOT / "benches" / "logic" / "loop_bench.sv"]
    image = bench.compile_bench(tmp_path, "loop_bench", sources,
                                {"forced_presets": 1, "forced_band": 2,
                                 "forced_preset_offset": -0.3}, "loop_bench.vvp")
    failures = bench.run_case(tmp_path, image, "harmonic_two_periods")
    assert any("spine_released_first" in failure for failure in failures)
