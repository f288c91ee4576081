import bisect
import json
import os
import math
import time
from concurrent.futures import ThreadPoolExecutor
from itertools import permutations, product

import pytest

from chord_carry import ROOT, bench, library, ngspice, sequences

CASES = ROOT / "tests" / "cases"
FIXTURES = CASES / "bench_library.toml"
VDD = 1.2

# switched RC fixture: (ohms, farads) by output and output edge
RC = {("X", 1): (5e3, 30e-15), ("X", -1): (10e3, 30e-15),
      ("Y", 1): (5e3, 50e-15), ("Y", -1): (2e3, 50e-15)}


def typical():
    return bench.corners()["typ_1p20V_25C"]


def plain(functions, inputs=("A", "B")):
    return bench.Setup("cc_test_1", list(inputs), list(functions), dict(functions), [], "", 1,
                       typical(), [], {})


def fixture(name, kit=None):
    data = library.load(FIXTURES)
    netlist = CASES / ("bench_rc.spice" if name == "cc_rc_1" else "bench_pass.spice")
    if kit:
        data["cell"][name]["kit"] = kit
    extra = {"cc_bare_1": netlist} if name == "cc_pass_1" else {}
    corner = typical()
    return bench.setup(name, corner, bench.hand_header(corner), netlist, data=data,
                       netlists=extra)


def expected_delay(output, edge):
    ohms, farads = RC[output, edge]
    return ohms * farads * math.log(2)


# synthetic waveforms

def sampled(traces):
    """Waves on the union of every trace's corners, each trace linear between its corners."""
    times = sorted({time for points in traces.values() for time, _ in points})
    waves = {"time": times}
    for name, points in traces.items():
        corners = [time for time, _ in points]
        values = []
        for time in times:
            index = bisect.bisect_right(corners, time)
            if index == 0:
                values.append(points[0][1])
            elif index == len(points):
                values.append(points[-1][1])
            else:
                (t0, v0), (t1, v1) = points[index - 1], points[index]
                values.append(v0 + (time - t0) * (v1 - v0) / (t1 - t0))
        waves[name] = values
    return waves


def steps(levels, starts, stop, delay, ramp=10e-12, final=None):
    """A trace that moves to each level delay after its vector starts."""
    points = [(0.0, levels[0] * VDD)]
    for start, before, after in zip(starts[1:], levels, levels[1:]):
        if before != after:
            points += [(start + delay - ramp / 2, before * VDD), (start + delay + ramp / 2, after * VDD)]
    points.append((stop, levels[-1] * VDD if final is None else final))
    return points


def short_waves(setup, vectors, pins, outputs):
    """Waves of a short sequence, pins giving each input's delay into its vector."""
    starts = sequences.starts(vectors, setup.period, setup.lead)
    stop = sequences.length(vectors, setup.period, setup.lead)
    traces = {}
    for position, pin in enumerate(setup.inputs):
        traces[bench.net("cell", pin)] = steps([vector[position] for vector in vectors], starts,
                                               stop, pins[pin])
    for output, points in outputs.items():
        traces[bench.net("cell", output)] = points
    return sampled(traces)


# figures by hand

def test_energy_counts_the_drivers_less_the_unloaded_drivers():
    charges = {"q_cell": -10e-15, "q_cell_drive": -5e-15, "q_kit": -1e-15, "q_kit_drive": -1e-15}
    reference = {"q_cell_drive": -2e-15, "q_kit_drive": -1e-15}
    assert bench.energy(charges, reference, "cell", 1.2) == pytest.approx((10 + 5 - 2) * 1.2e-15)
    assert bench.energy(charges, reference, "kit", 1.2) == pytest.approx(1.2e-15)


@pytest.mark.parametrize("worst", [{"X": 200e-12, "Y": 150e-12}, {"X": 150e-12, "Y": 200e-12}])
def test_skew_by_hand_in_either_order(worst):
    assert bench.skew(worst) == pytest.approx(0.25)


def test_skew_of_equal_outputs_and_of_one_output():
    assert bench.skew({"X": 1e-10, "Y": 1e-10}) == 0
    with pytest.raises(bench.BenchError, match="two outputs"):
        bench.skew({"X": 1e-10})


def test_ratios_by_hand():
    cell = bench.Side(0, {(1, "X"): 150e-12}, {}, 10e-15, 24e-9)
    kit = bench.Side(0, {(1, "X"): 100e-12}, {}, 20e-15, 24e-9)
    found = bench.ratios(cell, kit, 12)
    assert found["kit_delay_ratio"] == pytest.approx(1.5)
    assert found["kit_energy_ratio"] == pytest.approx(0.5)
    assert found["kit_pdp_ratio"] == pytest.approx(0.75)


