# ==============================================================================
# model.py                  node-equation model, trim search, Monte Carlo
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
from busq.trim import (CODES, DECAY_LIMIT, F0_TARGET, F0_WINDOW, MID_CODE, Q_TARGET, Q_WINDOW, TrimError,
                       first_a_code, pick_nearest, settle_a)


# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

MNQ1_UNITS     = 67
K_TAP          = 224 / MNQ1_UNITS     # output tap (Mnt's 224 units) over Mnq1
COPY           = 0.25                 # input copy
A_GROUPS       = (1, 3, 6, 12, 24)    # Mnq2 units: fixed, trim_a0 to trim_a3
MID_A_UNITS    = 1 + 3 * MID_CODE
F_BITS         = ((59, 4),             # trim_f0: output fingers on vbp's NMOS copy, added
                  (57, -7),            # trim_f1: vbn diode fingers, taken out
                  (20, 6),             # trim_f2: vbq fingers on vbn, added
                  (44, -18))           # trim_f3: vbp diode fingers, taken out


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
SINGULAR       = 1e12                 # condition number of C above which poles are not used

PROBLEMS = {
    1: "the response is not finite, or is zero somewhere in the range",
    2: "the largest magnitude lies at an end of the range, so no peak is inside",
    3: "the response does not fall 3 dB below the peak on both sides inside the range",
}


class ModelError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Loop parameters
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Params:
    """Named small-signal values of the Q-enhancement loop. Every field may
    also be an array, and the arrays broadcast against each other and against
    the frequency."""

    gm1:   float                      # S, Mnq1, node A's diode
    gmA2:  float                      # S, MnA2 into node B
    gmB:   float                      # S, MnB, node B's diode
    gmB2:  float                      # S, MnB2 into npl
    gmB3:  float                      # S, MnB3 into the Mpc mirror
    gm5:   float                      # S, Mn5 into npl
    CA:    float                      # F, total at node A
    CB:    float                      # F, total at node B
    C3:    float                      # F, total at node C
    gA:    float                      # S, loss at node A
    gB:    float                      # S, loss at node B
    gC:    float                      # S, loss at node C
    A:     float                      # Mnq2 over Mnq1
    wp:    float = math.inf           # rad/s, np mirror pole
    wl:    float = math.inf           # rad/s, npl cascode node pole
    wc:    float = math.inf           # rad/s, Mpc mirror pole
    k:     float = K_TAP
    copy:  float = COPY

    def __post_init__(self):
        for item in fields(self):
            value = np.asarray(getattr(self, item.name))
            if np.iscomplexobj(value) or not np.issubdtype(value.dtype, np.number):
                raise ModelError(f"{item.name} must be real numbers, got {value!r}")
            if np.any(np.isnan(value)):
                raise ModelError(f"{item.name} is not a number")
            if item.name in ("wp", "wl", "wc"):
                if np.any(value <= 0):
                    raise ModelError(f"{item.name} must be positive (inf for no pole)")
            elif not np.all(np.isfinite(value)):
                raise ModelError(f"{item.name} is not finite")
            elif item.name in ("gA", "gB", "gC", "A"):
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
# Loop equations
# -----------------------------------------------------------------------------
# Each row sums the currents that leave a node, and vc is the voltage of xb.nc.
#   node A  (s CA + gA + gm1) va - M (A gm1 va + gmB2 vb + gm5 vc) = injected at A
#   node B  gmA2 va + (s CB + gB + gmB) vb                           = injected at B
#   node C  -Mc gmB3 vb + (s C3 + gC) vc                             = injected at C
# with M = 1 / ((1 + s/wl) (1 + s/wp)) and Mc = 1 / (1 + s/wc). The output tap
# sinks k gm1 va at out, and the input copy sinks copy i_in from node A.

NODES = ("a", "b", "c", "np", "npc", "out")


def mirrors(params, freq):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    np_mirror = 1 / ((1 + s / params.wl) * (1 + s / params.wp))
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
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        drive[..., 0] = -1 / (1 + s / params.wp)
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

def _peaks_of(respond, count, f_low, f_high):
    """Peak frequency, Q and problem number of count responses.

    respond(freq) takes frequencies of shape (count, points) and returns the
    responses in the same shape.
    """
    grid = np.geomspace(f_low, f_high, COARSE_POINTS)
    f_peak = np.full(count, math.nan)
    q = np.full(count, math.nan)

    # coarse grid
    coarse = respond(np.broadcast_to(grid, (count, COARSE_POINTS)))
    magnitude = np.abs(coarse)
    problem = np.where(np.all(np.isfinite(coarse), axis=1) & np.all(magnitude > 0, axis=1), 0, 1)
    magnitude = np.where(problem[:, None] == 0, magnitude, 0)
    top = np.argmax(magnitude, axis=1)
    problem[(problem == 0) & ((top == 0) | (top == COARSE_POINTS - 1))] = 2

    # fine grid between the neighbours, then a parabola in log-log
    middle = np.clip(top, 1, COARSE_POINTS - 2)
    fine = np.exp(np.linspace(np.log(grid[middle - 1]), np.log(grid[middle + 1]), FINE_POINTS, axis=1))
    fine_response = respond(fine)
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
    edge = np.abs(respond(centre[:, None]))[:, 0] / math.sqrt(2)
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
        outside = np.abs(respond(middle_f)) < edge[:, None]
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


