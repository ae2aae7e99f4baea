"""INVAL's read model: the split at sense enable and the failure rate of a bit.

One function an equation, in SI units (A, s, F, V). The plan's section "Model" (and
"Budgets", the split at sense enable) gives the equations; design review R6 the replica
term over the swing VDD - V_trip, R20 the latch-node split at iso's close.

    dV_se  = I_cell * t_se / C_bl                                   split_at_sense
    C_bl   = (C_1 C_2 - C_c^2) / (C_2 - C_c)                        split_capacitance
    t_se   = C_rbl (VDD - V_trip) / (k I_rep) + t_d2s - t_lead      sense_time
    dV     = dV_se - dV_iso                                         latch_split
    dV_iso = lag_share * dV_se                                      isolation_lag
    P_fail = P(dV(I_cell) < V_os),  I_cell ~ N(mu_I, sigma_I),  V_os ~ N(mu_os, sigma_os)
                                                                    read_failure
and for the spreads, Pelgrom's law and the sum of independent sensitivities:
    sigma_Vt = A_Vt / sqrt(W L)                                     pelgrom_sigma
    sigma_x  = sqrt(sum_i (dx/dVt_i sigma_Vt,i)^2)                  spread
"""

import math

# the kit's threshold mismatch (sg13g2_moslv_mismatch.lib: delvto), V m
A_VT_NMOS = 3.9e-3 * 1e-6
A_VT_PMOS = 2.2e-3 * 1e-6


def replica_time(c_rbl, vdd, v_trip, k, i_rep):
    """Time for k replica cells of mean current I_rep to draw rbl from VDD down to
    V_trip (plan "Model"; R6: the swing is VDD - V_trip, not V_trip)."""
    if k < 1 or i_rep <= 0 or c_rbl <= 0:
        raise ValueError("replica time: k, I_rep and C_rbl must be positive")
    if not 0 < v_trip < vdd:
        raise ValueError(f"replica time: V_trip {v_trip} V lies outside (0, VDD = {vdd} V)")
    return c_rbl * (vdd - v_trip) / (k * i_rep)


def sense_time(c_rbl, vdd, v_trip, k, i_rep, t_d2s, t_lead):
    """t_se = C_rbl (VDD - V_trip)/(k I_rep) + t_d2s - t_lead: how long the data cell
    draws its bitline (plan "Model"; "Budgets": t_d2s the fixed path after the
    detector's trip, t_lead how far rwl leads the data word line)."""
    return replica_time(c_rbl, vdd, v_trip, k, i_rep) + t_d2s - t_lead


def split_capacitance(c_read, c_high, c_couple):
    """C_bl as the split sees it: the read line's load with the high line left floating,
    as it is in a read (precharge off). c_read and c_high are each line's load with the
    other held, c_couple the capacitance between them: the high line follows the read
    line by c_couple / c_high, so the split grows as I t (c_high - c_couple) /
    (c_read c_high - c_couple^2); for equal lines that is I t / (C + C_c)."""
    if not 0 <= c_couple < min(c_read, c_high):
        raise ValueError("split capacitance: the coupling must lie below each line's load")
    return (c_read * c_high - c_couple ** 2) / (c_high - c_couple)


def split_at_sense(i_cell, t_se, c_bl):
    """dV_se = I_cell t_se / C_bl: the bitline split at sense enable (plan "Model").
    Linear while the split stays under about 0.15 VDD, where the access device is in
    saturation."""
    if c_bl <= 0:
        raise ValueError("split: C_bl must be positive")
    return i_cell * t_se / c_bl


def isolation_lag(dv_se, lag_share):
    """dV_iso: what the latch nodes still lack of the bitline split when iso closes
    (R20). q follows bl through the isolation device, so the lag follows the bitline's
    slope I_cell/C_bl and, at a given timing, is a fixed share of the split (the share
    from a block run of the amplifier at the read's timing, model/blocks.py)."""
    if not 0 <= lag_share < 1:
        raise ValueError(f"isolation lag: a share of {lag_share} of the split")
    return lag_share * dv_se


def latch_split(dv_se, dv_iso):
    """dV = dV_se - dV_iso: the split that the latch resolves (R20)."""
    return dv_se - dv_iso


def gaussian_tail(z):
    """P(X > z) for a standard normal X: 0.5 erfc(z / sqrt 2), accurate far into the
    tail (no 1 - Phi cancellation)."""
    return 0.5 * math.erfc(z / math.sqrt(2.0))


def pelgrom_sigma(a_vt, w, l):
    """sigma_Vt = A_Vt / sqrt(W L), W the device's whole width (every finger)."""
    if w <= 0 or l <= 0:
        raise ValueError("Pelgrom: W and L must be positive")
    return a_vt / math.sqrt(w * l)


def spread(sensitivities, sigmas):
    """sigma of a figure from independent device thresholds: the root sum of squares
    of (d figure / d Vt_i) sigma_Vt,i."""
    if len(sensitivities) != len(sigmas):
        raise ValueError("spread: one sigma a sensitivity")
    return math.sqrt(sum((s * g) ** 2 for s, g in zip(sensitivities, sigmas)))


def read_failure(gain, mu_i, sigma_i, mu_os, sigma_os):
    """P_fail = P(dV(I_cell) < V_os) for dV = gain * I_cell, I_cell ~ N(mu_i, sigma_i) and
    V_os ~ N(mu_os, sigma_os) independent (plan "Model"): dV - V_os is normal, so the
    probability is one Gaussian tail. V_os here is signed against the data value read
    (see offset_against)."""
    s = math.hypot(gain * sigma_i, sigma_os)
    margin = gain * mu_i - mu_os
    if s == 0:
        return 0.0 if margin > 0 else 1.0
    return gaussian_tail(margin / s)


def offset_against(mu_os, bit):
    """The mean offset as it works against a read of `bit`. The offset is the split
    bl - blb above which the amplifier reads 1: a read of 1 (bl high) needs its split
    above mu_os, a read of 0 (blb high) needs blb - bl above -mu_os."""
    if bit not in (0, 1):
        raise ValueError("a data value is 0 or 1")
    return mu_os if bit == 1 else -mu_os


def worst(values):
    """The larger of the two data values' figures, and which one it is: (value, bit)."""
    if len(values) != 2:
        raise ValueError("worst: one figure for each data value")
    return (values[0], 0) if values[0] >= values[1] else (values[1], 1)


def split_error_pct(model, transistors):
    """|model - transistors| / transistors * 100 (row model_split_agreement)."""
    if transistors <= 0:
        raise ValueError("split error: the transistors' split must be positive")
    return abs(model - transistors) / transistors * 100.0