def test_pdp_ratio_follows_the_definition_over_unequal_times():
    # cell 120 fJ over 48 ns for 150 ps, kit 240 fJ over 24 ns for 100 ps
    cell = bench.Side(0, {(1, "X"): 150e-12}, {}, 10e-15, 48e-9)
    kit = bench.Side(0, {(1, "X"): 100e-12}, {}, 20e-15, 24e-9)
    assert bench.ratios(cell, kit, 12)["kit_pdp_ratio"] == pytest.approx(0.375)


@pytest.mark.parametrize("order", [(1, 2, 3, 4), (4, 3, 2, 1)])
def test_worst_delay_in_either_order(order):
    values = {1: 350e-12, 2: 120e-12, 3: 200e-12, 4: 90e-12}
    delays = {(index, "Y" if index == 3 else "X"): values[index] for index in order}
    side = bench.Side(0, delays, {}, 1e-15, 1e-9)
    assert side.worst() == 350e-12
    assert side.worst("X") == 350e-12
    assert side.worst("Y") == 200e-12
    delays[5, "Y"] = 400e-12
    assert side.worst() == 400e-12 and side.worst("Y") == 400e-12


def test_a_kit_composition_in_error_fails_the_bench():
    setup = plain({"X": "A ^ B", "Y": "!(A ^ B)"})
    delays = {(1, "X"): 100e-12, (1, "Y"): 90e-12}
    cell = bench.Side(0, delays, {}, 10e-15, 24e-9, glitches=0)
    kit = bench.Side(1, delays, {}, 10e-15, 24e-9, glitches=0)
    result = {}
    with pytest.raises(bench.BenchError, match="kit composition"):
        bench.figures(setup, {"cell": cell, "kit": kit}, result)
    assert list(result) == ["transitions", "errors", "glitches", "delay_ps", "skew", "energy_fj",
                            "kit_glitches"]
    result = bench.figures(setup, {"cell": cell, "kit": cell})
    assert result["transitions"] == 12 and result["skew"] == pytest.approx(0.1)
    assert result["kit_pdp_ratio"] == pytest.approx(1)


def test_a_cell_with_no_delay_gives_its_errors_and_fails():
    setup = plain({"X": "A ^ B", "Y": "!(A ^ B)"})
    cell = bench.Side(12, {(1, "Y"): 90e-12}, {}, 10e-15, 24e-9, glitches=2)
    kit = bench.Side(0, {(1, "X"): 100e-12, (1, "Y"): 90e-12}, {}, 10e-15, 24e-9, glitches=0)
    result = {}
    with pytest.raises(bench.BenchError, match="no delay was measured on X"):
        bench.figures(setup, {"cell": cell, "kit": kit}, result)
    assert result == {"transitions": 12, "errors": 12, "glitches": 2,
                      "delay_ps": pytest.approx(90)}


def test_single_output_has_no_skew():
    setup = plain({"X": "A&B | B&C | A&C"}, inputs=("A", "B", "C"))
    side = bench.Side(0, {(1, "X"): 100e-12}, {}, 10e-15, 112e-9, glitches=0)
    result = bench.figures(setup, {"cell": side, "kit": side})
    assert "skew" not in result and result["transitions"] == 56


# the judge on synthetic waveforms

@pytest.mark.parametrize("late, early", [("A", "B"), ("B", "A")])
def test_delay_starts_at_the_latest_switching_input(late, early):
    setup = plain({"X": "A & B"})
    vectors = [(0, 0), (1, 1)]
    starts = sequences.starts(vectors)
    stop = sequences.length(vectors)
    output = steps([0, 1], starts, stop, 230e-12)
    waves = short_waves(setup, vectors, {late: 80e-12, early: 30e-12}, {"X": output})
    errors, delays, input_times = bench.judge(waves, "cell", setup, vectors)
    assert errors == 0
    assert delays[1, "X"] == pytest.approx(150e-12, abs=1e-15)
    assert input_times[1][late] - input_times[1][early] == pytest.approx(50e-12, abs=1e-15)


def test_delay_is_taken_to_the_last_crossing_after_a_glitch():
    setup = plain({"X": "A ^ B"})
    vectors = [(0, 0), (1, 0)]
    starts = sequences.starts(vectors)
    stop = sequences.length(vectors)
    start = starts[1]
    glitch = [(0.0, 0.0), (start + 100e-12, 0.0), (start + 110e-12, VDD), (start + 150e-12, VDD),
              (start + 160e-12, 0.0), (start + 300e-12, 0.0), (start + 310e-12, VDD), (stop, VDD)]
    waves = short_waves(setup, vectors, {"A": 50e-12, "B": 50e-12}, {"X": glitch})
    errors, delays, _ = bench.judge(waves, "cell", setup, vectors)
    assert errors == 0
    assert delays[1, "X"] == pytest.approx(255e-12, abs=1e-15)


