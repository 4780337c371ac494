# ------------------------------------------------------------------
# test_sizing.py  thimo size on the oscillator design
# ------------------------------------------------------------------

import math
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest
import yaml

from thimo import design as design_file
from thimo import kit, schematic, simulate, sizing
from thimo.pair import SizeError, read_fit

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).resolve().parent / "cases" / "size"
DESIGN = ROOT / "designs" / "osc.yaml"
RAMP   = CASES / "ramp.toml"
PMOS   = "pfet_g5v0d10v5"
NMOS   = "nfet_g5v0d10v5"


def design():
    return design_file.load(DESIGN)


def tree(tmp_path):
    """A copy of the sources that size reads and writes."""
    for folder in ("xschem", "layout", "fits", "designs"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path


def snapshot(root):
    return {path: path.read_bytes() for path in sorted(Path(root).rglob("*"))
            if path.is_file() and "build" not in path.parts}


# ------------------------------------------------------------------
# Hand calculations
# ------------------------------------------------------------------

def test_bank_against_the_mirror_formula():
    # ratio target 1.26 % / (1 + 2/sqrt(78)) = 1.0271 %, tighter than 1.2 % / 0.9
    target = 1.26 / (1 + 2 / math.sqrt(78))
    single = target / math.sqrt(1 / 8 + 1 / 2)
    # (11.8882 mV um / (1.829 x 25.864 mV))^2 ln(6.6)/5.6 + 0.015408^2, in um^2
    bracket = (11.8882 / (1.829 * 25.864)) ** 2 * math.log(6.6) / 5.6 + 0.015408 ** 2
    area = 2 / (math.sqrt(2) * single / 100) ** 2 * bracket
    fit = read_fit(PMOS)
    found, ladder = sizing.bank_ladder(design(), fit, 0.9)
    unit = ladder[0]
    assert found == pytest.approx(target, rel=1e-4)
    assert area == pytest.approx(127.3, rel=0.01)
    assert area <= unit.area <= area * 1.01
    # aspect from I_u = i_f I_SQ W/L: 10 nA / (5.6 x 48.4827 nA)
    assert unit.aspect == pytest.approx(10 / (5.6 * 48.4827), rel=0.005)
    assert unit.series == 3


def test_offset_against_the_comparator_hand_calculation():
    # comparator datasheet, section 2.1: 30 and 12 um2 at 31 nA give 3.57 mV
    pair = sizing.Unit(PMOS, 6.0, 5.0)
    load = sizing.Unit(NMOS, 0.6, 20.0)
    sigma = sizing.offset(read_fit(PMOS), read_fit(NMOS), 31e-9, pair, load, 1)
    assert sigma == pytest.approx(3.57, rel=0.01)


def test_resistor_against_the_sheet_resistance():
    # 325 ohm/sq over 0.32615 um x 150.247 um at 27 C with TC1 0.514e-3 from 30 C,
    # and a head of 345.8312 ohm um / (0.32615 + 0.1558) um, fifty times
    body = 325 * (1 + 0.514e-3 * (27 - 30)) * 150.247 / 0.32615
    head = 345.8312 / (0.32615 + 0.1558)
    terms = kit.resistor_terms()
    assert 50 * sizing.segment_resistance(terms, 150.0) == pytest.approx(50 * (body + head), rel=1e-5)
    assert 50 * (body + head) == pytest.approx(7.509e6, rel=2e-4)


def test_resistor_length_meets_the_threshold():
    terms = kit.resistor_terms()
    total, length = sizing.resistor_length(design(), terms)
    assert total == pytest.approx(0.6 / 80e-9)
    assert 50 * sizing.segment_resistance(terms, length) == pytest.approx(total, rel=2e-4)


def test_cap_side_from_the_ramp():
    ramp = sizing.read_ramp(RAMP)
    terms = kit.mim_terms()
    resistance = 50 * sizing.segment_resistance(kit.resistor_terms(), 150.0)
    side, ramp_capacitance, mim = sizing.cap_side(design(), terms, ramp, resistance, resistance)
    # (16.393 us - dead time) x I_c / V_th, less the node's share, over 2 fF/um2
    period = 1 / 61e3
    charge = 0.6011 / 0.04097e6
    dead = 16.37e-6 - charge
    wanted = (period - dead) * 20e-9 / 0.6011 - (20e-9 / 0.04097e6 - 484.8e-15)
    assert mim == pytest.approx(wanted, rel=1e-6)
    assert side == pytest.approx(math.sqrt(wanted / 2e-15) - 0.15, abs=0.006)


# ------------------------------------------------------------------
# Targets just past what the limits allow
# ------------------------------------------------------------------

def largest_bank(fit):
    # three 20 um devices at the held aspect
    aspect = 10e-9 / (5.6 * fit.i_sq)
    width = math.floor(60 * aspect / 0.01) * 0.01
    unit = sizing.Unit(PMOS, width, round(width / aspect / 3, 2), 3)
    return sizing.bank_sigma(fit, unit, 10e-9, [8, 2])


@pytest.mark.parametrize("margin, reached", [(1.02, True), (0.98, False)])
def test_bank_target_at_the_limit(margin, reached):
    fit = read_fit(PMOS)
    headroom = 1 + 2 / math.sqrt(78)
    bank = replace(design().bank, sigma_row=largest_bank(fit) * headroom * margin)
    case = replace(design(), bank=bank)
    if reached:
        target, ladder = sizing.bank_ladder(case, fit, 0.9)
        assert ladder[0].l <= 20.0
    else:
        with pytest.raises(SizeError, match="no unit"):
            sizing.bank_ladder(case, fit, 0.9)


def test_comparator_target_out_of_reach():
    shares = dict(design().shares, comparator=0.01)
    with pytest.raises(SizeError, match="no pair and load"):
        sizing.comparator_check(replace(design(), shares=shares), read_fit(PMOS), read_fit(NMOS), 0.9, "unused")


def test_frequency_within_the_dead_time():
    ramp = sizing.read_ramp(RAMP)
    case = replace(design(), frequency=1 / (2 * ramp.dead_time) * 1.001)
    with pytest.raises(SizeError, match="dead time"):
        sizing.cap_side(case, kit.mim_terms(), ramp, 1.0, 1.0)


@pytest.mark.parametrize("margin, fits", [(1.001, True), (0.999, False)])
def test_cap_side_limit(margin, fits):
    # the frequency at which the MIM side reaches 30 um, with the node and dead time of the recorded run
    ramp = sizing.read_ramp(RAMP)
    ramp_capacitance = 2e-15 * 30.15 ** 2 + ramp.node_capacitance
    period = ramp.dead_time + ramp_capacitance * ramp.vth / ramp.charge_current
    case = replace(design(), frequency=margin / (2 * period))
    if fits:
        side, _, _ = sizing.cap_side(case, kit.mim_terms(), ramp, 1.0, 1.0)
        assert 29.9 <= side <= 30.0
    else:
        with pytest.raises(SizeError, match="outside 2 to 30 um"):
            sizing.cap_side(case, kit.mim_terms(), ramp, 1.0, 1.0)


@pytest.mark.parametrize("margin, message", [(0.999, "ramp node alone"), (1.001, "timing_cap side of 0.37 um, outside")])
def test_ramp_node_limit(margin, message):
    # a ramp run of no MIM puts all of I_c / slope = 488.2 fF on the node, which the period just covers
    ramp = replace(sizing.read_ramp(RAMP), mim=0.0)
    period = ramp.dead_time + ramp.node_capacitance * ramp.vth / ramp.charge_current
    assert ramp.node_capacitance == pytest.approx(20e-9 / 0.04097e6)
    case = replace(design(), frequency=1 / (2 * period * margin))
    with pytest.raises(SizeError, match=f"targets.frequency_khz .* {message}"):
        sizing.cap_side(case, kit.mim_terms(), ramp, 1.0, 1.0)


# ------------------------------------------------------------------
# Counts and rows
# ------------------------------------------------------------------

def test_common_centroid_rows():
    rows = sizing.common_centroid_rows({"ith": 8, "ich": 2})
    assert rows == [["ith", "ith", "ich", "ith", "ith"]] * 2


@pytest.mark.parametrize("counts", [{"ith": 7, "ich": 2}, {"ith": 6, "ich": 2}])
def test_counts_without_a_centroid(counts):
    with pytest.raises(SizeError, match="ith|centroid"):
        sizing.common_centroid_rows(counts)


def test_pair_needs_two_units(tmp_path):
    text = DESIGN.read_text().replace("[[M1a, M1b], [M2a, M2b]]", "[[M1a], [M2a]]")
    path = tmp_path / "osc.yaml"
    path.write_text(text)
    with pytest.raises(design_file.DesignError, match="at least two units"):
        design_file.load(path)


# ------------------------------------------------------------------
# Schematic edits
# ------------------------------------------------------------------

SHEET = "C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -280 0 0 {name=M1\nL=5\nW=6\nnf=1 mult=1\n}\n" \
        "C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -80 0 0 {name=M10\nL=5\nW=6\nnf=1 mult=1\n}\n"


def test_write_by_instance_name():
    text = schematic.write(SHEET, {"M1": {"W": 2.5, "L": 0.94}})
    assert schematic.read(text, "M1", ["W", "L"]) == {"W": 2.5, "L": 0.94}
    assert schematic.read(text, "M10", ["W", "L"]) == {"W": 6.0, "L": 5.0}


@pytest.mark.parametrize("sizes, message", [
    ({"M2": {"W": 1}}, "no instance M2"),
    ({"M1": {"MF": 2}}, "no single MF"),
])
def test_write_refuses(sizes, message):
    with pytest.raises(schematic.SchematicError, match=message):
        schematic.write(SHEET, sizes)


def test_instance_drawn_twice():
    with pytest.raises(schematic.SchematicError, match="drawn 2 times"):
        schematic.read(SHEET + SHEET, "M1", ["W"])


# ------------------------------------------------------------------
# Whole command on a copy of the sources
# ------------------------------------------------------------------

def test_size_twice_gives_the_same_files(tmp_path):
    root = tree(tmp_path)
    lines = []
    sizing.size(root / "designs" / "osc.yaml", root, ramp_file=RAMP, echo=lines.append)
    first = snapshot(root)
    again = []
    sizing.size(root / "designs" / "osc.yaml", root, ramp_file=RAMP, echo=again.append)
    assert snapshot(root) == first
    assert all(line.startswith("unchanged") for line in again if line.startswith(("wrote", "unchanged")))
    placement = yaml.safe_load((root / "layout" / "placement.yaml").read_text())
    assert placement["charge_mirror"]["outputs"] == {"ith": 8, "ich": 2}
    assert (root / "layout" / "placement.yaml").read_text().startswith("# generated by thimo size")
    for cell in ("bias_reference", "comparator", "threshold_resistor", "timing_cap"):
        assert "sizes written by thimo size" in (root / "xschem" / f"{cell}.sch").read_text()


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------

BAD = [
    ("  frequency_khz:     30.5\n", "", "missing key frequency_khz"),
    ("  sigma_f_pct:       1.6\n", "  sigma_f_pct:       1.6\n  colour:            red\n", "unknown key colour"),
    ("frequency_khz:     30.5", "frequency_khz:     30.5x", "not a number: '30.5x'"),
    ("frequency_khz:     30.5", "frequency_khz:     .inf", "not a number: inf"),
    ("sigma_row_pct: 1.26", "sigma_row_pct: 0.5", "needs .* um2 a unit"),
    ("sigma_f_pct:       1.6", "sigma_f_pct:       1.5", "over the sigma_f_pct target 1.5"),
    ("  device:        pfet_g5v0d10v5", "  device:        nokit", "'nokit' is not a device of the kit"),
    ("    device: nfet_g5v0d10v5", "    device: nokit", "'nokit' is not a device of the kit"),
    ("  offset_row_mv:   6\n", "", "missing key offset_row_mv"),
    ("offset_row_mv:   6", "offset_row_mv:   -6", "offset_row_mv -6 is out of range"),
]


@pytest.mark.parametrize("old, new, message", BAD)
def test_bad_design_writes_nothing(tmp_path, capsys, old, new, message):
    from thimo.cli import main

    root = tree(tmp_path)
    path = root / "designs" / "osc.yaml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    before = snapshot(root)
    assert main(["size", str(path), "--root", str(root), "--ramp", str(RAMP)]) == 1
    error = capsys.readouterr().err
    assert len(error.strip().splitlines()) == 1
    assert error.startswith("thimo size: ")
    assert re.search(message, error)
    assert snapshot(root) == before


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ("period_us = [", "garbled"),
    ("period_us = 16.37\n", "vth_v"),
    ("period_us = -16.37\nvth_v = 0.6\n", "period_us"),
])
def test_bad_ramp_file(tmp_path, text, message):
    path = tmp_path / "ramp.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SizeError, match=message):
        sizing.read_ramp(path)


