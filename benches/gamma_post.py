"""Figures of the gamma bench, from the spectra and figures that benches/gamma.sp leaves in its run folder."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from laven import noise, spice  # noqa: E402
from laven.build import load_grid  # noqa: E402

DEVICE = "grid_n07"
INSTANCE = "xdut"
OVERDRIVES = (100, 200, 300, 500)  # mV
FLICKER_SHARE = 0.01
CHANNEL_TERMS = ("idid", "igig", "ididedge")  # PSP's channel noise, uncorrelated and gate-correlated parts
FLICKER_TERMS = ("flicker", "1overf")
AMPLITUDE = "voltage-density"
SPECTRA = "Noise Spectral Density Curves"
RESISTOR_SANITY = (0.5, 2.0)


class BenchError(RuntimeError):
    pass


def read_raw(path):
    """An ngspice ASCII raw file as (plot name, [(name, type, values)]); the first column is the scale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no variable or point count in the header") from None
    columns = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit():
            raise BenchError(f"{path}: unreadable variable line {line!r}")
        columns.append((fields[1], fields[2], []))
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise BenchError(f"{path}: no Values section after {count} variables")
    numbers = []
    for line in lines[index + 1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise BenchError(f"{path}: unreadable value line {line!r}") from None
    if len(numbers) != count * points or points < 1:
        raise BenchError(f"{path}: {len(numbers)} values for {count} variables of {points} points")
    for position, number in enumerate(numbers):
        columns[position % count][2].append(number)
    return header.get("Plotname", ""), columns


def quiet_point(columns, channel, flicker):
    """(frequency, channel amplitude) at the lowest frequency where flicker noise is below 1 % of the channel noise.

    `channel` and `flicker` pick columns by name. Every spectrum must be an amplitude density.
    """
    scale = columns[0][2]
    picked, flickers = [], []
    for name, kind, values in columns[1:]:
        if kind != AMPLITUDE:
            raise BenchError(f"spectrum {name} is a {kind}, not an amplitude density ({AMPLITUDE})")
        if channel(name):
            picked.append(values)
        elif flicker(name):
            flickers.append(values)
    if not picked:
        raise BenchError("no channel noise term in the spectra")
    for point in sorted(range(len(scale)), key=scale.__getitem__):
        frequency = scale[point]
        thermal = sum(values[point] ** 2 for values in picked)
        excess = sum(values[point] ** 2 for values in flickers)
        if thermal > 0 and excess < FLICKER_SHARE * thermal:
            return frequency, math.sqrt(thermal)
    raise BenchError(f"flicker noise is not below {FLICKER_SHARE:.0%} of the channel noise up to {max(scale):g} Hz")


def device_terms(instance):
    channel = re.compile(rf"^onoise_n\.{re.escape(instance)}\.(.+\.)?n\w+_({'|'.join(CHANNEL_TERMS)})$")
    flicker = re.compile(rf"^onoise_\w\.{re.escape(instance)}\.(.+\.)?\w+_({'|'.join(FLICKER_TERMS)})$")
    return (lambda name: bool(channel.match(name))), (lambda name: bool(flicker.match(name)))


def resistor_terms():
    return (lambda name: name == "onoise_spectrum"), (lambda name: name.endswith(tuple(f"_{term}" for term in FLICKER_TERMS)))


def spectrum(path, terms):
    plot, columns = read_raw(path)
    if plot != SPECTRA:
        raise BenchError(f"{path} holds the plot {plot!r}, not the {SPECTRA}")
    return quiet_point(columns, *terms)


def figure(values, name):
    if name not in values:
        raise BenchError(f"the deck printed no {name}")
    return values[name]


def figures(folder, log, temp, device=DEVICE):
    """Every figure of the bench, in print order; the resistor comes first and gates the rest."""
    folder = Path(folder)
    log = Path(log)
    if not log.is_file():
        raise BenchError(f"{log} is missing")
    values = spice.figures(log.read_text())
    found = {}
    _, amplitude = spectrum(folder / "noise_resistor.raw", resistor_terms())
    found["resistor"] = noise.gamma_from_noise(amplitude, figure(values, "gdo_resistor"), temp)
    low, high = RESISTOR_SANITY
    if not low < found["resistor"] < high:
        return found, BenchError(f"a 10 kOhm resistor gives gamma = {found['resistor']:.4g}; the spectra are not "
                                 "amplitude densities or the arithmetic is wrong, so no device figure is printed")
    cell = next((cell for cell in load_grid().cells() if cell["name"] == device), None)
    if cell is None:
        raise BenchError(f"{device} is not a grid cell")
    mu0, vsat = noise.velocity_saturation(cell["device"], cell["l"], figure(values, "thesat"))
    found["mu0"], found["vsat"] = mu0, vsat
    for overdrive in OVERDRIVES:
        frequency, amplitude = spectrum(folder / f"noise_ov{overdrive}.raw", device_terms(INSTANCE))
        found[f"read_hz_ov{overdrive}"] = frequency
        found[f"sim_ov{overdrive}"] = noise.gamma_from_noise(amplitude, figure(values, f"gdo_ov{overdrive}"), temp)
        found[f"model_ov{overdrive}"] = noise.gamma(overdrive / 1000, cell["l"], mu0, vsat)
    return found, None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not folder or temp is None:
        print("gamma_post: SIGNOFF_DIR and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2
    try:
        found, failure = figures(folder, Path(folder) / "run.log", float(temp))
    except (BenchError, noise.NoiseError, spice.SpiceError, ValueError) as error:
        print(f"gamma_post: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if failure:
        print(f"gamma_post: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
