"""Model of the unit's transfer, asymmetry and noise, built from block parameters of one corner."""

import math
from dataclasses import dataclass, field

import numpy as np

from energy.measure import MeasurementError, crossings, window_mean

CARRIER = 875.0
CHOP = 4096.0
CHANNELS = ("a", "b", "c")
# each summing input at rest carries only its own bias
REST = 0.0
BIAS = 10e-9
FIT_AMPLITUDES = (0.01, 0.02, 0.05, 0.10, 0.15)
RANGE = (1e-4, 0.3)
ERROR_LIMIT = 0.10
POINTS = 20000


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, dtype=float))):
            raise MeasurementError("block record holds non-finite values")


@dataclass
class Transconductor:
    """One channel's chopped transconductor, averaged over both chop phases.

    outa = e(v) - 2 i(v) and outb = e(v) + 2 i(v). The differential part i(v) carries the
    degeneration and the compression, the common part e(v) the standing-current error and,
    in its odd part, any difference between the outa and outb gains.
    """
    volts: np.ndarray
    signal: np.ndarray
    common: np.ndarray

    def __post_init__(self):
        self.volts = np.asarray(self.volts, dtype=float)
        self.signal = np.asarray(self.signal, dtype=float)
        self.common = np.asarray(self.common, dtype=float)
        _finite(self.volts, self.signal, self.common)
        if self.volts.size < 3 or np.any(np.diff(self.volts) <= 0):
            raise MeasurementError("transconductor table needs three or more rising inputs")
        if not self.volts[0] < 0 < self.volts[-1]:
            raise MeasurementError("transconductor table must span zero")

    def outputs(self, v):
        i = np.interp(v, self.volts, self.signal)
        e = np.interp(v, self.volts, self.common)
        return e - 2 * i, e + 2 * i

    def slope(self, values, near=0.01):
        inside = np.abs(self.volts) <= near + 1e-12
        if inside.sum() < 2:
            raise MeasurementError("too few points near zero for a slope")
        return float(np.polyfit(self.volts[inside], values[inside], 1)[0])

    @property
    def r_eff(self):
        slope = self.slope(self.signal)
        if slope <= 0:
            raise MeasurementError("transconductor slope is not positive")
        return 1 / slope

    def compression(self, v):
        """Shortfall of i(v) against the small-signal line, as a fraction."""
        return 1 - float(np.interp(v, self.volts, self.signal)) * self.r_eff / v

    @property
    def output_ratio(self):
        outa, outb = self.common - 2 * self.signal, self.common + 2 * self.signal
        return -self.slope(outb) / self.slope(outa)

    @property
    def standing_error(self):
        return float(np.interp(0.0, self.volts, self.common))


@dataclass
class Rectifier:
    """Pass switches, flip mirror and swapped sinks: the selected output plus the flipped unselected
    one, less the sink that takes F's standing current back out of iout.

    standing is the sink on F and sink the one on iout, each averaged over the chop phases. Below
    -sink the summing input's own bias, a copy of the same 10 nA, runs out.
    """
    flip_ratio: float
    standing: float
    sink: float

    def current(self, outa, outb, high):
        selected, unselected = (outb, outa) if high else (outa, outb)
        flipped = self.flip_ratio * np.maximum(self.standing - unselected, 0.0)
        return np.maximum(selected + flipped, 0.0) - self.sink


@dataclass
class SummingMirror:
    """2:1 mirrors into isum: isum = sum(r I + c I^2) + residue.

    I is the current into each input beyond the input's own bias. The residue is isum with every
    input at rest, what the pedestal source leaves of the mirrored biases.
    """
    ratios: tuple
    curvatures: tuple
    residue: float

    def isum(self, currents):
        total = self.residue
        for ratio, curvature, current in zip(self.ratios, self.curvatures, currents):
            total = total + ratio * current + curvature * current ** 2
        return total