def test_missing_design(tmp_path, capsys):
    from thimo.cli import main

    assert main(["size", str(tmp_path / "none.yaml"), "--root", str(tmp_path)]) == 1
    assert "none.yaml not found" in capsys.readouterr().err


# ------------------------------------------------------------------
# Tighter of share and row, in both orders
# ------------------------------------------------------------------

HEADROOM = 1 + 2 / math.sqrt(78)


@pytest.mark.parametrize("row, expected", [(6.0, 6.0 / HEADROOM), (100.0, 0.6 * 1.0 / 0.9 * 10)])
def test_comparator_target_takes_the_tighter(row, expected):
    case = replace(design(), comparator=replace(design().comparator, offset_row=row))
    assert sizing.comparator_target(case, 0.9) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("row, share, expected", [(1.26, 1.2, 1.26 / HEADROOM), (100.0, 1.2, 1.2 / 0.9)])
def test_bank_target_takes_the_tighter(row, share, expected):
    case = replace(design(), bank=replace(design().bank, sigma_row=row),
                   shares=dict(design().shares, charge_mirror=share))
    assert sizing.bank_target(case, 0.9) == pytest.approx(expected, rel=1e-9)


# ------------------------------------------------------------------
# Ratio error and headroom picks
# ------------------------------------------------------------------

