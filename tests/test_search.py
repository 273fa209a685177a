"""Band and tail searches of the bench, on made-up oscillators."""

import numpy as np
import pytest

from dratank import bench
from dratank.bench import TARGET_HZ, Swing
from dratank.decks import BenchError

FLOOR = TARGET_HZ * (1 - 1 / 512)


class Oscillator:
    """A stand-in for bench.oscillate that gives a table's value per code and counts the rounds of decks."""

    def __init__(self, monkeypatch, kind, values, broken=None):
        self.kind, self.values, self.broken = kind, values, broken
        self.runs, self.rounds, self.inside = [], 0, False
        monkeypatch.setattr(bench, "oscillate", self.oscillate)
        monkeypatch.setattr(bench, "side_by_side", self.side_by_side)

    def side_by_side(self, *calls):
        self.rounds += 1
        self.inside = True
        try:
            return [call() for call in calls]
        finally:
            self.inside = False

    def oscillate(self, corner, band, tail, vtune, tag, vdd=None, temperature=None):
        assert self.inside, "a deck ran outside a round"
        code = band if self.kind == "band" else tail
        assert tag == f"{self.kind}{code}"
        self.runs.append(code)
        if code == self.broken:
            raise BenchError(f"ngspice failed on osc_{tag}")
        if self.kind == "band":
            return Swing(self.values[code], 0.8, 2e-3)
        assert band == 16
        return Swing(3.2e9, self.values[code], 2e-3)


# Reference searches, as the logic runs them

def binary_band(freqs):
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        if freqs[trial] >= FLOOR:
            code = trial
    neighbour = code + 1 if freqs[code] > TARGET_HZ else code - 1
    if 0 <= neighbour < 32 and abs(freqs[neighbour] - TARGET_HZ) < abs(freqs[code] - TARGET_HZ):
        code = neighbour
    return code


def binary_tail(amplitudes, target):
    code = 0
    for bit in reversed(range(6)):
        trial = code | (1 << bit)
        if amplitudes[trial] < target:
            code = trial
    return min(code + 1, 63)


def band_tables():
    """Falling band tables with 0 to 32 bands at or above the floor, the target at several places between two bands."""
    for step in (0.001, 0.004, 0.02):
        for above in range(33):
            for share in (0.0, 0.25, 0.5, 0.75, 0.999):
                offset = -1 / 512 + share * step
                yield [TARGET_HZ * (1 + step * (above - 1 - code) + offset) for code in range(32)]


def tail_cases():
    """Rising tail tables, one with a flat top, and a set point at, between, below and above every code's amplitude."""
    steady = [0.3 + 0.01 * code for code in range(64)]
    flat = [min(amplitude, 0.7) for amplitude in steady]
    for amplitudes in (steady, flat):
        for target in sorted({*amplitudes, *(a - 0.005 for a in amplitudes), amplitudes[-1] + 0.005}):
            yield amplitudes, target


def check_runs(oscillator, table):
    assert len(oscillator.runs) == len(set(oscillator.runs)), f"a code ran twice: {oscillator.runs}"
    assert sorted(table) == sorted(oscillator.runs)


def test_band_search_gives_the_logic_band_in_four_rounds(monkeypatch):
    print("band search: the binary search's band, every code once, at most 4 rounds with the neighbour")
    answers, worst = set(), 0
    for freqs in band_tables():
        oscillator = Oscillator(monkeypatch, "band", freqs)
        code, table = bench.find_band(None, 20, 0.9)
        assert code == binary_band(freqs), f"table {np.round(np.array(freqs) / 1e9, 4)}"
        assert table[code] == freqs[code]
        check_runs(oscillator, table)
        assert all(table[c] == freqs[c] for c in table)
        answers.add(code)
        worst = max(worst, oscillator.rounds)
    print(f"band search: bands {min(answers)} to {max(answers)} found, at most {worst} rounds")
    assert answers == set(range(32))
    assert worst <= 4


