import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import logic

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def read_case(name):
    return (CASES / name).read_text()


def test_clean_resets_read_zero():
    assert logic.reset_unknowns(read_case("logic_reset_clean.log")) == 0


def test_unknowns_are_summed():
    assert logic.reset_unknowns(read_case("logic_reset_unknowns.log")) == 8


def test_bench_cut_short_fails():
    with pytest.raises(logic.LogicError, match="did not reach its end"):
        logic.reset_unknowns(read_case("logic_reset_cut.log"))


def test_garbled_line_fails():
    with pytest.raises(logic.LogicError, match="unparsed line"):
        logic.reset_unknowns(read_case("logic_reset_garbled.log"))


def test_missing_release_fails():
    with pytest.raises(logic.LogicError, match="2 releases read"):
        logic.reset_unknowns(read_case("logic_reset_short.log"))


def test_empty_output_fails():
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns("")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run_icarus("broken", [broken], str(tmp_path))


def test_fatal_bench_fails(tmp_path):
    bench = tmp_path / "fatal.sv"
    bench.write_text("module fatal; initial begin $display(\"end of reset test, 0 releases\"); "
                     "$fatal(1, \"stop\"); end endmodule\n")
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.run_icarus("fatal", [bench], str(tmp_path))


def test_search_reads_no_unknowns(tmp_path):
    assert logic.reset_part(str(tmp_path)) == {"reset_unknowns": 0}


def test_failed_part_prints_no_figure(tmp_path, monkeypatch, capsys):
    def broken(folder):
        raise logic.LogicError("no output")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic, "PARTS", [("reset", broken)])
    assert logic.main() != 0
    assert "=" not in capsys.readouterr().out


def test_without_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, "-m", "measure.logic"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "reset_unknowns" not in result.stdout


SEARCH_LOG = """part /x/model_part_slow_rail.txt at 27.0 C: bracket 15, T8 0.484548 V there, 0.490300 V one code up
check first_search_on_bracket pass
check done_raised pass
halved counts: code 16
check held_start_keeps_code fail
end of search bench, 1 failures
benches/trim_search_model_tb.sv:146: $finish called at 153551000 (1ps)
"""


def test_search_bench_log_gives_failures_bracket_and_halved_code():
    failed, bracket, halved = logic.search_result(SEARCH_LOG)
    assert failed == ["held_start_keeps_code"]
    assert (bracket, halved) == (15, 16)


def test_search_bench_log_with_a_stray_line_fails():
    with pytest.raises(logic.LogicError, match="unparsed line"):
        logic.search_result(SEARCH_LOG.replace("check done_raised pass", "check done_raised maybe"))


def test_search_bench_cut_short_fails():
    with pytest.raises(logic.LogicError, match="did not reach its end"):
        logic.search_result(SEARCH_LOG.split("end of search")[0])
