"""The model bench: fits Chotra's network to the transistors at one corner and judges the model."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from measure import MeasureError, complain, figure
from measure.loop import crossings, return_ratio_from
from measure.noise import block_power, interpolate, rc_density
from measure.spicedata import read, vector
from model import compare, fitting, network

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "model" / "characterize.sp"
SWEEP = "dec 10 1 10meg"
SPOT = 1e4
RC_OHMS = 16e6

CONFIG = ROOT / "signoff" / "chotra.toml"
VERILOG_A = ROOT / "model" / "chotra.va"

# ngspice as signoff sets it up for the decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# excitation: (source, net it injects 1 A into, or None for a voltage drive)
EXCITATIONS = (("Vsup", None), ("Vref", None), ("Ibp", None), ("Vfb", None), ("Ifb", "fbi"), ("Irc", "vrc"),
               ("Ifa", "fa"), ("Ifold", "fb"), ("Igate", "gate"), ("Iout", "vout"))
# With NCEN off DU2's tail leaves VBP, so VBP's path to VOUT and VREF's differ from NCEN on
EXCITATIONS_OFF = (("Vref", None), ("Ibp", None))
PROBES = (("vin", "v(vin)"), ("vref", "v(vref)"), ("vbp", "v(vbp)"), ("vrc", "v(xcore.vrc)"), ("fa", "v(xcore.fa)"),
          ("fb", "v(xcore.fb)"), ("gate", "v(gate)"), ("vout", "v(vout)"), ("fbo", "v(vfb_out)"),
          ("fbi", "v(vfb_core)"), ("ifb", "i(Vfb)"))
FIT_BAND = (10.0, 10e6)
FIT_LIMIT_DB = 20
NOISE_BAND = (10, 1e5)
PSRR_BAND = (1.0, 10e6)
GAIN_BAND = (1.0, 1e6)
PSRR_SPOTS = ((1.0, "1"), (1e3, "1k"), (1e5, "100k"), (1e6, "1meg"), (1e7, "10meg"))


class BenchError(Exception):
    """A simulation or a fit that failed."""


def run_ngspice(folder, name, deck):
    """Run one deck in batch mode; any error, abort or missing output is a failure."""
    (folder / name).write_text(deck)
    log_path = folder / (Path(name).stem + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "aborted" in line or "no simulations run" in line]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}): " + "; ".join(bad[:3]))
    return text


def echoed(text, name):
    match = re.search(rf"^{re.escape(name)} = (\S+)", text, re.MULTILINE)
    if not match:
        raise BenchError(f"the log does not print {name}")
    return float(match.group(1))


def operating_point(path):
    """Node voltages from 'print all', skipping device-internal nodes and the sources' own nets."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or "#" in name or name.startswith("@") or "(" in name:
            continue
        try:
            values[name] = float(value)
        except ValueError as error:
            raise BenchError(f"{path}: {line.strip()!r} is not a node voltage") from error
    if "vout" not in values or "vref" not in values:
        raise BenchError(f"{path}: no operating point")
    return values


def nodesets(values):
    skip = {"vsup", "en_src", "ncen_src"}
    return "\n".join(f".nodeset v({name})={value:.10g}" for name, value in values.items() if name not in skip)


def parameter_bounds(source):
    """Lower bounds of the Verilog-A parameters declared from (0:inf) or [0:inf): name, strict."""
    found = re.findall(r"parameter\s+real\s+(\w+)\s*=[^;]*?from\s*([\(\[])\s*0\s*:\s*inf\s*\)", source)
    if not found:
        raise BenchError("the Verilog-A model declares no bounded parameters")
    return {name: bracket == "(" for name, bracket in found}


def outside_bounds(values, bounds):
    """Names of fitted parameters that the compiled model would reject."""
    return [name for name, strict in bounds.items()
            if name in values and (values[name] <= 0 if strict else values[name] < 0)]


