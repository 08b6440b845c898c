"""Chotra's small-signal network, as fitted to the transistors and as solved for the model's curves.

Each branch carries a current from one node to another equal to one parameter times a
term that is linear in the node voltages. The same list gives the fit (every branch
current is linear in its parameter, so Kirchhoff's current law at each measured net is a
linear equation in the parameters) and the solution of the fitted network, which the
Verilog-A model repeats in model/chotra.va. The terms themselves hold a few shape
parameters (lag times and the cascode gate line's gains), which the linear fit takes as
given and the Levenberg-Marquardt fit refines.
"""

import numpy as np

from measure import MeasureError

DRIVEN = ("vin", "vref", "vbp")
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
    "g_nb": -300e-6, "c_tail": 1e-12, "c_rcbp": 0.2e-12, "c_fbbp": 0.2e-12, "g_fa_in": 10e-9,
}
PARAMETERS = tuple(GUESS)

# Lag times and the cascode gate line, in the branch terms rather than in front of them
SHAPE_GUESS = {"tau_mirror": 5e-9, "tau_damp": 8e-9, "k_nc_in": 0.0, "k_nc_bp": -1.5, "tau_nc": 40e-9,
               "tau_nb": 150e-9}
SHAPES = tuple(SHAPE_GUESS)

# VREF and VBP minus VIN per volt of VIN: a constant and three second-order sections
# (b0 + b1 s) / (1 + a1 s + a2 s^2), one per pair of the six poles of a vector fit
RIPPLE_SECTIONS = 3
RIPPLE_PREFIX = {"ref": "psr", "bp": "bpr"}


def ripple_keys(name):
    prefix = RIPPLE_PREFIX[name]
    keys = [f"{prefix}_d"]
    for number in range(1, RIPPLE_SECTIONS + 1):
        keys += [f"{prefix}{number}_{part}" for part in ("b0", "b1", "a1", "a2")]
    return keys


def ripple(values, frequency, name):
    """VREF or VBP minus VIN, per volt of VIN."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    keys = ripple_keys(name)
    total = values[keys[0]] * np.ones_like(s)
    for number in range(RIPPLE_SECTIONS):
        b0, b1, a1, a2 = (values[key] for key in keys[1 + 4 * number:5 + 4 * number])
        total = total + (b0 + b1 * s) / (1 + a1 * s + a2 * s ** 2)
    return total


def line_drives(values, frequency):
    """VIN, VREF and VBP of the model when VIN moves by one volt."""
    ones = np.ones(len(np.atleast_1d(frequency)), dtype=complex)
    return {"vin": ones, "vref": ripple(values, frequency, "ref"), "vbp": ones + ripple(values, frequency, "bp")}


# The bandgap's noise: its loop's noise (white V^2/Hz, flicker V^2 at 1 Hz) reaches VREF through
# a second-order low-pass and VBP through share_k (1 + s tau_zero) more, while the reference's
# own floor and VBP's own noise (Md and its sinks) stay apart. VBP's node pole (tau_bp) filters
# both of VBP's parts, and tau_zero is the pole of the mirror gate PG, which only VREF sees.
NOISE_PARAMETERS = ("ref_white", "ref_flicker", "tau_loop", "q_loop", "ref_floor", "tau_floor",
                    "share_k", "tau_zero", "bp_white", "bp_flicker", "tau_bp")
BANDGAP_SOURCES = ("ref_white", "ref_flicker", "ref_floor", "bp_white", "bp_flicker")


def noise_paths(values, frequency, ncen):
    """VOUT per volt at VREF and per volt at VBP, which carry the bandgap's noise."""
    ones = np.ones(len(frequency), dtype=complex)
    return (solve(values, frequency, {"vref": ones}, ncen=ncen)["vout"],
            solve(values, frequency, {"vbp": ones}, ncen=ncen)["vout"])


