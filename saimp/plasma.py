"""Plasma fit to the windowed records"""

import dataclasses
import math
import numbers

import numpy as np

from saimp import measure, zf
from saimp.acquisition import BOARD_CAP

PARAMETERS = ("c0", "inverse_inductance", "collision_rate")
BAND = (0.1e6, 20e6)

# floor of each bin's error
# Zf and the open admittance must hold within about 0.05% at a sharp resonance for the collision rate
# to hold within 5%, so every bin is given 0.05% of Yf and 0.05% of the open admittance, in magnitude
# and in phase, independent from bin to bin, beside the records' own noise. Ideal records fit with no
# residual at all, and their standard errors would otherwise be zero.
FLOOR = 5e-4

# targets, relative
PLASMA_TARGET = 0.005
COLLISION_TARGET = 0.05
C0_TARGET = 0.01
TRUNCATION_LIMIT = 0.005

# a residual of more than three floors (rms) is not explained by the fitted antenna
CONSISTENT_LIMIT = 3.0

# solver
ITERATIONS = 100
STEP_TOLERANCE = 1e-10
STEP_IN_ERRORS = 1e-3
COST_TOLERANCE = 1e-9
DIFFERENCE_STEP = 1e-6
DAMPING_LIMIT = 1e10
COLLISION_GRID = 2 * np.pi * np.logspace(2, 9, 141)

# Loop poles slower than half of Zf's own pole are summed in time, and everything else dies within
# the padding of the FFT: sixty of Zf's time constants leave e^-30 of the fast part to wrap around.
SLOW_FRACTION = 0.5
PADDING_TIME_CONSTANTS = 60.0
MAX_PADDED = 1 << 20


class PlasmaFitError(ValueError):
    """Records or a start that can't be fitted, or a fit that did not converge."""


@dataclasses.dataclass(frozen=True)
class PlasmaFit:
    """Antenna fitted to one two-band acquisition; the errors are one standard error, relative."""

    c0: float
    inverse_inductance: float
    collision_rate: float
    plasma_hz: float
    collision_ratio: float
    c0_error: float
    plasma_hz_error: float
    collision_rate_error: float
    collision_ratio_error: float
    resonance_in_band: bool
    collision_resolved: bool
    misfit: float
    worst_bin: float
    misfit_floors: float
    iterations: int
    bins: int
    use_wide: bool
    held: tuple

    @property
    def consistent(self):
        """Whether the records match the fitted antenna within the floor."""
        return self.misfit_floors <= CONSISTENT_LIMIT

    def antenna(self):
        if self.inverse_inductance == 0:
            return measure.Antenna(c0=self.c0, plasma_hz=0.0, collision_ratio=0.0)
        return measure.Antenna(c0=self.c0, plasma_hz=self.plasma_hz, collision_ratio=self.collision_ratio)

    def relative_errors(self, antenna):
        """Fitted against ANTENNA's C0, plasma frequency and collision ratio (the last two for a plasma only)."""
        errors = {"c0": self.c0 / antenna.c0 - 1.0}
        if not antenna.bare:
            errors["plasma_hz"] = self.plasma_hz / antenna.plasma_hz - 1.0
            if antenna.collision_ratio > 0:
                errors["collision_ratio"] = self.collision_ratio / antenna.collision_ratio - 1.0
        return errors

    def percent_errors(self, antenna):
        """C0, plasma frequency and collision rate against ANTENNA's, in percent (the last two for a plasma only)."""
        errors = {"c0": 100.0 * (self.c0 / antenna.c0 - 1.0)}
        if not antenna.bare:
            errors["plasma"] = 100.0 * (self.plasma_hz / antenna.plasma_hz - 1.0)
            rate = antenna.collision_ratio * 2 * math.pi * antenna.plasma_hz
            errors["collision"] = 100.0 * (self.collision_rate / rate - 1.0) if rate > 0 else math.nan
        return errors

    def agrees_with(self, antenna):
        """C0 within 1%, and for a plasma its frequency within 0.5% and its collision ratio within 5%."""
        targets = {"c0": C0_TARGET, "plasma_hz": PLASMA_TARGET, "collision_ratio": COLLISION_TARGET}
        errors = self.relative_errors(antenna)
        if antenna.bare and self.resonance_in_band:
            return False
        return all(math.isfinite(value) and abs(value) <= targets[name] for name, value in errors.items())


