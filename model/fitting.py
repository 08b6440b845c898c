"""Fits of measured spectra and transfer functions that the model takes as its sources."""

import numpy as np

from measure import MeasureError
from model import network

RIPPLE_BAND = (1.0, 10e6)


def _basis(s, poles):
    """Real-valued partial-fraction columns: one per real pole, two per complex pair."""
    columns = []
    index = 0
    while index < len(poles):
        pole = poles[index]
        if pole.imag != 0:
            columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
            columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
            index += 2
        else:
            columns.append(1 / (s - pole))
            index += 1
    return np.stack(columns, axis=1)


def _solve_real(matrix, target):
    stacked = np.concatenate([matrix.real, matrix.imag])
    right = np.concatenate([target.real, target.imag])
    norm = np.linalg.norm(stacked, axis=0)
    norm[norm == 0] = 1
    solution, *_ = np.linalg.lstsq(stacked / norm, right, rcond=None)
    return solution / norm


def _paired(poles):
    """Stable poles with each complex one followed by its conjugate."""
    poles = np.where(poles.real > 0, -poles.real + 1j * poles.imag, poles)
    tolerance = 1e-9 * np.max(np.abs(poles))
    real = sorted(pole.real for pole in poles if abs(pole.imag) <= tolerance)
    upper = sorted((pole for pole in poles if pole.imag > tolerance), key=abs)
    ordered = [complex(pole, 0) for pole in real]
    for pole in upper:
        ordered += [pole, np.conj(pole)]
    if len(ordered) != len(poles):
        raise MeasureError("the fitted poles do not come in conjugate pairs")
    return np.array(ordered)


def vector_fit(frequency, response, order=6, iterations=20):
    """Poles, residues and constant of a rational fit, weighted relative to the response.

    This is Gustavsen's vector fitting: each pass fits the response times a weighting
    function with the same poles, and the weighting function's zeros become the next poles.
    Unstable poles are mirrored into the left half plane.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if len(frequency) < 2 * order + 1:
        raise MeasureError(f"{len(frequency)} points cannot set a rational fit of order {order}")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("the response to fit holds a zero or a value that is not finite")
    s = 2j * np.pi * frequency
    weight = 1 / np.abs(response)
    centres = 2 * np.pi * np.logspace(np.log10(frequency[0] * 10), np.log10(frequency[-1] / 2), order // 2)
    poles = np.ravel([(-centre / 100 + 1j * centre, -centre / 100 - 1j * centre) for centre in centres])

    for _ in range(iterations):
        phi = _basis(s, poles)
        size = phi.shape[1]
        matrix = np.concatenate([phi, np.ones((len(s), 1)), -response[:, None] * phi], axis=1) * weight[:, None]
        solution = _solve_real(matrix, response * weight)
        sigma = solution[size + 1:]

        # zeros of the weighting function from its real state-space form
        state = np.zeros((size, size))
        drive = np.zeros(size)
        index = 0
        while index < size:
            pole = poles[index]
            if pole.imag != 0:
                state[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
                drive[index:index + 2] = [2, 0]
                index += 2
            else:
                state[index, index] = pole.real
                drive[index] = 1
                index += 1
        poles = _paired(np.linalg.eigvals(state - np.outer(drive, sigma)))

    phi = _basis(s, poles)
    solution = _solve_real(np.concatenate([phi, np.ones((len(s), 1))], axis=1) * weight[:, None], response * weight)
    residues = []
    index = 0
    while index < len(poles):
        if poles[index].imag != 0:
            residue = solution[index] + 1j * solution[index + 1]
            residues += [residue, np.conj(residue)]
            index += 2
        else:
            residues.append(complex(solution[index], 0))
            index += 1
    return poles, np.array(residues), float(solution[-1])


def sections(poles, residues):
    """Second-order sections (b0, b1, a1, a2) of (b0 + b1 s) / (1 + a1 s + a2 s^2), one per two poles."""
    found = []
    index = 0
    while index < len(poles):
        if index + 1 >= len(poles):
            raise MeasureError("an odd number of real poles cannot be split into second-order sections")
        first, second = poles[index], poles[index + 1]
        one, two = residues[index], residues[index + 1]
        product = (first * second).real
        found.append((float((-(one * second + two * first)).real / product), float((one + two).real / product),
                      float((-(first + second)).real / product), float(1 / product)))
        index += 2
    return found


def fit_ripple(frequency, supply, name, band=RIPPLE_BAND):
    """The network's ripple parameters for VREF ("ref") or VBP ("bp") from the response to VIN.

    VBP's ripple is taken as VBP minus VIN, since the bias line follows VIN and its tails see the difference.
    """
    keep = (frequency >= band[0]) & (frequency <= band[1])
    driven = supply["vref"] if name == "ref" else supply["vbp"] - supply["vin"]
    poles, residues, constant = vector_fit(frequency[keep], driven[keep] / supply["vin"][keep],
                                           2 * network.RIPPLE_SECTIONS)
    keys = network.ripple_keys(name)
    values = {keys[0]: constant}
    for number, section in enumerate(sections(poles, residues)):
        values.update(zip(keys[1 + 4 * number:5 + 4 * number], section))
    return values


def fit_power_law(frequency, power, band):
    """white + flicker / f over the band, fitted with each point weighted by its own size."""
    keep = (frequency >= band[0]) & (frequency <= band[1]) & (power > 0)
    if np.sum(keep) < 4:
        raise MeasureError("too few noise points in the fitting band")
    f, p = frequency[keep], power[keep]
    matrix = np.stack([np.ones_like(f), 1 / f], axis=1) / p[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


# Spectra of the bandgap's noise that the noise fit matches: VREF, VBP, VREF minus VBP, and VOUT
NOISE_TARGETS = ("vref", "vbp", "split", "vout_on", "vout_off")
REFERENCE_NOISE = ("ref_white", "ref_flicker", "tau_loop", "q_loop", "ref_floor", "tau_floor")
SHARE_PASSES = 3


def reference_start(frequency, reference, corner_band=1e3):
    """Starting values for the reference's noise read off its spectrum: level, corner and floor."""
    white, flicker = fit_power_law(frequency, reference, (10, 1e4))
    level = white + flicker / frequency
    above = (frequency > corner_band) & (reference < 0.5 * level)
    corner = frequency[above][0] if np.any(above) else frequency[-1]
    floor = float(np.interp(np.log10(min(10 * corner, frequency[-1])), np.log10(frequency), reference))
    return {"ref_white": white, "ref_flicker": flicker, "tau_loop": 1 / (2 * np.pi * corner), "q_loop": 0.7,
            "ref_floor": floor, "tau_floor": 1 / (2 * np.pi * frequency[-1] / 3)}


