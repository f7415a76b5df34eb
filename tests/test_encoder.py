"""Tests of the encoder testbench runner"""

import pytest

from seavane import encoder
from seavane.encoder import EncoderError, bench_figures, read_counts, reset_figures

BENCH_LOG = """every word upwards
FAIL word 0000010 (cycle): held 0000010, code 000 over 0 under 1, expected code 1 over 0 under 0
FAIL word 1111110 (cycle): held 1111110, code 110 over 0 under 0, expected code 7 over 1 under 0
checks = 344
failures = 2
"""

RESET_LOG = """reset from time zero, word unknown
UNKNOWN reset from time zero at 1 ns: code xxx over x under x
samples = 24
unknown_samples = 5
unknown_outputs = 5
"""


def test_bench_log_gives_its_counts():
    assert bench_figures(BENCH_LOG) == {"checks": 344, "failures": 2}


def test_clean_bench_log_gives_zero_failures():
    assert bench_figures("checks = 12\nfailures = 0\n") == {"checks": 12, "failures": 0}


def test_bench_without_checks_fails():
    with pytest.raises(EncoderError, match="no checks"):
        bench_figures("checks = 0\nfailures = 0\n")


def test_bench_log_cut_short_fails():
    with pytest.raises(EncoderError, match="no failures"):
        bench_figures("every word upwards\nchecks = 40\n")


def test_failure_count_must_match_the_listed_failures():
    with pytest.raises(EncoderError, match="lists 2"):
        bench_figures(BENCH_LOG.replace("failures = 2", "failures = 0"))


def test_garbled_or_repeated_count_fails():
    with pytest.raises(EncoderError, match="not a count"):
        read_counts("failures = x\n", ["failures"])
    with pytest.raises(EncoderError, match="twice"):
        read_counts("failures = 0\nfailures = 0\n", ["failures"])


def test_reset_log_gives_its_counts():
    assert reset_figures(RESET_LOG)["unknown_outputs"] == 5
    clean = "samples = 24\nunknown_samples = 0\nunknown_outputs = 0\n"
    assert reset_figures(clean)["unknown_outputs"] == 0


def test_reset_log_without_samples_or_result_fails():
    with pytest.raises(EncoderError, match="sampled no output"):
        reset_figures("samples = 0\nunknown_samples = 0\nunknown_outputs = 0\n")
    with pytest.raises(EncoderError, match="no unknown_outputs"):
        reset_figures("samples = 24\nunknown_samples = 0\n")


def test_testbench_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"checks = 1\") end endmodule\n")
    monkeypatch.setitem(encoder.TESTBENCHES, "bench", str(broken))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert encoder.main(["bench"]) == 1


def test_testbench_without_checks_fails(tmp_path, monkeypatch, capsys):
    idle = tmp_path / "idle_tb.sv"
    idle.write_text("module idle_tb;\n  initial begin\n    $display(\"checks = 0\");\n"
                    "    $display(\"failures = 0\");\n    $finish;\n  end\nendmodule\n")
    monkeypatch.setitem(encoder.TESTBENCHES, "bench", str(idle))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert encoder.main(["bench"]) == 1
    assert "failures =" not in capsys.readouterr().out