class Channel:
    """Yf, the open pads and the board capacitor on the padded grid of one record length."""

    def __init__(self, calibration, temp, count, rate=measure.SAMPLE_RATE, board_cap=BOARD_CAP):
        self.calibration = calibration
        self.temp = temp
        self.count = count
        self.step = 1.0 / rate
        self.board_cap = board_cap
        self.conductance = calibration.conductance * zf.rf_ratio(temp, calibration.trim_temp)
        self.capacitance = calibration.capacitance
        self.delay = calibration.delay
        self.pole = self.conductance / self.capacitance
        span = max(2 * count, count + PADDING_TIME_CONSTANTS / (self.pole * self.step))
        if span > MAX_PADDED:
            raise PlasmaFitError(f"Zf's pole at {self.pole:g} rad/s would need {span:.3g} samples of padding")
        self.size = 1 << int(math.ceil(math.log2(span)))
        self.freq = np.fft.rfftfreq(self.size, self.step)
        self.s = 2j * np.pi * self.freq
        self.feedback = calibration.feedback(self.freq, temp)
        self.open = calibration.open(self.freq)

        # check Yf's form, because the slow poles need it off the frequency axis
        form = (self.conductance + self.s * self.capacitance) * np.exp(self.s * self.delay)
        if not np.allclose(form, self.feedback, rtol=1e-12, atol=0):
            raise PlasmaFitError("calibration's feedback is not (G + j w C) exp(j w D)")

    def feedback_at(self, s):
        return (self.conductance + s * self.capacitance) * np.exp(s * self.delay)


def load_admittance(s, c0, gamma, nu, board_cap=BOARD_CAP):
    """The antenna behind the board capacitor: Cs s + (Cb/K)^2 Gamma s / (s^2 + nu s + Gamma/K), K = C0 + Cb."""
    total = c0 + board_cap
    series = c0 * board_cap / total * s
    if gamma == 0:
        return series
    return series + (board_cap / total) ** 2 * gamma * s / (s * s + nu * s + gamma / total)


@dataclasses.dataclass(frozen=True)
class Section:
    """(alpha s + beta) / (s^2 + nu s + wl2), the share of the slow loop poles in the transfer."""

    alpha: float
    beta: float
    nu: float
    wl2: float

    @property
    def omega2(self):
        return self.nu * self.nu / 4 - self.wl2

    def rates(self):
        """Decay rates of the two real poles, slower first."""
        root = math.sqrt(self.omega2)
        if self.nu >= 0:
            fast = self.nu / 2 + root
            return (self.wl2 / fast if fast > 0 else 0.0), fast
        slow = self.nu / 2 - root
        return slow, self.wl2 / slow

    def poles(self):
        if self.omega2 >= 0:
            slow, fast = self.rates()
            return complex(-slow), complex(-fast)
        root = math.sqrt(-self.omega2)
        return complex(-self.nu / 2, root), complex(-self.nu / 2, -root)

    def envelopes(self, t):
        """exp(-nu t/2) cosh(w t) - 1 and exp(-nu t/2) sinh(w t) / w, for w^2 = nu^2/4 - wl2."""
        t = np.asarray(t, dtype=float)
        if self.omega2 >= 0:
            root = math.sqrt(self.omega2)
            slow, fast = self.rates()
            cosh_less_one = 0.5 * (np.expm1(-slow * t) + np.expm1(-fast * t))
            if root == 0:
                sinh_over = t * np.exp(-slow * t)
            else:
                sinh_over = -np.exp(-slow * t) * np.expm1(-2 * root * t) / (2 * root)
            return cosh_less_one, sinh_over
        root = math.sqrt(-self.omega2)
        cosh_less_one = np.expm1(-self.nu * t / 2) * np.cos(root * t) - 2 * np.sin(root * t / 2) ** 2
        sinh_over = np.exp(-self.nu * t / 2) * np.sin(root * t) / root
        return cosh_less_one, sinh_over

    def response(self, t):
        cosh_less_one, sinh_over = self.envelopes(t)
        return self.alpha * (1 + cosh_less_one) + (self.beta - self.alpha * self.nu / 2) * sinh_over

    def sequence(self, count, step):
        """The sampled response, step h(n step), with half of h(0) at n = 0."""
        values = step * self.response(np.arange(count) * step)
        values[0] = step * self.alpha / 2
        return values

    def spectrum(self, w, step):
        """Transform of the whole sampled response, as the DFT sees it."""
        x = np.exp(-1j * w * step)
        cosh_less_one, sinh_over = self.envelopes(step)
        numerator = (-self.alpha * np.expm1(-1j * w * step) - self.alpha * cosh_less_one * x
                     + (self.beta - self.alpha * self.nu / 2) * sinh_over * x)
        first, second = self.poles()
        denominator = np.expm1((first - 1j * w) * step) * np.expm1((second - 1j * w) * step)
        return step * numerator / denominator - step * self.alpha / 2


