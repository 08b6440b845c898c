"""Chotra's small-signal network, as fitted to the transistors and as solved for the model's curves.

Each branch carries a current from one node to another equal to one parameter times a
term that is linear in the node voltages. The same list gives the fit (every branch
current is linear in its parameter, so Kirchhoff's current law at each measured net is a
linear equation in the parameters) and the solution of the fitted network, which the
Verilog-A model repeats in model/chotra.va.
"""

import numpy as np

from measure import MeasureError

DRIVEN = ("vin", "vref")
NODES = ("vrc", "fa", "fb", "gate", "vout", "fbo", "fbi")

# Design values: they scale the fit's unknowns and pull the few that the fit cannot tell apart
GUESS = {
    "g_rc": 1 / 16e6, "c_rc": 31.4e-12, "c_rcx": 0.2e-12, "c_rcin": 20e-15,
    "gm1": 90e-6, "gm2": 90e-6, "c_fbx": 0.2e-12, "c_fbin": 20e-15,
    "g_fa": 5e-6, "c_fa": 1.5e-12, "g_sink_in": 1e-6,
    "g_fb": 420e-6, "c_fb": 1e-12, "c_inb": 20e-15,
    "gm_ca": 420e-6, "gds_ca": 1e-6, "a_mir": 420e-6,
    "g_up": 0.1e-6, "c_gate": 0.5e-12, "c_damp": 2e-12, "c_gs": 0.5e-12,
    "gm_pass": 1.5e-3, "gds_pass": 0.2e-3, "c_gd": 0.3e-12,
    "c_c": 4e-12, "c_x": 1.6e-12,
    "g_div_up": 1 / 60e3, "c_ff": 1e-12, "g_div_low": 1 / 60e3, "c_fbo": 50e-15, "c_in1": 0.2e-12,
    "c_load": 200e-12, "g_load": 0.2e-6,
}
PARAMETERS = tuple(GUESS)


def branches(tau_mirror, tau_damp, ncen=1.0):
    """(parameter, from, to, term) for every branch; term(v, s) is the current per unit parameter."""
    def node(name):
        return lambda v, s: v[name]

    def across(a, b):
        return lambda v, s: v[a] - v[b]

    def charge(a, b):
        return lambda v, s: s * (v[a] - v[b])

    return [
        # reference copy
        ("g_rc", "vref", "vrc", across("vref", "vrc")),
        ("c_rc", "vrc", "0", charge("vrc", "0")),
        ("c_rcx", "vref", "vrc", charge("vref", "vrc")),
        ("c_rcin", "vin", "vrc", charge("vin", "vrc")),

        # DU1 and DU2 sink gm times their input difference from the folding nodes
        ("gm1", "fa", "0", lambda v, s: v["vref"] - v["fbi"]),
        ("gm2", "fb", "0", lambda v, s: ncen * (v["vref"] - v["vrc"])),
        ("c_in1", "fbi", "0", charge("fbi", "0")),
        ("c_fbx", "vref", "fbi", charge("vref", "fbi")),
        ("c_fbin", "vin", "fbi", charge("vin", "fbi")),

        # folding nodes
        ("g_fa", "fa", "0", node("fa")),
        ("c_fa", "fa", "0", charge("fa", "0")),
        ("g_sink_in", "fa", "0", node("vin")),
        ("g_fb", "fb", "0", node("fb")),
        ("c_fb", "fb", "0", charge("fb", "0")),
        ("g_sink_in", "fb", "0", node("vin")),
        ("c_inb", "vin", "fb", charge("vin", "fb")),

        # cascode from GATE into FA, and FB's current mirrored into GATE after the mirror's lag
        ("gm_ca", "gate", "fa", lambda v, s: -v["fa"]),
        ("gds_ca", "gate", "fa", across("gate", "fa")),
        ("a_mir", "gate", "0", lambda v, s: v["fb"] / (1 + s * tau_mirror)),

        # GATE
        ("g_up", "gate", "vin", across("gate", "vin")),
        ("c_gate", "gate", "0", charge("gate", "0")),
        ("c_damp", "gate", "vin", lambda v, s: s / (1 + s * tau_damp) * (v["gate"] - v["vin"])),
        ("c_gs", "gate", "vin", charge("gate", "vin")),

        # pass device
        ("gm_pass", "vin", "vout", across("vin", "gate")),
        ("gds_pass", "vin", "vout", across("vin", "vout")),
        ("c_gd", "gate", "vout", charge("gate", "vout")),

        # compensation and line feedforward into FA
        ("c_c", "vout", "fa", charge("vout", "fa")),
        ("c_x", "vin", "fa", charge("vin", "fa")),

        # divider and load
        ("g_div_up", "vout", "fbo", across("vout", "fbo")),
        ("c_ff", "vout", "fbo", charge("vout", "fbo")),
        ("g_div_low", "fbo", "0", node("fbo")),
        ("c_fbo", "fbo", "0", charge("fbo", "0")),
        ("c_load", "vout", "0", charge("vout", "0")),
        ("g_load", "vout", "0", node("vout")),
    ]


