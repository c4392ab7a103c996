"""Merging extracted fingers (layout/merge_fingers.py) and finding the pair's sinks in the result."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))

import forced
import harness
import merge_fingers


def merged_devices(text):
    """Each MOSFET line of a netlist by name: nets, model and parameters as numbers."""
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5].startswith("sg13_"):
            values = {k: merge_fingers.value(v, k) for k, v in (w.split("=") for w in words[6:])}
            devices[words[0]] = (words[1:5], words[5], values)
    return devices


def test_parallel_fingers_merge_in_either_orientation():
    text, read, written = merge_fingers.merge((CASES / "fingers.spice").read_text())
    devices = merged_devices(text)
    assert (read, written) == (7, 5)
    nets, model, values = devices["X0"]
    assert nets == ["d1", "g", "s", "vss"] and model == "sg13_lv_nmos"
    # one finger's size, m the count: X1 and X2 (drawn the other way round) joined X0
    assert values["w"] == pytest.approx(2e-6) and values["l"] == pytest.approx(0.13e-6)
    assert values["m"] == 3 and "ng" not in values
    assert "X1" not in devices and "X2" not in devices


def test_other_sizes_and_nets_stay_apart():
    text, _, _ = merge_fingers.merge((CASES / "fingers.spice").read_text())
    devices = merged_devices(text)
    # a longer finger, another drain, another gate, another model
    for name in ("X3", "X4", "X5", "X6"):
        assert "m" not in devices[name][2], name
    source = (CASES / "fingers.spice").read_text().splitlines()
    for line in source:
        if line.split()[0] in ("X3", "X7", "X8", "Cw0", "Rfloat0", ".ends"):
            assert line in text.splitlines(), line


def test_junction_totals_are_kept():
    """m times the merged junctions equals the fingers' sum, with the swapped finger's sides swapped."""
    text, _, _ = merge_fingers.merge((CASES / "fingers.spice").read_text())
    values = merged_devices(text)["X0"][2]
    totals = {"ad": 0.4e-12 + 0.4e-12 + 0.4e-12, "as": 0.7e-12 + 0.4e-12 + 0.7e-12,
              "pd": 2.4e-6 + 2.4e-6 + 2.4e-6, "ps": 4.7e-6 + 2.4e-6 + 4.7e-6}
    for key, total in totals.items():
        assert values["m"] * values[key] == pytest.approx(total, rel=1e-8), key


def test_garbled_line_fails():
    with pytest.raises(merge_fingers.NetlistError, match="line 4"):
        merge_fingers.merge((CASES / "fingers_garbled.spice").read_text())


@pytest.mark.parametrize("line", [
    "X9 d1 g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.13u m=2",
    "X9 d1 g s vss sg13_lv_nmos pd=2.4u as=0.7p ps=4.7u w=2u l=0.13u",
    "X9 d1 g s vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2x l=0.13u",
    "X9 d1 s unknown_device l=5u",
    "L9 d1 s 1n",
    "+ w=2u",
    ".include other.spice",
])
def test_unreadable_lines_fail(line):
    text = (CASES / "fingers.spice").read_text().replace(".ends fingers", line + "\n.ends fingers")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        sys.argv = ["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]
        merge_fingers.main()
    assert not (tmp_path / "out.spice").exists()


def test_pair_probes_find_the_merged_sinks(tmp_path):
    """The sink devices are found by their nets, finger by finger and merged."""
    merged = tmp_path / "core.spice"
    merged.write_text(merge_fingers.merge((CASES / "core_sinks.spice").read_text())[0])
    for netlist, sinks in ((CASES / "core_sinks.spice", {"sink_p": ["x1", "x3"], "sink_m": ["x0", "x2"]}),
                           (merged, {"sink_p": ["x1"], "sink_m": ["x0"]})):
        probes = forced.pair_probes({"netlist": str(netlist)})
        for role, devices in sinks.items():
            assert [p for r, p in probes if r == role] == [
                f"@n.xconverter.xcore.{d}.nsg13_lv_nmos[ids]" for d in devices]
    assert "m=2" in merged.read_text()


def test_pair_probes_fail_without_sinks(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("\n".join(line for line in (CASES / "core_sinks.spice").read_text().splitlines()
                                 if "xpair_vcasc" not in line) + "\n")
    with pytest.raises(harness.BenchError, match="no sink device"):
        forced.pair_probes({"netlist": str(netlist)})
