"""Periodic steady state of the rectifier"""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from model.circuit import TWO_PI, Bridge, Load, bench_coil
from model.fit import ModelError, ideal as ideal_parameters

IDLE, ARMED, ON = "idle", "armed", "on"
STEP_TOLERANCE = 1e-7
STEPS_MIN_PER_PERIOD = 64
STEPS_PER_PERIOD_LIMIT = 200000
SHOOT_TOLERANCE = 1e-8
SHOOT_PERIODS = 30
STALLED_STEPS = 2
PLAIN_PERIODS = 40
NEWTON_AGAIN = 1e-3
ORBIT_LIMIT = 6
ORBIT_TOLERANCE = 1e-5
AVERAGE_PERIODS = 24
JACOBIAN_STEP = 1e-5
EVENT_TOLERANCE_S = 1e-15
ZERO_CURRENT_A = 1e-7
ZERO_VOLTAGE_V = 1e-5
DIODE_ON_V = -0.4
STATES = 10
CONTROLLED = 6

# Dormand-Prince 5(4) tableau
C2, C3, C4, C5 = 1 / 5, 3 / 10, 4 / 5, 8 / 9
A21 = 1 / 5
A31, A32 = 3 / 40, 9 / 40
A41, A42, A43 = 44 / 45, -56 / 15, 32 / 9
A51, A52, A53, A54 = 19372 / 6561, -25360 / 2187, 64448 / 6561, -212 / 729
A61, A62, A63, A64, A65 = 9017 / 3168, -355 / 33, 46732 / 5247, 49 / 176, -5103 / 18656
B1, B3, B4, B5, B6 = 35 / 384, 500 / 1113, 125 / 192, -2187 / 6784, 11 / 84
E1, E3, E4, E5, E6, E7 = 71 / 57600, -71 / 16695, 71 / 1920, -17253 / 339200, 22 / 525, -1 / 40


class Side:
    """Comparator latch, gate and measures of one active diode"""

    __slots__ = ("mode", "blank_end", "ramp_start", "ramp_level", "ramp_direction", "pending",
                 "pulses", "forward_seen", "diode_s")

    def __init__(self, mode=ARMED):
        self.mode = mode
        self.blank_end = -math.inf
        self.ramp_start = 0.0
        self.ramp_level = 0.0
        self.ramp_direction = 0
        self.pending = []
        self.pulses = 0
        self.forward_seen = False
        self.diode_s = 0.0

    def copy(self, shift=0.0):
        """The same latch and gate with every time moved back by shift; measures cleared."""
        other = Side(self.mode)
        other.blank_end = self.blank_end - shift
        other.ramp_start = self.ramp_start - shift
        other.ramp_level = self.ramp_level
        other.ramp_direction = self.ramp_direction
        other.pending = [(time - shift, direction) for time, direction in self.pending]
        other.forward_seen = self.forward_seen
        return other

    def key(self):
        return self.mode, self.ramp_direction, round(self.ramp_level, 9), len(self.pending)


@dataclass
class Result:
    pce_pct: float
    vce_pct: float
    vout_v: float
    iout_ma: float
    reverse_pct: float
    diode_ns: float
    pin_mw: float
    pout_mw: float
    reverse_side_pct: tuple
    diode_side_ns: tuple
    pulses: tuple
    codes: tuple
    fin_hz: float
    ideal: bool
    periodic: bool
    orbit: int
    periods: int
    residual: float
    state: tuple = field(repr=False)
    sides: tuple = field(repr=False)
    jacobian: object = field(repr=False)
    samples: list = field(repr=False)


