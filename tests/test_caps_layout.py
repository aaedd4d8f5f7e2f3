import dataclasses
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))
import caps  # noqa: E402
import caps_ratio  # noqa: E402
from model.coefficients import read_table  # noqa: E402
from spicerun import BenchError  # noqa: E402

CENTROID_TOLERANCE_UM = 0.001


@pytest.fixture(scope="module")
def branches():
    return read_table(ROOT / "model/branches.csv")


@pytest.fixture(scope="module")
def blocks(branches):
    return caps.place(branches)


# PLACEMENT
def test_every_branch_half_gets_its_units(branches, blocks):
    for block in blocks:
        for branch in branches:
            for half in caps.HALVES:
                found = sum(1 for unit in block.units.values() if unit == (branch.name, half))
                assert found == (branch.value if branch.integrator == block.integrator else 0), (branch.name, half)


def test_halves_share_the_integrator_centre(branches, blocks):
    for block in blocks:
        for branch in branches:
            if branch.integrator != block.integrator:
                continue
            for half in caps.HALVES:
                x, y = caps.centroid(block, branch.name, half)
                assert abs(x) < CENTROID_TOLERANCE_UM and abs(y) < CENTROID_TOLERANCE_UM, (branch.name, half, x, y)


def test_units_stay_inside_their_block_and_columns_fit_their_tracks(blocks):
    for block in blocks:
        for (x, y), unit in block.units.items():
            assert abs(x) <= block.pairs and abs(y) <= caps.ROW_PAIRS, unit
        for column in range(-block.pairs, block.pairs + 1):
            halves = {unit for (x, _), unit in block.units.items() if x == column}
            assert len(halves) <= len(caps.BOTTOM_TRACK_X)


def test_both_halves_of_a_branch_share_every_column(blocks):
    # Full-height tracks then cross each unit with both tops of every branch in its column alike.
    for block in blocks:
        for column in range(-block.pairs, block.pairs + 1):
            halves = {unit for (x, _), unit in block.units.items() if x == column}
            assert halves == {(name, half) for name, _ in halves for half in caps.HALVES}, column


def test_each_half_keeps_to_its_own_side_of_the_split(branches, blocks):
    order = [branch.name for branch in branches]
    for block in blocks:
        for column in range(-block.pairs, block.pairs + 1):
            lane = caps.lanes(block, column, order)
            for half in caps.HALVES:
                assert len({index < 2 for (_, found), index in lane.items() if found == half}) <= 1, (column, half)


def test_lane_order_cancels_in_the_differential_ratio(branches, blocks):
    # A lane couples its top to every plate under it. Summed over a block, that enters a branch's differential
    # ratio as p units less n units of each column and its halves as p units plus n units, each taken with the
    # sign of the half that holds the first lanes.
    order = [branch.name for branch in branches]
    for block in blocks:
        for branch in branches:
            if branch.integrator != block.integrator:
                continue
            differential = halves = 0
            for column in range(-block.pairs, block.pairs + 1):
                count = {half: sum(1 for (x, _), unit in block.units.items() if x == column and unit == (branch.name, half))
                         for half in caps.HALVES}
                if not any(count.values()):
                    continue
                sign = 1 if caps.lanes(block, column, order)[(branch.name, "p")] < 2 else -1
                differential += sign * (count["p"] - count["n"])
                halves += sign * (count["p"] + count["n"])
            assert differential == 0, branch.name
            assert abs(halves) <= 2, (branch.name, halves)


def test_an_odd_count_too_small_to_centre_fails(branches):
    small = [dataclasses.replace(branch, value=1.0) if branch.name == "c2p_31" else branch for branch in branches]
    with pytest.raises(ValueError):
        caps.place(small)


