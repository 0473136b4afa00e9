import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

DIVIDE = 8
RING_POINTS = 5
REGULATOR_POINTS = 3
BANDS = 8
TRIMS = 8
SUBSTEPS = 32


class ParameterError(Exception):
    pass


def expm(matrix):
    """Matrix exponential by scaling, a Taylor series and squaring; the matrices here are a few states wide."""
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 14):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def read_params(path):
    """Parameter file of the model bench: comment lines, then one 'key value' pair a line in SI units."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None

    params = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = stripped.split()
        if len(fields) != 2:
            raise ParameterError(f"{path} line {number} is not a key and one value: {stripped[:80]}")
        key, value = fields
        if key in params:
            raise ParameterError(f"{path} line {number} repeats {key}")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{path} line {number} has a value that is not a number: {stripped[:80]}") from None
        if not math.isfinite(number_value):
            raise ParameterError(f"{path} line {number} has a value that is not finite: {stripped[:80]}")
        params[key] = number_value
    if not params:
        raise ParameterError(f"{path} holds no parameters")
    return params


def need(params, key):
    try:
        return params[key]
    except KeyError:
        raise ParameterError(f"the parameters lack {key}") from None


def tuning_curve(params, band):
    """Least-squares polynomial of the band's output frequency over the ring supply, from the points where it runs."""
    volts = np.array([need(params, f"ring_volts_{n}") for n in range(RING_POINTS)])
    hertz = np.array([need(params, f"ring_hz_{band}_{n}") for n in range(RING_POINTS)])
    running = hertz > 0
    if np.count_nonzero(running) < 3:
        raise ParameterError(f"band {band} runs at {np.count_nonzero(running)} of its points, too few for a curve")
    degree = min(3, np.count_nonzero(running) - 1)
    return np.polynomial.Polynomial.fit(volts[running], hertz[running], degree).convert()


def regulator_points(params):
    """Input, output, gain and pole time constants of the regulator at its characterised inputs, or None where the
    parameters give the single point alone."""
    if not any(f"ldo_vin_volts_{n}" in params for n in range(REGULATOR_POINTS)):
        return None
    inputs = np.array([need(params, f"ldo_vin_volts_{n}") for n in range(REGULATOR_POINTS)])
    outputs = np.array([need(params, f"ldo_vreg_volts_{n}") for n in range(REGULATOR_POINTS)])
    gains = np.array([need(params, f"ldo_gain_{n}") for n in range(REGULATOR_POINTS)])
    if np.any(np.diff(inputs) <= 0) or np.any(np.diff(outputs) <= 0):
        raise ParameterError("the regulator's inputs and outputs do not both rise from point to point")
    if np.any(gains <= 0):
        raise ParameterError("the regulator's gain must be positive at every point")

    # a pole that is not resolved at a point has no time constant there
    constants = np.zeros((3, REGULATOR_POINTS))
    for n in range(REGULATOR_POINTS):
        poles = sorted(pole for pole in (need(params, f"ldo_pole_{k}_hz_{n}") for k in (1, 2, 3)) if pole > 0)
        if not poles:
            poles = [need(params, f"ldo_bw_hz_{n}")]
        if min(poles) <= 0:
            raise ParameterError(f"the regulator bandwidth at point {n} must be positive")
        constants[:len(poles), n] = [1 / (2 * np.pi * pole) for pole in poles]
    return {"inputs": inputs, "outputs": outputs, "gains": gains, "constants": constants}


def supply_volts(params, vctrl_volts):
    """Ring supply for a control voltage: piecewise linear through the points, the end segments extended."""
    points = regulator_points(params)
    if points is None:
        return float(vctrl_volts)
    return float(extended(vctrl_volts, points["inputs"], points["outputs"]))


def control_volts(params, vreg_volts):
    """Control voltage that gives a ring supply, the inverse of supply_volts."""
    points = regulator_points(params)
    if points is None:
        return float(vreg_volts)
    return float(extended(vreg_volts, points["outputs"], points["inputs"]))


def extended(x, xs, ys):
    if x < xs[0]:
        return ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    if x > xs[-1]:
        return ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return np.interp(x, xs, ys)


