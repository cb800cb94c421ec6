import numpy as np

BOLTZMANN = 1.380649e-23


def split_flicker(density_low, density_high, f_low, f_high):
    """White level A and flicker coefficient B of S(f) = A + B/f from two power densities."""
    density_low = np.asarray(density_low, dtype=float)
    density_high = np.asarray(density_high, dtype=float)
    flicker = np.maximum((density_low - density_high) / (1 / f_low - 1 / f_high), 0.0)
    white = np.maximum(density_high - flicker / f_high, 0.0)
    return white, flicker


def noise_classes(p, t, pt):
    """Stage 2's noise classes from the hold currents at n2p (p), t2 (t) and their sum (pt).

    The input device between n2p and t2 is the only one in both holds, with opposite signs, so it
    drops out of the sum. The other input device is this one half a period later, which needs an
    even number of equally spaced points.
    """
    pair = np.maximum((p + t - pt) / 2, 0)
    other = np.roll(pair, -(len(pair) // 2))
    return {"load": np.maximum(p - pair, 0), "pair": pair, "tail": np.maximum(t - pair - other, 0)}


def ring_rates(sensitivity, white, flicker, weights):
    """Free-running phase-noise rates of a set of noise classes sampled through the cycle.

    For each class, sensitivity is its effective ISF in rad/C and white (A^2/Hz) and flicker
    (A^2, S = B/f) its cyclostationary current density, all at the same equally spaced phases.
    White noise reaches the phase through the mean square of the effective ISF and flicker through
    its mean, squared: S_phi(f) = (white_rate + flicker_rate/f) / (2 pi f)^2. weights counts
    the copies of each class in the ring.
    """
    white_rate = 0.0
    flicker_rate = 0.0
    for name in sensitivity:
        gamma = np.asarray(sensitivity[name], dtype=float)
        white_rate += weights[name] * np.mean(gamma ** 2 * white[name])
        flicker_rate += weights[name] * np.mean(gamma * np.sqrt(flicker[name])) ** 2
    return white_rate, flicker_rate


def free_running_psd(f, white_rate, flicker_rate):
    f = np.asarray(f, dtype=float)
    return (white_rate + flicker_rate / f) / (2 * np.pi * f) ** 2


def ssb_dbc(psd):
    """L(f) in dBc/Hz of a single-sided phase density in rad^2/Hz."""
    return 10 * np.log10(np.asarray(psd) / 2)


def filter_impedance(f, r, c1, c2):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    branch = r + 1 / (s * c1)
    shunt = 1 / (s * c2)
    return branch * shunt / (branch + shunt)


def resistor_to_vctrl(f, r, c1, c2):
    """Transfer from a voltage in series with R to vctrl (pump and ring input open)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    shunt = 1 / (s * c2)
    return shunt / (r + 1 / (s * c1) + shunt)


def continuous_transfer(f, icp, kvco, n, r, c1, c2):
    """Closed-loop ref-to-fdiv phase transfer of the linear charge-pump loop (a cross-check)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    gain = icp / (2 * np.pi) * filter_impedance(f, r, c1, c2) * 2 * np.pi * kvco / s / n
    return gain / (1 + gain)


def vctrl_to_output(f, kvco, error):
    """Output phase density per V^2/Hz of an open-loop vctrl noise, through the error transfer."""
    return (kvco / np.asarray(f, dtype=float)) ** 2 * np.abs(error) ** 2


def rms_jitter(f, psd, f0):
    """rms jitter (s) of a single-sided output phase density over the span of f."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    return np.sqrt(np.sum((psd[1:] + psd[:-1]) / 2 * np.diff(f))) / (2 * np.pi * f0)


def loglog(f, f_known, values):
    """Log-log interpolation of a positive density."""
    return np.exp(np.interp(np.log(f), np.log(f_known), np.log(np.maximum(values, 1e-300))))


def bandwidth(f, transfer):
    """Lowest frequency where |H| falls to -3 dB."""
    magnitude = np.abs(transfer)
    below = np.nonzero(magnitude < 10 ** (-3 / 20))[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no -3 dB point inside the frequency span")
    i = below[0]
    x = np.log(f[i - 1:i + 1])
    y = 20 * np.log10(magnitude[i - 1:i + 1])
    return float(np.exp(np.interp(-3.0, y[::-1], x[::-1])))


def nearest_band(frequencies, target):
    """The band whose frequency is nearest the target; ties go to the lower band."""
    bands = sorted(frequencies)
    return min(bands, key=lambda band: (abs(frequencies[band] - target), band))
