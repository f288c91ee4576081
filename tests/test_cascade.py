import bisect
import math
from collections import Counter
from itertools import permutations, product

import pytest

from adder_decks import (VDD, instances, kit_nets, level, plain, sampled, sources, steps,
                         typical)

from chord_carry import ROOT, bench, cascade, library, ngspice, sequences

CASES = ROOT / "tests" / "cases"
FIXTURES = CASES / "cascade_library.toml"
NETLIST = CASES / "cascade_rc.spice"

# switched RC adder: time constant (s) and capacitance (F) by output and output edge
TAU = {("CO", 1): 5e3 * 20e-15, ("CO", -1): 10e3 * 20e-15,
       ("S", 1): 10e3 * 30e-15, ("S", -1): 2e3 * 30e-15}
CAPACITANCE = {"CO": 20e-15, "S": 30e-15}


def fixture(kit=None, loads=None):
    data = library.load(FIXTURES)
    entry = data["cell"]["cc_rcfa_1"]
    if kit:
        entry["kit"] = kit
    if loads:
        entry["loads"] = loads
    corner = typical()
    return cascade.setup("cc_rcfa_1", corner, bench.hand_header(corner), NETLIST, data=data)


def hand_delay(carry_edge):
    """Adder 1's carry edge through four carries, or through three and the last sum."""
    ln2 = math.log(2)
    carry = TAU["CO", carry_edge] * ln2
    return max(4 * carry, 3 * carry + TAU["S", -carry_edge] * ln2)


# deck reading

# synthetic waveforms

def synthetic(setup, vectors, inputs=None, outputs=None, finals=None):
    """Cell waves in which adder 1's inputs switch 50 ps into a vector and adder k's outputs
    settle 100 ps per adder after them, unless inputs, outputs or finals say otherwise."""
    inputs, outputs, finals = inputs or {}, outputs or {}, finals or {}
    starts = sequences.starts(vectors, setup.period, setup.lead)
    stop = sequences.length(vectors, setup.period, setup.lead)
    traces = {}
    for position, pin in enumerate(setup.inputs):
        traces[cascade.node("cell", 1, pin)] = steps([vector[position] for vector in vectors],
                                                     starts, stop, inputs.get(pin, 50e-12))
    for stage, pin in cascade.primary(setup)[len(setup.inputs):]:
        traces[cascade.node("cell", stage, pin)] = [(0.0, cascade.HOLD[pin] * VDD),
                                                    (stop, cascade.HOLD[pin] * VDD)]
    levels = [cascade.ripple(setup, vector) for vector in vectors]
    for stage in range(1, cascade.STAGES + 1):
        for output in setup.outputs:
            delay = outputs.get((stage, output), 50e-12 + stage * 100e-12)
            traces[cascade.node("cell", stage, output)] = steps(
                [found[stage - 1][output] for found in levels], starts, stop, delay,
                final=finals.get((stage, output)))
    return sampled(traces)


# expected levels and the adder check

def test_carry_of_adder_one_ripples_through_the_others():
    setup = plain()
    assert cascade.ripple(setup, (1, 1, 0)) == [{"S": 0, "CO": 1}] * 4
    assert cascade.ripple(setup, (1, 1, 1)) == [{"S": 1, "CO": 1}] + [{"S": 0, "CO": 1}] * 3
    assert cascade.ripple(setup, (0, 0, 1)) == [{"S": 1, "CO": 0}] * 4
    assert cascade.ripple(setup, (0, 0, 0)) == [{"S": 0, "CO": 0}] + [{"S": 1, "CO": 0}] * 3


def test_a_carry_that_does_not_propagate_fails():
    cascade.check(plain())
    with pytest.raises(bench.BenchError, match="CO does not follow CI with A = 1 and B = 0"):
        cascade.check(plain({"S": "A ^ B ^ CI", "CO": "A & B"}))


def test_a_cell_that_is_not_an_adder_fails():
    setup = bench.Setup("cc_test_1", ["A", "B", "C"], ["X"], {"X": "A ^ B ^ C"}, [], "", 1,
                        typical(), [], {})
    with pytest.raises(bench.BenchError, match="not the A B CI and CO of an adder"):
        cascade.check(setup)


# deck

