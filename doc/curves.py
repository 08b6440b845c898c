#!/usr/bin/env python3
"""Generates the datasheet curves doc/curve_*.png from bench runs. `make curves` reruns the benches and rebuilds them."""

import argparse
import functools
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, complain  # noqa: E402
from measure import spicedata  # noqa: E402

CONFIG = "signoff/chotra.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ss_hot": "tab:red", "ff_hot": "tab:orange"}
TRANSISTOR_COLOUR = "black"
STYLES = ("-", "--", ":", "-.")

COLUMNS = ("ng_on_db", "ng_off_db", "noise_on_nv", "psrr_db", "loop_db", "loop_deg")
MODEL_FILE = "curves_model.txt"
TRANSISTOR_FILE = "curves_transistor.txt"
MODEL_SOURCE = "fitted per corner from the core extraction with the bandgap and output on the schematic"
TRANSISTOR_SOURCE = "core extracted, bandgap and output on the schematic"

# The line step bench judges its last 10 periods, so VOUT and VIN are drawn about their means there.
LEVEL_WINDOW = 10e-6

# NCEN off settles within tens of microseconds, so its panel shows only the start of the 300 us run
OFF_SPAN = 100e-6

SIZE = (9, 5.5)
DPI = 100
FREQUENCIES = (1, 1e7)

_PARAMETER = re.compile(r"_([a-z][a-z0-9_]*?)_([-+]?\d[\d.e+-]*)(?=_|$)", re.IGNORECASE)


# Run folders

class Run:
    """One run's file, with the corner and bench parameters read off its folder (ss_hot_iload_0.005)."""

    def __init__(self, path):
        self.path = Path(path)
        folder = self.path.parent.name
        corners = [corner for corner in CORNERS if folder == corner or folder.startswith(corner + "_")]
        if not corners:
            raise MeasureError(f"{self.path}: the folder {folder} names none of the corners {', '.join(CORNERS)}")
        self.corner = max(corners, key=len)

        rest = folder[len(self.corner):]
        pairs = _PARAMETER.findall(rest)
        if "".join(f"_{name}_{value}" for name, value in pairs) != rest:
            raise MeasureError(f"{self.path}: cannot read the bench parameters {rest[1:]} of the folder {folder}")
        self.parameters = {name: float(value) for name, value in pairs}

    def settings(self):
        return [f"{value * 1e3:g} mA" if name == "iload" else f"{name} = {value:g}"
                for name, value in self.parameters.items()]

    @property
    def label(self):
        return ", ".join([self.corner, *self.settings()])

    @property
    def phrase(self):
        settings = self.settings()
        return f"{self.corner} at {' and '.join(settings)}" if settings else self.corner

    def order(self):
        return (CORNERS.index(self.corner), sorted(self.parameters.items()))


def find_runs(folder, name):
    runs = sorted((Run(path) for path in Path(folder).rglob(name)), key=Run.order)
    if not runs:
        raise MeasureError(f"{folder}: no {name} in any run folder below it")
    return runs


def one_per_corner(runs, corners, name):
    """The single run of each corner; a second run (another load or a sample) is ambiguous."""
    chosen = {}
    for run in runs:
        if run.corner not in corners:
            complain(f"{run.path}: not drawn, since only {', '.join(corners)} is")
            continue
        if run.corner in chosen:
            raise MeasureError(f"two runs of {name} at {run.corner}: {chosen[run.corner].path} and {run.path}")
        chosen[run.corner] = run
    missing = [corner for corner in corners if corner not in chosen]
    if missing:
        raise MeasureError(f"no {name} at {', '.join(missing)}")
    return [chosen[corner] for corner in corners]


# Model bench curves

class Source:
    def __init__(self, run, kind, data):
        self.run = run
        self.kind = kind
        self.data = data
        self.label = f"{kind} {run.corner}"
        self.colour = TRANSISTOR_COLOUR if kind == "transistors" else COLOURS[run.corner]
        self.width = 2.2 if kind == "transistors" else 1.3
        self.zorder = 1 if kind == "transistors" else 2

    def plot(self, axes, column, style="-", values=None, **options):
        values = self.data[column] if values is None else values
        axes.plot(self.data["frequency"], values, style, color=self.colour, lw=self.width, zorder=self.zorder,
                  **options)


