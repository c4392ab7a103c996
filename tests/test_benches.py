"""Bench code that runs no simulator: the stage-curve plans, the reading of the pair output at
the sampling instants, and the settled state that every run starts from."""

import sys
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import forced
import harness
import stage

PLANS = {"conversion": forced.CONVERSION, "gain": forced.GAIN, "ripple": forced.RIPPLE}


def nominal_outputs(folder, points, gain=1.85):
    """A wrdata table whose pair output holds the nominal residue of each amplify phase over
    the whole clock cycle of that phase (track, pre-decision, then one cycle per phase)."""
    times, values = [0.0], [0.0]
    cycle, residues = 0, iter(nominal_residues(points, gain))
    for x, *chain in points:
        cycle += 2
        for _ in chain:
            r = next(residues)
            times += [harness.edge(cycle) + 1e-9, harness.edge(cycle + 1) - 0.1e-9]
            values += [r, r]
            cycle += 1
    times.append(harness.edge(cycle + 1))
    values.append(0.0)
    out = np.array(values)
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "outputs.txt", np.column_stack([times, 0.7 + out / 2, times, 0.7 - out / 2]))
    return folder


def nominal_residues(points, gain):
    residues = []
    for x, *chain in points:
        r = x
        for d in chain:
            r = gain / 1.85 * forced.nominal_stage(r, d)
            residues.append(r)
    return residues


STAGES = {"nominal": forced.nominal_stage,
          **{f"gain {g}, ratio {r}": forced.corner_stage(g, r) for g, r in forced.CORNERS}}


@pytest.mark.parametrize("stage_name", sorted(STAGES))
@pytest.mark.parametrize("name", sorted(PLANS))
def test_plan_fills_every_curve_it_fits(name, stage_name):
    """Every fitted curve gets the samples its fit needs on the nominal stage and at every
    corner (at a crossed corner the conversion plan once left 5 of 6), and with corner_ends
    a sample in the first and last bin of each target."""
    plan = PLANS[name]
    function = STAGES[stage_name]
    points = forced.plan(plan)
    counts, ends = Counter(), Counter()
    for x, *chain in points:
        r = x
        for k, d in enumerate(chain, start=1):
            key = (forced.bank_of_phase(k), d)
            if key in plan.fits and plan.fits[key][0] <= r <= plan.fits[key][1]:
                counts[key] += 1
            if key in plan.targets:
                low, high, count, _ = plan.targets[key]
                limits = forced.edges(low, high, count, key in plan.dense_ends)
                ends[key, "first"] += int(limits[0] <= r <= limits[1])
                ends[key, "last"] += int(limits[-2] <= r <= limits[-1])
            r = function(r, d)
    for key in plan.fits:
        need = stage.min_points(key, plan.degrees)
        assert counts[key] >= need, f"{name}, {stage_name}: curve {key} gets {counts[key]} of {need} samples"
    if plan.corner_ends or stage_name == "nominal":
        for key in plan.targets:
            for end in ("first", "last"):
                assert ends[key, end] > 0, f"{name}, {stage_name}: no sample in the {end} bin of {key}"
    for start in plan.starts:
        assert any(p[:len(start)] == start for p in points), f"{name}: start {start} missing"


@pytest.mark.parametrize("name", sorted(PLANS))
def test_plan_repeats_no_sample(name):
    """No test point starts as another does: it would repeat that one's samples."""
    points = forced.plan(PLANS[name])
    for i, p in enumerate(points):
        for q in points[i + 1:]:
            shorter = min(len(p), len(q))
            assert p[:shorter] != q[:shorter], f"{name}: {p} and {q}"


def test_conversion_plan_reaches_both_ends_of_the_input_range():
    inputs = [p[0] for p in forced.plan(forced.CONVERSION)]
    assert max(inputs) == 0.43 and min(inputs) == -0.43