def kcl_terms(voltages, s, tau_mirror, tau_damp, ncen=1.0):
    """Per node and parameter, the current leaving the node per unit parameter."""
    v = dict(voltages)
    v["0"] = np.zeros_like(s)
    terms = {name: {} for name in NODES}
    for parameter, start, end, term in branches(tau_mirror, tau_damp, ncen):
        current = term(v, s)
        for name, sign in ((start, 1), (end, -1)):
            if name in terms:
                terms[name][parameter] = terms[name].get(parameter, 0) + sign * current
    return terms


def solve(values, frequency, drives, injections=None, series=0, ncen=1.0):
    """Node voltages of the fitted network.

    drives: complex VIN and VREF. injections: current into a net. series: the voltage of a
    source from FBO up to FBI (Tian's probe), zero in the closed regulator.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    unknown = [name for name in NODES if name != "fbi"]
    index = {name: position for position, name in enumerate(unknown)}
    index["fbi"] = index["fbo"]
    zero = np.zeros(len(s), dtype=complex)

    def currents(voltages):
        terms = kcl_terms(voltages, s, values["tau_mirror"], values["tau_damp"], ncen)
        return {name: sum(values[p] * term for p, term in parts.items())
                for name, parts in terms.items() if name in index}

    size = len(unknown)
    matrix = np.zeros((len(s), size, size), dtype=complex)
    for name in unknown:
        voltages = {node: zero for node in NODES + DRIVEN}
        voltages[name] = np.ones(len(s), dtype=complex)
        if name == "fbo":
            voltages["fbi"] = voltages["fbo"]
        for row, current in currents(voltages).items():
            matrix[:, index[row], index[name]] += current

    voltages = {node: zero for node in NODES + DRIVEN}
    voltages.update({node: np.asarray(value, dtype=complex) * np.ones(len(s)) for node, value in drives.items()})
    voltages["fbi"] = np.asarray(series, dtype=complex) * np.ones(len(s))
    right = np.zeros((len(s), size), dtype=complex)
    for row, current in currents(voltages).items():
        right[:, index[row]] -= current
    for name, current in (injections or {}).items():
        if name in index:
            right[:, index[name]] += current

    solution = np.linalg.solve(matrix, right[..., None])[..., 0]
    result = {node: voltages[node] for node in DRIVEN}
    result.update({name: solution[:, index[name]] for name in NODES})
    result["fbi"] = result["fbo"] + voltages["fbi"]
    return result


def equations(experiments, frequency, tau_mirror, tau_damp, floor=1e-3):
    """Kirchhoff's law at every measured net as rows in the scaled parameters.

    experiments: list of dicts with the measured complex voltages of DRIVEN and NODES,
    "inject" (current into each node), and "ifb" (the current of the series source from
    FBI to FBO). Each row is scaled to the size of its largest term. A row whose terms are
    below `floor` of the largest at that net and frequency over all excitations is left out,
    because a net that an excitation hardly moves is set by couplings the network leaves out.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    guess = np.array([GUESS[p] for p in PARAMETERS])
    blocks = {name: [] for name in NODES}
    for measured in experiments:
        # each excitation to its own size first: a 1 A injection moves the nets by kilovolts
        size = np.max([np.abs(measured[name]) for name in NODES + DRIVEN], axis=0)
        experiment = {name: measured[name] / size for name in NODES + DRIVEN + ("ifb",)}
        experiment["inject"] = {name: value / size for name, value in measured["inject"].items()}
        terms = kcl_terms(experiment, s, tau_mirror, tau_damp)
        for name in NODES:
            known = np.array(experiment["inject"].get(name, 0) * np.ones_like(s), dtype=complex)
            if name == "fbi":
                known = known - experiment["ifb"]
            elif name == "fbo":
                known = known + experiment["ifb"]
            block = np.zeros((len(s), len(PARAMETERS)), dtype=complex)
            for column, parameter in enumerate(PARAMETERS):
                if parameter in terms[name]:
                    block[:, column] = terms[name][parameter] * guess[column]
            scale = np.maximum(np.abs(block).max(axis=1), np.abs(known))
            blocks[name].append((block, known, scale))

    rows, right = [], []
    for name, found in blocks.items():
        largest = np.max([scale for _, _, scale in found], axis=0)
        for block, known, scale in found:
            keep = (scale > floor * largest) & (scale > 0)
            rows.append(block[keep] / scale[keep, None])
            right.append(known[keep] / scale[keep])
    matrix = np.concatenate(rows)
    vector = np.concatenate(right)
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(vector)):
        raise MeasureError("the measured responses hold a value that is not finite")
    return matrix, vector, guess


