<!--
README.md  Thimo overview and set-up
-->

# Thimo

Thimo (Threshold and Inversion-level Mismatch Optimiser) sizes nanowatt
current mirrors on the SKY130 5 V devices (`pfet_g5v0d10v5` and
`nfet_g5v0d10v5`) with mismatch taken into account from the first step. Its
proof is a 32 kHz current-mode relaxation oscillator at 3.3 V, drawn in
xschem, laid out whole from the project's own `klayout.db` primitives, and
signed off after extraction over corners and mismatch.

The charge mirror, the bias reference, the threshold resistor and the
timing capacitor of the oscillator are built so far with their schematics,
layouts, benches and sign-off rows, and the comparator is laid out with its
rows of the supply step and of the supply and crowbar currents at TT; its
trip window, its crowbar at the fast and cold corners and its offset are
not written yet. The whole oscillator is drawn as a schematic, whose
mirror, comparator pair and load, R_t and C are sized by `thimo size
designs/osc.yaml`, and `signoff run` holds that schematic to every row of
the specification at every corner and temperature and with the 40-sample
Monte Carlo (the items ROW/schematic), through the `tran` and `line`
benches. The datasheets are in `doc/` (`datasheet.rst` for the
oscillator), as are the mismatch commands `area` and `fit`, and the
prediction (`thimo predict`), which holds Thimo's predicted mirror sigma
against a Monte Carlo of the kit. Every part that is not built yet, the
layout of the reset latch, the toggle and the whole oscillator and the
comparator's trip window, crowbar corners and offset among them, stands in
`signoff/pending`.

## 1. Set-up

The two commands below are run from the root of a clone. The first runs the
main job, which builds the netlists and layout of the committed design and
signs them off. The second runs the tests and then the same sign-off, and it
is the command that CI calls.

| Purpose | Command |
|---|---|
| main job on the committed design | `python3 -m pip install -e . && make signoff` |
| tests | `python3 -m pip install -e . && make test` |

`make test` builds every netlist and layout from source, rebuilds both
mismatch fits into `build/fit/` (`make fit`, which the tests compare with the
committed ones in `fits/`), and runs pytest and `signoff run
signoff/osc.toml`, side by side under `make -j2`. `.ci/run` installs make,
patch, git and strace from Debian's packages where they are missing,
installs the package with `python3 -m pip install -e .` (which brings its
PyPI packages), and then runs `make test`, also with an empty HOME. It
installs none of the tools of section 2, which must already be on the
machine. The oscillator datasheet, section 7, gives the time that CI takes.

## 2. Tools

The tools below are the machine's and must be on it before set-up. Every
Python package named by the project (numpy, scipy, spicelib, klayout, pytest,
pyyaml, matplotlib) is served by PyPI, so none was replaced.

| Tool | Use |
|---|---|
| `signoff` | the sign-off: DRC, LVS, extraction and the specification table |
| xschem | netlists from the schematics in `xschem/` |
| ngspice | benches, run by `signoff` |
| Magic and netgen | extraction and LVS, run by `signoff` |
| KLayout | the kit's DRC deck, run by `signoff`; `klayout.db` draws the layouts |
| sky130A under `$PDK_ROOT` | models, symbols and rule decks |