@pytest.mark.parametrize("gain", [1.85, 2.0])
def test_read_recovers_a_known_gain(tmp_path, gain):
    """Samples read at the sampling instants give back the gain that made them, on both banks,
    with each phase's input taken from the phase before (a factor of 2 or a swapped sign fails)."""
    points = forced.plan(forced.GAIN)
    folders = [nominal_outputs(tmp_path / f"curves{i}", group, gain)
               for i, group in enumerate(forced.groups(points, 2))]
    rows = forced.read(folders, points, 2, forced.GAIN.fits)
    curves = stage.fit_curves(rows, list(forced.GAIN.fits))
    for key, curve in curves.items():
        assert stage.small_signal_gain(curve) == pytest.approx(gain, abs=2e-3), key


def test_forced_assembly_drives_the_drivers_from_the_bench():
    text = forced.assembly()
    header = text.splitlines()[0].split()
    assert header[:2] == [".subckt", "apura_forced"]
    assert header[-2:] == ["force_hi", "force_lo"]
    drivers = [line for line in text.split("\nx") if line.startswith("drive ")]
    assert len(drivers) == 1
    words = drivers[0].split()
    # the drivers take the bench's decisions and still hold them on the internal hi and lo
    assert words[words.index("greset") + 1:words.index("greset") + 3] == ["force_hi", "force_lo"]
    assert words[words.index("w34_b") + 1:words.index("w34_b") + 3] == ["hi", "lo"]
    comparators = [line.split() for line in text.splitlines() if line.startswith("xcomp_")]
    assert [words[8] for words in comparators] == ["compare_hi", "compare_lo"]
    assert "compare_hi" not in drivers[0] and "compare_lo" not in drivers[0]


@pytest.mark.parametrize("damage", ["no subckt", "ports", "drivers"])
def test_forced_assembly_fails_on_a_changed_converter(damage):
    text = (harness.ROOT / "cells/apura_adc.spice").read_text()
    if damage == "no subckt":
        text = text.replace(".subckt apura_adc", ".subckt apura_other")
    if damage == "ports":
        text = text.replace("ampb_en hi lo\n", "ampb_en hi lo dout\n", 1)
    if damage == "drivers":
        text = text.replace("greset compare_hi compare_lo", "greset hi lo")
    with pytest.raises(harness.BenchError):
        forced.assembly(text)


