# -----------------------------------------------------------------------------
# model.py  biquad model fitted from block simulations
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from bhal import measure

CODES          = 16
F0_FIT_MAX_HZ  = 15e3
NOISE_BAND_HZ  = (10.0, 200e3)
DR_FREQ_HZ     = 1e3
DR_THD_PCT     = 1.0
RATED_VPP      = 0.44
THD_HARMONICS  = 9
VCM            = 0.6
DIODE_G_FLOOR  = 0.05
FIT_ROUNDS     = 20
F0_FREQ        = np.geomspace(200.0, 200e3, 121)


class ModelError(Exception):
    pass


# =============================================================================
# OTA
# =============================================================================

# Iout(Vid, Vc) = sum_k a_k(Vc) Vid^k, one polynomial per common level of the
# DC sweep, with a_k interpolated linearly between levels. Beyond the swept
# Vid the current is held at its end value, as the saturated pair holds it.
@dataclass
class TransferPolynomial:
    vc:           np.ndarray
    coefficients: np.ndarray
    vid_limit:    float

    @property
    def order(self):
        return self.coefficients.shape[1] - 1

    def value(self, vid, vc):
        vid = np.clip(vid, -self.vid_limit, self.vid_limit)
        vc = np.clip(vc, self.vc[0], self.vc[-1])
        position = np.interp(vc, self.vc, np.arange(self.vc.size))
        lower = np.minimum(np.floor(position).astype(int), self.vc.size - 2)
        weight = position - lower
        a = ((1.0 - weight)[..., None] * self.coefficients[lower]
             + weight[..., None] * self.coefficients[lower + 1])
        total = a[..., -1]
        for k in range(self.order - 1, -1, -1):
            total = total * vid + a[..., k]
        return total

    def current(self, vid, vc):
        return self.value(vid, vc)

    def gm(self, vc):
        return float(np.interp(vc, self.vc, self.coefficients[:, 1]))


# The loads' common node X. A current Ix drawn out of X into its capacitance
# flows through both loads, so the tails feed the input devices Ix / 2 less
# each and the OTA's Gm falls. Each term is a polynomial in Vid per common
# level, read from transfer sweeps with a current drawn out of X:
#   Cx dVx/dt = Ix = (Vx0(Vid, Vc) - Vx) / Rx(Vid, Vc)
#   Iout      = I(Vid, Vc) + K(Vid, Vc) Ix
@dataclass
class LoadNode:
    capacitance: float
    voltage:     TransferPolynomial
    resistance:  TransferPolynomial
    gain:        TransferPolynomial

    def __post_init__(self):
        if not self.capacitance >= 0.0:
            raise ModelError(f"load node capacitance of {self.capacitance:g} F")

    def tau(self, vid=0.0, vc=VCM):
        return float(self.resistance.value(np.asarray(vid), np.asarray(vc)) * self.capacitance)

    # Ix and dVx/dt; a time constant under tau_floor is raised to it, which
    # keeps an explicit step stable when X is small
    def drawn(self, vx, vid, vc, tau_floor=0.0):
        resistance = self.resistance.value(vid, vc)
        tau = np.maximum(resistance * self.capacitance, tau_floor)
        slope = (self.voltage.value(vid, vc) - vx) / np.where(tau > 0.0, tau, 1.0)
        slope = np.where(tau > 0.0, slope, 0.0)
        return self.capacitance * slope, slope

    def rest(self, vc):
        return self.voltage.value(np.zeros_like(vc), vc)


# A diode-connected mirror and the capacitance C on its diode node. The
# diode's conductance is taken as linear in its current, g = g0 + k dI, which
# is exact in weak inversion (g = I / n Vt). C dV/dt = Iin - I then gives the
# shift dI of the mirrored current from its bias:
#   dI/dt = g(dI) (dIin - dI) / C
@dataclass
class MirrorNode:
    capacitance: float
    conductance: float
    slope:       float

    def __post_init__(self):
        if not (self.capacitance > 0.0 and self.conductance > 0.0):
            raise ModelError(f"mirror node of {self.capacitance:g} F and "
                             f"{self.conductance:g} S")

    @property
    def tau(self):
        return self.capacitance / self.conductance

    # A side driven near cut-off would give g <= 0, so g is held at a small
    # share of g0; a time constant under tau_floor is raised to it.
    def rate(self, shift, target, tau_floor=0.0):
        conductance = np.maximum(self.conductance + self.slope * shift,
                                 DIODE_G_FLOOR * self.conductance)
        tau = np.maximum(self.capacitance / conductance, tau_floor)
        return (target - shift) / tau