def test_an_output_that_does_not_switch_is_an_error_not_a_delay():
    setup = plain({"X": "A ^ B"})
    vectors = [(0, 0), (1, 0)]
    stop = sequences.length(vectors)
    waves = short_waves(setup, vectors, {"A": 50e-12, "B": 50e-12},
                        {"X": [(0.0, 0.0), (stop, 0.0)]})
    errors, delays, _ = bench.judge(waves, "cell", setup, vectors)
    assert errors == 1
    assert delays == {}


@pytest.mark.parametrize("share, wrong", [(0.101, 1), (0.099, 0)])
def test_an_output_just_past_a_tenth_of_the_rail_is_an_error(share, wrong):
    setup = plain({"X": "A ^ B", "Y": "!(A ^ B)"})
    vectors = [(0, 0), (1, 0), (1, 1)]
    starts = sequences.starts(vectors)
    stop = sequences.length(vectors)
    # X ends the sequence low and Y high, each a share of the supply off its rail
    x = steps([0, 1, 0], starts, stop, 100e-12, final=share * VDD)
    y = steps([1, 0, 1], starts, stop, 100e-12, final=(1 - share) * VDD)
    waves = short_waves(setup, vectors, {"A": 50e-12, "B": 50e-12}, {"X": x, "Y": y})
    errors, delays, _ = bench.judge(waves, "cell", setup, vectors)
    assert errors == wrong
    assert len(delays) == 4


@pytest.mark.parametrize("value, level, wrong", [
    (0.101 * VDD, 0, True), (0.099 * VDD, 0, False),
    (0.899 * VDD, 1, True), (0.901 * VDD, 1, False)])
def test_rail_margin_on_either_rail(value, level, wrong):
    assert bench.off_rail(value, level, VDD) is wrong


def test_an_input_that_does_not_follow_its_source_fails():
    setup = plain({"X": "A ^ B"})
    vectors = [(0, 0), (1, 0)]
    stop = sequences.length(vectors)
    waves = short_waves(setup, vectors, {"A": 50e-12, "B": 50e-12},
                        {"X": steps([0, 1], sequences.starts(vectors), stop, 100e-12)})
    waves["c_a"] = [0.0] * len(waves["time"])
    with pytest.raises(bench.BenchError, match="did not follow"):
        bench.judge(waves, "cell", setup, vectors)


def test_waveforms_that_end_early_fail():
    setup = plain({"X": "A ^ B"})
    vectors = [(0, 0), (1, 0)]
    stop = sequences.length(vectors)
    waves = short_waves(setup, vectors, {"A": 50e-12, "B": 50e-12},
                        {"X": steps([0, 1], sequences.starts(vectors), stop, 100e-12)})
    kept = bisect.bisect_right(waves["time"], stop - 0.5e-9)
    waves = {name: values[:kept] for name, values in waves.items()}
    with pytest.raises(bench.BenchError, match="end at"):
        bench.judge(waves, "cell", setup, vectors)


# glitches on synthetic waveforms

def pulse(start, width, low, high, ramp=10e-12):
    """Corners of a pulse from low to high and back, width taken at the middle of the edges."""
    return [(start - ramp / 2, low), (start + ramp / 2, high),
            (start + width - ramp / 2, high), (start + width + ramp / 2, low)]


def glitch_waves(setup, vectors, outputs):
    return short_waves(setup, vectors, {pin: 50e-12 for pin in setup.inputs}, outputs)


@pytest.mark.parametrize("share, count", [(0.501, 1), (0.499, 0)])
def test_a_pulse_just_past_half_the_supply_is_a_glitch(share, count):
    setup = plain({"X": "A & B", "Y": "!(A & B)"})
    vectors = [(0, 0), (1, 0)]
    start = sequences.starts(vectors)[1]
    stop = sequences.length(vectors)
    # X holds low and Y holds high, and each pulses toward the other rail
    x = [(0.0, 0.0), *pulse(start + 200e-12, 60e-12, 0.0, share * VDD), (stop, 0.0)]
    y = [(0.0, VDD), *pulse(start + 200e-12, 60e-12, VDD, (1 - share) * VDD), (stop, VDD)]
    waves = glitch_waves(setup, vectors, {"X": x, "Y": y})
    assert bench.glitches(waves, "cell", setup, vectors) == 2 * count
    assert bench.judge(waves, "cell", setup, vectors)[0] == 0