def read_curves(path):
    data = spicedata.read(path)
    if data.scale != "frequency":
        raise MeasureError(f"{path}: the first column is {data.scale}, not frequency")
    unknown = sorted(set(data) - {"frequency", *COLUMNS})
    if unknown:
        raise MeasureError(f"{path}: unknown column {', '.join(unknown)} (known: frequency {' '.join(COLUMNS)})")
    for name, values in data.items():
        if np.iscomplexobj(values):
            raise MeasureError(f"{path}: column {name} is given twice")
        spicedata.finite(values, f"{path}: {name}")

    frequency = data["frequency"]
    if len(frequency) < 2:
        raise MeasureError(f"{path}: a curve needs at least two frequencies")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies must be positive and rising")
    return data


def model_sources(folder):
    sources = []
    for run in one_per_corner(find_runs(folder, MODEL_FILE), CORNERS, MODEL_FILE):
        sources.append(Source(run, "model", read_curves(run.path)))
    for run in one_per_corner(find_runs(folder, TRANSISTOR_FILE), ("tt",), TRANSISTOR_FILE):
        sources.append(Source(run, "transistors", read_curves(run.path)))
    return sources


def having(sources, column, notes):
    """The sources whose file has the column; each one without it is reported and noted for the caption."""
    present = []
    for source in sources:
        if column in source.data:
            present.append(source)
        else:
            complain(f"{source.run.path}: no column {column}, so {source.label} is left out of that curve")
            notes.append(f"The {source.label} curve is left out because its file has no {column} column.")
    if not present:
        raise MeasureError(f"no file has the column {column}")
    return present


def model_caption(what, sources, notes, run_label):
    corners = [source.run.corner for source in sources if source.kind == "model"]
    corner_list = ", ".join(corners[:-1]) + " and " + corners[-1] if len(corners) > 1 else corners[0]
    sentences = [what, f"Model at {corner_list}, {MODEL_SOURCE}.", f"Transistors at tt, {TRANSISTOR_SOURCE}.",
                 *dict.fromkeys(notes), f"Bench model of {CONFIG}, {run_label}."]
    return " ".join(sentences)


def frequency_axis(axes):
    axes.set_xscale("log")
    axes.set_xlim(*FREQUENCIES)
    axes.grid(True, which="major", alpha=0.5)
    axes.grid(True, which="minor", alpha=0.15)


def draw_noise_gain(sources, out, run_label):
    notes = []
    figure, axes = start("Bandgap noise gain, NCEN on and off")
    for column, style in (("ng_on_db", "-"), ("ng_off_db", "--")):
        for source in having(sources, column, notes):
            source.plot(axes, column, style)

    handles = [Line2D([], [], color=source.colour, lw=source.width, label=source.label) for source in sources]
    handles += [Line2D([], [], color="gray", ls="-", label="NCEN on"),
                Line2D([], [], color="gray", ls="--", label="NCEN off")]
    axes.legend(handles=handles, fontsize=8, ncol=2)
    frequency_axis(axes)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VOUT per volt of reference noise (dB)")
    caption = model_caption("Bandgap noise gain, VOUT per volt of noise at the reference, with NCEN on (solid) "
                            "and off (dashed).", sources, notes, run_label)
    return finish(figure, out / "curve_noise_gain.png", caption)


def draw_single(column, title, ylabel, what, name, log, sources, out, run_label):
    """One response of every source on a frequency axis."""
    notes = []
    figure, axes = start(title)
    for source in having(sources, column, notes):
        source.plot(axes, column, label=source.label)
    if log:
        axes.set_yscale("log")
    axes.legend(fontsize=8)
    frequency_axis(axes)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(ylabel)
    caption = model_caption(what, sources, notes, run_label)
    return finish(figure, out / name, caption)


draw_output_noise = functools.partial(
    draw_single, "noise_on_nv", "Output noise density, NCEN on", "Output noise (nV/\u221aHz)",
    "Output noise density at VOUT with NCEN on.", "curve_output_noise.png", True)