STALLED_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
doAnalyses: TRAN:  Timestep too small; time = 1.99083e-06, timestep = 1.25e-19: trouble with node "vrefp"
tran simulation(s) aborted
"""


def test_stall_time_and_node_from_the_log():
    time, culprit = harness.stall(STALLED_LOG)
    assert time == pytest.approx(1.99083e-6, rel=1e-9)
    assert culprit == 'node "vrefp"'
    assert harness.describe_stall((time, culprit), 4.2e-6) == 'stalled at 1.9908 us of 4.200 (node "vrefp")'


def test_a_run_without_stall_has_none():
    assert harness.stall("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 9000\n") is None


def test_abort_without_time_step_failure_has_no_time():
    time, culprit = harness.stall("tran simulation(s) aborted\n")
    assert time is None and "without" in culprit


def test_stall_without_a_time_fails():
    with pytest.raises(harness.BenchError):
        harness.stall(STALLED_LOG.replace("time = 1.99083e-06,", "time = ?"))


def test_groups_keep_every_point_once():
    points = forced.plan(forced.CONVERSION)
    groups = forced.groups(points, 3)
    assert sorted(p for g in groups for p in g) == sorted(points)
    lengths = [forced.cycles(g) for g in groups]
    assert max(lengths) - min(lengths) <= 1 + max(len(p) for p in points)


STOP = forced.SETTLE_CYCLES * harness.PERIOD


def state_file(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "".join(" ".join(f"{v:.8e}" for v in row) + "\n" for row in rows))
    return path


def test_state_takes_converter_nodes_only(tmp_path):
    names = ["time", "vdd", "clk", "xconverter.vcmi", "xconverter.hi",
             "n.xconverter.xbias.xm1.nsg13_lv_nmos#GP", "time", "vsupply#branch"]
    path = state_file(tmp_path / "state.txt", names, [[STOP - 1e-9, 1.2, 0, 0.7, 1.2, 0.3, STOP - 1e-9, 1e-4],
                                                       [STOP, 1.2, 0, 0.75, 1.2, 0.3, STOP, 1e-4]])
    lines = forced.read_state(path, STOP).splitlines()
    assert lines == [".ic v(vdd)=1.2", ".ic v(xconverter.vcmi)=0.75"]


@pytest.mark.parametrize("damage", ["missing", "header only", "short line", "early end", "no vcmi"])
def test_state_damaged_fails(tmp_path, damage):
    names = ["time", "vdd", "xconverter.vcmi"]
    rows = [[STOP, 1.2, 0.75]]
    path = tmp_path / "state.txt"
    if damage == "header only":
        rows = []
    if damage == "early end":
        rows = [[STOP - 2e-9, 1.2, 0.75]]
    if damage == "no vcmi":
        names = ["time", "vdd", "xconverter.vbn"]
    if damage != "missing":
        state_file(path, names, rows)
    if damage == "short line":
        path.write_text(path.read_text().rsplit(" ", 1)[0] + "\n")
    with pytest.raises(harness.BenchError):
        forced.read_state(path, STOP)


def test_memory_reads_a_known_shift_off_a_curved_stage():
    import stage_memory

    def stage_out(r):
        return 1.85 * r - 4.6 * r**3

    # a curved stage with a 0.5 mV memory on d = +1 and none on d = -1, in phase 2
    r = np.zeros((7, 3))
    r[0] = (0.037, stage_out(0.037), 0.0)
    for row, (held, shift) in enumerate([(0.010, 5e-4), (0.030, 5e-4), (0.055, 5e-4),
                                         (0.005, 0.0), (0.040, 0.0), (0.060, 0.0)], start=1):
        r[row] = (held, stage_out(held) + shift, 0.0)
    shifts = stage_memory.memory("phase2", r)
    assert shifts == pytest.approx([5e-4, 0.0], abs=2e-5)

    # the same bracket listed in the other order
    r[[1, 3]] = r[[3, 1]]
    assert stage_memory.memory("phase2", r) == pytest.approx([5e-4, 0.0], abs=2e-5)


def test_memory_fails_on_a_bracket_that_misses_the_reference():
    import stage_memory
    r = np.zeros((7, 3))
    r[0, :2] = (0.037, 0.068)
    r[1:, 0] = [0.20, 0.21, 0.22, 0.20, 0.21, 0.22]
    with pytest.raises(harness.BenchError):
        stage_memory.memory("phase2", r)


def test_interpolation_needs_three_distinct_points():
    import stage_memory
    with pytest.raises(harness.BenchError):
        stage_memory.interpolated(0.1, [0.1, 0.2], [1.0, 2.0])
    with pytest.raises(harness.BenchError):
        stage_memory.interpolated(0.1, [0.1, 0.1, 0.2], [1.0, 1.0, 2.0])


LISTING = Path(__file__).resolve().parent / "cases" / "listing.txt"


def test_mosfets_counts_the_psp_instances_of_a_listing():
    """Three kit MOSFETs (one of them with m = 48 counts once); the rsil resistor, also an OSDI
    device, and the capacitor and source do not count."""
    import speed
    assert speed.mosfets(LISTING) == 3


def test_mosfets_fails_on_a_missing_or_unreadable_listing(tmp_path):
    import speed
    with pytest.raises(harness.BenchError, match="missing"):
        speed.mosfets(tmp_path / "none.txt")
    lines = LISTING.read_text().splitlines()
    # a device whose model card is not in the listing
    unknown = tmp_path / "unknown.txt"
    unknown.write_text("\n".join(l for l in lines if ".model xcore.x2:" not in l) + "\n")
    with pytest.raises(harness.BenchError, match="not in the listing"):
        speed.mosfets(unknown)
    # no MOSFET at all
    empty = tmp_path / "empty.txt"
    empty.write_text("\n".join(l for l in lines if "nsg13_" not in l) + "\n")
    with pytest.raises(harness.BenchError, match="no MOSFET"):
        speed.mosfets(empty)