def test_garbled_or_missing_table_fails(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name,integrator,source,kind,sign,units\nci1,1,v1,integrating,1,ninety\n")
    with pytest.raises(ValueError):
        caps.main(["--table", str(garbled), "--out", str(tmp_path / "out.gds")])
    with pytest.raises(FileNotFoundError):
        caps.main(["--table", str(tmp_path / "absent.csv"), "--out", str(tmp_path / "out.gds")])
    assert not (tmp_path / "out.gds").exists()


def test_table_without_an_integrating_capacitor_fails(tmp_path):
    table = tmp_path / "branches.csv"
    text = (ROOT / "model/branches.csv").read_text().replace("ci2,2,v2,integrating", "ci2,2,v2,direct")
    table.write_text(text)
    with pytest.raises(ValueError):
        caps.place(read_table(table))


# DRAWING
def test_every_schematic_port_is_labelled_once(branches, blocks, tmp_path):
    import klayout.db as db

    path = tmp_path / "warlet_caps.gds"
    caps.draw(branches, blocks, path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    label_layer = layout.find_layer(*caps.MET3_LABEL)
    labels = [shape.text.string for shape in top.shapes(label_layer).each() if shape.is_text()]
    schematic = (ROOT / "cells/warlet_caps.spice").read_text()
    ports = re.search(r"(?m)^\.subckt warlet_caps (.*)$", schematic).group(1).split()
    assert sorted(labels) == sorted(ports)
    capm = layout.find_layer(*caps.CAPM)
    sites = (sum(block.columns for block in blocks) + 2) * (blocks[0].rows + 2)
    assert sum(1 for _ in top.shapes(capm).each()) == sites


def test_no_wire_crosses_from_one_column_into_another_over_the_units(branches, blocks, tmp_path):
    # Columns never mix integrators, so a wire kept to its column never runs over another integrator's unit.
    import klayout.db as db

    path = tmp_path / "warlet_caps.gds"
    caps.draw(branches, blocks, path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    units_bottom = caps.PITCH_Y
    units_top = (blocks[0].rows + 1) * caps.PITCH_Y
    for key in (caps.MET4, caps.MET3):
        for shape in top.shapes(layout.find_layer(*key)).each():
            box = shape.bbox()
            if box.top <= units_bottom or box.bottom >= units_top:
                continue
            assert box.left // caps.PITCH_X == (box.right - 1) // caps.PITCH_X, box


# RATIO BENCH
def unit_charges(branches, farads=50e-15, scale=None, cross=None):
    """Ideal array: each half draws its units times farads, less a coupling per unit from the other half's bottom."""
    scale, cross = scale or {}, cross or {}
    names = caps_ratio.terminals(branches)
    capacitance = {(drive, top): 0.0 for drive in names for top in names}
    for branch in branches:
        for half in caps.HALVES:
            name = f"{branch.name}_{half}"
            capacitance[(name, name)] = branch.value * farads * scale.get(branch.name, 1.0)
            other = f"{branch.name}_{'n' if half == 'p' else 'p'}"
            capacitance[(other, name)] = branch.value * cross.get(branch.name, 0.0)
    return capacitance


def test_ratio_errors_read_a_known_error_with_its_sign(branches):
    capacitance = unit_charges(branches, scale={"cterm1": 1.002, "ci2_3": 0.999})
    errors = caps_ratio.ratio_errors(branches, capacitance)
    assert errors["cterm1"] == pytest.approx(2e-3, rel=1e-9)
    assert errors["ci2_3"] == pytest.approx(-1e-3, rel=1e-9)
    assert errors["cin_direct"] == pytest.approx(0.0, abs=1e-12)
    assert "ci1" not in errors


def test_integrating_capacitor_error_moves_every_branch_of_its_integrator(branches):
    errors = caps_ratio.ratio_errors(branches, unit_charges(branches, scale={"ci3": 2.0}))
    assert errors["cterm3"] == pytest.approx(-0.5, rel=1e-9)
    assert errors["cterm1"] == pytest.approx(0.0, abs=1e-12)


def test_coupling_from_the_other_half_counts_against_the_branch(branches):
    # A differential volt puts charge of opposite sign on the other half's bottom.
    capacitance = unit_charges(branches, cross={"c2p_31": 1e-15})
    assert caps_ratio.differential(capacitance, "c2p_31", "c2p_31") == pytest.approx(4 * 49e-15, rel=1e-9)
    assert caps_ratio.ratio_errors(branches, capacitance)["c2p_31"] == pytest.approx(-0.02, rel=1e-9)
    alike = unit_charges(branches, cross={branch.name: 1e-15 for branch in branches})
    assert max(abs(error) for error in caps_ratio.ratio_errors(branches, alike).values()) < 1e-12


def test_worst_error_is_found_in_either_order(branches):
    for first, second in ((1.001, 0.997), (0.997, 1.001)):
        capacitance = unit_charges(branches, scale={"cin_float": first, "cl2_3": second})
        worst = max(caps_ratio.ratio_errors(branches, capacitance).values(), key=abs)
        assert worst == pytest.approx(-3e-3, rel=1e-6)


def test_broken_branch_prints_a_failing_figure(branches):
    errors = caps_ratio.ratio_errors(branches, unit_charges(branches, scale={"c2p_13": 0.0}))
    assert errors["c2p_13"] * 100 >= caps_ratio.BROKEN_PCT


def test_charges_refuse_a_missing_garbled_or_repeated_line(branches):
    names = caps_ratio.terminals(branches)
    lines = [f"q_{drive}__{top} = 1.0e-15" for drive in names for top in names]
    assert len(caps_ratio.charges("\n".join(lines), names)) == len(names) ** 2
    with pytest.raises(BenchError):
        caps_ratio.charges("\n".join(lines[1:]), names)
    with pytest.raises(BenchError):
        caps_ratio.charges("\n".join(lines[1:] + [lines[0].replace("1.0e-15", "nan")]), names)
    with pytest.raises(BenchError):
        caps_ratio.charges("\n".join(lines + lines[:1]), names)


def test_halves_and_strays_are_read_apart_from_the_differential_ratio(branches):
    capacitance = unit_charges(branches, scale={"cl2_1": 1.004})
    capacitance[("cl2_1_p", "cl2_1_p")] *= 1.01
    halves = caps_ratio.half_errors(branches, capacitance)
    assert halves["cl2_1_p"] == pytest.approx(1.004 * 1.01 - 1, rel=1e-9)
    assert halves["cl2_1_n"] == pytest.approx(4e-3, rel=1e-9)
    assert caps_ratio.stray(branches, capacitance) == pytest.approx(0.0, abs=1e-15)
    capacitance[("cterm3_p", "c2p_13_p")] = capacitance[("cterm3_n", "c2p_13_n")] = 81 * 50e-15 * 1e-3
    assert caps_ratio.stray(branches, capacitance) == pytest.approx(1e-3, rel=1e-9)
    capacitance[("cterm3_p", "c2p_13_n")] = capacitance[("cterm3_n", "c2p_13_p")] = 81 * 50e-15 * 1e-3
    assert caps_ratio.stray(branches, capacitance) == pytest.approx(0.0, abs=1e-15)
