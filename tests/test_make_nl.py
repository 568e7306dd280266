# =============================================================================
# test_make_nl.py    nl decks from bench/make_nl.py
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import make_nl  # noqa: E402


def test_committed_decks_are_the_generated_ones(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "bench" / "make_nl.py"), str(tmp_path)],
                   check=True, timeout=60)
    for path in sorted(tmp_path.iterdir()):
        assert path.read_text() == (ROOT / "bench" / path.name).read_text(), path.name


def test_stepped_deck_reaches_every_level():
    deck = make_nl.stepped_deck()
    assert deck.startswith("* nl.sp ")
    flops = re.findall(r"^ASTEP(\d+) (\S+) step_clk", deck, re.M)
    assert [int(number) for number, _ in flops] == list(range(1, 11))
    assert flops[0][1] == "step_one"
    assert all(data == f"step_q{int(number) - 1}" for number, data in flops[1:])

    source = re.search(r"^BVINS vin_src 0 v=(.*)$", deck, re.M).group(1)
    terms = source.split(" + ")
    levels = [float(terms[0])]
    for bit, term in enumerate(terms[1:], start=1):
        weight, name = term.split("*")
        assert name == f"v(step{bit})"
        levels.append(levels[-1] + float(weight))
    assert levels == pytest.approx(make_nl.LEVELS)

    assert "stop when v(step10) > 0.5" in deck
    assert "div_factor=5 high_cycles=1 i_count=1 " in deck


def test_stepped_deck_bound_covers_lowest_trimmed_full_scale():
    deck = make_nl.stepped_deck()
    stop = float(re.search(r"^tran 0\.5n (\S+) 0 \S+ uic$", deck, re.M).group(1))
    needed = sum(make_nl.PERIODS_COUNTED / (make_nl.F_FS_TRIMMED_LOW * vin)
                 for vin in make_nl.LEVELS)
    assert needed < stop < 1.2 * needed


def test_stepped_deck_takes_the_maximum_step():
    assert re.search(r"^tran 0\.5n \S+ 0 5n uic$", make_nl.stepped_deck(), re.M)
    assert re.search(r"^tran 0\.5n \S+ 0 2n uic$", make_nl.stepped_deck(max_step="2n"), re.M)
    for variant in (make_nl.LONG, make_nl.LOW):
        assert variant["maxstep"] == "2n"


def test_timed_levels_hold_their_periods():
    rows = make_nl.schedule()
    assert [row[0] for row in rows] == make_nl.LEVELS
    for vin, start, stop in rows:
        periods = (stop - start - make_nl.LEAD) * make_nl.F_FS_LOW * vin
        assert periods > 4.0