def regulator_at(params, vctrl_volts):
    """Small-signal gain and poles of the regulator at a control voltage.

    Gain and pole time constants are linear in the control voltage between the points and held beyond them. A pole
    resolved at one point and not at the next fades out toward it, as its time constant falls to zero."""
    points = regulator_points(params)
    if points is None:
        poles = [pole for pole in (need(params, f"ldo_pole_{n}_hz") for n in (1, 2, 3)) if pole > 0]
        poles = poles or [need(params, "ldo_bw_hz")]
        if min(poles) <= 0:
            raise ParameterError("the regulator bandwidth must be positive")
        return 1.0, poles
    gain = float(np.interp(vctrl_volts, points["inputs"], points["gains"]))
    constants = [float(np.interp(vctrl_volts, points["inputs"], row)) for row in points["constants"]]
    return gain, [1 / (2 * np.pi * constant) for constant in constants if constant > 0]


def ring_lock_volts(params, band, fref_hz, low=None, high=None):
    """Ring supply at which the band runs at the divide ratio times the reference, or None outside the points."""
    curve = tuning_curve(params, band)
    low = need(params, "ring_volts_0") if low is None else low
    high = need(params, f"ring_volts_{RING_POINTS - 1}") if high is None else high
    target = DIVIDE * fref_hz
    grid = np.linspace(low, high, 201)
    offset = curve(grid) - target
    for n in range(len(grid) - 1):
        if offset[n] == 0:
            return float(grid[n])
        if offset[n] * offset[n + 1] < 0:
            return float(brentq(lambda v: curve(v) - target, grid[n], grid[n + 1], xtol=1e-9))
    if offset[-1] == 0:
        return float(grid[-1])
    return None


def lock_volts(params, band, fref_hz, low=None, high=None):
    """Control voltage at which the band runs at the divide ratio times the reference, or None; low and high bound
    the ring supply."""
    supply = ring_lock_volts(params, band, fref_hz, low, high)
    return None if supply is None else control_volts(params, supply)


def down_amps(params, trim):
    """Down current of a code: its own key where the parameters give one, else the up current less the mismatch."""
    if f"pump_dn_amps_{trim}" in params:
        return params[f"pump_dn_amps_{trim}"]
    return need(params, f"pump_amps_{trim}") * (1 - need(params, "pump_mismatch"))


