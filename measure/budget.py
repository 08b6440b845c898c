"""Output noise split by block: density at a spot frequency and rms in a band."""

import argparse
import math
import sys

import numpy as np

from measure import MeasureError, complain, number
from measure.noise import _sweep, device_vectors, integrate_power, interpolate, rc_density, temperature_kelvin
from measure.spicedata import finite, locate, read, vector

# The device vectors must add up to ngspice's own total within this
TOTAL_TOLERANCE = 0.01


class Block:
    """Devices under an instance path, or under it and touching a net that starts with `net`.

    Extraction renumbers the devices of a drawn cell (X0, X1 ...) but keeps the
    names of its inner nets (xdu1_cs), so a net prefix can still tell which
    schematic instance a device came from.
    """

    def __init__(self, text):
        name, equals, where = text.partition("=")
        path, colon, net = where.partition(":")
        if not equals or not name.strip() or not path.strip() or (colon and not net.strip()):
            raise MeasureError(f"block {text!r} is not NAME=PATH or NAME=PATH:NETPREFIX")
        self.name = name.strip()
        self.path = path.strip().lower().rstrip(".")
        self.net = net.strip().lower() if colon else None

    def holds(self, device, nets):
        device = device.lower()
        if not device.startswith(self.path + "."):
            return False
        if self.net is None:
            return True
        instance = device[len(self.path) + 1:].split(".")[0]
        if instance not in nets:
            raise MeasureError(f"{device}: instance {instance} is not in the netlist")
        return any(net.startswith(self.net) for net in nets[instance])


def subcircuit_nets(path, name):
    """Nets of every instance in subcircuit `name`, keyed by instance name, lower case."""
    try:
        with open(path, encoding="ascii", errors="strict") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from error

    # SPICE continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    nets = {}
    inside = found = False
    for line in lines:
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == name.lower()
            found = found or inside
        elif fields[0].startswith(".ends"):
            inside = False
        elif inside and fields[0][0] in "xmrcdq":
            # Nets end at the model, the last field before the parameters
            plain = [field for field in fields[1:] if "=" not in field]
            if fields[0][0] in "cr":
                terminals = plain[:2]
            else:
                terminals = plain[:-1]
            if not terminals:
                raise MeasureError(f"{path}: instance {fields[0]} has no nets")
            nets[fields[0]] = set(terminals)
    if not found:
        raise MeasureError(f"{path}: no subcircuit {name}")
    if not nets:
        raise MeasureError(f"{path}: subcircuit {name} holds no instances")
    return nets


def assign(devices, blocks, nets):
    """Device names of each block, and those in no block; a device in two blocks is refused."""
    members = {block.name: [] for block in blocks}
    rest = []
    for device in sorted(devices):
        owners = [block.name for block in blocks if block.holds(device, nets)]
        if len(owners) > 1:
            raise MeasureError(f"{device} lies in blocks {' and '.join(owners)}")
        if owners:
            members[owners[0]].append(device)
        else:
            rest.append(device)
    empty = [name for name, found in members.items() if not found]
    if empty:
        raise MeasureError(f"no device noise vector lies in block {', '.join(empty)}")
    return members, rest


def power_of(data, names, path):
    power = 0.0
    for name in names:
        density = data[name]
        if np.iscomplexobj(density):
            raise MeasureError(f"{path}: {name} is complex, not a noise density")
        power = power + finite(density, f"{path}: {name}") ** 2
    return power