def bandgap_noise(values, frequency, paths):
    """The bandgap's noise power at VREF, VBP, VREF minus VBP and VOUT, with paths from noise_paths."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    to_ref, to_bp = paths
    loop = 1 / (1 + s * values["tau_loop"] / values["q_loop"] + (s * values["tau_loop"]) ** 2)
    own = 1 / (1 + s * values["tau_bp"])
    share = values["share_k"] * (1 + s * values["tau_zero"]) * own * loop
    rest = 1 / (1 + s * values["tau_floor"])
    looped = values["ref_white"] + values["ref_flicker"] / frequency
    alone = values["bp_white"] + values["bp_flicker"] / frequency
    floor = np.abs(rest) ** 2 * values["ref_floor"]
    return {"vref": np.abs(loop) ** 2 * looped + floor,
            "vbp": np.abs(share) ** 2 * looped + np.abs(own) ** 2 * alone,
            "split": np.abs(loop - share) ** 2 * looped + floor + np.abs(own) ** 2 * alone,
            "vout": np.abs(to_ref * loop + to_bp * share) ** 2 * looped + np.abs(to_ref) ** 2 * floor
            + np.abs(to_bp * own) ** 2 * alone}


def cascode_gate(shape, v, s):
    """The NMOS cascodes' gate line, which follows VIN a little and VBP's bias current through 180 kohm."""
    return shape["k_nc_in"] * v["vin"] + shape["k_nc_bp"] * (v["vbp"] - v["vin"]) / (1 + s * shape["tau_nc"])


def branches(shape, ncen=1.0, split=False):
    """(parameter, from, to, term) for every branch; term(v, s) is the current per unit parameter.

    With split, each branch that the cascodes' gate line drives comes apart into its own
    terms, whose products with the line's gains (gm_ca*k_nc_bp and so on) are unknowns of
    their own, so that the linear fit needs neither gain.
    """
    def node(name):
        return lambda v, s: v[name]

    def across(a, b):
        return lambda v, s: v[a] - v[b]

    def charge(a, b):
        return lambda v, s: s * (v[a] - v[b])

    def bias(v):
        return v["vbp"] - v["vin"]

    def gate_line(v, s):
        return cascode_gate(shape, v, s)

    def sink_gate(v, s):
        return bias(v) / (1 + s * shape["tau_nb"])

    def lagged(term):
        return lambda v, s: term(v, s) / (1 + s * shape["tau_mirror"])

    # cascode from GATE into FA, and FB's cascode current mirrored into GATE after the mirror's lag
    if split:
        line = {"k_nc_in": lambda v, s: v["vin"], "k_nc_bp": lambda v, s: bias(v) / (1 + s * shape["tau_nc"])}
        cascodes = [("gm_ca", "gate", "fa", lambda v, s: -v["fa"]),
                    ("g_fb", "fb", "0", node("fb")),
                    ("a_mir", "gate", "0", lagged(node("fb")))]
        for gain, term in line.items():
            cascodes += [(f"gm_ca*{gain}", "gate", "fa", term),
                         (f"g_fb*{gain}", "fb", "0", lambda v, s, term=term: -term(v, s)),
                         (f"a_mir*{gain}", "gate", "0", lagged(lambda v, s, term=term: -term(v, s)))]
    else:
        cascodes = [("gm_ca", "gate", "fa", lambda v, s: gate_line(v, s) - v["fa"]),
                    ("g_fb", "fb", "0", lambda v, s: v["fb"] - gate_line(v, s)),
                    ("a_mir", "gate", "0", lagged(lambda v, s: v["fb"] - gate_line(v, s)))]

    return cascodes + [
        # reference copy
        ("g_rc", "vref", "vrc", across("vref", "vrc")),
        ("c_rc", "vrc", "0", charge("vrc", "0")),
        ("c_rcx", "vref", "vrc", charge("vref", "vrc")),
        ("c_rcin", "vin", "vrc", charge("vin", "vrc")),
        ("c_rcbp", "vrc", "0", lambda v, s: ncen * s * bias(v)),

        # DU1 and DU2 sink gm times their input difference from the folding nodes
        ("gm1", "fa", "0", lambda v, s: v["vref"] - v["fbi"]),
        ("gm2", "fb", "0", lambda v, s: ncen * (v["vref"] - v["vrc"])),
        ("c_in1", "fbi", "0", charge("fbi", "0")),
        ("c_fbx", "vref", "fbi", charge("vref", "fbi")),
        ("c_fbin", "vin", "fbi", charge("vin", "fbi")),
        ("c_fbbp", "fbi", "0", lambda v, s: s * bias(v)),

        # the pairs' tails on VBP: each pair's NMOS mirror cancels their common mode, but for its lag
        ("c_tail", "fa", "0", lambda v, s: s * bias(v)),
        ("c_tail", "fb", "0", lambda v, s: ncen * s * bias(v)),

        # folding nodes, their sinks on one gate line from VBP
        ("g_fa", "fa", "0", node("fa")),
        ("c_fa", "fa", "0", charge("fa", "0")),
        ("g_sink_in", "fa", "0", node("vin")),
        ("g_fa_in", "fa", "0", node("vin")),
        ("g_nb", "fa", "0", sink_gate),
        ("c_fb", "fb", "0", charge("fb", "0")),
        ("g_sink_in", "fb", "0", node("vin")),
        ("g_nb", "fb", "0", sink_gate),
        ("c_inb", "vin", "fb", charge("vin", "fb")),

        # the cascode's output conductance from GATE into FA
        ("gds_ca", "gate", "fa", across("gate", "fa")),

        # GATE
        ("g_up", "gate", "vin", across("gate", "vin")),
        ("c_gate", "gate", "0", charge("gate", "0")),
        ("c_damp", "gate", "vin", lambda v, s: s / (1 + s * shape["tau_damp"]) * (v["gate"] - v["vin"])),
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


def kcl_terms(voltages, s, shape, ncen=1.0, split=False):
    """Per node and parameter, the current leaving the node per unit parameter."""
    v = dict(voltages)
    v["0"] = np.zeros_like(s)
    terms = {name: {} for name in NODES}
    for parameter, start, end, term in branches(shape, ncen, split):
        current = term(v, s)
        for name, sign in ((start, 1), (end, -1)):
            if name in terms:
                terms[name][parameter] = terms[name].get(parameter, 0) + sign * current
    return terms


def shape_of(values):
    return {name: values[name] for name in SHAPES}


UNKNOWN = tuple(name for name in NODES if name != "fbi")
POSITION = {name: position for position, name in enumerate(UNKNOWN)}
POSITION["fbi"] = POSITION["fbo"]


def system(shape, frequency, drives, injections=None, series=0, ncen=1.0):
    """The network's equations per parameter: admittances (parameter, f, n, n), drive currents
    (parameter, f, n) and the injected currents (f, n), so that the node voltages solve
    sum(p Y_p) v = injected - sum(p R_p) for any parameter values at this shape.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    zero = np.zeros(len(s), dtype=complex)
    size = len(UNKNOWN)
    admittance = np.zeros((len(PARAMETERS), len(s), size, size), dtype=complex)
    column = {name: position for position, name in enumerate(PARAMETERS)}
    for name in UNKNOWN:
        voltages = {node: zero for node in NODES + DRIVEN}
        voltages[name] = np.ones(len(s), dtype=complex)
        if name == "fbo":
            voltages["fbi"] = voltages["fbo"]
        for row, parts in kcl_terms(voltages, s, shape, ncen).items():
            if row in POSITION:
                for parameter, current in parts.items():
                    admittance[column[parameter], :, POSITION[row], POSITION[name]] += current

    voltages = {node: zero for node in NODES + DRIVEN}
    voltages.update({node: np.asarray(value, dtype=complex) * np.ones(len(s)) for node, value in drives.items()})
    voltages["fbi"] = np.asarray(series, dtype=complex) * np.ones(len(s))
    driven = np.zeros((len(PARAMETERS), len(s), size), dtype=complex)
    for row, parts in kcl_terms(voltages, s, shape, ncen).items():
        if row in POSITION:
            for parameter, current in parts.items():
                driven[column[parameter], :, POSITION[row]] += current
    injected = np.zeros((len(s), size), dtype=complex)
    for name, current in (injections or {}).items():
        if name in POSITION:
            injected[:, POSITION[name]] += current
    return admittance, driven, injected, voltages