@pytest.mark.parametrize("first, second", [(0.501, 0.499), (0.499, 0.501)])
def test_pulses_on_either_side_of_half_are_told_apart_in_either_order(first, second):
    setup = plain({"X": "A & B"})
    vectors = [(0, 0), (1, 0)]
    start = sequences.starts(vectors)[1]
    stop = sequences.length(vectors)
    x = [(0.0, 0.0), *pulse(start + 200e-12, 60e-12, 0.0, first * VDD),
         *pulse(start + 600e-12, 60e-12, 0.0, second * VDD), (stop, 0.0)]
    waves = glitch_waves(setup, vectors, {"X": x})
    assert bench.glitches(waves, "cell", setup, vectors) == 1


def test_a_pulse_while_the_output_changes_is_no_glitch():
    setup = plain({"X": "A ^ B"})
    vectors = [(0, 0), (1, 0), (1, 1)]
    starts = sequences.starts(vectors)
    stop = sequences.length(vectors)
    # X pulses up before it rises in vector 1, and falls and pulses up again in vector 2
    x = [(0.0, 0.0), *pulse(starts[1] + 100e-12, 100e-12, 0.0, VDD),
         (starts[1] + 395e-12, 0.0), (starts[1] + 405e-12, VDD),
         (starts[2] + 95e-12, VDD), (starts[2] + 105e-12, 0.0),
         *pulse(starts[2] + 400e-12, 100e-12, 0.0, VDD), (stop, 0.0)]
    waves = glitch_waves(setup, vectors, {"X": x})
    assert bench.glitches(waves, "cell", setup, vectors) == 0
    errors, delays, _ = bench.judge(waves, "cell", setup, vectors)
    assert errors == 0
    assert delays[1, "X"] == pytest.approx(350e-12, abs=1e-15)
    assert delays[2, "X"] == pytest.approx(450e-12, abs=1e-15)


@pytest.mark.parametrize("cell_count, kit_count", [(2, 0), (0, 2)])
def test_glitches_of_the_cell_and_of_the_kit_are_kept_apart(cell_count, kit_count):
    setup = plain({"X": "A & B"})
    vectors = [(0, 0), (1, 0)]
    start = sequences.starts(vectors)[1]
    stop = sequences.length(vectors)

    def trace(count):
        points = [(0.0, 0.0)]
        for index in range(count):
            points += pulse(start + (200 + 400 * index) * 1e-12, 60e-12, 0.0, VDD)
        return points + [(stop, 0.0)]

    waves = sampled({"c_x": trace(cell_count), "k_x": trace(kit_count)})
    assert bench.glitches(waves, "cell", setup, vectors) == cell_count
    assert bench.glitches(waves, "kit", setup, vectors) == kit_count

    delays = {(1, "X"): 100e-12}
    found = {"cell": bench.Side(0, delays, {}, 10e-15, 2e-9, glitches=cell_count),
             "kit": bench.Side(0, delays, {}, 10e-15, 2e-9, glitches=kit_count)}
    result = bench.figures(setup, found)
    assert (result["glitches"], result["kit_glitches"]) == (cell_count, kit_count)


@pytest.mark.parametrize("damage, message", [
    ("absent", "no full waveform of c_x"), ("short", "no full waveform of c_x"),
    ("early", "end at")])
def test_glitches_on_a_missing_or_cut_waveform_fail(damage, message):
    setup = plain({"X": "A & B"})
    vectors = [(0, 0), (1, 0)]
    stop = sequences.length(vectors)
    waves = glitch_waves(setup, vectors, {"X": [(0.0, 0.0), (stop, 0.0)]})
    if damage == "absent":
        del waves["c_x"]
    elif damage == "short":
        waves["c_x"] = waves["c_x"][:-1]
    else:
        kept = bisect.bisect_right(waves["time"], stop - 0.5e-9)
        waves = {name: values[:kept] for name, values in waves.items()}
    with pytest.raises(bench.BenchError, match=message):
        bench.glitches(waves, "cell", setup, vectors)


@pytest.mark.parametrize("side", bench.SIDES)
def test_a_side_without_a_glitch_count_fails_the_figures(side):
    setup = plain({"X": "A & B"})
    delays = {(1, "X"): 100e-12}
    found = {name: bench.Side(0, delays, {}, 10e-15, 2e-9, glitches=None if name == side else 0)
             for name in bench.SIDES}
    with pytest.raises(bench.BenchError, match="no glitch count"):
        bench.figures(setup, found)


# waveform files

def test_waveform_file_is_read():
    waves = bench.read_waves(CASES / "bench_waves.txt", ["c_a", "c_x"])
    assert waves["time"] == [0.0, 1e-12, 2e-12]
    assert waves["c_x"] == [0.0, 0.5, 1.2]


@pytest.mark.parametrize("name, message", [
    ("bench_waves_garbled.txt", "garbled"), ("bench_waves_short.txt", "values"),
    ("bench_waves_header.txt", "header"), ("bench_waves_absent.txt", "missing")])
