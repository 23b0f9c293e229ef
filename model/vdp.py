"""Coupled van der Pol locked states.

Two differential cores, each a van der Pol oscillator i = -a v + b v^3 on a parallel tank
(g_l, c, w0), coupled through an admittance yc (Re(yc) = 1/Rc). The equations are those of
"New Formulation of the Equations Describing the Locked States of Two Van der Pol Oscillators
Coupled through a Broadband Network" (sections 2, 3.1, 3.2); the cubic of the differential pair
is that of "Theoretical Investigation of Injection-Locked Differential Oscillator" (section
"Nonlinear characteristic of the equivalent oscillator amplifying element").

Units: SI; w in rad/s, f in Hz, phases in degrees, phase = phase(core 2) - phase(core 1).
"""
import math

import numpy as np
from scipy.optimize import root

RESIDUAL_TOL = 1e-9     # converged: every scaled residual below this
STEP_REL = 1e-6         # finite-difference step of the slow-flow Jacobian


def _out(x):
    x = np.asarray(x, dtype=float)
    return float(x) if x.ndim == 0 else x


def lock_range_hz(g_c, c):
    """Half lock range Delta f_L = g_c / (2 pi c), g_c = Re(yc) = 1/Rc.

    Equation (2) with lambda0 * omega_a = 1 / (2 Rc C): f02 - f01 = Delta f_L sin(phase).
    """
    return g_c / (2.0 * math.pi * c)


def phase_deg(df0_hz, dfl_hz):
    """Locked phase asin(df0 / dfl) in degrees, equation (2); NaN outside the lock range.

    df0 = f02 - f01 (core 2 tuned higher leads: positive phase).
    """
    s = np.asarray(df0_hz, dtype=float) / dfl_hz
    with np.errstate(invalid="ignore"):
        p = np.where(np.abs(s) <= 1.0, np.degrees(np.arcsin(np.clip(s, -1.0, 1.0))), np.nan)
    return _out(p)


def df0_for_phase(phase_deg, dfl_hz):
    """Detuning f02 - f01 for a locked phase: dfl sin(phase), equation (2) inverted."""
    return _out(dfl_hz * np.sin(np.radians(np.asarray(phase_deg, dtype=float))))


def amplitude(a, b, g_l, g_c, phase_deg):
    """Locked amplitude, equation (15) with Rc = 1/g_c:

        A = sqrt(4/(3b) (a - g_l - g_c (1 - cos phase)))

    NaN where the bracket is negative (no oscillation). At phase 0 this is the free-running
    A0 = 2 sqrt((a - g_l) / (3b)).
    """
    br = a - g_l - g_c * (1.0 - np.cos(np.radians(np.asarray(phase_deg, dtype=float))))
    with np.errstate(invalid="ignore"):
        amp = np.where(br >= 0.0, np.sqrt(4.0 / (3.0 * b) * np.maximum(br, 0.0)), np.nan)
    return _out(amp)


def free_running_amplitude(a, b, g_l):
    """A0 = 2 sqrt((a - g_l) / (3b)); NaN when a <= g_l (the core does not start)."""
    return amplitude(a, b, g_l, 0.0, 0.0)


def core_residual(ak, aj, dphi_jk, w, w0k, a, b, g_lk, ck, yc):
    """E_k of one core, zero in a locked state (V_k = A_k e^{i phi_k}, dphi_jk = phi_j - phi_k):

        E_k = g_lk - a + (3/4) b A_k^2 + i 2 c_k (w - w0k) + yc (1 - (A_j/A_k) e^{i dphi_jk})

    tank admittance near w0k, describing function of the cubic, and the coupling current.
    """
    return (g_lk - a + 0.75 * b * ak * ak + 2j * ck * (w - w0k)
            + yc * (1.0 - (aj / ak) * np.exp(1j * dphi_jk)))


def slow_flow(x, w01, w02, a, b, g_l1, g_l2, c1, c2, yc):
    """Slow amplitude/phase dynamics d/dt (A1, A2, dphi), dphi = phi2 - phi1 in rad.

    Envelope of each tank: 2 c_k dV_k/dt = -E_k V_k, so dA_k/dt = -A_k Re(E_k) / (2 c_k) and
    dphi_k/dt = -Im(E_k) / (2 c_k); the common frequency w cancels in d(dphi)/dt.
    """
    a1, a2, dphi = x
    wm = 0.5 * (w01 + w02)
    e1 = core_residual(a1, a2, dphi, wm, w01, a, b, g_l1, c1, yc)
    e2 = core_residual(a2, a1, -dphi, wm, w02, a, b, g_l2, c2, yc)
    return np.array([-a1 * e1.real / (2.0 * c1),
                     -a2 * e2.real / (2.0 * c2),
                     -e2.imag / (2.0 * c2) + e1.imag / (2.0 * c1)])