def fit_linear(experiments, frequency, tau_mirror, tau_damp, ridge=1e-4):
    """Least-squares parameters for one pair of lag times, and the RMS scaled residual."""
    matrix, vector, guess = equations(experiments, frequency, tau_mirror, tau_damp)
    matrix = np.concatenate([matrix.real, matrix.imag])
    vector = np.concatenate([vector.real, vector.imag])

    # a light pull towards the design values keeps pairs that the data cannot split (c_gs, c_damp) sane
    size = len(PARAMETERS)
    stacked = np.concatenate([matrix, ridge * np.eye(size)])
    target = np.concatenate([vector, ridge * np.ones(size)])
    scaled, *_ = np.linalg.lstsq(stacked, target, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ scaled - vector) ** 2)))
    values = dict(zip(PARAMETERS, scaled * guess))
    values["tau_mirror"] = tau_mirror
    values["tau_damp"] = tau_damp
    return values, residual


def fit(experiments, frequency, mirror_grid=None, damp_grid=None):
    """Parameters of the network over a grid of the two lag times, keeping the best."""
    mirror_grid = np.logspace(-10, -7, 13) if mirror_grid is None else mirror_grid
    damp_grid = np.logspace(-10, -7, 13) if damp_grid is None else damp_grid
    best = None
    for tau_mirror in mirror_grid:
        for tau_damp in damp_grid:
            values, residual = fit_linear(experiments, frequency, tau_mirror, tau_damp)
            if best is None or residual < best[1]:
                best = (values, residual)
    return best


def predict(values, frequency, experiment):
    """The network's answer to one excitation, driven as the transistors were."""
    drives = {name: experiment[name] for name in DRIVEN}
    series = experiment["fbi"] - experiment["fbo"] if experiment.get("source") == "Vfb" else 0
    return solve(values, frequency, drives, experiment["inject"], series)


# The folding nodes sit at a few millivolts and carry couplings that the network leaves out,
# so they count for less than the nets that the figures read.
WEIGHTS = {"vrc": 1.0, "fa": 0.3, "fb": 0.3, "gate": 1.0, "vout": 1.0, "fbo": 1.0, "fbi": 1.0}


# Set exactly by Kirchhoff's law at VRC and at the divider, so the linear fit's values stand
HELD = ("g_rc", "c_rc", "g_div_up", "g_div_low", "c_ff", "c_fbo", "c_load")


def refine(values, experiments, frequency, iterations=30, relevance=1e-3, pull=1.0, weights=WEIGHTS):
    """Levenberg-Marquardt on the log of every relevant measured net, all excitations at once.

    The linear fit balances currents net by net. In the closed loop that leaves combinations
    along the loop's own constraint poorly set, so here the fit is taken to the responses
    themselves. A net counts where it moves by at least `relevance` of the largest net.
    """
    names = [name for name in PARAMETERS if name not in HELD] + ["tau_mirror", "tau_damp"]
    scale = np.array([abs(values[name]) or GUESS.get(name, 1.0) for name in names])
    prior = np.array([GUESS.get(name, values[name]) for name in names])

    # DU2's sign is what a swapped pair changes, so its gm is left free of the design value
    unpulled = np.array([0.0 if name == "gm2" else 1.0 for name in names])
    masks = []
    for experiment in experiments:
        size = np.max([np.abs(experiment[name]) for name in NODES], axis=0)
        masks.append({name: np.abs(experiment[name]) > relevance * size for name in NODES})

    def unpack(x):
        trial = dict(values)
        trial.update(zip(names, x * scale))
        trial["tau_mirror"] = abs(trial["tau_mirror"])
        trial["tau_damp"] = abs(trial["tau_damp"])
        return trial

    def residual(x):
        trial = unpack(x)
        parts = []
        for experiment, mask in zip(experiments, masks):
            answer = predict(trial, frequency, experiment)
            for name, keep in mask.items():
                ratio = np.log(answer[name][keep] / experiment[name][keep])
                parts += [weights[name] * ratio.real, weights[name] * np.angle(np.exp(1j * ratio.imag))]
        parts.append(pull * unpulled * (x * scale / prior - 1))
        return np.concatenate(parts)

    x = np.ones(len(names))
    current = residual(x)
    damping = 1e-2
    for _ in range(iterations):
        jacobian = np.empty((len(current), len(x)))
        for column in range(len(x)):
            step = np.zeros_like(x)
            step[column] = 1e-5
            jacobian[:, column] = (residual(x + step) - current) / 1e-5
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        for _ in range(8):
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = residual(x + delta)
            if np.all(np.isfinite(trial)) and trial @ trial < current @ current:
                x, current = x + delta, trial
                damping = max(damping / 3, 1e-6)
                break
            damping *= 10
        else:
            break
    return unpack(x), float(np.sqrt(np.mean(current[:-len(x)] ** 2)))