def check_reference(vref, vrc, where):
    """The pseudo-transient operating point must have started the bandgap and charged the RC copy."""
    if not 0.55 < vref < 0.65 or abs(vrc - vref) > 2e-3:
        raise BenchError(f"{where}: VREF {vref:.4f} V and VRC {vrc:.4f} V, so the operating point is not the regulating one")


def transistor_circuit(header, netlist, iload):
    circuit = CIRCUIT.read_text().replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
    circuit = circuit.replace("@ILOAD@", f"{iload:g}")
    return circuit


def op_control():
    return """.control
op
print all > op_on.txt
alter Vncen dc = 0
op
print all > op_off.txt
.endc
.end
"""


def refine_control(state):
    ncen = "" if state == "on" else "alter Vncen dc = 0\n"
    return f""".control
{ncen}op
print all > op_{state}_refined.txt
.endc
.end
"""


# noise outputs: name, probe; VREF against VBP gives the real part of their cross-spectrum
NOISE_ON = (("vout", "v(vout)"), ("vref", "v(vref)"), ("vbp", "v(vbp)"), ("split", "v(vref,vbp)"))
NOISE_OFF = (("vout", "v(vout)"), ("vref", "v(vref)"))


def noise_control(suffix, outputs):
    return "".join(f"noise {probe} Vsup {SWEEP} 1\nsetplot previous\nwrdata noise_{name}_{suffix}.txt all\n"
                   for name, probe in outputs)


def ac_lines(excitations, suffix=""):
    lines = []
    for source, _ in excitations:
        lines += [f"alter {source} ac = 1", f"ac {SWEEP}"]
        lines += [f"let {name} = {probe}" for name, probe in PROBES]
        lines += [f"wrdata ac_{source.lower()}{suffix}.txt " + " ".join(name for name, _ in PROBES),
                  f"alter {source} ac = 0"]
    return lines


def on_control():
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "op",
             'echo "vref_v = $&v(vref)"', 'echo "vrc_v = $&v(xcore.vrc)"', 'echo "vout_v = $&v(vout)"']
    lines += ac_lines(EXCITATIONS)
    lines.append(noise_control("on", NOISE_ON))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def off_control():
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "alter Vncen dc = 0", "op",
             'echo "vref_v = $&v(vref)"', 'echo "vrc_v = $&v(xcore.vrc)"', 'echo "vout_v = $&v(vout)"']
    lines += ac_lines(EXCITATIONS_OFF, "_off")
    lines.append(noise_control("off", NOISE_OFF))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def spiceinit():
    """The decks' start-up lines with the sign-off's own [spice] init, its pseudo-transient fallback."""
    with open(CONFIG, "rb") as stream:
        lines = tomllib.load(stream).get("spice", {}).get("init", [])
    if not lines:
        raise BenchError(f"{CONFIG} has no [spice] init, so the operating point would have no fallback")
    return SPICEINIT + "".join(f"{line}\n" for line in lines)


def simulate_transistors(folder, header, netlist, iload):
    """Three ngspice runs: both operating points, then every response from them."""
    (folder / ".spiceinit").write_text(spiceinit())
    circuit = transistor_circuit(header, netlist, iload)
    run_ngspice(folder, "operating.sp", circuit + op_control())
    points = {}
    for state, control in (("on", on_control()), ("off", off_control())):
        point = operating_point(folder / f"op_{state}.txt")
        check_reference(point["vref"], point.get("xcore.vrc", float("nan")), f"NCEN {state}")

        # The fallback stops before VRC has quite caught up with VREF, so Newton
        # finishes from its state and the responses start from that point.
        run_ngspice(folder, f"refine_{state}.sp", circuit + nodesets(point) + "\n" + refine_control(state))
        point = operating_point(folder / f"op_{state}_refined.txt")
        check_reference(point["vref"], point.get("xcore.vrc", float("nan")), f"NCEN {state}, refined")
        text = run_ngspice(folder, f"responses_{state}.sp", circuit + nodesets(point) + "\n" + control)
        for name in ("vref_v", "vout_v"):
            again = echoed(text, name)
            if abs(again - point[name[:-2]]) > 1e-4:
                raise BenchError(f"NCEN {state}: {name} is {again:.5f} V from the set nodes against "
                                 f"{point[name[:-2]]:.5f} V, so the responses are not at the same operating point")
        points[state] = point
    return points