class Rectifier:
    """The coil, bridge, control and load over one input period"""

    def __init__(self, parameters, codes, coil, load, tolerance=STEP_TOLERANCE):
        for code in codes:
            if not 0 <= code < len(parameters.trip_off_v):
                raise ModelError(f"code {code} is outside 0 to {len(parameters.trip_off_v) - 1}")
        self.parameters = parameters
        self.coil = coil
        self.load = load
        self.bridge = Bridge(parameters)
        self.trip_off = tuple(parameters.trip_off_v[code] for code in codes)
        self.period_s = 1 / coil.fin_hz
        self.omega = TWO_PI * coil.fin_hz
        self.inverse_inductance = 0.0 if math.isinf(coil.inductance_h) else 1 / coil.inductance_h
        self.inverse_parallel = 0.0 if math.isinf(coil.parallel_ohm) else 1 / coil.parallel_ohm
        self.gate_current = parameters.qgate_c / parameters.gate_rise_s if parameters.gate_rise_s > 0 else 0.0
        self.free = (0, 1, 2) if self.inverse_inductance else (1, 2)

        # error scales of inductor current, vin, vout, input and output energy and the vout integral
        vpeak = parameters.vpeak_v
        energy = vpeak * vpeak / load.resistance_ohm * self.period_s
        if self.inverse_inductance:
            current = vpeak * self.inverse_inductance / self.omega
        else:
            current = vpeak / load.resistance_ohm
        self.scale = (current, vpeak, vpeak, energy, energy, vpeak * self.period_s)
        self.weight = [1 / (tolerance * scale) for scale in self.scale]

    # gate drive

    def level(self, side, t):
        """Gate voltage as a share of VOUT."""
        direction = side.ramp_direction
        if direction == 0:
            return side.ramp_level
        if direction > 0:
            rise = self.parameters.gate_rise_s
            return 1.0 if rise <= 0 else min(1.0, side.ramp_level + (t - side.ramp_start) / rise)
        fall = self.parameters.gate_fall_s
        return 0.0 if fall <= 0 else max(0.0, side.ramp_level - (t - side.ramp_start) / fall)

    def ramp_end(self, side):
        if side.ramp_direction > 0:
            return side.ramp_start + (1 - side.ramp_level) * self.parameters.gate_rise_s
        return side.ramp_start + side.ramp_level * self.parameters.gate_fall_s

    def breakpoint(self, sides, t):
        """Next time after t at which a gate edge starts or ends or a blanking ends."""
        soonest = math.inf
        for side in sides:
            if side.pending:
                soonest = min(soonest, side.pending[0][0])
            if side.ramp_direction:
                soonest = min(soonest, self.ramp_end(side))
            if side.mode == ON and side.blank_end > t:
                soonest = min(soonest, side.blank_end)
        return soonest

    def advance_gates(self, sides, t, y):
        """Start every edge due at t and end every ramp that has run out."""
        for side in sides:
            if side.ramp_direction and self.ramp_end(side) <= t:
                side.ramp_level = 1.0 if side.ramp_direction > 0 else 0.0
                side.ramp_direction = 0
            while side.pending and side.pending[0][0] <= t:
                _, direction = side.pending.pop(0)
                side.ramp_level = self.level(side, t)
                side.ramp_start = t
                side.ramp_direction = direction
                if direction > 0:
                    side.pulses += 1
                    side.forward_seen = False
                    if self.parameters.gate_rise_s <= 0:
                        y[2] -= self.parameters.qgate_c / self.load.capacitance_f
                if self.ramp_end(side) <= t:
                    side.ramp_level = 1.0 if direction > 0 else 0.0
                    side.ramp_direction = 0

    # comparator and latch

    def trigger(self, side, index, t, aux):
        """Value that crosses zero upward when the side's latch next acts, or None while blanked."""
        node = aux[index]
        if side.mode == IDLE:
            return node - self.parameters.arm_fraction * aux[2]
        if side.mode == ARMED:
            return self.parameters.trip_on_v - node
        if t < side.blank_end:
            return None
        return node - self.trip_off[index]

    def act(self, side, t):
        """Arm, set or reset the latch at t and schedule its gate edge."""
        parameters = self.parameters
        if side.mode == IDLE:
            side.mode = ARMED
        elif side.mode == ARMED:
            side.mode = ON
            side.blank_end = t + parameters.blank_s
            side.pending.append((t + max(parameters.delay_on_s - 0.5 * parameters.gate_rise_s, 0.0), 1))
        else:
            side.mode = IDLE
            side.pending.append((t + max(parameters.delay_off_s - 0.5 * parameters.gate_fall_s, 0.0), -1))
        side.pending.sort()

    def settle_latches(self, sides, t, aux):
        """Act at once on every latch whose condition already holds at t; True if one did."""
        acted = False
        for _ in range(6):
            again = False
            for index, side in enumerate(sides):
                value = self.trigger(side, index, t, aux)
                if value is not None and value >= 0:
                    self.act(side, t)
                    again = acted = True
            if not again:
                return acted
        raise ModelError(f"latches do not settle at {t * 1e9:.3f} ns")

    # circuit equations

    def derivative(self, t, y, sides):
        """dy/dt and aux = (v1, v2, vout, channel1, channel2, level1, level2) at t."""
        coil = self.coil
        load = self.load
        vin = y[1]
        vout = y[2]
        first, second = sides
        level1 = self.level(first, t)
        level2 = self.level(second, t)
        v1, i_in, i_vout, channel1, channel2 = self.bridge.solve(vin, vout, level1 * vout, level2 * vout)
        source = (coil.emf_v * math.sin(self.omega * t) - vin) / coil.series_ohm
        drawn = vout / load.resistance_ohm + self.parameters.iq_a
        if first.ramp_direction > 0:
            drawn += self.gate_current
        if second.ramp_direction > 0:
            drawn += self.gate_current
        slope = [
            vin * self.inverse_inductance,
            (source - y[0] - vin * self.inverse_parallel - i_in) / coil.capacitance_f,
            (i_vout - drawn) / load.capacitance_f,
            vin * i_in,
            vout * vout / load.resistance_ohm,
            vout,
            max(-channel1, 0.0),
            max(channel1, 0.0) if first.forward_seen else 0.0,
            max(-channel2, 0.0),
            max(channel2, 0.0) if second.forward_seen else 0.0,
        ]
        return slope, (v1, v1 - vin, vout, channel1, channel2, level1, level2)

    def step(self, t, y, k1, h, sides):
        """One Dormand-Prince step: (y1, k7, aux at t + h, error norm)."""
        f = self.derivative
        span = range(STATES)
        k2 = f(t + C2 * h, [y[i] + h * A21 * k1[i] for i in span], sides)[0]
        k3 = f(t + C3 * h, [y[i] + h * (A31 * k1[i] + A32 * k2[i]) for i in span], sides)[0]
        k4 = f(t + C4 * h, [y[i] + h * (A41 * k1[i] + A42 * k2[i] + A43 * k3[i]) for i in span], sides)[0]
        k5 = f(t + C5 * h, [y[i] + h * (A51 * k1[i] + A52 * k2[i] + A53 * k3[i] + A54 * k4[i]) for i in span],
               sides)[0]
        k6 = f(t + h, [y[i] + h * (A61 * k1[i] + A62 * k2[i] + A63 * k3[i] + A64 * k4[i] + A65 * k5[i])
                       for i in span], sides)[0]
        y1 = [y[i] + h * (B1 * k1[i] + B3 * k3[i] + B4 * k4[i] + B5 * k5[i] + B6 * k6[i]) for i in span]
        k7, aux = f(t + h, y1, sides)
        total = 0.0
        weight = self.weight
        for i in range(CONTROLLED):
            error = h * (E1 * k1[i] + E3 * k3[i] + E4 * k4[i] + E5 * k5[i] + E6 * k6[i] + E7 * k7[i]) * weight[i]
            total += error * error
        return y1, k7, aux, math.sqrt(total / CONTROLLED)

    def locate(self, t, y, k1, h, y1, k7, aux, sides, value):
        """Time in (t, t + h] at which value(time, aux) crosses zero, known to change sign over the step."""

        # first on the cubic through the step ends
        def cubic(time):
            theta = (time - t) / h
            rest = 1 - theta
            state = [rest * y[i] + theta * y1[i] + theta * rest * ((1 - 2 * theta) * (y1[i] - y[i])
                     + (theta - 1) * h * k1[i] + theta * h * k7[i]) for i in (1, 2)]
            vin, vout = state
            level1 = self.level(sides[0], time)
            level2 = self.level(sides[1], time)
            v1, _, _, channel1, channel2 = self.bridge.solve(vin, vout, level1 * vout, level2 * vout)
            return value(time, (v1, v1 - vin, vout, channel1, channel2))

        start = value(t, aux)
        guess = brentq(lambda time: start if time <= t else cubic(time), t, t + h,
                       xtol=EVENT_TOLERANCE_S, rtol=4 * np.finfo(float).eps)

        # then on exact steps, because the cubic's error over a long step moves a crossing by tens of ps
        def stepped(time):
            if time <= t:
                return start
            return value(time, self.step(t, y, k1, time - t, sides)[2])

        low, high = t, t + h
        width = max(1e-12, 1e-3 * h)
        below, above = max(t, guess - width), min(t + h, guess + width)
        if (stepped(below) < 0) != (stepped(above) < 0):
            low, high = below, above
        return brentq(stepped, low, high, xtol=EVENT_TOLERANCE_S, rtol=4 * np.finfo(float).eps)

    def earliest_event(self, t, y, k1, h, y1, k7, aux, aux1, sides):
        """(time, side index, latch action) of the first crossing inside the step, or None."""
        found = None

        # a latch action goes first where it coincides with a measure's crossing
        def keep(time, index, latch):
            nonlocal found
            if found is None or (time, not latch) < (found[0], not found[2]):
                found = (time, index, latch)

        for index, side in enumerate(sides):
            # latch action
            before = self.trigger(side, index, t, aux)
            after = self.trigger(side, index, t + h, aux1)
            if before is not None and after is not None and before < 0 <= after:
                def latch(time, values, side=side, index=index):
                    return self.trigger(side, index, time, values)
                keep(self.locate(t, y, k1, h, y1, k7, aux, sides, latch), index, True)

            # channel current reversal, the kink of the charge measures
            before, after = aux[3 + index], aux1[3 + index]
            if abs(before) > ZERO_CURRENT_A and abs(after) > ZERO_CURRENT_A and (before < 0) != (after < 0):
                def current(time, values, index=index):
                    return values[3 + index]
                keep(self.locate(t, y, k1, h, y1, k7, aux, sides, current), index, False)

            # body-diode level
            before, after = aux[index] - DIODE_ON_V, aux1[index] - DIODE_ON_V
            if abs(before) > ZERO_VOLTAGE_V and abs(after) > ZERO_VOLTAGE_V and (before < 0) != (after < 0):
                def diode(time, values, index=index):
                    return values[index] - DIODE_ON_V
                keep(self.locate(t, y, k1, h, y1, k7, aux, sides, diode), index, False)
        return found

    def account(self, sides, h, aux, aux1):
        """Measures of one accepted step that lies wholly on one side of every crossing."""
        for index, side in enumerate(sides):
            before, after = aux[index] - DIODE_ON_V, aux1[index] - DIODE_ON_V
            if (after if abs(after) > abs(before) else before) < 0:
                side.diode_s += h
            if aux1[3 + index] < -ZERO_CURRENT_A:
                side.forward_seen = True

    def period(self, start, sides, record=False):
        """One period from state (iL, vin, vout): end state, sides at the next start, samples."""
        period = self.period_s
        sides = [side.copy() for side in sides]
        y = [float(value) for value in start] + [0.0] * (STATES - 3)
        t = 0.0
        h_max = period / STEPS_MIN_PER_PERIOD
        h = h_max / 8
        self.bridge.start(y[2], y[1])
        self.advance_gates(sides, t, y)
        k1, aux = self.derivative(t, y, sides)
        if self.settle_latches(sides, t, aux):
            self.advance_gates(sides, t, y)
            k1, aux = self.derivative(t, y, sides)
        samples = [(t,) + aux] if record else None
        steps = 0

        while t < period:
            steps += 1
            if steps > STEPS_PER_PERIOD_LIMIT:
                raise ModelError(f"more than {STEPS_PER_PERIOD_LIMIT} steps in one period")
            stop = min(period, self.breakpoint(sides, t))
            h = min(h, h_max)
            untruncated = h
            last = t + h >= stop
            if last:
                h = stop - t
            y1, k7, aux1, error = self.step(t, y, k1, h, sides)
            if error > 1.0:
                h *= max(0.2, 0.9 * error ** -0.2)
                continue

            # cut the step at its first crossing
            event = self.earliest_event(t, y, k1, h, y1, k7, aux, aux1, sides)
            if event is not None:
                time, index, latch = event
                if time > t:
                    y1, k7, aux1, _ = self.step(t, y, k1, time - t, sides)
                    self.account(sides, time - t, aux, aux1)
                else:
                    y1, k7, aux1 = y, k1, aux
                t = time
                y = y1
                if latch:
                    self.act(sides[index], t)
                if self.settle_latches(sides, t, aux1) or latch:
                    self.advance_gates(sides, t, y)
                    k1, aux = self.derivative(t, y, sides)
                else:
                    k1, aux = k7, aux1
                if record:
                    samples.append((t,) + aux)
                continue

            self.account(sides, h, aux, aux1)
            t = stop if last else t + h
            y = y1
            k1 = k7
            aux = aux1
            if last:
                self.advance_gates(sides, t, y)
                k1, aux = self.derivative(t, y, sides)
                if self.settle_latches(sides, t, aux):
                    self.advance_gates(sides, t, y)
                    k1, aux = self.derivative(t, y, sides)
                h = untruncated
            else:
                h *= min(5.0, 0.9 * max(error, 1e-10) ** -0.2)
            if record:
                samples.append((t,) + aux)

        following = [side.copy(shift=period) for side in sides]
        return y, sides, following, samples


