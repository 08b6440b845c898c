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
from model import network

ROOT = Path(__file__).resolve().parent.parent
CIRCUIT = ROOT / "model" / "characterize.sp"
SWEEP = "dec 10 1 10meg"
SPOT = 1e4
RC_OHMS = 16e6

CONFIG = ROOT / "signoff" / "chotra.toml"

# ngspice as signoff sets it up for the decks
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# excitation: (source, net it injects 1 A into, or None for a voltage drive)
EXCITATIONS = (("Vsup", None), ("Vref", None), ("Vfb", None), ("Ifb", "fbi"), ("Irc", "vrc"),
               ("Ifa", "fa"), ("Ifold", "fb"), ("Igate", "gate"), ("Iout", "vout"))
PROBES = (("vin", "v(vin)"), ("vref", "v(vref)"), ("vrc", "v(xcore.vrc)"), ("fa", "v(xcore.fa)"),
          ("fb", "v(xcore.fb)"), ("gate", "v(gate)"), ("vout", "v(vout)"), ("fbo", "v(vfb_out)"),
          ("fbi", "v(vfb_core)"), ("ifb", "i(Vfb)"))
FIT_BAND = (10.0, 10e6)
FIT_LIMIT_DB = 20
NOISE_BAND = (10, 1e5)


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


def noise_control(suffix):
    return f"""noise v(vout) Vsup {SWEEP} 1
setplot previous
wrdata noise_vout_{suffix}.txt all
noise v(vref) Vsup {SWEEP} 1
setplot previous
wrdata noise_vref_{suffix}.txt all
"""


def on_control():
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "op",
             'echo "vref_v = $&v(vref)"', 'echo "vrc_v = $&v(xcore.vrc)"', 'echo "vout_v = $&v(vout)"']
    for source, _ in EXCITATIONS:
        lines += [f"alter {source} ac = 1", f"ac {SWEEP}"]
        lines += [f"let {name} = {probe}" for name, probe in PROBES]
        lines += [f"wrdata ac_{source.lower()}.txt " + " ".join(name for name, _ in PROBES), f"alter {source} ac = 0"]
    lines.append(noise_control("on"))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def off_control():
    return f""".control
set wr_singlescale
set wr_vecnames
option numdgt=10
alter Vncen dc = 0
op
echo "vref_v = $&v(vref)"
echo "vrc_v = $&v(xcore.vrc)"
echo "vout_v = $&v(vout)"
{noise_control("off")}.endc
.end
"""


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
        text = run_ngspice(folder, f"responses_{state}.sp", circuit + nodesets(point) + "\n" + control)
        for name in ("vref_v", "vout_v"):
            again = echoed(text, name)
            if abs(again - point[name[:-2]]) > 1e-4:
                raise BenchError(f"NCEN {state}: {name} is {again:.5f} V from the set nodes against "
                                 f"{point[name[:-2]]:.5f} V, so the responses are not at the same operating point")
        points[state] = point
    return points


def experiments(folder):
    """The measured responses, one dict per excitation, on a common frequency grid."""
    found = []
    frequency = None
    for source, net in EXCITATIONS:
        data = read(folder / f"ac_{source.lower()}.txt")
        if frequency is None:
            frequency = data[data.scale]
        elif len(data[data.scale]) != len(frequency) or np.any(data[data.scale] != frequency):
            raise BenchError(f"ac_{source.lower()}.txt: another frequency grid")
        entry = {name: vector(data, name, source) for name, _ in PROBES}
        entry["inject"] = {net: 1.0} if net else {}
        entry["source"] = source
        found.append(entry)
    return frequency, found