def experiments(folder):
    """The measured responses, one dict per excitation and NCEN state, on a common frequency grid."""
    found = []
    frequency = None
    for excitations, suffix, ncen in ((EXCITATIONS, "", 1.0), (EXCITATIONS_OFF, "_off", 0.0)):
        for source, net in excitations:
            name = f"ac_{source.lower()}{suffix}.txt"
            data = read(folder / name)
            if frequency is None:
                frequency = data[data.scale]
            elif len(data[data.scale]) != len(frequency) or np.any(data[data.scale] != frequency):
                raise BenchError(f"{name}: another frequency grid")
            entry = {probe: vector(data, probe, name) for probe, _ in PROBES}
            entry["inject"] = {net: 1.0} if net else {}
            entry["source"] = source + suffix
            entry["ncen"] = ncen
            found.append(entry)
    return frequency, found


def response(measured, source):
    return next(entry for entry in measured if entry["source"] == source)


def start_shape(frequency, measured, top=30.0):
    """Lag times at their design values, the cascodes' gate line read off FA and FB at low frequency."""
    shape = dict(network.SHAPE_GUESS)
    low = frequency <= top
    if not np.any(low):
        raise BenchError(f"no response below {top:g} Hz to start the gate line from")
    bias = response(measured, "Ibp")
    folding = (bias["fa"][low] + bias["fb"][low]) / 2
    shape["k_nc_bp"] = float(np.mean(np.real(folding / (bias["vbp"] - bias["vin"])[low])))
    supply = response(measured, "Vsup")
    folding = (supply["fa"][low] + supply["fb"][low]) / 2 - shape["k_nc_bp"] * (supply["vbp"] - supply["vin"])[low]
    shape["k_nc_in"] = float(np.mean(np.real(folding / supply["vin"][low])))
    return shape


def ratio_in_situ(values, frequency, measured, band=(2e3, 20e3)):
    """DU2's gm fitted against DU1's from the closed regulator's answer to a current into VRC.

    The VRC net reaches VOUT only through DU2, so VOUT per volt at VRC is DU2's share measured
    against the loop that DU1 closes. It is taken per volt, so that the RC node's own fit does
    not enter. VOUT is linear in gm2, so two solutions give its intercept and slope, and the
    best gm2 follows by least squares over the band.
    """
    keep = (frequency >= band[0]) & (frequency <= band[1])
    drives = {name: measured[name][keep] for name in network.DRIVEN}

    def answer(gm2):
        trial = dict(values, gm2=gm2)
        return network.solve(trial, frequency[keep], drives, {"vrc": np.ones(np.sum(keep))})

    base = answer(0.0)
    slope = answer(1.0)["vout"] - base["vout"]
    target = measured["vout"][keep] * base["vrc"] / measured["vrc"][keep]
    return float(np.real(np.sum(np.conj(slope) * (target - base["vout"]))) / np.sum(np.abs(slope) ** 2))


