"""The sequencer's Icarus bench and the parsing of its log."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sequencer_bench
from harness import BenchError

GOOD = "checks = 482\nconversions = 13\nfailures = 0\nunknown_outputs = 0\n"


def test_bench_passes(tmp_path):
    values = sequencer_bench.run(tmp_path)
    assert values["failures"] == 0
    assert values["unknown_outputs"] == 0
    assert values["conversions"] >= 8


def test_parse_reads_counts():
    text = "mismatch: frame after the falling edge of cycle 5\n" + GOOD.replace("failures = 0", "failures = 12")
    assert sequencer_bench.parse(text) == {"checks": 482, "conversions": 13, "failures": 12, "unknown_outputs": 0}


@pytest.mark.parametrize("text", [
    GOOD.replace("unknown_outputs = 0\n", ""),
    GOOD.replace("failures = 0\n", ""),
    GOOD.replace("failures = 0", "failures = x"),
    GOOD.replace("failures = 0", "failures = -1"),
    GOOD.replace("unknown_outputs = 0", "unknown_outputs = 0.5"),
    GOOD + "failures = 0\n",
    GOOD.replace("checks = 482", "checks = 0"),
    "",
], ids=["no_unknown_line", "no_failures_line", "garbled", "negative", "fraction", "twice", "no_checks", "empty"])
def test_parse_rejects(text):
    with pytest.raises(BenchError):
        sequencer_bench.parse(text)


def test_bench_that_stops_fails(tmp_path):
    """A bench that ends on $fatal (the watchdog's way) fails, even after printing its counts."""
    source = tmp_path / "stops.sv"
    source.write_text('module stops; initial begin $display("checks = 1\\nconversions = 0\\nfailures = 0\\n'
                      'unknown_outputs = 0"); $fatal(1, "watchdog"); end endmodule\n')
    with pytest.raises(BenchError, match="vvp exited"):
        sequencer_bench.run(tmp_path / "run", sources=[source], top="stops")


def test_bench_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(BenchError, match="iverilog failed"):
        sequencer_bench.run(tmp_path / "run", sources=[source], top="broken")
