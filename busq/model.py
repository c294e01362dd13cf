# ==============================================================================
# model.py                  small-signal model, trim search, Monte Carlo
# ==============================================================================

import argparse
import math
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field, fields
from pathlib import Path

import numpy as np

from busq import measure
from busq.trim import CODES, MID_CODE, F0_TARGET, Q_TARGET, TrimError, pick_nearest


# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

K_TAP          = 3.5                  # output tap over Mnq1
COPY           = 0.25                 # input copy
MNQ1_UNITS     = 64
A_GROUPS       = (1, 3, 6, 12, 24)    # Mnq2 units: fixed, trim_a0 to trim_a3
MID_A_UNITS    = 1 + 3 * MID_CODE
F_FIXED        = 12                   # vbq fingers on vbn
F_RATIO        = 47 / 28              # trim_f3


# -----------------------------------------------------------------------------
# Limits
# -----------------------------------------------------------------------------

F0_TOLERANCE   = 0.03                 # of the target
Q_TOLERANCE    = 0.15
PEAK_RANGE     = (10e6, 160e6)        # Hz
NOISE_BAND     = (1e6, 200e6)


# -----------------------------------------------------------------------------
# Peak search
# -----------------------------------------------------------------------------

COARSE_POINTS  = 97                   # log grid over the peak range
FINE_POINTS    = 17                   # between the neighbours of the coarse peak
BISECTIONS     = 30                   # per -3 dB crossing
CHUNK          = 2000                 # responses solved at once

PROBLEMS = {
    1: "the response is not finite, or is zero somewhere in the range",
    2: "the largest magnitude lies at an end of the range, so no peak is inside",
    3: "the response does not fall 3 dB below the peak on both sides inside the range",
}


class ModelError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Params:
    """Small-signal values of one part. Every field may also be an array, and
    the arrays broadcast against each other and against the frequency."""

    gm1:   float                      # S, Mnq1, node A's diode
    gmA2:  float                      # S, MnA2 into node B
    gmB:   float                      # S, MnB, node B's diode
    gmB2:  float                      # S, MnB2 into np
    gmB3:  float                      # S, MnB3 into the Mpc mirror
    gm5:   float                      # S, Mn5 into np
    CA:    float                      # F, total at node A
    CB:    float                      # F, total at node B
    C3:    float                      # F, total at node C
    gA:    float                      # S, loss at node A
    gB:    float                      # S, loss at node B
    gC:    float                      # S, loss at node C
    A:     float                      # Mnq2 over Mnq1
    wp:    float = math.inf           # rad/s, np mirror pole
    wc:    float = math.inf           # rad/s, Mpc mirror pole
    tau_a: float = 0.0                # s, excess delay of the np mirror
    k:     float = K_TAP
    copy:  float = COPY

    def __post_init__(self):
        for item in fields(self):
            value = np.asarray(getattr(self, item.name))
            if np.iscomplexobj(value) or not np.issubdtype(value.dtype, np.number):
                raise ModelError(f"{item.name} must be real numbers, got {value!r}")
            if np.any(np.isnan(value)):
                raise ModelError(f"{item.name} is not a number")
            if item.name in ("wp", "wc"):
                if np.any(value <= 0):
                    raise ModelError(f"{item.name} must be positive (inf for no pole)")
            elif not np.all(np.isfinite(value)):
                raise ModelError(f"{item.name} is not finite")
            elif item.name in ("gA", "gB", "gC", "tau_a", "A"):
                if np.any(value < 0):
                    raise ModelError(f"{item.name} must not be negative")
            elif np.any(value <= 0):
                raise ModelError(f"{item.name} must be positive")


def _flat(params):
    """Every field as a flat array over the broadcast shape of params."""
    values = [np.asarray(getattr(params, item.name), dtype=float) for item in fields(Params)]
    shape = np.broadcast_shapes(*(value.shape for value in values))
    flat = {item.name: np.broadcast_to(value, shape).reshape(-1)
            for item, value in zip(fields(Params), values)}
    return flat, shape


def _rows(flat, index):
    """Params of the rows index, each a column that broadcasts along frequency."""
    return Params(**{name: value[index, None] for name, value in flat.items()})