def fit_power_law(frequency, power, band):
    """white + flicker / f over the band, fitted with each point weighted by its own size."""
    keep = (frequency >= band[0]) & (frequency <= band[1]) & (power > 0)
    if np.sum(keep) < 4:
        raise BenchError("too few noise points in the fitting band")
    f, p = frequency[keep], power[keep]
    matrix = np.stack([np.ones_like(f), 1 / f], axis=1) / p[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    return max(white, 0.0), max(flicker, 0.0)


def ratio_in_situ(values, frequency, measured, band=(2e3, 20e3)):
    """DU2's gm fitted against DU1's from the closed regulator's answer to a current into VRC.

    The VRC net reaches VOUT only through DU2, so VOUT per volt at VRC is DU2's share measured
    against the loop that DU1 closes. It is taken per volt, so that the RC node's own fit does
    not enter. VOUT is linear in gm2, so two solutions give its intercept and slope, and the
    best gm2 follows by least squares over the band.
    """
    keep = (frequency >= band[0]) & (frequency <= band[1])
    drives = {"vin": measured["vin"][keep], "vref": measured["vref"][keep]}

    def answer(gm2):
        trial = dict(values, gm2=gm2)
        return network.solve(trial, frequency[keep], drives, {"vrc": np.ones(np.sum(keep))})

    base = answer(0.0)
    slope = answer(1.0)["vout"] - base["vout"]
    target = measured["vout"][keep] * base["vrc"] / measured["vrc"][keep]
    return float(np.real(np.sum(np.conj(slope) * (target - base["vout"]))) / np.sum(np.abs(slope) ** 2))


def fit_ripple(frequency, supply, top=3e4):
    """VREF per volt of VIN as (psr0 + s psr1) / (1 + s tau_ref), below the bandgap loop's own peak."""
    low = frequency <= top
    s = 2j * np.pi * frequency[low]
    ripple = supply["vref"][low] / supply["vin"][low]
    size = np.abs(ripple)
    matrix = np.stack([np.ones_like(s), s, -s * ripple], axis=1) / size[:, None]
    target = ripple / size
    solution, *_ = np.linalg.lstsq(np.concatenate([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    return {"psr0": solution[0], "psr1": solution[1], "tau_ref": max(solution[2], 1e-12)}


def model_card(name, values, ncen):
    keys = [key for key in network.PARAMETERS] + ["tau_mirror", "tau_damp", "ref_white", "ref_flicker",
                                                   "psr0", "psr1", "tau_ref", "amp_white", "amp_flicker"]
    text = " ".join(f"{key}={values[key]:.8g}" for key in keys)
    return f".model {name} chotra_reg ncen={ncen} {text}"


def model_deck(values, osdi):
    """Both NCEN states side by side: noise gain, PSRR, Tian's loop probe and output noise."""
    return f"""Chotra model: the fitted small-signal regulator

{model_card("chotra_on", values, 1)}
{model_card("chotra_off", values, 0)}

* NCEN on, with the loop probe between the divider (FBO) and DU1 (FBI)
Vsup_on sup_on 0 dc 0 ac 0
Rsup_on sup_on vin_on 1
Vref_on ref_on 0 dc 0 ac 0
Vprobe fbi_on fbo_on dc 0 ac 0
Iprobe 0 fbi_on dc 0 ac 0
Non vin_on vout_on fbo_on fbi_on ref_on 0 chotra_on

* NCEN off
Vsup_off sup_off 0 dc 0 ac 0
Rsup_off sup_off vin_off 1
Vref_off ref_off 0 dc 0 ac 0
Noff vin_off vout_off fb_off fb_off ref_off 0 chotra_off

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
wrdata model_line.txt line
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
noise v(vout_on) Vsup_on {SWEEP} 1
setplot previous
wrdata model_noise.txt onoise_spectrum
.endc
.end
"""


def at(frequency, values, spot):
    return complex(np.interp(math.log10(spot), np.log10(frequency), values.real)
                   + 1j * np.interp(math.log10(spot), np.log10(frequency), values.imag))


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
        return judge(folder, header, netlist, kelvin, args)
    except (BenchError, MeasureError, np.linalg.LinAlgError) as error:
        complain(f"model bench: {error}")
        return 1


def judge(folder, header, netlist, kelvin, args):
    points = simulate_transistors(folder, header, netlist, args.iload)
    for state, point in points.items():
        figure(f"vref_{state}_v", point["vref"])
        figure(f"vout_{state}_v", point["vout"])

    # the network, fitted over every excitation
    frequency, measured = experiments(folder)
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    fitted = [{key: (value[band] if isinstance(value, np.ndarray) else value) for key, value in entry.items()}
              for entry in measured]
    for entry in fitted:
        entry["inject"] = {net: np.ones(np.sum(band)) * value for net, value in entry["inject"].items()}
    values, residual = network.fit(fitted, frequency[band])
    figure("fit_linear_residual", residual)
    response_to_vrc = measured[[source for source, _ in EXCITATIONS].index("Irc")]
    values["gm2"] = ratio_in_situ(values, frequency, response_to_vrc)
    values, residual = network.refine(values, fitted, frequency[band])
    figure("fit_residual_db", 20 / math.log(10) * residual)
    if 20 / math.log(10) * residual > FIT_LIMIT_DB:
        raise BenchError(f"the network misses the measured responses by {20 / math.log(10) * residual:.1f} dB "
                         f"RMS, more than {FIT_LIMIT_DB} dB, so the fit failed")
    share = ratio_in_situ(values, frequency, response_to_vrc)
    figure("gm2_over_gm1", share / values["gm1"])
    figure("gm2_moved_pct", 100 * (share / values["gm2"] - 1))
    values["gm2"] = share

    names = [source for source, _ in EXCITATIONS]
    values.update(fit_ripple(frequency, measured[names.index("Vsup")]))

    # reference noise, and the rest of the regulator's noise as a current into FA
    noise = {name: read(folder / f"noise_{name}.txt") for name in ("vout_on", "vref_on", "vout_off", "vref_off")}
    noise_frequency = noise["vout_on"][noise["vout_on"].scale]
    reference = block_power(noise["vref_on"], "xbg", "noise_vref_on.txt")
    values["ref_white"], values["ref_flicker"] = fit_power_law(noise_frequency, reference, NOISE_BAND)
    bandgap_out = {state: block_power(noise[f"vout_{state}"], "xbg", f"noise_vout_{state}.txt") for state in ("on", "off")}
    total_on = np.asarray(vector(noise["vout_on"], "onoise_spectrum", "noise_vout_on.txt"), dtype=float) ** 2
    rest = np.maximum(total_on - bandgap_out["on"], 0)
    zero = np.zeros(len(noise_frequency))
    to_vout = network.solve(values, noise_frequency, {"vin": zero, "vref": zero},
                            {"fa": np.ones(len(noise_frequency))})["vout"]
    values["amp_white"], values["amp_flicker"] = fit_power_law(noise_frequency, rest / np.abs(to_vout) ** 2, NOISE_BAND)

    # transistors: bandgap noise gain (its noise at VOUT over its noise at VREF), the cut, PSRR and the loop
    gain_tr = {}
    for state in ("on", "off"):
        at_vref = block_power(noise[f"vref_{state}"], "xbg", f"noise_vref_{state}.txt")
        gain_tr[state] = np.sqrt(bandgap_out[state] / at_vref)
    spot_tr = {state: float(interpolate(noise_frequency, gain_tr[state], SPOT)[0]) for state in gain_tr}
    figure("transistor_gain_on_db", db(spot_tr["on"]))
    figure("transistor_gain_off_db", db(spot_tr["off"]))
    figure("transistor_cut_db", db(spot_tr["off"] / spot_tr["on"]))

    line_tr = measured[names.index("Vsup")]["vout"]
    loop_tr = return_ratio_from(measured[names.index("Vfb")]["fbi"], measured[names.index("Ifb")]["ifb"])

    # the Verilog-A model in ngspice
    run_ngspice(folder, "model.sp", model_deck(values, Path(args.osdi).resolve()))
    gain = read(folder / "model_gain.txt")
    model_frequency = gain[gain.scale]
    line = read(folder / "model_line.txt")["line"]
    probe = read(folder / "model_loop.txt")
    loop = return_ratio_from(probe["v_vinj"], probe["i_iinj"])
    model_noise = np.asarray(read(folder / "model_noise.txt")["onoise_spectrum"], dtype=float)

    # the network as solved here must be what the Verilog-A model computes
    ones = np.ones(len(model_frequency))
    mismatch = 0.0
    for state, ncen in (("on", 1.0), ("off", 0.0)):
        solved = network.solve(values, model_frequency, {"vin": 0 * ones, "vref": ones}, ncen=ncen)["vout"]
        mismatch = max(mismatch, float(np.max(np.abs(20 * np.log10(np.abs(solved / gain[f"gain_{state}"]))))))
    figure("network_vs_model_db", mismatch)
    if mismatch > 0.05:
        raise BenchError(f"the Verilog-A model and the fitted network differ by {mismatch:.3f} dB")

    spot = {state: abs(at(model_frequency, gain[f"gain_{state}"], SPOT)) for state in ("on", "off")}
    figure("gain_on_db", db(spot["on"]))
    figure("gain_off_db", db(spot["off"]))
    errors, worst = agreement(spot, spot_tr)
    figure("err_on_db", errors["on"])
    figure("err_off_db", errors["off"])
    figure("err_db", worst)
    figure("cut_db", db(spot["off"] / spot["on"]))

    # side by side: PSRR and the loop
    for spot_frequency, tag in ((1e3, "1k"), (1e5, "100k"), (1e6, "1meg")):
        figure(f"transistor_psrr_{tag}_db", -db(at(frequency, line_tr, spot_frequency)))
        figure(f"model_psrr_{tag}_db", -db(at(model_frequency, line, spot_frequency)))
    for source, values_loop, grid in (("transistor", loop_tr, frequency), ("model", loop, model_frequency)):
        ugf, margin = loop_figures(grid, values_loop)
        figure(f"{source}_ugf_hz", ugf)
        figure(f"{source}_pm_deg", margin)

    # curves for make curves
    rc_tr = rc_density(read(folder / "ac_irc.txt"), RC_OHMS, kelvin, noise_frequency, "vout", "ac_irc.txt")
    write_curves(folder / "curves_model.txt", model_frequency, {
        "ng_on_db": 20 * np.log10(np.abs(gain["gain_on"])), "ng_off_db": 20 * np.log10(np.abs(gain["gain_off"])),
        "noise_on_nv": 1e9 * model_noise, "psrr_db": -20 * np.log10(np.abs(line)),
        "loop_db": 20 * np.log10(np.abs(loop)), "loop_deg": np.degrees(np.unwrap(np.angle(loop)))})
    write_curves(folder / "curves_transistor.txt", noise_frequency, {
        "ng_on_db": 20 * np.log10(gain_tr["on"]), "ng_off_db": 20 * np.log10(gain_tr["off"]),
        "noise_on_nv": 1e9 * np.sqrt(total_on + rc_tr ** 2),
        "psrr_db": -20 * np.log10(np.abs(np.interp(noise_frequency, frequency, line_tr))),
        "loop_db": 20 * np.log10(np.abs(np.interp(noise_frequency, frequency, loop_tr))),
        "loop_deg": np.degrees(np.unwrap(np.angle(np.interp(noise_frequency, frequency, loop_tr))))})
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
