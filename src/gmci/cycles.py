# =============================================================================
# cycles.py  pixel phases as a linear network, with drops and settling
# =============================================================================

import math
from dataclasses import dataclass

import numpy as np

from gmci import theory

GAP = 0.2e-6        # s, break-before-make gap of the benches' clocks
RESET = 10e-6       # s, reset before each sweep

# Node order of the state vector; out is the op-amp's output, a single-pole
# voltage source, so it is a state of its own.
IN, N3, VM, OUT = range(4)
NODES = 4

# Switch states (S1, S2, S3, S4) of the intervals of one cycle, in order, and
# whether the interval is tau1, tau3 or a gap. tau2 and tau4 lose GAP to the
# gap before them.
CYCLE = (
    ("tau1", (False, True, False, False)),
    ("gap", (False, False, False, False)),
    ("tau2", (True, False, True, False)),
    ("tau3", (False, False, True, False)),
    ("gap", (False, False, False, False)),
    ("tau4", (True, True, False, False)),
)


@dataclass(frozen=True)
class Network:
    """The integrator of GMCI thesis, figure 3.2, with closed switches as resistors,
    a single-pole op-amp, and the detector's Cdet, Cp and Rd on node in.

    Voltages are relative to vref. cn3 and cvm are the parasitics of n3 and vm
    to ac ground, and bias is the detector's bias above vref, across Rd.
    """
    c1: float
    c2: float
    cdet: float
    r1: float
    r2: float
    r3: float
    a0: float
    gbw: float                  # Hz
    cp: float = 0.0
    cn3: float = 0.0
    cvm: float = 0.0
    r4: float = 10e3
    rd: float = math.inf
    bias: float = 0.0
    gap: float = GAP

    def __post_init__(self):
        for name in ("c1", "c2", "r1", "r2", "r3", "r4", "gbw"):
            object.__setattr__(self, name, theory._positive(name, getattr(self, name)))
        for name in ("cdet", "cp", "cn3", "cvm", "gap"):
            object.__setattr__(self, name, theory._non_negative(name, getattr(self, name)))
        if self.cdet + self.cp <= 0:
            raise ValueError("cdet, cp: node in needs a capacitance to ac ground")
        object.__setattr__(self, "a0", theory._gain("a0", self.a0))
        object.__setattr__(self, "rd", theory._gain("rd", self.rd))
        object.__setattr__(self, "bias", theory._finite("bias", self.bias))

    @property
    def eta(self):
        return theory.injection_efficiency(self.c1, self.cdet, self.cp)


@dataclass(frozen=True)
class Drops:
    """Levels above vref in the last cycle of sweep A with the background."""
    n3_tau1: float              # V, end of tau1
    in_tau2: float              # V, end of tau2
    in_tau4: float              # V, end of tau4
    n3_tau2: float              # V, end of tau2


@dataclass(frozen=True)
class Result:
    rejection: theory.Rejection
    drops: Drops
    step: float                 # V, output change of the last cycle of sweep A with the background


# =============================================================================
# Phases
# =============================================================================

TAYLOR = 16         # terms of the series after scaling to a norm under 1/2


def exponential(matrix):
    """Matrix exponential by scaling and squaring a Taylor series.

    scipy's expm takes about 8 ms on these stiff 6 x 6 matrices against 0.6 ms
    here, and the sizing asks for thousands of them. The two agree within
    1e-3 dB of rejection (tests/test_cycles.py).
    """
    norm = np.abs(matrix).sum(axis=0).max()
    scale = max(0, math.ceil(math.log2(norm)) + 1) if norm > 0.5 else 0
    scaled = matrix / 2.0 ** scale
    term = np.eye(len(matrix))
    result = term.copy()
    for order in range(1, TAYLOR + 1):
        term = term @ scaled / order
        result += term
    for _ in range(scale):
        result = result @ result
    return result