# -----------------------------------------------------------------------------
# Node equations
# -----------------------------------------------------------------------------
# Each row sums the currents that leave a node, and vc is the voltage of xb.nc.
#   node A  (s CA + gA + gm1) va - M (A gm1 va + gmB2 vb + gm5 vc) = injected at A
#   node B  gmA2 va + (s CB + gB + gmB) vb                           = injected at B
#   node C  -Mc gmB3 vb + (s C3 + gC) vc                             = injected at C
# with M = exp(-s tau_a) / (1 + s/wp) and Mc = 1 / (1 + s/wc). The output tap
# sinks k gm1 va at out, and the input copy sinks copy i_in from node A.

NODES = ("a", "b", "c", "np", "npc", "out")


def mirrors(params, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    np_mirror = np.exp(-s * params.tau_a) / (1 + s / params.wp)
    npc_mirror = 1 / (1 + s / params.wc)
    return np_mirror, npc_mirror


def admittance(params, freq):
    """Node admittance matrix over (va, vb, vc), shape (..., 3, 3)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    p = params
    m, mc = mirrors(params, freq)

    entries = {
        (0, 0): s * p.CA + p.gA + p.gm1 - m * p.A * p.gm1,
        (0, 1): -m * p.gmB2,
        (0, 2): -m * p.gm5,
        (1, 0): p.gmA2,
        (1, 1): s * p.CB + p.gB + p.gmB,
        (2, 1): -mc * p.gmB3,
        (2, 2): s * p.C3 + p.gC,
    }
    shape = np.broadcast_shapes(s.shape, *(np.shape(value) for value in entries.values()))
    y = np.zeros(shape + (3, 3), dtype=complex)
    for (row, column), value in entries.items():
        y[..., row, column] = value
    return y


def transfer(params, freq, node):
    """Current into out per unit current injected into node.

    node is one of a, b, c (the integrator nodes), np and npc (the diodes of
    the np and Mpc mirrors, returned into node A and node C) or out.
    """
    if node not in NODES:
        raise ModelError(f"node {node!r} is not one of {', '.join(NODES)}")
    y = admittance(params, freq)
    if node == "out":
        return -np.ones(y.shape[:-2], dtype=complex)

    drive = np.zeros(y.shape[:-1], dtype=complex)
    if node == "np":
        drive[..., 0] = -mirrors(params, freq)[0]
    elif node == "npc":
        drive[..., 2] = -mirrors(params, freq)[1]
    else:
        drive[..., "abc".index(node)] = 1

    voltages = np.linalg.solve(y, drive[..., None])[..., 0]
    return params.k * params.gm1 * voltages[..., 0]


def response(params, freq):
    """i_out / i_in, both taken into their pins, so the passband inverts."""
    return -params.copy * transfer(params, freq, "a")


# -----------------------------------------------------------------------------
# Closed forms
# -----------------------------------------------------------------------------

def ideal_f0_q(gmA, gmB, CA, CB, A):
    """f0 (Hz) and Q of the lossless loop with ideal mirrors and gmA2 = gm1."""
    w0 = math.sqrt(gmA * gmB / (CA * CB))
    q = math.sqrt(gmB * CA / (gmA * CB)) / (1 - A)
    return w0 / (2 * math.pi), q


def a_for_q(q, q0=1.0):
    return 1 - q0 / q


def capacitance_ratio(q):
    """Total capacitance of the Q-enhanced biquad over the conventional one's
    for the same f0 and Q ("A CMOS Current-Mode Band-Pass Filter with Small
    Chip Area", Section 3.3)."""
    return 3 * q / (q ** 2 + 2)


# -----------------------------------------------------------------------------
# Peak and Q
# -----------------------------------------------------------------------------

def _peaks_of(rows, f_low, f_high):
    """Peak frequency, Q and problem number for each row of a Params batch."""
    grid = np.geomspace(f_low, f_high, COARSE_POINTS)
    count = np.shape(rows.gm1)[0]
    f_peak = np.full(count, math.nan)
    q = np.full(count, math.nan)

    # coarse grid
    coarse = response(rows, grid)
    magnitude = np.abs(coarse)
    problem = np.where(np.all(np.isfinite(coarse), axis=1) & np.all(magnitude > 0, axis=1), 0, 1)
    magnitude = np.where(problem[:, None] == 0, magnitude, 0)
    top = np.argmax(magnitude, axis=1)
    problem[(problem == 0) & ((top == 0) | (top == COARSE_POINTS - 1))] = 2

    # fine grid between the neighbours, then a parabola in log-log
    middle = np.clip(top, 1, COARSE_POINTS - 2)
    fine = np.exp(np.linspace(np.log(grid[middle - 1]), np.log(grid[middle + 1]), FINE_POINTS, axis=1))
    fine_response = response(rows, fine)
    fine_magnitude = np.abs(fine_response)
    problem[(problem == 0) & ~np.all(np.isfinite(fine_response), axis=1)] = 1
    fine_magnitude = np.where(problem[:, None] == 0, fine_magnitude, 1)
    best = np.clip(np.argmax(fine_magnitude, axis=1), 1, FINE_POINTS - 2)
    around = best[:, None] + np.arange(-1, 2)
    x = np.log(np.take_along_axis(fine, around, axis=1))
    y = np.log(np.take_along_axis(fine_magnitude, around, axis=1))
    step = x[:, 1] - x[:, 0]
    bend = y[:, 0] - 2 * y[:, 1] + y[:, 2]
    shift = np.where(bend < 0, 0.5 * step * (y[:, 0] - y[:, 2]) / bend, 0)
    centre = np.exp(x[:, 1] + np.clip(shift, -step, step))

    # -3 dB edges, bracketed on the coarse grid and bisected
    edge = np.abs(response(rows, centre[:, None]))[:, 0] / math.sqrt(2)
    below = magnitude < edge[:, None]
    index = np.arange(COARSE_POINTS)
    left = below & (index < top[:, None])
    right = below & (index > top[:, None])
    problem[(problem == 0) & ~(left.any(axis=1) & right.any(axis=1))] = 3
    low = grid[COARSE_POINTS - 1 - np.argmax(left[:, ::-1], axis=1)]
    high = grid[np.argmax(right, axis=1)]
    outer = np.stack([low, high], axis=1)
    inner = np.stack([centre, centre], axis=1)
    for _ in range(BISECTIONS):
        middle_f = np.sqrt(outer * inner)
        outside = np.abs(response(rows, middle_f)) < edge[:, None]
        outer = np.where(outside, middle_f, outer)
        inner = np.where(outside, inner, middle_f)
    crossing = np.sqrt(outer * inner)

    # A pair in the right half plane turns the phase upward through the peak.
    phase = np.unwrap(np.angle(np.take_along_axis(fine_response, around, axis=1)), axis=1)
    sign = np.where(phase[:, 2] > phase[:, 0], -1.0, 1.0)

    good = problem == 0
    f_peak[good] = centre[good]
    q[good] = sign[good] * centre[good] / (crossing[good, 1] - crossing[good, 0])
    return f_peak, q, problem


def peaks(params, f_low=PEAK_RANGE[0], f_high=PEAK_RANGE[1]):
    """Peak frequency (Hz) and Q over a batch of parts, NaN where either has none.

    Returns arrays in the broadcast shape of params and the problem numbers
    (0 for none, else a key of PROBLEMS).
    """
    if not (math.isfinite(f_low) and math.isfinite(f_high) and 0 < f_low < f_high):
        raise ModelError(f"peak range {f_low} to {f_high} Hz is not an increasing pair of positive frequencies")
    flat, shape = _flat(params)
    count = flat["gm1"].size
    f_peak = np.empty(count)
    q = np.empty(count)
    problem = np.empty(count, dtype=int)
    # Rows without a peak run through the same arithmetic and come out NaN.
    with np.errstate(all="ignore"):
        for start in range(0, count, CHUNK):
            index = np.arange(start, min(start + CHUNK, count))
            f_peak[index], q[index], problem[index] = _peaks_of(_rows(flat, index), f_low, f_high)
    return f_peak.reshape(shape), q.reshape(shape), problem.reshape(shape)


def peak(params, f_low=PEAK_RANGE[0], f_high=PEAK_RANGE[1]):
    """Peak frequency (Hz) of one part's response and its Q from the -3 dB
    width. Q is negative for a pair in the right half plane."""
    f_peak, q, problem = peaks(params, f_low, f_high)
    if f_peak.shape != ():
        raise ModelError("peak takes one part, peaks takes a batch")
    if problem:
        raise ModelError(f"{PROBLEMS[int(problem)]} ({f_low:.4g} to {f_high:.4g} Hz)")
    return float(f_peak), float(q)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

def noise_by_device(contributions, freq, band=NOISE_BAND):
    """RMS output current (A) of each device over band.

    contributions maps a device name to (psd, gain): its noise current density
    in A^2/Hz and its transfer to the output (from transfer() at the node where
    it injects), each a number or an array over freq.
    """
    if not contributions:
        raise ModelError("no noise contributions")
    freq = np.asarray(freq, dtype=float)
    result = {}
    for name, (psd, gain) in contributions.items():
        psd = np.broadcast_to(np.asarray(psd, dtype=float), freq.shape)
        gain = np.broadcast_to(np.asarray(gain), freq.shape)
        if np.any(psd < 0) or not np.all(np.isfinite(psd)):
            raise ModelError(f"{name}: noise density must be finite and not negative")
        try:
            result[name] = measure.integrated_noise(freq, np.sqrt(psd) * np.abs(gain), *band)
        except ValueError as error:
            raise ModelError(f"{name}: {error}") from None
    return result


def noise_sum(contributions, freq, band=NOISE_BAND):
    """RMS output current (A) of every device together, uncorrelated."""
    return math.sqrt(sum(rms ** 2 for rms in noise_by_device(contributions, freq, band).values()))


# -----------------------------------------------------------------------------
# Node equations of the drawn core
# -----------------------------------------------------------------------------
# The model bench reads G and C between the core's signal nodes from the
# extracted core, column by driven node. The filter is then (G + sC) v = i,
# with the input stage, the bias diode and the load stage as admittances to
# ground at in, vbp and out. Its peak is the model's f0, and the loop
# parameters above are read from the same matrices.

@dataclass
class Network:
    """Node equations (G + sC) v = i between the core's signal nodes."""
    nodes: list
    conductance: np.ndarray          # S, [row, column]: current into row per volt at column
    capacitance: np.ndarray          # F, same layout
    outside: dict = field(default_factory=dict)   # node -> (G, C) to ground outside the core
    drive: str = "in"
    output: str = "out"

    def __post_init__(self):
        size = len(self.nodes)
        self.conductance = np.asarray(self.conductance, dtype=float)
        self.capacitance = np.asarray(self.capacitance, dtype=float)
        for name, matrix in (("conductance", self.conductance), ("capacitance", self.capacitance)):
            if matrix.shape != (size, size):
                raise ValueError(f"{name} is {matrix.shape}, the network has {size} nodes")
            if not np.all(np.isfinite(matrix)):
                raise ValueError(f"{name} holds a value that is not finite")
        for node in [self.drive, self.output, *self.outside]:
            if node not in self.nodes:
                raise ValueError(f"{node} is not a node of the network")
        if self.output not in self.outside:
            raise ValueError(f"the output {self.output} has no load outside the core")

    def matrix(self, s):
        y = self.conductance + s * self.capacitance
        for node, (g, c) in self.outside.items():
            index = self.nodes.index(node)
            y[index, index] += g + s * c
        return y


def network_response(network, freq):
    """Current into the output load per ampere into the drive node."""
    drive, output = network.nodes.index(network.drive), network.nodes.index(network.output)
    g_load, c_load = network.outside[network.output]
    response = []
    for f in np.atleast_1d(np.asarray(freq, dtype=float)):
        s = 2j * math.pi * f
        current = np.zeros(len(network.nodes), complex)
        current[drive] = 1.0
        v = np.linalg.solve(network.matrix(s), current)
        response.append(v[output] * (g_load + s * c_load))
    return np.array(response)


def network_peak(network, f_low=10e6, f_high=160e6, points=2000):
    """Peak frequency of the network's response and its Q from the -3 dB band."""
    freq = np.geomspace(f_low, f_high, points)
    magnitude = np.abs(network_response(network, freq))
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("the response is not finite")
    index = int(np.argmax(magnitude))
    if index in (0, len(freq) - 1):
        raise ValueError(f"no peak between {f_low:g} and {f_high:g} Hz")
    fine = np.linspace(freq[index - 1], freq[index + 1], 2001)
    fine_magnitude = np.abs(network_response(network, fine))
    f_peak = float(fine[int(np.argmax(fine_magnitude))])
    around = np.linspace(f_peak / 2, min(f_peak * 1.5, f_high), 6001)
    above = around[np.abs(network_response(network, around)) >= fine_magnitude.max() / math.sqrt(2)]
    if above[0] == around[0] or above[-1] == around[-1]:
        raise ValueError("the response does not fall 3 dB on both sides of its peak")
    return f_peak, f_peak / float(above[-1] - above[0])


def loop_of(network, gm1, gm_b, a):
    """Loop parameters read from the node equations. gm1 and gm_b are Mnq1's
    and MnB's own gm, so the rest of each diagonal is loss, and a is A."""
    g, c = network.conductance, network.capacitance
    at = network.nodes.index
    na, nb, nc, npl = at("na"), at("nb"), at("xb.nc"), at("npl")
    return Params(
        gm1=gm1, gmA2=g[nb, na], gmB=gm_b, gmB2=g[npl, nb], gmB3=g[at("xb.npc"), nb], gm5=g[npl, nc],
        CA=c[na, na], CB=c[nb, nb], C3=c[nc, nc],
        gA=max(g[na, na] - gm1, 0.0), gB=max(g[nb, nb] - gm_b, 0.0), gC=max(g[nc, nc], 0.0), A=a,
        wp=g[at("np"), at("np")] / c[at("np"), at("np")],
        wc=g[at("xb.npc"), at("xb.npc")] / c[at("xb.npc"), at("xb.npc")],
        tau_a=max(c[npl, npl] / g[npl, npl], 0.0), k=g[at("out"), na] / gm1)


# -----------------------------------------------------------------------------
# Trim codes
# -----------------------------------------------------------------------------

def a_of_code(code):
    return (1 + 3 * code) / MNQ1_UNITS


def bias_current(code):
    """vbp current at an f0 code, in vbq fingers."""
    return (F_FIXED + (code & 7)) * (F_RATIO if code & 8 else 1)


CURRENT_SCALE = np.array([bias_current(code) / bias_current(MID_CODE) for code in range(CODES)])


@dataclass(frozen=True)
class Spread:
    """Relative sigmas of one part's mismatch."""

    a_unit: float                     # one Mnq2 unit against one Mnq1 unit
    gm:     float                     # each transconductance alone
    cap:    float                     # each node capacitance alone

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value < 0:
                raise ModelError(f"spread {item.name} must be a finite number, not negative, got {value!r}")


@dataclass(frozen=True)
class Corner:
    """A corner's values at codes f 1000, A 1000, and how gm follows the f0 code."""

    name:     str
    params:   Params
    spread:   Spread
    gm_scale: tuple                   # gm over its code 1000 value, by f0 code

    def __post_init__(self):
        scale = np.asarray(self.gm_scale, dtype=float)
        if scale.shape != (CODES,) or not np.all(np.isfinite(scale)) or np.any(scale <= 0):
            raise ModelError(f"{self.name}: gm_scale must hold {CODES} positive numbers")
        if abs(scale[MID_CODE] - 1) > 1e-3:
            raise ModelError(f"{self.name}: gm_scale at code {MID_CODE:04b} must be 1, got {scale[MID_CODE]:.4g}")
        if any(np.ndim(getattr(self.params, item.name)) for item in fields(Params)):
            raise ModelError(f"{self.name}: a corner holds one part, not a batch")


def gm_scale_from_current(exponent):
    """gm by f0 code for gm proportional to the bias current to a power."""
    return tuple(CURRENT_SCALE ** exponent)


@dataclass(frozen=True)
class Draw:
    """Factors of one or more parts, with the part as the leading axis."""

    gm:    np.ndarray                 # gm1, gmA2, gmB, gmB2, gmB3, gm5
    cap:   np.ndarray                 # CA, CB, C3
    units: np.ndarray                 # Mnq2 groups in Mnq1 units, as A_GROUPS


NOMINAL = Draw(gm=np.ones(6), cap=np.ones(3), units=np.array(A_GROUPS, dtype=float))


def part_params(corner, code_f, code_a, draw=NOMINAL):
    """Params at trim codes. Codes may be arrays whose shape matches the
    leading axes of draw. Losses follow the bias current, and gm and the
    mirror poles follow gm_scale."""
    code_f = np.asarray(code_f, dtype=int)
    code_a = np.asarray(code_a, dtype=int)
    if np.any((code_f < 0) | (code_f >= CODES) | (code_a < 0) | (code_a >= CODES)):
        raise ModelError(f"codes must lie in 0 to {CODES - 1}")
    p = corner.params
    scale = np.asarray(corner.gm_scale)[code_f]
    current = CURRENT_SCALE[code_f]
    gm = np.moveaxis(np.asarray(draw.gm), -1, 0)
    cap = np.moveaxis(np.asarray(draw.cap), -1, 0)

    bits = (code_a[..., None] >> np.arange(4)) & 1
    units = draw.units[..., 0] + np.sum(draw.units[..., 1:] * bits, axis=-1)

    return Params(
        gm1=p.gm1 * gm[0] * scale, gmA2=p.gmA2 * gm[1] * scale, gmB=p.gmB * gm[2] * scale,
        gmB2=p.gmB2 * gm[3] * scale, gmB3=p.gmB3 * gm[4] * scale, gm5=p.gm5 * gm[5] * scale,
        CA=p.CA * cap[0], CB=p.CB * cap[1], C3=p.C3 * cap[2],
        gA=p.gA * current, gB=p.gB * current, gC=p.gC * current,
        A=p.A * units / MID_A_UNITS,
        wp=p.wp * scale, wc=p.wc * scale, tau_a=p.tau_a, k=p.k, copy=p.copy)


def corner_figures(corner, draw=NOMINAL):
    """(code_f, code_a) -> (f0 in Hz, Q) of one part of a corner."""
    def figures(code_f, code_a):
        return peak(part_params(corner, code_f, code_a, draw))
    return figures


# -----------------------------------------------------------------------------
# Trim search
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Trim:
    code_f: int
    code_a: int
    f0:     float                     # Hz
    q:      float
    f0_ok:  bool
    q_ok:   bool

    @property
    def passed(self):
        return self.f0_ok and self.q_ok


def windows(f_target=F0_TARGET, q_target=Q_TARGET):
    return ((f_target * (1 - F0_TOLERANCE), f_target * (1 + F0_TOLERANCE)),
            (q_target * (1 - Q_TOLERANCE), q_target * (1 + Q_TOLERANCE)))


def _search(f_target, q_target):
    """The search of busq.trim on AC figures alone.

    Each yield asks for a list of (code_f, code_a) and takes back their f0
    (Hz) and Q as two arrays. The transistor search also checks and moves
    the A code by impulse transients, so it never starts at the top code.
    The model leaves that step out.
    """
    f_window, q_window = windows(f_target, q_target)
    f_mhz = (f_window[0] / 1e6, f_window[1] / 1e6)

    def f0_code(f0):
        return pick_nearest(np.asarray(f0) / 1e6, f_target / 1e6, "f0 code", window=f_mhz)

    def a_code(q):
        return pick_nearest(q, q_target, "A code", fail_off_range=False)

    f0, _ = yield [(code, MID_CODE) for code in range(CODES)]
    code_f = f0_code(f0)
    _, q = yield [(code_f, code) for code in range(CODES)]
    code_a = a_code(q)

    if code_a != MID_CODE:
        f0, _ = yield [(code, code_a) for code in range(CODES)]
        moved = f0_code(f0)
        if moved != code_f:
            code_f = moved
            _, q = yield [(code_f, code) for code in range(CODES)]
            code_a = a_code(q)

    (f0,), (q,) = yield [(code_f, code_a)]
    if not (math.isfinite(f0) and math.isfinite(q)):
        raise TrimError(f"no peak at the chosen codes f {code_f}, A {code_a}")
    return Trim(code_f=code_f, code_a=code_a, f0=float(f0), q=float(q),
                f0_ok=bool(f_window[0] <= f0 <= f_window[1]), q_ok=bool(q_window[0] <= q <= q_window[1]))


def _table_figures(tables):
    f0_table, q_table = (np.asarray(table, dtype=float) for table in tables)
    if f0_table.shape != (CODES, CODES) or q_table.shape != (CODES, CODES):
        raise ModelError(f"f0 and Q tables must be {CODES} x {CODES}, indexed [code_f, code_a]")
    return lambda code_f, code_a: (f0_table[code_f, code_a], q_table[code_f, code_a])


def trim_search(figures, f_target=F0_TARGET, q_target=Q_TARGET):
    """Trim codes of one part and its f0 and Q there.

    figures is a callable (code_f, code_a) -> (f0 in Hz, Q), or a pair of
    tables (f0, Q), each indexed [code_f, code_a]. Raises TrimError when a
    code range runs out or a figure the search needs is missing.
    """
    if not callable(figures):
        figures = _table_figures(figures)

    def evaluate(points):
        found = []
        for code_f, code_a in points:
            try:
                found.append(figures(code_f, code_a))
            except ValueError as error:
                raise TrimError(f"codes f {code_f}, A {code_a}: {error}") from None
        f0, q = zip(*found)
        return np.array(f0, dtype=float), np.array(q, dtype=float)

    search = _search(f_target, q_target)
    points = next(search)
    while True:
        try:
            points = search.send(evaluate(points))
        except StopIteration as done:
            return done.value


# -----------------------------------------------------------------------------
# Monte Carlo
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class MonteCarlo:
    parts:    int
    passed:   int
    f0_miss:  int
    q_miss:   int
    failed:   Counter                 # searches that stopped, by cause
    code_f:   np.ndarray              # parts by chosen code
    code_a:   np.ndarray
    f0:       np.ndarray              # Hz after trim, NaN where the search stopped
    q:        np.ndarray

    @property
    def trim_yield(self):
        return self.passed / self.parts


def draw_parts(spread, parts, rng):
    """Factors of parts drawn log-normal, so a wide spread never turns a gm
    or a capacitance negative."""
    gm = np.exp(spread.gm * rng.standard_normal((parts, 6)))
    cap = np.exp(spread.cap * rng.standard_normal((parts, 3)))

    # Each Mnq2 group and Mnq1 average their own units' draws.
    groups = np.array(A_GROUPS, dtype=float)
    units = groups * np.exp(spread.a_unit * rng.standard_normal((parts, len(groups))) / np.sqrt(groups))
    mnq1 = np.exp(spread.a_unit * rng.standard_normal(parts) / math.sqrt(MNQ1_UNITS))
    return Draw(gm=gm, cap=cap, units=units / mnq1[:, None])


def _cause(error):
    text = str(error)
    if "runs out" in text:
        return "f0 code range runs out"
    if "not finite" in text or "no peak" in text:
        return "no peak in range at a code the search needs"
    return text


def monte_carlo(corner, parts=10000, seed=1, spread=None, f_target=F0_TARGET, q_target=Q_TARGET):
    """Trim search on each of parts drawn with the corner's spread.

    The searches run side by side, so each round's AC figures for every part
    are solved in one batch.
    """
    if not isinstance(parts, int) or parts < 1:
        raise ModelError(f"parts must be a positive whole number, got {parts!r}")
    spread = corner.spread if spread is None else spread
    draw = draw_parts(spread, parts, np.random.default_rng(seed))

    searches = {part: _search(f_target, q_target) for part in range(parts)}
    asked = {part: next(search) for part, search in searches.items()}
    trims = {}
    failed = Counter()

    while asked:
        which = np.array([part for part, points in asked.items() for _ in points])
        codes = np.array([point for points in asked.values() for point in points])
        batch = Draw(gm=draw.gm[which], cap=draw.cap[which], units=draw.units[which])
        f0, q, _ = peaks(part_params(corner, codes[:, 0], codes[:, 1], batch))

        start = 0
        for part, points in list(asked.items()):
            answer = (f0[start:start + len(points)], q[start:start + len(points)])
            start += len(points)
            try:
                asked[part] = searches[part].send(answer)
            except StopIteration as done:
                trims[part] = done.value
                del asked[part]
            except TrimError as error:
                failed[_cause(error)] += 1
                del asked[part]

    finished = [trims[part] for part in sorted(trims)]
    f0 = np.full(parts, math.nan)
    q = np.full(parts, math.nan)
    for part, trim in trims.items():
        f0[part], q[part] = trim.f0, trim.q
    return MonteCarlo(
        parts=parts,
        passed=sum(trim.passed for trim in finished),
        f0_miss=sum(not trim.f0_ok for trim in finished),
        q_miss=sum(not trim.q_ok for trim in finished),
        failed=failed,
        code_f=np.bincount([trim.code_f for trim in finished], minlength=CODES),
        code_a=np.bincount([trim.code_a for trim in finished], minlength=CODES),
        f0=f0, q=q)


# -----------------------------------------------------------------------------
# Corner files
# -----------------------------------------------------------------------------

PARAMS_REQUIRED = ("gm1", "gmA2", "gmB", "gmB2", "gmB3", "gm5", "CA", "CB", "C3",
                   "gA", "gB", "gC", "A", "wp", "wc")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where} must be a number, got {value!r}")
    return float(value)


def _table(document, name, path):
    table = document.get(name)
    if not isinstance(table, dict):
        raise ModelError(f"{path}: no [{name}] table")
    return table


def read_corner(path):
    """Corner from a TOML file with [params], [codes] and [spread] tables."""
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not TOML ({error})") from None

    unknown = set(document) - {"name", "params", "codes", "spread"}
    if unknown:
        raise ModelError(f"{path}: unknown entries {', '.join(sorted(unknown))}")
    name = document.get("name", path.stem)
    if not isinstance(name, str) or not name:
        raise ModelError(f"{path}: name must be a string")

    # params
    table = _table(document, "params", path)
    known = {item.name for item in fields(Params)}
    unknown = set(table) - known
    missing = [key for key in PARAMS_REQUIRED if key not in table]
    if unknown:
        raise ModelError(f"{path}: [params] has unknown keys {', '.join(sorted(unknown))}")
    if missing:
        raise ModelError(f"{path}: [params] lacks {', '.join(missing)}")
    params = Params(**{key: _number(value, f"{path}: params.{key}") for key, value in table.items()})

    # codes
    table = _table(document, "codes", path)
    if set(table) == {"gm_scale"}:
        scale = table["gm_scale"]
        if not isinstance(scale, list):
            raise ModelError(f"{path}: codes.gm_scale must be a list of {CODES} numbers")
        gm_scale = tuple(_number(value, f"{path}: codes.gm_scale") for value in scale)
    elif set(table) == {"gm_exponent"}:
        gm_scale = gm_scale_from_current(_number(table["gm_exponent"], f"{path}: codes.gm_exponent"))
    else:
        raise ModelError(f"{path}: [codes] must hold exactly one of gm_scale and gm_exponent")

    # spread
    table = _table(document, "spread", path)
    keys = [item.name for item in fields(Spread)]
    if set(table) != set(keys):
        raise ModelError(f"{path}: [spread] must hold exactly {', '.join(keys)}")
    spread = Spread(**{key: _number(table[key], f"{path}: spread.{key}") for key in keys})

    return Corner(name=name, params=params, spread=spread, gm_scale=gm_scale)


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(corner, source, result, seed, nominal):
    f_window, q_window = windows()
    spread = corner.spread
    lines = [
        f"corner {corner.name} ({source})",
        f"spread a_unit {spread.a_unit:.4g}, gm {spread.gm:.4g}, cap {spread.cap:.4g}; "
        f"{result.parts} parts, seed {seed}",
    ]
    if isinstance(nominal, Trim):
        lines.append(f"nominal part: codes f {nominal.code_f:04b}, A {nominal.code_a:04b}, "
                     f"f0 {nominal.f0 / 1e6:.2f} MHz, Q {nominal.q:.2f}")
    else:
        lines.append(f"nominal part: search stopped, {nominal}")
    lines.append(f"trim yield {100 * result.trim_yield:.2f}% ({result.passed} of {result.parts})")
    misses = [(f"f0 outside {f_window[0] / 1e6:.1f} to {f_window[1] / 1e6:.1f} MHz", result.f0_miss),
              (f"Q outside {q_window[0]:.1f} to {q_window[1]:.1f}", result.q_miss)]
    misses += [(f"search stopped, {cause}", count) for cause, count in sorted(result.failed.items())]
    width = max(len(label) for label, _ in misses)
    lines += [f"  {label:<{width}}  {count:6d}" for label, count in misses]

    trimmed = np.isfinite(result.f0)
    if trimmed.any():
        f0 = result.f0[trimmed] / 1e6
        q = result.q[trimmed]
        lines.append(f"f0 after trim  {f0.min():.2f} to {f0.max():.2f} MHz, "
                     f"median {np.median(f0):.2f}")
        lines.append(f"Q after trim   {q.min():.2f} to {q.max():.2f}, median {np.median(q):.2f}")

    lines.append("")
    lines.append("code   f0 code   A code")
    for code in range(CODES):
        lines.append(f"{code:04b}   {result.code_f[code]:7d}   {result.code_a[code]:6d}")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def command_mc(arguments):
    corners = [(read_corner(path), path) for path in arguments.corner_file]
    sections = []
    for corner, path in corners:
        try:
            nominal = trim_search(corner_figures(corner))
        except TrimError as error:
            nominal = str(error)
        result = monte_carlo(corner, arguments.parts, arguments.seed)
        sections.append(report(corner, path, result, arguments.seed, nominal))

    text = "\n".join(sections)
    sys.stdout.write(text)
    if arguments.out:
        out = Path(arguments.out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m busq.model")
    commands = parser.add_subparsers(dest="command", required=True)
    mc = commands.add_parser("mc", help="trim yield over Monte Carlo parts, per corner file")
    mc.add_argument("--corner-file", action="append", required=True,
                    help="TOML file with [params], [codes] and [spread]; may repeat")
    mc.add_argument("--parts", type=int, default=10000)
    mc.add_argument("--seed", type=int, default=1)
    mc.add_argument("--out", help="also write the report here")
    arguments = parser.parse_args(argv)

    try:
        command_mc(arguments)
    except ModelError as error:
        print(f"busq.model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
