# ------------------------------------------------------------------
# area.py  least gate area table of thimo area
# ------------------------------------------------------------------

import csv
import io
from dataclasses import dataclass

from . import mismatch

# The forms count as agreeing while their areas differ by at most this much.
AGREEMENT = 0.01

# The kit's models are characterised from -40 to 125 C (233 to 398 K), so
# temperatures are taken from 200 to 450 K, a margin past either end.
TEMPERATURES = (200.0, 450.0)

# From deep weak inversion, where ln(1+i_f)/i_f has settled to 1, to strong
# inversion two decades past the handout's top level of 100.
INVERSIONS = (1e-4, 1e4)


@dataclass(frozen=True)
class AreaRow:
    inversion: float
    log_factor: float
    simple_factor: float
    area_ekv: float
    area_simple: float
    printed: float | None

    @property
    def ratio(self):
        return self.area_ekv / self.area_simple

    @property
    def printed_ratio(self):
        return None if self.printed is None else self.printed / self.area_ekv

    @property
    def forms_agree(self):
        return abs(self.ratio - 1.0) <= AGREEMENT


def rows(avt, abeta, slope, sigma, levels, temperature=300.0):
    handout = mismatch.is_handout_example(avt, abeta, slope, sigma)
    table = []
    for level in levels:
        table.append(AreaRow(
            inversion=level,
            log_factor=mismatch.log_factor(level),
            simple_factor=mismatch.simple_factor(level),
            area_ekv=mismatch.least_area(sigma, avt, abeta, slope, level, temperature, "ekv"),
            area_simple=mismatch.least_area(sigma, avt, abeta, slope, level, temperature, "simple"),
            printed=mismatch.handout_printed(level) if handout else None,
        ))
    return table


# ------------------------------------------------------------------
# Output
# ------------------------------------------------------------------

HEADER = ["i_f", "ln(1+i_f)/i_f", "simple_factor", "area_ekv_um2", "area_simple_um2",
          "ekv/simple", "printed_um2", "printed/ekv"]


def _cells(row):
    printed = "" if row.printed is None else f"{row.printed:.0f} (compare-only)"
    printed_ratio = "" if row.printed is None else f"{row.printed_ratio:.0f}"
    return [f"{row.inversion:g}", f"{row.log_factor:.4f}", f"{row.simple_factor:.4f}",
            f"{row.area_ekv:.4g}", f"{row.area_simple:.4g}", f"{row.ratio:.4f}", printed, printed_ratio]


def format_table(table, temperature=300.0):
    lines = [_cells(row) for row in table]
    widths = [max(len(text) for text in column) for column in zip(HEADER, *lines)]
    out = [" ".join(text.rjust(width) for text, width in zip(HEADER, widths))]
    out += [" ".join(text.rjust(width) for text, width in zip(cells, widths)) for cells in lines]
    apart = [f"{row.inversion:g}" for row in table if not row.forms_agree]
    if apart:
        out.append(f"forms differ by more than {AGREEMENT:.0%} in area at i_f = {', '.join(apart)}")
    else:
        out.append(f"forms agree within {AGREEMENT:.0%} in area at every i_f given")
    out.append(f"areas are of each device of a 1:1 pair, U_T at {temperature:g} K")
    return "\n".join(out)


def format_csv(table):
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(HEADER)
    for row in table:
        writer.writerow([row.inversion, row.log_factor, row.simple_factor, row.area_ekv, row.area_simple,
                         row.ratio, "" if row.printed is None else row.printed,
                         "" if row.printed is None else row.printed_ratio])
    return buffer.getvalue()


def plot(table, avt, abeta, slope, sigma, temperature, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    # sweep first, so that an area out of range leaves no figure behind
    levels = np.logspace(-2, 3, 200).tolist()
    curves = {form: [mismatch.least_area(sigma, avt, abeta, slope, level, temperature, form) for level in levels]
              for form in ("ekv", "simple")}

    figure, axes = plt.subplots(figsize=(6, 4))
    for form, style in (("ekv", "-"), ("simple", "--")):
        axes.loglog(levels, curves[form], style, label=f"{form} form")
    axes.loglog([row.inversion for row in table], [row.area_ekv for row in table], "o", label="requested i_f")
    axes.set_xlabel("inversion level i_f")
    axes.set_ylabel("least gate area (um²)")
    axes.set_title(f"A_VT {avt:g} mV um, A_beta {abeta:g} % um, n {slope:g}, sigma {sigma:g} %")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)
