import pytest

from adc10 import codes
from scripts import logic_vectors as vectors


def fields(value):
    return value >> 20, value >> 10 & 0x3FF, value & 0x3FF


def test_word_puts_d1_at_the_top_and_the_code_above_the_decisions():
    assert fields(vectors.word([1] * 10)) == (1023, 0x3FF, 0)
    assert fields(vectors.word([-1] * 10)) == (0, 0, 0x3FF)
    assert fields(vectors.word([1] + [0] * 9)) == (768, 0x200, 0)
    assert fields(vectors.word([0] * 9 + [-1])) == (511, 0, 0x001)


def test_word_marks_an_invalid_pair_with_both_decisions():
    assert fields(vectors.word([0, 1] + [0] * 8, invalid={0})) == (640, 0x300, 0x200)


def test_d1_changes_at_both_thresholds():
    edges = vectors.transitions()[0]
    assert edges == pytest.approx([-codes.THRESHOLD, codes.THRESHOLD], abs=1e-12)


def test_carry_streams_sit_either_side_of_their_edge():
    for first, edges in vectors.transitions().items():
        for edge in edges[:8]:
            below = codes.digits(edge - vectors.SIDE)
            above = codes.digits(edge + vectors.SIDE)
            assert below[:first] == above[:first]
            assert below[first] < above[first]


def test_streams_cover_both_ends_and_every_digit_value_at_every_place():
    words = vectors.build()
    found = {fields(value)[0] for value in words}
    assert {0, 1023} <= found
    for place in range(10):
        bit = 1 << (9 - place)
        plus = {bool(fields(value)[1] & bit) for value in words}
        minus = {bool(fields(value)[2] & bit) for value in words}
        assert plus == minus == {False, True}
