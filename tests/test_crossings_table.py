import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import crossings_table  # noqa: E402

CONFIG = """
[[spec]]
name = "gap"
figure = "clkgen.gap12_ns"
min = 2
max = 5
unit = "ns"

[[spec]]
name = "ron"
figure = "switch_ron.ron_tg_max_ohm"
max = 1500
unit = "ohm"
"""


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "crossings.toml"
    path.write_text(CONFIG)
    return path


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},u,schematic\n" for row, where, value in rows))
    return path


@pytest.mark.parametrize("value, missed", [(1.9, True), (2.0, False), (4.9, False), (5.1, True)])
def test_both_bounds_of_a_window_are_held(value, missed):
    assert crossings_table.within(value, ">= 2 and <= 5") is not missed


def test_a_missed_crossing_is_marked_in_either_order(config, tmp_path):
    for rows in ([("ron", "sf_cold", "1600"), ("ron", "fs_hot", "900")], [("ron", "fs_hot", "900"), ("ron", "sf_cold", "1600")]):
        values = write_values(tmp_path / "values.csv", rows)
        crossings_table.main([str(values), "--config", str(config), "--run", "test run"])
        text = crossings_table.table([{"row": r, "where": w, "value": v} for r, w, v in rows], crossings_table.limits(config)[0], "test run")
        assert text.count("(missed)") == 1
        assert "1600 ohm (missed)" in text and "900 ohm\n" in text


def test_block_and_run_are_named(config):
    text = crossings_table.table([{"row": "gap", "where": "sf_cold", "value": "2.5"}], crossings_table.limits(config)[0], "make crossings on abc")
    assert "clock generator" in text and "make crossings on abc" in text and ">= 2 and <= 5 ns" in text


@pytest.mark.parametrize("rows", [[], [("gap", "tt", "none")], [("unknown", "tt", "1")]])
def test_garbled_or_empty_values_fail(config, tmp_path, rows):
    values = write_values(tmp_path / "values.csv", rows)
    with pytest.raises(ValueError):
        crossings_table.main([str(values), "--config", str(config), "--run", "test run"])


def test_missing_values_file_fails(config, tmp_path):
    with pytest.raises(OSError):
        crossings_table.main([str(tmp_path / "absent.csv"), "--config", str(config), "--run", "test run"])


def test_a_crossing_without_a_figure_is_listed_and_fails(config, tmp_path, capsys):
    values = write_values(tmp_path / "values.csv", [("gap", "sf_cold", "2.5")])
    config.write_text('[[corner]]\nname = "sf_cold"\n[[corner]]\nname = "fs_hot"\n' + CONFIG)
    assert crossings_table.main([str(values), "--config", str(config), "--run", "test run"]) == 1
    text = capsys.readouterr().out
    assert text.count("no figure, the run failed") == 3