@pytest.mark.parametrize("errors, worst", [([0.5, -0.8], -0.8), ([-0.8, 0.5], -0.8), ([0.9, -0.2], 0.9)])
def test_worst_error_keeps_its_sign(errors, worst):
    assert sizing.worst_error(errors) == worst


UNITS = [sizing.Unit(PMOS, 2.0, 19.0, 3), sizing.Unit(PMOS, 2.1, 20.0, 3)]


@pytest.mark.parametrize("worst, picked", [([1.001, 0.999], 1), ([0.999, 1.001], 0), ([-1.001, -0.5], 1)])
def test_first_unit_inside_the_row(worst, picked):
    unit, error = sizing.first_within(UNITS, worst, 1.0)
    assert unit == UNITS[picked] and error == worst[picked]


def test_no_unit_inside_the_row():
    with pytest.raises(SizeError, match="ratio error past 1 %"):
        sizing.first_within(UNITS, [1.001, -1.2], 1.0)


@pytest.mark.parametrize("source_gate, gate_source, pair, tail", [
    (1.051, 0.949, 0.552, 0.799), (1.651, 0.949, 1.152, 0.199), (1.051, 1.302, 0.199, 0.799)])
def test_margins_at_the_lowest_supply(source_gate, gate_source, pair, tail):
    # inputs 0.45 to 0.85 V at 2.7 V: pair V_SD = 0.45 + V_SG - V_GS, tail V_SD = 2.7 - 0.85 - V_SG
    pair_margin, tail_margin = sizing.margins(design(), source_gate, gate_source)
    assert pair_margin == pytest.approx(pair) and tail_margin == pytest.approx(tail)


