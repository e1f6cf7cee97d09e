"""Result tables from synthetic run folders."""

import pytest

from energy import records


def sample_folder(tmp_path, values):
    for sample, value in enumerate(values, start=1):
        run = tmp_path / "spec" / "asymmetry" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"asymmetry_pct = {value}\nsf_step_mv = 12.5\n")
    return tmp_path


def test_samples_are_read_in_sample_order(tmp_path):
    folder = sample_folder(tmp_path, [0.1] * 9 + [0.9, 0.4])
    rows = records.sample_figures(folder, "asymmetry", ["asymmetry_pct"])
    assert [sample for sample, _ in rows] == list(range(1, 12))
    assert rows[9][1] == [0.9]


@pytest.mark.parametrize("values", [[0.2, 0.6], [0.6, 0.2]])
def test_summary_of_two_samples_in_both_orders(values):
    mean, sigma, least, greatest = records.summary(values)
    assert (mean, least, greatest) == pytest.approx((0.4, 0.2, 0.6))
    assert sigma == pytest.approx(0.2828, rel=1e-3)


def test_missing_figure_or_folder_fails(tmp_path):
    folder = sample_folder(tmp_path, [0.1, 0.2])
    with pytest.raises(records.RecordError):
        records.sample_figures(folder, "asymmetry", ["asymmetry_3_periods_pct"])
    with pytest.raises(records.RecordError):
        records.sample_figures(tmp_path / "nothing", "asymmetry", ["asymmetry_pct"])


def test_corner_table_keeps_corners_apart(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "transfer,tt,0.4,%,schematic\ntransfer,fast_hot,0.9,%,schematic\n"
                    "transfer,slow_cold,0.3,%,schematic\n")
    text = records.corner_table(records.read_values(path), ["tt", "slow_cold", "fast_hot"], "T", "x",
                                "schematic")
    cells = [line.strip() for line in text.splitlines() if line.strip().startswith(("* -", "-"))]
    assert cells[cells.index("* - transfer") + 1:][:3] == ["- 0.4", "- 0.3", "- 0.9"]


def test_garbled_values_table_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ntransfer,tt,lots,%,schematic\n")
    with pytest.raises(records.RecordError):
        records.read_values(path)


def test_stopped_sample_is_listed_and_left_out_of_the_spread(tmp_path):
    folder = sample_folder(tmp_path, [0.1, 0.3, 0.5])
    stopped = folder / "spec" / "asymmetry" / "tt_sample_4"
    stopped.mkdir()
    (stopped / "run.log").write_text(
        'doAnalyses: TRAN:  Timestep too small; time = 0.00463867, timestep = 1.25e-18: trouble with node "iref"\n')
    rows = records.run_figures(folder, "asymmetry", ["asymmetry_pct"], samples_only=True)
    assert rows[3] == ("tt_sample_4", None, "no value: ngspice stopped at 4.639 ms (Timestep too small)")
    text = records.run_table(rows, ["asymmetry_pct"], "T", "x", "schematic")
    assert "mean of 3" in text and "- 0.3" in text
    assert "3 of 4 runs gave figures; 1 stopped without one." in text


def test_run_without_figures_or_a_stop_fails(tmp_path):
    folder = sample_folder(tmp_path, [0.1, 0.3])
    broken = folder / "spec" / "asymmetry" / "tt_sample_3"
    broken.mkdir()
    (broken / "run.log").write_text("Error on line 12\n")
    with pytest.raises(records.RecordError):
        records.run_figures(folder, "asymmetry", ["asymmetry_pct"])


def test_runs_put_corners_before_samples(tmp_path):
    folder = sample_folder(tmp_path, [0.1, 0.3])
    for corner in ("fast_hot", "tt", "slow_cold"):
        run = folder / "spec" / "asymmetry" / corner
        run.mkdir()
        (run / "post.log").write_text("asymmetry_pct = 0.2\n")
    rows = records.run_figures(folder, "asymmetry", ["asymmetry_pct"])
    assert [run for run, _, _ in rows] == ["tt", "slow_cold", "fast_hot", "tt_sample_1", "tt_sample_2"]


