# ---------------------------------------------------------------------------
# sizing/loop.py: linear loop model of the pixel with a Tian probe
# ---------------------------------------------------------------------------
import dataclasses
import math

import numpy

GROUND = "0"
PROBE_PLUS = "FB"
PROBE_MINUS = "DRV"


class LoopError(ValueError):
    pass


# ===========================================================================
# Linear circuit
# ===========================================================================
@dataclasses.dataclass
class Circuit:
    """Resistors, capacitors and voltage-controlled current sources between named nodes.

    A Tian probe sits between DRV and FB: a voltage source with v(FB) - v(DRV)
    equal to its value, and a current source into FB.
    """

    elements: list = dataclasses.field(default_factory=list)

    def r(self, name, a, b, ohms):
        if not ohms > 0:
            raise LoopError(f"{name}: a resistor needs a positive value, not {ohms!r}")
        self.elements.append(("r", name, a, b, float(ohms)))

    def c(self, name, a, b, farads):
        if not farads >= 0:
            raise LoopError(f"{name}: a capacitor needs a value of zero or more, not {farads!r}")
        if farads:
            self.elements.append(("c", name, a, b, float(farads)))

    def g(self, name, plus, minus, control_plus, control_minus, siemens):
        """A current of siemens * (v(control_plus) - v(control_minus)) from plus through the element to minus."""
        self.elements.append(("g", name, plus, minus, control_plus, control_minus, float(siemens)))

    def mos(self, name, drain, gate, source, gm, gds, cgs, cgd):
        self.g(f"{name}_gm", drain, source, gate, source, gm)
        self.r(f"{name}_ro", drain, source, 1 / gds)
        self.c(f"{name}_cgs", gate, source, cgs)
        self.c(f"{name}_cgd", gate, drain, cgd)

    def nodes(self):
        found = []
        for element in self.elements:
            for node in element[2:4] if element[0] != "g" else element[2:6]:
                if node != GROUND and node not in found:
                    found.append(node)
        for node in (PROBE_PLUS, PROBE_MINUS):
            if node not in found:
                raise LoopError(f"the circuit has no node {node} for the probe")
        return found

    # ---- solve --------------------------------------------------------------
    def solve(self, frequencies, source, current):
        """Node voltages and the probe's current at each frequency, for probe voltage source and injected current."""
        names = self.nodes()
        index = {name: position for position, name in enumerate(names)}
        size = len(names) + 1
        s = 2j * math.pi * numpy.asarray(frequencies, dtype=float)
        matrix = numpy.zeros((len(s), size, size), dtype=complex)

        def add(row, column, value):
            if row != GROUND and column != GROUND:
                matrix[:, index[row], index[column]] += value

        for element in self.elements:
            kind = element[0]
            if kind in ("r", "c"):
                _, _, a, b, value = element
                admittance = (1 / value) if kind == "r" else s * value
                add(a, a, admittance)
                add(b, b, admittance)
                add(a, b, -admittance)
                add(b, a, -admittance)
            else:
                _, _, plus, minus, control_plus, control_minus, gm = element
                add(plus, control_plus, gm)
                add(plus, control_minus, -gm)
                add(minus, control_plus, -gm)
                add(minus, control_minus, gm)
        branch = size - 1
        plus, minus = index[PROBE_PLUS], index[PROBE_MINUS]
        matrix[:, plus, branch] += 1
        matrix[:, minus, branch] -= 1
        matrix[:, branch, plus] += 1
        matrix[:, branch, minus] -= 1
        right = numpy.zeros((len(s), size), dtype=complex)
        right[:, branch] = source
        right[:, plus] += current
        try:
            solved = numpy.linalg.solve(matrix, right[..., None])[..., 0]
        except numpy.linalg.LinAlgError:
            raise LoopError("the circuit's matrix is singular: a node has no path to ground") from None
        voltages = {name: solved[:, position] for name, position in index.items()}
        return voltages, solved[:, branch]

    def loop_gain(self, frequencies):
        """Loop gain at the probe by Middlebrook's double injection, positive at DC for negative feedback."""
        voltages, _ = self.solve(frequencies, 1.0, 0.0)
        voltage_gain = -voltages[PROBE_MINUS] / voltages[PROBE_PLUS]
        _, through = self.solve(frequencies, 0.0, 1.0)
        current_gain = through / (1 - through)
        return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)

    # ---- netlist ------------------------------------------------------------
    def spice(self):
        """The same circuit as ngspice lines, with the probe as vprobe and iinj."""
        def node(name):
            return "0" if name == GROUND else name.lower()

        lines = []
        for element in self.elements:
            kind, name = element[:2]
            if kind == "r":
                lines.append(f"r{name} {node(element[2])} {node(element[3])} {element[4]:.9g}")
            elif kind == "c":
                lines.append(f"c{name} {node(element[2])} {node(element[3])} {element[4]:.9g}")
            else:
                lines.append(f"g{name} {' '.join(node(part) for part in element[2:6])} {element[6]:.9g}")
        lines += [f"vprobe {node(PROBE_PLUS)} {node(PROBE_MINUS)} dc 0 ac 1", f"iinj 0 {node(PROBE_PLUS)} dc 0 ac 0"]
        return lines


# ===========================================================================
# Phase margin
# ===========================================================================
FREQUENCIES = numpy.logspace(0, 10, 1001)


def phase_margin(frequencies, gain):
    """The least margin (degrees) over every unity crossing of the loop gain, and the crossover frequency there."""
    magnitude = numpy.abs(gain)
    if not numpy.all(numpy.isfinite(magnitude)):
        raise LoopError("the loop gain is not finite over the sweep")
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at {frequencies[0]:g} Hz, so the loop never crosses unity")
    if magnitude[-1] >= 1:
        raise LoopError(f"the loop gain is still {magnitude[-1]:.3g} at {frequencies[-1]:.3g} Hz")
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    phase -= 360 * round(phase[0] / 360)
    level = numpy.log(magnitude)
    worst = None
    for position in numpy.nonzero(numpy.sign(level[:-1]) != numpy.sign(level[1:]))[0]:
        share = level[position] / (level[position] - level[position + 1])
        crossing = math.exp(math.log(frequencies[position]) + share * math.log(frequencies[position + 1] / frequencies[position]))
        at = phase[position] + share * (phase[position + 1] - phase[position])
        margin = 180 + at
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    return worst
