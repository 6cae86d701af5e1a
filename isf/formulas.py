# ======================================================================================================================
# formulas.py  Piecewise tail-capacitor ISFs of the cross-coupled pair
# ======================================================================================================================
# The ISFs of section 2 of "Effect of Tail Capacitor on Phase Noise in LC Cross-connected Oscillators: An
# Analytical Investigation" (Ebrahimi, Mos'hafi, Firouzkouhi), evaluated on the simulated cycle.
#
# Frame. Every function takes phi as the phase of the difference voltage v(OUTP) - v(OUTN) = A sin(phi), M1 being
# the device whose drain is OUTP and whose gate is OUTN, and g1, g2 the source-side conductances (gm + gmb) of M1
# and M2 at phi. The paper's zones are read by which device conducts, so no phase origin of the paper is needed:
# zone 2 is M1 alone, zone 4 is M2 alone, zones 1 and 3 are both. Gamma_Rt is the ISF of a charge into M1's drain
# in this frame, cos(phi)/N with N = 2 for the differential tank; the paper's own frame puts M1's conduction
# round pi/2, where its printed cos(phi)/N has the opposite sign.
#
# Every Gamma here is normalised to q_max = C A of the differential tank, so a charge across the tank has the
# ideal tank's ISF cos(phi), and a charge into one side half of it.
import math

import numpy as np

N_DIFF       = 2        # the paper's N for a differential oscillator (its eq. 13)
ON_FRACTION  = 0.02     # a device conducts while its conductance exceeds this share of the pair's


class FormulaError(ValueError):
    """Inputs that can't give a formula ISF."""


def _arrays(phi, *values):
    phi = np.asarray(phi, dtype=float)
    out = [phi]
    for v in values:
        v = np.broadcast_to(np.asarray(v, dtype=float), phi.shape)
        if not np.all(np.isfinite(v)):
            raise FormulaError("an input is not finite")
        out.append(v)
    if not np.all(np.isfinite(phi)):
        raise FormulaError("a phase is not finite")
    return out


def _check(alpha, r_t, c_ratio):
    if not (0.0 <= alpha <= 1.0):
        raise FormulaError(f"alpha {alpha} outside 0..1")
    if not (r_t >= 0 and c_ratio >= 0 and math.isfinite(r_t) and math.isfinite(c_ratio)):
        raise FormulaError(f"R_t {r_t} and C1/C_T {c_ratio} must be finite and not negative")


# ====================================================================================================================
# Tank, zones, conduction angle
# ====================================================================================================================
def gamma_tank(phi):
    """Charge across the tank, the ideal tank's ISF (section 2, eq. 13 with both sides)."""
    return np.cos(np.asarray(phi, dtype=float))


def gamma_rt(phi):
    """Charge into one side (M1's drain), eq. 13: cos(phi) / N."""
    return np.cos(np.asarray(phi, dtype=float)) / N_DIFF


def zones(g1, g2, fraction=ON_FRACTION):
    """0 where both devices conduct (zones 1 and 3), 1 where M1 alone (zone 2), 2 where M2 alone (zone 4)."""
    g1, g2 = np.asarray(g1, dtype=float), np.asarray(g2, dtype=float)
    if g1.shape != g2.shape or np.any(g1 < 0) or np.any(g2 < 0) or np.any(g1 + g2 <= 0):
        raise FormulaError("conductances must be one a phase, not negative and not both zero")
    total = g1 + g2
    z = np.zeros(g1.shape, dtype=int)
    z[g2 <= fraction * total] = 1
    z[g1 <= fraction * total] = 2
    return z


def half_conduction_angle(g1, g2, fraction=ON_FRACTION):
    """Phi, from the share of the cycle in which both devices conduct (2 Phi twice a cycle), on a uniform grid."""
    both = zones(g1, g2, fraction) == 0
    return float(math.pi / 2 * both.mean())


def square_law(phi, beta, amplitude, big_phi):
    """Eqs. 6 to 12 in this frame: conductances and currents of M1 and M2 of a square-law pair on a tail current
    2 I_B = 2 beta A^2 sin^2(Phi), A the single-ended amplitude. Returns g1, g2, i1, i2."""
    phi = np.asarray(phi, dtype=float)
    if not (beta > 0 and amplitude > 0 and 0 < big_phi < math.pi / 2):
        raise FormulaError("square law needs beta, A > 0 and 0 < Phi < pi/2")
    s, s_big = np.sin(phi), math.sin(big_phi)
    i_b = beta * amplitude ** 2 * s_big ** 2
    both = np.abs(s) < s_big
    v_s = amplitude * np.sqrt(np.clip(2 * s_big ** 2 - s ** 2, 0.0, None))
    # M1's gate is OUTN, at -A sin(phi)
    g1 = np.where(both, beta * (-amplitude * s + v_s), np.where(s < 0, 2 * beta * amplitude * s_big, 0.0))
    g2 = np.where(both, beta * (amplitude * s + v_s), np.where(s > 0, 2 * beta * amplitude * s_big, 0.0))
    i1 = np.where(both, beta / 2 * (-amplitude * s + v_s) ** 2, np.where(s < 0, 2 * i_b, 0.0))
    i2 = np.where(both, beta / 2 * (amplitude * s + v_s) ** 2, np.where(s > 0, 2 * i_b, 0.0))
    return g1, g2, i1, i2


