# ------------------------------------------------------------------
# mismatch.py  Pelgrom mirror mismatch in two inversion forms
# ------------------------------------------------------------------

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# ------------------------------------------------------------------
# Handout worked example
# ------------------------------------------------------------------

# The handout prints areas about 1000 times too large, because both bracketed
# terms are carried in the wrong unit (16.4 and 0.4 um^2 for 0.0164 and
# 0.0004 um^2), so they are shown beside the recomputation and never used.
HANDOUT = {"avt": 4.0, "abeta": 2.0, "n": 1.2, "sigma": 5.0}
HANDOUT_PRINTED_AREA = {0.05: 13112.0, 1.0: 9373.0, 100.0: 923.0}


def thermal_voltage(temperature=300.0):
    """kT/q in volts."""
    if not temperature > 0:
        raise ValueError(f"temperature must be above 0 K, not {temperature}")
    return BOLTZMANN * temperature / CHARGE


# ------------------------------------------------------------------
# Inversion factors
# ------------------------------------------------------------------

def log_factor(inversion):
    """ln(1+i_f)/i_f of the EKV form."""
    _check_inversion(inversion)
    return math.log1p(inversion) / inversion


def simple_factor(inversion):
    """(2/(sqrt(1+i_f)+1))^2, the gm/ID form."""
    _check_inversion(inversion)
    return (2.0 / (math.sqrt(1.0 + inversion) + 1.0)) ** 2


FORMS = {"ekv": log_factor, "simple": simple_factor}


def _check_inversion(inversion):
    if not inversion > 0:
        raise ValueError(f"inversion level i_f must be above 0, not {inversion}")


# ------------------------------------------------------------------
# Pair sigma and least area
# ------------------------------------------------------------------

class RangeError(ValueError):
    """A result that overflows or underflows a float, at the i_f it was computed for."""

    def __init__(self, message, inversion):
        super().__init__(message)
        self.inversion = inversion


def _bracket(avt_mv_um, abeta_pct_um, slope, inversion, temperature, form):
    """(A_VT/(n U_T))^2 F(i_f) + A_beta^2, in um^2 as fractions."""
    if not avt_mv_um > 0:
        raise ValueError(f"A_VT must be above 0 mV um, not {avt_mv_um}")
    if not abeta_pct_um >= 0:
        raise ValueError(f"A_beta must be 0 % um or more, not {abeta_pct_um}")
    if not slope > 0:
        raise ValueError(f"slope factor n must be above 0, not {slope}")
    threshold = avt_mv_um * 1e-3 / (slope * thermal_voltage(temperature))
    beta = abeta_pct_um / 100.0
    return threshold ** 2 * FORMS[form](inversion) + beta ** 2


def pair_sigma(area_um2, avt_mv_um, abeta_pct_um, slope, inversion, temperature=300.0, form="ekv"):
    """sigma(dI/I) of a 1:1 pair in percent, for a gate area of each device."""
    if not area_um2 > 0:
        raise ValueError(f"gate area must be above 0 um^2, not {area_um2}")
    try:
        bracket = _bracket(avt_mv_um, abeta_pct_um, slope, inversion, temperature, form)
        sigma = 100.0 * math.sqrt(2.0 / area_um2 * bracket)
    except (OverflowError, ZeroDivisionError):
        sigma = math.nan
    return _in_range(sigma, "pair sigma", inversion)


def least_area(sigma_pct, avt_mv_um, abeta_pct_um, slope, inversion, temperature=300.0, form="ekv"):
    """Least gate area of each device, in um^2, for a pair sigma(dI/I) in percent."""
    if not sigma_pct > 0:
        raise ValueError(f"sigma must be above 0 %, not {sigma_pct}")
    try:
        bracket = _bracket(avt_mv_um, abeta_pct_um, slope, inversion, temperature, form)
        area = 2.0 / (sigma_pct / 100.0) ** 2 * bracket
    except (OverflowError, ZeroDivisionError):
        area = math.nan
    return _in_range(area, "least area", inversion)


def _in_range(value, name, inversion):
    # Extreme inputs overflow a square (OverflowError) or take it to 0 ahead
    # of a division, and either one is reported as a result out of range.
    if not (math.isfinite(value) and value > 0):
        raise RangeError(f"the {name} at i_f {inversion:g} is not a finite number above 0", inversion)
    return value


def is_handout_example(avt_mv_um, abeta_pct_um, slope, sigma_pct):
    given = {"avt": avt_mv_um, "abeta": abeta_pct_um, "n": slope, "sigma": sigma_pct}
    return all(math.isclose(given[key], value, rel_tol=1e-9) for key, value in HANDOUT.items())


def handout_printed(inversion):
    for level, area in HANDOUT_PRINTED_AREA.items():
        if math.isclose(level, inversion, rel_tol=1e-9):
            return area
    return None
