import math

BOLTZMANN = 1.380649e-23


def capacitance_from_step(charge, voltage_step):
    if voltage_step <= 0:
        raise ValueError(f"a positive charge step gave {voltage_step:g} V")
    return charge / voltage_step


def charge_ratio(c_s, c_b):
    return c_s / (c_s + c_b)


def transfer_fit(level_high, signal_high, level_low, signal_low):
    """Transfer ratio k and coupling from two reads of the line: signal = k * (level - ref) + coupling."""
    k = (signal_high - signal_low) / (level_high - level_low)
    coupling = 0.5 * (signal_high + signal_low - k * (level_high + level_low))
    return k, coupling


def bitline_signal(k, v_cell, v_ref, coupling):
    return k * (v_cell - v_ref) + coupling


def pelgrom_sigma(a_vt, width_um, length_um):
    """Sigma of the threshold difference of a pair, A in V um."""
    return math.sqrt(2.0) * a_vt / math.sqrt(width_um * length_um)


def compensated_sensitivity(c_n, c_s):
    return c_n / c_s + 1.0


def conventional_sensitivity(c_b, c_n, c_s):
    return (c_b + c_n) / c_s + 1.0


def stored_fraction(difference_change, threshold_change):
    """Change in the compensated pair difference per change in the drivers' threshold difference."""
    return difference_change / threshold_change


def compensated_offset(stored, sigma_vt):
    """Bitline-referred sigma: the part of the threshold difference that compensation leaves unstored."""
    return abs(1.0 - stored) * sigma_vt


def redistribution_offset(k, c_n, c_s, sigma_vt):
    """Bitline-referred sigma that charge redistribution alone leaves, after the paper's formula."""
    return k * compensated_sensitivity(c_n, c_s) * sigma_vt


def uncompensated_offset(k, c_b, c_n, c_s, sigma_vt):
    return k * conventional_sensitivity(c_b, c_n, c_s) * sigma_vt


def kt_over_c(temperature_c, capacitance):
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


def combined_sigma(offset, noise):
    return math.hypot(offset, noise)


def log10_tail(margin, sigma):
    """log10 of the Gaussian upper tail Q(margin / sigma)."""
    x = margin / sigma
    tail = 0.5 * math.erfc(x / math.sqrt(2.0))
    if tail > 1e-300:
        return math.log10(tail)
    # erfc underflows past about 37 sigma, so the asymptotic series takes over
    series = 1.0 - 1.0 / x ** 2 + 3.0 / x ** 4
    return (-0.5 * x * x - math.log(x * math.sqrt(2.0 * math.pi)) + math.log(series)) / math.log(10.0)
