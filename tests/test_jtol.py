import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import jtol  # noqa: E402


def test_tolerance_stops_at_the_first_error():
    runs = {0.3: (0, 6400), 1.0: (0, 6400), 0.5: (0, 6400), 2.0: (3, 6400), 4.0: (0, 6400)}
    assert jtol.tolerance(runs, 6400) == 1.0


def test_a_run_out_of_sync_fails_even_without_errors():
    runs = {0.3: (0, 6400), 0.5: (0, 5160), 1.0: (0, 6400)}
    assert jtol.tolerance(runs, 6400) == 0.3


def test_no_tolerance_when_the_smallest_fails():
    assert jtol.tolerance({0.3: (1, 6400), 0.5: (0, 6400)}, 6400) is None


def test_beats_cover_three_periods():
    assert jtol.beats(1e6) == 800
    assert jtol.beats(0.1e6) == 7500


def test_figures_read_and_refuse():
    assert jtol.figures("start = 0\nsj_errors = 2\nsj_bits = 6400\n") == (2, 6400)
    with pytest.raises(ValueError):
        jtol.figures("start = 0\nlocked = 0\nlock_time_us = 40.000\n")
