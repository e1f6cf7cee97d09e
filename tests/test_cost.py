"""Cost tables and the stop-case variants, from synthetic run folders."""

import pytest

from energy import cost, robustness
from energy.records import RecordError

NETLIST = """\
.subckt pair vdd vss a b
XM1 a a vss vss sg13_hv_nmos w=1u l=1u
XM2 b a vss vss sg13_hv_nmos w=1u
+ l=1u
Xr a b vss rhigh w=0.5u l=100u
.ends pair
.subckt top vdd vss
Xp1 vdd vss n1 n2 pair
Xp2 vdd vss n3 n4 pair
XMp n1 n1 vdd vdd sg13_hv_pmos w=1u l=1u
.ends top
Xdut vdd 0 top
XMbench out in 0 0 sg13_hv_nmos w=1u l=1u
"""

RUSAGE = """\
Netlist loading time = 0.5
Subckt and Param expansion time = 0.25
Netlist parsing time = 0.25
Circuit Equations = 120
Transient timepoints = 4321
Rejected timepoints = 12
Total analysis time (seconds) = 41
"""


def run_folder(path, log):
    path.mkdir(parents=True)
    (path / "run.sp").write_text(NETLIST)
    (path / "run.log").write_text(log)
    return path


def test_instances_follow_the_hierarchy():
    assert cost.device_counts(NETLIST) == 2 * 2 + 1 + 1


def test_cost_of_a_run(tmp_path):
    found = cost.run_cost(run_folder(tmp_path / "tt", RUSAGE))
    assert found["cpu_s"] == pytest.approx(42.0)
    assert (found["points"], found["equations"], found["mos"]) == (4321, 120, 6)
    assert not found["op_fallback"] and found["stop_ms"] is None


def test_stop_and_fallback_are_read(tmp_path):
    log = "Warning: source stepping failed\nNote: Transient op started\n" \
          "doAnalyses: TRAN:  Timestep too small; time = 0.000256644, timestep = 1e-21\n" + RUSAGE
    found = cost.run_cost(run_folder(tmp_path / "tt", log))
    assert found["op_fallback"]
    assert found["stop_ms"] == pytest.approx(0.256644)


def test_run_without_rusage_fails(tmp_path):
    with pytest.raises(RecordError):
        cost.run_cost(run_folder(tmp_path / "tt", "Circuit Equations = 120\n"))
    with pytest.raises(RecordError):
        cost.run_cost(tmp_path / "nothing")


def test_self_instantiation_fails():
    with pytest.raises(RecordError):
        cost.device_counts(".subckt loop a\nXl a loop\n.ends loop\nXd n loop\n")


@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("5.75m", 5.75e-3), ("0.5U", 0.5e-6),
                                         ("2e-7", 2e-7), ("3meg", 3e6), ("0", 0.0)])
def test_spice_numbers(text, value):
    assert robustness.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(RecordError):
        robustness.spice_number("1.2.3x")


def test_only_the_step_or_the_stop_moves():
    deck = ".control\nsave v(q)\ntran 0.2u 3.5m 0 0.5u\nwrdata d.dat v(q)\n.endc\n"
    step = robustness.moved_deck(deck, 1.02, 1.0)
    assert "tran 2e-07 0.0035 0 5.1e-07\n" in step
    stop = robustness.moved_deck(deck, 1.0, 1.0001)
    assert "tran 2e-07 0.00350035 0 5e-07\n" in stop
    assert step.replace("tran 2e-07 0.0035 0 5.1e-07", "") == stop.replace("tran 2e-07 0.00350035 0 5e-07", "")


def test_deck_with_two_or_no_transients_fails():
    with pytest.raises(RecordError):
        robustness.moved_deck("tran 1u 1m 0 1u\ntran 1u 2m 0 1u\n", 1.02, 1.0)
    with pytest.raises(RecordError):
        robustness.moved_deck("op\n", 1.02, 1.0)


def test_run_with_neither_figure_nor_stop_fails(tmp_path):
    run = run_folder(tmp_path / "tt", RUSAGE)
    with pytest.raises(RecordError):
        robustness.outcome(run, "delay_us")
    (run / "post.log").write_text("delay_us = 1.25\n")
    value, found = robustness.outcome(run, "delay_us")
    assert value == 1.25 and found["points"] == 4321
