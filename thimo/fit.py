# ------------------------------------------------------------------
# fit.py  Monte Carlo fit of A_VT, A_beta, n and I_SQ
# ------------------------------------------------------------------

import math
import os
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from . import kit, yamlfile
from .mismatch import thermal_voltage
from .placement import DEVICES

DEFAULT_GRID = {"w": [0.5, 2, 8, 32], "l": [0.5, 2, 8, 20]}
SUPPLY = 3.3
STEP = 0.02
FIT_RANGE = (0.05, 100.0)
FIT_PASSES = 8
LONG_CHANNEL = 2.0
TEMPERATURE = 300.15
FEWEST_RUNS = 2
# ngspice holds about 26 MB a run of the default 16-size grid, so 200 runs need about 5 GB.
MOST_RUNS = 200


class FitError(ValueError):
    pass


@dataclass
class SizeFit:
    w: float
    l: float
    n: float
    i_sq: float
    residual: float
    joint_residual: float = math.nan
    sigma_vt: float = math.nan
    sigma_beta: float = math.nan
    points: int = 0


@dataclass
class DeviceFit:
    device: str
    corner: str
    runs: int
    seed: int
    avt: float
    abeta: float
    n: float
    i_sq: float
    joint_residual: float
    model_avt: float
    sizes: list = field(default_factory=list)


# ------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------

def check_size(device, w, l):
    limits = DEVICES[device]
    if not limits["w_min"] <= w <= limits["w_max"]:
        raise FitError(f"grid W {w} um is outside {limits['w_min']} to {limits['w_max']} um")
    if not limits["l_min"] <= l <= limits["l_max"]:
        raise FitError(f"grid L {l} um is outside {limits['l_min']} to {limits['l_max']} um")


def grid_sizes(device, grid):
    if not isinstance(grid, dict) or set(grid) != {"w", "l"}:
        raise FitError("grid must hold exactly the lists w and l")
    values = {}
    for key in ("w", "l"):
        entries = grid[key]
        if not isinstance(entries, list) or not entries:
            raise FitError(f"grid {key} must be a non-empty list")
        for entry in entries:
            if isinstance(entry, bool) or not isinstance(entry, (int, float)):
                raise FitError(f"grid {key} holds {entry!r}, which is not a number")
        values[key] = [float(entry) for entry in entries]
    sizes = [(w, l) for w in values["w"] for l in values["l"]]
    for w, l in sizes:
        check_size(device, w, l)
    return sizes


def load_grid(path):
    path = Path(path)
    grid = yamlfile.read(path, "grid file", FitError)
    if grid is None:
        raise FitError(f"grid file {path} is empty")
    return grid


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def instance_name(w, l, run, side):
    return f"w{w:g}l{l:g}r{run}s{side}".replace(".", "p")


def deck_text(device, corner, sizes, runs, seed):
    """Every pair of every run in one deck, so the library loads once a corner."""
    polarity = DEVICES[device]["polarity"]
    source = SUPPLY if polarity == "p" else 0.0
    start, stop = (SUPPLY, 0.0) if polarity == "p" else (0.0, SUPPLY)
    lines = [
        f"* thimo fit {device} {corner}_mm seed {seed} runs {runs}",
        f".lib {kit.model_library()} {corner}_mm",
        f".option seed={seed}",
        "",
        f"Vsource source 0 {source}",
        f"Vdrain  drain  0 {SUPPLY / 2}",
        f"Vgate   gate   0 {start}",
        "",
    ]
    for w, l in sizes:
        for run in range(runs):
            for side in (1, 2):
                name = instance_name(w, l, run, side)
                lines.append(f"V{name} drain {name} 0")
                lines.append(f"X{name} {name} gate source source sky130_fd_pr__{device} "
                             f"W={w:g} L={l:g} nf=1 mult=1 m=1")
    lines += ["", f".dc Vgate {start} {stop} {STEP if stop > start else -STEP}", ".end", ""]
    return "\n".join(lines)


