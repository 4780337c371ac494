# ------------------------------------------------------------------
# prediction.py  predicted against Monte Carlo mirror sigma
# ------------------------------------------------------------------

import argparse
import math
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fit as fitting
from . import kit, mismatch
from .placement import DEVICES
from .size import TEMPERATURE, SizeError, read_fit, size_pair

POINTS = (0.05, 1.0, 3.0, 10.0, 100.0)
SIGMA = 2.0
COPIES = 200
SEED = 11
BOUND = 0.30
SUPPLY = 3.3


class PredictionError(ValueError):
    pass


@dataclass
class Point:
    device: str
    inversion: float
    pair: object
    copies: int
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
# Deck
# ------------------------------------------------------------------

def _tag(inversion):
    return f"{inversion:g}".replace(".", "p")


def _side(lines, prefix, drain, gate, rail, side):
    """Series units from the rail to the drain, repeated for each parallel string."""
    model = f"sky130_fd_pr__{side.device}"
    for string in range(side.parallel):
        nodes = [rail] + [f"{prefix}s{string}n{unit}" for unit in range(1, side.series)] + [drain]
        for unit in range(side.series):
            lines.append(f"X{prefix}s{string}u{unit} {nodes[unit + 1]} {gate} {nodes[unit]} {rail} {model} "
                         f"W={side.w:g} L={side.l:g} nf=1 mult=1 m=1")


def deck_text(device, pairs, copies, seed):
    """Every copy of every pair in one deck, output drain held at the diode voltage."""
    polarity = DEVICES[device]["polarity"]
    rail = "vdd" if polarity == "p" else "0"
    lines = [
        f"* thimo prediction {device} tt_mm seed {seed} copies {copies}",
        f".lib {kit.model_library()} tt_mm",
        f".option seed={seed}",
        ".temp 27",
        "",
        f"Vdd vdd 0 {SUPPLY}",
        "",
    ]
    for pair in pairs:
        for copy in range(copies):
            name = f"f{_tag(pair.inversion)}c{copy}"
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

def read_ratios(raw, pairs, copies):
    """Output over diode current of every copy, by i_f."""
    names = {name.lower(): name for name in raw.get_trace_names()}
    ratios = {}
    for pair in pairs:
        values = np.empty(copies)
        for copy in range(copies):
            key = f"i(vf{_tag(pair.inversion)}c{copy})"
            if key not in names:
                raise PredictionError(f"ngspice output lacks {key}")
            wave = np.real(np.asarray(raw.get_trace(names[key]).get_wave(), dtype=complex))
            if wave.size != 1 or not np.isfinite(wave[0]) or wave[0] == 0:
                raise PredictionError(f"ngspice output holds no usable current for {key}")
            values[copy] = abs(wave[0]) / pair.current
        ratios[pair.inversion] = values
    return ratios


def read_output(path, pairs, copies):
    from spicelib import RawRead

    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
    except Exception as error:
        raise PredictionError(f"ngspice output {path} is unreadable: {error}") from None
    return read_ratios(raw, pairs, copies)


def simulate(device, pairs, copies, seed, folder):
    if copies < 2:
        raise PredictionError(f"copies must be at least 2, not {copies}")
    try:
        raw = fitting.run_deck(Path(folder), deck_text(device, pairs, copies, seed), stem="prediction")
    except fitting.FitError as error:
        raise PredictionError(str(error)) from None
    except Exception as error:
        raise PredictionError(f"ngspice output in {folder} is unreadable: {error}") from None
    return read_ratios(raw, pairs, copies)


def spread(ratios):
    """Sigma of ln(I_out/I_in) in percent, and the mean error in percent, over the copies."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size < 2 or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise PredictionError("the spread needs at least two finite, positive current ratios")
    sigma = 100.0 * float(np.std(np.log(ratios), ddof=1))
    if not sigma > 0:
        raise PredictionError("every copy gave the same current, so the deck holds no mismatch")
    return sigma, 100.0 * float(np.mean(ratios) - 1.0)


def predict(device, points=POINTS, copies=COPIES, seed=SEED, folder="build/prediction", fits=None):
    """Sizes a 2 % mirror at each i_f from the fit and runs them all in one Monte Carlo deck."""
    kit.check_device(device)
    try:
        fit = read_fit(device, "tt") if fits is None else read_fit(device, "tt", fits)
        pairs = [size_pair(fit, inversion, SIGMA) for inversion in points]
    except SizeError as error:
        raise PredictionError(str(error)) from None
    folder = Path(folder) / device
    if folder.exists():
        shutil.rmtree(folder)
    ratios = simulate(device, pairs, copies, seed, folder)

    results = []
    for pair in pairs:
        point = Point(device, pair.inversion, pair, copies)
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
    lines = [f"fit {fit.path.name}: A_VT {fit.avt:.2f} mV um, A_beta {fit.abeta:.2f} % um, "
             f"n {fit.n:.3f}, I_SQ {fit.i_sq * 1e9:.2f} nA", header]
    for point in results:
        side = point.pair.side
        lines.append(
            f"{point.device:<16}{point.inversion:>7g}{side.width:>8.2f}{side.length:>8.2f}"
            f"{side.series * side.parallel:>7d}{point.pair.current * 1e9:>10.2f}"
            f"{point.pair.sigma:>8.3f}{point.sigma_simple:>10.3f}{point.sigma_mc:>8.3f}"
            f"{point.sigma_mc * point.scatter:>6.2f}{point.error * 100:>+9.1f}%"
            f"{(point.sigma_simple / point.sigma_mc - 1) * 100:>+12.1f}%{point.mean_error:>+9.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thimo.prediction")
    parser.add_argument("--device", required=True)
    parser.add_argument("--copies", type=int, default=COPIES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", default="build/prediction")
    arguments = parser.parse_args(argv)
    try:
        fit, results = predict(arguments.device, POINTS, arguments.copies, arguments.seed, arguments.out)
    except (PredictionError, ValueError, FileNotFoundError) as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 1
    print(table(fit, results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
