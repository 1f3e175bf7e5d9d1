# ------------------------------------------------------------------------------
# loop.py  loop gain and phase margin from two injections
# ------------------------------------------------------------------------------

import numpy as np


class LoopError(RuntimeError):
    pass


def loop_gain(v_load, i_probe):
    """Loop gain from a series voltage and a shunt current injection.

    v_load is the load-side voltage with 1 V in series (no current), and
    i_probe the current from the driver side into the load side with 1 A
    into the load side (no voltage). Both are complex vectors. The driver
    is taken as unilateral: v_x = -A v_y + Z_o i_x and v_y = Z_L i_y.
    """
    v_load = np.asarray(v_load, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if v_load.shape != i_probe.shape or v_load.ndim != 1:
        raise LoopError("the two injections need vectors of one length")
    if not (np.all(np.isfinite(v_load)) and np.all(np.isfinite(i_probe))):
        raise LoopError("non-finite value in an injection")
    return -(v_load + i_probe) / (1 + v_load + i_probe)


def blackman_gain(z_closed, z_killed):
    """Loop gain from the impedance at a node with the loop closed and with
    the amplifier's output held, T = Zkilled / Zclosed - 1.

    Holding the output gives the loop gain exactly where the output drives
    only a gate; the gate's own capacitance to the node is the error.
    """
    z_closed = np.asarray(z_closed, dtype=complex)
    z_killed = np.asarray(z_killed, dtype=complex)
    if z_closed.shape != z_killed.shape or z_closed.ndim != 1:
        raise LoopError("the two impedances need vectors of one length")
    if not (np.all(np.isfinite(z_closed)) and np.all(np.isfinite(z_killed))):
        raise LoopError("non-finite value in an impedance")
    if np.any(z_closed == 0):
        raise LoopError("zero closed-loop impedance")
    return z_killed / z_closed - 1


def follower_gain(h):
    """Loop gain of a unity follower from its closed-loop transfer H from the
    reference input to the output, T = H / (1 - H).

    The amplifier is taken as v_out = A (v_ref - v_out), so T = A.
    """
    h = np.asarray(h, dtype=complex)
    if h.ndim != 1:
        raise LoopError("the transfer needs one vector")
    if not np.all(np.isfinite(h)):
        raise LoopError("non-finite value in the transfer")
    if np.any(h == 1):
        raise LoopError("a transfer of exactly one gives no loop gain")
    return h / (1 - h)


def phase_margin(frequency, gain):
    """Phase margin and unity-gain frequency of a loop gain vector.

    The gain must start above one, with the phase of negative feedback,
    and fall through one. The first crossing is taken.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or len(frequency) < 3:
        raise LoopError("frequency and gain need vectors of one length")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies must rise")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at the first frequency is not above one")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise LoopError("loop gain never falls to one")
    k = below[0]

    # interpolate on log frequency and log magnitude
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = (0 - y0) / (y1 - y0)
    unity = float(np.exp(x0 + share * (x1 - x0)))
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > np.pi / 2:
        raise LoopError("loop gain at the first frequency is not that of negative feedback")
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180 + np.degrees(crossing)), unity
