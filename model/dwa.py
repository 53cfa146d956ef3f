"""Reference model of the data weighted averaging (DWA) logic."""

from typing import Iterable, NamedTuple

ELEMENTS = 8


class Step(NamedTuple):
    code: int
    selection: int
    pointer: int


def check_code(code) -> int:
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"DWA code must be an integer, got {code!r}")
    if not 0 <= code <= ELEMENTS:
        raise ValueError(f"DWA code {code} is outside 0..{ELEMENTS}")
    return code


def count_ones(pattern) -> int:
    if isinstance(pattern, bool) or not isinstance(pattern, int):
        raise TypeError(f"comparator pattern must be an integer, got {pattern!r}")
    if not 0 <= pattern < 1 << ELEMENTS:
        raise ValueError(f"comparator pattern {pattern:#x} does not fit in {ELEMENTS} bits")
    return bin(pattern).count("1")


def thermometer(code) -> int:
    return (1 << check_code(code)) - 1


def selection(pointer: int, code) -> int:
    """Mask of the selected elements (bit i is element i)."""
    if isinstance(pointer, bool) or not isinstance(pointer, int) or not 0 <= pointer < ELEMENTS:
        raise ValueError(f"DWA pointer {pointer!r} is outside 0..{ELEMENTS - 1}")
    window = thermometer(code) << pointer
    return (window | window >> ELEMENTS) & ((1 << ELEMENTS) - 1)


def run(codes: Iterable, pointer: int = 0) -> list[Step]:
    """Selections and pointers for a code sequence, starting from the reset pointer.

    Each step holds the selection made with the pointer before the clock edge and the
    pointer after it.
    """
    steps = []
    for code in codes:
        mask = selection(pointer, code)
        pointer = (pointer + code) % ELEMENTS
        steps.append(Step(code, mask, pointer))
    return steps


def run_patterns(patterns: Iterable, pointer: int = 0) -> list[Step]:
    """As run(), from raw comparator patterns whose ones are counted."""
    return run([count_ones(pattern) for pattern in patterns], pointer)


def selection_bits(mask: int) -> list[int]:
    return [(mask >> element) & 1 for element in range(ELEMENTS)]