# The OTA's two current paths to OUT. The pair's INP side feeds D1, whose
# mirror sinks at OUT; the INN side feeds D2, whose mirror feeds the PMOS
# diode P1, whose mirror sources at OUT. Each side carries half the static
# current's shift from rest, so the mirrors hold the surface at DC. The part
# of the OTA's excess delay that the mirrors do not hold is one linear lag,
# tau_rest, on the output current.
@dataclass
class Mirrors:
    d1:       MirrorNode
    d2:       MirrorNode
    p1:       MirrorNode
    tau_rest: float = 0.0

    def __post_init__(self):
        if not self.tau_rest >= 0.0:
            raise ModelError(f"mirror rest lag of {self.tau_rest:g} s")

    # excess delay of the two paths at bias, half of each
    @property
    def delay(self):
        return 0.5 * (self.d1.tau + self.d2.tau + self.p1.tau)

    # tau_rest from the OTA's excess delay, as its Gm(s) fit gives it
    def take_delay(self, delay):
        if delay < self.delay:
            raise ModelError(f"the mirrors' delay of {self.delay * 1e9:.0f} ns exceeds the "
                             f"OTA's excess delay of {delay * 1e9:.0f} ns")
        self.tau_rest = delay - self.delay

    # Gm(s) / Gm0 of the two paths at bias
    def lag(self, s):
        return (0.5 * (1.0 / (1.0 + s * self.d1.tau)
                       + 1.0 / ((1.0 + s * self.d2.tau) * (1.0 + s * self.p1.tau)))
                / (1.0 + s * self.tau_rest))

    # rates of the shifts (D1, D2, P1, output) for a static shift
    def rates(self, shifts, static, tau_floor=0.0):
        sink, feed, source, output = shifts
        tau = np.maximum(self.tau_rest, tau_floor)
        return np.array([self.d1.rate(sink, -0.5 * static, tau_floor),
                         self.d2.rate(feed, 0.5 * static, tau_floor),
                         self.p1.rate(source, feed, tau_floor),
                         (source - sink - output) / tau])

    @staticmethod
    def output(shifts):
        return shifts[3]


# G + sC + s^2 D; D holds a current that lags a capacitive one, as where
# the current drawn at X reaches the output through a slow mirror
@dataclass
class Admittance:
    g: float = 0.0
    c: float = 0.0
    d: float = 0.0

    def __call__(self, s):
        return self.g + s * (self.c + s * self.d)


# Small-signal OTA between its pins P, N and O, with Vid = VP - VN,
# Vc = (VP + VN)/2 and Vr = VO - Vc:
#   into O:      Gm(s) Vid + Ycm Vc - Yout Vr
#   drawn at P:  Yp[0] Vid + Yp[1] Vc + Yp[2] Vr, and at N alike
@dataclass
class Ota:
    gm_by_code:       np.ndarray
    code:             int
    tau_pole_by_code: np.ndarray = None
    tau_zero_by_code: np.ndarray = None
    output:           Admittance = field(default_factory=Admittance)
    common:           Admittance = field(default_factory=Admittance)
    plus_pin:         tuple = (Admittance(), Admittance(), Admittance())
    minus_pin:        tuple = (Admittance(), Admittance(), Admittance())
    transfer:         TransferPolynomial = None
    load_node:        LoadNode = None
    mirrors:          Mirrors = None

    def __post_init__(self):
        self.gm_by_code = np.asarray(self.gm_by_code, dtype=float)
        for name in ("tau_pole_by_code", "tau_zero_by_code"):
            value = getattr(self, name)
            setattr(self, name, np.zeros(self.gm_by_code.size) if value is None
                    else np.asarray(value, dtype=float))

    @property
    def gm0(self):
        return float(self.gm_by_code[self.code])

    @property
    def pole_hz(self):
        tau = self.tau_pole_by_code[self.code]
        return 1.0 / (2.0 * math.pi * tau) if tau > 0 else math.inf

    @property
    def zero_hz(self):
        tau = self.tau_zero_by_code[self.code]
        return 1.0 / (2.0 * math.pi * tau) if tau != 0 else math.inf

    # Gm(s) = Gm0 (1 + s tz) / (1 + s tp), each fitted at its code
    def gm(self, s, code=None):
        code = self.code if code is None else code
        return (self.gm_by_code[code] * (1.0 + s * self.tau_zero_by_code[code])
                / (1.0 + s * self.tau_pole_by_code[code]))

    # currents leaving P, N and O per volt at P, N and O, one 3 x 3 block per s
    def stamp(self, s, code=None):
        s = np.asarray(s)
        vid, vc, vr = np.array([1.0, -1.0, 0.0]), np.array([0.5, 0.5, 0.0]), np.array([-0.5, -0.5, 1.0])
        block = np.zeros(s.shape + (3, 3), dtype=complex)
        for row, pin in ((0, self.plus_pin), (1, self.minus_pin)):
            block[..., row, :] = (pin[0](s)[..., None] * vid + pin[1](s)[..., None] * vc
                                  + pin[2](s)[..., None] * vr)
        block[..., 2, :] = -(self.gm(s, code)[..., None] * vid + self.common(s)[..., None] * vc
                             - self.output(s)[..., None] * vr)
        return block


