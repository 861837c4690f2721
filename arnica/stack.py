import numpy as np
from numba import njit

from arnica.interp import GridFunction

# rows of the stack's nodes in the kernel's outputs: the switch's drain, the cascode's source, the
# drain, the cascode gate and the switch's source. With no wiring between them, the two sides of
# node x share one row of the circuit and the switch's source is ground.
XS, XC, D, CG, S = 0, 1, 2, 3, 4
NODES = 5


@njit(cache=True, error_model="numpy")
def _cell(position, last):
    index = min(max(int(position), 0), last)
    return index, position - index


@njit(cache=True, error_model="numpy")
def _table2(values, start, pitch, last, a, b):
    """Bilinear interpolation with its gradient, the edge cells extended beyond the grid."""
    i, t = _cell((a - start[0]) / pitch[0], last[0])
    j, u = _cell((b - start[1]) / pitch[1], last[1])
    v00, v01 = values[i, j], values[i, j + 1]
    v10, v11 = values[i + 1, j], values[i + 1, j + 1]
    low = v00 + u * (v01 - v00)
    high = v10 + u * (v11 - v10)
    by_b = ((1 - t) * (v01 - v00) + t * (v11 - v10)) / pitch[1]
    return low + t * (high - low), (high - low) / pitch[0], by_b


@njit(cache=True, error_model="numpy")
def _face(values, i, j, k, u, w):
    """Bilinear interpolation on the plane of the first index i, with its slopes along u and w."""
    v00, v01 = values[i, j, k], values[i, j, k + 1]
    v10, v11 = values[i, j + 1, k], values[i, j + 1, k + 1]
    low = v00 + w * (v01 - v00)
    high = v10 + w * (v11 - v10)
    return low + u * (high - low), high - low, (v01 - v00) + u * ((v11 - v10) - (v01 - v00))


@njit(cache=True, error_model="numpy")
def _table3(values, start, pitch, last, a, b, c):
    """Trilinear interpolation with its gradient, the edge cells extended beyond the grid."""
    i, t = _cell((a - start[0]) / pitch[0], last[0])
    j, u = _cell((b - start[1]) / pitch[1], last[1])
    k, w = _cell((c - start[2]) / pitch[2], last[2])
    near, near_u, near_w = _face(values, i, j, k, u, w)
    far, far_u, far_w = _face(values, i + 1, j, k, u, w)
    return (near + t * (far - near), (far - near) / pitch[0], (near_u + t * (far_u - near_u)) / pitch[1],
            (near_w + t * (far_w - near_w)) / pitch[2])


@njit(cache=True, error_model="numpy")
def _pair(q, c, k, plus, minus, charge, cap):
    """Add a capacitor's charge and capacitance between two rows, or from one row to ground."""
    q[k, plus] += charge
    c[k, plus, plus] += cap
    if minus >= 0:
        q[k, minus] -= charge
        c[k, minus, minus] += cap
        c[k, plus, minus] -= cap
        c[k, minus, plus] -= cap


@njit(cache=True, error_model="numpy")
def _charge(start, pitch, last, c, slope, q, part, v):
    """Charge and capacitance of a capacitor that is linear between table points; the ends hold beyond."""
    index = min(max(int((v - start[part]) / pitch[part]), 0), last[part])
    u = v - (start[part] + index * pitch[part])
    inside = min(max(u, 0.0), pitch[part])
    here = c[part, index] + slope[part, index] * inside
    return q[part, index] + (c[part, index] + here) / 2 * inside + here * (u - inside), here