draw_psrr = functools.partial(
    draw_single, "psrr_db", "Power-supply rejection, VIN to VOUT", "PSRR (dB)",
    "Power-supply rejection from VIN to VOUT.", "curve_psrr.png", False)


def draw_loop(sources, out, run_label):
    notes = []
    figure, (gain, phase) = start("Outer loop gain and phase", panels=2)
    for source in having(sources, "loop_db", notes):
        source.plot(gain, "loop_db", label=source.label)
    for source in having(sources, "loop_deg", notes):
        source.plot(phase, "loop_deg", values=np.degrees(np.unwrap(np.radians(source.data["loop_deg"]))))
    gain.axhline(0, color="gray", lw=0.8)
    gain.legend(fontsize=8)
    for axes in (gain, phase):
        frequency_axis(axes)
    gain.set_ylabel("Gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    caption = model_caption("Outer loop gain (top) and phase (bottom).", sources, notes, run_label)
    return finish(figure, out / "curve_loop.png", caption)


# Transient benches

def waveform(run, names):
    data = spicedata.read(run.path)
    time = spicedata.finite(spicedata.vector(data, "time", str(run.path)), f"{run.path}: time")
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError(f"{run.path}: time must rise over at least two points")
    signals = [spicedata.finite(spicedata.vector(data, name, str(run.path)), f"{run.path}: {name}") for name in names]
    return time, signals


def styled(runs):
    """Colour by corner and line style by the order of the runs within it."""
    seen = {}
    for run in runs:
        style = STYLES[seen.get(run.corner, 0) % len(STYLES)]
        seen[run.corner] = seen.get(run.corner, 0) + 1
        yield run, COLOURS[run.corner], style


def listing(runs):
    labels = [run.phrase for run in runs]
    return ", ".join(labels[:-1]) + " and " + labels[-1] if len(labels) > 1 else labels[0]


def draw_startup(folder, out, run_label):
    on_runs = find_runs(folder, "startup.txt")
    off_runs = find_runs(folder, "startup_off.txt")
    figure, (on, off) = start("VOUT start-up from the VIN ramp", panels=2, share=False)

    for axes, runs, scale, unit in ((on, on_runs, 1e3, "ms"), (off, off_runs, 1e6, "us")):
        for run, shade, style in styled(runs):
            time, (vout,) = waveform(run, ["v(vout)"])
            axes.plot(time * scale, vout, style, color=shade, lw=1.3, label=run.label)
        axes.set_xlim(0, OFF_SPAN * scale if axes is off else None)
        axes.set_xlabel(f"Time ({unit})")
        axes.set_ylabel("VOUT (V)")
        axes.grid(True, alpha=0.5)
    on.legend(title="NCEN on", fontsize=8, title_fontsize=8, loc="lower right")
    off.legend(title="NCEN off", fontsize=8, title_fontsize=8, loc="lower right")

    caption = (f"VOUT while VIN ramps from 0 V to the corner's supply in 10 us from time zero, with NCEN on "
               f"(top, {listing(on_runs)}) and NCEN off (bottom, {listing(off_runs)}), each load a resistor "
               f"drawing that current at 1.2 V. The NCEN off panel shows the first {OFF_SPAN * 1e6:g} us of "
               f"its run. Transistors, {TRANSISTOR_SOURCE}. "
               f"Benches startup and startup_off of {CONFIG}, {run_label}.")
    return finish(figure, out / "curve_startup.png", caption)


def swing(time, signal, window=LEVEL_WINDOW):
    """Mean and peak-to-peak of a signal over the last `window` seconds of its run."""
    last = time >= time[-1] - window
    if np.count_nonzero(last) < 2:
        raise MeasureError(f"fewer than two points in the last {window * 1e6:g} us")
    return float(np.mean(signal[last])), float(np.ptp(signal[last]))


def draw_transients(folder, out, run_label):
    line_runs = find_runs(folder, "linestep.txt")
    load_runs = find_runs(folder, "loadstep.txt")
    figure, (line, load) = start("Line and load transients", panels=2, share=False)

    for run, shade, style in styled(line_runs):
        time, (vout, vin) = waveform(run, ["v(vout)", "v(vin)"])
        vout_level, vout_swing = swing(time, vout)
        vin_level, _ = swing(time, vin)
        line.plot(time * 1e6, (vin - vin_level) * 1e3, style, color="gray", lw=0.9, label=f"VIN, {run.label}")
        line.plot(time * 1e6, (vout - vout_level) * 1e3, style, color=shade, lw=1.3,
                  label=f"VOUT, {run.label}, {vout_swing * 1e3:.1f} mV pp")
    line.set_ylabel("From the mean (mV)")
    line.legend(fontsize=8, loc="upper left")

    for run, shade, style in styled(load_runs):
        time, (vout,) = waveform(run, ["v(vout)"])
        change = (vout - vout[0]) * 1e3
        load.plot(time * 1e6, change, style, color=shade, lw=1.3,
                  label=f"VOUT, {run.label}, lowest {-np.min(change):.1f} mV")
    load.set_ylabel("VOUT from 0.5 mA level (mV)")
    load.legend(fontsize=8, loc="lower right")

    for axes in (line, load):
        axes.set_xlim(0, None)
        axes.set_xlabel("Time (us)")
        axes.grid(True, alpha=0.5)

    caption = (f"Top, VIN stepping 50 mV pp at 1 MHz and the VOUT it causes ({listing(line_runs)}), each drawn "
               f"about its mean over the last {LEVEL_WINDOW * 1e6:g} us, where the bench judges the swing. "
               f"Bottom, VOUT when the load steps from 0.5 to 3 mA in 1 us at 10 us ({listing(load_runs)}), "
               f"drawn from its level at 0.5 mA. Transistors, {TRANSISTOR_SOURCE}. "
               f"Benches linestep and loadstep of {CONFIG}, {run_label}.")
    return finish(figure, out / "curve_transients.png", caption)


# Figure frame

def start(title, panels=1, share=True):
    figure, axes = plt.subplots(panels, 1, figsize=SIZE, dpi=DPI, sharex=share and panels > 1, squeeze=False)
    figure.suptitle(title, fontsize=12)
    figure.subplots_adjust(left=0.09, right=0.97, top=0.92, bottom=0.21, hspace=0.45 if not share else 0.12)
    axes = list(axes[:, 0])
    return (figure, axes[0]) if panels == 1 else (figure, axes)


def finish(figure, path, caption):
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, 170)), fontsize=7, va="bottom", ha="left")
    return figure, path, caption


