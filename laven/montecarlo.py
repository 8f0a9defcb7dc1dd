"""Mismatch spread of a block's sampled figures over fixed-seed Monte Carlo samples."""

import argparse
import datetime
import math
import os
import re
import shlex
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from laven import spice
from laven.build import ROOT
from laven.crossings import CrossingError, benches_of, load_configuration, names, signoff_version, write_section

FOLDER = ROOT / "build" / "montecarlo"
SECTION = "monte carlo"
SCRIPT = "laven/montecarlo.py"
WORKERS = min(os.cpu_count() or 1, 8)
PRINT_TOLERANCE = 1e-3  # relative, signoff prints five digits and a sigma of three

SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    bench: str
    name: str
    unit: str = ""
    minimum: float = None  # per sample
    maximum: float = None


@dataclass
class Spread:
    bench: str
    name: str
    unit: str
    values: list
    minimum: float = None
    maximum: float = None

    @property
    def figure(self):
        return f"{self.bench}.{self.name}"

    @property
    def mean(self):
        return statistics.fmean(self.values)

    @property
    def sigma(self):
        """Standard deviation with n - 1, as signoff prints it."""
        return statistics.stdev(self.values) if len(self.values) > 1 else 0.0

    @property
    def least(self):
        return min(self.values)

    @property
    def greatest(self):
        return max(self.values)

    @property
    def below(self):
        """Samples below the min, None without one."""
        if self.minimum is None:
            return None
        return sum(value < self.minimum for value in self.values)

    @property
    def above(self):
        """Samples above the max, None without one."""
        if self.maximum is None:
            return None
        return sum(value > self.maximum for value in self.values)


# FIGURES
def sampled_figures(rows):
    """Every figure of a row with samples, in row order, with its unit and the limits that hold each sample.

    A row with a statistic limits the statistic, not each sample, so it gives no limit. Where two rows limit
    the same side, the tighter holds.
    """
    found = {}
    for row in rows:
        if not row.get("samples"):
            continue
        entry = found.setdefault(row["figure"], {"unit": "", "min": [], "max": []})
        entry["unit"] = entry["unit"] or row.get("unit", "")
        if "statistic" in row:
            continue
        for side in ("min", "max"):
            if side in row:
                entry[side].append(row[side])
    return [Figure(*split_figure(figure), entry["unit"], max(entry["min"], default=None),
                   min(entry["max"], default=None))
            for figure, entry in found.items()]


def split_figure(figure):
    bench, dot, name = figure.partition(".")
    if not dot or not bench or not name:
        raise MonteCarloError(f"the figure {figure!r} is not BENCH.NAME")
    return bench, name


def chosen_figures(rows, configured, chosen=None):
    """The figures to sample: those named, or else every figure of a row with samples."""
    sampled = {f"{figure.bench}.{figure.name}": figure for figure in sampled_figures(rows)}
    if chosen is None:
        found = list(sampled.values())
        if not found:
            raise MonteCarloError("the configuration has no row with samples, so name the figures with --figures")
    else:
        units = {row["figure"]: row.get("unit", "") for row in rows[::-1]}
        found = [sampled.get(name) or Figure(*split_figure(name), units.get(name, "")) for name in chosen]
    missing = sorted({figure.bench for figure in found if figure.bench not in configured})
    if missing:
        raise MonteCarloError(f"the configuration has no bench {', '.join(missing)} "
                              f"(it has {', '.join(sorted(configured)) or 'none'})")
    return found


# SAMPLES
def sample_values(out, bench, name, samples):
    """The figure of each sample run, in sample order; a missing or garbled figure raises MonteCarloError."""
    folder = Path(out) / "spec" / bench
    runs = {}
    for path in folder.glob("*_sample_*"):
        match = SAMPLE_FOLDER.match(path.name)
        if match:
            runs.setdefault(match.group(1), {})[int(match.group(2))] = path
    if len(runs) != 1:
        raise MonteCarloError(f"{bench}: samples at {len(runs)} corners ({', '.join(sorted(runs)) or 'none'}), not one")
    corner, found = next(iter(runs.items()))
    if sorted(found) != list(range(1, samples + 1)):
        raise MonteCarloError(f"{bench} at {corner}: {len(found)} sample runs, not samples 1 to {samples}")
    values = []
    for number in range(1, samples + 1):
        log = found[number] / "run.log"
        if not log.is_file():
            raise MonteCarloError(f"{bench} sample {number}: {log} is missing")
        try:
            figures = spice.figures(log.read_text(errors="replace"))
        except spice.SpiceError as error:
            raise MonteCarloError(f"{bench} sample {number}: {error}") from None
        if name not in figures:
            raise MonteCarloError(f"{bench} sample {number} printed no {name}")
        values.append(figures[name])
    return corner, values


def printed_spread(output, bench, corner, name):
    """(least, greatest, sigma) that signoff printed for a figure over the samples, or None."""
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)} mismatch: (.*)$")
    for line in output.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        for item in match.group(1).split(", "):
            key, _, value = item.partition("=")
            if key.strip() == name:
                match = re.fullmatch(r"(\S+?)\.\.(\S+?)\(sigma (\S+)\)", value.strip())
                if not match:
                    return None
                try:
                    return tuple(float(part) for part in match.groups())
                except ValueError:
                    return None
    return None


def agrees(mine, printed, tolerance=PRINT_TOLERANCE):
    return all(math.isclose(a, b, rel_tol=tolerance, abs_tol=1e-9) for a, b in zip(mine, printed))


