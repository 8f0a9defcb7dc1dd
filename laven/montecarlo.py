"""Mismatch spread of the amplifier's offset, quiescent current and CMRR on its schematic."""

import argparse
import datetime
import math
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from laven import spice
from laven.build import ROOT
from laven.crossings import CONFIG, TARGET, benches_of, load_configuration, signoff_version, write_section

FOLDER = ROOT / "build" / "montecarlo"
FALLBACK = ROOT / "doc" / "montecarlo.md"
SECTION = "monte carlo"
WORKERS = min(os.cpu_count() or 1, 8)
PRINT_TOLERANCE = 1e-3  # relative, signoff prints five digits and a sigma of three

# FIGURES: bench, name, unit, the side of its limit
FIGURES = (
    ("dc", "vos_mv", "mV", None),
    ("dc", "iq_ua", "uA", "max"),
    ("cmrr", "dc_db", "dB", "min"),
)

SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")


class MonteCarloError(RuntimeError):
    pass


@dataclass
class Spread:
    bench: str
    name: str
    unit: str
    values: list
    limit: float = None
    side: str = None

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
    def beyond(self):
        """Samples past the limit: above a max, below a min."""
        if self.limit is None:
            return None
        if self.side == "max":
            return sum(value > self.limit for value in self.values)
        return sum(value < self.limit for value in self.values)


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


def limit_of(rows, figure, side):
    for row in rows:
        if row["figure"] == figure and side in row and row.get("samples"):
            return row[side]
    raise MonteCarloError(f"no row with samples gives {figure} a {side}")


def run_bench(config, bench, samples):
    out = FOLDER / bench
    command = ["signoff", "sim", str(Path(config).relative_to(ROOT)), bench, "--schematic",
               "--samples", str(samples), "-j", str(WORKERS), "--out", str(out.relative_to(ROOT))]
    try:
        result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, OMP_NUM_THREADS="1"),
                                capture_output=True, text=True, check=False)
    except OSError as error:
        raise MonteCarloError(f"{bench}: signoff sim did not finish: {error}") from None
    output = result.stdout + result.stderr
    FOLDER.mkdir(parents=True, exist_ok=True)
    (FOLDER / f"{bench}.txt").write_text(" ".join(command) + "\n" + output)
    if result.returncode not in (0, 1):
        raise MonteCarloError(f"{bench}: signoff sim exited {result.returncode}")
    return output, result.returncode


def spreads(config, samples):
    configuration = load_configuration(config)
    rows = configuration.get("spec", [])
    configured = benches_of(configuration)
    found = []
    outputs = {}
    for bench, name, unit, side in FIGURES:
        if bench not in configured:
            continue
        if bench not in outputs:
            outputs[bench] = run_bench(config, bench, samples)
        output, _ = outputs[bench]
        corner, values = sample_values(FOLDER / bench, bench, name, samples)
        printed = printed_spread(output, bench, corner, name)
        if printed is None:
            raise MonteCarloError(f"{bench}: signoff printed no spread of {name} over the samples")
        limit = limit_of(rows, f"{bench}.{name}", side) if side else None
        spread = Spread(bench, name, unit, values, limit, side)
        if not agrees((spread.least, spread.greatest), printed[:2]) or not agrees((spread.sigma,), printed[2:], 0.01):
            raise MonteCarloError(f"{bench}.{name}: the run logs give {spread.least:g}..{spread.greatest:g} "
                                  f"(sigma {spread.sigma:.3g}), signoff printed {printed[0]:g}..{printed[1]:g} "
                                  f"(sigma {printed[2]:g})")
        found.append((corner, spread))
    return found, sorted(configured)


# REPORT
def number(value):
    return f"{value:.4g}"


def table(found):
    lines = ["| figure | corner | samples | mean | sigma | min | max | past the limit |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, spread in found:
        past = "" if spread.limit is None else (
            f"{spread.beyond} {'above' if spread.side == 'max' else 'below'} {spread.limit:g} {spread.unit}")
        lines.append(f"| {spread.figure} ({spread.unit}) | {corner} | {len(spread.values)} | {number(spread.mean)} | "
                     f"{number(spread.sigma)} | {number(spread.least)} | {number(spread.greatest)} | {past} |")
    return "\n".join(lines)


def section(made, version, config, samples, elapsed, found, configured):
    benches = list(dict.fromkeys(spread.bench for _, spread in found))
    parts = [f"Run on {made} with {version}: `python -m laven.montecarlo --samples {samples}`, that is "
             + " and ".join(f"`signoff sim {config.relative_to(ROOT)} {bench} --schematic --samples {samples}`"
                            for bench in benches)
             + f", in {elapsed / 60:.1f} min on {WORKERS} cores. Each value is read from the run log of its sample. "
               "Sigma is taken with n - 1.",
             "",
             table(found)]
    if "cmrr" not in configured:
        parts += ["", "The configuration lists no cmrr bench, so CMRR was not run."]
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laven.montecarlo")
    parser.add_argument("--samples", type=int, required=True, help="mismatch samples, fixed seeds")
    parser.add_argument("--config", default=str(CONFIG), help="the block's configuration")
    parser.add_argument("--target", default=str(TARGET), help="document with the monte carlo markers")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        print("montecarlo: --samples must be at least 2", file=sys.stderr)
        return 1
    started = time.monotonic()
    made = datetime.datetime.now().strftime("%Y-%m-%d %H:%M")
    try:
        version = signoff_version()
        config = Path(arguments.config).resolve()
        if not config.is_relative_to(ROOT):
            raise MonteCarloError(f"the configuration {config} lies outside the project")
        found, configured = spreads(config, arguments.samples)
        if not found:
            raise MonteCarloError("the configuration lists neither a dc nor a cmrr bench")
    except (MonteCarloError, tomllib.TOMLDecodeError, OSError, RuntimeError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - started

    for corner, spread in found:
        past = "" if spread.limit is None else f", {spread.beyond} past {spread.limit:g}"
        print(f"{spread.figure} at {corner}, {len(spread.values)} samples: mean {number(spread.mean)}, "
              f"sigma {number(spread.sigma)}, min {number(spread.least)}, max {number(spread.greatest)} "
              f"{spread.unit}{past}")
    if "cmrr" not in configured:
        print("montecarlo: the configuration lists no cmrr bench, so CMRR was not run")
    target = Path(arguments.target)
    written = write_section(SECTION, section(made, version, config, arguments.samples, elapsed, found, configured),
                            "laven_opamp mismatch", target, FALLBACK)
    if written != target:
        print(f"montecarlo: {target} lacks the monte carlo markers, so the section went to {written}")
    print(f"montecarlo: {elapsed:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