The project's sign-off is `signoff run signoff/osc.toml`. Only a last line of
`SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure
stands in `signoff/pending`, and it is what CI accepts while rows are pending.

## 3. Commands

| Command | Function |
|---|---|
| `thimo layout [PLACEMENT] [--out FOLDER] [--netlists FOLDER] [--cells FILE]` | draws every cell of the placement file, the threshold resistor and timing capacitor from their netlists, and the cells of the row placement file from theirs, into GDS (defaults `layout/placement.yaml`, `build/gds/`, `build/netlists/` and `layout/cells.yaml`) |
| `thimo area --avt A --abeta B --n N --sigma S --if I...` | least gate area of a 1:1 pair at each inversion level from 1e-4 to 1e4, in the EKV and the simpler form (`--temp` 200 to 450 K, `--format csv`, `--plot FILE.png`), refusing a value that is not finite or that gives an area outside the float range |
| `thimo fit --device D [--runs 40] [--seed 7] [--corner tt ...] [--grid FILE] [--out FOLDER]` | fixed-seed pair Monte Carlo over a W and L grid in one deck a corner, fitting A_VT, A_beta, n and I_SQ into `FOLDER/DEVICE_CORNER.toml` (default `build/fit/`) with a Pelgrom plot, at 2 to 200 runs (about 5 GB of ngspice memory at 200 runs of the default grid) |
| `thimo size [designs/osc.yaml] [--root DIR] [--ramp FILE]` | sizes the oscillator from its design file to a fixed point of ramp runs at TT and writes the sizes into the drawn schematics by instance name, `layout/placement.yaml` and, through its generator, `xschem/charge_mirror.sch` (`make size`); `--ramp` takes recorded ramp figures in place of the runs |
| `thimo predict --device D [--copies 200] [--seed 11]` | sizes a 1:1 mirror for a 2 % pair sigma at i_f 0.05, 1, 3, 10 and 100 from the committed fit, runs the copies of each (2 to 100,000, which holds the memory of eight workers near 8 GiB) in fixed-seed Monte Carlo decks of fewer than 1000 kit devices, and prints predicted against simulated sigma in both forms (`--out`, `--workers`) |

`thimo layout` refuses a placement with a missing or unknown key, a size
outside the kit's limits (W 0.42 to 100 um, L 0.5 to 20 um), a unit count
below 1, or devices that do not share one centroid within 0.01 um. Every
array must be drawn in two rows, with a unit stack no taller than 200 um and
no more than 40,000 um² to the well edge, the area limit of the whole
oscillator. A refused placement gives one line naming the file and nothing
is written. The threshold resistor and the timing capacitor take every size
from the netlists that xschem writes (`make netlists`): the segment length
and count of R_t, which must be equal `res_high_po_0p35` segments in one
chain from `top` to `vss` (L 0.5 to 200 um, 1 to 200 segments), and the W
and L of the one `cap_mim_m3_1` unit (2 to 30 um) with its top plate on
`ramp`. The comparator is placed in rows from `layout/cells.yaml`, which
names only the order of the devices, their orientation and their groups,
each group in a ring of its own; every size and every wire comes from the
netlist. A device that is missing from either file or whose bulk is not its
ring's net, a local net on no terminal, an element that is no kit
subcircuit, an entry naming two devices, a unit narrower than 0.42 um after
its width is shared among its fingers, a row offset outside 0 to 200 um, or
two stubs of different nets that would touch is refused. The sides of a
matched group (the comparator's pair and load, the reference's Mn1 against
its eight Mn2) must share one centroid within 0.01 um, with a dummy beside
the group in each row. The bias reference is drawn from the same file: its
nMOS devices in rows, its pMOS series stacks in the charge mirror's array
(by drain net, with a dummy stack at each row end that the schematic must
hold too), R_b as a serpentine and the start-up MIM, joined by a spine of
met3 straps whose order the file gives and which carry the ports. Stacks
that differ in size or length, stack rows that do not match the netlist's
count of each drain net, a spine that misses a joining net or holds a spare
one, and a MIM count other than one are refused. A missing netlist, a
garbled value or a size outside these limits gives one line and nothing is
written. The GDS is written without timestamps, so a rebuild is identical
byte for byte.

`thimo size` reads A_VT, A_beta, n and I_SQ from the committed fits. For the
charge mirror it holds the inversion level of the design file, because the
gate line `bp` also biases the comparator tail and every starved gate, and
takes the least unit area that meets the ratio share and the mirror's own
40-sample row with two standard errors to spare. For the comparator it
searches the inversion levels of the input pair and the load for the least
gate area that meets the tighter of the offset share and the cell's own
6 mV row with the same two standard errors, with two units a side. Each pick is
checked by operating points of the candidate units: the charge mirror's
ratio error at every corner and temperature and at 2.7 V, and the headroom
of the pair and its tail at 2.7 V, ss and -40 C. R_t follows from the kit's
resistor model, and the MIM side from a ramp run of the whole oscillator at
TT, repeated until a pass changes no size. A missing or unknown key, a
garbled number, a device that is not in the kit or a target that no size
within the kit's limits and the fitted grid meets gets a one-line error, and
no file is written.

Whatever the design file, the kit, the schematics and the fits decide alone
is checked before any simulation, and a refusal names the design file's key
and its value. The frequency target must lie within the range that the ramp
can reach, with f = 1/(2 T_ramp), T_ramp = C V_th/I_c + t_dead, a MIM
capacitor of 2 to 30 um a side and the dead time of `choices.dead_time_us`
(8.843 to 363 kHz for `designs/osc.yaml`). The range leaves out the ramp
node and takes the dead time from the design file, so a target near either
end can pass it and still be refused by the MIM side check after the runs (a
listed miss in the size tests). Every instance that the design file names
must be drawn exactly once in its schematic, as the named device and with a
number for each size that `size` writes, and no stack unit or R_t segment
may be drawn beyond the design's count. The supply target must exceed the
current of the mirror outputs and the comparator tail, V_th must lie within
the comparator's input range, and that range must leave the tail more than
the saturation voltage at the lowest supply. The unit counts must allow a
common centroid, and the ratio and offset targets must be reachable within
the fits at the longest dead time.

## 4. Repository

| Path | Contents |
|---|---|
| `thimo/` | the package, with the layout primitives in `thimo/layout/` |
| `xschem/` | schematics, symbols and `xschemrc`; `charge_mirror.sch` is typed out by `make_charge_mirror.py`, and every other cell (`bias_reference`, `threshold_resistor`, `timing_cap`, `comparator`, `reset_latch`, `toggle` and the top cell `osc`) is drawn |
| `designs/osc.yaml` | targets and design choices of the oscillator, read by `thimo size` |
| `layout/placement.yaml` | unit sizes and placement of the mirror arrays, written by `thimo size` |
| `layout/cells.yaml` | row placement of the cells drawn from their netlists (the comparator and the bias reference) |
| `fits/` | committed fits, each naming the command that made it |
| `timing/` | `fit_reload.py`, which times one deck a corner against a library reload a sample |
| `benches/` | ngspice benches run by `signoff` (`tran` and `line` of the specification, `mirror`, `bias` (with the starve gates that `starve_loads.py` types out from the cells' netlists), `bias_supply` (slow ramps and a supply dip, run outside CI), `comparator`, `comparator_rows` (the comparator's own rows: fixed bias currents, three supplies in one run), `passives`, and `hand`, the operating points behind the datasheets' hand calculations), and `prediction_gmid.spice`, the kit's gm/ID at each prediction point |
| `signoff/` | `osc.toml`, the locked `osc.limits.toml` and `pending` |
| `tests/` | pytest files, own inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheets, the mismatch study and the design review table |