def sim_command(config, bench, samples, schematic):
    command = ["signoff", "sim", str(Path(config).relative_to(ROOT)), bench]
    return command + (["--schematic"] if schematic else []) + ["--samples", str(samples), "-j", str(WORKERS)]


def run_bench(config, bench, samples, schematic, folder):
    out = Path(folder) / bench
    command = sim_command(config, bench, samples, schematic) + ["--out", str(out.relative_to(ROOT))]
    try:
        result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"),
                                capture_output=True, text=True, check=False)
    except OSError as error:
        raise MonteCarloError(f"{bench}: signoff sim did not finish: {error}") from None
    output = result.stdout + result.stderr
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / f"{bench}.txt").write_text(" ".join(command) + "\n" + output)
    if result.returncode not in (0, 1):
        raise MonteCarloError(f"{bench}: signoff sim exited {result.returncode}")
    return output, result.returncode


def spreads(config, samples, figures, schematic):
    folder = FOLDER / Path(config).stem
    found = []
    outputs = {}
    for figure in figures:
        bench, name = figure.bench, figure.name
        if bench not in outputs:
            outputs[bench] = run_bench(config, bench, samples, schematic, folder)
        output, _ = outputs[bench]
        corner, values = sample_values(folder / bench, bench, name, samples)
        printed = printed_spread(output, bench, corner, name)
        if printed is None:
            raise MonteCarloError(f"{bench}: signoff printed no spread of {name} over the samples")
        spread = Spread(bench, name, figure.unit, values, figure.minimum, figure.maximum)
        if not agrees((spread.least, spread.greatest), printed[:2]) or not agrees((spread.sigma,), printed[2:], 0.01):
            raise MonteCarloError(f"{bench}.{name}: the run logs give {spread.least:g}..{spread.greatest:g} "
                                  f"(sigma {spread.sigma:.3g}), signoff printed {printed[0]:g}..{printed[1]:g} "
                                  f"(sigma {printed[2]:g})")
        found.append((corner, spread))
    return found


# REPORT
def number(value):
    return f"{value:.4g}"


def past_text(spread):
    """Samples past each limit, such as 11 below 70 dB; empty without a limit."""
    parts = []
    if spread.minimum is not None:
        parts.append(f"{spread.below} below {spread.minimum:g} {spread.unit}".rstrip())
    if spread.maximum is not None:
        parts.append(f"{spread.above} above {spread.maximum:g} {spread.unit}".rstrip())
    return " and ".join(parts)


def table(found):
    lines = ["| figure | corner | samples | mean | sigma | min | max | past the limit |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, spread in found:
        past = past_text(spread)
        lines.append(f"| {spread.figure} ({spread.unit}) | {corner} | {len(spread.values)} | {number(spread.mean)} | "
                     f"{number(spread.sigma)} | {number(spread.least)} | {number(spread.greatest)} | {past} |")
    return "\n".join(lines)


def section(made, version, command, config, samples, schematic, elapsed, found):
    benches = list(dict.fromkeys(spread.bench for _, spread in found))
    runs = " and ".join(f"`{' '.join(sim_command(config, bench, samples, schematic))}`" for bench in benches)
    parts = [f"Run on {made} with {version}: `{command}`, that is {runs}, in {elapsed / 60:.1f} min on "
             f"{WORKERS} cores. Each value is read from the run log of its sample. Sigma is taken with n - 1.",
             "",
             table(found)]
    return "\n".join(parts)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m laven.montecarlo")
    parser.add_argument("--config", required=True, help="the block's signoff configuration")
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples, fixed seeds")
    parser.add_argument("--target", required=True, help="document with the monte carlo markers")
    parser.add_argument("--figures", help="BENCH.NAME figures, with commas between them (default: every figure "
                                          "of a row with samples)")
    parser.add_argument("--schematic", action="store_true", help="run on the schematics, not the extracted netlists")
    arguments = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "laven.montecarlo", *argv])
    started = time.monotonic()
    made = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    try:
        if arguments.samples < 2:
            raise MonteCarloError("--samples must be at least 2")
        config = Path(arguments.config).resolve()
        if not config.is_relative_to(ROOT):
            raise MonteCarloError(f"the configuration {config} lies outside the project")
        configuration = load_configuration(config)
        chosen = names(arguments.figures, "--figures") if arguments.figures is not None else None
        figures = chosen_figures(configuration.get("spec", []), benches_of(configuration), chosen)
        version = signoff_version()
        found = spreads(config, arguments.samples, figures, arguments.schematic)
    except (MonteCarloError, CrossingError, tomllib.TOMLDecodeError, OSError, RuntimeError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - started

    for corner, spread in found:
        past = past_text(spread)
        print(f"{spread.figure} at {corner}, {len(spread.values)} samples: mean {number(spread.mean)}, "
              f"sigma {number(spread.sigma)}, min {number(spread.least)}, max {number(spread.greatest)} "
              f"{spread.unit}{', ' + past if past else ''}")
    body = section(made, version, command, config, arguments.samples, arguments.schematic, elapsed, found)
    target = Path(arguments.target)
    try:
        if write_section(SECTION, body, f"Mismatch of {config.stem}", target, SCRIPT):
            print(f"montecarlo: {target} lacked the monte carlo markers, so they were added at its end")
    except (CrossingError, OSError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    print(f"montecarlo: {elapsed:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