class _Phases:
    """Transition of the state over each interval, by the matrix exponential of
    the network with its switches set and its input current constant."""

    def __init__(self, network):
        self.network = network
        self.cache = {}
        n = network
        capacitance = np.zeros((NODES, NODES))
        cin = n.cdet + n.cp
        capacitance[IN, IN] = cin + n.c1
        capacitance[IN, N3] = capacitance[N3, IN] = -n.c1
        capacitance[N3, N3] = n.c1 + n.cn3
        capacitance[VM, VM] = n.c2 + n.cvm
        capacitance[VM, OUT] = -n.c2
        capacitance[OUT, OUT] = 1.0
        self.inverse = np.linalg.inv(capacitance)

    def system(self, switches, current):
        n = self.network
        conductance = np.zeros((NODES, NODES))
        source = np.zeros(NODES)

        def join(a, b, g):
            conductance[a, a] += g
            if b is not None:
                conductance[b, b] += g
                conductance[a, b] -= g
                conductance[b, a] -= g

        s1, s2, s3, s4 = switches
        if s1:
            join(IN, None, 1 / n.r1)
        if s2:
            join(N3, None, 1 / n.r2)
        if s3:
            join(N3, VM, 1 / n.r3)
        if s4:
            # out is a source, so S4 loads vm alone
            conductance[VM, VM] += 1 / n.r4
            conductance[VM, OUT] -= 1 / n.r4
        if math.isfinite(n.rd):
            join(IN, None, 1 / n.rd)
            source[IN] += n.bias / n.rd
        source[IN] += current

        # op-amp: d(out)/dt = -w_p out - 2 pi GBW vm
        unity = 2 * math.pi * n.gbw
        conductance[OUT, VM] = unity
        conductance[OUT, OUT] = unity / n.a0
        return -self.inverse @ conductance, self.inverse @ source

    def step(self, state, duration, switches, current):
        if duration <= 0:
            return state

        # The state moves linearly with the input current, so one exponential
        # of each interval serves every current: its last two columns are the
        # responses to a unit current into node in and to the fixed sources.
        key = (duration, switches)
        if key not in self.cache:
            matrix, fixed = self.system(switches, 0.0)
            unit = self.system(switches, 1.0)[1] - fixed
            augmented = np.zeros((NODES + 2, NODES + 2))
            augmented[:NODES, :NODES] = matrix
            augmented[:NODES, NODES] = unit
            augmented[:NODES, NODES + 1] = fixed
            self.cache[key] = exponential(augmented * duration)[:NODES]
        transition = self.cache[key]
        return (transition[:, :NODES] @ state + transition[:, NODES] * current
                + transition[:, NODES + 1])

    def settled(self, switches, current):
        matrix, forcing = self.system(switches, current)
        return np.linalg.solve(matrix, -forcing)


def _durations(timing, gap):
    return {"tau1": timing.tau1, "gap": gap, "tau2": timing.tau2 - gap, "tau3": timing.tau3,
            "tau4": timing.tau4 - gap}


def sweep(phases, timing, background, signal=0.0, phase="A", record=False):
    """Output at the end of each cycle of one sweep after reset, and the levels
    of the last cycle. The signal flows in tau1 (sweep A) or tau3 (sweep B)."""
    if phase not in ("A", "B"):
        raise ValueError(f"phase: must be 'A' or 'B', got {phase!r}")
    network = phases.network
    if min(timing.tau2, timing.tau4) <= network.gap:
        raise ValueError(f"tau2, tau4: must exceed the {network.gap * 1e6:.2f} us gap")
    durations = _durations(timing, network.gap)
    reset = (True, True, False, True)
    state = phases.settled(reset, background)
    state = phases.step(state, network.gap, (True, True, False, False), background)

    outputs = np.empty(timing.m)
    levels = {}
    for cycle in range(timing.m):
        for name, switches in CYCLE:
            current = background
            if (name, phase) in (("tau1", "A"), ("tau3", "B")):
                current += signal
            state = phases.step(state, durations[name], switches, current)
            if record and cycle == timing.m - 1 and name != "gap":
                levels[name] = state.copy()
        outputs[cycle] = state[OUT]
    return outputs, levels


# =============================================================================
# Rejection as the PSI bench measures it
# =============================================================================

def rejection(network, timing, signal, background, floor=theory.READOUT_FLOOR):
    """Background rejection 20 log10(G_s / G_b) from sweeps A and B with signal and
    background and with the signal alone, as the psi bench defines it, and the
    drops that the background leaves at the ends of tau1, tau2 and tau4."""
    signal = theory._finite("signal", signal)
    background = theory._finite("background", background)
    floor = theory._non_negative("floor", floor)
    phases = _Phases(network)

    outputs, levels = {}, {}
    for phase in ("A", "B"):
        for level in (background, 0.0):
            record = (phase, level) == ("A", background)
            trace, found = sweep(phases, timing, level, signal, phase, record=record)
            outputs[phase, level] = trace
            levels.update(found)

    signal_electrons = abs(signal * timing.tau1 * timing.m) / theory.ELEMENTARY_CHARGE
    final = {key: trace[-1] for key, trace in outputs.items()}
    rejection = theory.rejection_of(final, background, signal_electrons, timing, floor)

    drops = Drops(n3_tau1=levels["tau1"][N3], in_tau2=levels["tau2"][IN],
                  in_tau4=levels["tau4"][IN], n3_tau2=levels["tau2"][N3])
    trace = outputs["A", background]
    step = trace[-1] - trace[-2] if timing.m > 1 else trace[-1]
    return Result(rejection, drops, float(step))