@njit(cache=True, error_model="numpy")
def stack_kernel(xs, xc, d, cg, s, gate, lv, lv_start, lv_pitch, lv_last, hv, hv_start, hv_pitch, hv_last,
                 w_switch, w_cascode, charge_start, charge_pitch, charge_last, charge_c, charge_slope, charge_q,
                 rows, f_out, q_out, g_out, c_out):
    """Channel currents, charges and their slopes of a switch under a cascode at every time point.

    Rows and columns are the switch's drain, the cascode's source, the drain, the cascode gate and
    the switch's source. The charges are those of the switch's drain to ground, the cascode's
    source to ground, the drain to ground, the gate to the cascode's source and the gate to the
    drain, in that order. They are added to the circuit's arrays at rows; a row of -1 is a node
    held fixed, and two kernel nodes may share a row.
    """
    n = xs.size
    f = np.zeros((n, NODES))
    q = np.zeros((n, NODES))
    g = np.zeros((n, NODES, NODES))
    c = np.zeros((n, NODES, NODES))
    for k in range(n):
        vxs, vxc, vd, vg, vs, vsw = xs[k], xc[k], d[k], cg[k], s[k], gate[k]

        # switch from its drain to its source, the lower of the two acting as its source; a gate
        # below that is read as 0 V of drive, where the switch is off
        if vxs >= vs:
            drive = vsw - vs
            i, by_gs, by_ds = _table2(lv, lv_start, lv_pitch, lv_last, max(drive, 0.0), vxs - vs)
            if drive < 0:
                by_gs = 0.0
            f[k, XS] += w_switch * i
            f[k, S] -= w_switch * i
            g[k, XS, XS] += w_switch * by_ds
            g[k, XS, S] -= w_switch * (by_gs + by_ds)
            g[k, S, XS] -= w_switch * by_ds
            g[k, S, S] += w_switch * (by_gs + by_ds)
        else:
            drive = vsw - vxs
            i, by_gs, by_ds = _table2(lv, lv_start, lv_pitch, lv_last, max(drive, 0.0), vs - vxs)
            if drive < 0:
                by_gs = 0.0
            f[k, XS] -= w_switch * i
            f[k, S] += w_switch * i
            g[k, XS, XS] += w_switch * (by_gs + by_ds)
            g[k, XS, S] -= w_switch * by_ds
            g[k, S, XS] -= w_switch * (by_gs + by_ds)
            g[k, S, S] += w_switch * by_ds

        # cascode from the drain to its source, the lower of the two acting as its source
        if vd >= vxc:
            i, by_gs, by_ds, by_sb = _table3(hv, hv_start, hv_pitch, hv_last, vg - vxc, vd - vxc, vxc)
            sign, by_drain, by_source = 1.0, by_ds, -by_gs - by_ds + by_sb
        else:
            i, by_gs, by_ds, by_sb = _table3(hv, hv_start, hv_pitch, hv_last, vg - vd, vxc - vd, vd)
            sign, by_drain, by_source = -1.0, -by_gs - by_ds + by_sb, by_ds
        current = sign * w_cascode * i
        f[k, D] += current
        f[k, XC] -= current
        scale = sign * w_cascode
        g[k, D, D] += scale * by_drain
        g[k, D, CG] += scale * by_gs
        g[k, D, XC] += scale * by_source
        g[k, XC, D] -= scale * by_drain
        g[k, XC, CG] -= scale * by_gs
        g[k, XC, XC] -= scale * by_source

        # charges of the switch's drain, the cascode's source and the drain to ground, and of the gate
        # to the cascode's source and to the drain
        for part in range(5):
            if part == 0:
                plus, minus, v = XS, -1, vxs
            elif part == 1:
                plus, minus, v = XC, -1, vxc
            elif part == 2:
                plus, minus, v = D, -1, vd
            elif part == 3:
                plus, minus, v = CG, XC, vg - vxc
            else:
                plus, minus, v = CG, D, vg - vd
            charge, cap = _charge(charge_start, charge_pitch, charge_last, charge_c, charge_slope, charge_q, part, v)
            _pair(q, c, k, plus, minus, charge, cap)

        for a in range(NODES):
            if rows[a] < 0:
                continue
            f_out[k, rows[a]] += f[k, a]
            q_out[k, rows[a]] += q[k, a]
            for b in range(NODES):
                if rows[b] >= 0:
                    g_out[k, rows[a], rows[b]] += g[k, a, b]
                    c_out[k, rows[a], rows[b]] += c[k, a, b]


class CascodeStack:
    """A switch under a cascode, with the stack's capacitances, stamped by one compiled kernel.

    lv and hv are the GridFunctions of the two devices' currents per um; the charges are five
    ChargeFunctions on one grid each: the switch's drain to ground, the cascode's source to ground,
    the drain to ground, the gate to the cascode's source and the gate to the drain. The nodes are
    named in the kernel's order (switch drain, cascode source, drain, cascode gate, switch source).
    """

    def __init__(self, nodes, switch_gate, w_switch, w_cascode, lv, hv, charges):
        if len(nodes) != NODES or len(charges) != NODES:
            raise ValueError(f"the stack takes {NODES} nodes and {NODES} charges")
        self.nodes = tuple(nodes)
        self.switch_gate = switch_gate
        self.w_switch, self.w_cascode = float(w_switch), float(w_cascode)
        self.tables = [self._grid(lv), self._grid(hv)]
        length = max(f.c.size for f in charges)
        arrays = np.zeros((3, len(charges), length))
        for k, f in enumerate(charges):
            arrays[0, k, :f.c.size], arrays[1, k, :f.c.size], arrays[2, k, :f.c.size] = f.c, f.slope, f.q
        self.charges = (np.array([f.axis[0] for f in charges]), np.array([f.pitch for f in charges]),
                        np.array([f.last for f in charges]), *arrays)

    @staticmethod
    def _grid(table: GridFunction):
        return (table.values, np.array(table.start), np.array(table.pitch), np.array(table.last))

    def attach(self, circuit):
        self.circuit = circuit
        self.rows = np.array([-1 if circuit.node(node) is None else circuit.unknowns[node] for node in self.nodes])

    def stamp(self, x, s):
        voltage = self.circuit.voltage
        stack_kernel(*(np.ascontiguousarray(voltage(x, node)) for node in self.nodes),
                     np.ascontiguousarray(voltage(x, self.switch_gate)), *self.tables[0], *self.tables[1],
                     self.w_switch, self.w_cascode, *self.charges, self.rows, s.f, s.q, s.g, s.c)
