"""Predictions for sizing"""

import math


class PredictionError(ValueError):
    """A prediction was asked for with an input that has no meaning."""


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise PredictionError(f"{name} = {value!r} must be a positive number")


def _not_negative(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise PredictionError(f"{name} = {value!r} must be a number of at least 0")


def pair_offset_sigma(mismatch, w_um, l_um, gm_id, m=1):
    """sigma(Vos) = sqrt(sigma(dVth)^2 + (sigma(dbeta/beta) / (gm/ID))^2), V, for a pair of equal devices"""
    _positive(gm_id=gm_id)
    vth, beta = mismatch.pair(w_um, l_um, m)
    return math.hypot(vth, beta / gm_id)


def mirror_ratio_sigma(mismatch, reference, output, gm_id):
    """sigma(dI/I) = sqrt((gm/ID)^2 (sVth_ref^2 + sVth_out^2) + sbeta_ref^2 + sbeta_out^2), as a fraction

    reference and output are (w_um, l_um, m) of the diode and of the output device.
    """
    _positive(gm_id=gm_id)
    vth = math.hypot(mismatch.vth_sigma(*reference), mismatch.vth_sigma(*output))
    beta = math.hypot(mismatch.beta_sigma(*reference), mismatch.beta_sigma(*output))
    return math.hypot(gm_id * vth, beta)


def regeneration_tau(c_load, gm_n, gm_p, gds_n, gds_p):
    """tau = C_load / (gm_n + gm_p - gds_n - gds_p), s, at the latch's metastable point

    gm and gds are those of one inverter's NMOS and PMOS. Each node is driven by the inverter whose
    input is the other node, C dva/dt = -(gm_n + gm_p) vb - (gds_n + gds_p) va, so for the difference
    va - vb the gm term drives and the gds term restores, and the output conductance slows the latch.
    """
    _positive(c_load=c_load, gm_n=gm_n, gm_p=gm_p)
    _not_negative(gds_n=gds_n, gds_p=gds_p)
    gain = gm_n + gm_p - gds_n - gds_p
    if not gain > 0:
        raise PredictionError(f"the latch does not regenerate: its output conductance "
                              f"({gds_n + gds_p:.3g} S) is at least its gm ({gm_n + gm_p:.3g} S)")
    return c_load / gain


def settling_tau(c_node, gm_load, gds):
    """tau = C_node / (gm_load + gds), s, of a node loaded by a diode-connected device

    gds is every output conductance on the node, the diode's own included, and it speeds the node.
    """
    _positive(c_node=c_node, gm_load=gm_load)
    _not_negative(gds=gds)
    return c_node / (gm_load + gds)


def residue(step, tau, time):
    """residue = step exp(-t / tau), what is left of a step after time t"""
    _positive(tau=tau)
    if not (isinstance(time, (int, float)) and math.isfinite(time) and time >= 0):
        raise PredictionError(f"time = {time!r} must be a number of at least 0")
    if not (isinstance(step, (int, float)) and math.isfinite(step)):
        raise PredictionError(f"step = {step!r} must be a number")
    return step * math.exp(-time / tau)