def test_carry_ripples_from_each_adder_to_the_next_on_both_sides():
    setup = fixture(kit=library.cell("cc_fa_1")["kit"])
    found = instances(cascade.deck(setup, sequences.transitions(3)), setup)

    cells = [found[f"xcell{stage}"][1] for stage in range(1, 5)]
    assert cells[0]["CI"] == "c1_ci"
    for before, after in zip(cells, cells[1:]):
        assert after["CI"] == before["CO"]
    assert len({pins["CO"] for pins in cells}) == 4
    assert {pins["VDD"] for pins in cells} == {"vdd_cell", "vdd_cell_adder1"}

    kits = [kit_nets(found, setup, stage) for stage in range(1, 5)]
    assert kits[0]["CI"] == "k1_ci"
    for before, after in zip(kits, kits[1:]):
        assert after["CI"] == before["CO"]
    assert [nets["CO"] for nets in kits] == ["k1_co", "k2_co", "k3_co", "k4_co"]
    kit_supplies = {pins["VDD"] for name, (_, pins) in found.items() if name.startswith("xkit")}
    assert kit_supplies == {"vdd_kit", "vdd_kit_adder1"}


def test_inner_nets_of_the_kit_composition_are_unique_per_adder():
    setup = fixture(kit=library.cell("cc_fa_1")["kit"])
    text = cascade.deck(setup, sequences.transitions(3))
    found = instances(text, setup)
    inner = []
    for stage in range(1, 5):
        nets = kit_nets(found, setup, stage)
        inner.append({nets["p"], nets["con"]})
    assert inner[0] == {"k1_n_p", "k1_n_con"}
    assert len(set().union(*inner)) == 8

    # p drives the second xor, the a22oi and comes from the first xor: three pins per adder
    pins = Counter(net for _, connections in found.values() for net in connections.values())
    for stage in range(1, 5):
        assert pins[f"k{stage}_n_p"] == 3 and pins[f"k{stage}_n_con"] == 2


def test_every_primary_input_is_driven_through_two_inverters():
    setup = fixture()
    found = instances(cascade.deck(setup, sequences.transitions(3)), setup)
    primary = cascade.primary(setup)
    assert primary == [(1, "A"), (1, "B"), (1, "CI"), (2, "A"), (2, "B"), (3, "A"), (3, "B"),
                       (4, "A"), (4, "B")]
    for side in bench.SIDES:
        for stage, pin in primary:
            target = cascade.node(side, stage, pin)
            first_cell, first = found[f"x{target}_first"]
            last_cell, last = found[f"x{target}_last"]
            assert first_cell == last_cell == bench.DRIVER
            assert first["A"] == f"s{stage}_{pin.lower()}" and last["A"] == first["Y"]
            assert last["Y"] == target and last["VDD"] == f"vdd_{side}_drive"
            assert first["VDD"] == "vdd_first"


def test_adder_one_receives_all_56_transitions_and_the_others_hold():
    setup = fixture()
    vectors = sequences.transitions(3)
    points = sources(cascade.deck(setup, vectors))
    starts = sequences.starts(vectors)
    middles = [start + (setup.lead if index == 0 else setup.period) / 2
               for index, start in enumerate(starts)]
    seen = [tuple(round(level(points[f"s1_{pin}"], middle) / VDD) for pin in ("a", "b", "ci"))
            for middle in middles]
    states = list(product((0, 1), repeat=3))
    assert sorted(zip(seen, seen[1:])) == sorted(permutations(states, 2))
    assert len(seen) - 1 == 56
    for stage in (2, 3, 4):
        assert points[f"s{stage}_a"] == [(0.0, VDD)] and points[f"s{stage}_b"] == [(0.0, 0.0)]
    assert not any(name.startswith(("s2_ci", "s3_ci", "s4_ci")) for name in points)


@pytest.mark.parametrize("loads", [1, 2])
def test_loads_on_every_sum_and_the_last_carry(loads):
    setup = fixture(loads=loads)
    found = instances(cascade.deck(setup, sequences.transitions(3)), setup)
    loaded = Counter(pins["A"] for cell, pins in found.values() if cell == "sg13g2_buf_1")
    wanted = {cascade.node(side, stage, port): loads for side in bench.SIDES
              for stage, port in [(1, "S"), (2, "S"), (3, "S"), (4, "S"), (4, "CO")]}
    assert loaded == wanted