def test_deck_with_an_include_is_never_reused(tmp_path):
    from thimo import simulate

    with pytest.raises(simulate.SimulationError, match="cannot be reused"):
        simulate.run(tmp_path, "* deck\n.include cells.spice\n.end\n", ["x"])


# ------------------------------------------------------------------
# Refusals before any run
# ------------------------------------------------------------------

REFUSALS = yaml.safe_load((CASES / "refusals.yaml").read_text())


class Simulated(Exception):
    """Raised by every simulation entry point while a test forbids them."""


@pytest.fixture
def no_simulation(monkeypatch):
    def refuse(*arguments, **options):
        raise Simulated("a simulation was started")

    for name in ("run", "run_all", "_run", "netlist"):
        monkeypatch.setattr(simulate, name, refuse)
    monkeypatch.setattr(sizing, "ramp_run", refuse)
    monkeypatch.setattr(sizing, "typed_mirror", refuse)


def edited(tmp_path, edits):
    root = tree(tmp_path)
    for name, old, new in edits:
        path = root / name
        text = path.read_text()
        assert text.count(old) == 1, f"{name} holds {old!r} {text.count(old)} times"
        path.write_text(text.replace(old, new))
    return root


def size_command(root, capsys):
    """thimo size without recorded ramp figures, so that its first step after the checks is a ramp run."""
    from thimo.cli import main

    before = snapshot(root)
    code = main(["size", str(root / "designs" / "osc.yaml"), "--root", str(root)])
    captured = capsys.readouterr()
    assert code == 1 and captured.out == ""
    assert len(captured.err.splitlines()) == 1 and captured.err.startswith("thimo size: ")
    assert snapshot(root) == before and not (root / "build").exists()
    return captured.err.strip()