@dataclass
class Transimpedance:
    """vout - vcm against the current pulled out of the inverting input, as swept.

    The table is kept whole, so the output stage's own limit at the low-supply corner shows up
    where the model needs it. Below the table it is continued by its first two points.
    """
    currents: np.ndarray
    outputs: np.ndarray
    band: float
    linear_span: float = 100e-9

    def __post_init__(self):
        self.currents = np.asarray(self.currents, dtype=float)
        self.outputs = np.asarray(self.outputs, dtype=float)
        _finite(self.currents, self.outputs)
        if self.currents.size < 5 or np.any(np.diff(self.currents) <= 0):
            raise MeasurementError("transimpedance sweep needs five or more rising currents")
        inside = self.currents <= self.currents[0] + self.linear_span
        self.rt, self.offset = (float(x) for x in np.polyfit(self.currents[inside], self.outputs[inside], 1))
        if self.rt <= 0:
            raise MeasurementError("transimpedance is not positive")

    def output(self, current):
        current = np.asarray(current, dtype=float)
        first = self.currents[0]
        slope = (self.outputs[1] - self.outputs[0]) / (self.currents[1] - first)
        below = self.outputs[0] + slope * (current - first)
        return np.where(current < first, below, np.interp(current, self.currents, self.outputs))

    def compression(self, current, step=10e-9):
        slope = (self.output(current + step) - self.output(current - step)) / (2 * step)
        return 1 - float(slope) / self.rt


@dataclass
class Comparator:
    """Trip offset and delay against the input slope S: td = delay_ref (S / slope_ref)^-exponent.

    skew is the rise delay less the fall delay at any slope.
    """
    offset: float
    delay_ref: float
    slope_ref: float
    exponent: float
    skew: float

    def delay(self, slope):
        return self.delay_ref * (slope / self.slope_ref) ** (-self.exponent)

    def trips(self, amplitude, frequency=CARRIER):
        """Times of the rising and falling q edges in a period of A sin(wt), or None if q never moves."""
        if amplitude <= abs(self.offset):
            return None
        omega = 2 * math.pi * frequency
        phase = math.asin(self.offset / amplitude)
        slope = omega * math.sqrt(amplitude ** 2 - self.offset ** 2)
        delay = self.delay(slope)
        return (phase / omega + delay + self.skew / 2,
                (math.pi - phase) / omega + delay - self.skew / 2)


@dataclass
class Chopper:
    """Residual of chopping against the static phases: a loss on the signal and an edge current."""
    loss: dict
    edge: dict


@dataclass
class Swap:
    """Charge into the summing input at each q edge."""
    rise: float
    fall: float


@dataclass
class Noise:
    """Output noise density of a .noise run at one steering state and chop phase.

    The chopped transconductor's flicker noise shows here at baseband, since .noise sees one
    chop phase. ngspice devices are silent in transient, so this is an estimate only.
    """
    frequency: np.ndarray
    output: np.ndarray
    gain: float
    band: float

    def _integral(self, density):
        inside = self.frequency <= self.band
        if inside.sum() < 2:
            raise MeasurementError("noise band holds fewer than two frequencies")
        f = np.append(self.frequency[inside], self.band)
        d = np.append(density[inside], np.interp(self.band, self.frequency, density))
        return math.sqrt(float(np.sum(np.diff(f) * (d[1:] ** 2 + d[:-1] ** 2) / 2)))

    @property
    def output_rms(self):
        return self._integral(self.output)

    @property
    def input_rms(self):
        return self.output_rms / self.gain


@dataclass
class Unit:
    transconductors: list
    rectifiers: list
    mirror: SummingMirror
    iv: Transimpedance
    comparator: Comparator
    chopper: Chopper
    swap: Swap
    noise: Noise = None
    extras: dict = field(default_factory=dict)


def channel_current(unit, channel, v, high):
    """Chopped summing-input current of one channel at input v with the steering held."""
    outa, outb = unit.transconductors[channel].outputs(v)
    static = unit.rectifiers[channel].current(outa, outb, high)
    outa0, outb0 = unit.transconductors[channel].outputs(0.0)
    rest = unit.rectifiers[channel].current(outa0, outb0, high)
    return static - unit.chopper.loss[high] * (static - rest) + unit.chopper.edge[high]