# =============================================================================
# Fits
# =============================================================================

def _finite(name, *arrays):
    for array in arrays:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise ModelError(f"{name}: empty or non-finite data")


# finite points of a complex response up to f_max, at least `needed` of them
def _points_up_to(name, freq, y, f_max, needed):
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(y, dtype=complex)
    _finite(name, freq, y)
    selected = freq <= f_max
    if np.count_nonzero(selected) < needed:
        raise ModelError(f"{name}: {np.count_nonzero(selected)} points up to "
                         f"{f_max:g} Hz, {needed} needed")
    return freq[selected], y[selected]


# Levy's linearisation of Gm (1 + s tp) = Gm0 (1 + s tz), solved by least
# squares on the real and imaginary parts up to f_max.
def fit_excess_phase(freq, gm, f_max):
    freq, y = _points_up_to("excess-phase fit", freq, gm, f_max, 4)
    s = 2j * math.pi * freq
    basis = np.column_stack([np.ones_like(s), s, -s * y])
    rows = np.vstack([basis.real, basis.imag])
    target = np.concatenate([y.real, y.imag])
    scale = np.abs(rows).max(axis=0)
    gm0, gm0_tau_zero, tau_pole = np.linalg.lstsq(rows / scale, target, rcond=None)[0] / scale
    if gm0 <= 0.0 or tau_pole < -1e-12:
        raise ModelError(f"excess-phase fit gives Gm0 = {gm0:g} S and tp = {tau_pole:g} s")
    return float(gm0), max(float(tau_pole), 0.0), float(gm0_tau_zero / gm0)


# G and D from the real part (G - w^2 D) and C from the imaginary part (w C),
# by least squares up to f_max
def fit_admittance(freq, y, f_max):
    freq, y = _points_up_to("admittance fit", freq, y, f_max, 3)
    omega = 2.0 * math.pi * freq
    real = np.column_stack([np.ones_like(omega), -omega ** 2 / omega[-1] ** 2])
    g, d = np.linalg.lstsq(real, y.real, rcond=None)[0]
    c = np.dot(omega, y.imag) / np.dot(omega, omega)
    return Admittance(float(g), float(c), float(d / omega[-1] ** 2))


# The order is the lowest whose rms residual, over every common level, falls
# under tolerance times the largest current in the fitted Vid range.
def fit_transfer(vid, vc, current, vid_limit, tolerance=2e-3, max_order=15):
    vid = np.asarray(vid, dtype=float)
    vc = np.asarray(vc, dtype=float)
    current = np.asarray(current, dtype=float)
    _finite("transfer fit", vid, vc, current)
    if current.shape != (vc.size, vid.size):
        raise ModelError(f"transfer fit: current is {current.shape}, "
                         f"expected {(vc.size, vid.size)} (Vc by Vid)")
    if vc.size < 2 or np.any(np.diff(vc) <= 0.0):
        raise ModelError("transfer fit: Vc must rise through at least two levels")

    selected = np.abs(vid) <= vid_limit + 1e-12
    x = vid[selected] / vid_limit
    y = current[:, selected]
    full_scale = np.abs(y).max()
    if full_scale == 0.0:
        raise ModelError("transfer fit: the OTA gives no current")

    for order in range(1, max_order + 1):
        if np.count_nonzero(selected) <= order + 1:
            break
        basis = np.vander(x, order + 1, increasing=True)
        scaled = np.linalg.lstsq(basis, y.T, rcond=None)[0].T
        residual = y - scaled @ basis.T
        if math.sqrt(np.mean(residual ** 2)) <= tolerance * full_scale:
            coefficients = scaled / vid_limit ** np.arange(order + 1)
            return TransferPolynomial(vc.copy(), coefficients, float(vid_limit))
    raise ModelError(f"transfer fit: no order up to {max_order} meets a residual of "
                     f"{tolerance:g} of full scale")