def test_reference_deck_keeps_the_drivers_alone():
    setup = fixture()
    text = cascade.deck(setup, sequences.transitions(3), reference=True)
    found = instances(text, setup)
    assert {cell for cell, _ in found.values()} == {bench.DRIVER}
    assert len(found) == 2 * 2 * 9
    assert "q_cell_drive" in text and "q_cell " not in text and "wrdata" not in text


# the judge on synthetic waveforms

@pytest.mark.parametrize("late, early", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("sum_delay, carry_delay", [(500e-12, 420e-12), (420e-12, 500e-12)])
def test_delay_runs_from_the_latest_input_to_the_last_output_of_the_last_adder(
        late, early, sum_delay, carry_delay):
    setup = plain()
    vectors = [(0, 0, 0), (1, 1, 0)]
    waves = synthetic(setup, vectors, inputs={late: 80e-12, early: 30e-12},
                      outputs={(4, "S"): sum_delay, (4, "CO"): carry_delay})
    errors, delays, input_times = cascade.judge(waves, "cell", setup, vectors)
    assert errors == 0
    last = "S" if sum_delay > carry_delay else "CO"
    assert list(delays) == [(1, last)]
    assert delays[1, last] == pytest.approx(500e-12 - 80e-12, abs=1e-15)
    assert input_times[1][late] - input_times[1][early] == pytest.approx(50e-12, abs=1e-15)


def test_a_transition_that_leaves_the_last_adder_alone_gives_no_delay():
    setup = plain()
    vectors = [(0, 0, 0), (1, 0, 0), (0, 0, 1)]
    errors, delays, input_times = cascade.judge(synthetic(setup, vectors), "cell", setup, vectors)
    assert errors == 0
    assert delays == {}
    assert sorted(input_times) == [1, 2]


@pytest.mark.parametrize("share, wrong", [(0.101, 1), (0.099, 0)])
def test_an_inner_adder_just_past_a_tenth_of_the_rail_is_an_error(share, wrong):
    setup = plain()
    vectors = [(0, 0, 0), (1, 1, 0)]
    # adder 2's sum ends low and adder 3's carry high, each a share of the supply off its rail
    waves = synthetic(setup, vectors, finals={(2, "S"): share * VDD, (3, "CO"): (1 - share) * VDD})
    errors, delays, _ = cascade.judge(waves, "cell", setup, vectors)
    assert errors == wrong
    assert len(delays) == 1


def test_a_last_adder_output_that_does_not_switch_is_an_error_not_a_delay():
    setup = plain()
    vectors = [(0, 0, 0), (1, 1, 0)]
    stop = sequences.length(vectors)
    waves = synthetic(setup, vectors, outputs={(4, "CO"): 3 * stop})
    errors, delays, _ = cascade.judge(waves, "cell", setup, vectors)
    assert errors == 1
    assert delays == {}


def test_a_held_input_off_its_rail_fails():
    setup = plain()
    vectors = [(0, 0, 0), (1, 1, 0)]
    waves = synthetic(setup, vectors)
    waves["c3_b"] = [0.2 * VDD] * len(waves["time"])
    with pytest.raises(bench.BenchError, match="input B of adder 3 is not held"):
        cascade.judge(waves, "cell", setup, vectors)


def test_an_input_that_does_not_follow_its_source_fails():
    setup = plain()
    vectors = [(0, 0, 0), (1, 1, 0)]
    waves = synthetic(setup, vectors)
    waves["c1_b"] = [0.0] * len(waves["time"])
    with pytest.raises(bench.BenchError, match="input B did not follow"):
        cascade.judge(waves, "cell", setup, vectors)


def test_waveforms_that_end_early_fail():
    setup = plain()
    vectors = [(0, 0, 0), (1, 1, 0)]
    waves = synthetic(setup, vectors)
    kept = bisect.bisect_right(waves["time"], sequences.length(vectors) - 0.5e-9)
    waves = {name: values[:kept] for name, values in waves.items()}
    with pytest.raises(bench.BenchError, match="end at"):
        cascade.judge(waves, "cell", setup, vectors)


# glitches on synthetic waveforms

def with_pulse(waves, name, start, width, low, high):
    """waves with a pulse from low to high and back on one trace, which sits at low either side."""
    traces = {trace: list(zip(waves["time"], values)) for trace, values in waves.items()
              if trace != "time"}
    edges = [(start - 5e-12, low), (start + 5e-12, high), (start + width - 5e-12, high),
             (start + width + 5e-12, low)]
    kept = [point for point in traces[name] if not edges[0][0] <= point[0] <= edges[-1][0]]
    traces[name] = sorted(kept + edges)
    return sampled(traces)


@pytest.mark.parametrize("share, count", [(0.501, 1), (0.499, 0)])
def test_a_pulse_just_past_half_on_an_inner_adder_is_a_glitch(share, count):
    setup = plain()
    vectors = [(0, 0, 0), (1, 0, 0)]
    start = sequences.starts(vectors)[1]
    # adder 1's carry holds low and adder 3's sum holds high through the transition
    waves = synthetic(setup, vectors)
    waves = with_pulse(waves, "c1_co", start + 600e-12, 60e-12, 0.0, share * VDD)
    waves = with_pulse(waves, "c3_s", start + 900e-12, 60e-12, VDD, (1 - share) * VDD)
    assert cascade.glitches(waves, "cell", setup, vectors) == 2 * count
    assert cascade.judge(waves, "cell", setup, vectors)[0] == 0


def test_a_pulse_on_an_output_that_changes_is_no_glitch():
    setup = plain()
    vectors = [(0, 0, 0), (1, 1, 0)]
    start = sequences.starts(vectors)[1]
    # adder 4's carry rises at 450 ps, after a full pulse at 200 ps
    waves = with_pulse(synthetic(setup, vectors), "c4_co", start + 200e-12, 100e-12, 0.0, VDD)
    assert cascade.glitches(waves, "cell", setup, vectors) == 0
    errors, delays, _ = cascade.judge(waves, "cell", setup, vectors)
    assert errors == 0
    assert list(delays.values()) == [pytest.approx(450e-12 - 50e-12, abs=1e-15)]


def test_glitches_of_the_kit_cascade_come_from_its_own_nets():
    setup = plain()
    vectors = [(0, 0, 0), (1, 0, 0)]
    start = sequences.starts(vectors)[1]
    waves = synthetic(setup, vectors)
    for name in list(waves):
        if name.startswith("c"):
            waves["k" + name[1:]] = list(waves[name])
    waves = with_pulse(waves, "k2_s", start + 900e-12, 60e-12, VDD, 0.0)
    assert cascade.glitches(waves, "cell", setup, vectors) == 0
    assert cascade.glitches(waves, "kit", setup, vectors) == 1


@pytest.mark.parametrize("damage", ["absent", "short"])
def test_glitches_on_a_missing_or_cut_trace_fail(damage):
    setup = plain()
    vectors = [(0, 0, 0), (1, 1, 0)]
    waves = synthetic(setup, vectors)
    if damage == "absent":
        del waves["c3_s"]
    else:
        waves["c3_s"] = waves["c3_s"][:-1]
    with pytest.raises(bench.BenchError, match="no full waveform of c3_s"):
        cascade.glitches(waves, "cell", setup, vectors)


@pytest.mark.parametrize("side", bench.SIDES)
def test_a_cascade_without_a_glitch_count_fails(side):
    moved = {1: {"A": 0.0}}
    found = {name: cascade.Side(0, {(1, "CO"): 300e-12}, moved, 50e-15, 2e-9, 20e-15,
                                glitches=None if name == side else 0)
             for name in bench.SIDES}
    with pytest.raises(bench.BenchError, match="no glitch count"):
        cascade.figures(plain(), found)


# figures

@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_worst_delay_over_transitions_in_either_order(order):
    values = {1: (300e-12, "CO"), 2: (650e-12, "S"), 3: (500e-12, "CO")}
    delays = {(index, values[index][1]): values[index][0] for index in order}
    moved = {index: {"A": 0.0} for index in order}
    cell = cascade.Side(0, delays, moved, 50e-15, 6e-9, 20e-15, glitches=1)
    kit = cascade.Side(0, {(1, "CO"): 500e-12, (2, "S"): 200e-12}, moved, 100e-15, 6e-9, 40e-15,
                       glitches=4)
    result = cascade.figures(plain(), {"cell": cell, "kit": kit})
    assert result["transitions"] == 3
    assert (result["glitches"], result["kit_glitches"]) == (1, 4)
    assert result["delay_ps"] == pytest.approx(650)
    # 3 x 20 fJ over 6 ns is 10 uW, and 10 uW over 650 ps is 6.5 fJ
    assert result["power_first_uw"] == pytest.approx(10)
    assert result["pdp_first_fj"] == pytest.approx(6.5)
    assert result["kit_delay_ratio"] == pytest.approx(1.3)
    assert result["kit_energy_ratio"] == pytest.approx(0.5)
    assert result["kit_pdp_ratio"] == pytest.approx(0.65)


def test_a_kit_cascade_in_error_fails_after_the_cell_figures():
    moved = {1: {"A": 0.0}}
    cell = cascade.Side(2, {(1, "CO"): 300e-12}, moved, 50e-15, 2e-9, 20e-15, glitches=0)
    kit = cascade.Side(1, {(1, "CO"): 300e-12}, moved, 50e-15, 2e-9, 20e-15, glitches=0)
    result = {}
    with pytest.raises(bench.BenchError, match="kit cascade"):
        cascade.figures(plain(), {"cell": cell, "kit": kit}, result)
    assert list(result) == ["transitions", "errors", "glitches", "delay_ps", "energy_fj",
                            "power_first_uw", "pdp_first_fj", "kit_glitches"]
    assert result["errors"] == 2


def test_a_cascade_with_no_delay_fails():
    moved = {1: {"A": 0.0}}
    cell = cascade.Side(1, {}, moved, 50e-15, 2e-9, 20e-15, glitches=0)
    with pytest.raises(bench.BenchError, match="no delay was measured"):
        cascade.figures(plain(), {"cell": cell, "kit": cell})


def test_every_figure_is_printed_in_order(capsys):
    moved = {1: {"A": 0.0}, 2: {"A": 0.0}}
    cell = cascade.Side(0, {(1, "CO"): 300e-12, (2, "S"): 400e-12}, moved, 50e-15, 4e-9, 20e-15,
                        glitches=0)
    result = cascade.figures(plain(), {"cell": cell, "kit": cell})
    bench.show(result, cascade.FIGURES)
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == list(cascade.FIGURES)


@pytest.mark.parametrize("first", [None, 0.0, -1e-18])
def test_a_first_adder_without_positive_energy_fails(first):
    moved = {1: {"A": 0.0}}
    cell = cascade.Side(0, {(1, "CO"): 300e-12}, moved, 50e-15, 2e-9, first, glitches=0)
    with pytest.raises(bench.BenchError, match="first adder's energy"):
        cascade.figures(plain(), {"cell": cell, "kit": cell})


def test_adder_one_has_a_supply_of_its_own_on_both_sides():
    setup = fixture()
    found = instances(cascade.deck(setup, [(0, 0, 0), (1, 1, 0)]), setup)
    assert found["xcell1"][1]["VDD"] == "vdd_cell_adder1"
    assert {found[f"xcell{stage}"][1]["VDD"] for stage in (2, 3, 4)} == {"vdd_cell"}
    kit = {name: pins["VDD"] for name, (cell, pins) in found.items()
           if name.startswith("xkit") and "VDD" in pins}
    assert {pin for name, pin in kit.items() if name.startswith("xkit1_")} == {"vdd_kit_adder1"}
    assert {pin for name, pin in kit.items() if not name.startswith("xkit1_")} == {"vdd_kit"}


# waveform files

def write_waves(folder, setup, rows):
    path = folder / bench.MAIN / bench.WAVES
    path.parent.mkdir(parents=True, exist_ok=True)
    header = ["time"] + [f"v({name})" for name in cascade.traces(setup)]
    path.write_text("\n".join([" ".join(header), *rows]) + "\n")


def row(time, value, count):
    return " ".join([f"{time:e}"] + [f"{value:e}"] * count)


def test_waveform_file_is_read(tmp_path):
    setup = plain()
    count = len(cascade.traces(setup))
    assert count == 34
    write_waves(tmp_path, setup, [row(0, 0, count), row(1e-12, 0.6, count)])
    waves = cascade.read_waves(tmp_path, setup)
    assert waves["time"] == [0, 1e-12] and waves["k4_co"] == [0, 0.6]


@pytest.mark.parametrize("damage, message", [
    ("garbled", "garbled"), ("short", "values"), ("header", "header"), ("absent", "missing")])
def test_missing_or_garbled_waveforms_fail(tmp_path, damage, message):
    setup = plain()
    count = len(cascade.traces(setup))
    rows = [row(0, 0, count), row(1e-12, 0.6, count)]
    if damage == "garbled":
        rows[1] = rows[1].replace("6.000000e-01", "6.0000.00e-01", 1)
    elif damage == "short":
        rows[1] = row(1e-12, 0.6, count - 1)
    if damage != "absent":
        write_waves(tmp_path, setup, rows)
    if damage == "header":
        path = tmp_path / bench.MAIN / bench.WAVES
        path.write_text(path.read_text().replace("v(c4_s)", "v(c4_x)"))
    with pytest.raises(bench.BenchError, match=message):
        cascade.read_waves(tmp_path, setup)


def test_a_run_that_writes_garbled_waveforms_fails(tmp_path, monkeypatch):
    setup = fixture()
    count = len(cascade.traces(setup))

    def run(deck, folder, expect=()):
        if folder.name == bench.MAIN:
            write_waves(tmp_path, setup, [row(0, 0, count), row(1e-12, 0.6, count)[:-3] + "x"])
        return {name: -1e-15 for name in expect}

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(bench.BenchError, match="garbled"):
        cascade.simulate(setup, tmp_path)


# simulations

def test_ripple_delay_and_energy_of_the_rc_adder_by_hand(tmp_path):
    setup = fixture()
    # carries rise, fall, hold, rise and fall, inputs switching together only in one direction
    vectors = [(0, 0, 0), (1, 1, 0), (0, 1, 0), (0, 0, 0), (1, 0, 1), (0, 0, 0)]
    found = cascade.simulate(setup, tmp_path, vectors)
    result = cascade.figures(setup, found)
    cell = found["cell"]

    assert cell.errors == found["kit"].errors == 0
    # each output moves once at most per transition, through one switched RC
    assert cell.glitches == found["kit"].glitches == 0
    assert sorted(cell.delays) == [(1, "CO"), (2, "S"), (4, "CO"), (5, "S")]
    for (index, output), value in cell.delays.items():
        edge = 1 if output == "CO" else -1
        assert value == pytest.approx(hand_delay(edge), rel=0.02)
    assert hand_delay(-1) == pytest.approx(900 * math.log(2) * 1e-12)
    assert result["delay_ps"] == pytest.approx(hand_delay(-1) * 1e12, rel=0.02)
    assert result["transitions"] == 5

    # every rise of an output draws C VDD^2 from the cell supply, and the inputs draw nothing
    levels = [cascade.ripple(setup, vector) for vector in vectors]
    drawn = sum(CAPACITANCE[output] * VDD ** 2
                for before, after in zip(levels, levels[1:])
                for stage in range(4) for output in ("S", "CO")
                if after[stage][output] > before[stage][output])
    assert result["energy_fj"] == pytest.approx(drawn / 5 * 1e15, rel=0.02)

    # adder 1 alone: the rises of its own outputs, over the five 2 ns vectors
    first = sum(CAPACITANCE[output] * VDD ** 2
                for before, after in zip(levels, levels[1:]) for output in ("S", "CO")
                if after[0][output] > before[0][output])
    power = first / (5 * setup.period)
    assert result["power_first_uw"] == pytest.approx(power * 1e6, rel=0.02)
    assert result["pdp_first_fj"] == pytest.approx(power * hand_delay(-1) * 1e15, rel=0.03)
    for name in ("kit_delay_ratio", "kit_energy_ratio", "kit_pdp_ratio"):
        assert result[name] == pytest.approx(1, abs=1e-3)


def test_failed_simulation_exits_non_zero(tmp_path, capsys, monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    status = cascade.main(["cc_fa_1", "--corner", "typ_1p20V_25C", "--netlist",
                           str(CASES / "cascade_broken.spice"), "--folder", str(tmp_path)])
    assert status != 0
    captured = capsys.readouterr()
    assert "cascade cc_fa_1: ngspice" in captured.err and captured.out == ""


def test_missing_netlist_exits_non_zero(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    status = cascade.main(["cc_fa_1", "--netlist", str(tmp_path / "cc_fa_1.spice"),
                           "--folder", str(tmp_path)])
    assert status != 0
    assert "missing" in capsys.readouterr().err


def test_a_cell_that_is_not_an_adder_exits_non_zero(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    status = cascade.main(["cc_xorxnor_1", "--netlist", str(CASES / "bench_broken.spice"),
                           "--folder", str(tmp_path)])
    assert status != 0
    assert "not the A B CI and CO of an adder" in capsys.readouterr().err