def _check_range(f_low, f_high):
    if not (math.isfinite(f_low) and math.isfinite(f_high) and 0 < f_low < f_high):
        raise ModelError(f"peak range {f_low} to {f_high} Hz is not an increasing pair of positive frequencies")


def peaks(params, f_low=PEAK_RANGE[0], f_high=PEAK_RANGE[1]):
    """Peak frequency (Hz) and Q over a batch of parts, NaN where either has none.

    Returns arrays in the broadcast shape of params and the problem numbers
    (0 for none, else a key of PROBLEMS).
    """
    _check_range(f_low, f_high)
    flat, shape = _flat(params)
    count = flat["gm1"].size
    f_peak = np.empty(count)
    q = np.empty(count)
    problem = np.empty(count, dtype=int)
    # Rows without a peak run through the same arithmetic and come out NaN.
    with np.errstate(all="ignore"):
        for start in range(0, count, CHUNK):
            index = np.arange(start, min(start + CHUNK, count))
            rows = _rows(flat, index)
            f_peak[index], q[index], problem[index] = _peaks_of(lambda freq: response(rows, freq),
                                                                len(index), f_low, f_high)
    return f_peak.reshape(shape), q.reshape(shape), problem.reshape(shape)


def _single(f_peak, q, problem, f_low, f_high):
    if np.shape(f_peak) != ():
        raise ModelError("peak takes one part, peaks takes a batch")
    if problem:
        raise ModelError(f"{PROBLEMS[int(problem)]} ({f_low:.4g} to {f_high:.4g} Hz)")
    return float(f_peak), float(q)


def peak(params, f_low=PEAK_RANGE[0], f_high=PEAK_RANGE[1]):
    """Peak frequency (Hz) of one part's response and its Q from the -3 dB
    width. Q is negative for a pair in the right half plane."""
    return _single(*peaks(params, f_low, f_high), f_low, f_high)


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
# Node networks
# -----------------------------------------------------------------------------
# The filter is (G + sC) v = i over named nodes, with a current injected at
# the drive node. Admittances outside the core (a load, a source) add to the
# diagonal, and the output current is the output node's outside admittance
# times its voltage. G and C may carry leading batch axes.

@dataclass
class Network:
    nodes: list
    conductance: np.ndarray          # S, [..., row, column]: current into row per volt at column
    capacitance: np.ndarray          # F, same layout
    outside: dict = field(default_factory=dict)   # node -> (G, C) to ground outside the core
    drive: str = "in"
    output: str = "out"

    def __post_init__(self):
        size = len(self.nodes)
        if len(set(self.nodes)) != size:
            raise ModelError("the network names a node twice")
        self.conductance = np.asarray(self.conductance, dtype=float)
        self.capacitance = np.asarray(self.capacitance, dtype=float)
        for name, matrix in (("conductance", self.conductance), ("capacitance", self.capacitance)):
            if matrix.ndim < 2 or matrix.shape[-2:] != (size, size):
                raise ModelError(f"{name} is {matrix.shape}, the network has {size} nodes")
            if not np.all(np.isfinite(matrix)):
                raise ModelError(f"{name} holds a value that is not finite")
        if self.conductance.shape != self.capacitance.shape:
            raise ModelError(f"conductance {self.conductance.shape} and capacitance "
                             f"{self.capacitance.shape} differ in shape")
        for node in [self.drive, self.output, *self.outside]:
            if node not in self.nodes:
                raise ModelError(f"{node} is not a node of the network")
        if self.output not in self.outside:
            raise ModelError(f"the output {self.output} has no load outside the core")
        for node, pair in self.outside.items():
            values = [np.asarray(value, dtype=float) for value in pair]
            if len(values) != 2 or not all(np.all(np.isfinite(value)) for value in values):
                raise ModelError(f"outside admittance at {node} must be a finite (G, C) pair")

    @property
    def shape(self):
        return self.conductance.shape[:-2]

    def totals(self):
        """G and C with the outside admittances on the diagonal."""
        g, c = self.conductance.copy(), self.capacitance.copy()
        for node, (g_out, c_out) in self.outside.items():
            index = self.nodes.index(node)
            g[..., index, index] += g_out
            c[..., index, index] += c_out
        return g, c

    def rows(self, index):
        """The batch rows index of a flattened network."""
        flat = lambda value: np.broadcast_to(np.asarray(value, dtype=float), self.shape).reshape(-1)[index]
        size = len(self.nodes)
        return Network(self.nodes, self.conductance.reshape(-1, size, size)[index],
                       self.capacitance.reshape(-1, size, size)[index],
                       {node: (flat(g), flat(c)) for node, (g, c) in self.outside.items()},
                       self.drive, self.output)