def slow_section(channel, c0, gamma, nu):
    """The loop poles' share of (Y_load + Yopen) / Yf when they are slower than Zf's pole, else None."""
    if gamma == 0:
        return None
    total = c0 + channel.board_cap
    wl2 = gamma / total
    section = Section(0.0, 0.0, nu, wl2)
    rate = section.rates()[0] if section.omega2 >= 0 else nu / 2
    if rate >= SLOW_FRACTION * channel.pole:
        return None

    # match alpha s + beta to phi = (Cb/K)^2 Gamma s / Yf(s) at both poles
    weight = (channel.board_cap / total) ** 2 * gamma

    def phi(s):
        return weight * s / channel.feedback_at(s)

    first, second = section.poles()
    if section.omega2 >= 0 and section.rates()[1] >= SLOW_FRACTION * channel.pole:
        # only the slower pole's residue must match, because the faster one dies within the padding
        return Section(0.0, float(np.real(phi(first))), nu, wl2)
    if abs(first - second) > 1e-4 * max(abs(first), abs(second)):
        alpha = (phi(first) - phi(second)) / (first - second)
    else:
        mid = (first + second) / 2
        turn = channel.conductance + mid * channel.capacitance
        alpha = weight * (1 - mid * channel.delay - mid * channel.capacitance / turn) / channel.feedback_at(mid)
    beta = (phi(first) + phi(second)) / 2 - alpha * (first + second) / 2
    return Section(float(np.real(alpha)), float(np.real(beta)), nu, wl2)


def window_transfer(channel, c0, gamma, nu):
    """The padded transfer from B to A, whose product with B's spectrum gives A in the window exactly."""
    transfer = (load_admittance(channel.s, c0, gamma, nu, channel.board_cap) + channel.open) / channel.feedback
    section = slow_section(channel, c0, gamma, nu)
    if section is not None:
        w = 2 * np.pi * channel.freq
        transfer = transfer - section.spectrum(w, channel.step) \
            + np.fft.rfft(section.sequence(channel.count, channel.step), channel.size)
    return transfer


