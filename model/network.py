"""Periodic steady state of the four-phase switched-capacitor network, with linear switches."""

from dataclasses import dataclass

import numpy as np

CAPACITORS = 4
TOP = [0, 1, 2, 3]
BOTTOM = [4, 5, 6, 7]
OUT1, OUT2 = 8, 9
NODES = 10
VIN, GROUND = "vin", "ground"
NAMES = [f"t{i}" for i in range(4)] + [f"b{i}" for i in range(4)] + ["vout1", "vout2"]


def switches(mode, phase):
    """The switches that conduct in one phase: (kind, node, other), where other is a node index,
    VIN or GROUND. Capacitor i takes role (phase - i) mod 4."""
    closed = []
    for i in range(CAPACITORS):
        top, bottom = TOP[i], BOTTOM[i]
        role = (phase - i) % 4
        if role == 0 and mode == 0:
            closed += [("tin", top, VIN), ("ser", bottom, TOP[(i + 2) % 4])]
        elif role in (0, 2) and mode == 1:
            closed += [("tin", top, VIN), ("bgnd", bottom, GROUND)]
        elif role == 1:
            closed += [("bin", bottom, VIN), ("tout1", top, OUT1)]
        elif role == 2:
            closed += [("bgnd", bottom, GROUND)]
        else:
            closed += [("bgnd", bottom, GROUND), ("tout2", top, OUT2)]
    return closed


@dataclass
class Circuit:
    """Linear network of one setting. capacitance is the node matrix (F); resistance(kind, level) gives
    a switch's on-resistance at the level of its floating node; sink1 and sink2 are the load currents,
    and divider the resistance that also hangs on vout1."""
    capacitance: np.ndarray
    resistance: object
    sink1: float
    sink2: float
    divider: float


@dataclass
class Phase:
    """One phase as modes of C x' = -G x + s: x(t) = W (exp(-lambda t) z0 + phi(t) W^T s)."""
    closed: list
    conductance: dict
    source: np.ndarray
    basis: np.ndarray
    rates: np.ndarray
    capacitance: np.ndarray

    def modal(self, start):
        return self.basis.T @ self.capacitance @ start, self.basis.T @ self.source

    def at(self, start, times):
        """Node voltages at each of times after the phase starts, one row each."""
        initial, drive = self.modal(start)
        times = np.asarray(times)[:, None]
        decay = np.exp(-self.rates * times)
        growth = np.where(self.rates > 0, -np.expm1(-self.rates * times) / np.where(self.rates > 0, self.rates, 1), times)
        return (decay * initial + growth * drive) @ self.basis.T

    def integral(self, start, duration):
        """Time integral of the node voltages over the phase."""
        initial, drive = self.modal(start)
        rates = self.rates
        positive = rates > 1e-3 / duration
        safe = np.where(positive, rates, 1)
        settled = np.where(positive, -np.expm1(-safe * duration) / safe, duration)
        ramped = np.where(positive, (duration - settled) / safe, duration ** 2 / 2)
        return self.basis @ (initial * settled + drive * ramped)


def phase(circuit, mode, number, vin, levels):
    """Build one phase. levels holds each node's voltage, at which the switches are evaluated."""
    conductance = np.zeros((NODES, NODES))
    source = np.zeros(NODES)
    closed = switches(mode, number)
    used = {}
    for kind, node, other in closed:
        level = levels[node] if other in (VIN, GROUND) else 0.5 * (levels[node] + levels[other])
        if kind == "tin" or kind == "bin":
            level = vin
        g = 1 / circuit.resistance(kind, level)
        used[(kind, node, other)] = g
        conductance[node, node] += g
        if other == VIN:
            source[node] += g * vin
        elif other != GROUND:
            conductance[other, other] += g
            conductance[node, other] -= g
            conductance[other, node] -= g
    conductance[OUT1, OUT1] += 1 / circuit.divider
    source[OUT1] -= circuit.sink1
    source[OUT2] -= circuit.sink2

    # generalised eigenproblem G w = lambda C w, with W^T C W = I
    lower = np.linalg.cholesky(circuit.capacitance)
    inverse = np.linalg.inv(lower)
    rates, vectors = np.linalg.eigh(inverse @ conductance @ inverse.T)
    basis = inverse.T @ vectors
    return Phase(closed, used, source, basis, np.clip(rates, 0, None), circuit.capacitance)


@dataclass
class Solution:
    period: float
    phases: list
    starts: list          # node voltages at the start of each phase
    average: np.ndarray   # over the period
    input_charge: float   # drawn from vin in one period
    decay: float          # slowest eigenvalue of the one-period map

    def waveform(self, points=64):
        """Times and node voltages over one period, points per phase."""
        duration = self.period / len(self.phases)
        times, rows = [], []
        for k, (part, start) in enumerate(zip(self.phases, self.starts)):
            local = np.linspace(0, duration, points, endpoint=False)
            times.append(k * duration + local)
            rows.append(part.at(start, local))
        return np.concatenate(times), np.vstack(rows)


def periodic(circuit, mode, frequency, vin, levels):
    """Periodic steady state at one switching frequency; levels[k] as in phase() for phase k."""
    period = 1 / frequency
    duration = period / 4
    phases = [phase(circuit, mode, k, vin, levels[k]) for k in range(4)]

    # one-period affine map x -> A x + b
    total_map, total_offset = np.eye(NODES), np.zeros(NODES)
    for part in phases:
        offset = part.at(np.zeros(NODES), [duration])[0]
        columns = np.array([part.at(column, [duration])[0] for column in np.eye(NODES)]).T - offset[:, None]
        total_map, total_offset = columns @ total_map, columns @ total_offset + offset
    start = np.linalg.solve(np.eye(NODES) - total_map, total_offset)

    starts, integral, charge = [], np.zeros(NODES), 0.0
    state = start
    for part in phases:
        starts.append(state)
        area = part.integral(state, duration)
        integral += area
        for (kind, node, other), g in part.conductance.items():
            if other == VIN:
                charge += g * (vin * duration - area[node])
        state = part.at(state, [duration])[0]
    decay = float(np.max(np.abs(np.linalg.eigvals(total_map))))
    return Solution(period, phases, starts, integral / period, charge, decay)