class NoFixedPoint(Exception):
    """The period map has no fixed point that Newton can reach."""

    def __init__(self, state, sides, periods):
        super().__init__("no periodic steady state")
        self.state = state
        self.sides = sides
        self.periods = periods


def shoot(rectifier, start, sides, jacobian=None):
    """Newton on the period map: (state, sides, final period, jacobian, periods, residual)."""
    free = list(rectifier.free)
    scale = np.array(rectifier.scale[:3])[free]
    x = np.array(start, dtype=float)
    if jacobian is not None and jacobian.shape != (len(free), len(free)):
        jacobian = None
    periods = 0
    previous = None
    fresh = jacobian is None
    best = None
    stalled = 0
    while periods < SHOOT_PERIODS:
        run = rectifier.period(x, sides, record=True)
        periods += 1
        image = np.array(run[0][:3])
        residual = (image - x)[free] / scale
        size = float(np.max(np.abs(residual)))

        # a latch that changes state from period to period is iterated plainly
        if [side.key() for side in run[2]] != [side.key() for side in sides]:
            x, sides, previous = image, run[2], None
            continue
        if size < SHOOT_TOLERANCE:
            return x, sides, run, jacobian, periods, size

        # restart from the best state with a new Jacobian when Newton stalls, give up on the second stall
        if best is None or size < best[0]:
            best = (size, x.copy(), [side.copy() for side in sides])
            stalled = 0
        else:
            stalled += 1
        if stalled >= STALLED_STEPS:
            if fresh:
                raise NoFixedPoint(best[1], best[2], periods)
            _, x, sides = best
            jacobian, previous, fresh, stalled = None, None, True, 0
            continue

        # Jacobian of the map in scaled units, by differences, then by Broyden updates
        if jacobian is None:
            jacobian = np.empty((len(free), len(free)))
            for column, index in enumerate(free):
                nudged = x.copy()
                nudged[index] += JACOBIAN_STEP * scale[column]
                moved = np.array(rectifier.period(nudged, sides)[0][:3])
                periods += 1
                jacobian[:, column] = (moved - image)[free] / scale / JACOBIAN_STEP
        elif previous is not None:
            step = (x - previous[0])[free] / scale
            change = (image - previous[1])[free] / scale
            jacobian = jacobian + np.outer(change - jacobian @ step, step) / float(step @ step)
        previous = (x.copy(), image)
        try:
            x[free] -= scale * np.linalg.solve(jacobian - np.eye(len(free)), residual)
        except np.linalg.LinAlgError:
            raise NoFixedPoint(best[1], best[2], periods) from None
    raise NoFixedPoint(best[1] if best else x, best[2] if best else sides, periods)