def test_band_search_ends_keep_band_0_and_31(monkeypatch):
    print("band search: every band below the floor gives band 0, every band above it band 31")
    Oscillator(monkeypatch, "band", [0.99 * TARGET_HZ - code * 1e6 for code in range(32)])
    code, table = bench.find_band(None, 20, 0.9)
    assert code == 0 and 0 in table
    Oscillator(monkeypatch, "band", [1.2 * TARGET_HZ - code * 1e6 for code in range(32)])
    assert bench.find_band(None, 20, 0.9)[0] == 31


def test_band_search_keeps_the_nearer_neighbour_in_both_orders(monkeypatch):
    print("band search: the band below or above the target, whichever lies nearer, and a tie keeps the one found")
    # Bands 9 and 10 sit a few MHz either side of the target, and band 10 is the last above the floor
    for above, below, expected in ((2e6, 3e6, 9), (3e6, 2e6, 10), (3e6, 3e6, 10)):
        freqs = [TARGET_HZ + above + 0.02 * TARGET_HZ * (9 - code) for code in range(32)]
        freqs[10] = TARGET_HZ - below
        Oscillator(monkeypatch, "band", freqs)
        assert bench.find_band(None, 20, 0.9)[0] == expected == binary_band(freqs)


def test_tail_trim_gives_the_logic_code_in_four_rounds(monkeypatch):
    print("tail trim: the binary search's code, every code once, at most 4 rounds")
    answers, worst = set(), 0
    for amplitudes, target in tail_cases():
        oscillator = Oscillator(monkeypatch, "tail", amplitudes)
        code, table = bench.trim_tail(None, 0.9, target)
        assert code == binary_tail(amplitudes, target), f"set point {target:.3f}"
        assert table[code].amplitude == amplitudes[code]
        check_runs(oscillator, table)
        answers.add(code)
        worst = max(worst, oscillator.rounds)
    print(f"tail trim: codes {min(answers)} to {max(answers)} found, at most {worst} rounds")
    assert answers == set(range(1, 64))
    assert worst <= 4


def test_tail_trim_ends_give_code_1_and_63(monkeypatch):
    print("tail trim: a set point below every amplitude gives code 1, one above them all code 63")
    amplitudes = [0.3 + 0.01 * code for code in range(64)]
    Oscillator(monkeypatch, "tail", amplitudes)
    assert bench.trim_tail(None, 0.9, 0.1)[0] == 1
    Oscillator(monkeypatch, "tail", amplitudes)
    code, table = bench.trim_tail(None, 0.9, 2.0)
    assert code == 63 and 63 in table


def test_unsorted_tables_give_a_code_in_range(monkeypatch):
    print("searches: shuffled tables end on a measured code in range, each code run once")
    rng = np.random.default_rng(7)
    for _ in range(40):
        freqs = list(TARGET_HZ * (1 + rng.uniform(-0.05, 0.05, 32)))
        oscillator = Oscillator(monkeypatch, "band", freqs)
        code, table = bench.find_band(None, 20, 0.9)
        assert 0 <= code < 32 and code in table
        check_runs(oscillator, table)
        assert oscillator.rounds <= 5

        amplitudes = list(rng.uniform(0.3, 1.0, 64))
        oscillator = Oscillator(monkeypatch, "tail", amplitudes)
        code, table = bench.trim_tail(None, 0.9, 0.8)
        assert 1 <= code <= 63 and code in table
        check_runs(oscillator, table)
        assert oscillator.rounds <= 4
        # The trim still ends where the amplitude first reaches after a code that did not
        if code < 63:
            assert table[code].amplitude >= 0.8
        if 1 < code < 63:
            assert table[code - 1].amplitude < 0.8


def test_failed_deck_fails_the_search(monkeypatch):
    print("searches: a deck that fails stops the band search and the trim")
    Oscillator(monkeypatch, "band", [TARGET_HZ] * 32, broken=11)
    with pytest.raises(BenchError):
        bench.find_band(None, 20, 0.9)
    Oscillator(monkeypatch, "tail", [0.5] * 64, broken=22)
    with pytest.raises(BenchError):
        bench.trim_tail(None, 0.9, 0.8)