def steering(unit, amplitude, t, frequency=CARRIER):
    """q over time for A sin(wt), high between the comparator's trips."""
    trips = unit.comparator.trips(amplitude, frequency)
    if trips is None:
        return np.full(t.shape, unit.comparator.offset < 0), 0
    up, down = trips
    phase = np.mod(t, 1 / frequency)
    return (phase >= up) & (phase < down), 1


def output_wave(unit, amplitude, inputs=CHANNELS, frequency=CARRIER, points=POINTS):
    """vout - vcm over one period of A sin(wt) on the given channels, the others at zero."""
    t = (np.arange(points) + 0.5) / points / frequency
    v = amplitude * np.sin(2 * math.pi * frequency * t)
    high, swaps = steering(unit, amplitude, t, frequency)
    currents = []
    for index, name in enumerate(CHANNELS):
        if name in inputs:
            current = np.where(high, channel_current(unit, index, v, True),
                               channel_current(unit, index, v, False))
        else:
            current = np.full(t.shape, channel_current(unit, index, 0.0, True))
        currents.append(current)
    isum = unit.mirror.isum(currents)
    return t, unit.iv.output(isum), (high, swaps, len([n for n in CHANNELS if n in inputs]))


def swap_output(unit, swaps, driven, frequency=CARRIER):
    """Mean output of the swap charges, through each driven channel's mirror and the IV."""
    if not swaps:
        return 0.0, 0.0
    ratio = float(np.mean(unit.mirror.ratios))
    rise = unit.iv.rt * ratio * driven * unit.swap.rise * frequency
    fall = unit.iv.rt * ratio * driven * unit.swap.fall * frequency
    return rise, fall


def transfer(unit, amplitude, frequency=CARRIER):
    """Mean of vout - vcm over whole periods of A sin(wt) on all three inputs in phase."""
    _, out, (_, swaps, driven) = output_wave(unit, amplitude, CHANNELS, frequency)
    rise, fall = swap_output(unit, swaps, driven, frequency)
    return float(out.mean()) + rise + fall


def asymmetry(unit, amplitude, inputs=("a",), frequency=CARRIER):
    """|M+ - M-| / (M+ + M-) of the half-cycle output means, as a fraction."""
    t, out, (_, swaps, driven) = output_wave(unit, amplitude, inputs, frequency)
    half = t < 0.5 / frequency
    rise, fall = swap_output(unit, swaps, driven, frequency)
    positive = float(out[half].mean()) + 2 * rise
    negative = float(out[~half].mean()) + 2 * fall
    if positive + negative <= 0:
        raise MeasurementError("half-cycle means must add up to a positive output")
    return abs(positive - negative) / (positive + negative)


def ideal_input(amplitude):
    """Sum of the three rectified means, 3 (2A / pi)."""
    return len(CHANNELS) * 2 * amplitude / math.pi


def fitted_gain(unit, amplitudes=FIT_AMPLITUDES):
    x = np.array([ideal_input(a) for a in amplitudes])
    y = np.array([transfer(unit, a) for a in amplitudes])
    gain = float(np.dot(x, y) / np.dot(x, x))
    if gain <= 0:
        raise MeasurementError("the model's fitted gain is not positive")
    return gain


def transfer_error(unit, amplitude, gain):
    """Error of the mean against the fitted gain, with the output noise added, as a fraction."""
    expected = gain * ideal_input(amplitude)
    noise = unit.noise.output_rms if unit.noise else 0.0
    return (abs(transfer(unit, amplitude) - expected) + noise) / expected