def run_deck(folder, deck, stem="fit"):
    from spicelib import RawRead
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{stem}.spice"
    netlist.write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    raw = folder / f"{stem}.raw"
    log = folder / f"{stem}.log"
    for stale in (raw, log):
        stale.unlink(missing_ok=True)

    # spicelib asks for an ngbehavior that breaks the kit's .lib sections, so
    # ngspice is run with its own defaults, as the kit expects.
    NGspiceSimulator.set_compatibility_mode(None)
    saved = os.environ.get("OMP_NUM_THREADS")
    os.environ["OMP_NUM_THREADS"] = "1"
    try:
        code = NGspiceSimulator.run(netlist.name, [], stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL,
                                    cwd=folder)
    finally:
        if saved is None:
            os.environ.pop("OMP_NUM_THREADS")
        else:
            os.environ["OMP_NUM_THREADS"] = saved
    if code != 0 or not raw.is_file():
        text = log.read_text(errors="replace") if log.is_file() else ""
        last = [line for line in text.splitlines() if "rror" in line][:1] or ["no error line in the log"]
        raise FitError(f"ngspice failed on {netlist} (exit {code}): {last[0].strip()}")
    # every trace in one read: spicelib reads a trace at a time otherwise, and
    # holds memory of the whole file for each (12 GB for a 40-run grid)
    return RawRead(str(raw), traces_to_read="*", verbose=False)


def read_currents(raw, sizes, runs):
    """Gate voltage and drain currents (run, side, point) of every size, all positive."""
    names = {name.lower(): name for name in raw.get_trace_names()}
    sweep = next((names[key] for key in ("v(v-sweep)", "v-sweep", "vgate", "v(gate)") if key in names), None)
    if sweep is None:
        raise FitError("ngspice output holds no gate sweep")
    gate = np.real(np.asarray(raw.get_trace(sweep).get_wave(), dtype=complex))
    currents = {}
    for w, l in sizes:
        block = np.empty((runs, 2, gate.size))
        for run in range(runs):
            for side in (1, 2):
                key = f"i(v{instance_name(w, l, run, side)})"
                if key not in names:
                    raise FitError(f"ngspice output lacks {key}")
                block[run, side - 1] = np.abs(np.real(np.asarray(raw.get_trace(names[key]).get_wave(), dtype=complex)))
        if not np.all(np.isfinite(block)):
            raise FitError(f"ngspice output for W {w:g} L {l:g} holds a value that is not finite")
        currents[(w, l)] = block
    return gate, currents


# ------------------------------------------------------------------
# Inversion level
# ------------------------------------------------------------------

def gm_over_id(gate, current):
    return np.abs(np.gradient(np.log(current), gate))


def acm_gm_over_id(current, slope, specific, temperature=TEMPERATURE):
    return 2.0 / (slope * thermal_voltage(temperature) * (np.sqrt(1.0 + current / specific) + 1.0))


def _initial(gate, current):
    ratio = gm_over_id(gate, current)
    usable = current > 1e-13
    peak = int(np.argmax(np.where(usable, ratio, 0)))
    slope = 1.0 / (ratio[peak] * thermal_voltage(TEMPERATURE))
    falling = np.nonzero((np.arange(ratio.size) > peak) & (ratio < 0.828 * ratio[peak]))[0]
    specific = current[falling[0]] if falling.size else current[-1] / 100
    return slope, specific


def fit_acm(groups):
    """One n and I_SQ for every (gate, current, W/L) group, over i_f in FIT_RANGE."""
    prepared = [(current, gm_over_id(gate, current), aspect) for gate, current, aspect in groups]
    slope, specific = _initial(groups[0][0], groups[0][1])
    i_sq = specific / groups[0][2]
    masks = None
    for _ in range(FIT_PASSES):
        new = [(current / (i_sq * aspect) >= FIT_RANGE[0]) & (current / (i_sq * aspect) <= FIT_RANGE[1])
               for current, _, aspect in prepared]
        if masks is not None and all(np.array_equal(a, b) for a, b in zip(masks, new)):
            break
        masks = new
        if any(mask.sum() < 4 for mask in masks):
            raise FitError("fewer than 4 sweep points lie between i_f 0.05 and 100")

        def residuals(x):
            parts = []
            for (current, ratio, aspect), mask in zip(prepared, masks):
                model = acm_gm_over_id(current[mask], x[0], math.exp(x[1]) * aspect)
                parts.append(model / ratio[mask] - 1.0)
            return np.concatenate(parts)

        result = least_squares(residuals, [slope, math.log(i_sq)], bounds=([0.5, -60], [5.0, 0]))
        slope, i_sq = float(result.x[0]), math.exp(result.x[1])

    spread = []
    for (current, ratio, aspect), mask in zip(prepared, masks):
        model = acm_gm_over_id(current[mask], slope, i_sq * aspect)
        spread.append(float(np.sqrt(np.mean((model / ratio[mask] - 1.0) ** 2))))
    return slope, i_sq, spread, masks


