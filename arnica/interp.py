import numpy as np

from arnica.errors import ArnicaError


class GridFunction:
    """Multilinear interpolation on a regular grid, with its gradient.

    Outside the grid the edge cell is extended linearly. Whether a solution stayed inside the
    grid is asked afterwards with outside().
    """

    def __init__(self, axes, values, name="table", source=""):
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        self.values = np.ascontiguousarray(values, dtype=float)
        self.name, self.source = name, source
        if self.values.shape != tuple(len(axis) for axis in self.axes):
            raise ArnicaError(f"{source}: table {name} has values of shape {self.values.shape} "
                              f"over axes of {[len(axis) for axis in self.axes]} points")
        self.start = [float(axis[0]) for axis in self.axes]
        self.pitch = [float(axis[1] - axis[0]) for axis in self.axes]
        self.last = [len(axis) - 2 for axis in self.axes]
        self.flat = self.values.ravel()
        self.strides = [stride // self.values.itemsize for stride in self.values.strides]

    def __call__(self, *coordinates):
        origin, frac = 0, []
        for k, value in enumerate(coordinates):
            position = (value - self.start[k]) / self.pitch[k]
            base = np.minimum(np.maximum(position.astype(int), 0), self.last[k])
            origin = origin + base * self.strides[k]
            frac.append(position - base)
        flat, pitch = self.flat, self.pitch
        if len(coordinates) == 1:
            (t,) = frac
            v0, v1 = flat[origin], flat[origin + 1]
            return v0 + t * (v1 - v0), [(v1 - v0) / pitch[0]]
        if len(coordinates) == 2:
            t, u = frac
            s0, s1 = self.strides
            v00, v01, v10, v11 = flat[origin], flat[origin + s1], flat[origin + s0], flat[origin + s0 + s1]
            low, high = v00 + u * (v01 - v00), v10 + u * (v11 - v10)
            by_1 = ((1 - t) * (v01 - v00) + t * (v11 - v10)) / pitch[1]
            return low + t * (high - low), [(high - low) / pitch[0], by_1]
        t, u, w = frac
        s0, s1, s2 = self.strides
        v = [[[flat[origin + a * s0 + b * s1 + c * s2] for c in (0, 1)] for b in (0, 1)] for a in (0, 1)]
        # along the last axis, then the middle, then the first
        e = [[v[a][b][0] + w * (v[a][b][1] - v[a][b][0]) for b in (0, 1)] for a in (0, 1)]
        e_w = [[v[a][b][1] - v[a][b][0] for b in (0, 1)] for a in (0, 1)]
        f = [e[a][0] + u * (e[a][1] - e[a][0]) for a in (0, 1)]
        f_u = [e[a][1] - e[a][0] for a in (0, 1)]
        f_w = [e_w[a][0] + u * (e_w[a][1] - e_w[a][0]) for a in (0, 1)]
        return f[0] + t * (f[1] - f[0]), [(f[1] - f[0]) / pitch[0], (f_u[0] + t * (f_u[1] - f_u[0])) / pitch[1],
                                          (f_w[0] + t * (f_w[1] - f_w[0])) / pitch[2]]

    def outside(self, coordinates, tolerance):
        """(axis index, side, excursion) of every axis that the coordinates leave by more than tolerance."""
        found = []
        for k, (axis, value) in enumerate(zip(self.axes, coordinates)):
            below, above = axis[0] - np.min(value), np.max(value) - axis[-1]
            if below > tolerance:
                found.append((k, "below", float(below)))
            if above > tolerance:
                found.append((k, "above", float(above)))
        return found


class ChargeFunction:
    """Charge of a capacitance that is linear between the points of a table, zero at the first point.

    Beyond the table the end capacitance holds.
    """

    def __init__(self, axis, capacitance, scale=1.0):
        self.axis = np.asarray(axis, dtype=float)
        self.c = np.asarray(capacitance, dtype=float) * scale
        self.pitch = float(self.axis[1] - self.axis[0])
        self.slope = np.append(np.diff(self.c) / self.pitch, 0.0)
        steps = self.pitch * (self.c[:-1] + self.c[1:]) / 2
        self.q = np.concatenate([[0.0], np.cumsum(steps)])
        self.last = len(self.axis) - 1

    def capacitance(self, v):
        return self(v)[1]

    def __call__(self, v):
        position = (v - self.axis[0]) / self.pitch
        index = np.minimum(np.maximum(position.astype(int), 0), self.last)
        u = v - self.axis[index]
        inside = np.minimum(np.maximum(u, 0.0), self.pitch)
        c = self.c[index] + self.slope[index] * inside
        return self.q[index] + (self.c[index] + c) / 2 * inside + c * (u - inside), c

    @classmethod
    def total(cls, functions, pitch, stop=None):
        """One charge function for capacitors in parallel, on a grid that holds every table point."""
        start = min(f.axis[0] for f in functions)
        stop = max([f.axis[-1] for f in functions] + ([stop] if stop is not None else []))
        axis = start + pitch * np.arange(round((stop - start) / pitch) + 1)
        for f in functions:
            ratio = f.pitch / pitch
            offset = (f.axis[0] - start) / pitch
            if abs(ratio - round(ratio)) > 1e-6 or abs(offset - round(offset)) > 1e-6:
                raise ArnicaError(f"a table pitch of {f.pitch:g} V does not fall on a grid of {pitch:g} V")
        return cls(axis, sum(f.capacitance(axis) for f in functions))

    @classmethod
    def combine(cls, parts, fixed=0.0):
        """Capacitors on one grid in parallel, each given as (function, scale), plus a fixed capacitance."""
        first = parts[0][0]
        for f, _ in parts[1:]:
            if f.axis is not first.axis and not np.array_equal(f.axis, first.axis):
                raise ArnicaError("capacitors combined by scale must share one grid")
        combined = cls.__new__(cls)
        combined.axis, combined.pitch, combined.last = first.axis, first.pitch, first.last
        combined.c = first.c * parts[0][1] + fixed
        combined.slope = first.slope * parts[0][1]
        combined.q = first.q * parts[0][1] + fixed * (first.axis - first.axis[0])
        for f, scale in parts[1:]:
            combined.c += scale * f.c
            combined.slope += scale * f.slope
            combined.q += scale * f.q
        return combined