def worst(values):
    """Highest of the values that are numbers, NaN if none is."""
    numbers = [value for value in values if not math.isnan(value)]
    return max(numbers) if numbers else math.nan


def initial_state(parameters, coil):
    """A start near the unloaded steady state, at the start of the EMF's rising half."""
    vout = 0.9 * parameters.vpeak_v
    if math.isinf(coil.inductance_h):
        return (0.0, 0.0, vout)
    return (-parameters.vpeak_v / (TWO_PI * coil.fin_hz * coil.inductance_h), 0.0, vout)


def shares_of(end):
    """Reverse channel charge as a share (%) of the forward charge, each side, from a period's end state."""
    return tuple(100 * reverse / forward if forward > 0 else math.nan
                 for forward, reverse in ((end[6], end[7]), (end[8], end[9])))


def settle(rectifier, x, sides):
    """Plain periods until the state recurs after one to ORBIT_LIMIT periods.

    Returns (runs, start of the runs, periodic, periods run): the runs of the closed orbit,
    or of the last AVERAGE_PERIODS periods when none closes within PLAIN_PERIODS. A state
    that nearly repeats each period is handed to Newton once.
    """
    scale = np.array(rectifier.scale[:3])
    starts = [np.array(x, dtype=float)]
    runs = []
    newton = True
    extra = 0
    for _ in range(PLAIN_PERIODS):
        runs.append(rectifier.period(starts[-1], sides, record=True))
        sides = runs[-1][2]
        starts.append(np.array(runs[-1][0][:3]))
        for order in range(1, min(ORBIT_LIMIT, len(runs)) + 1):
            if np.max(np.abs(starts[-1] - starts[-1 - order]) / scale) < ORBIT_TOLERANCE:
                return runs[-order:], starts[-1 - order], True, len(runs) + extra
        if newton and np.max(np.abs(starts[-1] - starts[-2]) / scale) < NEWTON_AGAIN:
            newton = False
            try:
                begin, _, run, _, more, _ = shoot(rectifier, starts[-1], sides)
                return [run], begin, True, len(runs) + extra + more
            except NoFixedPoint as failure:
                extra += failure.periods
    return runs[-AVERAGE_PERIODS:], starts[-1 - AVERAGE_PERIODS], False, len(runs) + extra


