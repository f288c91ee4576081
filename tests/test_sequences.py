from itertools import permutations, product

import pytest

from chord_carry import sequences


def pairs(walk):
    return list(zip(walk, walk[1:]))


@pytest.mark.parametrize("inputs, count", [(2, 12), (3, 56)])
def test_transitions_take_every_ordered_pair_once(inputs, count):
    walk = sequences.transitions(inputs)
    assert len(walk) == count + 1
    assert walk[0] == (0,) * inputs
    states = list(product((0, 1), repeat=inputs))
    assert sorted(pairs(walk)) == sorted(permutations(states, 2))


def test_cube_walk_toggles_every_input_from_every_state_once():
    walk = sequences.cube_walk(5)
    assert len(walk) == 161
    assert walk[0] == (0,) * 5
    toggled = []
    for before, after in pairs(walk):
        changed = [position for position in range(5) if before[position] != after[position]]
        assert len(changed) == 1
        toggled.append((before, changed[0]))
    assert sorted(toggled) == sorted(product(product((0, 1), repeat=5), range(5)))


def test_sequences_repeat_exactly():
    assert sequences.transitions(3) == sequences.transitions(3)
    assert sequences.cube_walk(5) == sequences.cube_walk(5)


@pytest.mark.parametrize("inputs", [1, 4, 0, True, "2"])
def test_transitions_refuse_another_input_count(inputs):
    with pytest.raises(sequences.SequenceError):
        sequences.transitions(inputs)


@pytest.mark.parametrize("inputs", [0, -5, 2.0, True])
def test_cube_walk_refuses_a_bad_input_count(inputs):
    with pytest.raises(sequences.SequenceError):
        sequences.cube_walk(inputs)


def test_vector_starts_follow_the_lead_in_and_the_period():
    walk = sequences.transitions(2)
    starts = sequences.starts(walk)
    assert starts[:3] == [0.0, pytest.approx(1e-9), pytest.approx(3e-9)]
    assert sequences.length(walk) == pytest.approx(1e-9 + 12 * 2e-9)
    longer = sequences.starts(walk, period=3e-9)
    assert longer[-1] == pytest.approx(1e-9 + 11 * 3e-9)
    assert sequences.length(walk, period=3e-9) == pytest.approx(1e-9 + 12 * 3e-9)


def test_a_period_that_is_not_positive_fails():
    with pytest.raises(sequences.SequenceError):
        sequences.starts(sequences.transitions(2), period=0)