def solved(values, equations):
    """Node voltages from system()'s equations at the given parameter values."""
    admittance, driven, injected, voltages = equations
    weights = np.array([values[name] for name in PARAMETERS])
    matrix = np.einsum("p,pfij->fij", weights, admittance)
    right = injected - np.einsum("p,pfi->fi", weights, driven)
    solution = np.linalg.solve(matrix, right[..., None])[..., 0]
    result = {node: voltages[node] for node in DRIVEN}
    result.update({name: solution[:, POSITION[name]] for name in NODES})
    result["fbi"] = result["fbo"] + voltages["fbi"]
    return result


def solve(values, frequency, drives, injections=None, series=0, ncen=1.0):
    """Node voltages of the fitted network.

    drives: complex VIN, VREF and VBP (a missing one is held at zero). injections: current
    into a net. series: the voltage of a source from FBO up to FBI (Tian's probe), zero in
    the closed regulator.
    """
    return solved(values, system(shape_of(values), frequency, drives, injections, series, ncen))


# the split linear fit's extra unknowns, each a cascode branch times a gain of the gate line
LINE_GAINS = ("k_nc_in", "k_nc_bp")
LINE_BRANCHES = ("gm_ca", "g_fb", "a_mir")
LINE_GUESS = {"k_nc_in": 0.01, "k_nc_bp": -1.5}
MATCHED = (("gm2", "gm1"), ("a_mir", "g_fb"))
LINEAR = PARAMETERS + tuple(f"{branch}*{gain}" for gain in LINE_GAINS for branch in LINE_BRANCHES)