def test_missing_or_garbled_waveforms_fail(name, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.read_waves(CASES / name, ["c_a", "c_x"])


# specification and corners

def test_corners_of_the_specification():
    found = bench.corners()
    assert [(corner.name, corner.process, corner.vdd, corner.temp, corner.period)
            for corner in found.values()] == [("typ_1p20V_25C", "tt", 1.2, 25, None),
                                               ("slow_1p08V_125C", "ss", 1.08, 125, None)]


def test_period_is_two_nanoseconds_unless_a_corner_lengthens_it():
    assert bench.period_for(bench.Corner("c", "ss", 1.08, 125)) == 2e-9
    assert bench.period_for(bench.Corner("c", "ss", 1.0, 125, 3e-9)) == 3e-9
    with pytest.raises(bench.BenchError, match="gives no period_ns"):
        bench.period_for(bench.Corner("c", "ss", 1.0, 125))
    with pytest.raises(bench.BenchError, match="shorter"):
        bench.period_for(bench.Corner("c", "tt", 1.2, 25, 1.5e-9))


def test_signoff_settings_are_taken(monkeypatch, tmp_path):
    settings = {"SIGNOFF_CORNER": "slow_1p08V_125C", "SIGNOFF_PROCESS": "ss",
                "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "125", "SIGNOFF_PERIOD_NS": "3",
                "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    for key, value in settings.items():
        monkeypatch.setenv(key, value)
    corner, header, netlist, folder = bench.from_environment()
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("slow_1p08V_125C", "ss", 1.08, 125)
    assert corner.period == pytest.approx(3e-9)
    assert header == [f".include {tmp_path / 'header.spice'}"]
    assert (netlist, folder) == (tmp_path / "cells.spice", tmp_path)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(bench.BenchError, match="SIGNOFF_VDD"):
        bench.from_environment()


def test_function_with_an_unknown_operator_fails():
    with pytest.raises(bench.BenchError):
        bench.evaluate("A + B", {"A": 1, "B": 0})


def test_library_functions_give_the_expected_levels():
    data = library.load()
    entry = library.cell("cc_maj3_1", data)
    levels = [bench.expected(entry["functions"], library.inputs("cc_maj3_1", data), vector)["X"]
              for vector in product((0, 1), repeat=3)]
    assert levels == [0, 0, 0, 1, 0, 1, 1, 1]


# simulations

def ramp_deck(setup, vectors, netlist):
    """The switched RC fixture driven straight from sources with 1 ps ramps."""
    times = sequences.starts(vectors, setup.period, setup.lead)
    stop = sequences.length(vectors, setup.period, setup.lead)
    nets = {port: bench.net("cell", port) for port in setup.inputs + setup.outputs}
    lines = ["switched rc fixture driven by fast ramps", f".include {netlist}", f"vdd vdd 0 {VDD}"]
    for position, pin in enumerate(setup.inputs):
        levels = [vector[position] for vector in vectors]
        lines.append(f"v{pin.lower()} {nets[pin]} 0 {bench.pwl(times, levels, VDD, edge=1e-12)}")
    lines += [f"xrc {nets['X']} {nets['Y']} {nets['A']} {nets['B']} vdd 0 cc_rc_1",
              ".control", f"tran {bench.STEP:g} {stop:g}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata {bench.WAVES} " + " ".join(f"v({net})" for net in nets.values()),
              ".endc", ".end", ""]
    return "\n".join(lines), list(nets.values())


def test_rc_delay_is_rc_ln2_on_each_edge(tmp_path):
    setup = plain({"X": "A", "Y": "!B"})
    vectors = sequences.transitions(2)
    deck, names = ramp_deck(setup, vectors, CASES / "bench_rc.spice")
    ngspice.run(deck, tmp_path)
    waves = bench.read_waves(tmp_path / bench.WAVES, names)
    errors, delays, _ = bench.judge(waves, "cell", setup, vectors)
    assert errors == 0
    checked = 0
    for index in range(1, len(vectors)):
        before, after = vectors[index - 1], vectors[index]
        for output, position, sense in (("X", 0, 1), ("Y", 1, -1)):
            if before[position] != after[position]:
                edge = sense if after[position] else -sense
                assert delays[index, output] == pytest.approx(expected_delay(output, edge), rel=0.005)
                checked += 1
    assert checked == len(delays) == 16
    side = bench.Side(errors, delays, {}, 1e-15, 1e-9)
    assert side.worst("X") == pytest.approx(expected_delay("X", -1), rel=0.005)
    assert side.worst("Y") == pytest.approx(expected_delay("Y", 1), rel=0.005)
    assert bench.skew({output: side.worst(output) for output in "XY"}) == pytest.approx(1 / 6, abs=0.005)


# full-supply pulses into glitch_rc (tau 100 ps) as (vector, start into it, width over tau ln 2,
# direction), each crossing half the supply after the filter only when wider than tau ln 2
GLITCH_VECTORS = [(0, 0), (1, 1), (0, 0), (1, 0), (0, 1), (1, 1)]
GLITCH_PULSES = {
    "cell": [(1, 200e-12, 1.1, 1), (1, 800e-12, 0.9, 1), (2, 200e-12, 1.1, 1),
             (2, 800e-12, 1.1, 1), (4, 200e-12, 1.1, -1), (4, 800e-12, 0.9, -1)],
    "kit": [(1, 200e-12, 0.9, 1), (2, 200e-12, 1.1, 1), (4, 200e-12, 1.1, -1)],
}
TAU = 10e3 * 10e-15


def glitch_source(vectors, functions, pulses, ramp=1e-12):
    """Points of a source that follows X with a 100 ps lag, with the pulses added, and a rise
    in vector 3 that goes up, back down and up again."""
    starts = sequences.starts(vectors)
    stop = sequences.length(vectors)
    levels = [bench.expected(functions, ["A", "B"], vector)["X"] for vector in vectors]
    edges = []
    for index in range(1, len(vectors)):
        if index == 3:
            edges += [(starts[index] + moment, level)
                      for moment, level in ((100e-12, 1), (600e-12, 0), (1100e-12, 1))]
        elif levels[index] != levels[index - 1]:
            edges.append((starts[index] + 100e-12, levels[index]))
    for index, start, width, direction in pulses:
        assert levels[index] == levels[index - 1] == (0 if direction > 0 else 1)
        moment = starts[index] + start
        edges += [(moment, 1 - levels[index]), (moment + width * TAU * math.log(2), levels[index])]
    points, level = [(0.0, levels[0] * VDD)], levels[0]
    for moment, after in sorted(edges):
        points += [(moment - ramp / 2, level * VDD), (moment + ramp / 2, after * VDD)]
        level = after
    points.append((stop, level * VDD))
    return "pwl(" + " ".join(f"{time:.9g} {value:g}" for time, value in points) + ")"


def test_glitches_of_pulses_through_an_rc_filter_by_construction(tmp_path):
    setup = plain({"X": "A ^ B"})
    vectors = GLITCH_VECTORS
    times = sequences.starts(vectors)
    stop = sequences.length(vectors)
    lines = ["glitch fixture: ideal pulses through a 100 ps low-pass",
             f".include {CASES / 'glitch_rc.spice'}"]
    for position, pin in enumerate(setup.inputs):
        levels = [vector[position] for vector in vectors]
        source = bench.pwl(times, levels, VDD, edge=1e-12)
        lines += [f"vsource_{pin.lower()} c_{pin.lower()} 0 {source}",
                  f"vkit_{pin.lower()} k_{pin.lower()} c_{pin.lower()} 0"]
    for side, pulses in GLITCH_PULSES.items():
        lines += [f"v{side}_g {side[0]}_g 0 {glitch_source(vectors, setup.functions, pulses)}",
                  f"x{side} {side[0]}_x {side[0]}_g 0 glitch_rc"]
    lines += bench.control([], times[1], stop, bench.traces(setup))
    ngspice.run("\n".join(lines), tmp_path)
    waves = bench.read_waves(tmp_path / bench.WAVES, bench.traces(setup))

    # the wide pulses: two in vector 2, one in vector 1 and one dip in vector 4 on the cell,
    # one each in vectors 2 and 4 on the kit side
    assert bench.glitches(waves, "cell", setup, vectors) == 4
    assert bench.glitches(waves, "kit", setup, vectors) == 2
    for side in bench.SIDES:
        errors, delays, _ = bench.judge(waves, side, setup, vectors)
        assert errors == 0
        # the last rise of vector 3 starts from 0.7 % of the supply
        assert delays[3, "X"] == pytest.approx(1100e-12 + TAU * math.log(2 * (1 - math.exp(-5))),
                                               abs=2e-12)


def test_bench_on_the_rc_fixture(tmp_path):
    setup = fixture("cc_rc_1")
    found = bench.simulate(setup, tmp_path)
    result = bench.figures(setup, found)

    # every ordered pair of vectors, read back from the simulated pins
    vectors = sequences.transitions(2)
    waves = bench.read_waves(tmp_path / bench.MAIN / bench.WAVES, bench.traces(setup))
    ends = sequences.starts(vectors)[1:] + [sequences.length(vectors)]
    seen = [tuple(round(bench.value_at(waves["time"], waves[bench.net("cell", pin)], end) / VDD)
                  for pin in setup.inputs) for end in ends]
    states = list(product((0, 1), repeat=2))
    assert sorted(zip(seen, seen[1:])) == sorted(permutations(states, 2))
    assert result["transitions"] == len(list(permutations(states, 2))) == 12

    assert result["errors"] == 0
    assert result["glitches"] == result["kit_glitches"] == 0
    # the inverter drivers leave the delay within a few ps of the ideal step
    assert result["delay_ps"] == pytest.approx(expected_delay("X", -1) * 1e12, rel=0.02)
    assert result["skew"] == pytest.approx(1 / 6, abs=0.02)
    # X charges 30f on each of four rises of A, and Y 50f on each of four falls of B
    assert result["energy_fj"] == pytest.approx(4 * (30 + 50) * VDD ** 2 / 12, rel=0.01)
    for name in ("kit_delay_ratio", "kit_energy_ratio", "kit_pdp_ratio"):
        assert result[name] == pytest.approx(1, abs=1e-3)


def test_charge_through_an_input_is_counted_at_its_driver(tmp_path):
    setup = fixture("cc_pass_1")
    found = bench.simulate(setup, tmp_path)
    assert found["cell"].errors == found["kit"].errors == 0

    # charging C from a supply through any resistance draws C V^2 from it, and A and B
    # rise four times each in twelve transitions. The bare gates take out the gates' own charge.
    capacitors = 60e-15 + 30e-15
    assert found["cell"].energy - found["kit"].energy == pytest.approx(
        4 * capacitors * VDD ** 2 / 12, rel=0.02)
    assert found["cell"].energy > 4 * capacitors * VDD ** 2 / 12


def test_kit_composition_in_error_fails_the_simulated_bench(tmp_path):
    setup = fixture("cc_rc_1", kit=["cc_rc_1 X=Y Y=X A=A B=B"])
    found = bench.simulate(setup, tmp_path)
    assert found["cell"].errors == 0 and found["kit"].errors > 0
    with pytest.raises(bench.BenchError, match="kit composition"):
        bench.figures(setup, found)


def test_failed_simulation_exits_non_zero(tmp_path, capsys, monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    status = bench.main(["cc_xorxnor_1", "--corner", "typ_1p20V_25C", "--netlist",
                         str(CASES / "bench_broken.spice"), "--folder", str(tmp_path)])
    assert status != 0
    captured = capsys.readouterr()
    assert "ngspice" in captured.err and captured.out == ""


def test_missing_netlist_exits_non_zero(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    status = bench.main(["cc_xorxnor_1", "--netlist", str(tmp_path / "cc_xorxnor_1.spice"),
                         "--folder", str(tmp_path)])
    assert status != 0
    assert "missing" in capsys.readouterr().err


def test_unknown_corner_exits_non_zero(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert bench.main(["cc_xorxnor_1", "--corner", "fast_1p32V_m40C", "--folder", str(tmp_path)]) != 0
    assert "no corner" in capsys.readouterr().err


def test_benches_started_together_extract_a_kit_cell_once(tmp_path, monkeypatch):
    # signoff refuses a second extraction of a cell while one runs
    calls = []

    def extract(names):
        calls.append(list(names))
        time.sleep(0.3)
        for name in names:
            (tmp_path / f"{name}.spice").write_text(f".subckt {name} A Y\n.ends\n")

    monkeypatch.setattr(bench, "extract", extract)
    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(lambda _: bench.kit_netlists(["sg13g2_inv_1"], tmp_path), range(2)))
    assert calls == [["sg13g2_inv_1"]]
    assert found[0] == found[1] == {"sg13g2_inv_1": tmp_path / "sg13g2_inv_1.spice"}


def test_an_extraction_that_writes_no_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "extract", lambda names: None)
    with pytest.raises(bench.BenchError, match="wrote no netlist for sg13g2_inv_1"):
        bench.kit_netlists(["sg13g2_inv_1"], tmp_path)


def test_a_failed_extraction_fails_with_its_last_lines(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "signoff").write_text("#!/bin/sh\necho 'SIGNOFF ERROR: another run is using it'\nexit 2\n")
    (fake / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(bench.BenchError, match="exited with 2: SIGNOFF ERROR: another run"):
        bench.kit_netlists(["sg13g2_inv_1"], tmp_path / "extracted")


def test_kit_cells_to_extract_come_from_laid_out_cells_only():
    data = {"cell": {
        "cc_one": {"method": "drawn", "bench": "one", "load": "sg13g2_buf_1",
                   "kit": ["sg13g2_xor2_1 X=X A=A B=B", "sg13g2_inv_1 Y=Y A=X"]},
        "cc_two": {"method": "none", "bench": "two", "load": "sg13g2_buf_2",
                   "kit": ["sg13g2_a22oi_1 Y=Y A1=A A2=B B1=C B2=D"]},
    }}
    assert bench.bench_kit_cells(data) == ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_xor2_1"]


# stored kit composition

def stored_record(tmp_path, setup):
    found = bench.simulate(setup, tmp_path / "full")
    path = tmp_path / "full" / "details.json"
    bench.record(setup, found, path)
    return found, path


def test_a_cell_only_run_on_a_stored_kit_gives_the_full_figures(tmp_path):
    setup = fixture("cc_pass_1")
    found, path = stored_record(tmp_path, setup)
    full = bench.figures(setup, found)

    again = bench.simulate(setup, tmp_path / "cell", stored=bench.stored_kit(path, setup))
    deck = (tmp_path / "cell" / bench.MAIN / ngspice.DECK).read_text()
    assert "xkit" not in deck and "vdd_kit" not in deck
    assert not (tmp_path / "cell" / bench.REFERENCE).exists()
    reused = bench.figures(setup, again)
    assert reused.keys() == full.keys()
    for name, value in full.items():
        assert reused[name] == pytest.approx(value, rel=1e-4), name
    assert again["kit"].delays == pytest.approx(found["kit"].delays, rel=1e-9)


def test_the_full_deck_is_the_same_with_both_sides_named():
    setup = fixture("cc_rc_1")
    vectors = sequences.transitions(2)
    assert bench.deck(setup, vectors) == bench.deck(setup, vectors, sides=bench.SIDES)
    assert "xkit0" in bench.deck(setup, vectors)
    assert "xkit0" not in bench.deck(setup, vectors, sides=("cell",))


def written_record(tmp_path, setup):
    found = {side: bench.Side(0, {(1, "X"): 1e-10}, {}, 1e-15, 2.4e-8, reference=-1e-13,
                              glitches=3)
             for side in bench.SIDES}
    path = tmp_path / "details.json"
    bench.record(setup, found, path)
    return path


def test_a_stored_record_of_another_corner_or_cell_fails(tmp_path):
    setup = fixture("cc_rc_1")
    path = written_record(tmp_path, setup)
    assert bench.stored_kit(path, setup)["kit"].delays == {(1, "X"): 1e-10}
    assert bench.stored_kit(path, setup)["kit"].glitches == 3
    slow = bench.corners()["slow_1p08V_125C"]
    other = bench.Setup(**{**setup.__dict__, "corner": slow})
    with pytest.raises(bench.BenchError, match="corner"):
        bench.stored_kit(path, other)
    renamed = bench.Setup(**{**setup.__dict__, "cell": "cc_other_1"})
    with pytest.raises(bench.BenchError, match="name"):
        bench.stored_kit(path, renamed)
    longer = bench.Setup(**{**setup.__dict__, "period": 3e-9})
    with pytest.raises(bench.BenchError, match="period"):
        bench.stored_kit(path, longer)


@pytest.mark.parametrize("change, message", [
    (None, "missing"),
    ("{not json", "not JSON"),
    ("[]", "no record"),
    ("drop reference", "garbled"),
    ("late delay", "transition 13"),
    ("reused", "holds no simulated one"),
    ("drop glitches", "garbled"),
    ("negative glitches", "glitch count of -1"),
    ("fractional glitches", "glitch count of 1.5"),
])
def test_a_missing_or_garbled_stored_record_fails(tmp_path, change, message):
    setup = fixture("cc_rc_1")
    path = written_record(tmp_path, setup)
    data = json.loads(path.read_text())
    if change is None:
        path.unlink()
    elif change == "drop reference":
        del data["kit"]["reference_charge"]
        path.write_text(json.dumps(data))
    elif change == "drop glitches":
        del data["kit"]["glitches"]
        path.write_text(json.dumps(data))
    elif change in ("negative glitches", "fractional glitches"):
        data["kit"]["glitches"] = -1 if change.startswith("negative") else 1.5
        path.write_text(json.dumps(data))
    elif change == "late delay":
        data["kit"]["delays_ps"][0]["transition"] = 13
        path.write_text(json.dumps(data))
    elif change == "reused":
        data["kit_from"] = "elsewhere/details.json"
        path.write_text(json.dumps(data))
    else:
        path.write_text(change)
    with pytest.raises(bench.BenchError, match=message):
        bench.stored_kit(path, setup)


def test_a_bench_that_cannot_reuse_a_kit_refuses_the_option(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    status = bench.command(["cc_maj3_1", "--kit", str(tmp_path / "details.json"),
                            "--folder", str(tmp_path)], "other", "build/other", bench.setup,
                           bench.simulate, bench.figures, bench.FIGURES)
    assert status != 0
    assert "cannot reuse a stored kit" in capsys.readouterr().err
