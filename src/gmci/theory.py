# =============================================================================
# theory.py  GMCI thesis equations and the per-cycle pixel model
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np

ELEMENTARY_CHARGE = 1.602176634e-19   # C
BANDWIDTH_FACTOR  = 0.886             # -3 dB width of a comb lobe times its record length
READOUT_FLOOR     = 100e-6            # V, smallest common-mode change the column can resolve


# =============================================================================
# Argument checks
# =============================================================================

def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ValueError(f"{name}: must be a number, got {value!r}")
    return float(value)


def _finite(name, value):
    number = _number(name, value)
    if not math.isfinite(number):
        raise ValueError(f"{name}: must be finite, got {value!r}")
    return number


def _positive(name, value):
    number = _finite(name, value)
    if number <= 0:
        raise ValueError(f"{name}: must be positive, got {value!r}")
    return number


def _non_negative(name, value):
    number = _finite(name, value)
    if number < 0:
        raise ValueError(f"{name}: must not be negative, got {value!r}")
    return number


def _gain(name, value):
    number = _number(name, value)
    if math.isnan(number) or number <= 0:
        raise ValueError(f"{name}: must be a positive gain (inf allowed), got {value!r}")
    return number


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name}: must be a whole number of at least 1, got {value!r}")
    return int(value)