def dynamic_range(unit, points=121, limit=ERROR_LIMIT, span=RANGE):
    """Amplitudes (Amin, Amax) around the fitted range where the transfer error stays within limit."""
    gain = fitted_gain(unit)
    amplitudes = np.logspace(math.log10(span[0]), math.log10(span[1]), points)
    errors = np.array([transfer_error(unit, a, gain) for a in amplitudes])
    centre = int(np.argmin(np.abs(np.log(amplitudes / 0.1))))
    if errors[centre] > limit:
        raise MeasurementError(f"the model's error at 100 mV is {errors[centre]:.3g}, over {limit}")
    low = centre
    while low > 0 and errors[low - 1] <= limit:
        low -= 1
    high = centre
    while high < points - 1 and errors[high + 1] <= limit:
        high += 1

    def edge(inside, outside):
        # log-linear crossing of the limit between a point inside and one outside
        x = np.log([amplitudes[inside], amplitudes[outside]])
        y = [errors[inside], errors[outside]]
        return float(np.exp(x[0] + (limit - y[0]) / (y[1] - y[0]) * (x[1] - x[0])))

    amin = amplitudes[low] if low == 0 else edge(low, low - 1)
    amax = amplitudes[high] if high == points - 1 else edge(high, high + 1)
    return amin, amax, gain


def chop_residual(start, windows, frequency=CARRIER, chop=CHOP):
    """Mean of the +-1 chop square wave over the positive half-cycle windows plus that over the
    negative ones, for windows of whole carrier periods from start. A chopped error E adds
    E times this to M+ - M-."""
    half = 0.5 / frequency
    t = start + (np.arange(200000) + 0.5) / 200000 * windows * 2 * half
    square = np.where(np.mod(t * chop, 1.0) < 0.5, 1.0, -1.0)
    positive = np.mod(t - start, 2 * half) < half
    return float(square[positive].mean() + square[~positive].mean())


def mismatch_spreads(unit, sigmas, amplitude=0.15, frequency=CARRIER):
    """One-sigma spreads of the asymmetry (channel a alone, four periods from the first) and of
    the output offset at zero input, from mismatch sigmas.

    sigmas: gm_error_mv (transconductor input-referred error, standing currents included),
    cmp_offset_mv, iv_offset_mv (at the output), standing_pct (the flip mirror's copy of F's
    standing current, which the swapped sinks do not cancel) and pedestal_pct (pedestal source,
    against the summing inputs' own bias). The offset of the +-20 mV steps is chopped away over
    whole chop periods, so it has no first-order term here.
    """
    needed = ("gm_error_mv", "cmp_offset_mv", "iv_offset_mv", "standing_pct", "pedestal_pct")
    missing = [name for name in needed if name not in sigmas]
    if missing:
        raise MeasurementError(f"missing sigmas: {', '.join(missing)}")
    if any(not math.isfinite(sigmas[name]) or sigmas[name] < 0 for name in needed):
        raise MeasurementError("sigmas must be finite and not negative")

    quiet = transfer(unit, 0.0)
    gain = (transfer(unit, 0.01) - quiet) / ideal_input(0.01)
    signal = gain * 2 * amplitude / math.pi
    total = 2 * (signal + quiet)

    # chopped transconductor error and the comparator's offset
    residual = chop_residual(1 / frequency, 4, frequency)
    gm_term = gain * sigmas["gm_error_mv"] * 1e-3 * abs(residual) / total
    cmp_term = math.sqrt(3) * (sigmas["cmp_offset_mv"] * 1e-3 / amplitude) ** 2 / 2

    # OTA offset, flip standing currents and the pedestal source
    flipped = [m * r.flip_ratio * r.standing for m, r in zip(unit.mirror.ratios, unit.rectifiers)]
    standing = unit.iv.rt * math.sqrt(sum(f ** 2 for f in flipped)) * sigmas["standing_pct"] / 100
    source = unit.iv.rt * sum(unit.mirror.ratios) * BIAS * sigmas["pedestal_pct"] / 100
    offset = math.sqrt((sigmas["iv_offset_mv"] * 1e-3) ** 2 + standing ** 2 + source ** 2)
    return {
        "asymmetry_sigma_pct": 100 * math.hypot(gm_term, cmp_term),
        "output_offset_sigma_mv": 1e3 * offset,
    }


# parameters from the block records