def frequency_edit(value):
    return [("designs/osc.yaml", "frequency_khz:     30.5", f"frequency_khz:     {value!r}")]


@pytest.mark.parametrize("case", REFUSALS, ids=[case["case"] for case in REFUSALS])
def test_refused_before_any_run(case, tmp_path, capsys, no_simulation):
    line = size_command(edited(tmp_path, case["edits"]), capsys)
    assert re.search(case["message"], line), line


def test_committed_design_reaches_the_first_run(tmp_path, no_simulation):
    from thimo.cli import main

    root = tree(tmp_path)
    with pytest.raises(Simulated):
        main(["size", str(root / "designs" / "osc.yaml"), "--root", str(root)])


def test_frequency_range_against_the_hand_calculation():
    # T_ramp = 2 fF/um2 x (side + 0.15 um)^2 x 0.6 V / 20 nA + t_dead, at sides 30 and 2 um
    low = 1 / (2 * (2e-15 * 30.15 ** 2 * 0.6 / 20e-9 + 2.0e-6))
    high = 1 / (2 * (2e-15 * 2.15 ** 2 * 0.6 / 20e-9 + 1.1e-6))
    found = sizing.frequency_range(design(), kit.mim_terms())
    assert found == pytest.approx((low, high, 9.245e-15, 1.818045e-12), rel=1e-9)
    assert (low, high) == pytest.approx((8843.1, 363016), rel=1e-4)


@pytest.mark.parametrize("edge, margin, inside", [
    (0, 0.999, False), (0, 1.001, True), (1, 1.001, False), (1, 0.999, True)])
def test_frequency_at_its_limits(edge, margin, inside, tmp_path, capsys, no_simulation):
    limit = sizing.frequency_range(design(), kit.mim_terms())[edge]
    root = edited(tmp_path, frequency_edit(round(limit * margin / 1e3, 6)))
    if inside:
        with pytest.raises(Simulated):
            size_command(root, capsys)
    else:
        assert "targets.frequency_khz" in size_command(root, capsys)


@pytest.mark.parametrize("value, message", [
    (0.1619, "supply_current_ua 0.1619 is not above the 0.162 uA"), (0.1621, None)])
def test_supply_against_the_branches(value, message, tmp_path):
    # 10 nA x (8 + 2) units of the charge mirror and 2 x 31 nA of the comparator tail
    assert design_file.least_supply_current(design()) == pytest.approx(162e-9)
    path = edited(tmp_path, [("designs/osc.yaml", "supply_current_ua: 1.0", f"supply_current_ua: {value}")])
    if message:
        with pytest.raises(design_file.DesignError, match=message):
            design_file.load(path / "designs" / "osc.yaml")
    else:
        assert design_file.load(path / "designs" / "osc.yaml").supply_current == pytest.approx(value * 1e-6)


@pytest.mark.parametrize("old, new, message", [
    ("threshold_v:      0.6", "threshold_v:      0.4499", "threshold_v 0.4499 lies outside"),
    ("threshold_v:      0.6", "threshold_v:      0.45", None),
    ("threshold_v:      0.6", "threshold_v:      0.85", None),
    ("threshold_v:      0.6", "threshold_v:      0.8501", "threshold_v 0.8501 lies outside"),
    ("[0.45, 0.85]", "[0.45, 2.5001]", "input_range_v high 2.5001 V leaves the comparator tail"),
    ("[0.45, 0.85]", "[0.45, 2.4999]", None),
    ("[0.45, 0.85]", "[0.45]", "input_range_v must give the lowest and highest input in V"),
])
def test_inputs_at_their_limits(old, new, message, tmp_path):
    path = edited(tmp_path, [("designs/osc.yaml", old, new)]) / "designs" / "osc.yaml"
    if message:
        with pytest.raises(design_file.DesignError, match=message):
            design_file.load(path)
    else:
        design_file.load(path)