def netlist_folder(tmp_path, names):
    folder = tmp_path / "run"
    (folder / "netlists").mkdir(parents=True)
    for name in names:
        (folder / "netlists" / name).write_text("* netlist\n")
    return folder


def test_folder_netlist_tells_extracted_from_schematic_cells(tmp_path):
    mixed = netlist_folder(tmp_path / "a", ["channel.spice", "iv_ota.schematic.spice", "bias_bank.schematic.spice"])
    assert records.folder_netlist(mixed) == "extracted channel, other blocks schematic"
    assert records.folder_netlist(netlist_folder(tmp_path / "b", ["iv_ota.schematic.spice"])) == "schematic"
    assert records.folder_netlist(netlist_folder(tmp_path / "c", ["channel.spice"])) == "extracted"


def test_folder_without_netlists_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.folder_netlist(tmp_path)
    with pytest.raises(records.RecordError):
        records.folder_netlist(netlist_folder(tmp_path, []))


def test_record_says_what_was_simulated_or_fails(tmp_path):
    rows = [("tt_sample_1", [0.1], None), ("tt_sample_2", [0.3], None)]
    text = records.run_table(rows, ["asymmetry_pct"], "T", "x", "extracted channel, other blocks schematic")
    assert records.record_simulated(text, "t.rst") == "extracted channel, other blocks schematic"
    with pytest.raises(records.RecordError):
        records.record_simulated(text.replace("Simulated:", "Ran:"), "t.rst")


def values_file(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line},schematic\n" for line in lines))
    return records.read_values(path)


def test_compare_judges_a_tenth_of_the_margin(tmp_path):
    bounds = {"transfer": ("max", 3.0), "output_stability": ("min", 45.0)}
    before = values_file(tmp_path / "a.csv", ["transfer,tt,1.0,%", "output_stability,tt,65.0,deg"])
    after = values_file(tmp_path / "b.csv", ["transfer,tt,1.3,%", "output_stability,tt,63.5,deg"])
    text = records.compare_table(before, after, bounds, "T", "x")
    assert "1 of 2 bounded figures moved by at most a tenth of their margin; 1 moved by more." in text
    cells = [line.strip() for line in text.splitlines()]
    transfer = cells.index("* - transfer")
    assert cells[transfer + 5:transfer + 8] == ["- +0.3", "- 0.2", "- no"]
    stability = cells.index("* - output_stability")
    assert cells[stability + 5:stability + 8] == ["- -1.5", "- 2", "- yes"]


def test_compare_needs_the_same_figures_in_both_runs(tmp_path):
    before = values_file(tmp_path / "a.csv", ["transfer,tt,1.0,%", "transfer,fast_hot,2.0,%"])
    after = values_file(tmp_path / "b.csv", ["transfer,tt,1.0,%"])
    with pytest.raises(records.RecordError):
        records.compare_table(before, after, {"transfer": ("max", 3.0)}, "T", "x")


def test_limits_without_a_bound_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "transfer"\nfigure = "transfer.error_pct"\n')
    with pytest.raises(records.RecordError):
        records.read_bounds(path)
    path.write_text('[[spec]]\nname = "transfer"\nmax = 3\nmin = 0\n')
    with pytest.raises(records.RecordError):
        records.read_bounds(path)
    path.write_text('[[spec]]\nname = "transfer"\nmax = 3\n[[spec]]\nname = "output_stability"\nmin = 45\n'
                    '[[spec]]\nname = "transfer_gain"\nstretch = true\n')
    assert records.read_bounds(path) == {"transfer": ("max", 3.0), "output_stability": ("min", 45.0)}


def test_corner_table_shows_a_statistic_of_samples(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    'comparator_offset_sigma,"tt, sigma of 30 samples",1.902,mV,schematic\n')
    text = records.corner_table(records.read_values(path), ["tt", "slow_cold", "fast_hot"], "T", "x", "y")
    assert "     - sigma of 30 samples 1.902" in text