class Pair:
    """One pass A and pass B pair, windowed, and the band bins taken from it."""

    def __init__(self, name, window_a, window_b, channel, bins):
        (volts_a, self.noise_a), (volts_b, self.noise_b) = window_a, window_b
        self.name = name
        self.channel = channel
        self.b_spectrum = np.fft.rfft(volts_b, channel.size)
        self.bins = bins
        self.a_spectrum = np.fft.rfft(volts_a)[bins]
        self.b_band = np.fft.rfft(volts_b)[bins]
        if np.any(self.a_spectrum == 0) or np.any(self.b_band == 0):
            raise PlasmaFitError(f"{name}: an empty bin in the band")
        self.noise = np.zeros(bins.size)
        self.scale = np.abs(self.a_spectrum)

    def weigh(self, transfer):
        """Weigh each bin by its own magnitude, or by the noise that reaches it where that is larger.

        Pass B's noise reaches the predicted pass A through the windowed response, whose gain is highest
        at the board capacitor's loop below the band, and a deep notch of pass A (where the antenna and
        the open pads cancel) would otherwise let a few microvolts outweigh the whole band.
        """
        count = self.channel.count
        power = np.full(self.bins.size, count * self.noise_a**2)
        if self.noise_b > 0:
            response = np.fft.irfft(transfer, self.channel.size)[:count]
            turn = np.exp(-2j * np.pi * np.outer(self.bins, np.arange(count)) / count)
            power += self.noise_b**2 * np.sum(np.abs(np.cumsum(turn * response, axis=1)) ** 2, axis=1)
        self.noise = np.sqrt(power)
        self.scale = np.hypot(np.abs(self.a_spectrum), self.noise)

    def predicted(self, transfer):
        """Pass A in the window, from this pair's pass B."""
        return np.fft.irfft(transfer * self.b_spectrum, self.channel.size)[:self.channel.count]

    def residual(self, transfer):
        return (np.fft.rfft(self.predicted(transfer))[self.bins] - self.a_spectrum) / self.scale


def checked_number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise PlasmaFitError(f"{name} must be a finite number, got {value!r}")
    if value < 0 or (positive and value == 0):
        raise PlasmaFitError(f"{name} must be {'above' if positive else 'at least'} 0, got {value!r}")
    return float(value)


def windowed_records(records, fires, use_wide):
    """The baseline-removed windows of the records that the fit uses, and each one's noise (rms), by name."""
    names = measure.TWO_BAND_RECORDS
    if len(records) != len(names) or len(fires) != len(names):
        raise measure.RecordError(f"{len(records)} records and {len(fires)} FIRE times, expected 4 of each")
    windows = {}
    for index in range(4 if use_wide else 2):
        name = names[index]
        try:
            fire = float(fires[index])
            if not math.isfinite(fire):
                raise measure.RecordError(f"FIRE time {fires[index]!r} is not finite")
            time, volts = records[index]
            time, volts = measure.check_record(time, volts, name)
            _, window = measure.baseline_removed(time, volts, fire)

            # take the noise from the line fit's residual before FIRE
            count = int(round(measure.BASELINE_SECONDS * measure.SAMPLE_RATE))
            instants, before = measure.resample(time, volts, fire - count / measure.SAMPLE_RATE, count)
            line = np.polyval(np.polyfit(instants - fire, before, 1), instants - fire)
        except (TypeError, ValueError) as error:
            message = str(error) if str(error).startswith(name) else f"{name}: {error}"
            raise measure.RecordError(message) from None
        windows[name] = (window, float(np.sqrt(np.mean((before - line) ** 2))))
    return windows


def band_pairs(windows, calibration, temp, use_wide):
    """The narrow pair's bins from 1 MHz up and the wide pair's below, over the band, as the divide takes them."""
    count = windows["narrow A"][0].size
    channel = Channel(calibration, temp, count)
    freq = np.fft.rfftfreq(count, channel.step)
    half = 0.5 * (freq[1] - freq[0])
    band = (freq >= BAND[0] - half) & (freq <= BAND[1] + half)
    from_wide = (freq < measure.CROSSOVER_HZ - half) & use_wide
    pairs = [Pair("narrow A and narrow B", windows["narrow A"], windows["narrow B"], channel,
                  np.flatnonzero(band & ~from_wide))]
    if use_wide:
        pairs.append(Pair("wide A and wide B", windows["wide A"], windows["wide B"], channel,
                          np.flatnonzero(band & from_wide)))
    return channel, pairs