def budget(data, blocks, at, low, high, nets=None, rc=None, path="noise data"):
    """Rows of (name, V/rtHz at `at`, Vrms in the band, share of the band's power, devices).

    `rc` is the hand-added resistor's density on the sweep, or None. The rows are the
    blocks in their given order, "other" for the devices in no block, the resistor
    and the total.
    """
    frequency = _sweep(data, path)
    devices = device_vectors(data)
    if not devices:
        raise MeasureError(f"{path}: no device noise vectors (the noise command needs its last argument)")
    total = vector(data, "onoise_spectrum", path)
    if np.iscomplexobj(total):
        raise MeasureError(f"{path}: onoise_spectrum is complex, not a noise density")
    total_power = finite(total, f"{path}: onoise_spectrum") ** 2

    members, rest = assign(devices, blocks, nets or {})
    groups = [(name, members[name]) for name in members]
    if rest:
        groups.append(("other", rest))

    powers = [(name, power_of(data, [devices[device] for device in found], path), len(found)) for name, found in groups]
    summed = sum(power for _, power, _ in powers)
    error = float(np.max(np.abs(summed - total_power) / np.maximum(total_power, 1e-300)))
    if error > TOTAL_TOLERANCE:
        raise MeasureError(f"{path}: the device vectors add up to onoise_spectrum only within {100 * error:.3g} %")

    if rc is not None:
        powers.append(("rc resistor", rc ** 2, 1))
        total_power = total_power + rc ** 2
    powers.append(("total", total_power, len(devices) + int(rc is not None)))

    band_total = integrate_power(frequency, total_power, low, high)
    rows = []
    for name, power, count in powers:
        band = integrate_power(frequency, power, low, high)
        spot = float(interpolate(frequency, np.sqrt(power), at)[0])
        rows.append((name, spot, math.sqrt(band), band / band_total if band_total > 0 else 0.0, count))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.budget",
        description="VOUT noise by block, at a spot frequency and in a band, from an ngspice noise spectrum.")
    parser.add_argument("--noise", required=True, help="noise spectrum (wrdata all of the noise plot)")
    parser.add_argument("--block", action="append", required=True, metavar="NAME=PATH[:NETPREFIX]",
                        help="a block: the devices under instance PATH, or with NETPREFIX those of them "
                             "that touch a net starting with it (needs --netlist)")
    parser.add_argument("--netlist", help="netlist holding the subcircuit named by --subckt")
    parser.add_argument("--subckt", help="subcircuit instantiated at the PATH of the net-prefix blocks")
    parser.add_argument("--rc-ac", help="ac run: VOUT per ampere across the hand-added resistor")
    parser.add_argument("--rc-ohms", help="the hand-added resistor")
    parser.add_argument("--rc-signal", default="v(vout)", help="vector of the ac run (default v(vout))")
    parser.add_argument("--temp-c", help="temperature in C (default SIGNOFF_TEMP)")
    parser.add_argument("--at", default="10k", help="spot frequency (default 10k)")
    parser.add_argument("--band", nargs=2, default=["100", "100k"], metavar=("LO", "HI"),
                        help="band of the rms column (default 100 100k)")
    args = parser.parse_args(argv)

    try:
        at = number(args.at)
        low, high = (number(text) for text in args.band)
        ohms = number(args.rc_ohms) if args.rc_ohms is not None else None
    except ValueError as error:
        parser.error(str(error))
    if (args.rc_ac is None) != (ohms is None):
        parser.error("--rc-ac and --rc-ohms go together")
    if (args.netlist is None) != (args.subckt is None):
        parser.error("--netlist and --subckt go together")

    try:
        blocks = [Block(text) for text in args.block]
        names = [block.name for block in blocks]
        if len(set(names)) != len(names) or {"other", "rc resistor", "total"} & set(names):
            raise MeasureError(f"block names must differ and avoid other, rc resistor and total: {names}")
        if any(block.net for block in blocks) and args.netlist is None:
            raise MeasureError("a block with a net prefix needs --netlist and --subckt")

        nets = subcircuit_nets(locate(args.netlist), args.subckt) if args.netlist else None
        data = read(locate(args.noise))
        rc = None
        if args.rc_ac is not None:
            frequency = _sweep(data, args.noise)
            kelvin = temperature_kelvin(args.temp_c)
            rc = rc_density(read(locate(args.rc_ac)), ohms, kelvin, frequency, args.rc_signal, args.rc_ac)
        rows = budget(data, blocks, at, low, high, nets, rc, args.noise)
    except MeasureError as error:
        complain(f"no budget: {error}")
        return 1

    print(f"{'block':<14}{'nV/rtHz at ' + args.at:>18}{'uVrms ' + args.band[0] + '-' + args.band[1]:>20}"
          f"{'share':>8}{'devices':>9}")
    for name, spot, rms, share, count in rows:
        print(f"{name:<14}{1e9 * spot:>18.5g}{1e6 * rms:>20.5g}{100 * share:>7.2f}%{count:>9d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
