#!/usr/bin/env python3
# Read-noise estimate for the noise bench
import argparse
import math
import os
import re
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class Bad(Exception):
    pass


def read_values(path):
    """Name = value lines as ngspice's print writes them; anything else is an error."""
    if not path.is_file():
        raise Bad(f"{path.name} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise Bad(f"{path.name}:{number}: cannot read '{line.strip()}'")
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise Bad(f"{path.name}:{number}: '{match[2]}' is not a number") from None
    if not values:
        raise Bad(f"{path.name} is empty")
    return values


def read_columns(path, columns=(0, 1), strict=True):
    """Rows of the given columns of a wrdata file; the first column is the scale, which must rise."""
    if not path.is_file():
        raise Bad(f"{path.name} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append(tuple(float(words[column]) for column in columns))
        except (ValueError, IndexError):
            raise Bad(f"{path.name}:{number}: cannot read '{line.strip()}'") from None
    if len(rows) < 2:
        raise Bad(f"{path.name} has fewer than two points")
    if any(b[0] < a[0] or (strict and b[0] == a[0]) for a, b in zip(rows, rows[1:])):
        raise Bad(f"{path.name}: the scale does not rise")
    return rows


def device_shares(values, replaced=()):
    """Each device's integrated output noise in V rms, from the totals of one noise run.

    A replaced device may read negative or nan, which is why it is replaced; any other may not.
    """
    names = [name[len("onoise_total"):].lstrip("._") for name in values if name.startswith("onoise_total") and name != "onoise_total"]

    # Drop components (id, 1overf, thermal) of a device named too
    known = set(names)
    devices = [name for name in names if not any(name[i] in "._" and name[:i] in known for i in range(1, len(name)))]
    shares = {}
    for device in devices:
        value = values.get(f"onoise_total.{device}", values.get(f"onoise_total_{device}"))
        if device not in replaced and (value is None or math.isnan(value) or value < 0):
            raise Bad(f"the share of {device} is {value}")
        shares[device] = value
    if not shares:
        raise Bad("no device shares in the noise run")
    total = values.get("onoise_total")
    if all(value >= 0 for value in shares.values()):
        if total is None or abs(math.sqrt(sum(v * v for v in shares.values())) - total) > 0.02 * total:
            raise Bad(f"the device shares do not add up to onoise_total ({total})")
    return shares


def cds_weight(frequency, interval, both=False):
    """Power weight of correlated double sampling, 2 sin^2(pi f dt), one for each of the two samples.

    With both, the run's own phase holds both samples (a difference of two conversions of one output),
    and the weight is the whole |1 - exp(-j 2 pi f dt)|^2 = 4 sin^2(pi f dt).
    """
    if interval is None:
        return 1.0
    return (4 if both else 2) * math.sin(math.pi * frequency * interval) ** 2


def band_weight(low, high, interval, both=False):
    """The CDS weight averaged over a band in log frequency, as for 1/f noise."""
    if interval is None:
        return 1.0
    steps = 200
    return sum(cds_weight(low * (high / low) ** ((i + 0.5) / steps), interval, both) for i in range(steps)) / steps


def replaced_share(folder, phase, tag, kelvin, interval, both=False):
    """4kT gds integrated over the transimpedance from the device's drain-source to the output."""
    gds = read_values(folder / f"{phase}.{tag}.gds.txt").get("gds")
    if gds is None or math.isnan(gds) or gds <= 0:
        raise Bad(f"{phase}.{tag}: gds is {gds}")
    rows = read_columns(folder / f"{phase}.{tag}.z.txt")
    power = 0.0
    # Integrate over log frequency, since the sweep is logarithmic
    for (f1, z1), (f2, z2) in zip(rows, rows[1:]):
        g1, g2 = cds_weight(f1, interval, both), cds_weight(f2, interval, both)
        power += math.log(f2 / f1) * (f1 * g1 * z1 * z1 + f2 * g2 * z2 * z2) / 2
    return math.sqrt(4 * BOLTZMANN * kelvin * gds * power)


def band_runs(folder, phase, bands, interval, both=False):
    """The noise runs of one phase, each with the CDS weight of its band."""
    if bands is None:
        return [(folder / f"{phase}.noise.txt", 1.0)]
    low, high, per_decade = bands
    count = round(math.log10(high / low) * per_decade)
    if count < 1 or abs(low * 10 ** (count / per_decade) - high) > 1e-6 * high:
        raise Bad(f"bands {low:g} to {high:g} Hz do not split into {per_decade:g} a decade")
    edges = [low * 10 ** (i / per_decade) for i in range(count + 1)]
    return [(folder / f"{phase}.noise.{i}", band_weight(edges[i], edges[i + 1], interval, both)) for i in range(count)]


def low_frequency_gain(path):
    """Gain from a run's noise input to its output in its lowest band, where a comparator's gain is flat."""
    values = read_values(path)
    onoise, inoise = values.get("onoise_total"), values.get("inoise_total")
    if onoise is None or inoise is None or not onoise > 0 or not inoise > 0:
        raise Bad(f"{path.name}: no positive onoise_total and inoise_total to refer the shares to the input")
    return onoise / inoise


def estimate(folder, phases, replace, drop, sampled, kelvin, bands=None, interval=None, both=(), referred=(),
             keep=None, quantised=()):
    """Column-referred read noise in V rms, and every share in V rms at the column.

    A phase in both holds both samples of the difference; a phase in referred is read at its input,
    its whole output noise over the gain of its lowest band, as a comparator's decision sees it;
    keep maps a phase to the name parts of the only devices counted in it; quantised is a list of
    (step at the column, conversions).
    """
    shares, total = [], 0.0
    replaced = [device for _, device in replace]
    keep = keep or {}
    for phase, divisor in phases:
        power = {}
        runs = band_runs(folder, phase, bands, interval, phase in both)
        gain = low_frequency_gain(runs[0][0]) if phase in referred else 1.0
        for path, weight in runs:
            found = {device: volts / gain for device, volts in device_shares(read_values(path), replaced).items()}
            if phase in keep:
                found = {device: volts for device, volts in found.items() if any(part in device for part in keep[phase])}
                if not found:
                    raise Bad(f"{path.name}: no share of {', '.join(keep[phase])}")
            else:
                for device in replaced + drop:
                    if device not in found:
                        raise Bad(f"{path.name}: no share of {device} to {'replace' if device in replaced else 'drop'}")
            for device, volts in found.items():
                if device not in replaced and device not in drop:
                    power[device] = power.get(device, 0.0) + weight * volts * volts
        if phase not in keep:
            for tag, device in replace:
                power[f"{device} (4kT.gds)"] = replaced_share(folder, phase, tag, kelvin, interval, phase in both) ** 2
        for device, watts in power.items():
            shares.append((phase, device, math.sqrt(watts) / divisor))
            total += watts / divisor ** 2
    for cs, cf in sampled:
        volts = math.sqrt(BOLTZMANN * kelvin * (cs + cf)) / cs
        shares.append(("sampled", f"kT/C of Cs {cs:g} F with Cf {cf:g} F", volts))
        total += volts ** 2
    for step, conversions in quantised:
        volts = step * math.sqrt(conversions / 12)
        shares.append(("quantised", f"{conversions:g} conversions of {step:g} V steps", volts))
        total += volts ** 2
    return math.sqrt(total), shares


def pair(text, kinds):
    words = text.split(":")
    if len(words) != len(kinds):
        raise argparse.ArgumentTypeError(f"'{text}' needs {len(kinds)} parts separated by ':'")
    try:
        return tuple(kind(word) for kind, word in zip(kinds, words))
    except ValueError:
        raise argparse.ArgumentTypeError(f"cannot read '{text}'") from None


def arguments():
    parser = argparse.ArgumentParser(description="Column-referred read-noise estimate from ngspice .noise runs")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder the deck wrote into")
    parser.add_argument("--temp", type=float, default=None, help="temperature in C (default: SIGNOFF_TEMP)")
    parser.add_argument("--phase", action="append", required=True, type=lambda t: pair(t, (str, float)),
                        help="NAME:DIVISOR, a noise run and its gain from the column to its output")
    parser.add_argument("--replace", action="append", default=[], type=lambda t: pair(t, (str, str)),
                        help="TAG:DEVICE, a device whose share is replaced by 4kT.gds")
    parser.add_argument("--drop", action="append", default=[], help="a device whose share the sampled kT/C term stands for")
    parser.add_argument("--sampled", action="append", default=[], type=lambda t: pair(t, (float, float)),
                        help="CS:CF in farads, the charge that the reset switch traps")
    parser.add_argument("--bands", type=lambda t: pair(t, (float, float, float)),
                        help="LOW:HIGH:PER_DECADE, noise runs in bands, files PHASE.noise.N")
    parser.add_argument("--cds", type=float, action="append",
                        help="seconds between the two samples, to weight the bands; given again, the worst interval is the figure")
    parser.add_argument("--both", action="append", default=[], help="a phase that holds both samples of the difference")
    parser.add_argument("--referred", action="append", default=[],
                        help="a phase read at its noise input, through the gain of its lowest band")
    parser.add_argument("--keep", action="append", default=[], type=lambda t: pair(t, (str, str)),
                        help="PHASE:PART[,PART], the only devices counted in the phase")
    parser.add_argument("--quantised", action="append", default=[], type=lambda t: pair(t, (float, float)),
                        help="STEP:CONVERSIONS, the quantisation of each conversion, STEP in volts at the column")
    parser.add_argument("--figure", default="read_noise_uv")
    return parser


def main(argv=None):
    args = arguments().parse_args(argv)
    temp = args.temp if args.temp is not None else os.environ.get("SIGNOFF_TEMP")
    intervals = args.cds or [None]
    keep = {}
    for phase, parts in args.keep:
        keep.setdefault(phase, []).extend(part.lower() for part in parts.split(",") if part)
    try:
        if temp is None:
            raise Bad("no temperature: give --temp or SIGNOFF_TEMP")
        kelvin = float(temp) + KELVIN
        if any(divisor <= 0 for _, divisor in args.phase) or any(cs <= 0 or cf < 0 for cs, cf in args.sampled):
            raise Bad("a divisor or capacitance is not positive")
        if any(step <= 0 or conversions <= 0 for step, conversions in args.quantised):
            raise Bad("a quantisation step or count is not positive")
        if args.cds is not None and (args.bands is None or any(interval <= 0 for interval in args.cds)):
            raise Bad("--cds needs --bands and a positive interval")
        named = {phase for phase, _ in args.phase}
        for phase in args.both + args.referred + list(keep):
            if phase not in named:
                raise Bad(f"phase {phase} is not one of the --phase runs")
        results = [(interval, *estimate(Path(args.dir), args.phase, args.replace, [d.lower() for d in args.drop],
                                        args.sampled, kelvin, args.bands, interval, args.both, args.referred, keep,
                                        args.quantised)) for interval in intervals]
    except Bad as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    # Report the largest shares at the worst interval, each interval, then the figure
    interval, volts, shares = max(results, key=lambda result: result[1])
    print("noise shares at the column (uV rms)" + (f", {interval * 1e6:g} us apart:" if interval else ":"))
    for phase, device, share in sorted(shares, key=lambda s: -s[2])[:12]:
        print(f"  {phase:9s} {share * 1e6:9.2f}  {device}")
    if len(results) > 1:
        for other, total, _ in results:
            print(f"samples {other * 1e6:g} us apart: {total * 1e6:.2f} uV rms")
    parts = [".noise"] + (["kT/C"] if args.sampled else []) + (["quantisation"] if args.quantised else [])
    print(f"{args.figure} is an estimate from {' plus '.join(parts)}")
    print(f"{args.figure} = {volts * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