def supply_in_situ(values, frequency, measured, top=10.0):
    """The VIN coupling at FA that sets the low-frequency PSRR, fitted to VOUT's answer to VIN.

    At low frequency VOUT per volt of VIN is what is left of three paths that nearly cancel
    (twice VREF's ripple, VBP's ripple through the tails and sinks, and VIN's own couplings
    into the folding nodes and GATE), so no single branch fit sets it closely enough. The
    model is driven here as it drives itself, with its fitted ripples. VOUT is linear in a
    current that VIN alone drives, so the least-squares value follows from two solutions,
    each point weighted by the size of the measured VOUT.
    """
    keep = frequency <= top
    if np.sum(keep) < 2:
        raise BenchError(f"fewer than two responses to VIN below {top:g} Hz")
    drives = network.line_drives(values, frequency[keep])

    def answer(coupling):
        return network.solve(dict(values, g_fa_in=coupling), frequency[keep], drives)["vout"]

    base = answer(0.0)
    slope = answer(1.0) - base
    target = measured["vout"][keep] / measured["vin"][keep]
    weight = 1 / np.abs(target) ** 2
    return float(np.real(np.sum(weight * np.conj(slope) * (target - base))) / np.sum(weight * np.abs(slope) ** 2))


def loop_in_situ(values, frequency, measured, top=10.0, iterations=4):
    """GATE's conductance to VIN, fitted to DU1's input behind the loop probe at low frequency.

    Behind the series probe DU1's input carries 1 / (1 + T), and nothing else sets the DC loop
    gain: with T near 75 dB every closed-loop response is blind to it, and GATE's net
    conductance is a small difference of fitted ones. The input is nearly linear in the
    conductance, so a few secant steps, each point weighted by the measured input, reach the
    least-squares value. The value can come out negative, since it stands for what the other
    branches at GATE leave over.
    """
    keep = frequency <= top
    if np.sum(keep) < 2:
        raise BenchError(f"fewer than two loop responses below {top:g} Hz")
    experiment = {key: (value[keep] if isinstance(value, np.ndarray) else value) for key, value in measured.items()}
    target = experiment["fbi"]

    def error(conductance):
        answer = network.predict(dict(values, g_up=conductance), frequency[keep], experiment)["fbi"]
        return answer / target - 1

    first, second = values["g_up"], values["g_up"] * 1.01 + 1e-12
    low, high = error(first), error(second)
    for _ in range(iterations):
        slope = high - low
        step = -float(np.real(np.sum(np.conj(slope) * high)) / np.sum(np.abs(slope) ** 2))
        first, second = second, second + step * (second - first)
        low, high = high, error(second)
    if not np.all(np.isfinite(high)) or np.sqrt(np.mean(np.abs(high) ** 2)) > 0.05:
        raise BenchError("the DC loop gain could not be matched to the transistors' loop probe")
    return second


def fit_network(frequency, measured):
    """Every small-signal parameter, with the fit figures."""
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    fitted = [{key: (value[band] if isinstance(value, np.ndarray) else value) for key, value in entry.items()}
              for entry in measured]
    for entry in fitted:
        entry["inject"] = {net: np.ones(np.sum(band)) * value for net, value in entry["inject"].items()}

    values, residual = network.fit(fitted, frequency[band], start_shape(frequency, measured))
    figure("fit_linear_residual", residual)
    refined = {name: network.refine(start, fitted, frequency[band]) for name, start in network.starts(values).items()}
    bounds = parameter_bounds(VERILOG_A.read_text())
    inside = [name for name in refined if not outside_bounds(refined[name][0], bounds)]
    if not inside:
        raise BenchError("every start of the refinement left parameters outside the Verilog-A bounds: "
                         + "; ".join(f"{name}: {', '.join(outside_bounds(refined[name][0], bounds))}"
                                     for name in refined))
    best = min(inside, key=lambda name: refined[name][1])
    values, residual = refined[best]
    figure("fit_start", list(refined).index(best))
    figure("fit_residual_db", 20 / math.log(10) * residual)
    if 20 / math.log(10) * residual > FIT_LIMIT_DB:
        raise BenchError(f"the network misses the measured responses by {20 / math.log(10) * residual:.1f} dB "
                         f"RMS, more than {FIT_LIMIT_DB} dB, so the fit failed")
    share = ratio_in_situ(values, frequency, response(measured, "Irc"))
    figure("gm2_over_gm1", share / values["gm1"])
    figure("gm2_moved_pct", 100 * (share / values["gm2"] - 1))
    values["gm2"] = share

    values["g_up"] = loop_in_situ(values, frequency, response(measured, "Vfb"))
    supply = response(measured, "Vsup")
    for name in ("ref", "bp"):
        values.update(fitting.fit_ripple(frequency, supply, name))
    values["g_fa_in"] = supply_in_situ(values, frequency, supply)
    return values