def linear_guess(name):
    branch, _, gain = name.partition("*")
    return GUESS[branch] * (LINE_GUESS[gain] if gain else 1.0)


def equations(experiments, frequency, shape, floor=1e-3):
    """Kirchhoff's law at every measured net as rows in the scaled unknowns of LINEAR.

    experiments: list of dicts with the measured complex voltages of DRIVEN and NODES,
    "inject" (current into each node), and "ifb" (the current of the series source from
    FBI to FBO). Each row is scaled to the size of its largest term. A row whose terms are
    below `floor` of the largest at that net and frequency over all excitations is left out,
    because a net that an excitation hardly moves is set by couplings the network leaves out.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    guess = np.array([linear_guess(p) for p in LINEAR])
    blocks = {name: [] for name in NODES}
    for measured in experiments:
        # each excitation to its own size first: a 1 A injection moves the nets by kilovolts
        size = np.max([np.abs(measured[name]) for name in NODES + DRIVEN], axis=0)
        experiment = {name: measured[name] / size for name in NODES + DRIVEN + ("ifb",)}
        experiment["inject"] = {name: value / size for name, value in measured["inject"].items()}
        terms = kcl_terms(experiment, s, shape, measured.get("ncen", 1.0), split=True)
        for name in NODES:
            known = np.array(experiment["inject"].get(name, 0) * np.ones_like(s), dtype=complex)
            if name == "fbi":
                known = known - experiment["ifb"]
            elif name == "fbo":
                known = known + experiment["ifb"]
            block = np.zeros((len(s), len(LINEAR)), dtype=complex)
            for column, parameter in enumerate(LINEAR):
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


def fit_linear(experiments, frequency, shape, ridge=1e-4, match=0.1):
    """Least-squares parameters for one set of lag times, and the RMS scaled residual.

    The gate line's gains come out of the split unknowns as the least-squares ratio of each
    product to its branch over the three cascode branches.
    """
    matrix, vector, guess = equations(experiments, frequency, shape)
    matrix = np.concatenate([matrix.real, matrix.imag])
    vector = np.concatenate([vector.real, vector.imag])

    # A light pull towards the design values keeps pairs that the data cannot split (c_gs, c_damp)
    # sane. FB's currents can scale together with little change at any measured net, so the
    # design's matches hold them: DU2 is DU1's cell and the PMOS mirror is 1:1.
    size = len(LINEAR)
    matches = np.zeros((len(MATCHED), size))
    for row, (first, second) in enumerate(MATCHED):
        matches[row, LINEAR.index(first)] = guess[LINEAR.index(first)] / GUESS[second]
        matches[row, LINEAR.index(second)] = -guess[LINEAR.index(second)] / GUESS[second]
    stacked = np.concatenate([matrix, ridge * np.eye(size), match * matches])
    target = np.concatenate([vector, ridge * np.ones(size), np.zeros(len(MATCHED))])
    scaled, *_ = np.linalg.lstsq(stacked, target, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ scaled - vector) ** 2)))
    found = dict(zip(LINEAR, scaled * guess))
    values = {name: found[name] for name in PARAMETERS}
    values.update(shape)
    for gain in LINE_GAINS:
        bases = np.array([found[branch] for branch in LINE_BRANCHES])
        products = np.array([found[f"{branch}*{gain}"] for branch in LINE_BRANCHES])
        values[gain] = float(bases @ products / (bases @ bases))
    return values, residual


def fit(experiments, frequency, shape=None, mirror_grid=None, damp_grid=None):
    """Parameters of the network over a grid of the two lag times, keeping the best."""
    shape = dict(SHAPE_GUESS if shape is None else shape)
    mirror_grid = np.logspace(-10, -7, 13) if mirror_grid is None else mirror_grid
    damp_grid = np.logspace(-10, -7, 13) if damp_grid is None else damp_grid
    best = None
    for tau_mirror in mirror_grid:
        for tau_damp in damp_grid:
            values, residual = fit_linear(experiments, frequency, dict(shape, tau_mirror=tau_mirror,
                                                                       tau_damp=tau_damp))
            if best is None or residual < best[1]:
                best = (values, residual)
    return best


def experiment_system(shape, frequency, experiment):
    drives = {name: experiment[name] for name in DRIVEN}
    series = experiment["fbi"] - experiment["fbo"] if experiment.get("source") == "Vfb" else 0
    return system(shape, frequency, drives, experiment["inject"], series, experiment.get("ncen", 1.0))


def predict(values, frequency, experiment):
    """The network's answer to one excitation, driven as the transistors were."""
    return solved(values, experiment_system(shape_of(values), frequency, experiment))


