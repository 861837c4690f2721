import numpy as np
from numba import njit


@njit(cache=True, error_model="numpy")
def _lu(a, pivots):
    """LU factorisation of a small square matrix in place, with partial pivoting; False if singular."""
    n = a.shape[0]
    for j in range(n):
        best = j
        for i in range(j + 1, n):
            if abs(a[i, j]) > abs(a[best, j]):
                best = i
        pivots[j] = best
        if a[best, j] == 0.0:
            return False
        if best != j:
            for col in range(n):
                a[j, col], a[best, col] = a[best, col], a[j, col]
        for i in range(j + 1, n):
            a[i, j] /= a[j, j]
            for col in range(j + 1, n):
                a[i, col] -= a[i, j] * a[j, col]
    return True


@njit(cache=True, error_model="numpy")
def _lu_solve(a, pivots, b):
    """Solve in place for the columns of b with a factorisation from _lu."""
    n, width = a.shape[0], b.shape[1]
    for j in range(n):
        p = pivots[j]
        if p != j:
            for col in range(width):
                b[j, col], b[p, col] = b[p, col], b[j, col]
    for i in range(n):
        for j in range(i):
            factor = a[i, j]
            for col in range(width):
                b[i, col] -= factor * b[j, col]
    for i in range(n - 1, -1, -1):
        for j in range(i + 1, n):
            factor = a[i, j]
            for col in range(width):
                b[i, col] -= factor * b[j, col]
        scale = 1.0 / a[i, i]
        for col in range(width):
            b[i, col] *= scale


@njit(cache=True, error_model="numpy")
def factor(blocks):
    """Factor a block system that is lower triangular with two sub-diagonals and wraps round.

    Row k reads D_k z_k + A1_k z_(k-1) + A2_k z_(k-2) = r_k, indices taken round the period, with the
    blocks (D, A1, A2) in blocks[k]. The last two blocks of unknowns are carried through the forward
    sweep as parameters w, so that z_k = p_k + Q_k w, and the wrap closes on a system of twice the
    block size. Returns the diagonal factors, the sweep's Q and the closing system's factors.
    """
    m, size = blocks.shape[0], blocks.shape[2]
    wide = 2 * size
    diagonal = blocks[:, 0].copy()
    pivots = np.zeros((m, size), dtype=np.int64)
    sweep = np.zeros((m, size, wide))
    for k in range(m):
        if not _lu(diagonal[k], pivots[k]):
            return diagonal, pivots, sweep, np.zeros((wide, wide)), np.zeros(wide, dtype=np.int64), False
        right = sweep[k]
        for lag in range(1, 3):
            j = k - lag
            if j >= 0:
                for i in range(size):
                    for t in range(size):
                        a = blocks[k, lag, i, t]
                        if a != 0.0:
                            for col in range(wide):
                                right[i, col] -= a * sweep[j, t, col]
            else:
                # before the first block the unknowns are the parameters themselves
                offset = (j + 2) * size
                for i in range(size):
                    for t in range(size):
                        right[i, offset + t] -= blocks[k, lag, i, t]
        _lu_solve(diagonal[k], pivots[k], right)
    closing = np.eye(2 * size)
    closing[:size] -= sweep[m - 2]
    closing[size:] -= sweep[m - 1]
    closing_pivots = np.zeros(2 * size, dtype=np.int64)
    ok = _lu(closing, closing_pivots)
    return diagonal, pivots, sweep, closing, closing_pivots, ok


@njit(cache=True, error_model="numpy")
def solve(blocks, diagonal, pivots, sweep, closing, closing_pivots, rhs):
    """Solve the system of factor() for one right-hand side, shaped as the blocks of unknowns."""
    m, size = blocks.shape[0], blocks.shape[2]
    particular = np.zeros((m, size, 1))
    for k in range(m):
        right = rhs[k].copy().reshape(size, 1)
        for lag in (1, 2):
            j = k - lag
            if j >= 0:
                for i in range(size):
                    total = 0.0
                    for t in range(size):
                        total += blocks[k, lag, i, t] * particular[j, t, 0]
                    right[i, 0] -= total
        _lu_solve(diagonal[k], pivots[k], right)
        particular[k] = right
    tail = np.zeros((2 * size, 1))
    tail[:size] = particular[m - 2]
    tail[size:] = particular[m - 1]
    _lu_solve(closing, closing_pivots, tail)
    out = np.empty((m, size))
    for k in range(m):
        for i in range(size):
            total = particular[k, i, 0]
            for col in range(2 * size):
                total += sweep[k, i, col] * tail[col, 0]
            out[k, i] = total
    return out