# =============================================================================
# Noise and offset
# =============================================================================

@dataclass
class Noise:
    freq:    np.ndarray
    density: np.ndarray

    # rms over the band, trapezoids on the density squared
    def integrated(self, f_low=NOISE_BAND_HZ[0], f_high=NOISE_BAND_HZ[1]):
        if f_low < self.freq[0] * (1 - 1e-9) or f_high > self.freq[-1] * (1 + 1e-9):
            raise ModelError(f"noise band {f_low:g} to {f_high:g} Hz lies outside the "
                             f"table ({self.freq[0]:g} to {self.freq[-1]:g} Hz)")
        grid = np.unique(np.concatenate([[f_low, f_high],
                                         self.freq[(self.freq > f_low) & (self.freq < f_high)]]))
        power = np.exp(np.interp(np.log(grid), np.log(self.freq), np.log(self.density ** 2)))
        return float(math.sqrt(np.trapezoid(power, grid)))


@dataclass
class Offset:
    mean:    float
    sigma:   float
    samples: int


# =============================================================================
# Biquad
# =============================================================================

# OTA1 integrates IN - OUT onto C1 at N1, OTA2 integrates N1 - OUT onto C2 at
# OUT, and IN reaches OTA1 through the prefilter R_pre, C_pre. The array's
# wiring couples N1 to OUT through C_N1_OUT.
@dataclass
class Biquad:
    ota:      Ota
    c1:       float
    c2:       float
    cl:       float
    r_pre:    float = 0.0
    c_pre:    float = 0.0
    noise:    Noise = None
    c_n1_out: float = 0.0

    # nodal equations Y V = I in (INF, N1, OUT), each node over V_IN
    def node_responses(self, freq, code=None):
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        inf, n1, out = 0, 1, 2
        matrix = np.zeros(s.shape + (3, 3), dtype=complex)
        source = np.zeros(s.shape + (3,), dtype=complex)

        stamp = self.ota.stamp(s, code)
        for nodes in ((inf, out, n1), (n1, out, out)):
            for row in range(3):
                for column in range(3):
                    matrix[..., nodes[row], nodes[column]] += stamp[..., row, column]

        if self.r_pre > 0.0:
            matrix[..., inf, inf] += 1.0 / self.r_pre + s * self.c_pre
            source[..., inf] = 1.0 / self.r_pre
        else:
            matrix[..., inf, :] = 0.0
            matrix[..., inf, inf] = 1.0
            source[..., inf] = 1.0
        matrix[..., n1, n1] += s * (self.c1 + self.c_n1_out)
        matrix[..., out, out] += s * (self.c2 + self.cl + self.c_n1_out)
        matrix[..., n1, out] -= s * self.c_n1_out
        matrix[..., out, n1] -= s * self.c_n1_out
        return np.linalg.solve(matrix, source[..., None])[..., 0]

    # H = V_OUT / V_IN
    def response(self, freq, code=None):
        return self.node_responses(freq, code)[..., 2]

    # V_INF / V_IN, the prefilter as OTA1's input pins load it
    def prefilter(self, freq, code=None):
        return self.node_responses(freq, code)[..., 0]

    # f0 and Q as the f0 bench reads them, from the magnitude fit to 15 kHz
    def f0_q(self, freq, code=None):
        h = self.response(freq, code)
        return (measure.natural_frequency(freq, h, f_max=F0_FIT_MAX_HZ),
                measure.quality_factor(freq, h, f_max=F0_FIT_MAX_HZ))

    # Integrators that give the two state equations the f0 and Q of the
    # response from INF to OUT, which holds the excess phase:
    # C1e = Gm / (w0 Q), C2e = Gm Q / w0
    def effective_capacitors(self, freq):
        voltages = self.node_responses(freq)
        h = voltages[..., 2] / voltages[..., 0]
        f0 = measure.natural_frequency(freq, h, f_max=F0_FIT_MAX_HZ)
        q = measure.quality_factor(freq, h, f_max=F0_FIT_MAX_HZ)
        gm = self.ota.transfer.gm(VCM)
        c1, c2 = gm / (2.0 * math.pi * f0 * q), gm * q / (2.0 * math.pi * f0)
        if self.ota.mirrors is None:
            return c1, c2

        # The mirror states already lag Gm in the transient, so C1e and C2e
        # are scaled until the transient's own small-signal response has f0
        # and Q, with f0 ~ 1 / sqrt(C1e C2e) and Q ~ sqrt(C2e / C1e).
        s = 2j * math.pi * np.asarray(freq, dtype=float)
        lagged = gm * self.ota.mirrors.lag(s)
        for _ in range(FIT_ROUNDS):
            h = lagged ** 2 / (c1 * c2 * s ** 2 + lagged * c1 * s + lagged ** 2)
            f0_ratio = measure.natural_frequency(freq, h, f_max=F0_FIT_MAX_HZ) / f0
            q_ratio = measure.quality_factor(freq, h, f_max=F0_FIT_MAX_HZ) / q
            if abs(f0_ratio - 1.0) < 1e-7 and abs(q_ratio - 1.0) < 1e-7:
                return c1, c2
            c1, c2 = c1 * f0_ratio * q_ratio, c2 * f0_ratio / q_ratio
        raise ModelError(f"effective capacitors miss f0 by {f0_ratio - 1:.2e} and Q by "
                         f"{q_ratio - 1:.2e} after {FIT_ROUNDS} rounds")

    # C1e dV1/dt = I1 and C2e dVout/dt = I2, each OTA at the mean of its
    # inputs, with go for its output's distance from there, its load node's
    # current and its mirrors' lag when it has them. States are V1, Vout, Vx1,
    # Vx2 and, with mirrors, the shifts (D1, D2, P1, output) of OTA1 and then
    # of OTA2.
    def derivatives(self, vin, states, c1, c2, tau_floor=0.0):
        v1, vout, x1, x2 = states[:4]
        ota = self.ota
        transfer, node, mirrors = ota.transfer, ota.load_node, ota.mirrors
        go = ota.output.g
        vid1, common1 = vin - vout, 0.5 * (vin + vout)
        vid2, common2 = v1 - vout, 0.5 * (v1 + vout)
        i1, i2 = transfer.current(vid1, common1), transfer.current(vid2, common2)
        rates = []
        if mirrors is not None:
            rest = transfer.current(np.zeros_like(v1), np.full_like(v1, VCM))
            rates = [mirrors.rates(states[4:8], i1 - rest, tau_floor),
                     mirrors.rates(states[8:12], i2 - rest, tau_floor)]
            i1 = rest + mirrors.output(states[4:8])
            i2 = rest + mirrors.output(states[8:12])
        i1 = i1 - go * (v1 - common1)
        i2 = i2 - go * (vout - common2)

        if node is None:
            zero = np.zeros_like(v1)
            return np.concatenate([[i1 / c1, i2 / c2, zero, zero], *rates])
        drawn1, slope1 = node.drawn(x1, vid1, common1, tau_floor)
        drawn2, slope2 = node.drawn(x2, vid2, common2, tau_floor)
        i1 = i1 + node.gain.value(vid1, common1) * drawn1
        i2 = i2 + node.gain.value(vid2, common2) * drawn2
        return np.concatenate([[i1 / c1, i2 / c2, slope1, slope2], *rates])

    # RK4 on a grid of whole periods, every amplitude at once. A load node or
    # mirror faster than one step is slowed to the step, which adds a lag of
    # under 360 / steps_per_period degrees at the tone to a node that lags less.
    # OTA1 sees INF, not IN. The prefilter is linear and settles within a few
    # microseconds, so INF is the tone scaled and delayed by V_INF / V_IN.
    def sine_response(self, freq, amplitudes, vcm=VCM, settle_periods=3, periods=4,
                      steps_per_period=2 * measure.POINTS_PER_PERIOD):
        if self.ota.transfer is None:
            raise ModelError("the model has no Gm(Vid) polynomial for a transient")
        c1, c2 = self.effective_capacitors(F0_FREQ)
        prefilter = complex(self.prefilter(np.array([freq]))[0])
        gain, delay = abs(prefilter), math.atan2(prefilter.imag, prefilter.real)
        amplitudes = np.atleast_1d(np.asarray(amplitudes, dtype=float))
        dt = 1.0 / (freq * steps_per_period)
        count = (settle_periods + periods) * steps_per_period
        t = np.arange(count + 1) * dt
        omega = 2.0 * math.pi * freq
        states = np.array([np.full_like(amplitudes, vcm)] * 4
                          + [np.zeros_like(amplitudes)] * (8 if self.ota.mirrors else 0))
        if self.ota.load_node is not None:
            states[2:4] = self.ota.load_node.rest(np.full_like(amplitudes, vcm))
        trace = np.empty((count + 1, amplitudes.size))
        trace[0] = states[1]

        def slope(time, values):
            vin = vcm + gain * amplitudes * math.sin(omega * time + delay)
            return self.derivatives(vin, values, c1, c2, tau_floor=dt)

        for n in range(count):
            time = t[n]
            k1 = slope(time, states)
            k2 = slope(time + 0.5 * dt, states + 0.5 * dt * k1)
            k3 = slope(time + 0.5 * dt, states + 0.5 * dt * k2)
            k4 = slope(time + dt, states + dt * k3)
            states = states + dt / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4)
            trace[n + 1] = states[1]
        if not np.all(np.isfinite(trace)):
            raise ModelError(f"transient at {freq:g} Hz diverged")
        return t, trace

    # THD of OUT for peak-to-peak inputs, over whole periods as the benches read it
    def thd_percent(self, freq, vpp, settle_periods=3, periods=4):
        vpp = np.atleast_1d(np.asarray(vpp, dtype=float))
        t, trace = self.sine_response(freq, 0.5 * vpp, settle_periods=settle_periods,
                                      periods=periods)
        return np.array([measure.thd_percent(t, trace[:, k], freq,
                                             settle_periods=settle_periods,
                                             harmonics=THD_HARMONICS)
                         for k in range(vpp.size)])

    def noise_rms(self, f_low=NOISE_BAND_HZ[0], f_high=NOISE_BAND_HZ[1]):
        if self.noise is None:
            raise ModelError("the model has no noise table")
        return self.noise.integrated(f_low, f_high)

    # input sine rms at 1% THD over the integrated output noise, gain near one
    # at 1 kHz; and the same for the largest input in the rated range, IN from
    # 0.38 to 0.82 V, unless THD reaches 1% first
    def dynamic_range_db(self):
        def thd(vpp):
            return self.thd_percent(DR_FREQ_HZ, vpp, settle_periods=1, periods=3)
        vpp = largest_input_vpp(thd)
        in_range = min(vpp, RATED_VPP)
        noise = self.noise_rms()
        return {"dr_db": dynamic_range_db(vpp, noise), "dr_vpp": vpp,
                "dr_in_range_db": dynamic_range_db(in_range, noise),
                "dr_in_range_vpp": in_range}