def transistor_paths(measured):
    """The transistors' VOUT per volt at VREF and per volt at VBP, VIN held, NCEN on.

    The supply, reference and bias-line excitations each move all three of VIN, VREF and VBP a
    little, so the three paths to VOUT come from solving the three responses together.
    """
    excitations = [response(measured, source) for source in ("Vsup", "Vref", "Ibp")]
    drives = np.stack([np.stack([entry[name] for name in ("vref", "vbp", "vin")], axis=-1) for entry in excitations],
                      axis=1)
    answers = np.stack([entry["vout"] for entry in excitations], axis=-1)
    paths = np.linalg.solve(drives, answers[..., None])[..., 0]
    return paths[:, 0], paths[:, 1]


def bandgap_spectra(noise):
    """The bandgap's noise power at the transistors' nets, from its devices' contributions."""
    return {"vref": block_power(noise["vref_on"], "xbg", "noise_vref_on.txt"),
            "vbp": block_power(noise["vbp_on"], "xbg", "noise_vbp_on.txt"),
            "split": block_power(noise["split_on"], "xbg", "noise_split_on.txt"),
            "vout_on": block_power(noise["vout_on"], "xbg", "noise_vout_on.txt"),
            "vout_off": block_power(noise["vout_off"], "xbg", "noise_vout_off.txt"),
            "vref_off": block_power(noise["vref_off"], "xbg", "noise_vref_off.txt")}


MODEL_KEYS = network.PARAMETERS + network.SHAPES + network.NOISE_PARAMETERS + ("amp_white", "amp_flicker") \
    + tuple(network.ripple_keys("ref")) + tuple(network.ripple_keys("bp"))


def model_card(name, values, ncen):
    text = " ".join(f"{key}={values[key]:.10g}" for key in MODEL_KEYS)
    return f".model {name} chotra_reg ncen={ncen} {text}"


def model_noise_control(outputs):
    return "".join(f"noise {probe} {source} {SWEEP} 1\nsetplot previous\nwrdata model_noise_{name}.txt all\n"
                   for name, probe, source in outputs)


MODEL_NOISE = (("out_on", "v(vout_on)", "Vsup_on"), ("ref_on", "v(refo_on)", "Vsup_on"),
               ("out_off", "v(vout_off)", "Vsup_off"), ("ref_off", "v(refo_off)", "Vsup_off"))


def model_deck(values, osdi):
    """Both NCEN states side by side: VREF's transfer, PSRR, Tian's loop probe and every noise."""
    return f"""Chotra model: the fitted small-signal regulator

{model_card("chotra_on", values, 1)}
{model_card("chotra_off", values, 0)}

* NCEN on, with the loop probe between the divider (FBO) and DU1 (FBI)
Vsup_on sup_on 0 dc 0 ac 0
Rsup_on sup_on vin_on 1
Vref_on ref_on 0 dc 0 ac 0
Vprobe fbi_on fbo_on dc 0 ac 0
Iprobe 0 fbi_on dc 0 ac 0
Non vin_on vout_on fbo_on fbi_on ref_on refo_on 0 chotra_on

* NCEN off
Vsup_off sup_off 0 dc 0 ac 0
Rsup_off sup_off vin_off 1
Vref_off ref_off 0 dc 0 ac 0
Noff vin_off vout_off fb_off fb_off ref_off refo_off 0 chotra_off

.control
pre_osdi {osdi}
set wr_singlescale
set wr_vecnames
option numdgt=10
op
alter Vref_on ac = 1
alter Vref_off ac = 1
ac {SWEEP}
let gain_on = v(vout_on)
let gain_off = v(vout_off)
wrdata model_gain.txt gain_on gain_off
alter Vref_on ac = 0
alter Vref_off ac = 0
alter Vsup_on ac = 1
ac {SWEEP}
let line = v(vout_on)
let line_vin = v(vin_on)
wrdata model_line.txt line line_vin
alter Vsup_on ac = 0
alter Vprobe ac = 1
ac {SWEEP}
let v_vinj = v(fbi_on)
let i_vinj = i(Vprobe)
alter Vprobe ac = 0
alter Iprobe ac = 1
ac {SWEEP}
let v_vinj = ac3.v_vinj
let i_vinj = ac3.i_vinj
let v_iinj = v(fbi_on)
let i_iinj = i(Vprobe)
wrdata model_loop.txt v_vinj i_vinj v_iinj i_iinj
alter Iprobe ac = 0
{model_noise_control(MODEL_NOISE)}.endc
.end
"""