# ------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------

def solve_mismatch(ratio, variance):
    """Non-negative sigma_VT (V) and sigma_beta (fraction) from sigma^2 = (gm/ID)^2 sigma_VT^2 + sigma_beta^2."""
    ratio = np.asarray(ratio, dtype=float)
    variance = np.asarray(variance, dtype=float)
    if ratio.size < 2 or ratio.shape != variance.shape:
        raise FitError("the mismatch solve needs at least two points of gm/ID and variance")
    if not np.all(np.isfinite(variance)) or np.any(variance <= 0):
        raise FitError("the mismatch solve was given a variance that is not positive")
    matrix = np.column_stack([ratio ** 2, np.ones_like(ratio)]) / variance[:, None]
    solution, _ = nnls(matrix, np.ones_like(ratio))
    return math.sqrt(solution[0]), math.sqrt(solution[1])


def pelgrom(areas, sigmas):
    """Coefficient through the origin of sigma against 1/sqrt(WL), each size weighted alike in relative terms."""
    return float(np.mean([sigma * math.sqrt(area) for area, sigma in zip(areas, sigmas)]))


# ------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------

def fit_corner(device, corner, runs, seed, sizes, folder):
    raw = run_deck(folder, deck_text(device, corner, sizes, runs, seed))
    gate, currents = read_currents(raw, sizes, runs)
    gate = np.abs(gate - (SUPPLY if DEVICES[device]["polarity"] == "p" else 0.0))

    fits = []
    for w, l in sizes:
        block = currents[(w, l)]
        mean = np.exp(np.mean(np.log(np.maximum(block, 1e-30)), axis=(0, 1)))
        slope, i_sq, spread, masks = fit_acm([(gate, mean, w / l)])
        ratio = gm_over_id(gate, mean)
        difference = np.log(block[:, 0, :] / block[:, 1, :])
        variance = np.var(difference, axis=0, ddof=1) / 2.0
        mask = masks[0] & (variance > 0)
        sigma_vt, sigma_beta = solve_mismatch(ratio[mask], variance[mask])
        fits.append(SizeFit(w, l, slope, i_sq, spread[0], sigma_vt=sigma_vt, sigma_beta=sigma_beta,
                            points=int(mask.sum())))

    long_sizes = [(w, l) for w, l in sizes if l >= LONG_CHANNEL] or list(sizes)
    groups = []
    for w, l in long_sizes:
        mean = np.exp(np.mean(np.log(np.maximum(currents[(w, l)], 1e-30)), axis=(0, 1)))
        groups.append((gate, mean, w / l))
    slope, i_sq, _, _ = fit_acm(groups)
    for size in fits:
        mean = np.exp(np.mean(np.log(np.maximum(currents[(size.w, size.l)], 1e-30)), axis=(0, 1)))
        ratio = gm_over_id(gate, mean)
        inversion = mean / (i_sq * size.w / size.l)
        mask = (inversion >= FIT_RANGE[0]) & (inversion <= FIT_RANGE[1])
        if mask.sum() >= 4:
            model = acm_gm_over_id(mean[mask], slope, i_sq * size.w / size.l)
            size.joint_residual = float(np.sqrt(np.mean((model / ratio[mask] - 1.0) ** 2)))
    joint = float(np.sqrt(np.mean([size.joint_residual ** 2 for size in fits
                                   if (size.w, size.l) in long_sizes and math.isfinite(size.joint_residual)])))

    areas = [size.w * size.l for size in fits]
    return DeviceFit(
        device=device, corner=corner, runs=runs, seed=seed,
        avt=pelgrom(areas, [size.sigma_vt * 1e3 for size in fits]),
        abeta=pelgrom(areas, [size.sigma_beta * 100 for size in fits]),
        n=slope, i_sq=i_sq, joint_residual=joint, model_avt=kit.model_card_avt(device), sizes=fits)


# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

def toml_text(result, command):
    rule = "# " + "-" * 66
    lines = [
        f"# generated by thimo fit, do not edit: {command}",
        rule,
        f"# {result.device}_{result.corner}.toml  fitted mismatch and inversion",
        rule,
        "",
        f'device          = "{result.device}"',
        f'corner          = "{result.corner}"',
        f'section         = "{result.corner}_mm"',
        f'command         = "{command}"',
        f"seed            = {result.seed}",
        f"runs            = {result.runs}",
        f"avt_mv_um       = {result.avt:.4f}",
        f"abeta_pct_um    = {result.abeta:.4f}",
        f"n               = {result.n:.4f}",
        f"i_sq_na         = {result.i_sq * 1e9:.4f}",
        f"residual_pct    = {result.joint_residual * 100:.3f}",
        f"model_avt_mv_um = {result.model_avt:.4f}",
        f"long_channel_um = {LONG_CHANNEL}",
        "",
        "# per size: own n and I_SQ, their gm/ID residual, and the residual of the device's n and I_SQ",
    ]
    for size in result.sizes:
        lines += [
            "",
            "[[size]]",
            f"w_um                  = {size.w:g}",
            f"l_um                  = {size.l:g}",
            f"n                     = {size.n:.4f}",
            f"i_sq_na               = {size.i_sq * 1e9:.4f}",
            f"residual_pct          = {size.residual * 100:.3f}",
            f"device_residual_pct   = {size.joint_residual * 100:.3f}" if math.isfinite(size.joint_residual)
            else 'device_residual_pct   = "outside i_f 0.05 to 100"',
            f"sigma_vt_mv           = {size.sigma_vt * 1e3:.4f}",
            f"sigma_beta_pct        = {size.sigma_beta * 100:.4f}",
            f"points                = {size.points}",
        ]
    return "\n".join(lines) + "\n"


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    inverse = [1 / math.sqrt(size.w * size.l) for size in result.sizes]
    sigma = [size.sigma_vt * 1e3 for size in result.sizes]
    span = np.linspace(0, max(inverse) * 1.05, 50)
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(inverse, sigma, "o", label="Monte Carlo, one device")
    axes.plot(span, result.avt * span, "-", label=f"fit, A_VT {result.avt:.2f} mV um")
    axes.plot(span, result.model_avt * span, "--", label=f"model card, {result.model_avt:.2f} mV um")
    axes.set_xlabel("1/sqrt(WL) (1/um)")
    axes.set_ylabel("sigma(V_T) (mV)")
    axes.set_title(f"{result.device} {result.corner}_mm, {result.runs} runs, seed {result.seed}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def check_runs(runs):
    if isinstance(runs, bool) or not isinstance(runs, int) or not FEWEST_RUNS <= runs <= MOST_RUNS:
        raise FitError(f"runs must be a whole number from {FEWEST_RUNS} to {MOST_RUNS}, not {runs}")
    return runs


def fit(device, runs, seed, corners, grid, out):
    """Fits every corner, then writes the TOML and plot of each only when all succeeded."""
    kit.check_device(device)
    check_runs(runs)
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise FitError(f"seed must be a whole number, not {seed!r}")
    for corner in corners:
        kit.check_corner(corner)
    sizes = grid_sizes(device, grid)

    out = Path(out)
    results = []
    for corner in corners:
        folder = out / f"{device}_{corner}"
        if folder.exists():
            shutil.rmtree(folder)
        results.append(fit_corner(device, corner, runs, seed, sizes, folder))

    written = []
    for result in results:
        command = f"thimo fit --device {device} --runs {runs} --seed {seed} --corner {result.corner}"
        if grid != DEFAULT_GRID:
            command += " --grid FILE"
        target = out / f"{device}_{result.corner}.toml"
        target.write_text(toml_text(result, command))
        plot(result, out / f"{device}_{result.corner}" / "pelgrom.png")
        written.append(target)
    return results, written