# The folding nodes sit at a few millivolts and carry couplings that the network leaves out,
# so they count for less than the nets that the figures read.
WEIGHTS = {"vrc": 1.0, "fa": 0.3, "fb": 0.3, "gate": 1.0, "vout": 1.0, "fbo": 1.0, "fbi": 1.0}

# VOUT's answer to VIN is the PSRR that the model is judged on, and above a few MHz it is what
# is left of VIN minus GATE, so it counts more than the nets it follows from. VOUT's answer to
# VBP with NCEN on carries the bandgap's noise above 100 kHz, and counted once it came out 2 to
# 5 dB off there. With NCEN off VREF's path sets the noise gain. Counting VBP's answer more in
# both states left the NCEN-on one 1 to 2 dB off, so NCEN off stays at one.
EMPHASIS = {"Vsup": {"vout": 3.0}, "Ibp": {"vout": 3.0}}

# VIN's ripple on VRC is a few parts in ten thousand, yet DU2 turns it into PSRR, so it counts
COUNTED = {"Vsup": ("vrc",)}

# Set exactly by Kirchhoff's law at VRC and at the divider, so the linear fit's values stand
HELD = ("g_rc", "c_rc", "g_div_up", "g_div_low", "c_ff", "c_fbo", "c_load")

# DU2's gm is left free of its design value, because its sign is what a swapped pair changes,
# and so are the bias line's couplings, which have no design value to speak of
UNPULLED = ("gm2", "g_nb", "c_tail", "c_rcbp", "c_fbbp")

# Positive by nature, so refined as their logarithm
POSITIVE = ("tau_mirror", "tau_damp", "tau_nc", "tau_nb")


# Free of sign by nature; the other branches are conductances and capacitances of devices
SIGNED = ("gm2", "g_nb", "c_tail", "c_rcbp", "c_fbbp", "g_fa_in", "k_nc_in", "k_nc_bp")