def _omega(omega):
    values = np.asarray(omega, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("omega: every value must be finite")
    return values


# =============================================================================
# Timing of a sweep
# =============================================================================

@dataclass(frozen=True)
class Timing:
    """Gate timing of m cycles per sweep and n sweeps (GMCI thesis, equations 2.19 to 2.24)."""
    tau1: float
    tau2: float
    tau3: float
    tau4: float
    m: int
    n: int = 1
    t_d: float = 0.0
    t_s: float = 0.0
    t_r: float = 0.0

    def __post_init__(self):
        for name in ("tau1", "tau2", "tau3", "tau4", "t_d", "t_s", "t_r"):
            object.__setattr__(self, name, _non_negative(name, getattr(self, name)))
        object.__setattr__(self, "m", _count("m", self.m))
        object.__setattr__(self, "n", _count("n", self.n))
        if self.tau <= 0:
            raise ValueError("tau: the cycle tau1 + tau2 + tau3 + tau4 must be positive")
        if self.tau1 + self.tau3 <= 0:
            raise ValueError("tau1, tau3: at least one integration window must be open")

    @property
    def tau(self):
        return self.tau1 + self.tau2 + self.tau3 + self.tau4

    @property
    def t_p(self):
        """Process time of one sweep (equation 2.21)."""
        return self.m * self.tau + self.t_d + self.t_s + self.t_r

    @property
    def integration_time(self):
        """Integration time T_i of one sweep (equation 2.22)."""
        return self.m * (self.tau1 + self.tau3)

    @property
    def total_time(self):
        """Process time T of n sweeps (equation 2.23)."""
        return self.n * self.t_p

    @property
    def total_integration_time(self):
        """Integration time T^i of n sweeps (equation 2.24)."""
        return self.n * self.integration_time

    @property
    def delta(self):
        """Share of the add window, tau1 / (tau1 + tau3) (equation 2.57)."""
        return self.tau1 / (self.tau1 + self.tau3)

    @property
    def gamma(self):
        """delta or 1 - delta, whichever window is longer (equation 2.56)."""
        return self.delta if self.tau1 >= self.tau3 else 1.0 - self.delta

    def sweep_start(self, j):
        """Start t_j of sweep j, counted from 1 (equation 2.20)."""
        return (_count("j", j) - 1) * self.t_p + self.t_d


# =============================================================================
# Demodulation function and its spectrum
# =============================================================================

def _sinc(x):
    return np.sinc(np.asarray(x, dtype=float) / np.pi)


def _dirichlet(x, count):
    """sin(count x) / sin(x), finite at every multiple of pi.

    The argument is folded into [-pi/2, pi/2] first, so the ratio of two
    sincs never divides by zero and the limit +-count comes out exactly.
    """
    x = np.asarray(x, dtype=float)
    k = np.rint(x / np.pi)
    folded = x - k * np.pi
    sign = np.where(np.mod((count - 1) * k, 2.0) == 0.0, 1.0, -1.0)
    return sign * count * _sinc(count * folded) / _sinc(folded)


def demodulation(t, timing):
    """Demodulation function D(t) of n sweeps: -1 in tau1, +1 in tau3, 0 elsewhere
    (GMCI thesis, equations 2.18 to 2.20)."""
    t = np.asarray(t, dtype=float)
    if not np.all(np.isfinite(t)):
        raise ValueError("t: every value must be finite")
    since = t - timing.t_d
    sweep = np.floor(since / timing.t_p)
    within = since - sweep * timing.t_p
    cycle = np.ceil(within / timing.tau) - 1
    phase = within - cycle * timing.tau
    active = (since > 0) & (sweep < timing.n) & (cycle >= 0) & (cycle < timing.m)
    start3 = timing.tau1 + timing.tau2
    add = active & (phase > 0) & (phase <= timing.tau1)
    subtract = active & (phase > start3) & (phase <= start3 + timing.tau3)
    return np.where(add, -1.0, 0.0) + np.where(subtract, 1.0, 0.0)


def _cycle_transform(omega, timing):
    """Integral of -e^{-j omega t} over tau1 plus that of +e^{-j omega t} over tau3."""
    tau1, tau3 = timing.tau1, timing.tau3
    start3 = tau1 + timing.tau2
    return (-tau1 * _sinc(omega * tau1 / 2) * np.exp(-0.5j * omega * tau1)
            + tau3 * _sinc(omega * tau3 / 2) * np.exp(-1j * omega * (start3 + tau3 / 2)))


def demodulation_spectrum(omega, timing):
    """Fourier transform F_D(j omega) of D(t), with the 1/(2 pi) of equation 2.11
    (GMCI thesis, equation 2.25)."""
    omega = _omega(omega)
    tau, t_p = timing.tau, timing.t_p
    delay = (timing.m - 1) * tau / 2 + (timing.n - 1) * t_p / 2 + timing.t_d
    return (_cycle_transform(omega, timing) / (2 * np.pi)
            * _dirichlet(omega * tau / 2, timing.m) * _dirichlet(omega * t_p / 2, timing.n)
            * np.exp(-1j * omega * delay))


# =============================================================================
# Base gain and transmission windows
# =============================================================================

def cycle_gain(omega, timing, c=1.0):
    """Base gain G_C of one add and subtract cycle, in s when c = 1
    (GMCI thesis, equation 2.33).

    Evaluated as tau1 sinc e^{j omega tau1/2} - tau3 sinc e^{j omega (tau1 + tau2 + tau3/2)},
    which equals the bracket of 2.33 over omega C and holds its limit (tau1 - tau3)/C at DC.
    """
    omega = _omega(omega)
    return -np.conj(_cycle_transform(omega, timing)) / _positive("c", c)


def summation_gain(omega, timing):
    """Transfer function H_S of the m-cycle summation (GMCI thesis, equation 2.34)."""
    omega = _omega(omega)
    tau, m = timing.tau, timing.m
    return _dirichlet(omega * tau / 2, m) * np.exp(0.5j * omega * (m - 1) * tau)


def averaging_gain(omega, timing):
    """Transfer function H_A of the n-sweep average (GMCI thesis, equation 2.35)."""
    omega = _omega(omega)
    t_p, n = timing.t_p, timing.n
    return _dirichlet(omega * t_p / 2, n) / n * np.exp(0.5j * omega * (n - 1) * t_p)


def gmci_gain(omega, timing, c=1.0):
    """Base gain G_GMCI = e^{j omega t_d} G_C H_S H_A (GMCI thesis, equation 2.32)."""
    omega = _omega(omega)
    return (np.exp(1j * omega * timing.t_d) * cycle_gain(omega, timing, c)
            * summation_gain(omega, timing) * averaging_gain(omega, timing))


def cycle_window(omega, timing, c=1.0):
    """T_C = |G_C| (GMCI thesis, equation 2.37)."""
    return np.abs(cycle_gain(omega, timing, c))


def summation_window(omega, timing):
    """T_S = |H_S|, exactly m wherever omega tau is a multiple of 2 pi
    (GMCI thesis, equation 2.38)."""
    return np.abs(_dirichlet(_omega(omega) * timing.tau / 2, timing.m))


def averaging_window(omega, timing):
    """T_A = |H_A| (GMCI thesis, equation 2.39)."""
    return np.abs(_dirichlet(_omega(omega) * timing.t_p / 2, timing.n)) / timing.n


def gmci_window(omega, timing, c=1.0):
    """Transmission window T_GMCI = T_C T_S T_A, in s when c = 1
    (GMCI thesis, equation 2.36)."""
    return cycle_window(omega, timing, c) * summation_window(omega, timing) * averaging_window(omega, timing)


def summation_bandwidth(timing):
    """-3 dB width in Hz of each lobe of T_S, 0.886 / (m tau) (GMCI thesis, equation 2.42)."""
    return BANDWIDTH_FACTOR / (timing.m * timing.tau)


def averaging_bandwidth(timing):
    """-3 dB width in Hz of each lobe of T_A, 0.886 / (n T_p) (GMCI thesis, equation 2.43)."""
    return BANDWIDTH_FACTOR / (timing.n * timing.t_p)


def psi_bandwidth(timing):
    """-3 dB width in Hz of each PSI lobe, 0.886 / (m n tau) (GMCI thesis, equation 2.82)."""
    return BANDWIDTH_FACTOR / (timing.m * timing.n * timing.tau)


# =============================================================================
# GI and PSI windows
# =============================================================================

def gi_window(omega, timing, c=1.0):
    """Window of gated integration, tau1 or tau3 zero (GMCI thesis, equation 2.67)."""
    omega = _omega(omega)
    if min(timing.tau1, timing.tau3) != 0:
        raise ValueError("tau1, tau3: gated integration needs one of them zero")
    m, n, t_i = timing.m, timing.n, timing.integration_time
    return (t_i / (m * n * _positive("c", c))
            * np.abs(_sinc(omega * t_i / (2 * m)) * _dirichlet(omega * timing.tau / 2, m)
                     * _dirichlet(omega * timing.t_p / 2, n)))


def psi_window(omega, timing, c=1.0):
    """Window of phase-sensitive integration, tau1 = tau3 (GMCI thesis, equation 2.76)."""
    omega = _omega(omega)
    if not math.isclose(timing.tau1, timing.tau3, rel_tol=1e-9):
        raise ValueError(f"tau1, tau3: phase-sensitive integration needs them equal, "
                         f"got {timing.tau1!r} and {timing.tau3!r}")
    m, n, t_i = timing.m, timing.n, timing.integration_time
    return (t_i / (m * n * _positive("c", c))
            * np.abs(np.sin(omega * (timing.tau1 + timing.tau2) / 2))
            * np.abs(_sinc(omega * t_i / (4 * m)) * _dirichlet(omega * timing.tau / 2, m)
                     * _dirichlet(omega * timing.t_p / 2, n)))


def ideal_psi_window(omega, t_total, m, n=1, c=1.0):
    """PSI window without dead, delay, sample or reset time (GMCI thesis, equation 2.79).

    Evaluated as 4 sin^2(omega tau/4) |sin(m n omega tau/2) / sin(omega tau/2)| / (n omega C),
    the same function without the 0 x inf of the tangent at the odd harmonics.
    """
    omega = _omega(omega)
    m, n = _count("m", m), _count("n", n)
    tau = _positive("t_total", t_total) / (m * n)
    return (omega * tau ** 2 / (4 * n * _positive("c", c)) * _sinc(omega * tau / 4) ** 2
            * np.abs(_dirichlet(omega * tau / 2, m * n)))


def harmonic_peak(k, t_total, n=1, c=1.0):
    """PSI window at the odd harmonic (2k + 1) f_m, 2 T^i / ((2k + 1) pi n C)
    (GMCI thesis, equation 2.81, whose 0.637 is 2/pi)."""
    order = np.asarray(k)
    if not np.issubdtype(order.dtype, np.integer) or np.any(order < 0):
        raise ValueError(f"k: must be whole numbers of at least 0, got {k!r}")
    t_total, n, c = _positive("t_total", t_total), _count("n", n), _positive("c", c)
    return (2 / np.pi) * t_total / ((2 * order + 1) * n * c)


# =============================================================================
# Integration time, SNR and sensitivity
# =============================================================================
# Currents enter by magnitude, because shot noise and well filling do not
# depend on the sign.

def snr(signal, background, integration_time, noise_signal=None):
    """Output SNR i_p sqrt(2 T^i) / sqrt(2 e (i_p* + I_b)) (GMCI thesis, equation 2.54).

    noise_signal is i_p* of equation 2.47 and equals i_p for a gate in phase.
    """
    signal = abs(_finite("signal", signal))
    background = abs(_finite("background", background))
    star = signal if noise_signal is None else abs(_finite("noise_signal", noise_signal))
    time = _positive("integration_time", integration_time)
    if star + background == 0:
        raise ValueError("signal, background: no current, so no shot noise to compare with")
    return signal * math.sqrt(2 * time) / math.sqrt(2 * ELEMENTARY_CHARGE * (star + background))


def max_integration_time(timing, n_sat, signal, background):
    """Longest integration time of one sweep before the well fills,
    e N_sat / (i_p + (2 gamma - 1) I_b) (GMCI thesis, equations 2.55 to 2.58)."""
    n_sat = _positive("n_sat", n_sat)
    signal = abs(_finite("signal", signal))
    background = abs(_finite("background", background))
    load = signal + (2 * timing.gamma - 1) * background
    return math.inf if load == 0 else ELEMENTARY_CHARGE * n_sat / load


def max_snr(timing, n_sat, signal, background):
    """SNR at the longest integration time of n sweeps (GMCI thesis, equation 2.59)."""
    n_sat = _positive("n_sat", n_sat)
    signal = abs(_finite("signal", signal))
    background = abs(_finite("background", background))
    if signal == 0:
        raise ValueError("signal: must not be zero")
    load = (signal + background) * (signal + (2 * timing.gamma - 1) * background)
    return signal * math.sqrt(timing.n * n_sat) / math.sqrt(load)


def dynamic_range(timing, n_sat, signal, background):
    """Dynamic range 20 log10 SNR_o,max in dB (GMCI thesis, equation 2.60)."""
    return 20 * math.log10(max_snr(timing, n_sat, signal, background))


def min_signal(timing, n_sat, background):
    """Smallest signal current at SNR_o,max = 1 (GMCI thesis, equation 2.61)."""
    wells = timing.n * _positive("n_sat", n_sat)
    if wells <= 1:
        raise ValueError(f"n_sat: n N_sat must exceed 1, got {wells!r}")
    gamma = timing.gamma
    background = abs(_finite("background", background))
    return (gamma + math.sqrt(gamma ** 2 + (2 * gamma - 1) * (wells - 1))) / (wells - 1) * background


def min_flux(signal_min, quantum_efficiency, area):
    """Smallest photon flux density in 1/(m^2 s), i_p,min / (e eta A)
    (GMCI thesis, equations 2.62, 2.73 and 2.87)."""
    return (abs(_finite("signal_min", signal_min))
            / (ELEMENTARY_CHARGE * _positive("quantum_efficiency", quantum_efficiency)
               * _positive("area", area)))


def min_nedt(signal_min, radiation_current, contrast):
    """Noise equivalent temperature difference i_p,min / (i_b epsilon)
    (GMCI thesis, equations 2.63 and 2.66)."""
    radiation = abs(_finite("radiation_current", radiation_current))
    if radiation == 0:
        raise ValueError("radiation_current: must not be zero")
    return abs(_finite("signal_min", signal_min)) / (radiation * _positive("contrast", contrast))


@dataclass(frozen=True)
class ModeFigures:
    integration_time: float   # s, T^i,max over n sweeps
    snr: float                # SNR_o,max
    dynamic_range_db: float
    signal_min: float         # A


def _mode_inputs(n_sat, n, signal, background):
    signal = abs(_finite("signal", signal))
    if signal == 0:
        raise ValueError("signal: must not be zero")
    return (_positive("n_sat", n_sat), _count("n", n), signal,
            abs(_finite("background", background)))


def gi_figures(n_sat, n, signal, background):
    """Figures of gated integration (GMCI thesis, equations 2.69 to 2.72)."""
    n_sat, n, signal, background = _mode_inputs(n_sat, n, signal, background)
    total = signal + background
    return ModeFigures(integration_time=ELEMENTARY_CHARGE * n * n_sat / total,
                       snr=signal * math.sqrt(n * n_sat) / total,
                       dynamic_range_db=10 * math.log10(signal ** 2 * n * n_sat / total ** 2),
                       signal_min=background / math.sqrt(n * n_sat))


def psi_figures(n_sat, n, signal, background):
    """Figures of phase-sensitive integration (GMCI thesis, equations 2.83 to 2.86)."""
    n_sat, n, signal, background = _mode_inputs(n_sat, n, signal, background)
    total = signal + background
    return ModeFigures(integration_time=ELEMENTARY_CHARGE * n * n_sat / signal,
                       snr=math.sqrt(signal * n * n_sat / total),
                       dynamic_range_db=10 * math.log10(signal * n * n_sat / total),
                       signal_min=background / (n * n_sat))


def averaged_rms(rms, n):
    """rms of the mean of n independent sweeps, rms / sqrt(n) (GMCI thesis, section 2.3)."""
    return _non_negative("rms", rms) / math.sqrt(_count("n", n))


# =============================================================================
# Switched-capacitor integrator in closed form
# =============================================================================

def injection_efficiency(c1, cdet, cp):
    """eta = C1 / (C1 + Cdet + Cp) (GMCI thesis, equation 3.1)."""
    c1 = _positive("c1", c1)
    return c1 / (c1 + _non_negative("cdet", cdet) + _non_negative("cp", cp))


def worst_offset(vdd, vss, a0):
    """Largest finite-gain offset (Vdd - Vss) / (2 A0) (GMCI thesis, section 3.2.2)."""
    vdd, vss = _finite("vdd", vdd), _finite("vss", vss)
    if vdd <= vss:
        raise ValueError(f"vdd: must be above vss, got {vdd!r} and {vss!r}")
    return (vdd - vss) / (2 * _gain("a0", a0))


def leak_per_cycle(c1, c2, a0):
    """Share x = C1 / (A0 C2) of the output lost at every dump (GMCI thesis, equation 3.22)."""
    return _positive("c1", c1) / (_gain("a0", a0) * _positive("c2", c2))


def _leak_below_one(c1, c2, a0):
    x = leak_per_cycle(c1, c2, a0)
    if x >= 1:
        raise ValueError(f"a0: must exceed C1/C2 = {c1 / c2:.4g} for equation 3.23, got {a0!r}")
    return x


def _leak_sum(m, x):
    """(1 - (1 - x)^m) / x, which is m at x = 0."""
    return m if x == 0 else -math.expm1(m * math.log1p(-x)) / x


def output_after_cycles(v_step, m, c1, c2, a0, v_start=0.0):
    """Output after m cycles, A0 V_s (1 - (1 - x)^m) + v_start (1 - x)^m
    (GMCI thesis, equation 3.23).

    v_step is the net input step of one cycle, (charge added - charge subtracted)
    / (C1 + Cdet + Cp), so that each cycle adds (C1/C2) v_step. v_start is the
    output at the start, A0 times the thesis's V_offset, and the form holds for
    A0 = inf.
    """
    v_step, v_start = _finite("v_step", v_step), _finite("v_start", v_start)
    m = _count("m", m)
    x = _leak_below_one(c1, c2, a0)
    return c1 / c2 * v_step * _leak_sum(m, x) + v_start * (1 - x) ** m


def differential_output(v_step, m, c1, c2, a0):
    """V_A - V_B of two sweeps with the signal phase reversed (GMCI thesis, equation 3.27)."""
    return 2 * output_after_cycles(v_step, m, c1, c2, a0)


def signal_compression(m, c1, c2, a0):
    """Finite-gain output over the ideal m (C1/C2) V_s, (1 - (1 - x)^m) / (m x)
    (GMCI thesis, equation 3.23)."""
    m = _count("m", m)
    return _leak_sum(m, _leak_below_one(c1, c2, a0)) / m


# =============================================================================
# Per-cycle model of the pixel
# =============================================================================
# Voltages are relative to vref. The op-amp sets vm = vos - vout / a0, so its
# output is balanced at vref and vos is the input offset as seen at vm. Every
# switch moves charge at once, and the detector is a current source on
# Cdet + Cp alone (no Rd).

@dataclass(frozen=True)
class Pixel:
    """Integrator of GMCI thesis, figure 3.2, with Cdet + Cp on node in and a chopped op-amp."""
    c1: float
    c2: float
    cdet: float
    cp: float = 0.0
    a0: float = math.inf
    vos: float = 0.0
    chopper: bool = False

    def __post_init__(self):
        for name in ("c1", "c2"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))
        for name in ("cdet", "cp"):
            object.__setattr__(self, name, _non_negative(name, getattr(self, name)))
        object.__setattr__(self, "a0", _gain("a0", self.a0))
        object.__setattr__(self, "vos", _finite("vos", self.vos))
        if not isinstance(self.chopper, bool):
            raise ValueError(f"chopper: must be true or false, got {self.chopper!r}")

    @property
    def eta(self):
        return injection_efficiency(self.c1, self.cdet, self.cp)


