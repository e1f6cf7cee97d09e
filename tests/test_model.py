"""The unit's model and the measurements of its bench, on synthetic blocks with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from energy import model, model_bench
from energy.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
R_EFF = 9e6
RT = 4.5e6
STANDING = 12e-9


def linear_unit(r_eff=R_EFF, flip=1.0, ratios=(0.5, 0.5, 0.5), offset=0.0, delay=0.0, skew=0.0,
                rise=0.0, fall=0.0, sink=None, residue=0.0, noise=None):
    """Ideal blocks: a linear transconductor, exact mirrors, a zero-delay comparator."""
    volts = np.linspace(-0.4, 0.4, 81)
    gm = model.Transconductor(volts, volts / r_eff, np.zeros_like(volts))
    if sink is None:
        sink = flip * STANDING
    return model.Unit(
        transconductors=[gm] * 3,
        rectifiers=[model.Rectifier(flip, STANDING, sink)] * 3,
        mirror=model.SummingMirror(tuple(ratios), (0.0, 0.0, 0.0), residue),
        iv=model.Transimpedance(np.linspace(-10e-9, 400e-9, 42), RT * np.linspace(-10e-9, 400e-9, 42), 50e3),
        comparator=model.Comparator(offset, delay, 55.0, 0.5, skew),
        chopper=model.Chopper({True: 0.0, False: 0.0}, {True: 0.0, False: 0.0}),
        swap=model.Swap(rise, fall),
        noise=noise,
    )


def ideal_mean(amplitude, r_eff=R_EFF, ratio=0.5):
    # each channel delivers 4|i| to its 2:1 mirror
    return RT * ratio * 4 / r_eff * model.ideal_input(amplitude)


# transfer and asymmetry

def test_transfer_of_ideal_blocks():
    unit = linear_unit()
    assert model.transfer(unit, 0.1) == pytest.approx(ideal_mean(0.1), rel=1e-4)
    # G = (4 / R_eff) k_sum Rf = 1 V/V, so three 100 mV inputs give 0.6 / pi
    assert model.transfer(unit, 0.1) == pytest.approx(0.6 / math.pi, rel=1e-4)


def test_transfer_scales_with_each_ratio():
    half = linear_unit(r_eff=2 * R_EFF)
    assert model.transfer(half, 0.05) == pytest.approx(ideal_mean(0.05) / 2, rel=1e-4)
    one_channel = linear_unit(ratios=(1.0, 0.5, 0.5))
    assert model.transfer(one_channel, 0.05) == pytest.approx(ideal_mean(0.05) * 4 / 3, rel=1e-4)


def test_flip_ratio_sinks_and_residue():
    # the sink on iout takes the full standing current, the flip copies only 0.9 of it
    unit = linear_unit(flip=0.9, sink=STANDING, residue=1e-9)
    quiet = 1e-9 + 3 * 0.5 * (0.9 - 1) * STANDING
    expected = RT * 0.5 * (2 + 2 * 0.9) / R_EFF * model.ideal_input(0.1) + RT * quiet
    assert model.transfer(unit, 0.1) == pytest.approx(expected, rel=1e-4)
    assert model.transfer(unit, 0.0) == pytest.approx(RT * quiet, rel=1e-6)


def test_delay_loses_the_wrong_sign_interval():
    unit = linear_unit(delay=20e-6)
    omega = 2 * math.pi * model.CARRIER
    delay = unit.comparator.delay(0.1 * omega)
    assert delay == pytest.approx(20e-6 * math.sqrt(55.0 / (0.1 * omega)))
    # two crossings a period, each with td of wrong sign: (w td)^2 / 2 of the mean
    expected = ideal_mean(0.1) * (1 - (omega * delay) ** 2 / 2)
    assert model.transfer(unit, 0.1) == pytest.approx(expected, rel=2e-4)


def test_comparator_offset_costs_its_square():
    amplitude, offset = 0.01, 0.002
    unit = linear_unit(offset=offset)
    # the half cycle on the offset's side loses 2 Vos^2 / S of area
    asymmetry = model.asymmetry(unit, amplitude, inputs=("a", "b", "c"))
    quiet = model.transfer(unit, 0.0)
    assert quiet == pytest.approx(0.0, abs=1e-12)
    assert asymmetry == pytest.approx((offset / amplitude) ** 2 / 2, rel=0.05)


def test_amplitude_below_offset_is_not_rectified():
    unit = linear_unit(offset=0.001)
    assert unit.comparator.trips(0.0005) is None
    assert abs(model.transfer(unit, 0.0005)) < 0.05 * ideal_mean(0.0005)


@pytest.mark.parametrize("rise, fall", [(5e-15, 1e-15), (1e-15, 5e-15)])
def test_swap_charges_by_edge(rise, fall):
    unit = linear_unit(rise=rise, fall=fall)
    extra = RT * 0.5 * 3 * (rise + fall) * model.CARRIER
    assert model.transfer(unit, 0.01) == pytest.approx(ideal_mean(0.01) + extra, rel=1e-4)
    positive_larger = rise > fall
    t, out, _ = model.output_wave(unit, 0.01, ("a", "b", "c"))
    m_plus = out[t < 0.5 / model.CARRIER].mean() + 2 * RT * 0.5 * 3 * rise * model.CARRIER
    m_minus = out[t >= 0.5 / model.CARRIER].mean() + 2 * RT * 0.5 * 3 * fall * model.CARRIER
    assert (m_plus > m_minus) == positive_larger
    assert model.asymmetry(unit, 0.01, ("a", "b", "c")) == pytest.approx(
        abs(m_plus - m_minus) / (m_plus + m_minus), rel=1e-6)


def test_chopper_residual_terms():
    unit = linear_unit()
    unit.chopper = model.Chopper({True: 0.01, False: 0.01}, {True: 2e-12, False: 2e-12})
    expected = ideal_mean(0.1) * 0.99 + RT * 0.5 * 3 * 2e-12
    assert model.transfer(unit, 0.1) == pytest.approx(expected, rel=1e-4)


# dynamic range

def test_dynamic_range_set_by_a_pedestal():
    pedestal = 1e-9
    unit = linear_unit(residue=pedestal)
    amin, amax, gain = model.dynamic_range(unit, points=241)
    # transfer = G0 x + P; find where the error against the fitted gain reaches 10 %
    g0 = RT * 0.5 * 4 / R_EFF
    p = RT * pedestal
    x = np.array([model.ideal_input(a) for a in model.FIT_AMPLITUDES])
    fitted = g0 + p * x.sum() / (x ** 2).sum()
    assert gain == pytest.approx(fitted, rel=1e-4)
    grid = np.logspace(-4, math.log10(0.3), 20001)
    errors = np.abs(g0 * model.ideal_input(grid) + p - fitted * model.ideal_input(grid)) / (
        fitted * model.ideal_input(grid))
    inside = grid[errors <= 0.1]
    assert amin == pytest.approx(inside.min(), rel=0.01)
    assert amax == pytest.approx(0.3, rel=1e-6)


def test_dynamic_range_with_noise():
    frequency = np.logspace(0, 6, 61)
    noise = model.Noise(frequency, np.full(frequency.shape, 1e-6), 1.0, 10e3)
    unit = linear_unit(noise=noise)
    amin, _, gain = model.dynamic_range(unit, points=241)
    expected = noise.output_rms / 0.1 / gain / (3 * 2 / math.pi)
    assert amin == pytest.approx(expected, rel=0.01)


def test_dynamic_range_fails_when_even_100mv_is_out():
    frequency = np.logspace(0, 6, 61)
    noise = model.Noise(frequency, np.full(frequency.shape, 1e-3), 1.0, 10e3)
    with pytest.raises(MeasurementError):
        model.dynamic_range(linear_unit(noise=noise))


# noise

def test_noise_integral_of_a_white_density():
    frequency = np.logspace(0, 6, 601)
    noise = model.noise_from_spectrum(frequency, np.full(frequency.shape, 2e-6),
                                      np.full(frequency.shape, 1e-6), 10e3)
    assert noise.gain == pytest.approx(2 / 3)
    assert noise.output_rms == pytest.approx(2e-6 * math.sqrt(10e3 - 1), rel=1e-6)
    assert noise.input_rms == pytest.approx(noise.output_rms * 1.5, rel=1e-9)


def test_noise_with_a_garbled_spectrum_fails():
    frequency = np.array([10.0, 1.0, 100.0])
    with pytest.raises(MeasurementError):
        model.noise_from_spectrum(frequency, np.ones(3), np.ones(3), 50.0)
    with pytest.raises(MeasurementError):
        model.noise_from_spectrum(np.array([1.0, 10.0]), np.array([1.0, np.nan]), np.ones(2), 5.0)


# block parameters

def test_transconductor_parameters():
    volts = np.linspace(-0.3, 0.3, 61)
    signal = volts / R_EFF * (1 - 2 * volts ** 2)
    common = 1e-12 + 0.01 * signal
    gm = model.Transconductor(volts, signal, common)
    assert gm.r_eff == pytest.approx(R_EFF, rel=1e-3)
    assert gm.compression(0.15) == pytest.approx(2 * 0.15 ** 2, rel=0.02)
    assert gm.output_ratio == pytest.approx((2 + 0.01) / (2 - 0.01), rel=1e-6)
    assert gm.standing_error == pytest.approx(1e-12)
    outa, outb = gm.outputs(0.1)
    assert outb - outa == pytest.approx(4 * np.interp(0.1, volts, signal))


def test_transconductor_table_must_span_zero():
    with pytest.raises(MeasurementError):
        model.Transconductor(np.array([0.1, 0.2, 0.3]), np.ones(3), np.zeros(3))
    with pytest.raises(MeasurementError):
        model.Transconductor(np.array([-0.1, 0.2, 0.1]), np.ones(3), np.zeros(3))


def chain_sweeps(flip=0.98, standing=12e-9, sink=11.5e-9, gains=(1.0, 1.0, 1.0)):
    """Chain records of the two steering states, both chop phases alike."""
    v = np.linspace(-0.3, 0.3, 61)
    states = {}
    for high in (True, False):
        record = {"vin": v}
        for name, gain in zip(model.CHANNELS, gains):
            i = gain * v / R_EFF
            outa, outb = -2 * i, 2 * i
            selected, unselected = (outb, outa) if high else (outa, outb)
            record[f"oa_{name}"], record[f"ob_{name}"] = outa, outb
            record[f"s_{name}"] = selected + flip * (standing - unselected) - sink
            record[f"stand_{name}"] = np.full(v.shape, standing)
        states[high] = [record, dict(record)]
    return states


def test_flip_ratio_and_sinks_from_the_chain():
    states = chain_sweeps()
    rectifier = model.rectifier_from_chain(states[True], states[False], "b")
    assert rectifier.flip_ratio == pytest.approx(0.98, rel=1e-9)
    assert rectifier.standing == pytest.approx(12e-9, rel=1e-9)
    assert rectifier.sink == pytest.approx(11.5e-9, rel=1e-6)
    assert rectifier.current(-1e-9, 1e-9, True) == pytest.approx(1e-9 + 0.98 * 13e-9 - 11.5e-9)
    assert rectifier.current(-1e-9, 1e-9, False) == pytest.approx(-1e-9 + 0.98 * 11e-9 - 11.5e-9)
    # a starved summing input keeps only its own bias, whatever the sign of the balance
    assert rectifier.current(-20e-9, 20e-9, False) == pytest.approx(-11.5e-9)


def test_chain_without_the_sink_on_f_fails():
    states = chain_sweeps()
    for records in states.values():
        for record in records:
            record["stand_b"] = np.zeros_like(record["vin"])
    with pytest.raises(MeasurementError):
        model.rectifier_from_chain(states[True], states[False], "b")


def test_transconductor_from_the_chain_keeps_channel_order():
    states = chain_sweeps(gains=(1.0, 2.0, 1.0))
    a = model.transconductor_from_chain(states[True], states[False], "a")
    b = model.transconductor_from_chain(states[True], states[False], "b")
    assert a.r_eff == pytest.approx(R_EFF, rel=1e-6)
    assert b.r_eff == pytest.approx(R_EFF / 2, rel=1e-6)


def test_mirror_ratios_in_both_orders():
    current = np.linspace(-8e-9, 72e-9, 41)
    residue = -30e-12
    for ratios in ((0.49, 0.5, 0.51), (0.51, 0.5, 0.49)):
        sweeps = []
        for k in range(3):
            others = sum(r * model.REST for j, r in enumerate(ratios) if j != k)
            sweeps.append((current, ratios[k] * current + others + residue))
        mirror = model.mirror_from_sweeps(sweeps)
        assert mirror.ratios == pytest.approx(ratios, rel=1e-6)
        assert mirror.residue == pytest.approx(residue, abs=1e-15)
        assert mirror.isum([model.REST] * 3) == pytest.approx(sum(ratios) * model.REST + residue, abs=1e-15)


def test_mirror_sweep_that_misses_the_rest_current_fails():
    current = np.linspace(20e-9, 80e-9, 10)
    with pytest.raises(MeasurementError):
        model.mirror_from_sweeps([(current, current / 2)] * 3)


def test_transimpedance_and_band():
    current = np.linspace(-5e-9, 300e-9, 62)
    output = 50e-6 + RT * current - 1e11 * current ** 2
    frequency = np.logspace(1, 8, 141)
    magnitude = RT / np.sqrt(1 + (frequency / 60e3) ** 2)
    iv = model.transimpedance_from_sweep(current, output, frequency, magnitude)
    assert iv.rt == pytest.approx(RT, rel=0.005)
    straight = model.transimpedance_from_sweep(current, 50e-6 + RT * current, frequency, magnitude)
    assert straight.offset == pytest.approx(50e-6, rel=1e-6)
    assert straight.rt == pytest.approx(RT, rel=1e-9)
    assert iv.compression(200e-9) == pytest.approx(1 - (RT - 2e11 * 200e-9) / iv.rt, rel=1e-3)
    assert iv.output(150e-9) == pytest.approx(50e-6 + RT * 150e-9 - 1e11 * 150e-9 ** 2, rel=1e-4)
    # an output that stops at a rail
    clipped = model.transimpedance_from_sweep(current, np.minimum(output, 1.0), frequency, magnitude)
    assert clipped.output(290e-9) == pytest.approx(1.0)
    assert clipped.rt == pytest.approx(iv.rt)
    assert iv.band == pytest.approx(60e3, rel=0.02)
    with pytest.raises(MeasurementError):
        model.transimpedance_from_sweep(current, output, frequency, np.full(frequency.shape, RT))
    with pytest.raises(MeasurementError):
        model.transimpedance_from_sweep(current[::-1], output, frequency, magnitude)


def comparator_record(offset, skew, delay_ref, exponent, amplitudes, missing=None):
    """A cosine that steps amplitude at its peaks, and the q that a known comparator gives."""
    frequency = model.CARRIER
    period = 1 / frequency
    t = np.linspace(0, len(amplitudes) * period, 400001)
    amplitude = np.array(amplitudes)[np.minimum((t * frequency).astype(int), len(amplitudes) - 1)]
    vin = amplitude * np.cos(2 * math.pi * frequency * t)
    comparator = model.Comparator(offset, delay_ref, 55.0, exponent, skew)
    edges = []
    for k, a in enumerate(amplitudes):
        up, down = comparator.trips(a)
        edges.append(((k + 0.75) * period + up, 1.0))
        edges.append(((k + 0.25) * period + down - 0.5 * period, 0.0))
    q = np.ones_like(t)
    for moment, level in sorted(edges):
        q[t >= moment] = level
    if missing is not None:
        q[t > missing] = q[np.searchsorted(t, missing)]
    return t, vin, q * 3.3


def test_comparator_offset_skew_and_delay_law():
    amplitudes = (0.1, 0.01, 0.002)
    t, vin, q = comparator_record(50e-6, 0.2e-6, 2e-6, 0.4, amplitudes)
    delays = model.comparator_delays(t, vin, q, 1.65)
    omega = 2 * math.pi * model.CARRIER

    def slope_of(moment):
        return amplitudes[min(int(moment * model.CARRIER), 2)] * omega

    comparator = model.comparator_from_delays(delays, slope_of)
    assert comparator.offset == pytest.approx(50e-6, rel=0.05)
    # at 2 mV the offset puts the falling edge of q ahead of the input crossing
    assert min(delay for _, _, delay in delays) < 0
    assert comparator.skew == pytest.approx(0.2e-6, abs=0.02e-6)
    assert comparator.delay(55.0) == pytest.approx(2e-6, rel=0.05)
    assert comparator.exponent == pytest.approx(0.4, abs=0.03)


def test_comparator_that_misses_a_crossing_fails():
    amplitudes = (0.1, 0.01)
    t, vin, q = comparator_record(0.0, 0.0, 2e-6, 0.5, amplitudes, missing=1.5 / model.CARRIER)
    with pytest.raises(MeasurementError):
        model.comparator_delays(t, vin, q, 1.65)


@pytest.mark.parametrize("rise, fall", [(3e-15, -1e-15), (-1e-15, 3e-15)])
def test_swap_charges_measured_per_edge(rise, fall):
    t = np.linspace(0, 2e-3, 200001)
    q = np.where((t > 0.5e-3) & (t < 1.5e-3), 3.3, 0.0)
    current = np.where(q > 0, 12e-9, 11e-9)
    width = 1e-6
    for moment, charge in ((0.5e-3, rise), (1.5e-3, fall)):
        current = current + np.where((t > moment) & (t < moment + width), charge / width, 0.0)
    swap = model.swap_charges(t, q, current, 1.65)
    assert swap.rise == pytest.approx(rise, rel=0.02)
    assert swap.fall == pytest.approx(fall, rel=0.02)


def test_swap_record_without_both_edges_fails():
    t = np.linspace(0, 1e-3, 10001)
    q = np.where(t > 0.5e-3, 3.3, 0.0)
    with pytest.raises(MeasurementError):
        model.swap_charges(t, q, np.full(t.shape, 1e-9), 1.65)


def test_chopper_loss_and_edge():
    static = {True: (12e-9, 40e-9), False: (12e-9, 40e-9)}
    chopped = {True: (12.1e-9, 12.1e-9 + 0.99 * 28e-9), False: (11.9e-9, 11.9e-9 + 0.98 * 28e-9)}
    chopper = model.chopper_from_means(static, chopped)
    assert chopper.loss[True] == pytest.approx(0.01)
    assert chopper.loss[False] == pytest.approx(0.02)
    assert chopper.edge[True] == pytest.approx(0.1e-9)
    assert chopper.edge[False] == pytest.approx(-0.1e-9)


def test_chop_residual_of_whole_chop_periods_is_zero():
    assert model.chop_residual(0.0, 1, frequency=model.CHOP / 4) == pytest.approx(0.0, abs=1e-4)
    # one carrier period of exactly two chop periods less a quarter of one: a known remainder
    assert abs(model.chop_residual(0.0, 4)) < 0.1


# mismatch

def test_mismatch_spreads():
    unit = linear_unit()
    zero = {"gm_error_mv": 0, "cmp_offset_mv": 0, "iv_offset_mv": 0, "standing_pct": 0, "pedestal_pct": 0}
    assert model.mismatch_spreads(unit, zero) == {"asymmetry_sigma_pct": 0.0, "output_offset_sigma_mv": 0.0}
    iv_only = dict(zero, iv_offset_mv=1.2)
    assert model.mismatch_spreads(unit, iv_only)["output_offset_sigma_mv"] == pytest.approx(1.2)
    one = model.mismatch_spreads(unit, dict(zero, gm_error_mv=2.0))["asymmetry_sigma_pct"]
    two = model.mismatch_spreads(unit, dict(zero, gm_error_mv=4.0))["asymmetry_sigma_pct"]
    assert two == pytest.approx(2 * one, rel=1e-9)
    cmp = model.mismatch_spreads(unit, dict(zero, cmp_offset_mv=1.5))["asymmetry_sigma_pct"]
    assert cmp == pytest.approx(100 * math.sqrt(3) * (1.5e-3 / 0.15) ** 2 / 2, rel=1e-9)
    # the pedestal source against the three inputs' own bias through the 2:1 mirrors
    source = model.mismatch_spreads(unit, dict(zero, pedestal_pct=1.0))["output_offset_sigma_mv"]
    assert source == pytest.approx(1e3 * RT * 1.5 * model.BIAS * 0.01, rel=1e-9)


def test_mismatch_spreads_need_every_sigma():
    with pytest.raises(MeasurementError):
        model.mismatch_spreads(linear_unit(), {"gm_error_mv": 1.0})
    bad = {"gm_error_mv": -1, "cmp_offset_mv": 0, "iv_offset_mv": 0, "standing_pct": 0, "pedestal_pct": 0}
    with pytest.raises(MeasurementError):
        model.mismatch_spreads(linear_unit(), bad)


# bench pieces

def test_unit_surroundings_take_the_top_level_subcircuit():
    common = (CASES / "model_common.inc").read_text()
    top = (CASES / "model_top.spice").read_text()
    text = model_bench.unit_surroundings(common, top)
    assert ".include" not in text
    assert ".subckt energy_unit" in text and "Xsum" in text
    assert model_bench.unit_options(common) == "method=gear reltol=5e-5"


def test_unit_surroundings_without_the_include_fail():
    top = (CASES / "model_top.spice").read_text()
    with pytest.raises(model_bench.BenchError):
        model_bench.unit_surroundings("* no include here\n.options a=1\n", top)
    with pytest.raises(model_bench.BenchError):
        model_bench.unit_options("* no options\n")


def test_block_includes_supply_only_the_blocks_that_the_netlist_lacks():
    schematic = ".subckt chopper a b\n.ends\n.SUBCKT gm a b\n.ends\n.subckt comparator a\n.ends\n" \
        ".subckt rectifier a\n.ends\n.subckt channel a\n.ends\n"
    assert model_bench.block_includes(schematic) == ""
    drawn = ".subckt channel vdd vss in\nX0 a b c d sg13_hv_nmos\n.ends\n.subckt gmx a\n.ends\n"
    lines = model_bench.block_includes(drawn).splitlines()
    assert [line.split("/")[-1] for line in lines] == [f"{name}.spice" for name in model_bench.CHANNEL_BLOCKS]
    assert all(line.startswith(".include ") for line in lines)


def test_environment_must_be_complete(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "x")
    assert model_bench.environment()["SIGNOFF_VDD"] == "x"
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(model_bench.BenchError):
        model_bench.environment()


def test_transistor_mean_over_whole_periods(tmp_path):
    t = np.linspace(0, 3.4286e-3, 34287)
    out = 1.5 + 0.2 * np.abs(np.sin(2 * math.pi * model.CARRIER * t)) + np.where(t < 1e-3, 0.5, 0.0)
    np.savetxt(tmp_path / "unit.dat", np.column_stack([t, out, t, np.full(t.shape, 1.5)]))
    assert model_bench.transistors(tmp_path) == pytest.approx(0.2 * 2 / math.pi, rel=1e-4)


def test_garbled_unit_record_fails(tmp_path):
    (tmp_path / "unit.dat").write_text((CASES / "model_garbled.dat").read_text())
    with pytest.raises(MeasurementError):
        model_bench.transistors(tmp_path)
    with pytest.raises(MeasurementError):
        model_bench.transistors(tmp_path / "missing")
