# ============================================================================
# test_decoder_halves.py  the decoder bench's halves hold every address change
# ============================================================================

import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
STIMULUS = ROOT / "benches" / "stimulus"
WORDS = 16


def addresses(name):
    cycles = json.loads((STIMULUS / f"{name}.json").read_text())["cycles"]
    if not cycles:
        raise ValueError(f"{name} has no cycles")
    return [address for _, address, _ in cycles]


def changes(sequence):
    return [(a, b) for a, b in zip(sequence, sequence[1:])]


def test_halves_hold_every_ordered_change_once():
    first, second = addresses("decoder_first"), addresses("decoder_second")
    together = changes(first) + changes(second)
    every = [(a, b) for a in range(WORDS) for b in range(WORDS) if a != b]
    assert sorted(together) == sorted(every)


def test_second_half_starts_at_the_first_half_s_last_address():
    assert addresses("decoder_second")[0] == addresses("decoder_first")[-1]


def test_halves_are_the_whole_circuit():
    whole = addresses("decoder")
    first, second = addresses("decoder_first"), addresses("decoder_second")
    assert first + second[1:] == whole
    assert abs(len(first) - len(second)) <= 1


def test_a_missing_change_is_seen():
    first = addresses("decoder_first")[:-1]
    together = changes(first) + changes(addresses("decoder_second"))
    assert len(set(together)) < WORDS * (WORDS - 1)


def test_missing_stimulus_fails():
    with pytest.raises(FileNotFoundError):
        addresses("decoder_third")