def slow_flow_eigenvalues(x, *args):
    """Eigenvalues of the slow flow linearised at x (central differences)."""
    x = np.asarray(x, dtype=float)
    h = STEP_REL * np.array([x[0], x[1], 1.0])
    jac = np.empty((3, 3))
    for m in range(3):
        dx = np.zeros(3)
        dx[m] = h[m]
        jac[:, m] = (slow_flow(x + dx, *args) - slow_flow(x - dx, *args)) / (2.0 * h[m])
    return np.linalg.eigvals(jac)


def locked_state(w01, w02, a, b, g_l, c, yc, g_l2=None, c2=None, start=None):
    """Locked state (A1, A2, dphi_deg, w) of the two cores, or None.

    This is the paper's equation (16) (section 3.2) with Rc replaced by 1/yc, for a complex
    coupling admittance yc and per-core tanks (g_l, c for core 1; g_l2, c2 for core 2, equal to
    core 1's when None). For k = 1, 2 (j the other core) the four real equations are

        Re E_k = 0, Im E_k = 0,
        E_k = g_lk - a + (3/4) b A_k^2 + i 2 c_k (w - w0k) + yc (1 - (A_j/A_k) e^{i(phi_j - phi_k)})

    in A1, A2, dphi = phi2 - phi1 and w. For real yc and equal tanks they reduce to equation (16)
    and its solution to equations (2) and (15). scipy.optimize.root (MINPACK hybrd) starts from
    that closed form (w = (w01 + w02)/2) or from start = (A1, A2, dphi_deg, w).

    Stability: the slow amplitude/phase flow (slow_flow) is linearised at the solution; the
    state is returned only when all three eigenvalues have negative real parts, which rejects
    the |dphi| > 90 deg branch of real coupling. None also when the solver does not converge
    or an amplitude is not positive.
    """
    g_l2 = g_l if g_l2 is None else g_l2
    c2 = c if c2 is None else c2
    yc = complex(yc)
    g_ref = abs(yc) + 0.5 * (g_l + g_l2)          # residual scale (S)
    cm = 0.5 * (c + c2)
    w_ref = g_ref / (2.0 * cm)                     # frequency unknown's scale (rad/s)
    wm = 0.5 * (w01 + w02)

    if start is None:
        dwl = yc.real / cm                         # Delta omega_L = 1 / (Rc C)
        s = (w02 - w01) / dwl if dwl > 0 else 0.0
        ph0 = math.degrees(math.asin(min(max(s, -1.0), 1.0)))
        a_0 = amplitude(a, b, 0.5 * (g_l + g_l2), yc.real, ph0)
        if not np.isfinite(a_0):
            a_0 = free_running_amplitude(a, b, 0.5 * (g_l + g_l2))
        if not np.isfinite(a_0) or a_0 <= 0:
            return None
        start = (a_0, a_0, ph0, wm)
    x0 = np.array([start[0], start[1], math.radians(start[2]), (start[3] - wm) / w_ref])

    def equations(x):
        a1, a2, dphi, u = x
        if a1 <= 0 or a2 <= 0:
            return np.full(4, 1e3)                 # no amplitude: far from any root
        w = wm + u * w_ref
        e1 = core_residual(a1, a2, dphi, w, w01, a, b, g_l, c, yc) / g_ref
        e2 = core_residual(a2, a1, -dphi, w, w02, a, b, g_l2, c2, yc) / g_ref
        return np.array([e1.real, e1.imag, e2.real, e2.imag])

    sol = root(equations, x0, method="hybr", options={"xtol": 1e-13})
    a1, a2, dphi, u = sol.x
    if not (np.all(np.isfinite(sol.x)) and a1 > 0 and a2 > 0):
        return None
    if np.max(np.abs(equations(sol.x))) > RESIDUAL_TOL:
        return None
    eig = slow_flow_eigenvalues((a1, a2, dphi), w01, w02, a, b, g_l, g_l2, c, c2, yc)
    if np.max(eig.real) >= 0.0:
        return None
    dphi_deg = math.degrees(dphi)
    dphi_deg -= 360.0 * math.ceil((dphi_deg - 180.0) / 360.0)      # (-180, 180]
    return float(a1), float(a2), dphi_deg, float(wm + u * w_ref)