def residuals(channel, pairs, theta):
    transfer = window_transfer(channel, *theta)
    values = np.concatenate([pair.residual(transfer) for pair in pairs])
    return np.concatenate([values.real, values.imag])


def linear_start(channel, pairs):
    """C0, 1/L and nu from the per-bin admittance, linear in C0 and 1/L at each collision rate of a grid."""
    freq, y_ant, weight = [], [], []
    for pair in pairs:
        f = pair.bins / (channel.count * channel.step)
        y_open = channel.calibration.open(f)
        with np.errstate(divide="ignore", invalid="ignore"):
            y_load = channel.calibration.feedback(f, channel.temp) * pair.a_spectrum / pair.b_band - y_open
            y = 1.0 / (1.0 / y_load - 1.0 / (2j * np.pi * f * channel.board_cap))
        keep = np.isfinite(y)
        freq.append(f[keep])
        y_ant.append(y[keep])
        weight.append(1.0 / (np.abs(y[keep]) + np.abs(y_open[keep])))
    freq, y_ant, weight = np.concatenate(freq), np.concatenate(y_ant), np.concatenate(weight)
    if freq.size < 3:
        raise PlasmaFitError(f"{freq.size} usable bins in the band, too few to start from")
    w = 2 * np.pi * freq
    target = y_ant * weight

    def solve(nu):
        columns = [1j * w * weight, weight / (nu + 1j * w)]
        for used in (2, 1):
            basis = np.column_stack(columns[:used])
            stacked = np.vstack([basis.real, basis.imag])
            norms = np.linalg.norm(stacked, axis=0)
            coef, *_ = np.linalg.lstsq(stacked / norms, np.concatenate([target.real, target.imag]), rcond=None)
            coef = coef / norms
            if used == 1 or coef[1] >= 0:
                break
        c0, gamma = float(coef[0]), float(coef[1]) if used == 2 else 0.0
        cost = float(np.sum(np.abs(basis @ coef - target) ** 2))
        return cost, c0, gamma

    # scan the collision rate, then narrow down on its logarithm
    costs = [solve(nu)[0] for nu in COLLISION_GRID]
    best = int(np.argmin(costs))
    low = math.log(COLLISION_GRID[max(best - 1, 0)])
    high = math.log(COLLISION_GRID[min(best + 1, COLLISION_GRID.size - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(math.exp(left))[0] < solve(math.exp(right))[0]:
            high = right
        else:
            low = left
    nu = math.exp((low + high) / 2)
    _, c0, gamma = solve(nu)
    if not c0 > 0:
        raise PlasmaFitError(f"the per-bin admittance does not read as a capacitance (C0 {c0:g} F)")
    return np.array([c0, gamma, nu])


def start_values(start, hold, channel, pairs):
    if start is None:
        theta = linear_start(channel, pairs)
    elif isinstance(start, measure.Antenna):
        if start.bare:
            theta = np.array([start.c0, 0.0, 0.0])
        else:
            wp = 2 * math.pi * start.plasma_hz
            theta = np.array([start.c0, 1.0 / start.inductance, start.collision_ratio * wp])
    elif isinstance(start, dict):
        if set(start) != set(PARAMETERS):
            raise PlasmaFitError(f"start names {sorted(start)}, expected {list(PARAMETERS)}")
        theta = np.array([checked_number(f"start {name}", start[name], name == "c0") for name in PARAMETERS])
    else:
        raise PlasmaFitError(f"start must be an Antenna or a dict of {list(PARAMETERS)}, got {start!r}")
    for name, value in (hold or {}).items():
        if name not in PARAMETERS:
            raise PlasmaFitError(f"can't hold {name!r}, only {list(PARAMETERS)}")
        theta[PARAMETERS.index(name)] = checked_number(f"held {name}", value, name == "c0")
    return theta


def jacobian(function, x, value, free):
    columns = []
    for index in free:
        step = DIFFERENCE_STEP * max(abs(x[index]), 1.0)
        up, down = x.copy(), x.copy()
        up[index] += step
        down[index] -= step
        columns.append((function(up) - function(down)) / (2 * step))
    return np.column_stack(columns) if columns else np.zeros((value.size, 0))


def least_squares(function, x, lower, free, spread):
    """Levenberg-Marquardt with lower bounds, on variables scaled to about 1; returns (x, iterations).

    SPREAD(x) gives each residual's standard error, and the fit stops once a step moves every
    variable by less than STEP_IN_ERRORS of its own standard error.
    """
    value = function(x)
    cost = float(value @ value)
    damping = 1e-3
    free = np.asarray(free, dtype=int)
    if free.size == 0:
        return x, 0
    for iteration in range(1, ITERATIONS + 1):
        jac = jacobian(function, x, value, free)
        gradient = jac.T @ value
        normal = jac.T @ jac
        scale = np.diag(normal).copy()
        scale = np.maximum(scale, 1e-12 * max(scale.max(), 1e-300))
        errors = np.sqrt(np.diag(covariance(jac, spread(x))))

        # drop variables held at their bound by the gradient
        movable = ~((x[free] <= lower[free]) & (gradient > 0))
        while True:
            step = np.zeros(free.size)
            if movable.any():
                system = normal[np.ix_(movable, movable)] + damping * np.diag(scale[movable])
                step[movable] = np.linalg.lstsq(system, -gradient[movable], rcond=None)[0]
            trial = x.copy()
            trial[free] = np.maximum(x[free] + step, lower[free])
            trial_value = function(trial)
            trial_cost = float(trial_value @ trial_value)
            if np.isfinite(trial_cost) and trial_cost <= cost:
                break
            damping *= 10

            # take a point that no step improves as the minimum
            if damping > DAMPING_LIMIT:
                return x, iteration
        moved = np.abs(trial[free] - x[free])
        reduction = cost - trial_cost
        x, value, cost = trial, trial_value, trial_cost
        damping = max(damping / 10, 1e-15)
        small = np.max(moved / np.maximum(np.abs(x[free]), 1.0)) <= STEP_TOLERANCE
        if small or np.all(moved <= STEP_IN_ERRORS * errors) or reduction <= COST_TOLERANCE * (cost + reduction):
            return x, iteration
    raise PlasmaFitError(f"fit did not converge in {ITERATIONS} iterations")


def covariance(jac, spread):
    """Covariance of the variables from the Jacobian and each residual's standard error.

    A column of zeros leaves its variable undetermined (an infinite variance), and a nearly flat
    direction comes out with a huge variance, where pinv would drop it.
    """
    result = np.zeros((jac.shape[1], jac.shape[1]))
    norms = np.linalg.norm(jac, axis=0)
    known = norms > 1e-12 * max(norms.max(initial=0.0), 1e-300)
    if known.any():
        j = jac[:, known]
        _, singular, vt = np.linalg.svd(j, full_matrices=False)
        with np.errstate(divide="ignore", invalid="ignore"):
            inverse = (vt.T / singular**2) @ vt
            result[np.ix_(known, known)] = inverse @ (j.T * spread**2) @ j @ inverse
    result[~known, ~known] = math.inf
    return result


def bin_floor(channel, pairs, theta):
    """Each weighted residual's standard error: FLOOR of Yf and of the open admittance, and the noise."""
    floors = []
    for pair in pairs:
        f = pair.bins / (channel.count * channel.step)
        y_open = channel.calibration.open(f)
        y_total = load_admittance(2j * np.pi * f, *theta, channel.board_cap) + y_open
        calibration = np.abs(pair.a_spectrum) * FLOOR * np.hypot(1.0, np.abs(y_open) / np.abs(y_total))
        floors.append(np.hypot(calibration, pair.noise / math.sqrt(2)) / pair.scale)
    floors = np.concatenate(floors)
    return np.concatenate([floors, floors])


def relative_error(variances, gradient):
    """sqrt(g' C g) with an infinite variance wherever g reaches an undetermined parameter."""
    gradient = np.asarray(gradient, dtype=float)
    if not np.all(np.isfinite(gradient)):
        return math.inf
    undetermined = ~np.isfinite(np.diag(variances))
    if np.any(undetermined & (gradient != 0)):
        return math.inf
    known = ~undetermined
    c = variances[np.ix_(known, known)]
    g = gradient[known]
    return float(math.sqrt(max(g @ c @ g, 0.0)))


def fit(records, fires, calibration, temp, use_wide=True, start=None, hold=None):
    """C0, 1/L and the collision rate that predict pass A from pass B in the window.

    RECORDS are narrow A, narrow B, wide A and wide B as (time, volts), FIRES their FIRE times. The
    wide pair gives the band's bins below 1 MHz unless USE_WIDE is false. START is an Antenna or a
    dict of PARAMETERS (the per-bin admittance gives one otherwise), and HOLD a dict of parameters
    held at the values given.
    """
    if isinstance(temp, bool) or not isinstance(temp, numbers.Real) or not math.isfinite(temp):
        raise PlasmaFitError(f"die temperature must be a finite number, got {temp!r}")
    use_wide = bool(use_wide)
    windows = windowed_records(records, fires, use_wide)
    channel, pairs = band_pairs(windows, calibration, temp, use_wide)
    theta0 = start_values(start, hold, channel, pairs)
    held = tuple(name for name in PARAMETERS if name in (hold or {}))
    free = [index for index, name in enumerate(PARAMETERS) if name not in held]

    # work on parameters scaled to about 1
    c0 = theta0[0]
    typical = np.array([c0, max(theta0[1], c0 * (2 * math.pi * BAND[0]) ** 2),
                        max(theta0[2], 2 * math.pi * BAND[0] * 1e-3)])
    lower = np.array([1e-6, 0.0, 0.0])

    def function(x):
        return residuals(channel, pairs, x * typical)

    def spread(x):
        return bin_floor(channel, pairs, x * typical)

    # weigh the bins at the start, and again at the fit if the records carry noise
    x, iterations = theta0 / typical, 0
    for _ in range(2):
        transfer = window_transfer(channel, *(x * typical))
        for pair in pairs:
            pair.weigh(transfer)
        if not np.all(np.isfinite(function(x))):
            raise PlasmaFitError("the start predicts a non-finite pass A")
        x, more = least_squares(function, x, lower, free, spread)
        iterations += more
        if not any(pair.noise_a > 0 or pair.noise_b > 0 for pair in pairs):
            break
    theta = x * typical
    value = function(x)
    if not np.all(np.isfinite(value)):
        raise PlasmaFitError("the fit ended on a non-finite residual")

    # take the covariance from the Jacobian and the floor, widened when the residual is larger
    floors = spread(x)
    misfit_floors = float(math.sqrt(np.mean((value / floors) ** 2)))
    variances = np.zeros((3, 3))
    if free:
        dof = max(value.size - len(free), 1)
        widen = max(float(np.sum((value / floors) ** 2)) / dof, 1.0)
        block = covariance(jacobian(function, x, value, free), floors) * widen
        variances[np.ix_(free, free)] = block * np.outer(typical[free], typical[free])

    c0, gamma, nu = (float(number) for number in theta)
    plasma_hz = math.sqrt(gamma / c0) / (2 * math.pi)
    wp = 2 * math.pi * plasma_hz
    inverse_gamma = 1 / gamma if gamma > 0 else math.inf
    inverse_nu = 1 / nu if nu > 0 else math.inf
    c0_error = relative_error(variances, [1 / c0, 0, 0])
    plasma_error = relative_error(variances, [-0.5 / c0, 0.5 * inverse_gamma, 0])
    rate_error = relative_error(variances, [0, 0, inverse_nu])
    ratio_error = relative_error(variances, [0.5 / c0, -0.5 * inverse_gamma, inverse_nu])

    complex_residual = value[:value.size // 2] + 1j * value[value.size // 2:]
    return PlasmaFit(
        c0=c0, inverse_inductance=gamma, collision_rate=nu, plasma_hz=plasma_hz,
        collision_ratio=nu / wp if wp > 0 else 0.0,
        c0_error=c0_error, plasma_hz_error=plasma_error, collision_rate_error=rate_error,
        collision_ratio_error=ratio_error,
        resonance_in_band="inverse_inductance" not in held and plasma_error <= PLASMA_TARGET
        and BAND[0] <= plasma_hz <= BAND[1],
        collision_resolved="collision_rate" not in held and rate_error <= COLLISION_TARGET,
        misfit=float(math.sqrt(np.mean(np.abs(complex_residual) ** 2))),
        worst_bin=float(np.max(np.abs(complex_residual))),
        misfit_floors=misfit_floors, iterations=iterations, bins=complex_residual.size,
        use_wide=use_wide, held=held)


def pass_a_prediction(volts_b, antenna, calibration, temp):
    """Pass A in the window predicted from the windowed pass B samples through ANTENNA."""
    volts_b = np.asarray(volts_b, dtype=float)
    channel = Channel(calibration, temp, volts_b.size)
    gamma = 0.0 if antenna.bare else 1.0 / antenna.inductance
    nu = 0.0 if antenna.bare else antenna.collision_ratio * 2 * math.pi * antenna.plasma_hz
    transfer = window_transfer(channel, antenna.c0, gamma, nu)
    return np.fft.irfft(transfer * np.fft.rfft(volts_b, channel.size), channel.size)[:volts_b.size]


def truncation_error(fitted, records, fires, calibration, temp):
    """Per-bin antenna impedance of the windowed divide against the untruncated one, both through the fit.

    Returns the divide's frequencies and Z_windowed / Z_untruncated - 1 at each (NaN at 0 Hz).
    """
    windows = {name: volts for name, (volts, _) in windowed_records(records, fires, fitted.use_wide).items()}
    count = windows["narrow A"].size
    channel = Channel(calibration, temp, count)
    transfer = window_transfer(channel, fitted.c0, fitted.inverse_inductance, fitted.collision_rate)
    freq = np.fft.rfftfreq(count, channel.step)
    half = 0.5 * (freq[1] - freq[0])
    from_wide = (freq < measure.CROSSOVER_HZ - half) & fitted.use_wide

    # synthesise the windowed pass A from each measured pass B
    ratio = np.empty(freq.size, dtype=complex)
    for first, take in (("narrow", ~from_wide), ("wide", from_wide)):
        if not take.any():
            continue
        volts_b = windows[f"{first} B"]
        predicted = np.fft.irfft(transfer * np.fft.rfft(volts_b, channel.size), channel.size)[:count]
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio[take] = (np.fft.rfft(predicted) / np.fft.rfft(volts_b))[take]

    # subtract the open pads and the board capacitor from the admittance at ANT
    error = np.full(freq.size, np.nan, dtype=complex)
    f = freq[1:]
    y_open = calibration.open(f)
    board = 1.0 / (2j * np.pi * f * channel.board_cap)
    with np.errstate(divide="ignore", invalid="ignore"):
        windowed = 1.0 / (calibration.feedback(f, temp) * ratio[1:] - y_open) - board
        whole = 1.0 / load_admittance(2j * np.pi * f, fitted.c0, fitted.inverse_inductance,
                                      fitted.collision_rate, channel.board_cap) - board
        error[1:] = windowed / whole - 1.0
    return freq, error


def truncated_bins(fitted, records, fires, calibration, temp):
    """Mask on the divide's bins whose truncation error, predicted from the fit, exceeds 0.5% (never at 0 Hz)."""
    _, error = truncation_error(fitted, records, fires, calibration, temp)
    mask = np.zeros(error.size, dtype=bool)

    # flag a bin whose error can't be computed too
    mask[1:] = ~(np.abs(error[1:]) <= TRUNCATION_LIMIT)
    return mask