@dataclass(frozen=True, eq=False)
class SweepTrace:
    reset: float              # V, output after reset
    after_dump: np.ndarray    # V, output at the end of tau2 of each cycle
    after_cycle: np.ndarray   # V, output at the end of tau4 of each cycle

    @property
    def final(self):
        return float(self.after_cycle[-1])


def _per_cycle(name, value, m):
    values = np.asarray(value, dtype=float)
    if values.ndim == 0:
        values = np.full(m, float(values))
    if values.shape != (m,):
        raise ValueError(f"{name}: must be one number or {m} numbers, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name}: every value must be finite")
    return values


def sweep(pixel, m, charge_add=0.0, charge_subtract=0.0):
    """Output of one sweep of m cycles by charge balance (GMCI thesis, section 3.2.2).

    charge_add and charge_subtract are the charges into node in during tau1 and
    tau3 of each cycle, one number or m numbers. Charge during tau2 and tau4
    goes to vref through S1.
    """
    m = _count("m", m)
    if pixel.chopper and m % 2:
        raise ValueError(f"m: must be even when the chopper runs, got {m}")
    adds = _per_cycle("charge_add", charge_add, m)
    subtracts = _per_cycle("charge_subtract", charge_subtract, m)

    c1, c2 = pixel.c1, pixel.c2
    node = c1 + pixel.cdet + pixel.cp
    g = 1 / pixel.a0
    island = c2 + (c1 + c2) * g
    direct = node * island - c1 ** 2 * g
    vos = pixel.vos

    # reset at unity gain
    out = vos / (1 + g)
    reset = out
    after_dump = np.empty(m)
    after_cycle = np.empty(m)
    for i in range(m):
        # transfer integration: vm and out float with C2 alone and hold
        v_in = adds[i] / node

        # dump: n3 joins vm, node in returns to vref
        out = (c1 * vos + c2 * (1 + g) * out + c1 * v_in) / island
        after_dump[i] = out

        # direct integration through C1 into C2
        out -= c1 * subtracts[i] / direct

        # C1 reset; C2 keeps its charge while the chopper reverses vos
        if pixel.chopper:
            out -= 2 * vos / (1 + g)
            vos = -vos
        after_cycle[i] = out
    return SweepTrace(reset, after_dump, after_cycle)