@pytest.mark.parametrize("segments, fits", [(7745, True), (7746, False)])
def test_resistor_segments_at_the_limit(segments, fits):
    # 7.5 Mohm over segments of 0.01 um at least: 717.56 ohm of head and
    # 325 x 0.998458 / 0.326152 = 994.94 ohm/um over 0.247 + 0.005 um
    least = 717.5636 + 994.94 * 0.252
    assert 7745 <= 7.5e6 / least < 7746
    case = replace(design(), resistor=dict(design().resistor, segments=segments))
    if fits:
        assert sizing.resistor_length(case, kit.resistor_terms())[1] == pytest.approx(0.01)
    else:
        with pytest.raises(SizeError, match="segments 7746 is too many"):
            sizing.resistor_length(case, kit.resistor_terms())


@pytest.mark.parametrize("margin, inside", [(0.98, False), (1.02, True)])
def test_ratio_row_at_the_limit_before_any_run(margin, inside, tmp_path, capsys, no_simulation):
    row = largest_bank(read_fit(PMOS)) * HEADROOM * margin
    root = edited(tmp_path, [("designs/osc.yaml", "sigma_row_pct: 1.26", f"sigma_row_pct: {row:.6f}")])
    if inside:
        with pytest.raises(Simulated):
            size_command(root, capsys)
    else:
        assert "charge_mirror.sigma_row_pct" in size_command(root, capsys)


def least_offset(pair_fit, load_fit):
    """The least offset target that some pair and load reach, by bisection."""
    low, high = 0.01, 10.0
    for _ in range(30):
        middle = math.sqrt(low * high)
        if sizing.comparator_candidates(design(), pair_fit, load_fit, middle):
            high = middle
        else:
            low = middle
    return high


@pytest.mark.parametrize("margin, inside", [(0.99, False), (1.01, True)])
def test_offset_row_at_the_limit_before_any_run(margin, inside, tmp_path, capsys, no_simulation):
    row = least_offset(read_fit(PMOS), read_fit(NMOS)) * HEADROOM * margin
    root = edited(tmp_path, [("designs/osc.yaml", "offset_row_mv:   6", f"offset_row_mv:   {row:.6f}")])
    if inside:
        with pytest.raises(Simulated):
            size_command(root, capsys)
    else:
        assert "comparator.offset_row_mv" in size_command(root, capsys)


def test_least_factor_from_the_dead_time():
    # 1 - 2 x 30.5 kHz x 2.0 us
    assert sizing.least_factor(design()) == pytest.approx(0.878)


@pytest.mark.parametrize("factor", [0.0, -0.2])
def test_dead_time_may_fill_the_ramp(factor):
    assert sizing.bank_target(design(), factor) == pytest.approx(1.26 / HEADROOM)
    assert sizing.comparator_target(design(), factor) == pytest.approx(6 / HEADROOM)


def test_symbol_of_an_instance():
    assert schematic.symbol(SHEET, "M10") == "pfet_g5v0d10v5"
    with pytest.raises(schematic.SchematicError, match="no instance M2"):
        schematic.symbol(SHEET, "M2")


@pytest.mark.xfail(strict=True, raises=Simulated,
                   reason="listed miss: the frequency range takes the dead time from the design file and leaves "
                          "out the ramp node, so a target between that range and the reach of the recorded ramp "
                          "is refused only by cap_side after the operating-point runs")
@pytest.mark.parametrize("frequency_khz", [8.85, 300.0])
def test_target_beyond_the_recorded_ramp_refused_before_any_run(frequency_khz, tmp_path, capsys, no_simulation):
    from thimo.cli import main

    # the recorded ramp reaches 8.859 kHz at a 30 um side and at most 1 / (2 x 1.698 us) = 294 kHz
    ramp = sizing.read_ramp(RAMP)
    longest = ramp.dead_time + (2e-15 * 30.15 ** 2 + ramp.node_capacitance) * ramp.vth / ramp.charge_current
    assert not 1 / (2 * longest) <= frequency_khz * 1e3 <= 1 / (2 * ramp.dead_time)
    low, high, _, _ = sizing.frequency_range(design(), kit.mim_terms())
    assert low <= frequency_khz * 1e3 <= high

    root = edited(tmp_path, frequency_edit(frequency_khz))
    assert main(["size", str(root / "designs" / "osc.yaml"), "--root", str(root), "--ramp", str(RAMP)]) == 1
    assert "targets.frequency_khz" in capsys.readouterr().err