def source_power(data, instance, sources, path):
    """Noise power at the output of the named noise sources of one model instance."""
    total = 0
    for source in sources:
        name = f"onoise_{instance}_{source}"
        total = total + np.asarray(vector(data, name, path), dtype=float) ** 2
    return total


def model_gains(folder):
    """The model's bandgap noise gain for each NCEN state: its bandgap sources at VOUT over them at VREF."""
    gains = {}
    for state, instance in (("on", "non"), ("off", "noff")):
        out = read(folder / f"model_noise_out_{state}.txt")
        ref = read(folder / f"model_noise_ref_{state}.txt")
        at_out = source_power(out, instance, network.BANDGAP_SOURCES, f"model_noise_out_{state}.txt")
        at_ref = source_power(ref, instance, network.BANDGAP_SOURCES, f"model_noise_ref_{state}.txt")
        if np.any(at_ref <= 0):
            raise BenchError(f"the model's reference noise is zero somewhere with NCEN {state}")
        gains[state] = np.sqrt(at_out / at_ref)
    return out[out.scale], gains


def db(value):
    return 20 * math.log10(abs(value))


def agreement(model, transistors):
    """Model against transistors in dB for each NCEN state, and the larger difference."""
    errors = {state: abs(db(model[state]) - db(transistors[state])) for state in ("on", "off")}
    return errors, max(errors.values())


def loop_figures(frequency, loop):
    found = crossings(frequency, loop)
    if not found:
        raise BenchError("the loop gain never crosses 0 dB")
    return max(f for f, _, _ in found), min(margin for _, margin, _ in found)


def network_mismatch(values, frequency, gain, line, gains):
    """The largest difference in dB between the network solved here and the Verilog-A model."""
    ones = np.ones(len(frequency))
    worst = 0.0
    for state, ncen in (("on", 1.0), ("off", 0.0)):
        solved = network.solve(values, frequency, {"vin": 0 * ones, "vref": ones}, ncen=ncen)["vout"]
        worst = max(worst, float(np.max(np.abs(20 * np.log10(np.abs(solved / gain[f"gain_{state}"]))))))
        spectra = network.bandgap_noise(values, frequency, network.noise_paths(values, frequency, ncen))
        ratio = np.sqrt(spectra["vout"] / spectra["vref"]) / gains[state]
        worst = max(worst, float(np.max(np.abs(20 * np.log10(ratio)))))
    solved = network.solve(values, frequency, network.line_drives(values, frequency))["vout"]
    worst = max(worst, float(np.max(np.abs(20 * np.log10(np.abs(solved / line))))))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench",
                                     description="Fit the Chotra model at one corner and judge it against the transistors.")
    parser.add_argument("--iload", type=float, default=1e-4, help="load current (default 0.1 mA)")
    parser.add_argument("--osdi", default=str(ROOT / "build" / "model" / "chotra.osdi"))
    args = parser.parse_args(argv)

    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError) as error:
        complain(f"model bench: run it under signoff ({error})")
        return 1
    if not Path(args.osdi).is_file():
        complain(f"model bench: {args.osdi} is missing (make osdi)")
        return 1

    try:
        points = simulate_transistors(folder, header, netlist, args.iload)
        for state, point in points.items():
            figure(f"vref_{state}_v", point["vref"])
            figure(f"vout_{state}_v", point["vout"])
        return judge(folder, kelvin, Path(args.osdi).resolve())
    except (BenchError, MeasureError, np.linalg.LinAlgError) as error:
        complain(f"model bench: {error}")
        return 1


