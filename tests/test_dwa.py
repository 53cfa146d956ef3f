import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import dwa  # noqa: E402


def test_known_sequence_pointers():
    steps = dwa.run([3, 4, 0, 2, 5, 3])
    assert [step.pointer for step in steps] == [3, 7, 7, 1, 6, 1]


def test_known_sequence_selections():
    steps = dwa.run([3, 4, 0, 2, 5, 3])
    assert [step.selection for step in steps] == [
        0b00000111,
        0b01111000,
        0b00000000,
        0b10000001,
        0b00111110,
        0b11000001,
    ]


def test_full_code_selects_every_element_and_keeps_pointer():
    steps = dwa.run([8, 8], pointer=5)
    assert [step.selection for step in steps] == [0xFF, 0xFF]
    assert [step.pointer for step in steps] == [5, 5]


def test_every_element_used_equally_over_a_full_turn():
    steps = dwa.run([3] * 8)
    uses = [sum(dwa.selection_bits(step.selection)[element] for step in steps) for element in range(8)]
    assert uses == [3] * 8


def test_patterns_are_counted_not_decoded():
    assert dwa.run_patterns([0b10100001]) == dwa.run([3])
    assert dwa.count_ones(0b11110000) == 4


def test_selection_bits_order():
    assert dwa.selection_bits(0b10000001) == [1, 0, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("code", [-1, 9, 16])
def test_code_out_of_range_fails(code):
    with pytest.raises(ValueError, match="outside 0..8"):
        dwa.run([1, code])


@pytest.mark.parametrize("code", ["3", 3.0, None, True])
def test_garbled_code_fails(code):
    with pytest.raises(TypeError):
        dwa.run([code])


@pytest.mark.parametrize("pattern", [-1, 256, "0xff", 1.5])
def test_garbled_pattern_fails(pattern):
    with pytest.raises((TypeError, ValueError)):
        dwa.run_patterns([pattern])


def test_bad_start_pointer_fails():
    with pytest.raises(ValueError):
        dwa.run([1], pointer=8)
