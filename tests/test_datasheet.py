"""Datasheet generator on small run folders with known figures."""

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from energy import datasheet, post
from energy.records import RecordError

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "slow_cold", "fast_hot"]
TRANSFER = {"name": "transfer", "figure": "transfer.error_pct", "max": 3, "unit": "%", "about": "transfer"}
OFFSET = {"name": "unit_offset", "figure": "dc_offset.offset_mv", "max": 1, "unit": "mV", "about": "offset"}
SIGMA = {"name": "comparator_offset_sigma", "figure": "cmp_offset.offset_mv", "max": 2, "unit": "mV",
         "samples": 30, "statistic": "sigma", "about": "comparator offset"}


@pytest.fixture
def run():
    return datasheet.load_run(CASES / "datasheet_run")


def test_row_keeps_corners_apart(run):
    cells = datasheet.spec_line(run, OFFSET, CORNERS)
    assert cells[1] == "≤ 1 mV"
    assert cells[2:5] == ["0.4 mV", "0.8 mV", "0.2 mV"]
    assert cells[5:7] == ["schematic", "datasheet_run, dc_offset"]


def test_netlist_of_a_run_with_the_channel_extracted(tmp_path):
    folder = tmp_path / "datasheet_run"
    shutil.copytree(CASES / "datasheet_run", folder)
    (folder / "netlists").mkdir()
    for name in ("channel.spice", "iv_ota.schematic.spice"):
        (folder / "netlists" / name).write_text("* netlist\n")
    cells = datasheet.spec_line(datasheet.load_run(folder), OFFSET, CORNERS)
    assert cells[5] == "extracted channel, other blocks schematic"


def test_stopped_corner_has_no_figure_and_no_zero(run):
    cells = datasheet.spec_line(run, TRANSFER, CORNERS)
    assert cells[2:5] == ["1.34 %", "no figure (ngspice stopped the run at 3.430 ms)", "2.18 %"]
    table = datasheet.list_table(["row", "limit"] + CORNERS + ["netlist", "run", "status"], [cells])
    assert "- 0 %" not in table and "- 0.0" not in table


def test_row_required_at_one_corner_only(run):
    row = dict(OFFSET, corners=["fast_hot"])
    assert datasheet.spec_line(run, row, CORNERS)[2:5] == [
        "not required at this corner", "not required at this corner", "0.2 mV"]


def test_sample_row_gives_sigma_and_the_stopped_sample(run):
    cell = datasheet.spec_line(run, SIGMA, CORNERS)[2]
    assert cell.startswith("sigma 1.528 mV over 3 of 4 samples (-1 to 2 mV)")
    assert cell.endswith("in sample 4 (at 0.257 ms)")


def test_limits_in_words():
    assert datasheet.limit_text({"min": 45, "unit": "deg"}) == "≥ 45°"
    assert datasheet.limit_text(SIGMA) == "sigma ≤ 2 mV"
    assert datasheet.limit_text(dict(TRANSFER, samples=10)) == "≤ 3 % in each of 10 samples"
    assert datasheet.limit_text({"unit": "V/V", "stretch": True}) == "no limit, reported in V/V (stretch)"


def test_blank_cell_is_refused():
    with pytest.raises(RecordError):
        datasheet.list_table(["row", "tt"], [["transfer", " "]])


def test_garbled_values_fail(tmp_path):
    with pytest.raises(RecordError):
        datasheet.load_run(CASES / "datasheet_garbled")
    assert datasheet.main([str(CASES / "datasheet_garbled"), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "datasheet.rst").exists()


def test_missing_values_fail(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    with pytest.raises(RecordError):
        datasheet.load_run(tmp_path / "run")
    assert datasheet.main([str(tmp_path / "run"), "--out", str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()


def test_record_keeps_stopped_samples():
    title, figures, simulated = datasheet.read_record(CASES / "datasheet_record.rst")
    assert title == "Asymmetry over 3 mismatch samples"
    assert simulated == "extracted channel, other blocks schematic"
    assert [(sample, value) for sample, value, _ in figures["asymmetry_pct"]] == [(1, 0.1), (2, None), (3, 0.4)]
    assert datasheet.stopped_count(figures["asymmetry_pct"]) == "1: sample 2 (at 4.639 ms)"
    assert datasheet.spread_text(figures["asymmetry_pct"], "%").startswith("0.1 to 0.4 %, mean 0.25 %")


def test_record_that_names_no_netlist_says_so(tmp_path):
    text = (CASES / "datasheet_record.rst").read_text()
    path = tmp_path / "old_record.rst"
    path.write_text(text.replace("Simulated: extracted channel, other blocks schematic.\n\n", ""))
    assert datasheet.read_record(path)[2].startswith("not named by the record")
    path.write_text(text.replace("Simulated: extracted channel, other blocks schematic.", "Simulated: "))
    with pytest.raises(RecordError):
        datasheet.read_record(path)


def test_transfer_means_of_a_known_rectifier(tmp_path):
    gain = 0.5
    t = np.linspace(0, 11.434e-3, 120001)
    period = 1 / post.CARRIER
    step = np.minimum((t // (2 * period)).astype(int), len(post.TRANSFER_AMPLITUDES) - 1)
    amplitude = np.array(post.TRANSFER_AMPLITUDES)[step]
    out = 1.5 + gain * post.CHANNELS * amplitude * np.abs(np.sin(2 * math.pi * post.CARRIER * t))
    np.savetxt(tmp_path / "transfer.dat", np.column_stack([t, out, t, np.full_like(t, 1.5)]))
    amplitudes, means = datasheet.transfer_means(tmp_path)
    expected = [gain * post.CHANNELS * 2 * value / math.pi for value in amplitudes]
    assert means == pytest.approx(expected, rel=1e-3)