def starts(values):
    """Starts for the refinement: the linear fit's values, those with every sign made positive,
    and those with the devices' own branches made positive.

    The closed-loop responses have several minima, and from the linear fit alone the refinement
    found a poor one at some corners (a few dB RMS, with the noise gain up to 10 dB off), so it
    starts from all three and keeps the best.
    """
    positive = {name: abs(value) for name, value in values.items()}
    devices = {name: value if name in SIGNED else abs(value) for name, value in values.items()}
    return {"fitted": dict(values), "positive": positive, "devices": devices}


def levenberg_marquardt(residual, x, iterations, damping=1e-2, step=1e-5):
    """Minimise the sum of squares of residual(x) from x, with a forward-difference Jacobian."""
    current = residual(x)
    for _ in range(iterations):
        jacobian = np.empty((len(current), len(x)))
        for column in range(len(x)):
            shifted = np.array(x, dtype=float)
            shifted[column] += step
            jacobian[:, column] = (residual(shifted) - current) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        for _ in range(8):
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            try:
                with np.errstate(all="ignore"):
                    trial = residual(x + delta)
            except np.linalg.LinAlgError:
                trial = np.full_like(current, np.inf)
            if np.all(np.isfinite(trial)) and trial @ trial < current @ current:
                x, current = x + delta, trial
                damping = max(damping / 3, 1e-6)
                break
            damping *= 10
        else:
            break
    return x, current


def refine(values, experiments, frequency, iterations=40, relevance=1e-3, pull=1.0, weights=WEIGHTS):
    """Levenberg-Marquardt on the log of every relevant measured net, all excitations at once.

    The linear fit balances currents net by net. In the closed loop that leaves combinations
    along the loop's own constraint poorly set, so here the fit is taken to the responses
    themselves. A net counts where it moves by at least `relevance` of the largest net.
    """
    names = [name for name in PARAMETERS if name not in HELD] + list(SHAPES)
    start = np.array([values[name] for name in names])
    scale = np.array([abs(values[name]) or abs(GUESS.get(name, SHAPE_GUESS.get(name))) or 1.0 for name in names])
    prior = np.array([GUESS.get(name, values[name]) for name in names])

    pulled = np.array([1.0 if name in GUESS and name not in UNPULLED else 0.0 for name in names])
    logarithmic = np.array([name in POSITIVE for name in names])
    masks = []
    for experiment in experiments:
        size = np.max([np.abs(experiment[name]) for name in NODES], axis=0)
        counted = COUNTED.get(experiment.get("source"), ())
        masks.append({name: (np.abs(experiment[name]) > relevance * size) | (name in counted) for name in NODES})

    def moved(x):
        # Each parameter moves from its start in steps of its own size, a lag time by factors.
        # A lag time moves at most a decade and a half, so that it cannot run off to a value
        # that only switches its branch off.
        return np.where(logarithmic, start * np.exp(np.clip(x - 1, -3.5, 3.5)), start + (x - 1) * scale)

    def unpack(x):
        trial = dict(values)
        trial.update(zip(names, moved(x)))
        return trial

    # the equations hold for any parameter values at one shape, so most Jacobian columns reuse them
    cache = {}

    def residual(x):
        trial = unpack(x)
        key = tuple(trial[name] for name in SHAPES)
        if key not in cache:
            while len(cache) > 1:
                cache.pop(next(iter(cache)))
            cache[key] = [experiment_system(shape_of(trial), frequency, experiment) for experiment in experiments]
        parts = []
        for experiment, mask, equations in zip(experiments, masks, cache[key]):
            answer = solved(trial, equations)
            emphasis = EMPHASIS.get(experiment.get("source"), {})
            for name, keep in mask.items():
                ratio = np.log(answer[name][keep] / experiment[name][keep])
                weight = weights[name] * emphasis.get(name, 1.0)
                parts += [weight * ratio.real, weight * np.angle(np.exp(1j * ratio.imag))]
        parts.append(pull * pulled * (moved(x) / prior - 1))
        return np.concatenate(parts)

    x, current = levenberg_marquardt(residual, np.ones(len(names)), iterations)
    return unpack(x), float(np.sqrt(np.mean(current[:-len(x)] ** 2)))