def _fit_logs(residual, start, names, iterations):
    """Levenberg-Marquardt over the named positive parameters on log scale, from start.

    A parameter that starts at zero (a flicker term the spectrum lacks) stays there.
    """
    scale = np.array([abs(start[name]) or 1.0 for name in names])

    def unpack(x):
        trial = dict(start)
        trial.update(zip(names, np.exp(np.clip(x - 1, -30, 30)) * scale))
        trial.update({name: 0.0 for name in names if start[name] == 0})
        return trial

    x, current = network.levenberg_marquardt(lambda x: residual(unpack(x)), np.ones(len(names)), iterations)
    return unpack(x), current


def fit_share(frequency, share, pole, weight_real, weight_imaginary):
    """share_k and tau_zero of share_k (1 + s tau_zero) / (1 + s pole), fitted to a measured share.

    With k (1 + s pole) = share_k + share_k tau_zero s, each point gives two real rows that are
    linear in the two unknowns, one for each part of the share, with its own weight.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    columns = np.stack([np.ones_like(s), s], axis=1)
    target = share * (1 + s * pole)
    rows = np.concatenate([columns.real * weight_real[:, None], columns.imag * weight_imaginary[:, None]])
    right = np.concatenate([target.real * weight_real, target.imag * weight_imaginary])
    norm = np.linalg.norm(rows, axis=0)
    if np.any(norm == 0):
        raise MeasureError("the share of the reference's noise on VBP has no point to fit")
    solution, *_ = np.linalg.lstsq(rows / norm, right, rcond=None)
    gain, lead = solution / norm
    return {"share_k": float(gain), "tau_zero": float(lead / gain) if gain else 0.0}


def fit_noise(values, frequency, measured, paths, iterations=60):
    """The bandgap's noise sources of the model, fitted to the measured spectra.

    measured: bandgap noise power (V^2/Hz) at each of NOISE_TARGETS. paths: the transistors'
    VOUT per volt at VREF and at VBP with NCEN on. The reference's own spectrum is fitted
    first, since the noise gain is read against it. The share of its loop noise that VBP
    carries follows from the cross-spectrum of VREF and VBP: its real part from the noise of
    VREF minus VBP, its imaginary part from VOUT's noise, which sees the two through paths
    of different phase. What VBP carries besides is its own noise.
    """
    for name in NOISE_TARGETS:
        if name not in measured:
            raise MeasureError(f"no bandgap noise at {name}")
        if not np.all(np.isfinite(measured[name])) or np.any(measured[name] <= 0):
            raise MeasureError(f"the bandgap noise at {name} holds a value that is not positive")
    frequency = np.asarray(frequency, dtype=float)
    trial = dict(values, share_k=0.0, tau_zero=0.0, bp_white=0.0, bp_flicker=0.0, tau_bp=0.0)
    trial.update(reference_start(frequency, measured["vref"]))
    own_paths = network.noise_paths(values, frequency, 1.0)

    def reference(trial):
        return np.log(network.bandgap_noise(trial, frequency, own_paths)["vref"] / measured["vref"])

    trial, _ = _fit_logs(reference, trial, list(REFERENCE_NOISE), iterations)

    # the share, relative to the loop's part of VREF's noise
    s = 2j * np.pi * frequency
    loop = np.abs(1 / (1 + s * trial["tau_loop"] / trial["q_loop"] + (s * trial["tau_loop"]) ** 2)) ** 2 \
        * (trial["ref_white"] + trial["ref_flicker"] / frequency)
    looped = np.clip(loop / measured["vref"], 1e-6, 1)
    to_ref, to_bp = paths
    crossing = to_ref * np.conj(to_bp)
    real = (measured["vref"] + measured["vbp"] - measured["split"]) / (2 * measured["vref"])
    projected = (measured["vout_on"] / measured["vref"] - np.abs(to_ref) ** 2
                 - np.abs(to_bp) ** 2 * measured["vbp"] / measured["vref"]) / 2
    # Where the two paths are nearly in phase VOUT cannot tell the imaginary part, which then
    # hardly matters, so it is left out there.
    sine = crossing.imag / np.abs(crossing)
    seen = np.abs(sine) > 0.1
    imaginary = np.where(seen, (projected - crossing.real * real) / np.where(seen, crossing.imag, 1), 0)
    gain = np.sqrt(measured["vout_on"] / measured["vref"])
    weight = np.abs(to_bp) / gain * looped
    share = (real + 1j * imaginary) / looped
    trial["tau_bp"] = 1 / (2 * np.pi * frequency[-1] / 10)

    # The share and VBP's own noise both pass VBP's node pole, which the own noise shows
    # best, so the two fits take turns.
    for _ in range(SHARE_PASSES):
        trial.update(fit_share(frequency, share, trial["tau_bp"], weight, np.where(seen, weight * np.abs(sine), 0)))
        shared = network.bandgap_noise(dict(trial, bp_white=0.0, bp_flicker=0.0), frequency, own_paths)["vbp"]
        alone = np.maximum(measured["vbp"] - shared, 1e-3 * measured["vbp"])
        white, flicker = fit_power_law(frequency, alone, (10, 1e4))
        trial.update(bp_white=max(white, 1e-3 * alone[-1]), bp_flicker=flicker)

        def vbp(trial):
            return np.log(network.bandgap_noise(trial, frequency, own_paths)["vbp"] / measured["vbp"])

        trial, _ = _fit_logs(vbp, trial, ["bp_white", "bp_flicker", "tau_bp"], iterations)

    # what the fit leaves, over every spectrum the model gives
    parts = []
    for state, ncen in (("on", 1.0), ("off", 0.0)):
        found = network.bandgap_noise(trial, frequency, network.noise_paths(values, frequency, ncen))
        if state == "on":
            parts += [np.log(found[name] / measured[name]) for name in ("vref", "vbp", "split")]
        parts.append(np.log(found["vout"] / measured[f"vout_{state}"]))
    return {name: trial[name] for name in network.NOISE_PARAMETERS}, float(np.sqrt(np.mean(np.concatenate(parts) ** 2)))