def steady_state(parameters, codes, coil, load=Load(), start=None, tolerance=STEP_TOLERANCE, ideal=False):
    """Periodic steady state and its figures for any coil and load.

    Newton can fail where a turn-off trip lies near the node voltage at the end of blanking,
    because the period map jumps there and the circuit settles to an orbit of several periods.
    Plain periods then find that orbit, and the figures are taken over it. Where no orbit
    closes they are averaged, and periodic is False.
    """
    rectifier = Rectifier(parameters, codes, coil, load, tolerance)
    if start is not None:
        state, sides, jacobian = start.state, [side.copy() for side in start.sides], start.jacobian
    else:
        state, sides, jacobian = initial_state(parameters, coil), [Side(ARMED), Side(ARMED)], None
    # a start from a run without a periodic state goes straight to plain periods
    try:
        if start is not None and start.orbit != 1:
            raise NoFixedPoint(state, sides, 0)
        x, sides, run, jacobian, periods, residual = shoot(rectifier, state, sides, jacobian)
        begin, runs, periodic = x, [run], True
    except NoFixedPoint as failure:
        runs, begin, periodic, plain = settle(rectifier, failure.state, failure.sides)
        periods = failure.periods + plain
        x, sides = runs[-1][0][:3], runs[-1][2]
        residual, jacobian = math.nan, None

    # powers over the window, with the load capacitor's energy change
    window = rectifier.period_s * len(runs)
    stored = 0.5 * load.capacitance_f * (runs[-1][0][2] ** 2 - float(begin[2]) ** 2)
    power_out = (sum(run[0][4] for run in runs) + stored) / window
    power_in = sum(run[0][3] for run in runs) / window + parameters.prail_w
    if power_in <= 0:
        raise ModelError(f"input power {power_in:.4g} W is not positive")
    vout = sum(run[0][5] for run in runs) / window

    # reverse share in the worst period and mean body-diode time a period, each side
    shares = [worst(shares_of(run[0])[index] for run in runs) for index in (0, 1)]
    diode = [sum(run[1][index].diode_s for run in runs) / len(runs) * 1e9 for index in (0, 1)]
    pulses = [min(run[1][index].pulses for run in runs) for index in (0, 1)]
    return Result(
        pce_pct=100 * power_out / power_in,
        vce_pct=100 * vout / parameters.vpeak_v,
        vout_v=vout,
        iout_ma=vout / load.resistance_ohm * 1e3,
        reverse_pct=worst(shares),
        diode_ns=max(diode),
        pin_mw=power_in * 1e3,
        pout_mw=power_out * 1e3,
        reverse_side_pct=tuple(shares),
        diode_side_ns=tuple(diode),
        pulses=tuple(pulses),
        codes=tuple(codes),
        fin_hz=coil.fin_hz,
        ideal=ideal,
        periodic=periodic,
        orbit=len(runs),
        periods=periods,
        residual=residual,
        state=tuple(float(value) for value in x),
        sides=tuple(sides),
        jacobian=jacobian,
        samples=runs[0][3],
    )


def solve(parameters, code1, code2, fin, ideal=False, start=None, tolerance=STEP_TOLERANCE):
    """Steady state of the bench circuit at codes (code1, code2) and input frequency fin."""
    if ideal:
        parameters = ideal_parameters(parameters)
    coil = bench_coil(parameters.vpeak_v, fin)
    return steady_state(parameters, (code1, code2), coil, Load(), start, tolerance, ideal)