def tank_conductance(phi, i_d, amplitude):
    """Differential loss conductance that the pair's current holds up in steady state: the in-phase fundamental
    of the current it drives across the tank, over the amplitude, on a uniform grid of phi."""
    phi, i_d = _arrays(phi, i_d)
    if not amplitude > 0 or len(phi) < 8:
        raise FormulaError("tank conductance needs a positive amplitude and eight or more points")
    return float(2 * np.mean(i_d * np.sin(phi)) / amplitude)


# ====================================================================================================================
# Medium tail capacitor: section 2.1
# ====================================================================================================================
def gamma_pair(phi, g1, g2, alpha, r_t, c_ratio):
    """M1's drain current ISF, eq. 33 (section 2.1.1). r_t is the tank's single-ended resistance, c_ratio C1/C_T."""
    _check(alpha, r_t, c_ratio)
    phi, g1, g2 = _arrays(phi, g1, g2)
    z = zones(g1, g2)
    k = r_t * c_ratio
    both = (g1 - g2) * (alpha - 1) * k + ((1 + alpha) * g2 + (1 - alpha) * g1) / (g1 + g2)
    m1_alone = (1 - g1 * k) * (1 - alpha)
    factor = np.select([z == 0, z == 1], [both, m1_alone], 0.0)
    return factor * gamma_rt(phi)


def gamma_tail(phi, g1, g2, alpha, r_t, c_ratio):
    """Tail current ISF, eq. 46 (section 2.1.2)."""
    _check(alpha, r_t, c_ratio)
    phi, g1, g2 = _arrays(phi, g1, g2)
    z = zones(g1, g2)
    k = r_t * c_ratio
    both = (g1 - g2) * (alpha / (g1 + g2) + k * (1 - alpha))
    m1_alone = alpha + g1 * k * (1 - alpha)
    m2_alone = -(alpha + g2 * k * (1 - alpha))
    factor = np.select([z == 0, z == 1], [both, m1_alone], m2_alone)
    return factor * gamma_rt(phi)


# ====================================================================================================================
# Large tail capacitor: section 2.2, alpha = 0
# ====================================================================================================================
# Eq. 33 and eq. 46 at alpha = 0, written out. The printed eq. 47 agrees. The printed fourth zone of eq. 48
# repeats the first, (g1 - g2) R_t C1/C_T, an extraction error: eq. 46's fourth zone at alpha = 0 is
# -g2 R_t C1/C_T.
def gamma_pair_large(phi, g1, g2, r_t, c_ratio):
    phi, g1, g2 = _arrays(phi, g1, g2)
    z = zones(g1, g2)
    k = r_t * c_ratio
    factor = np.select([z == 0, z == 1], [1 - (g1 - g2) * k, 1 - g1 * k], 0.0)
    return factor * gamma_rt(phi)


def gamma_tail_large(phi, g1, g2, r_t, c_ratio):
    phi, g1, g2 = _arrays(phi, g1, g2)
    z = zones(g1, g2)
    k = r_t * c_ratio
    factor = np.select([z == 0, z == 1], [(g1 - g2) * k, g1 * k], -g2 * k)
    return factor * gamma_rt(phi)


# ====================================================================================================================
# Small tail capacitor: section 2.3, alpha = 1
# ====================================================================================================================
# Eq. 33 and eq. 46 at alpha = 1 give the pair and tail ISFs of "A Study of Phase Noise in Colpitts and LC-Tank
# CMOS Oscillators" (Andreani, Wang, Vandi, Fard, its LC-tank oscillator section). The printed eq. 49 agrees. The
# printed eq. 50 lost its Gamma_Rt factors and the sign of its second zone; from eq. 46 the tail ISF is
# (g1 - g2) / (g1 + g2) Gamma_Rt in every zone, +Gamma_Rt where M1 conducts alone and -Gamma_Rt where M2 does.
def gamma_pair_small(phi, g1, g2):
    phi, g1, g2 = _arrays(phi, g1, g2)
    z = zones(g1, g2)
    factor = np.where(z == 0, 2 * g2 / (g1 + g2), 0.0)
    return factor * gamma_rt(phi)


def gamma_tail_small(phi, g1, g2):
    phi, g1, g2 = _arrays(phi, g1, g2)
    z = zones(g1, g2)
    factor = np.select([z == 0, z == 1], [(g1 - g2) / (g1 + g2), 1.0], -1.0)
    return factor * gamma_rt(phi)