def gated_charges(timing, signal=0.0, background=0.0, signal_shape="square", phase="A"):
    """Charges into node in during tau1 and tau3 of one cycle, (add, subtract), the two
    integrals of GMCI thesis, equation 2.46.

    The signal is periodic at f = 1/tau. A square signal carries the current
    signal in the first half of each period and none in the second, and a sine
    signal is signal sin(2 pi t / tau), with t from the start of tau1. Sweep B
    delays the signal by half a period.
    """
    signal = _finite("signal", signal)
    background = _finite("background", background)
    if phase not in ("A", "B"):
        raise ValueError(f"phase: must be 'A' or 'B', got {phase!r}")
    tau = timing.tau
    windows = ((0.0, timing.tau1),
               (timing.tau1 + timing.tau2, timing.tau1 + timing.tau2 + timing.tau3))
    shift = 0.0 if phase == "A" else tau / 2

    charges = []
    for start, end in windows:
        if signal_shape == "square":
            overlap = max(0.0, min(end, shift + tau / 2) - max(start, shift))
            carried = signal * overlap
        elif signal_shape == "sine":
            w = 2 * math.pi / tau
            carried = signal / w * (math.cos(w * (start - shift)) - math.cos(w * (end - shift)))
        else:
            raise ValueError(f"signal_shape: must be 'square' or 'sine', got {signal_shape!r}")
        charges.append(carried + background * (end - start))
    return tuple(charges)


