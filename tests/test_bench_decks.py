# Tests common to every bench deck
import pytest

from decks import control, multiplied

DECKS = ["dc_lines", "square_lines", "ring_lines", "replica_lines"]


@pytest.mark.parametrize("deck", DECKS)
def test_deck_instances_have_no_multiplier(request, deck):
    instances, with_multiplier = multiplied(request.getfixturevalue(deck))

    assert instances
    assert with_multiplier == []


@pytest.mark.parametrize("deck", DECKS)
def test_deck_runs_on_one_thread(request, deck):
    assert "set num_threads=1" in control(request.getfixturevalue(deck))
