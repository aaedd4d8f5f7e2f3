import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_figures as figures  # noqa: E402


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_maximum_is_the_largest(order):
    found = [("tt", 0.10), ("ss_cold", 0.12)][::order]
    assert figures.worst({"max": 0.3}, found) == ("ss_cold", 0.12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_minimum_is_the_smallest(order):
    found = [("tt", 46.6), ("ff_cold", 46.5)][::order]
    assert figures.worst({"min": 32}, found) == ("ff_cold", 46.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_window_is_furthest_from_its_middle(order):
    found = [("tt", -0.04), ("ss_cold", -0.07), ("ff_cold", 0.05)][::order]
    assert figures.worst({"min": -0.5, "max": 0.5}, found) == ("ss_cold", -0.07)


def test_a_row_without_a_figure_fails():
    with pytest.raises(figures.FigureError):
        figures.electrical_table([{"name": "ripple", "figure": "response.ripple_db", "max": 0.3}], {}, "a run")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.measured(tmp_path)
