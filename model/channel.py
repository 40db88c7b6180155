"""Nodal model of the HURDL biquad built from three non-ideal ICCII+ conveyors."""
import dataclasses
import math

import numpy as np
from scipy import linalg, optimize, signal

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Conveyor:
    """V_X - V_AGND = -beta(s) (V_Y - V_AGND) + r_x(s) I_X + v_os and I_Z = alpha I_X + e_os.

    Both currents are counted into the conveyor, and I_X is the X stage's own current.
    The X loop has one closed-loop pole (pole_hz), and its Miller network one zero:
    beta(s) = beta (1 + s / (2 pi zero_hz)) / (1 + s / (2 pi pole_hz)). The loop's gain
    falls from the open-loop pole (open_hz) on, so the X resistance rises with frequency:
    r_x(s) = r_x (1 + s / (2 pi open_hz)) / (1 + s / (2 pi pole_hz)). c_x is the
    capacitance at X whose current the X stage supplies along with the load's, so that
    the Z copy carries it too, c_y the Y input and g_z, c_z the Z output."""
    beta: float
    pole_hz: float
    r_x: float
    alpha: float
    zero_hz: float = math.inf
    open_hz: float = math.inf
    c_x: float = 0.0
    c_y: float = 0.0
    g_z: float = 0.0
    c_z: float = 0.0
    v_os: float = 0.0
    e_os: float = 0.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise ModelError(f"conveyor {field.name} is {value!r}")
            if math.isinf(value) and field.name not in ("pole_hz", "zero_hz", "open_hz"):
                raise ModelError(f"conveyor {field.name} is {value!r}")
        if min(self.pole_hz, self.zero_hz, self.open_hz) <= 0:
            raise ModelError(f"conveyor poles at {self.pole_hz} and {self.open_hz} Hz, "
                             f"zero at {self.zero_hz} Hz")
        if not 0.5 < self.beta < 1.5 or not 0.5 < self.alpha < 1.5:
            raise ModelError(f"conveyor transfer beta {self.beta}, alpha {self.alpha}")

    @property
    def tau(self):
        return 1 / (2 * math.pi * self.pole_hz)

    @property
    def tau_zero(self):
        return 1 / (2 * math.pi * self.zero_hz)

    @property
    def tau_open(self):
        return 1 / (2 * math.pi * self.open_hz)


def ideal_conveyor():
    return Conveyor(beta=1.0, pole_hz=math.inf, r_x=0.0, alpha=1.0)


@dataclasses.dataclass
class Passives:
    """Resistors and capacitors of the biquad, with the source and the drawn parasitics."""
    r1: float
    r2: float
    r3: float
    r4: float
    c1: float
    c2: float
    r_source: float = 1e6
    c_source: float = 2e-12
    parasitic: dict = dataclasses.field(default_factory=dict)   # node to ground, farads
    coupling: dict = dataclasses.field(default_factory=dict)    # (node, node) to farads

    def __post_init__(self):
        for name in ("r1", "r2", "r3", "r4", "c1", "c2", "r_source", "c_source"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} is {value!r}")
        unknown = (set(self.parasitic) | {node for pair in self.coupling for node in pair}) - set(NODES)
        if unknown:
            raise ModelError(f"parasitic capacitance on unknown nodes {sorted(unknown)}")

    @property
    def r1_loaded(self):
        return self.r1 * self.r_source / (self.r1 + self.r_source)

    def at(self, node):
        return self.parasitic.get(node, 0.0)


# Node voltages against vagnd, then the X stage currents of conveyors 1, 2 and 3
NODES = ("iin", "na", "x1", "nb", "x3")
UNKNOWNS = NODES + ("ix1", "ix2", "ix3")
INDEX = {name: index for index, name in enumerate(UNKNOWNS)}


