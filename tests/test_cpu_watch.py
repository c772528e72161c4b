import pytest

from measure import cpu_watch


def test_stat_line_with_spaces_in_the_name():
    # pid (comm) state ppid ... utime stime are fields 14 and 15 of the line
    fields = ["S"] + ["0"] * 10 + ["250", "50"] + ["0"] * 5
    line = "123 (ng spice) " + " ".join(fields)
    assert cpu_watch.process_cpu(line) == pytest.approx(300 / cpu_watch.TICKS)


def test_run_names():
    root = "q/build/signoff/quatiq"
    assert cpu_watch.run_name(f"{root}/spec/ramp/ss_cold") == ("quatiq", "spec", "ramp", "ss_cold")
    assert cpu_watch.run_name(f"{root}/spec/trim/tt/3") == ("quatiq", "spec", "trim", "tt/3")
    assert cpu_watch.run_name(f"{root}/faults/rail/run/spec/loop/tt") == ("quatiq", "rail", "loop", "tt")
    assert cpu_watch.run_name("q/build/elsewhere") is None


def test_two_configurations_of_one_bench_stay_apart():
    rows = [("q/build/signoff/quatiq/spec/bank_dc/tt", 2.0), ("q/build/signoff/quatiq/spec/ramp/tt", 60.0),
            ("q/build/signoff/tiq_bank/spec/bank_dc/tt", 3.0)]
    benches = cpu_watch.table(rows)
    assert benches["bank_dc"]["cpu_s"] == 2.0
    assert benches["tiq_bank: bank_dc"] == {"runs": 1, "cpu_s": 3.0, "longest_s": 3.0, "where": "tt"}


def test_table_adds_the_processes_of_one_run():
    root = "/b/spec"
    rows = [(f"{root}/trim/tt", 100.0), (f"{root}/trim/tt", 50.0), (f"{root}/trim/ss_cold", 120.0),
            (f"{root}/ramp/tt", 60.0), ("/nowhere", 5.0)]
    benches = cpu_watch.table(rows)
    assert benches["trim"] == {"runs": 2, "cpu_s": 270.0, "longest_s": 150.0, "where": "tt"}
    assert benches["ramp"]["runs"] == 1
    assert len(benches) == 2
