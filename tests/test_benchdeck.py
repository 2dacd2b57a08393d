# ----------------------------------------------------------------------------
# test_benchdeck.py : text of the shared ring deck and control drivers
# ----------------------------------------------------------------------------
import re
from types import SimpleNamespace

import pytest

from benches import cp, ring
from cirmo import benchdeck, tuning


def lines(deck):
    return [line.split() for line in deck.splitlines() if line.strip()]


def element(deck, name):
    found = [words for words in lines(deck) if words[0].lower() == name.lower()]
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return found[0]


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------

def test_static_code_sets_each_bit_through_one_kilohm():
    code_lines = benchdeck.static_code(0b10110)
    assert [line.split()[1] for line in code_lines] == ["vss", "hi", "hi", "vss", "hi"]
    assert all(line.endswith("{1k*rscale}") for line in code_lines)


@pytest.mark.parametrize("code", [-1, 32])
def test_static_code_out_of_range_fails(code):
    with pytest.raises(ValueError):
        benchdeck.static_code(code)


# ----------------------------------------------------------------------------
# Ring deck
# ----------------------------------------------------------------------------

def test_ring_deck_is_complete():
    deck = benchdeck.ring(benchdeck.static_code(5), 0.35, 2e-12, 3.2e-9)
    assert not re.search(r"\{\{|\}\}", deck)
    assert not any(line.strip().lower().startswith(".include") for line in deck.splitlines())
    assert ".subckt ring " in deck
    assert deck.count(".subckt bench_drive") == 1
    assert element(deck, "Vfine")[-1] == "0.35000"
    assert element(deck, ".tran") == [".tran", "2e-12", "3.2e-09", "0", "2e-12", "uic"]


def test_ring_on_own_supply():
    shared = benchdeck.ring(benchdeck.static_code(5), 0.35, 2e-12, 3.2e-9)
    own = benchdeck.ring(benchdeck.static_code(5), 0.35, 2e-12, 3.2e-9, own_supply=True)
    assert element(shared, "Xring")[-3] == "vdd"
    assert not any(words[0] == "Vring" for words in lines(shared))
    assert element(own, "Xring")[-3] == "vdr"
    assert element(own, "Vring")[1:3] == ["vdr", "0"]


def test_trap_option_only_when_asked():
    plain = benchdeck.ring(benchdeck.static_code(5), 0.35, 2e-12, 3.2e-9)
    trap = benchdeck.ring(benchdeck.static_code(5), 0.35, 2e-12, 3.2e-9, trap=True)
    assert "method=trap" not in plain
    assert element(trap, ".options") == [".options", "method=trap"]


def test_ring_bench_and_tuning_share_the_deck():
    # the two decks differ only in the ring supply, the named method and the saved vectors
    bench = ring.bench_body(benchdeck.static_code(9), 0.4, 2e-12, 3.2e-9)
    tune = benchdeck.ring(benchdeck.static_code(9), 0.4, tuning.MAX_STEP, tuning.STOP, trap=True)
    assert element(bench, ".save")[1:] == ring.SAVED
    bench_lines = [words for words in lines(bench) if words[0] not in ("Vring", ".save")]
    tune_lines = [words for words in lines(tune) if words[0] != ".options"]
    assert len(bench_lines) == len(tune_lines)
    differing = [pair for pair in zip(bench_lines, tune_lines) if pair[0] != pair[1]]
    assert [pair[0][0] for pair in differing] == ["Xring"]


# ----------------------------------------------------------------------------
# Drivers in the cp bench
# ----------------------------------------------------------------------------

def test_cp_deck_uses_the_shared_drivers():
    program, _, _ = cp.packet_program()
    corner = SimpleNamespace(vdd=0.7, temp=25)
    text, _ = cp.deck(corner, program, 0.35)
    assert text.count(".subckt bench_drive") == 1
    assert benchdeck.DRIVERS in text