class Biquad:
    """Conveyor 1 from na to x1 into nb, conveyor 2 from x3 to iin into na, conveyor 3
    from nb to x3 into iout. The output is the current that Z3 sinks from iout."""

    def __init__(self, conveyors, passives):
        if len(conveyors) != 3:
            raise ModelError("the biquad has three conveyors")
        self.conveyors = tuple(conveyors)
        self.passives = passives

    # NODAL EQUATIONS
    # Every X row is multiplied through by (1 + s / pole), so the system is A0 + s A1.

    def matrices(self):
        p = self.passives
        one, two, three = self.conveyors
        a0 = np.zeros((8, 8))
        a1 = np.zeros((8, 8))
        i = INDEX

        # iin: R1, the source, conveyor 2's X stage
        a0[0, i["iin"]] = 1 / p.r1 + 1 / p.r_source
        a1[0, i["iin"]] = p.c_source + p.at("iin") + two.c_x
        a0[0, i["ix2"]] = 1

        # na: C1, conveyor 1's Y, conveyor 2's Z
        a0[1, i["na"]] = two.g_z
        a1[1, i["na"]] = p.c1 + p.at("na") + one.c_y + two.c_z
        a0[1, i["ix2"]] = two.alpha

        # x1: R2 and conveyor 1's X stage
        a0[2, i["x1"]] = 1 / p.r2
        a1[2, i["x1"]] = p.at("x1") + one.c_x
        a0[2, i["ix1"]] = 1

        # nb: C2, R3, conveyor 3's Y, conveyor 1's Z
        a0[3, i["nb"]] = 1 / p.r3 + one.g_z
        a1[3, i["nb"]] = p.c2 + p.at("nb") + three.c_y + one.c_z
        a0[3, i["ix1"]] = one.alpha

        # x3: R4, conveyor 2's Y, conveyor 3's X stage
        a0[4, i["x3"]] = 1 / p.r4
        a1[4, i["x3"]] = p.at("x3") + three.c_x + two.c_y
        a0[4, i["ix3"]] = 1

        # X followers
        for row, conveyor, x, y, current in ((5, one, "x1", "na", "ix1"),
                                             (6, two, "iin", "x3", "ix2"),
                                             (7, three, "x3", "nb", "ix3")):
            tau = conveyor.tau
            a0[row, i[x]] = 1
            a1[row, i[x]] = tau
            a0[row, i[current]] = -conveyor.r_x
            a1[row, i[current]] = -conveyor.r_x * conveyor.tau_open
            a0[row, i[y]] = conveyor.beta
            a1[row, i[y]] = conveyor.beta * conveyor.tau_zero

        # drawn coupling between the nodes
        for (first, second), capacitance in p.coupling.items():
            a1[i[first], i[first]] += capacitance
            a1[i[second], i[second]] += capacitance
            a1[i[first], i[second]] -= capacitance
            a1[i[second], i[first]] -= capacitance
        return a0, a1

    def output_row(self):
        row = np.zeros(8)
        row[INDEX["ix3"]] = self.conveyors[2].alpha
        return row

    def input_column(self):
        column = np.zeros(8)
        column[0] = 1
        return column

    # FREQUENCY RESPONSE

    def response(self, frequencies):
        """I_out / I_in at each frequency in Hz."""
        a0, a1 = self.matrices()
        b = self.input_column()
        c = self.output_row()
        return np.array([c @ np.linalg.solve(a0 + 2j * math.pi * f * a1, b)
                         for f in np.atleast_1d(frequencies)])

    def dc_gain(self):
        return abs(self.response([0.0])[0])

    def pole_frequency(self, low=1e3, high=10e6):
        """Where the phase first falls through -90 deg, as the biquad_ac bench reads it."""
        grid = np.logspace(math.log10(low), math.log10(high), 400)
        phases = np.unwrap(np.angle(self.response(grid)))
        below = np.nonzero(phases <= -math.pi / 2)[0]
        if len(below) == 0 or below[0] == 0:
            raise ModelError("the response never crosses -90 deg in the search band")
        first = below[0]

        def excess(logf):
            return math.degrees(np.angle(self.response([10 ** logf])[0])) + 90

        return 10 ** optimize.brentq(excess, math.log10(grid[first - 1]),
                                     math.log10(grid[first]), xtol=1e-9)

    def figures(self):
        """DC gain, f0 at -90 deg and Q as |H(f0)| / |H(0)|."""
        gain = self.dc_gain()
        f0 = self.pole_frequency()
        return gain, f0, abs(self.response([f0])[0]) / gain

    # OFFSET

    def dc_output(self, input_current):
        """Output current at DC with the conveyors' offsets."""
        a0, _ = self.matrices()
        rhs = self.input_column() * input_current
        for row, conveyor in ((5, 0), (6, 1), (7, 2)):
            rhs[row] += self.conveyors[conveyor].v_os
        rhs[3] -= self.conveyors[0].e_os
        rhs[1] -= self.conveyors[1].e_os
        solution = np.linalg.solve(a0, rhs)
        return self.output_row() @ solution + self.conveyors[2].e_os

    def input_offset(self, threshold=1e-6):
        """Input at which the output reaches threshold, less threshold, as the offset bench reads it."""
        at_zero = self.dc_output(0.0)
        gain = self.dc_output(threshold) - at_zero
        return threshold * (threshold - at_zero) / gain - threshold

    # NOISE

    def output_noise(self, frequencies, temperature_c, conveyor_noise):
        """Output current noise density (A^2/Hz) from the resistors and the conveyors.

        conveyor_noise holds, for each conveyor, arrays over frequencies of its X voltage
        noise (V^2/Hz, in series with the X follower) and its own Z current noise (A^2/Hz)."""
        p = self.passives
        thermal = 4 * BOLTZMANN * (temperature_c + KELVIN)
        a0, a1 = self.matrices()
        c = self.output_row()
        sources = [(0, thermal * (1 / p.r1 + 1 / p.r_source)), (2, thermal / p.r2),
                   (3, thermal / p.r3), (4, thermal / p.r4)]
        total = np.zeros(len(frequencies))
        for index, f in enumerate(frequencies):
            s = 2j * math.pi * f
            adjoint = np.linalg.solve((a0 + s * a1).T, c)
            density = sum(abs(adjoint[row]) ** 2 * level for row, level in sources)
            for (row, z_row), conveyor, (x_noise, z_noise) in zip(
                    ((5, 3), (6, 1), (7, None)), self.conveyors, conveyor_noise):
                tau = conveyor.tau
                density += abs(adjoint[row] * (1 + s * tau)) ** 2 * x_noise[index]
                # Z3's own noise goes straight to the output
                z_gain = 1.0 if z_row is None else abs(adjoint[z_row])
                density += z_gain ** 2 * z_noise[index]
            total[index] = density
        return total

    def input_noise_rms(self, frequencies, temperature_c, conveyor_noise):
        """Input-referred rms current over the frequency grid, trapezoidal in frequency."""
        frequencies = np.asarray(frequencies, dtype=float)
        density = (self.output_noise(frequencies, temperature_c, conveyor_noise)
                   / np.abs(self.response(frequencies)) ** 2)
        return math.sqrt(np.trapezoid(density, frequencies)), density

    # TIME DOMAIN

    def state_space(self):
        """A standard state-space form of E x' = -A0 x + b u, with the algebraic part removed."""
        a0, a1 = self.matrices()
        b = self.input_column()
        c = self.output_row()
        left, singular, right = np.linalg.svd(a1)
        rank = int(np.sum(singular > singular[0] * 1e-12))
        transformed = -left.T @ a0 @ right.T
        bt = left.T @ b
        ct = c @ right.T
        a11, a12 = transformed[:rank, :rank], transformed[:rank, rank:]
        a21, a22 = transformed[rank:, :rank], transformed[rank:, rank:]
        scale = np.diag(1 / singular[:rank])
        solve = np.linalg.solve
        a = scale @ (a11 - a12 @ solve(a22, a21))
        bs = scale @ (bt[:rank] - a12 @ solve(a22, bt[rank:]))
        cs = ct[:rank] - ct[rank:] @ solve(a22, a21)
        ds = -ct[rank:] @ solve(a22, bt[rank:])
        return a, bs.reshape(-1, 1), cs.reshape(1, -1), np.array([[ds]])

    def discrete_sections(self, step_s):
        """Second-order sections of the zero-order-hold equivalent at step_s.

        The zeros are the finite eigenvalues of the system pencil, since going through the
        transfer polynomials loses them to rounding when the poles span four decades."""
        a, b, c, d = self.state_space()
        ad, bd, cd, dd, _ = signal.cont2discrete((a, b, c, d), step_s, method="zoh")
        order = ad.shape[0]
        pencil = np.block([[ad, bd], [cd, dd]])
        identity = np.zeros_like(pencil)
        identity[:order, :order] = np.eye(order)
        values = linalg.eigvals(pencil, identity)
        zeros = values[np.isfinite(values) & (np.abs(values) < 1e6)]
        poles = np.linalg.eigvals(ad)
        dc = (cd @ np.linalg.solve(np.eye(order) - ad, bd) + dd)[0, 0]
        shape = np.prod(1 - zeros) / np.prod(1 - poles)
        return signal.zpk2sos(zeros, poles, (dc / shape).real)
