# The assembled Jacobian of a periodic circuit against the change of its residual over a small step.
import numpy as np
import scipy.sparse as sparse

from arnica import pss


def linear_and_moved(circuit, x, step):
    """The Jacobian times the step, and the residual's change over the same step."""
    s, f = pss.residual(circuit, x)
    values, pattern = pss._jacobian(circuit, s)
    solver = pss.LinearSolver(circuit)
    solver._layout(pattern)
    matrix = sparse.csc_matrix((values, (solver.rows, solver.cols)), shape=(x.size, x.size))
    _, moved = pss.residual(circuit, x + step)
    return matrix @ step.ravel(), (moved - f).ravel()
