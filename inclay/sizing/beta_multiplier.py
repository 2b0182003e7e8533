# Beta-multiplier reference
import math

BOLTZMANN_OVER_Q = 8.617333262e-5


def _positive(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
        raise ValueError(f"{name}: {value!r} must be a positive number")


def _ratio(k):
    _positive("k", k)
    if k <= 1:
        raise ValueError(f"k: {k} must be above 1, or M22 is no wider than M11 and no current flows")


def thermal_voltage(temp):
    if not math.isfinite(temp) or temp <= -273.15:
        raise ValueError(f"temp: {temp} C is below absolute zero")
    return BOLTZMANN_OVER_Q * (temp + 273.15)


def iref_square_law(k, r, beta):
    """Iref = 2 (1 - 1/sqrt(K))^2 / (R^2 beta11), the low-noise OTA paper's equation (22), with beta11 in A/V^2."""
    _ratio(k)
    _positive("r", r)
    _positive("beta", beta)
    return 2 * (1 - 1 / math.sqrt(k)) ** 2 / (r * r * beta)


def r_square_law(iref, k, beta):
    """R that equation (22) needs for Iref."""
    _ratio(k)
    _positive("iref", iref)
    _positive("beta", beta)
    return math.sqrt(2 / (iref * beta)) * (1 - 1 / math.sqrt(k))


def r_closed_form(iref, beta):
    """R = 1/sqrt(2 beta11 Iref), the paper's equation (23). It equals equation (22) only at K = 4."""
    _positive("iref", iref)
    _positive("beta", beta)
    return 1 / math.sqrt(2 * beta * iref)


def iref_weak_inversion(k, r, n, temp):
    """Iref = n UT ln(K) / R with both nfets in weak inversion and saturation."""
    _ratio(k)
    _positive("r", r)
    if not (math.isfinite(n) and n >= 1):
        raise ValueError(f"n: {n} must be a slope factor of at least 1")
    return n * thermal_voltage(temp) * math.log(k) / r


def r_weak_inversion(iref, k, n, temp):
    _positive("iref", iref)
    return iref_weak_inversion(k, 1.0, n, temp) / iref