def transconductor_from_chain(high, low, channel):
    """Transconductor of one channel from the chain sweeps, each a list of the two chop phases'
    records with vin, oa_K and ob_K. Inputs of each sign are taken with their own steering."""
    def phase_mean(records, name):
        return np.mean([record[name] for record in records], axis=0)

    v_high, v_low = high[0]["vin"], low[0]["vin"]
    if not np.allclose(v_high, v_low, atol=1e-9):
        raise MeasurementError("chain sweeps of the two steering states differ in input")
    outa = np.where(v_high >= 0, phase_mean(high, f"oa_{channel}"), phase_mean(low, f"oa_{channel}"))
    outb = np.where(v_high >= 0, phase_mean(high, f"ob_{channel}"), phase_mean(low, f"ob_{channel}"))
    return Transconductor(v_high, (outb - outa) / 4, (outa + outb) / 2)


def rectifier_from_chain(high, low, channel, window=0.01):
    """Flip ratio and sinks by a line through the selected-output balance:
    iout - selected = k I_stand - I_sink - k unselected, over both steering states where the
    selected side carries the signal (and up to window into the other sign). I_stand is the
    recorded current of the sink on F (stand_K), and I_sink follows from the line."""
    xs, ys, stands = [], [], []
    for records, sign, selected, unselected in ((high, 1, "ob", "oa"), (low, -1, "oa", "ob")):
        for record in records:
            keep = sign * record["vin"] >= -window
            xs.append(record[f"{unselected}_{channel}"][keep])
            ys.append(record[f"s_{channel}"][keep] - record[f"{selected}_{channel}"][keep])
            stands.append(record[f"stand_{channel}"][keep])
    x, y, stand = np.concatenate(xs), np.concatenate(ys), np.concatenate(stands)
    _finite(x, y, stand)
    if x.size < 3 or np.ptp(x) <= 0:
        raise MeasurementError("rectifier records hold too few distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    if slope >= 0:
        raise MeasurementError("flip ratio is not positive")
    standing = float(np.mean(stand))
    if standing <= 0:
        raise MeasurementError("the sink on F carries no current")
    return Rectifier(-float(slope), standing, -float(slope) * standing - float(intercept))


def mirror_from_sweeps(sweeps, rest=REST):
    """Summing mirror from one sweep per channel (current into its input beyond its own bias,
    isum), the others held at rest. The residue is isum at rest less what the fitted mirrors
    give there."""
    ratios, curvatures, residues = [], [], []
    for current, isum in sweeps:
        current, isum = np.asarray(current, dtype=float), np.asarray(isum, dtype=float)
        _finite(current, isum)
        if current.size < 4 or not current[0] <= rest <= current[-1]:
            raise MeasurementError("a summing sweep must hold four points and span the rest current")
        curvature, ratio, _ = np.polyfit(current, isum, 2)
        ratios.append(float(ratio))
        curvatures.append(float(curvature))
    for current, isum in sweeps:
        at_rest = float(np.interp(rest, current, isum))
        residues.append(at_rest - sum(r * rest + c * rest ** 2 for r, c in zip(ratios, curvatures)))
    return SummingMirror(tuple(ratios), tuple(curvatures), float(np.mean(residues)))


def transimpedance_from_sweep(current, output, frequency, magnitude):
    """Transimpedance table and the -3 dB band of its .ac magnitude."""
    _finite(frequency, magnitude)
    below = np.where(np.asarray(magnitude) < magnitude[0] / math.sqrt(2))[0]
    if below.size == 0:
        raise MeasurementError("the IV converter's band does not end within the .ac sweep")
    k = below[0]
    band = float(np.interp(magnitude[0] / math.sqrt(2), [magnitude[k], magnitude[k - 1]],
                           [frequency[k], frequency[k - 1]]))
    return Transimpedance(current, output, band)


def comparator_delays(t, vin, q, level):
    """(edge, input crossing time, delay) of every input zero crossing. The q edge is looked for
    between the neighbouring input crossings, since at a small slope the comparator's offset can
    put it ahead of the crossing. A crossing with no q edge there is a failed measurement."""
    events = sorted([(moment, edge) for edge in ("rise", "fall") for moment in crossings(t, vin, 0.0, edge)])
    outputs = {edge: crossings(t, q, level, edge) for edge in ("rise", "fall")}
    result = []
    for index, (moment, edge) in enumerate(events):
        start = events[index - 1][0] if index > 0 else t[0]
        stop = events[index + 1][0] if index + 1 < len(events) else t[-1]
        followed = outputs[edge][(outputs[edge] > start) & (outputs[edge] < stop)]
        if followed.size == 0:
            raise MeasurementError(f"q missed the input {edge} at {moment:g} s")
        result.append((edge, moment, float(followed[0] - moment)))
    return result


def comparator_from_delays(delays, slope_of, slope_ref=55.0):
    """Offset, skew and delay law from rise and fall delays at several slopes.

    With an offset Vos and a skew d, rise = td + d/2 + Vos/S and fall = td - d/2 - Vos/S.
    slope_of maps an input crossing time to the input slope there.
    """
    pairs = {}
    for edge, moment, delay in delays:
        pairs.setdefault(round(slope_of(moment), 9), {}).setdefault(edge, []).append(delay)
    slopes = sorted(s for s, edges in pairs.items() if "rise" in edges and "fall" in edges)
    if len(slopes) < 2:
        raise MeasurementError("comparator delays need rise and fall at two slopes or more")
    rise = np.array([np.mean(pairs[s]["rise"]) for s in slopes])
    fall = np.array([np.mean(pairs[s]["fall"]) for s in slopes])
    slopes = np.array(slopes)
    if np.any(rise + fall <= 0) or np.any(slopes <= 0):
        raise MeasurementError("comparator mean delays and slopes must be positive")
    twice_offset, skew = np.polyfit(1 / slopes, rise - fall, 1)
    exponent, log_delay = np.polyfit(np.log(slopes / slope_ref), np.log((rise + fall) / 2), 1)
    return Comparator(float(twice_offset / 2), float(math.exp(log_delay)), slope_ref, float(-exponent),
                      float(skew))


def swap_charges(t, q, current, level, before=(100e-6, 20e-6), after=(30e-6, 110e-6)):
    """Mean charge into the summing input at rising and at falling q edges, against the steady
    currents on either side of each edge."""
    charges = {"rise": [], "fall": []}
    for edge in charges:
        for moment in crossings(t, q, level, edge):
            if moment - before[0] < t[0] or moment + after[1] > t[-1]:
                continue
            old = window_mean(t, current, moment - before[0], moment - before[1])
            new = window_mean(t, current, moment + after[0], moment + after[1])
            total = window_mean(t, current, moment - before[1], moment + after[0]) * (before[1] + after[0])
            charges[edge].append(total - old * before[1] - new * after[0])
    if not charges["rise"] or not charges["fall"]:
        raise MeasurementError("no complete q edge of each direction in the swap record")
    return Swap(float(np.mean(charges["rise"])), float(np.mean(charges["fall"])))


def chopper_from_means(static, chopped):
    """Loss and edge current for each steering state from the static and chopped means at zero
    input and at a signal: chopped = static - loss (static - static0) + edge."""
    loss, edge = {}, {}
    for high in (True, False):
        (static0, static1), (chopped0, chopped1) = static[high], chopped[high]
        if static1 == static0:
            raise MeasurementError("static chopper points do not differ")
        edge[high] = chopped0 - static0
        loss[high] = 1 - (chopped1 - chopped0) / (static1 - static0)
    return Chopper(loss, edge)


def noise_from_spectrum(frequency, output, all_inputs, band, channels=len(CHANNELS)):
    """Noise from a .noise run referred to a source driving every input in phase; the gain of
    one input is that of all of them over the channel count."""
    frequency, output, all_inputs = (np.asarray(x, dtype=float) for x in (frequency, output, all_inputs))
    _finite(frequency, output, all_inputs)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or all_inputs[0] <= 0:
        raise MeasurementError("noise spectrum needs a rising frequency axis and a positive input density")
    return Noise(frequency, output, float(output[0] / all_inputs[0] / channels), band)