def offset_pump(pixel, m):
    """Output change over one dark sweep from the reset level, about m (C1/C2) vos
    without the chopper (charge balance of GMCI thesis, section 3.2.2)."""
    trace = sweep(pixel, m)
    return trace.final - trace.reset


@dataclass(frozen=True)
class Rejection:
    rejection_db: float
    signal_gain: float          # G_s, V per electron
    background_gain: float      # G_b, V per electron
    differential: float         # V_A - V_B, signal alone
    common_mode_change: float   # V_cm,bg - V_cm,sig before the floor
    at_floor: bool              # rejection_db is a lower bound


def background_rejection(pixel, timing, signal, background, signal_shape="square", floor=0.0):
    """Background rejection 20 log10(G_s / G_b) of the PSI bench, from sweeps A and B
    with signal and background and with the signal alone (GMCI thesis, section 3.2.2).

    N_s counts the signal electrons in the add windows of sweep A and N_b the
    background electrons in both gated windows of one sweep. A common-mode
    change below floor counts as floor, and the result is then a lower bound.
    """
    floor = _non_negative("floor", floor)
    m = timing.m

    outputs = {}
    for phase in ("A", "B"):
        for level in (background, 0.0):
            add, subtract = gated_charges(timing, signal, level, signal_shape, phase)
            outputs[phase, level] = sweep(pixel, m, add, subtract).final

    signal_electrons = abs(m * gated_charges(timing, signal, 0.0, signal_shape, "A")[0]) / ELEMENTARY_CHARGE
    return rejection_of(outputs, background, signal_electrons, timing, floor)


def rejection_of(outputs, background, signal_electrons, timing, floor):
    """The PSI bench's rejection from the final outputs of sweeps A and B, keyed by
    (phase, background level), with the background and with none."""
    background_electrons = abs(background) * timing.m * (timing.tau1 + timing.tau3) / ELEMENTARY_CHARGE
    if signal_electrons == 0:
        raise ValueError("signal: no signal charge in the add windows, so G_s is undefined")
    if background_electrons == 0:
        raise ValueError("background: no background charge, so G_b is undefined")

    differential = outputs["A", 0.0] - outputs["B", 0.0]
    change = ((outputs["A", background] + outputs["B", background])
              - (outputs["A", 0.0] + outputs["B", 0.0])) / 2
    at_floor = abs(change) < floor
    signal_gain = abs(differential) / signal_electrons
    background_gain = max(abs(change), floor) / background_electrons
    if signal_gain == 0:
        rejection = -math.inf
    elif background_gain == 0:
        rejection = math.inf
    else:
        rejection = 20 * math.log10(signal_gain / background_gain)
    return Rejection(rejection, signal_gain, background_gain, differential, change, at_floor)
