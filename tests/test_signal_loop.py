"""Known answers for the common centroid of sccore's capacitor halves in layout/signal_loop.py."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import signal_loop  # noqa: E402


def test_drawn_halves_share_one_centroid():
    found = signal_loop.centroids(signal_loop.HALVES)
    assert found == {"a": (1.5, 2.0), "b": (1.5, 2.0), "f": (1.5, 2.0)}


def test_centroid_of_an_offset_block():
    halves = {(0, 4): "a", (1, 6): "a", (0, 5): "b", (1, 5): "b"}
    assert signal_loop.centroids(halves) == {"a": (0.5, 5.0), "b": (0.5, 5.0)}


@pytest.mark.parametrize("first, second", [((1, 1), (1, 2)), ((1, 2), (1, 1))])
def test_swapped_halves_fail(first, second):
    halves = dict(signal_loop.HALVES)
    halves[first], halves[second] = halves[second], halves[first]
    with pytest.raises(SystemExit):
        signal_loop.centroids(halves)


def test_side_by_side_halves_fail():
    with pytest.raises(SystemExit):
        signal_loop.centroids({(1, 1): "a", (1, 2): "a", (2, 1): "b", (2, 2): "b"})


def test_missing_half_fails():
    halves = dict(signal_loop.HALVES)
    del halves[(2, 3)]
    with pytest.raises(SystemExit):
        signal_loop.centroids(halves)
