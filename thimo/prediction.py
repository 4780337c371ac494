# ------------------------------------------------------------------
# prediction.py  predicted against Monte Carlo mirror sigma
# ------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, mismatch
from .arguments import Parser, predict_options
from .placement import DEVICES
from .pair import TEMPERATURE, SizeError, read_fit, size_pair

POINTS = (0.05, 1.0, 3.0, 10.0, 100.0)
SIGMA = 2.0
COPIES = 200
SEED = 11
BOUND = 0.30
SUPPLY = 3.3
LIMIT = 1000
FEWEST_COPIES = 2

# Peaks read with getrusage on a pfet run with one worker: Python held 142 MiB
# at 20 copies and 145 MiB at 200 (about 15 KiB a copy), ngspice 184 MiB on a
# deck of 200 kit devices and 556 MiB on one of 668 (about 0.8 MiB a device).
# A deck holds fewer than LIMIT devices, so eight workers need about 6.5 GiB of
# ngspice at any count, and 100,000 copies add about 1.5 GiB of Python.
MOST_COPIES = 100_000


class PredictionError(ValueError):
    pass


@dataclass
class Point:
    device: str
    inversion: float
    pair: object
    copies: int
    decks: tuple = ()
    sigma_mc: float = math.nan
    mean_error: float = math.nan
    sigma_simple: float = math.nan

    @property
    def error(self):
        """sigma_pred/sigma_MC - 1 of Thimo's own (EKV) prediction."""
        return self.pair.sigma / self.sigma_mc - 1.0

    @property
    def scatter(self):
        """Relative standard error of the Monte Carlo sigma."""
        return 1.0 / math.sqrt(2.0 * (self.copies - 1))


def within_bound(predicted, simulated, bound=BOUND):
    if not (math.isfinite(predicted) and math.isfinite(simulated)) or predicted <= 0 or simulated <= 0:
        raise PredictionError(f"sigma must be finite and above 0, not {predicted} and {simulated}")
    return abs(predicted / simulated - 1.0) <= bound


# ------------------------------------------------------------------
# Split into decks
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Deck:
    index: int
    seed: int
    mirrors: tuple

    @property
    def devices(self):
        return sum(kit_devices(pair) for pair, _ in self.mirrors)


def kit_devices(pair):
    """Kit instances of one copy of a mirror, both sides."""
    return 2 * pair.side.series * pair.side.parallel


def check_copies(copies):
    if isinstance(copies, bool) or not isinstance(copies, int) or not FEWEST_COPIES <= copies <= MOST_COPIES:
        raise PredictionError(f"copies must be a whole number from {FEWEST_COPIES} to {MOST_COPIES}, not {copies}")
    return copies


def split(pairs, copies, seed, limit=LIMIT):
    """Every copy of every pair once, in decks of fewer than limit kit devices.

    The cut depends on the unit counts alone, never on the machine, so every
    copy keeps its deck and its seed wherever the test runs.
    """
    check_copies(copies)
    if not pairs:
        raise PredictionError("no mirror to simulate")
    mirrors = [(pair, copy) for copy in range(copies) for pair in pairs]
    weights = [kit_devices(pair) for pair, _ in mirrors]
    largest = max(weights)
    if largest >= limit:
        raise PredictionError(f"one mirror copy holds {largest} kit devices, not fewer than {limit}")
    total = sum(weights)

    # even cut by the midpoint of each mirror, one more deck until all fit
    count = math.ceil(total / (limit - 1))
    while True:
        groups = [[] for _ in range(count)]
        before = 0
        for mirror, weight in zip(mirrors, weights):
            groups[min(int((before + weight / 2) * count / total), count - 1)].append(mirror)
            before += weight
        groups = [group for group in groups if group]
        if all(sum(kit_devices(pair) for pair, _ in group) < limit for group in groups):
            break
        count += 1

    return [Deck(index, seed + index, tuple(group)) for index, group in enumerate(groups)]


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def _tag(inversion):
    return f"{inversion:g}".replace(".", "p")


def _name(pair, copy):
    return f"f{_tag(pair.inversion)}c{copy}"


def _side(lines, prefix, drain, gate, rail, side):
    """Series units from the rail to the drain, repeated for each parallel string."""
    model = f"sky130_fd_pr__{side.device}"
    for string in range(side.parallel):
        nodes = [rail] + [f"{prefix}s{string}n{unit}" for unit in range(1, side.series)] + [drain]
        for unit in range(side.series):
            lines.append(f"X{prefix}s{string}u{unit} {nodes[unit + 1]} {gate} {nodes[unit]} {rail} {model} "
                         f"W={side.w:g} L={side.l:g} nf=1 mult=1 m=1")