def save(figure, path, caption):
    figure.savefig(path, dpi=DPI, metadata={"Title": figure.get_suptitle(), "Description": caption})
    plt.close(figure)
    print(f"{path.name}: {caption}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/curves.py", description="Draw the datasheet curves.")
    parser.add_argument("--model-dir", help="output of the model bench at tt, ss_cold, ss_hot and ff_hot")
    parser.add_argument("--bench-dir", help="runs of startup, startup_off, linestep and loadstep")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    parser.add_argument("--run-label", required=True, help="run and date for every caption, e.g. 'signoff sim, 2026-12-24'")
    args = parser.parse_args(argv)
    if not args.model_dir and not args.bench_dir:
        parser.error("give --model-dir, --bench-dir or both")

    out = Path(args.out)
    try:
        for folder in filter(None, (args.model_dir, args.bench_dir)):
            if not Path(folder).is_dir():
                raise MeasureError(f"{folder}: no such folder")
        if not out.is_dir():
            raise MeasureError(f"{out}: no such folder")

        # Draw everything before saving, so that a bad input leaves no PNG half replaced
        drawn = []
        if args.model_dir:
            sources = model_sources(args.model_dir)
            for draw in (draw_noise_gain, draw_output_noise, draw_psrr, draw_loop):
                drawn.append(draw(sources, out, args.run_label))
        if args.bench_dir:
            drawn.append(draw_startup(args.bench_dir, out, args.run_label))
            drawn.append(draw_transients(args.bench_dir, out, args.run_label))
    except MeasureError as error:
        complain(f"curves: {error}")
        return 1

    for figure, path, caption in drawn:
        save(figure, path, caption)
    return 0


if __name__ == "__main__":
    sys.exit(main())
