import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu

from arnica import cyclic
from arnica.errors import ArnicaError

# second-order backward differences on a periodic grid: d/dt y_k = (3 y_k - 4 y_k-1 + y_k-2) / (2 h)
GEAR2 = (1.5, -2.0, 0.5)


class Circuit:
    """A circuit solved for its periodic steady state on an even time grid of one period.

    Nodes are named; a node given a fixed value (a supply, ground or a driven gate) is not solved for.
    Every element adds currents and charges to the rows of its nodes, and an element with a branch
    current adds a row of its own. The halves of a differential stage are related by half-period
    symmetry, so a symmetric port may tie a branch current to its own value half a period later.
    """

    def __init__(self, period, points):
        if points < 8 or points % 2:
            raise ArnicaError(f"the time grid needs an even number of points, not {points}")
        self.period = float(period)
        self.points = int(points)
        self.step = self.period / self.points
        self.time = np.arange(self.points) * self.step
        k = np.arange(self.points)
        self.earlier = [k, (k - 1) % self.points, (k - 2) % self.points]
        self.later_half = (k + self.points // 2) % self.points
        self.fixed = {"0": np.zeros(self.points)}
        self.unknowns = {}
        self.elements = []
        self.linear = []
        self.linear_part = None

    def fix(self, node, value):
        self.fixed[node] = np.broadcast_to(np.asarray(value, dtype=float), (self.points,)).copy()

    def node(self, name):
        if name in self.fixed:
            return None
        if name not in self.unknowns:
            self.unknowns[name] = len(self.unknowns)
        return self.unknowns[name]

    def branch(self, name):
        key = "i(" + name + ")"
        if key in self.unknowns:
            raise ArnicaError(f"two branches are named {name}")
        self.unknowns[key] = len(self.unknowns)
        return self.unknowns[key]

    def add(self, element):
        element.attach(self)
        if hasattr(element, "constant"):
            # resistors and capacitors are stamped together as matrices
            self.linear.append(element)
            self.linear_part = None
        else:
            self.elements.append(element)
        return element

    def voltage(self, x, name):
        if name in self.fixed:
            return self.fixed[name]
        return x[:, self.unknowns[name]]

    def current(self, x, name):
        return x[:, self.unknowns["i(" + name + ")"]]


class Stamp:
    """Residual and Jacobian pieces of one Newton iteration, filled by the elements."""

    def __init__(self, circuit):
        n, m = circuit.points, len(circuit.unknowns)
        self.f = np.zeros((n, m))
        self.q = np.zeros((n, m))
        self.g = np.zeros((n, m, m))        # df/dx at the same time point
        self.c = np.zeros((n, m, m))        # dq/dx
        self.extra = []                     # (rows, cols, values) of couplings between time points
        self.extra_f = np.zeros((n, m))


class _Constant:
    """A two-terminal element of constant value, stamped with the others in LinearPart."""

    kind = None

    def __init__(self, a, b, value):
        self.a, self.b = a, b
        self.constant = (self.kind, float(value))

    def attach(self, circuit):
        circuit.node(self.a), circuit.node(self.b)


class Resistor(_Constant):
    """A conductance in siemens."""

    kind = "f"


class Capacitor(_Constant):
    """A capacitance in farads."""

    kind = "q"


class LinearPart:
    """Every constant resistor and capacitor of a circuit, as a conductance and a capacitance matrix."""

    def __init__(self, circuit):
        m, n = len(circuit.unknowns), circuit.points
        self.matrix = {"f": np.zeros((m, m)), "q": np.zeros((m, m))}
        self.driven = {"f": np.zeros((n, m)), "q": np.zeros((n, m))}
        for element in circuit.linear:
            kind, value = element.constant
            for node, sign in ((element.a, 1.0), (element.b, -1.0)):
                row = circuit.unknowns.get(node)
                if row is None:
                    continue
                for other, sign_other in ((element.a, 1.0), (element.b, -1.0)):
                    col = circuit.unknowns.get(other)
                    if col is None:
                        self.driven[kind][:, row] += sign * sign_other * value * circuit.fixed[other]
                    else:
                        self.matrix[kind][row, col] += sign * sign_other * value

    def stamp(self, x, s):
        s.f += x @ self.matrix["f"].T + self.driven["f"]
        s.g += self.matrix["f"]
        s.q += x @ self.matrix["q"].T + self.driven["q"]
        s.c += self.matrix["q"]


class Switch:
    """A conductance between two nodes that follows a wave of the time grid."""

    def __init__(self, a, b, conductance):
        self.a, self.b, self.conductance = a, b, np.asarray(conductance, dtype=float)

    def attach(self, circuit):
        self.ia, self.ib = circuit.node(self.a), circuit.node(self.b)
        self.circuit = circuit

    def stamp(self, x, s):
        v = self.circuit.voltage(x, self.a) - self.circuit.voltage(x, self.b)
        _two_terminal(s.f, s.g, self.ia, self.ib, self.conductance * v, self.conductance)


class Inductor:
    """v(a) - v(b) = R i + L di/dt, with its branch current as an unknown; L may be infinite (a feed)."""

    def __init__(self, name, a, b, inductance, resistance=0.0):
        self.name, self.a, self.b, self.inductance, self.resistance = name, a, b, inductance, resistance

    def attach(self, circuit):
        self.ia, self.ib = circuit.node(self.a), circuit.node(self.b)
        self.row = circuit.branch(self.name)
        self.circuit = circuit

    def stamp(self, x, s):
        i = x[:, self.row]
        v = self.circuit.voltage(x, self.a) - self.circuit.voltage(x, self.b)
        for node, direction in ((self.ia, 1.0), (self.ib, -1.0)):
            if node is not None:
                s.f[:, node] += direction * i
                s.g[:, node, self.row] += direction
        if np.isinf(self.inductance):
            self._feed(x, s, i, v)
            return
        s.f[:, self.row] += v - self.resistance * i
        s.q[:, self.row] -= self.inductance * i
        s.c[:, self.row, self.row] -= self.inductance
        for node, direction in ((self.ia, 1.0), (self.ib, -1.0)):
            if node is not None:
                s.g[:, self.row, node] += direction
        s.g[:, self.row, self.row] -= self.resistance

    def _feed(self, x, s, i, v):
        # An ideal feed carries a constant current and no mean voltage: the first row holds the mean
        # of v over the period at zero, every other row ties the current to its predecessor.
        n = self.circuit.points
        s.extra_f[0, self.row] += v.sum() - self.resistance * n * i[0]
        s.extra_f[1:, self.row] += i[1:] - i[:-1]
        rows, cols, values = [], [], []
        m = len(self.circuit.unknowns)
        for node, direction in ((self.ia, 1.0), (self.ib, -1.0)):
            if node is not None:
                rows.append(np.zeros(n, dtype=int) + self.row)
                cols.append(np.arange(n) * m + node)
                values.append(np.full(n, direction))
        rows.append(np.array([self.row]))
        cols.append(np.array([self.row]))
        values.append(np.array([-self.resistance * n]))
        k = np.arange(1, n)
        rows += [k * m + self.row, k * m + self.row]
        cols += [k * m + self.row, (k - 1) * m + self.row]
        values += [np.ones(n - 1), -np.ones(n - 1)]
        s.extra.append((np.concatenate(rows), np.concatenate(cols), np.concatenate(values)))


class Primary(Inductor):
    """One primary half of an ideal centre-tapped transformer into a resistive load, through its inductance.

    The branch runs from node a to the tap. With the other half running the same wave half a period
    later, the transformer adds r_half (i(t) - i(t + T/2)) to the branch voltage, where r_half is half
    the load that the whole primary sees.
    """

    def __init__(self, name, a, tap, inductance, resistance, r_half):
        super().__init__(name, a, tap, inductance, resistance)
        self.r_half = r_half

    def stamp(self, x, s):
        super().stamp(x, s)
        n, m = self.circuit.points, len(self.circuit.unknowns)
        i = x[:, self.row]
        s.f[:, self.row] -= self.r_half * (i - i[self.circuit.later_half])
        s.g[:, self.row, self.row] -= self.r_half
        k = np.arange(n)
        s.extra.append((k * m + self.row, ((k + n // 2) % n) * m + self.row, np.full(n, self.r_half)))

    def output(self, x):
        """The current that the transformer passes to its secondary, in units of the primary's."""
        i = x[:, self.row]
        return i - i[self.circuit.later_half]


class Coupling:
    """Two primaries on one ideal transformer: each branch gets r_mutual times the other's current
    less its value half a period later, as a Primary gets its own."""

    def __init__(self, first, second, r_mutual):
        self.first, self.second, self.r_mutual = first, second, r_mutual

    def attach(self, circuit):
        self.rows = (circuit.unknowns["i(" + self.first.name + ")"], circuit.unknowns["i(" + self.second.name + ")"])
        self.circuit = circuit

    def stamp(self, x, s):
        n, m = self.circuit.points, len(self.circuit.unknowns)
        k = np.arange(n)
        later = (k + n // 2) % n
        for row, other in (self.rows, self.rows[::-1]):
            i = x[:, other]
            s.f[:, row] -= self.r_mutual * (i - i[later])
            s.g[:, row, other] -= self.r_mutual
            s.extra.append((k * m + row, later * m + other, np.full(n, self.r_mutual)))


def _two_terminal(f, jac, ia, ib, value, slope):
    for row, sign in ((ia, 1.0), (ib, -1.0)):
        if row is None:
            continue
        f[:, row] += sign * value
        for col, sign_col in ((ia, 1.0), (ib, -1.0)):
            if col is not None:
                jac[:, row, col] += sign * sign_col * slope


def _derivative(y, circuit):
    a0, a1, a2 = GEAR2
    _, one, two = circuit.earlier
    return (a0 * y + a1 * y.take(one, axis=0) + a2 * y.take(two, axis=0)) / circuit.step


class Solution:
    def __init__(self, circuit, x, iterations):
        self.circuit, self.x, self.iterations = circuit, x, iterations
        self.time = circuit.time

    def v(self, node):
        return np.array(self.circuit.voltage(self.x, node))

    def i(self, name):
        return np.array(self.circuit.current(self.x, name))


def residual(circuit, x):
    s = Stamp(circuit)
    if circuit.linear_part is None:
        circuit.linear_part = LinearPart(circuit)
    circuit.linear_part.stamp(x, s)
    for element in circuit.elements:
        element.stamp(x, s)
    return s, s.f + _derivative(s.q, circuit) + s.extra_f


def _jacobian(circuit, s):
    """Values of the Jacobian: the blocks of each time point by lag (0, 1, 2), then the couplings."""
    blocks = np.empty((len(GEAR2),) + s.g.shape)
    for lag, weight in enumerate(GEAR2):
        blocks[lag] = weight / circuit.step * s.c.take(circuit.earlier[lag], axis=0)
    blocks[0] += s.g
    values = [blocks.ravel()] + [v for _, _, v in s.extra]
    pattern = [(r, c) for r, c, _ in s.extra]
    return np.concatenate(values), pattern


_LAYOUTS = {}


class LinearSolver:
    """Solves the Newton system of a circuit as blocks of unknowns, one block a time point.

    With a half-period coupling the unknowns of t and t + T/2 form one block, so that the coupling
    falls inside it. Each block row then holds its own block and the two before it, round the
    period, which arnica.cyclic factors in one sweep. A pattern of any other shape is solved by a
    general sparse factorisation. The pattern is fixed by the circuit and taken on the first call.
    """

    def __init__(self, circuit):
        n, m = circuit.points, len(circuit.unknowns)
        self.n, self.m, self.size = n, m, n * m
        k = np.arange(n // 2)
        if any(isinstance(element, Primary) for element in circuit.elements):
            order = np.stack([k * m + v for v in range(m)] + [(k + n // 2) * m + v for v in range(m)], axis=1)
            self.block = 2 * m
        else:
            order = np.arange(self.size).reshape(n, m)
            self.block = m
        self.order = order.ravel()
        self.position = np.empty(self.size, dtype=int)
        self.position[self.order] = np.arange(self.size)
        self.ready = False

    def _layout(self, pattern):
        # circuits of one structure share their layout, which the optimiser's many solutions reuse
        key = (self.n, self.m, self.order.tobytes(), b"".join(r.tobytes() + c.tobytes() for r, c in pattern))
        if key not in _LAYOUTS:
            _LAYOUTS[key] = self._new_layout(pattern)
        self.__dict__.update(_LAYOUTS[key])
        self.ready = True

    def _new_layout(self, pattern):
        n, m, size = self.n, self.m, self.block
        lag, k, a, b = np.meshgrid(np.arange(len(GEAR2)), np.arange(n), np.arange(m), np.arange(m), indexing="ij")
        rows = np.concatenate([(k * m + a).ravel()] + [r for r, _ in pattern])
        cols = np.concatenate([(((k - lag) % n) * m + b).ravel()] + [c for _, c in pattern])
        r, c = self.position[rows], self.position[cols]
        count = self.size // size
        block_lag = (r // size - c // size) % count
        return {
            "rows": rows, "cols": cols, "count": count,
            "general": count < 4 or bool(np.any(block_lag > 2)),
            "block_index": (((r // size) * 3 + block_lag) * size + r % size) * size + c % size,
        }

    def factor(self, values, pattern):
        """Factor the Jacobian given by its values; solve() then uses it for any right-hand side."""
        if not self.ready:
            self._layout(pattern)
        if self.general:
            matrix = sparse.csc_matrix((values, (self.rows, self.cols)), shape=(self.size, self.size))
            self.lu = splu(matrix)
            return
        size = self.block
        self.blocks = np.bincount(self.block_index, weights=values,
                                  minlength=self.count * 3 * size * size).reshape(self.count, 3, size, size)
        *self.factors, ok = cyclic.factor(self.blocks)
        if not ok:
            raise np.linalg.LinAlgError("a block of the periodic equations is singular")

    def solve(self, rhs):
        if self.general:
            return self.lu.solve(rhs)
        y = cyclic.solve(self.blocks, *self.factors, rhs[self.order].reshape(self.count, self.block))
        out = np.empty(self.size)
        out[self.order] = y.ravel()
        return out


def solve(circuit, guess, max_iterations=60, tolerance_v=1e-7, progress=None, step_limit_v=1.0, chord_v=0.05):
    """Newton's method on the periodic equations of every time point at once.

    No node moves by more than step_limit_v in one step, which keeps the first iterations of a
    switching stack from leaping between conduction states; a linear circuit passes None. Once the
    steps are under chord_v the last factorisation is kept, and it is renewed whenever a step
    fails to halve the one before.
    """
    x = np.array(guess, dtype=float)
    if x.shape != (circuit.points, len(circuit.unknowns)):
        raise ArnicaError(f"the starting guess has shape {x.shape}, not {(circuit.points, len(circuit.unknowns))}")
    branches = np.array([name.startswith("i(") for name in circuit.unknowns])
    s, f = residual(circuit, x)
    largest = previous = np.inf
    linear = LinearSolver(circuit)
    fresh = False
    for iteration in range(1, max_iterations + 1):
        try:
            if not fresh or previous > chord_v:
                linear.factor(*_jacobian(circuit, s))
                fresh = True
            dx = -linear.solve(f.ravel()).reshape(x.shape)
        except (RuntimeError, np.linalg.LinAlgError, ValueError) as error:
            raise ArnicaError(f"the periodic equations are singular at iteration {iteration} ({error})") from None
        if not np.all(np.isfinite(dx)):
            raise ArnicaError(f"the Newton step is not finite at iteration {iteration}")
        largest = np.max(np.abs(dx[:, ~branches])) if (~branches).any() else 0.0
        scale = min(1.0, step_limit_v / largest) if step_limit_v and largest > 0 else 1.0
        x = x + scale * dx
        s, f = residual(circuit, x)
        if progress:
            progress(iteration, largest, scale)
        if scale == 1.0 and largest < tolerance_v:
            return Solution(circuit, x, iteration)
        # a kept factorisation is renewed when its step does not at least halve
        fresh = largest < previous / 2
        previous = largest
    raise ArnicaError(f"the periodic steady state did not converge in {max_iterations} Newton iterations "
                      f"(last voltage step {largest:.3g} V)")