def judge(folder, kelvin, osdi):
    """Fit the model to the transistors' runs in folder, run it and print every figure."""
    frequency, measured = experiments(folder)
    values = fit_network(frequency, measured)

    # bandgap noise at VREF, VBP and VOUT, and the rest of the regulator's noise as a current into FA
    noise = {f"{name}_{state}": read(folder / f"noise_{name}_{state}.txt")
             for state, outputs in (("on", NOISE_ON), ("off", NOISE_OFF)) for name, _ in outputs}
    noise_frequency = noise["vout_on"][noise["vout_on"].scale]
    if len(noise_frequency) != len(frequency) or np.any(noise_frequency != frequency):
        raise BenchError("the noise runs are on another frequency grid than the responses")
    bandgap = bandgap_spectra(noise)
    found, residual = fitting.fit_noise(values, frequency, bandgap, transistor_paths(measured))
    values.update(found)
    figure("noise_fit_residual_db", 10 / math.log(10) * residual)
    total_on = np.asarray(vector(noise["vout_on"], "onoise_spectrum", "noise_vout_on.txt"), dtype=float) ** 2
    rest = np.maximum(total_on - bandgap["vout_on"], 0)
    zero = np.zeros(len(frequency))
    to_vout = network.solve(values, frequency, {"vin": zero, "vref": zero}, {"fa": np.ones(len(frequency))})["vout"]
    values["amp_white"], values["amp_flicker"] = fitting.fit_power_law(frequency, rest / np.abs(to_vout) ** 2,
                                                                       NOISE_BAND)

    # transistors: bandgap noise gain (its noise at VOUT over its noise at VREF), PSRR and the loop
    gain_tr = {"on": np.sqrt(bandgap["vout_on"] / bandgap["vref"]),
               "off": np.sqrt(bandgap["vout_off"] / bandgap["vref_off"])}
    spot_tr = {state: float(interpolate(frequency, gain_tr[state], SPOT)[0]) for state in gain_tr}
    figure("transistor_gain_on_db", db(spot_tr["on"]))
    figure("transistor_gain_off_db", db(spot_tr["off"]))
    figure("transistor_cut_db", db(spot_tr["off"] / spot_tr["on"]))
    supply = response(measured, "Vsup")
    line_tr = supply["vout"] / supply["vin"]
    loop_tr = return_ratio_from(response(measured, "Vfb")["fbi"], response(measured, "Ifb")["ifb"])

    # the Verilog-A model in ngspice
    run_ngspice(folder, "model.sp", model_deck(values, osdi))
    gain = read(folder / "model_gain.txt")
    model_frequency = gain[gain.scale]
    if len(model_frequency) != len(frequency) or np.any(np.abs(model_frequency / frequency - 1) > 1e-9):
        raise BenchError("the model ran on another frequency grid than the transistors")
    line_data = read(folder / "model_line.txt")
    line = line_data["line"] / line_data["line_vin"]
    probe = read(folder / "model_loop.txt")
    loop = return_ratio_from(probe["v_vinj"], probe["i_iinj"])
    model_noise = np.asarray(read(folder / "model_noise_out_on.txt")["onoise_spectrum"], dtype=float)
    _, gains = model_gains(folder)

    # the network as solved here must be what the Verilog-A model computes
    mismatch = network_mismatch(values, frequency, gain, line, gains)
    figure("network_vs_model_db", mismatch)
    if mismatch > 0.05:
        raise BenchError(f"the Verilog-A model and the fitted network differ by {mismatch:.3f} dB")

    # the judged figures: noise gain at 10 kHz, the model's own cut, and both over the band
    spot = {state: float(interpolate(frequency, gains[state], SPOT)[0]) for state in gains}
    figure("gain_on_db", db(spot["on"]))
    figure("gain_off_db", db(spot["off"]))
    errors, worst = agreement(spot, spot_tr)
    figure("err_on_db", errors["on"])
    figure("err_off_db", errors["off"])
    figure("err_db", worst)
    figure("cut_db", db(spot["off"] / spot["on"]))
    psrr_error, psrr_where = compare.worst_db(frequency, line, line_tr, PSRR_BAND)
    figure("psrr_err_db", psrr_error)
    figure("psrr_err_hz", psrr_where)
    (gain_error, gain_state, gain_where), (floor_error, floor_state, floor_where) = \
        compare.gain_errors(frequency, gains, gain_tr, GAIN_BAND)
    for name, error, state, where in (("gain_err_db", gain_error, gain_state, gain_where),
                                      ("gain_floor_err", floor_error, floor_state, floor_where)):
        figure(name, error)
        if state:
            figure(f"{name.removesuffix('_db')}_hz", where)
            figure(f"{name.removesuffix('_db')}_ncen", 1 if state == "on" else 0)

    # side by side: PSRR and the loop
    for spot_frequency, tag in PSRR_SPOTS:
        figure(f"transistor_psrr_{tag}_db", -compare.spot_db(frequency, line_tr, spot_frequency))
        figure(f"model_psrr_{tag}_db", -compare.spot_db(frequency, line, spot_frequency))
    for source, values_loop in (("transistor", loop_tr), ("model", loop)):
        ugf, margin = loop_figures(frequency, values_loop)
        figure(f"{source}_ugf_hz", ugf)
        figure(f"{source}_pm_deg", margin)

    # curves for make curves
    rc_tr = rc_density(read(folder / "ac_irc.txt"), RC_OHMS, kelvin, frequency, "vout", "ac_irc.txt")
    write_curves(folder / "curves_model.txt", frequency, {
        "ng_on_db": 20 * np.log10(gains["on"]), "ng_off_db": 20 * np.log10(gains["off"]),
        "noise_on_nv": 1e9 * model_noise, "psrr_db": -20 * np.log10(np.abs(line)),
        "loop_db": 20 * np.log10(np.abs(loop)), "loop_deg": np.degrees(np.unwrap(np.angle(loop)))})
    write_curves(folder / "curves_transistor.txt", frequency, {
        "ng_on_db": 20 * np.log10(gain_tr["on"]), "ng_off_db": 20 * np.log10(gain_tr["off"]),
        "noise_on_nv": 1e9 * np.sqrt(total_on + rc_tr ** 2), "psrr_db": -20 * np.log10(np.abs(line_tr)),
        "loop_db": 20 * np.log10(np.abs(loop_tr)), "loop_deg": np.degrees(np.unwrap(np.angle(loop_tr)))})
    write_parameters(folder / "parameters.txt", values)
    return 0


def write_curves(path, frequency, columns):
    names = ["frequency"] + list(columns)
    lines = [" ".join(names)]
    for index, value in enumerate(frequency):
        lines.append(" ".join([f"{value:.6e}"] + [f"{columns[name][index]:.6e}" for name in names[1:]]))
    Path(path).write_text("\n".join(lines) + "\n")


def write_parameters(path, values):
    Path(path).write_text("".join(f"{key} = {value:.6g}\n" for key, value in values.items()))


if __name__ == "__main__":
    sys.exit(main())