# =============================================================================
# Dynamic range
# =============================================================================

# Largest input at which thd(vpp) reaches the limit, from a coarse sweep and
# then interval shrinking; thd takes and returns arrays.
def largest_input_vpp(thd, thd_limit=DR_THD_PCT, vpp_low=0.05, vpp_high=3.0, points=24,
                      rounds=6):
    grid = np.geomspace(vpp_low, vpp_high, points)
    values = np.asarray(thd(grid))
    if values[0] >= thd_limit:
        raise ModelError(f"THD is {values[0]:.3g}% already at {vpp_low:g} Vpp")
    over = np.flatnonzero(values >= thd_limit)
    if over.size == 0:
        raise ModelError(f"THD stays under {thd_limit:g}% up to {vpp_high:g} Vpp, "
                         "the end of the sweep")
    low, high = grid[over[0] - 1], grid[over[0]]

    for _ in range(rounds):
        trial = np.geomspace(low, high, 5)[1:-1]
        above = np.flatnonzero(np.asarray(thd(trial)) >= thd_limit)
        if above.size == 0:
            low = trial[-1]
        else:
            high = trial[above[0]]
            low = trial[above[0] - 1] if above[0] > 0 else low
    return math.sqrt(low * high)


# DR = 20 log10(sine rms / noise rms)
def dynamic_range_db(vpp, noise_rms):
    if noise_rms <= 0.0:
        raise ModelError(f"noise of {noise_rms:g} V rms")
    return 20.0 * math.log10(vpp / (2.0 * math.sqrt(2.0)) / noise_rms)