class Loop:
    def __init__(self, params, band, trim, fref_hz, vctrl_volts):
        if not 0 <= band < BANDS or not 0 <= trim < TRIMS:
            raise ParameterError(f"band {band} or trim {trim} is out of range")
        self.band = band
        self.trim = trim
        self.fref = fref_hz
        self.period = 1.0 / fref_hz
        self.vctrl = vctrl_volts

        # in lock the weaker current's pulse carries the phase error, so it sets the gain
        self.pump = min(need(params, f"pump_amps_{trim}"), down_amps(params, trim))
        self.r1 = need(params, "r1_ohm")
        self.c1 = need(params, "c1_farad")
        self.c2 = need(params, "c2_farad")
        if min(self.pump, self.r1, self.c1, self.c2) <= 0:
            raise ParameterError("pump current and filter values must be positive")

        # regulator linear about the operating point, with the gain and poles there
        self.vreg = supply_volts(params, vctrl_volts)
        self.regulator_gain, self.poles = regulator_at(params, vctrl_volts)
        self.offset = self.vreg - self.regulator_gain * vctrl_volts

        self.curve = tuning_curve(params, band)
        self.ring_gain = float(self.curve.deriv()(self.vreg))
        if self.ring_gain <= 0:
            raise ParameterError(f"band {band} has no positive gain at a ring supply of {self.vreg:.3f} V")
        self.gain = self.ring_gain * self.regulator_gain

    # transfer functions, s = j 2 pi f
    def detector(self, f):
        return self.pump / (2 * np.pi) * np.ones_like(np.asarray(f, dtype=float))

    def filter_impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        series = self.r1 + 1 / (s * self.c1)
        shunt = 1 / (s * self.c2)
        return series * shunt / (series + shunt)

    def regulator(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        response = np.full_like(s, self.regulator_gain)
        for pole in self.poles:
            response = response / (1 + s / (2 * np.pi * pole))
        return response

    def oscillator(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return 2 * np.pi * self.ring_gain / s

    def sampling(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return np.exp(-s * self.period / 2)

    def open_loop(self, f):
        return (self.detector(f) * self.filter_impedance(f) * self.regulator(f) * self.oscillator(f) / DIVIDE
                * self.sampling(f))

    def closed_loop(self, f):
        """Output phase over reference phase."""
        loop = self.open_loop(f)
        return DIVIDE * loop / (1 + loop)

    def open_loop_phase_deg(self, f):
        # summed term by term, so that no wrap of the delay's phase can enter
        w = 2 * np.pi * np.asarray(f, dtype=float)
        zero = np.arctan(w * self.r1 * self.c1)
        pole = np.arctan(w * self.r1 * self.c1 * self.c2 / (self.c1 + self.c2))
        regulator = sum(np.arctan(w / (2 * np.pi * p)) for p in self.poles)
        return np.degrees(-np.pi + zero - pole - regulator - w * self.period / 2)

    def crossover_hz(self):
        grid = np.logspace(3, 11, 1601)
        magnitude = np.abs(self.open_loop(grid))
        below = np.nonzero(magnitude < 1)[0]
        if len(below) == 0 or below[0] == 0:
            raise ParameterError("the open loop has no unity crossing between 1 kHz and 100 GHz")
        n = below[0]
        return float(brentq(lambda f: math.log(abs(self.open_loop(f))), grid[n - 1], grid[n], xtol=1e-3))

    def phase_margin_deg(self):
        return float(180 + self.open_loop_phase_deg(self.crossover_hz()))

    def bandwidth_hz(self):
        """Lowest frequency at which the closed loop falls 3 dB below its gain at low frequency."""
        grid = np.logspace(3, 11, 1601)
        level = np.abs(self.closed_loop(grid)) / DIVIDE
        below = np.nonzero(level < 1 / math.sqrt(2))[0]
        if len(below) == 0 or below[0] == 0:
            raise ParameterError("the closed loop has no -3 dB point between 1 kHz and 100 GHz")
        n = below[0]
        return float(brentq(lambda f: abs(self.closed_loop(f)) / DIVIDE - 1 / math.sqrt(2), grid[n - 1], grid[n],
                            xtol=1e-3))

    # cycle-by-cycle charge-pump loop
    def state_matrix(self):
        """States vctrl, vmid and the regulator sections, driven by the pump current. The first section carries the
        regulator's gain, and the last is vreg less the offset of the regulator's line."""
        size = 2 + len(self.poles)
        a = np.zeros((size, size))
        b = np.zeros(size)
        a[0, 0] = -1 / (self.r1 * self.c2)
        a[0, 1] = 1 / (self.r1 * self.c2)
        a[1, 0] = 1 / (self.r1 * self.c1)
        a[1, 1] = -1 / (self.r1 * self.c1)
        b[0] = 1 / self.c2
        for n, pole in enumerate(self.poles):
            w = 2 * np.pi * pole
            a[2 + n, 2 + n - 1 if n else 0] = w * (1 if n else self.regulator_gain)
            a[2 + n, 2 + n] = -w
        return a, b

    def phase_step(self, step_s, cycles):
        """Phase error after the reference edges move step_s earlier, starting from lock at the operating point."""
        vlock = self.lock_point()
        return self.settle(step_s, cycles, vlock, vlock)

    def supply(self, vctrl_volts):
        return self.offset + self.regulator_gain * vctrl_volts

    def lock_point(self):
        """Control voltage at which the regulator's line gives the ring's lock supply."""
        target = DIVIDE * self.fref
        if abs(self.curve(self.vreg) / target - 1) < 1e-9:
            return self.vctrl
        span = 0.05
        return float(brentq(lambda v: self.curve(self.supply(v)) - target, self.vctrl - span, self.vctrl + span,
                            xtol=1e-12))

    def settle(self, error_s, cycles, vctrl_volts, vmid_volts, step_s=0.0, step_cycle=None):
        """Phase error (nearest feedback edge minus reference edge, seconds) at each of `cycles` reference edges.

        The run starts at the first reference edge with the feedback edge error_s later, the filter at the given
        voltages and the regulator settled at vctrl_volts, on its line about the operating point. Pump pulses last
        from the first of the two edges to the second; the filter and regulator are propagated exactly for piecewise
        constant current, and the feedback phase is integrated over SUBSTEPS steps a reference period. With
        step_cycle given, reference edge step_cycle and every later one come step_s later, so the error there drops
        by step_s.
        """
        if step_cycle is not None and not 1 <= step_cycle < cycles:
            raise ParameterError(f"a step at reference edge {step_cycle} lies outside edges 1 to {cycles - 1}")
        if step_cycle is not None and not abs(step_s) < self.period / 4:
            raise ParameterError(f"a step of {step_s * 1e12:.1f} ps is not within a quarter of the reference period")
        a, b = self.state_matrix()
        size = len(b)
        x = np.full(size, self.regulator_gain * float(vctrl_volts))
        x[0] = vctrl_volts
        x[1] = vmid_volts

        # exact propagation of x' = a x + b i over a step with constant i, with the integral of vreg alongside,
        # so that a jump of the pump current moves the feedback phase at once
        augmented = np.zeros((size + 2, size + 2))
        augmented[:size, :size] = a
        augmented[:size, size] = b
        augmented[size + 1, size - 1] = 1

        def propagator(duration):
            block = expm(augmented * duration)
            return block[:size, :size], block[:size, size], block[size + 1, :size], block[size + 1, size]

        def advance(state, current, duration, matrices=None):
            phi, gamma, area, area_gain = matrices if matrices else propagator(duration)
            mean = (area @ state + area_gain * current) / duration + self.offset
            return phi @ state + gamma * current, duration * max(float(self.curve(mean)), 0.0) / DIVIDE

        step = self.period / SUBSTEPS
        full = propagator(step)

        # feedback phase in feedback cycles, edge k where it crosses k
        start = min(0.0, error_s) - self.period / 4
        phase = -(error_s - start) * max(float(self.curve(x[-1] + self.offset)), 0.0) / DIVIDE
        t = start
        reference_edges = []
        feedback_edges = []
        up = down = False
        next_reference = 0.0

        while len(reference_edges) < cycles or not feedback_edges or feedback_edges[-1] < reference_edges[cycles - 1]:
            if t > (cycles + 2) * self.period + abs(step_s):
                break
            current = self.pump * (int(up) - int(down))
            duration = min(step, next_reference - t)
            if duration <= 0:
                reference_edges.append(next_reference)
                next_reference = len(reference_edges) * self.period
                if step_cycle is not None and len(reference_edges) >= step_cycle:
                    next_reference += step_s
                if down:
                    down = False
                else:
                    up = True
                continue
            x_next, gained = advance(x, current, duration, full if duration == step else None)
            crossing = math.floor(phase) + 1
            if phase + gained >= crossing:
                # secant on the time of the feedback edge inside this step
                low, high = 0.0, duration
                low_gain, high_gain = 0.0, gained
                for _ in range(40):
                    guess = low + (high - low) * (crossing - phase - low_gain) / (high_gain - low_gain)
                    guess = min(max(guess, low + 1e-6 * (high - low)), high - 1e-6 * (high - low))
                    x_guess, guess_gain = advance(x, current, guess)
                    if guess_gain < crossing - phase:
                        low, low_gain = guess, guess_gain
                    else:
                        high, high_gain = guess, guess_gain
                    if high - low < 1e-16 or abs(guess_gain - (crossing - phase)) < 1e-9:
                        break
                x = x_guess
                t += guess
                phase = float(crossing)
                feedback_edges.append(t)
                if up:
                    up = False
                else:
                    down = True
                continue
            x = x_next
            phase += gained
            t += duration

        # each reference edge against the nearest feedback edge, so that a slipped cycle shows as a jump of a period
        if len(reference_edges) < cycles or not feedback_edges:
            raise ParameterError(f"the run ended with {len(reference_edges)} reference and {len(feedback_edges)} "
                                 f"feedback edges")
        reference = np.array(reference_edges[:cycles])
        feedback = np.array(feedback_edges)
        index = np.clip(np.searchsorted(feedback, reference), 1, len(feedback) - 1) if len(feedback) > 1 else \
            np.zeros(cycles, dtype=int)
        before = feedback[index - 1] - reference if len(feedback) > 1 else feedback[index] - reference
        after = feedback[index] - reference
        return np.where(np.abs(before) <= np.abs(after), before, after)