def deck_text(device, deck):
    """The deck's mirror copies, output drain held at the diode voltage."""
    polarity = DEVICES[device]["polarity"]
    rail = "vdd" if polarity == "p" else "0"
    lines = [
        f"* thimo prediction {device} tt_mm deck {deck.index} seed {deck.seed} "
        f"mirrors {len(deck.mirrors)} devices {deck.devices}",
        f".lib {kit.model_library()} tt_mm",
        f".option seed={deck.seed}",
        ".temp 27",
        "",
        f"Vdd vdd 0 {SUPPLY}",
        "",
    ]
    for pair, copy in deck.mirrors:
        name = _name(pair, copy)
        diode, held, output = f"d{name}", f"h{name}", f"o{name}"
        if polarity == "p":
            lines.append(f"I{name} {diode} 0 {pair.current:.6e}")
        else:
            lines.append(f"I{name} vdd {diode} {pair.current:.6e}")
        _side(lines, f"d{name}", diode, diode, rail, pair.side)
        lines.append(f"E{name} {held} 0 {diode} 0 1")
        lines.append(f"V{name} {held} {output} 0")
        _side(lines, f"o{name}", output, diode, rail, pair.side)
    lines += ["", ".op", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------
# Run and read
# ------------------------------------------------------------------

def read_ratios(raw, mirrors):
    """Output over diode current of each mirror copy, in the order given."""
    names = {name.lower(): name for name in raw.get_trace_names()}
    values = np.empty(len(mirrors))
    for position, (pair, copy) in enumerate(mirrors):
        key = f"i(v{_name(pair, copy)})"
        if key not in names:
            raise PredictionError(f"ngspice output lacks {key}")
        wave = np.real(np.asarray(raw.get_trace(names[key]).get_wave(), dtype=complex))
        if wave.size != 1 or not np.isfinite(wave[0]) or wave[0] == 0:
            raise PredictionError(f"ngspice output holds no usable current for {key}")
        values[position] = abs(wave[0]) / pair.current
    return values


def _read_raw(path):
    from spicelib import RawRead

    try:
        return RawRead(str(path), traces_to_read="*", verbose=False)
    except Exception as error:
        raise PredictionError(f"ngspice output {path} is unreadable: {error}") from None


def read_output(path, pairs, copies):
    """Ratios by i_f from one output file that holds every copy."""
    raw = _read_raw(path)
    return {pair.inversion: read_ratios(raw, [(pair, copy) for copy in range(copies)]) for pair in pairs}


def ngspice():
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    if not NGspiceSimulator.spice_exe:
        raise PredictionError("ngspice not found")
    return list(NGspiceSimulator.spice_exe)


def run_deck(folder, text):
    """One ngspice run in its own folder, one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "prediction.spice"
    raw = folder / "prediction.raw"
    log = folder / "prediction.log"
    netlist.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    for stale in (raw, log):
        stale.unlink(missing_ok=True)

    # The thread count goes in the child's own environment. fit.run_deck sets
    # os.environ instead, which races when several decks start at once.
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    command = ngspice() + ["-b", "-o", log.name, "-r", raw.name, netlist.name]
    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, check=False)
    except OSError as error:
        raise PredictionError(f"ngspice failed on {netlist}: {error}") from None
    if done.returncode != 0 or not raw.is_file():
        text = log.read_text(errors="replace") if log.is_file() else ""
        text += done.stderr.decode(errors="replace")
        last = [line for line in text.splitlines() if "rror" in line][:1] or ["no error line in the log"]
        raise PredictionError(f"ngspice failed on {netlist} (exit {done.returncode}): {last[0].strip()}")
    return _read_raw(raw)


def _run(device, deck, folder):
    try:
        return read_ratios(run_deck(folder / f"deck{deck.index:02d}", deck_text(device, deck)), deck.mirrors)
    except PredictionError as error:
        raise PredictionError(f"deck {deck.index} (seed {deck.seed}): {error}") from None


def workers_available():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def simulate(device, decks, folder, workers=None):
    """Ratios by i_f over every copy, from the decks run side by side."""
    if workers is None:
        workers = workers_available()
    if workers < 1:
        raise PredictionError(f"workers must be at least 1, not {workers}")
    workers = min(workers, len(decks))
    folder = Path(folder)

    # Results are taken in deck order. The first failure fails the whole run
    # once the decks already started have ended.
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = [pool.submit(_run, device, deck, folder) for deck in decks]
        try:
            results = [run.result() for run in runs]
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    # every copy exactly once
    found = {}
    for deck, values in zip(decks, results):
        for (pair, copy), value in zip(deck.mirrors, values):
            found.setdefault(pair.inversion, {})
            if copy in found[pair.inversion]:
                raise PredictionError(f"i_f {pair.inversion:g} copy {copy} was simulated twice")
            found[pair.inversion][copy] = value
    ratios = {}
    for inversion, values in found.items():
        if sorted(values) != list(range(len(values))):
            raise PredictionError(f"i_f {inversion:g} lacks copies after the decks ran")
        ratios[inversion] = np.array([values[copy] for copy in range(len(values))])
        if np.unique(ratios[inversion]).size != len(values):
            raise PredictionError(f"i_f {inversion:g} repeats a current ratio, so two decks drew alike")
    return ratios


def spread(ratios):
    """Sigma of ln(I_out/I_in) in percent, and the mean error in percent, over the copies."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size < 2 or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise PredictionError("the spread needs at least two finite, positive current ratios")
    sigma = 100.0 * float(np.std(np.log(ratios), ddof=1))
    if not sigma > 0:
        raise PredictionError("every copy gave the same current, so the deck holds no mismatch")
    return sigma, 100.0 * float(np.mean(ratios) - 1.0)


def predict(device, points=POINTS, copies=COPIES, seed=SEED, folder="build/prediction", fits=None, workers=None):
    """Sizes a 2 % mirror at each i_f from the fit and runs its copies in fixed-seed Monte Carlo decks."""
    kit.check_device(device)
    try:
        fit = read_fit(device, "tt") if fits is None else read_fit(device, "tt", fits)
        pairs = [size_pair(fit, inversion, SIGMA) for inversion in points]
    except SizeError as error:
        raise PredictionError(str(error)) from None
    decks = split(pairs, copies, seed)
    folder = Path(folder) / device
    if folder.exists():
        shutil.rmtree(folder)
    ratios = simulate(device, decks, folder, workers)

    results = []
    for pair in pairs:
        point = Point(device, pair.inversion, pair, copies, tuple(decks))
        point.sigma_mc, point.mean_error = spread(ratios[pair.inversion])
        point.sigma_simple = mismatch.pair_sigma(pair.side.area, fit.avt, fit.abeta, fit.n, pair.inversion,
                                                 TEMPERATURE, "simple")
        results.append(point)
    return fit, results


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def table(fit, results):
    header = (f"{'device':<16}{'i_f':>7}{'W um':>8}{'L um':>8}{'units':>7}{'I nA':>10}"
              f"{'EKV %':>8}{'simple %':>10}{'MC %':>8}{'+-':>6}{'EKV/MC-1':>10}{'simple/MC-1':>13}"
              f"{'mean %':>9}")
    decks = results[0].decks
    devices = [deck.devices for deck in decks]
    lines = [f"fit {fit.path.name}: A_VT {fit.avt:.2f} mV um, A_beta {fit.abeta:.2f} % um, "
             f"n {fit.n:.3f}, I_SQ {fit.i_sq * 1e9:.2f} nA",
             f"{len(decks)} decks, seeds {decks[0].seed} to {decks[-1].seed}, "
             f"{min(devices)} to {max(devices)} kit devices a deck", header]
    for point in results:
        side = point.pair.side
        lines.append(
            f"{point.device:<16}{point.inversion:>7g}{side.width:>8.2f}{side.length:>8.2f}"
            f"{side.series * side.parallel:>7d}{point.pair.current * 1e9:>10.2f}"
            f"{point.pair.sigma:>8.3f}{point.sigma_simple:>10.3f}{point.sigma_mc:>8.3f}"
            f"{point.sigma_mc * point.scatter:>6.2f}{point.error * 100:>+9.1f}%"
            f"{(point.sigma_simple / point.sigma_mc - 1) * 100:>+12.1f}%{point.mean_error:>+9.3f}")
    return "\n".join(lines)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def command_parser():
    parser = Parser(prog="thimo predict", description="predicted against Monte Carlo sigma of 2 % mirrors")
    return predict_options(parser, COPIES, SEED, check_copies, FEWEST_COPIES, MOST_COPIES)


def main(argv=None):
    arguments = command_parser().parse_args(argv)
    try:
        fitted, results = predict(arguments.device, POINTS, arguments.copies, arguments.seed, arguments.out,
                                  workers=arguments.workers)
    except (ValueError, OSError) as error:
        print(f"thimo predict: {error}", file=sys.stderr)
        return 1
    print(table(fitted, results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