def _responder(network):
    """Response function of a flat batch of networks, taking freq (rows, points).

    With every C invertible the response is a sum over the poles, which costs
    little per frequency. Otherwise each frequency is solved directly.
    """
    g, c = network.totals()
    drive = network.nodes.index(network.drive)
    output = network.nodes.index(network.output)
    g_load, c_load = (np.asarray(value, dtype=float)[..., None] for value in network.outside[network.output])

    if np.all(np.linalg.cond(c) < SINGULAR):
        lam, vectors = np.linalg.eig(np.linalg.solve(c, g))
        inject = np.linalg.solve(c, np.eye(len(network.nodes))[drive])
        weight = np.linalg.solve(vectors, inject.astype(complex)[..., None])[..., 0]
        residue = vectors[..., output, :] * weight

        def respond(freq):
            s = 2j * np.pi * np.asarray(freq, dtype=float)
            voltage = np.sum(residue[:, None, :] / (s[..., None] + lam[:, None, :]), axis=-1)
            return voltage * (g_load + s * c_load)
        return respond

    def respond(freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        y = g[:, None] + s[..., None, None] * c[:, None]
        current = np.zeros(y.shape[:-1], dtype=complex)
        current[..., drive] = 1
        voltage = np.linalg.solve(y, current[..., None])[..., 0]
        return voltage[..., output] * (g_load + s * c_load)
    return respond


def network_response(network, freq):
    """Current into the output load per ampere into the drive node, over the
    batch axes of network and then freq."""
    freq = np.atleast_1d(np.asarray(freq, dtype=float))
    flat = network.rows(slice(None))
    count = flat.conductance.shape[0]
    with np.errstate(all="ignore"):
        values = _responder(flat)(np.broadcast_to(freq.reshape(-1), (count, freq.size)))
    return values.reshape(network.shape + freq.shape)


def network_peaks(network, f_low=PEAK_RANGE[0], f_high=PEAK_RANGE[1]):
    """Peak frequency (Hz), Q and problem number over the batch of a network."""
    _check_range(f_low, f_high)
    count = int(np.prod(network.shape, dtype=int))
    f_peak = np.empty(count)
    q = np.empty(count)
    problem = np.empty(count, dtype=int)
    with np.errstate(all="ignore"):
        for start in range(0, count, CHUNK):
            index = np.arange(start, min(start + CHUNK, count))
            try:
                respond = _responder(network.rows(index))
            except np.linalg.LinAlgError:
                problem[index], f_peak[index], q[index] = 1, math.nan, math.nan
                continue
            f_peak[index], q[index], problem[index] = _peaks_of(respond, len(index), f_low, f_high)
    return f_peak.reshape(network.shape), q.reshape(network.shape), problem.reshape(network.shape)


def network_peak(network, f_low=PEAK_RANGE[0], f_high=PEAK_RANGE[1]):
    """Peak frequency of one network's response and its Q from the -3 dB band."""
    return _single(*network_peaks(network, f_low, f_high), f_low, f_high)


# -----------------------------------------------------------------------------
# Trim codes
# -----------------------------------------------------------------------------

def a_of_code(code):
    return (1 + 3 * code) / MNQ1_UNITS


def bias_current(code):
    """Current of one vbp finger at an f0 code, in vbq fingers: each bit scales
    its own side of the bias chain, output over diode."""
    (out, out_bit), (diode, diode_bit), (line, line_bit), (vbp, vbp_bit) = F_BITS
    bit = [code >> number & 1 for number in range(4)]
    return ((line + line_bit * bit[2]) * (out + out_bit * bit[0])
            / ((diode + diode_bit * bit[1]) * (vbp + vbp_bit * bit[3])))


CURRENT_SCALE = np.array([bias_current(code) / bias_current(MID_CODE) for code in range(CODES)])


# -----------------------------------------------------------------------------
# Corner model
# -----------------------------------------------------------------------------
# The node bench gives G and C between the filter's nets with every net held
# at its operating point, read at 40 MHz at f0 codes 0000, 1000 and 1111 with
# A code 0000. Each entry follows the bias current as a quadratic in its
# logarithm through those three codes, so another f0 code, or iref off its
# nominal value, lands between them. The qset bench gives the columns of the
# Q-setting pair's ports at every A code at f0 code 1000, with every net held
# at the operating point of A code 0000, and an A code adds its change from
# code 0000 to those columns, its conductances scaled with Mnq1's gm at the
# f0 code. Ten mismatch samples give their own sets at f0 code 1000, each at
# its own operating point. An A code's Mnq2 units also draw DC against their
# returns, which Mn5 gives up, so Mn5's entry follows the qset bench's DC at
# each code. Every entry between the held nets is kept, not only the loop's
# named ones, because the wiring between the two mirror gates, the cascode
# bias vcas and the bias line vbp each move 1/Q by 0.01 to 0.03 at A code
# 1000. The model is thus the core linearised at 40 MHz, and at f0 codes
# 0000, 1000 and 1111 it repeats what it read.

@dataclass(frozen=True)
class Anchor:
    code_f:      int
    gm1:         float               # S, Mnq1's 67 units
    conductance: np.ndarray          # S, [row, column], A code 0000
    capacitance: np.ndarray          # F
    load:        tuple               # (G, C) of the load stage at out


@dataclass(frozen=True)
class Sample:
    seed:        int
    gm1:         float
    conductance: np.ndarray          # at f0 code 1000 and A code 0000
    capacitance: np.ndarray
    load:        tuple
    qset_conductance: np.ndarray     # [A code, row, port]
    qset_capacitance: np.ndarray
    qset_dc:     np.ndarray = field(default_factory=lambda: np.zeros(CODES))
    sink_current: float = 1.0


@dataclass(frozen=True)
class Corner:
    name:       str
    nodes:      tuple
    drive:      str
    output:     str
    qset_ports: tuple
    anchors:    tuple                # Anchor at three f0 codes, one of them MID_CODE
    qset_conductance: np.ndarray     # [A code, row, port], nominal, f0 code MID_CODE
    qset_capacitance: np.ndarray
    samples:    tuple = ()
    qset_dc:    np.ndarray = field(default_factory=lambda: np.zeros(CODES))  # A, into the ports
    sink:       tuple = ()           # (row, column) of the device that takes that DC
    sink_current: float = 1.0        # A, its current at A code 0000
    sink_exponent: float = 0.0       # its gm against its current, log slope

    def __post_init__(self):
        size, ports = len(self.nodes), len(self.qset_ports)
        where = f"corner {self.name}"
        if len(set(self.nodes)) != size or any(not isinstance(node, str) for node in self.nodes):
            raise ModelError(f"{where}: nodes must be distinct names")
        for node in (self.drive, self.output, *self.qset_ports):
            if node not in self.nodes:
                raise ModelError(f"{where}: {node} is not a node")
        codes = [anchor.code_f for anchor in self.anchors]
        if len(codes) != 3 or len(set(codes)) != 3 or MID_CODE not in codes \
                or any(code not in range(CODES) for code in codes):
            raise ModelError(f"{where}: three anchors at distinct f0 codes, one of them {MID_CODE}, "
                             f"are needed, got {codes}")
        for anchor in self.anchors:
            _check_set(f"{where}, anchor {anchor.code_f}", anchor, size)
        _check_qset(where, self.qset_conductance, self.qset_capacitance, size, ports)
        _check_sink(where, self, self)
        if self.sink and any(node not in self.nodes for node in self.sink):
            raise ModelError(f"{where}: sink {self.sink} names a node that is not one")
        if len(self.sink) not in (0, 2) or not math.isfinite(self.sink_exponent):
            raise ModelError(f"{where}: sink must be a (row, column) pair with a finite exponent")
        seeds = [sample.seed for sample in self.samples]
        if len(set(seeds)) != len(seeds):
            raise ModelError(f"{where}: a sample seed repeats")
        if len(self.samples) == 1:
            raise ModelError(f"{where}: one sample has no spread; give none or at least two")
        for sample in self.samples:
            _check_set(f"{where}, sample {sample.seed}", sample, size)
            _check_qset(f"{where}, sample {sample.seed}", sample.qset_conductance,
                        sample.qset_capacitance, size, ports)
            _check_sink(f"{where}, sample {sample.seed}", sample, self)

    @property
    def reference(self):
        return next(anchor for anchor in self.anchors if anchor.code_f == MID_CODE)


def _check_set(where, item, size):
    for name in ("conductance", "capacitance"):
        value = np.asarray(getattr(item, name))
        if value.shape != (size, size) or not np.all(np.isfinite(value)):
            raise ModelError(f"{where}: {name} must be {size} x {size} finite numbers")
    if not (math.isfinite(item.gm1) and item.gm1 > 0):
        raise ModelError(f"{where}: gm1 must be positive")
    if len(item.load) != 2 or not all(math.isfinite(value) for value in item.load):
        raise ModelError(f"{where}: load must be a finite (G, C) pair")


def _check_qset(where, conductance, capacitance, size, ports):
    for name, value in (("qset conductance", conductance), ("qset capacitance", capacitance)):
        value = np.asarray(value)
        if value.shape != (CODES, size, ports) or not np.all(np.isfinite(value)):
            raise ModelError(f"{where}: {name} must be {CODES} x {size} x {ports} finite numbers")


def _check_sink(where, item, corner):
    dc = np.asarray(item.qset_dc, dtype=float)
    if dc.shape != (CODES,) or not np.all(np.isfinite(dc)):
        raise ModelError(f"{where}: qset dc must be {CODES} finite numbers")
    if not (math.isfinite(item.sink_current) and item.sink_current > 0):
        raise ModelError(f"{where}: sink current must be positive")
    if corner.sink and np.any(item.sink_current - (dc - dc[0]) <= 0):
        raise ModelError(f"{where}: an A code's DC exceeds the sink's current")


def _sink_factor(corner, item):
    """Gain of the sink's entry by A code. An A code's Mnq2 units draw DC
    against their returns, and since node C integrates any DC error, the sink
    (Mn5) gives up exactly that current, so its gm moves with the code."""
    dc = np.asarray(item.qset_dc, dtype=float)
    return ((item.sink_current - (dc - dc[0])) / item.sink_current) ** corner.sink_exponent


def _weights(codes, code_f, iref_scale=1.0):
    """Lagrange weights in log design current of three anchor codes, at an
    f0 code with iref scaled by iref_scale."""
    x = np.log(CURRENT_SCALE[list(codes)])
    at = math.log(CURRENT_SCALE[code_f] * iref_scale)
    return np.array([np.prod([(at - x[k]) / (x[j] - x[k]) for k in range(3) if k != j]) for j in range(3)])


def _columns(corner, conductance, capacitance):
    """[A code, row, column] arrays with the qset ports' columns filled in."""
    size = len(corner.nodes)
    g = np.zeros((CODES, size, size))
    c = np.zeros((CODES, size, size))
    for port, node in enumerate(corner.qset_ports):
        column = corner.nodes.index(node)
        g[:, :, column] = conductance[:, :, port]
        c[:, :, column] = capacitance[:, :, port]
    return g, c


@dataclass
class Tables:
    """Nominal G and C at every (f0 code, A code), and the samples' own sets."""
    conductance: np.ndarray          # [code_f, code_a, row, column]
    capacitance: np.ndarray
    load:        np.ndarray          # [code_f, (G, C)]
    gm1:         np.ndarray          # [code_f]
    own_g:       np.ndarray          # [sample, code_a, row, column] at f0 code MID_CODE
    own_c:       np.ndarray
    own_load:    np.ndarray          # [sample, (G, C)]


def tables(corner, iref_scale=1.0):
    """Tables of a corner with every f0 code's bias current scaled by
    iref_scale. The anchors all carry the nominal iref in the bias diode, so
    its own entries follow the f0 code's current, not iref."""
    if isinstance(iref_scale, bool) or not isinstance(iref_scale, (int, float)) \
            or not (math.isfinite(iref_scale) and iref_scale > 0):
        raise ModelError(f"iref scale must be a positive number, got {iref_scale!r}")
    codes = [anchor.code_f for anchor in corner.anchors]
    size = len(corner.nodes)
    conductance = np.zeros((CODES, CODES, size, size))
    capacitance = np.zeros((CODES, CODES, size, size))
    load = np.zeros((CODES, 2))
    gm1 = np.zeros(CODES)

    # A code steps at f0 code 1000
    step_g, step_c = _columns(corner, corner.qset_conductance - corner.qset_conductance[0],
                              corner.qset_capacitance - corner.qset_capacitance[0])

    for code_f in range(CODES):
        weight = _weights(codes, code_f, iref_scale)
        g = sum(w * anchor.conductance for w, anchor in zip(weight, corner.anchors))
        c = sum(w * anchor.capacitance for w, anchor in zip(weight, corner.anchors))
        load[code_f] = sum(w * np.array(anchor.load) for w, anchor in zip(weight, corner.anchors))
        gm1[code_f] = sum(w * anchor.gm1 for w, anchor in zip(weight, corner.anchors))
        conductance[code_f] = g + step_g * gm1[code_f] / corner.reference.gm1
        capacitance[code_f] = c + step_c
    _apply_sink(corner, corner, conductance, capacitance)

    # each sample's own set at f0 code 1000 and every A code
    own_g = np.zeros((len(corner.samples), CODES, size, size))
    own_c = np.zeros_like(own_g)
    for index, sample in enumerate(corner.samples):
        g, c = _columns(corner, sample.qset_conductance - sample.qset_conductance[0],
                        sample.qset_capacitance - sample.qset_capacitance[0])
        own_g[index] = sample.conductance + g
        own_c[index] = sample.capacitance + c
        _apply_sink(corner, sample, own_g[index], own_c[index])
    own_load = np.array([sample.load for sample in corner.samples]).reshape(-1, 2)
    return Tables(conductance, capacitance, load, gm1, own_g, own_c, own_load)


def _apply_sink(corner, item, conductance, capacitance):
    """Scales the sink's entry of [..., code_a, row, column] arrays in place."""
    if not corner.sink:
        return
    row, column = (corner.nodes.index(node) for node in corner.sink)
    factor = _sink_factor(corner, item)
    conductance[..., row, column] *= factor
    capacitance[..., row, column] *= factor


def corner_network(corner, table, code_f, code_a, deviation=None):
    """Networks at trim codes, over the broadcast shape of the codes.

    deviation (G, C, load) is what a part adds to the nominal set at f0 code
    1000, each with the codes' batch shape in front. Its conductances follow
    Mnq1's gm with the f0 code.
    """
    code_f, code_a = np.broadcast_arrays(np.asarray(code_f, dtype=int), np.asarray(code_a, dtype=int))
    if np.any((code_f < 0) | (code_f >= CODES) | (code_a < 0) | (code_a >= CODES)):
        raise ModelError(f"codes must lie in 0 to {CODES - 1}")
    g = table.conductance[code_f, code_a].copy()
    c = table.capacitance[code_f, code_a].copy()
    load = table.load[code_f].copy()
    if deviation is not None:
        scale = (table.gm1[code_f] / table.gm1[MID_CODE])[..., None, None]
        g = g + scale * deviation[0]
        c = c + deviation[1]
        load = load + deviation[2]
    output = corner.nodes.index(corner.output)
    g[..., output, output] -= load[..., 0]
    c[..., output, output] -= load[..., 1]
    return Network(list(corner.nodes), g, c, {corner.output: (load[..., 0], load[..., 1])},
                   corner.drive, corner.output)


def sample_deviation(table, index, code_a):
    """Sample index's own set less the nominal one, at f0 code 1000."""
    code_a = np.asarray(code_a, dtype=int)
    return (table.own_g[index, code_a] - table.conductance[MID_CODE, code_a],
            table.own_c[index, code_a] - table.capacitance[MID_CODE, code_a],
            np.broadcast_to(table.own_load[index] - table.load[MID_CODE], code_a.shape + (2,)))


def mixed_deviation(table, weights, code_a):
    """Each part's weights times the samples' deviations from their own mean."""
    mean_g, mean_c = table.own_g.mean(axis=0), table.own_c.mean(axis=0)
    code_a = np.asarray(code_a, dtype=int)
    return (np.einsum("bs,sbij->bij", weights, table.own_g[:, code_a] - mean_g[code_a]),
            np.einsum("bs,sbij->bij", weights, table.own_c[:, code_a] - mean_c[code_a]),
            weights @ (table.own_load - table.own_load.mean(axis=0)))


def corner_figures(corner, sample=None, iref_scale=1.0):
    """(code_f, code_a) -> (f0 in Hz, Q) of the nominal part of a corner, or
    of the sample with that index, with iref scaled by iref_scale."""
    table = tables(corner, iref_scale)

    def figures(code_f, code_a):
        deviation = None if sample is None else sample_deviation(table, sample, code_a)
        return network_peak(corner_network(corner, table, code_f, code_a, deviation))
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


def windows():
    return ((F0_WINDOW[0] * 1e6, F0_WINDOW[1] * 1e6), Q_WINDOW)


def decay(f0, q):
    """Impulse envelope from measure.DECAY_START on over the first crest, for
    a pair at f0 (Hz) with Q, negative for a growing ring."""
    if not (math.isfinite(f0) and f0 > 0) or math.isnan(q) or q == 0:
        return math.nan
    return math.exp(-math.pi * f0 * measure.DECAY_START / q)


def _search():
    """The search of busq.trim on the model's AC figures.

    Each yield asks for a list of (code_f, code_a) and takes back their f0
    (Hz) and Q as two arrays. The impulse checks of busq.trim (settle_a and
    centre_a) run on the AC figures of the last A sweep, with the Q of each
    code and the envelope decay of a pair with that Q.
    """
    def f0_code(f0):
        return pick_nearest(np.asarray(f0) / 1e6, F0_TARGET / 1e6, "f0 code", window=F0_WINDOW)

    def a_code(q):
        return first_a_code(list(q))

    f0, _ = yield [(code, MID_CODE) for code in range(CODES)]
    code_f = f0_code(f0)
    f0_row, q_row = yield [(code_f, code) for code in range(CODES)]
    code_a = a_code(q_row)

    if code_a != MID_CODE:
        f0, _ = yield [(code, code_a) for code in range(CODES)]
        moved = f0_code(f0)
        if moved != code_f:
            code_f = moved
            f0_row, q_row = yield [(code_f, code) for code in range(CODES)]
            code_a = a_code(q_row)

    def impulses(codes):
        found = {}
        for code in codes:
            q = float(q_row[code])
            found[code] = {"q": math.inf if q < 0 else q, "decay": decay(float(f0_row[code]), q)}
        return found

    code_a, _, _ = settle_a(code_a, impulses)
    f0, q = float(f0_row[code_a]), float(q_row[code_a])
    f_window, q_window = windows()
    return Trim(code_f=code_f, code_a=code_a, f0=f0, q=q,
                f0_ok=bool(f_window[0] <= f0 <= f_window[1]), q_ok=bool(q_window[0] <= q <= q_window[1]))


def _table_figures(pair):
    f0_table, q_table = (np.asarray(table, dtype=float) for table in pair)
    if f0_table.shape != (CODES, CODES) or q_table.shape != (CODES, CODES):
        raise ModelError(f"f0 and Q tables must be {CODES} x {CODES}, indexed [code_f, code_a]")
    return lambda code_f, code_a: (f0_table[code_f, code_a], q_table[code_f, code_a])


def trim_search(figures):
    """Trim codes of one part and its f0 and Q there.

    figures is a callable (code_f, code_a) -> (f0 in Hz, Q), or a pair of
    tables (f0, Q), each indexed [code_f, code_a]. Raises TrimError when a
    code range runs out, no A code fits or a figure the search needs is
    missing.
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

    search = _search()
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


def draw_weights(corner, parts, rng):
    """Each part mixes the samples' deviations with independent normal
    weights of variance 1/(samples - 1), so the parts are a Gaussian about
    the nominal part with the samples' own covariance, of rank at most
    samples - 1. Their spread repeats the samples' by construction."""
    count = len(corner.samples)
    if count < 2:
        raise ModelError(f"corner {corner.name}: the Monte Carlo needs at least two samples, has {count}")
    return rng.standard_normal((parts, count)) / math.sqrt(count - 1)


def _cause(error):
    text = str(error)
    for words in ("f0 code range runs out", "A code range runs out", "no A code fits", "more than"):
        if words in text:
            return "A search took too many moves" if words == "more than" else words
    if "not finite" in text or "no peak" in text:
        return "no peak in range at a code the search needs"
    return text


def monte_carlo(corner, parts=10000, seed=1):
    """Trim search on each of parts drawn from the corner's samples.

    The searches run side by side, so each round's AC figures for every part
    are solved in one batch.
    """
    if not isinstance(parts, int) or isinstance(parts, bool) or parts < 1:
        raise ModelError(f"parts must be a positive whole number, got {parts!r}")
    table = tables(corner)
    weights = draw_weights(corner, parts, np.random.default_rng(seed))

    searches = {part: _search() for part in range(parts)}
    asked = {part: next(search) for part, search in searches.items()}
    trims = {}
    failed = Counter()

    while asked:
        which = np.array([part for part, points in asked.items() for _ in points])
        codes = np.array([point for points in asked.values() for point in points])
        f0 = np.empty(len(which))
        q = np.empty(len(which))
        for first in range(0, len(which), CHUNK):
            rows = slice(first, first + CHUNK)
            deviation = mixed_deviation(table, weights[which[rows]], codes[rows, 1])
            network = corner_network(corner, table, codes[rows, 0], codes[rows, 1], deviation)
            f0[rows], q[rows], _ = network_peaks(network)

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

TOP_KEYS    = {"name", "nodes", "drive", "output", "qset_ports", "sink", "sink_current", "sink_exponent",
               "anchor", "qset", "sample"}
ANCHOR_KEYS = {"code_f", "gm1", "load", "conductance", "capacitance"}
QSET_KEYS   = {"conductance", "capacitance", "dc"}
SAMPLE_KEYS = {"seed", "gm1", "load", "conductance", "capacitance", "qset_conductance", "qset_capacitance",
               "qset_dc", "sink_current"}


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{where} is not finite")
    return float(value)


def _array(value, shape, where):
    """Nested lists of numbers of exactly shape, as an array."""
    def walk(item, depth, path):
        if depth == len(shape):
            return _number(item, f"{where}{path}")
        if not isinstance(item, list) or len(item) != shape[depth]:
            raise ModelError(f"{where}{path} must be a list of {shape[depth]}")
        return [walk(inner, depth + 1, f"{path}[{index}]") for index, inner in enumerate(item)]
    return np.array(walk(value, 0, ""), dtype=float)


def _keys(table, expected, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where} must be a table")
    unknown = set(table) - expected
    missing = expected - set(table)
    if unknown:
        raise ModelError(f"{where} has unknown keys {', '.join(sorted(unknown))}")
    if missing:
        raise ModelError(f"{where} lacks {', '.join(sorted(missing))}")


def _code(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value not in range(CODES):
        raise ModelError(f"{where} must be a code from 0 to {CODES - 1}, got {value!r}")
    return value


def _names(value, where):
    if not isinstance(value, list) or not value or not all(isinstance(item, str) and item for item in value):
        raise ModelError(f"{where} must be a list of names")
    return tuple(value)


def read_corner(path):
    """Corner from the TOML file that the model bench writes."""
    path = Path(path)
    try:
        document = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not TOML ({error})") from None

    # samples are optional, so a corner without them cannot run the Monte Carlo
    _keys(document, TOP_KEYS if "sample" in document else TOP_KEYS - {"sample"}, str(path))
    name = document["name"]
    if not isinstance(name, str) or not name:
        raise ModelError(f"{path}: name must be a string")
    nodes = _names(document["nodes"], f"{path}: nodes")
    ports = _names(document["qset_ports"], f"{path}: qset_ports")
    for key in ("drive", "output"):
        if not isinstance(document[key], str):
            raise ModelError(f"{path}: {key} must be a node name")
    size = len(nodes)

    anchors = []
    if not isinstance(document["anchor"], list):
        raise ModelError(f"{path}: anchor must be an array of tables")
    for number, table in enumerate(document["anchor"]):
        where = f"{path}: anchor {number + 1}"
        _keys(table, ANCHOR_KEYS, where)
        anchors.append(Anchor(code_f=_code(table["code_f"], f"{where} code_f"),
                              gm1=_number(table["gm1"], f"{where} gm1"),
                              conductance=_array(table["conductance"], (size, size), f"{where} conductance"),
                              capacitance=_array(table["capacitance"], (size, size), f"{where} capacitance"),
                              load=tuple(_array(table["load"], (2,), f"{where} load"))))

    table = document["qset"]
    _keys(table, QSET_KEYS, f"{path}: qset")
    qset = [_array(table[key], (CODES, size, len(ports)), f"{path}: qset {key}") for key in ("conductance", "capacitance")]
    qset_dc = _array(table["dc"], (CODES,), f"{path}: qset dc")
    sink = document["sink"]
    if sink != []:
        sink = _names(sink, f"{path}: sink")

    samples = []
    listed = document.get("sample", [])
    if not isinstance(listed, list):
        raise ModelError(f"{path}: sample must be an array of tables")
    for number, table in enumerate(listed):
        where = f"{path}: sample {number + 1}"
        _keys(table, SAMPLE_KEYS, where)
        seed = table["seed"]
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise ModelError(f"{where} seed must be a positive whole number")
        samples.append(Sample(
            seed=seed, gm1=_number(table["gm1"], f"{where} gm1"),
            conductance=_array(table["conductance"], (size, size), f"{where} conductance"),
            capacitance=_array(table["capacitance"], (size, size), f"{where} capacitance"),
            load=tuple(_array(table["load"], (2,), f"{where} load")),
            qset_conductance=_array(table["qset_conductance"], (CODES, size, len(ports)), f"{where} qset_conductance"),
            qset_capacitance=_array(table["qset_capacitance"], (CODES, size, len(ports)), f"{where} qset_capacitance"),
            qset_dc=_array(table["qset_dc"], (CODES,), f"{where} qset_dc"),
            sink_current=_number(table["sink_current"], f"{where} sink_current")))

    try:
        return Corner(name=name, nodes=nodes, drive=document["drive"], output=document["output"],
                      qset_ports=ports, anchors=tuple(anchors), qset_conductance=qset[0],
                      qset_capacitance=qset[1], samples=tuple(samples), qset_dc=qset_dc, sink=tuple(sink),
                      sink_current=_number(document["sink_current"], f"{path}: sink_current"),
                      sink_exponent=_number(document["sink_exponent"], f"{path}: sink_exponent"))
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def _toml(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    array = np.asarray(value)
    if array.ndim == 0:
        return str(int(array)) if np.issubdtype(array.dtype, np.integer) else f"{float(array):.9e}"
    if array.dtype.kind in "US":
        return "[" + ", ".join(_toml(str(item)) for item in array) + "]"
    if array.ndim == 1:
        return "[" + ", ".join(_toml(item) for item in array) + "]"
    return "[\n" + "".join(f"  {_toml(item)},\n" for item in array) + "]"


def write_corner(path, corner, title):
    """Corner file that read_corner reads back; title is its first line."""
    lines = [f"# {title}", "",
             f"name          = {_toml(corner.name)}",
             f"nodes         = {_toml(list(corner.nodes))}",
             f"drive         = {_toml(corner.drive)}",
             f"output        = {_toml(corner.output)}",
             f"qset_ports    = {_toml(list(corner.qset_ports))}",
             f"sink          = {_toml(list(corner.sink)) if corner.sink else '[]'}",
             f"sink_current  = {_toml(corner.sink_current)}",
             f"sink_exponent = {_toml(corner.sink_exponent)}"]
    for anchor in corner.anchors:
        lines += ["", "[[anchor]]", f"code_f = {anchor.code_f}", f"gm1 = {_toml(anchor.gm1)}",
                  f"load = {_toml(anchor.load)}", f"conductance = {_toml(anchor.conductance)}",
                  f"capacitance = {_toml(anchor.capacitance)}"]
    lines += ["", "[qset]", f"conductance = {_toml(corner.qset_conductance)}",
              f"capacitance = {_toml(corner.qset_capacitance)}", f"dc = {_toml(corner.qset_dc)}"]
    for sample in corner.samples:
        lines += ["", "[[sample]]", f"seed = {sample.seed}", f"gm1 = {_toml(sample.gm1)}",
                  f"load = {_toml(sample.load)}", f"conductance = {_toml(sample.conductance)}",
                  f"capacitance = {_toml(sample.capacitance)}",
                  f"qset_conductance = {_toml(sample.qset_conductance)}",
                  f"qset_capacitance = {_toml(sample.qset_capacitance)}",
                  f"qset_dc = {_toml(sample.qset_dc)}", f"sink_current = {_toml(sample.sink_current)}"]
    Path(path).write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def report(corner, source, result, seed, nominal):
    f_window, q_window = windows()
    lines = [
        f"corner {corner.name} ({source})",
        f"parts drawn from {len(corner.samples)} mismatch samples' own sets, "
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
                    help="corner file written by the model bench; may repeat")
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
