"""Linear small-signal networks: nodal matrices, loop gains and step responses."""

import math

import numpy as np
from scipy.optimize import brentq

from .equations import EquationError

GROUND = "0"


class Network:
    """Conductances, capacitances and transconductances between named nodes (G*v + C*dv/dt = sources)."""

    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.index = {name: number for number, name in enumerate(self.nodes)}
        size = len(self.nodes)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))

    def _stamp(self, matrix, a, b, value):
        if not math.isfinite(value) or value < 0:
            raise EquationError(f"element between {a} and {b} must be zero or positive and finite: {value!r}")
        for node, other, sign in ((a, b, 1), (b, a, 1)):
            if node == GROUND:
                continue
            i = self.index[node]
            matrix[i, i] += sign * value
            if other != GROUND:
                matrix[i, self.index[other]] -= value

    def conductance(self, a, b, value):
        self._stamp(self.g, a, b, value)

    def resistance(self, a, b, value):
        if not value > 0:
            raise EquationError(f"resistance between {a} and {b} must be positive: {value!r}")
        self._stamp(self.g, a, b, 1 / value)

    def capacitance(self, a, b, value):
        self._stamp(self.c, a, b, value)

    def transconductance(self, out, control_plus, control_minus, gm):
        """gm*(v(control_plus) - v(control_minus)) drawn out of node out to ground."""
        if out == GROUND:
            return
        i = self.index[out]
        for node, sign in ((control_plus, 1), (control_minus, -1)):
            if node != GROUND:
                self.g[i, self.index[node]] += sign * gm

    def voltage(self, s, injected, node):
        """One node's voltage at s, a number or an array of complex frequencies."""
        s = np.asarray(s, dtype=complex)
        source = np.zeros(len(self.nodes), dtype=complex)
        for name, current in injected.items():
            source[self.index[name]] += current
        matrices = self.g + s.reshape(-1, 1, 1) * self.c
        values = np.linalg.solve(matrices, np.broadcast_to(source, (s.size, len(self.nodes)))[..., None])[..., 0]
        found = values[:, self.index[node]]
        return found.reshape(s.shape) if s.ndim else complex(found[0])

    def transfer(self, injected, node, sign=1.0):
        """node's voltage over the injection as a function of s, vectorized."""
        def gain(s):
            return sign * self.voltage(s, injected, node)
        gain.vectorized = True
        return gain

    def free_response(self, initial, times):
        """Node voltages (one row a time) from an initial state with no sources."""
        if np.linalg.matrix_rank(self.c) < len(self.nodes):
            raise EquationError("every node of a transient needs a capacitance")
        system = -np.linalg.solve(self.c, self.g)
        values, vectors = np.linalg.eig(system)
        if np.any(values.real > 1e-9 * np.abs(values).max()):
            raise EquationError(f"the network is unstable: a pole lies {values.real.max():.3g} /s into the right "
                                "half-plane")
        state = np.array([initial.get(name, 0.0) for name in self.nodes], dtype=float)
        weights = np.linalg.solve(vectors, state)
        times = np.atleast_1d(np.asarray(times, dtype=float))
        return (np.exp(np.outer(times, values)) * weights) @ vectors.T

    def trace(self, initial, times, node):
        return self.free_response(initial, times)[:, self.index[node]].real

def unity_frequency(gain, *, low_hz=1e3, high_hz=1e11):
    """The frequency in Hz at which |gain(s)| falls through 1, for a gain above 1 at low_hz."""
    def excess(log_f):
        return math.log(abs(gain(2j * math.pi * 10**log_f)))

    low, high = low_hz, high_hz
    if excess(math.log10(low)) <= 0:
        raise EquationError(f"the gain is {math.exp(excess(math.log10(low))):.3g} at {low:g} Hz, not above 1")
    grid = np.linspace(math.log10(low), math.log10(high), 400)
    if getattr(gain, "vectorized", False):
        values = np.log(np.abs(gain(2j * math.pi * 10**grid)))
    else:
        values = [excess(x) for x in grid]
    for index in range(len(grid) - 1):
        if values[index] > 0 >= values[index + 1]:
            return 10 ** brentq(excess, grid[index], grid[index + 1], xtol=1e-9)
    raise EquationError(f"the gain stays above 1 up to {high:g} Hz")
