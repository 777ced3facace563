# bench-eye

An analog verification kit for wireline (SerDes) front ends on the open SKY130 process. Python 3.11
drives ngspice 45 benches written as SPICE decks with `.control` blocks, on circuits drawn as xschem
schematics, lays them out in Magic 8.3 with LVS in Netgen and R+C extraction in Magic, and holds what
they measure against hand analysis and a written specification (1.62 to 1.98 V, -40 to 125 C). One
engine (`src/bencheye/`) runs every block; a block is a folder under `designs/`. The blocks shipped
today: a CTLE for 1 Gb/s NRZ on a Vittoz constant-gm bias (`designs/ctle/`), a CML output driver with
trimmed 50 ohm poly terminations and a replica bias (`designs/cml_driver/`), the link that joins
them through the kit's channel (`designs/link/`, a system of those two blocks), a bang-bang (Alexander)
phase detector from CML latches that takes its data from the link (`designs/bbpd/`), and a temperature
monitor on the pnp_05v5 bipolar (`designs/tempmon/`).

## The two commands

```
make datasheet   # the main job: every block's datasheet against its spec.csv, before and after layout
make test        # the tests: short form of every check, planted faults included
```

Both create `.venv` and install the Python packages on first use (`make setup`); nothing else needs
installing by hand on a machine that has the tools below. CI (`.ci/run`) checks that `docs/specification`
and `docs/refs` are unchanged copies of `../shared` (the clone needs `shared/` beside it), runs
`make test` and prints the whole of `gaps.csv` at the end of every run: the figures not met, then the
items of the specification not built, with a count of each.

## The specification

`docs/specification/` (copied unchanged from `../shared/specification` by `make refs`; never edited
here) holds every block's rows and limits (`limits.csv`), the conditions they are held over
(`conditions.csv`: supply and temperature points, the MOS x resistor x capacitor corner set, Monte
Carlo counts, the device voltage limit, the electromigration temperature) and the faults each block's
checks must catch (`faults.csv`). `src/bencheye/specification.py` holds the kit to it and
`tests/test_specification.py` proves each hold, each seen failing on a planted copy just past:

| hold | what it compares | planted just past |
| --- | --- | --- |
| limits | every row the specification gives a block is in its `spec.csv`, same unit, a limit equal or tighter (a two-sided limit inside on both sides; a `state` row reported, any limit held) | every limit of every block 1 % looser on each side (fails) and 1 % tighter (passes); a row dropped; another unit |
| conditions | each full plan over the 45 crossed corners and the supply and temperature points; CI's plans (`short`, `post_short`) at least 30 Monte Carlo samples; `make yield` 500 (`run.YIELD_SAMPLES`); 1.95 V for every 1.8 V device in `device_limits.toml`; the electromigration derating at 125 C (`em.TEMP`, each block's `[layout.em]`) | one corner, one supply, one temperature missing; 29 samples; 499 samples; 1.96 V on one term of one device; 124 C |
| faults | every fault of the specification is in the block's table (`spec = "<the specification's name>"` on the entry), planted where the specification says, expected to fail each of its `must_fail` checks; a fault run must see each of those checks fail or the fault stands in `gaps.csv` | a fault removed, a check dropped from `expect`, a fault moved from layout to netlist, a name the specification lacks |

A block may add rows of its own (the datasheet shows `-` in their specification column) and hold a
limit tighter than the specification's; no limit is ever eased.

## What it needs

- ngspice 45, xschem 3.4, Magic 8.3, Netgen, KLayout (the guard-ring check) and openvaf (the
  Verilog-A model), on PATH
- `PDK_ROOT` pointing at a folder with `sky130A` (default `/opt/pdk`); the kit composes its model
  decks from `sky130A/libs.tech/combined/` and uses its `spinit` as `.spiceinit`
- Python 3.11 or newer; run-time packages numpy, scipy, pandas, matplotlib, jinja2; pytest for the tests

## Every target, for one block or all

`BLOCK=<name>` (a folder under `designs/`) or `BLOCK=<path to a block folder>` runs one block; without
it the target runs every block under `designs/`.

| command | what it does |
| --- | --- |
| `make datasheet [BLOCK=]` | full plan over corners, supply, temperature and mismatch; then the layout, extracted and re-run (post plan); `build/<block>/datasheet.csv`, plots; committed `designs/<block>/datasheet.md`, `signoff.md`; fails on a failing row not in `gaps.csv` and on a row there that passes |
| `make test [BLOCK=] [TEST_WORKERS=2]` | `tests/` (the engine) and `designs/<block>/tests` (each block, short plan, its faults); `BLOCK=` runs that block's tests; two test files run at once (pytest-xdist, each file's tests in one worker), so that a file waiting on its last long deck leaves no core idle |
| `make faults [BLOCK=]` | every planted fault of the block's table, netlist and layout copies; `build/reports/faults.csv` |
| `make layout [BLOCK=]` | Magic layout, DRC (`drc(full)`, flattened), Netgen LVS, R+C extraction, guard-ring check |
| `make views [BLOCK=]` | LEF, symbol and the behavioural model's fit regenerated from the layout, the model checked |
| `make yield [BLOCK=]` | the full plan with 500 Monte Carlo samples per condition (`build/yield/<block>`) |
| `make bench [BLOCK=]` | the engine against one combined-library process per condition (default block: ctle) |
| `make hand` | the five lecture relations against ngspice (`reports/hand.md`) |
| `make design [BLOCK=]` | a block sized from hand analysis (`designs/<block>/design.py`; default the CTLE) |
| `make link` | the link: the CML driver, the channel and the CTLE in one deck at typical and the extreme crossed corners (`designs/link/datasheet.md`, `build/link/eyes.png`) |
| `make gaps` | prints `gaps.csv`: figures not met, then items not built (with those the list lacks), each counted; "no figures outstanding" only when both are empty |
| `make release VERSION=x.y.z` | refused, naming every reason, while an item of the specification is not built, a failing row of a committed datasheet has no line in `gaps.csv`, a listed figure lacks its analysis and three recorded attempts, or a datasheet is older than its block's sources; otherwise `releases/<x.y.z>.md` from the datasheets, committed and tagged |
| `make refs` | `docs/specification` and `docs/refs` copied unchanged from `../shared` |

## A block is a folder

| in `designs/<block>/` | holds |
| --- | --- |
| `block.toml` | read with `tomllib`: top cell, ordered pins with direction and use, nominal condition, the values every bench gets (`[params]`), the benches (`[benches.*]`: template, sweep `grid` or `mc`, progress unit, axis), the plans (`full`, `short`, `post`, `fault`, `layout_fault`), how each spec row is reduced (`[rows]`), layout, faults, views, the datasheet's wording |
| `spec.csv` | key, figure, the limit the block holds (the specification's or tighter), unit, conditions, note (how the limit follows from the circuit, or why a row of the block's own is held) |
| `*.sch`, `*.sym` | the schematics and symbols |
| `benches/*.spice.j2` | bench templates: SPICE with `.control`, each importing the shared frame |
| `measure.py` | `read(bench, run) -> DataFrame` in long form (corner, vdd, temp, [sample, axis], quantity, value), derived figures, and optional hooks: `bench_params` (probes in the netlist), `deck_params`, `notes`, `hand`, `plots` |
| `design.py`, `model.py` | optional hand sizing and behavioural model (fit and check, called by `make views`) |
| `layout/` | the floorplan Tcl and `faults/*.tcl` (planted layout faults, drawn on a copy) |
| `views/`, `tests/` | LEF and model cards; the block's tests |
| `datasheet.md`, `signoff.md` | written by `make datasheet`, committed |

How a row is reduced is data in `[rows]`, not code: `each` (every value of every condition of the
grid benches and, with `mc = true`, every Monte Carlo sample), `sigma` (the standard deviation of the
samples at each Monte Carlo condition; a sample passes within `window` times the limit), `worst` (the
least-margin value over an axis at each condition, for example the slowest supply ramp), `area`
(device sum of the netlist before layout, bounding box after) and `layout` (a check on the built
layout with the run's own figures: `em`, the straps' current density). typ is read at the nominal
condition. A block whose `[block]` lists `parts` (the link) is a system: its netlist is its parts'
netlists one after the other, it has no schematic or layout of its own, and each part's datasheet
quotes the system's table.

`tests/cases/cs_amp/` is a toy second block (a resistor-loaded common-source stage, three rows, its
own benches and reader): `tests/test_blocks.py` runs it through `make datasheet BLOCK=tests/cases/cs_amp`
with no engine change, and the row it fails (bandwidth) is accepted only through a gaps list.

## The engine (`src/bencheye/`)

| module | does |
| --- | --- |
| `block.py`, `plan.py` | read `block.toml`; conditions and plans (which corners, supplies, temperatures each bench runs) |
| `run.py` | stage 1: every grid bench, one ngspice process per corner (supply, temperature and the bench's axis looped inside `.control`), in parallel; stage 2: a fixed-seed Monte Carlo (`setseed` once, `reset` per sample, the corner's `_mm` section) at the nominal condition and at the worst condition of the plan's `mc_worst` corners the sweep shows worst |
| `models.py` | per-corner model decks composed from the PDK's own files at run time |
| `figures.py` | the reductions, min/typ/max, yield with its Clopper-Pearson interval, worst condition, failures per corner |
| `datasheet.py`, `gaps.py`, `release.py` | the datasheet CSV and Markdown, plots, post-layout columns and sign-off; the gaps list; release notes and tag |
| `layout.py`, `views.py`, `faults.py`, `bench.py` | Magic/Netgen/KLayout for any block; LEF and symbol writing; faults from the block's table; `make bench` |
| `ngspice.py`, `xschem.py`, `magic.py`, `netgen.py`, `netlist.py` | thin drivers: a missing value, a failed or non-converged deck, a Magic script that stopped, a Netgen mismatch each stop the run with the file to read |
| `templates/frame.j2` | the shared bench frame (jinja2 macros): model line, temperature x supply loops, RESULT and SAMPLE lines, the Monte Carlo loop, progress |
| `tcl/` | the shared Magic Tcl (`lib.tcl` rows, rings, trunks, pins; `build.tcl`; `lef.tcl`) and the KLayout guard-ring check |
| `hand.py`, `ekv.py`, `extract.py` | the lecture relations and the technology extraction (benches in `benches/`) |
| `eye.py`, `prbs.py`, `channel.py` | PRBS7, the eye measurement, the kit's RLC channel (`tests/cases/channel.spice`) |

### Model decks that load in milliseconds

Loading a section of `libs.tech/combined/sky130.lib.spice` takes 4 to 6 s per ngspice process, most
of it the legacy discrete models each section also includes (RF, vpp caps, SONOS, SRAM). The engine
writes, per corner, a model deck under the run's build folder: the section's own `.param` lines and
`continuous/parameters_*` files, read from the combined library at run time, then only the model files
whose definitions the deck's devices reach (a closure over the `sky130_fd_pr__*` names each
subcircuit defines and uses; `rescap/sky130_fd_pr__model__res.model.spice` for the fixed-width
resistors). Nothing is copied or retyped. It loads in about 0.2 s. `tests/test_models.py` proves it
equal to the combined library: one instance of every device type the blocks and technology benches
use (nfet_01v8, pfet_01v8, res_high_po and its 0p35/1p41/2p85 wrappers, cap_mim_m3_1,
pnp_05v5_W3p40L3p40), at all nine sections and the nine `_mm` sections with a fixed seed (three
samples), the same operating-point and AC currents to the last printed digit.

### What is not met or not built: `gaps.csv`

One file at the root: block, figure, limit, best (the best figure measured so far, with its
condition), analysis (why it is not met, measured) and attempts (each attempt's change and result,
`1: ...; 2: ...; 3: ...`). It holds
- every spec row a block does not meet yet: a datasheet row that fails before or after layout and is
  not listed fails `make datasheet`; a listed row that now passes, or whose limit is no longer
  spec.csv's, fails too; `tests/test_gaps.py` holds the list against the committed datasheets (a row
  fails there if the datasheet marks it NO or its min or max lies outside today's limit);
- every specification fault that a fault run did not see fail each of its `must_fail` checks
  (`fault: <name>`; the blocks' fault tests hold it);
- every item of the specification not built yet, exactly those that `specification.unbuilt` finds:
  a block without a folder (`block`, each of its rows, each of its faults), a row a `spec.csv` lacks, a
  fault a table lacks, a bench a full plan runs on fewer than the specification's conditions
  (`bench: <name>`).

CI prints it on every run. `make release` lets a figure stand only with its analysis and three
recorded attempts, and no unbuilt item at all. Nothing else is skipped: a test that ends skipped or xfailed
fails the run (`conftest.py`), and a missing tool or PDK is an error.

### What the engine learned from Releases 6 and 7

No block has an engine module of its own; what the phase detector and the temperature monitor needed
went into the engine for every block:

- A condition's Monte Carlo samples are split over processes (`run.mc_chunks`: at least 4 and at most
  25 samples a deck, so that every core has a deck and a long sample stays inside the driver's time
  limit); each deck draws from the same seed and skips to its first sample, so the datasheet is the
  same however the samples are split (`tests/test_corners.py`).
- ngspice's convergence aids that meet a singular matrix on their way and then complete, or after
  which the transient operating point (optran) succeeds, found the operating point; a singular matrix
  anywhere else still fails the deck (`ngspice.problem_text`, `tests/test_driver.py`). The extracted
  detector at ff, 1.98 V, -40 C needs optran.
- A device tied off at every terminal (a layout dummy drawn in the schematic) is not a live-mismatch
  probe (`netlist.shorted`); a fixed-size device (the pnp_05v5's 3.4 x 3.4 um emitter) counts its drawn
  size in the area row (`run.FIXED_SIZE`).
- `measure.py` may add `post_notes(res)`: lines under the post-layout table (the detector's clock skew
  from the extraction).
- `make test` prints the 15 slowest tests (`--durations=15`): where CI's time goes.

## When something is wrong

- Before the first simulation, in about a second (`src/bencheye/preflight.py`): the tools the target
  needs (ngspice 45, xschem, Magic 8.3, Netgen, KLayout, openvaf, with the version where the kit
  depends on it), the PDK files the decks and layouts read (combined library and its `continuous/`
  and `rescap/` files, `spinit`, `xschemrc`, the Magic and Netgen set-ups), every block file
  (`block.toml`, schematic, bench templates parsed, `measure.py` imported, layout and fault scripts,
  views), the outputs writable, and `spec.csv` against the block file (`spec.validate`): the header,
  unique keys, a parseable limit, every row the specification asks for present, every row
  reduced from a measurement, in its measurement's unit (`[quantities]`: `A` for a row in `mA`, or
  `uVrms` for one in `mVrms`, is an error), every measurement reduced by a row or declared `info`.
  Each message names the file, the row, what was expected and what was found.
- One run per build folder: a run holds `build/<block>/.lock`; a second is refused with "build/... is
  in use by pid N since ..."; a lock whose process is gone is taken over.
- All or nothing: a run simulates in a fresh `build/<block>/runs/<time>-<pid>/` and puts the datasheet
  CSV, plots, `RUN.txt` (which run, when, how many rows pass) and the committed `datasheet.md` and
  `signoff.md` in place only when every step has succeeded, each by an atomic rename. A failed run
  leaves them as they were and says so ("the last good outputs (run ... finished ...) are unchanged").
- Ctrl-C (or SIGTERM) stops every ngspice, xschem, Magic, Netgen and KLayout child within a second
  (each runs in its own process group, registered in `proc.py`), starts no further one, and prints one
  line. Every error ends with one line naming the cause and the deck, log or file to read and a
  non-zero exit; `--debug` shows the traceback.
- A circuit that is not alive is reported, not measured: decks print `ALIVE` lines (the frame's
  `point_alive`, `sample_alive`; the CTLE's supply current at every operating point and sample) and a
  value outside `[alive]` in `block.toml` stops the bench with the condition and the deck named.
- No step is silent for more than a few seconds: the progress line says which decks are running and
  which are being read (readers run as soon as their deck ends, beside the others), Magic and Netgen
  print a heartbeat. The eye's pattern delay is found coarse-then-fine (the same lag as scoring all
  512, a test holds it): 0.04 s a waveform, was 0.85 s.

`tests/test_robust.py` puts the engine through each of these cases (bad input, interruption, two runs at
once) on copies of the toy block and the CTLE.

## Corners a designer trusts (Release 4c)

- Crossed corners: the MOS corners tt, ff, ss, fs, sf crossed with the resistor and capacitor corners
  (nom, lo, hi each): 45 process corners. The kit's library keeps resistors and capacitors nominal in
  the MOS sections, so the engine composes each crossed corner from the PDK's own parameter files
  (`continuous/parameters_fet_ss.spice` with `parameters_res_low.spice` and `parameters_cap_low.spice`
  for `ss/Rlo/Clo`); the test proves `tt/Rlo/Clo` equal to the library's own `ll` section, and so on.
  A plan writes `corners = { mos = [...], res = [...], cap = [...] }`; every worst condition names all
  three axes (`ss/Rlo/Clo 1.62 V 125 C`); Monte Carlo runs at the nominal condition and at the two
  worst crossed corners. The CTLE's full plan runs every bench on all 45 corners (405 conditions);
  the short plan (CI) sweeps all 45 and runs start-up, eye and common mode at the extreme ones; the
  post-layout plan runs tt, ss/Rlo/Clo and ff/Rhi/Chi, and the datasheet says how many rows have their
  pre-layout worst corner in that set.
- Device voltage limits (`src/bencheye/devices.py`, `device_limits.toml`): every MOS device of a
  block, found by flattening its netlist, is held to the operating voltages where its SPICE model is
  valid (SkyWater PDK device documentation: 1.95 V for |V_GS|, |V_DS|, |V_BS| of the 1.8 V devices,
  |V_GD| held as V_GS) at every operating point and at the peaks of the start-up and eye transients
  (the frame's `device_voltages` prints VMAX lines). The row is the least margin in volts and names the
  device and the voltage. The CTLE's start-up pull-up used to put the whole supply across MS2/MS4
  (|V_GS| 1.98 V at 1.98 V); it is now a resistor (RSU) with xs clamped two nfet diode drops above VSS
  (MS2, MS4), and the injector MS1 is 1/16 so that it cannot hold the reference in a second, false
  operating point (seen at ss/Rlo/Clo 1.62 V -40 C with 1/8).
- Live mismatch: every Monte Carlo sample prints, for one device of each model, a quantity its
  mismatch moves (threshold, resistor body, MiM capacitance; the frame's `mismatch`); a model whose
  value does not move between samples stops the run naming the model section.
- The CTLE over the crossed corners: peaking fell to 5.7 dB at ss/Rlo/Clo 125 C with the old sizes.
  The hand design now asks for 12.4 dB of boost (P 4.15) with the zero at 90 MHz: RS 3.0 um, RD
  20 um, CS 30 x 30 um (the MiM now sits above the tail rows). The kit's channel (`bencheye.channel`,
  `tests/cases/channel.spice`) is a 50 ohm line with skin-effect loss, 14 dB more at 500 MHz than at
  DC (1.6 dB at DC): alone it leaves a 10 % UI eye, so the eye rows can fail; the vertical opening row
  (>= 70 mV: the sampler's 15 mV offset plus 20 mV sensitivity on each side) and the input
  common-mode row (1.2 V to VDD - 0.1 V held: AC-coupled, or DC-coupled to a CML driver) are new.
  Planted: the peaking capacitor shorted and the tail starved both fail the eye rows; the start-up
  clamp removed fails the device-limit row.
- Schematics are drawn with wires; `make datasheet` writes an SVG of each under build/<block>/ and
  the datasheet links them.

## Measured

On this machine (8 cores; CI pinned to 2 cores with taskset), 2026-12-17; several runs shared the machine,
so the times are upper bounds:

| command | wall time |
| --- | --- |
| `.ci/run` on a clean clone, 2 cores (2026-12-17) | 44 min 30 s: 334 passed, `make test` 2670 s with two test files at once (`TEST_WORKERS=2`, pytest-xdist), `taskset -c 0,1`, empty HOME, while datasheets ran on the other six cores; the same suite one file at a time took 63 min 48 s (3828 s) the same way. The longest: the CML driver's post-layout rows 729 s, the CTLE's 707 s, the detector's short plan 657 s (setup), its faults 397 s, its model fit 391 s (setup), the CML sweep 333 s (setup), the CML faults 301 s |
| `make test BLOCK=bbpd`, 2 cores | 34 min under load (the short plan 11 min, the faults 8 min, the extracted latches 14 min, before the cuts that followed: the short plan now runs 7 latch points, 12 samples and no skew, the faults at tt only, the extraction in the latch bench only) |
| `make datasheet BLOCK=ctle`, 8 cores | 3 min 30 s (measured on the MOS corners alone: 45 conditions, 3 x 200 samples, the layout and the post-layout eye; not re-measured on the 405 crossed-corner conditions) |
| `make datasheet BLOCK=cml_driver`, 6 cores | 30 min (405 conditions of four benches, 3 x 200 samples, the extraction at three corners) |
| `make datasheet BLOCK=bbpd`, 6 cores (2026-12-17) | stopped twice after layout by the engine's 1800 s limit on one deck: the R+C latch decks, nine conditions each, took 28 to 33 min with other jobs on the machine (the committed datasheet is the earlier run's and still to be rewritten) |
| `make datasheet BLOCK=bbpd`, 6 cores (earlier) | 2 h 16 min (405 latch conditions, 34 link decks of 2 to 3 min, 5 skew decks, 3 x 200 samples; after layout 75 latch conditions at 2 to 3 min each on the R+C netlist, the link decks at 10 to 12 min) |
| `make datasheet BLOCK=tempmon`, 6 cores | 10 min (1080 conditions, 3 x 200 samples); 6 min 23 s on 8 cores shared with two other datasheets (2026-12-17) |
| `make datasheet BLOCK=link`, 6 cores shared | 2 h 6 min (405 link decks, 45 processes of nine conditions; most of it reading the eyes in one Python process while the detector's and the driver's datasheets ran beside it) |
| `make views BLOCK=bbpd`, 2 cores | 23 min (the fit at three conditions, then the check with the phase sweep on the extraction) |
| `make yield BLOCK=ctle`, 8 cores | 84 s (3 x 500 samples) |

`make bench` (45 conditions of the CTLE's AC + noise + operating-point bench; the nominal figures
agree to the last digit all three ways):

| run | processes = model loads | 8 cores | ratio | 2 cores | ratio |
| --- | --- | --- | --- | --- | --- |
| engine: one process per corner, composed model decks | 5 | 0.65 s | 1 | 1.04 s | 1 |
| one process per condition, combined library (CACE's way) | 45 | 21.2 s | 32.5 | 97.4 s | 94 |
| the engine's decks on the combined library | 5 | 3.9 s | 5.9 | 13.2 s | 12.7 |

Each deck's `.spiceinit` is the kit's `combined/spinit` plus `set num_threads=1`: the kit
parallelises over processes, and ngspice's default of two spinning OpenMP threads per process made
runs with more processes than cores up to 30 times slower.

## Release 1a: the lecture relations against ngspice

`make hand` checks five relations of Enz, "Basic Building Blocks" against sweeps of the shipped
sky130 devices and writes `build/reports/hand.csv` (check, quantity, measured, predicted, error,
band, pass; one row per relation, its worst condition), `build/reports/hand_detail.csv` (every
condition), plots under `build/reports/`, and the committed summary `reports/hand.md` with the
fitted A_VT and A_beta and the method and band of every check.

1. differential-pair transfer i_od(v_id) at IC_q in weak, moderate and strong inversion
2. the weak-inversion linear range 4 n U_T
3. sigma(V_os) = sqrt(A_VT^2 + (I_b/G_m)^2 A_beta^2)/sqrt(WL), fitted on four sizes and predicted at a fifth
4. CMRR = 2 n G_m/(Y_0 eps_gm) with a planted G_m mismatch
5. the Vittoz current U_T ln K / R over -40..125 C and 1.62..1.98 V (designs/vittoz)

The tests plant wrong hand models (n off by 30 %, ln K dropped, no area law, CMRR without its factor
2, a non-PTAT reference) and require the matching check to fail.

## Release 1b: the CTLE and its bias

`designs/ctle/` holds the block: `ctle.sch` (source-degenerated nfet_01v8 pair, split nfet tails,
res_high_po degeneration in two mirrored halves, cap_mim_m3_1 between the sources, res_high_po
loads), `ctle_top.sch` (the core on the Vittoz reference of `designs/vittoz/`), their symbols,
`spec.csv` (the specification's rows, the limit held, notes) and the committed
`datasheet.md`.

- `make design` calibrates the technology on the shipped devices (n, U_T, I_spec, gms/gm, A_VT at the
  pair's length, res_high_po head and sheet, MiM area and perimeter capacitance, the reference's
  source-slope factor) and sizes the circuit from the relations in `designs/ctle/design.py`; a test
  holds the schematic to those sizes.
- `make datasheet` runs the benches (AC, .noise, operating point over temperature, a fixed-seed
  Monte Carlo for offset, CMRR and PSRR) and writes `build/ctle/datasheet.csv`, `build/ctle/bode.png`
  and `designs/ctle/datasheet.md` with the hand predictions beside the simulation.
- `make faults` plants each fault on a copy of the generated netlist (degeneration resistor halved,
  Vittoz resistor doubled, input pair a quarter of its area) and fails unless each is caught;
  `build/reports/faults.csv` lists what failed.

## Release 2a: corners, supply, temperature and mismatch

`make datasheet` sweeps the model corners tt, ff, ss, fs, sf (in this kit `fs` is the slow-nfet /
fast-pfet corner, `sf` the fast-nfet / slow-pfet one) against 1.62, 1.8 and 1.98 V and -40, 27 and
125 C: 45 conditions, one ngspice process per corner, the corners in parallel. It then runs a
fixed-seed Monte Carlo (`setseed` once, `reset` per sample, the `_mm` model sections) at the nominal
condition and at the worst condition of the two corners the sweep shows worst; every sample measures
every row it can fail. Yield counts the samples that pass every row, per row too, with a 95 %
Clopper-Pearson interval. `build/ctle/datasheet.csv` has figure, specification, limit, unit, min, typ, max,
yield, pass and worst_condition; plots: `bode.png` (45 conditions overlaid) and `mc_histograms.png`
(per row, limit drawn). Long runs print conditions and samples done with the elapsed time.

Run times and the engine's speed: see "Measured" above.

## Release 2b: reference start-up and the PRBS7 eye

- Start-up (`designs/ctle/benches/startup.spice.j2`, read by `designs/ctle/measure.py`): the whole top cell under supply
  ramps of 1 ns, 1 us, 100 us and 1 ms to 1.62, 1.8 and 1.98 V, at -40, 27 and 125 C, every corner.
  The row "reference start-up time" (new, limit and reason in spec.csv) is the time after the ramp
  until the reference current settles within 5 %; a reference left in its zero-current state fails.
- Eye (`designs/ctle/benches/eye.spice.j2`, read by `designs/ctle/measure.py` with the kit's `eye.py` and `prbs.py`): PRBS7 from
  x^7 + x^6 + 1 at 1 Gb/s, 0.8 V p-p differential, 100 ps edges, through the RLC ladder that
  `python -m bencheye.channel` writes into `tests/cases/channel.spice` (20 sections of a 50 ohm
  line, series R solved for 10 dB more loss at 500 MHz than at DC), into the CTLE. Horizontal opening
  at the 0 V threshold as a fraction of the UI, vertical opening at the best phase; the channel's own
  output is measured too, so the datasheet shows what the CTLE buys. `build/ctle/eye.png` shows both.
- `make faults` adds the fault "start-up device removed" (MS1 taken out of a netlist copy).

In `make test` both benches run in short form: start-up at tt, ss, ff; the eye at tt 1.8 V 27 C,
ss 1.62 V 125 C and ff 1.98 V -40 C. `make datasheet` runs them over every corner and condition.

## Release 3a: the layout (Magic), DRC, LVS and the extracted re-run

`designs/ctle/layout/` draws the CTLE with its Vittoz bias as one cell, `ctle_top`, from Magic Tcl:
`ctle_top.tcl` (the floorplan, sizes as in the schematics) on the kit's shared Tcl library
`src/bencheye/tcl/lib.tcl` (rows of the device generators, tap rings, a metal3 trunk per net in a
channel on the left, every terminal strapped to its trunk on metal2; `build.tcl` is the batch run), and
`faults/` (planted layout faults, drawn on a copy).

- Input pair: 2-finger units in a common centroid, D A B B A D over D B A A B D, dummies at both ends
  of both rows (gates, sources and drains at VSS), one p-tap ring around both rows. Tails MT1/MT2
  interleaved A B A B in two rows with dummies and the mirror MB. Loads RD1/RD2 as 16 strips
  ABBAABBA ABBAABBA, degeneration RS1 | RS2, both mirrored about the pair's own axis (the three rows
  are centred on one vertical line; the layout prints it and a test holds it to 0.01 um). The MiM
  capacitor sits right of the load row, beside the pair and its degeneration, with a metal4 strap from
  each plate to the s1 and s2 trunks over the CTLE's own rows (an earlier placement beside the Vittoz
  core ran both source nodes over the reference's M3 rows). Every nfet row in a p-tap
  ring, every pfet row in an n-well with an n-tap ring.
- `make layout` builds it under `build/layout`, runs Magic's full deck (`drc(full)`) on a flattened
  copy (so no subcell hides a count), extracts the LVS netlist and the R+C netlist, and runs Netgen
  with the kit's `sky130A_setup.tcl` against the xschem netlist of `ctle_top.sch`. It fails unless
  DRC is 0 and Netgen says "Circuits match uniquely." with pins matched and no property errors.
- `make datasheet` then re-runs the datasheet benches on the R+C netlist at tt, ss and ff over supply
  and temperature, a 30-sample Monte Carlo at the nominal condition, start-up and the eye at the
  extreme conditions; the post-layout columns go into `build/ctle/datasheet.csv` and
  `designs/ctle/datasheet.md`, the side-by-side summary into `designs/ctle/signoff.md`. The area row after
  layout is the bounding box.
- Layout faults in `make faults` and the tests: the MiM capacitor's top-plate strap cut (LVS fails and
  the post-layout peaking row fails), two metal1 shapes 0.10 um apart (DRC), OUTN shorted to VDD by a
  metal1 strip over a load resistor (LVS).

What it took: the schematic now uses the kit's fixed-width `res_high_po_0p35/1p41/2p85` devices (the
ones Magic draws and extracts; same model), the load strips are an instance array `RD1[7:0]` (ngspice 45
ignores `m` on the fixed-width resistor wrappers two subcircuits down: measured, 8 strips read as one),
and the layout dummies are in the schematic (MD1, MD2, all terminals at VSS). Magic 8.3.629 drops
resistors from an extraction that follows a DRC run in the same Magic process, so `build.tcl` extracts first.

## Release 3b: hand-over views and the guard-ring rule

`make views` regenerates the views of `ctle_top` from a fresh layout build and checks the model:

- LEF: `src/bencheye/tcl/lef.tcl` (Magic `lef write -hide`) writes `designs/ctle/views/ctle_top.lef`:
  the six pins on metal3 at the top edge of the cell, each with DIRECTION and USE, the inside one
  obstruction per layer. The pins are the trunks carried up to the edge (`be::pin` in the shared `lib.tcl`).
- Symbol: `designs/ctle/ctle_top.sym` is written from the LEF's pins (power on top, ground below,
  inputs left, outputs right, in the layout's pin order), beside `ctle_top.sch` so that xschem descends
  into the schematic. `designs/ctle/benches/ctle_top_tb.sch` is a user's bench on it (supply, differential source,
  50 fF loads, `.control` with AC); the test netlists and simulates it and gets the kit's own DC gain,
  peaking and supply current.
- Verilog-A: `designs/ctle/views/ctle_va.va` (pins VDD VSS INP INN OUTP OUTN): differential DC gain a0, zeros
  fz1 fz2, poles fp1 fp2 fp3 (built from `ddt` on internal nodes, as OpenVAF has no `laplace_*`),
  output resistance per output into the load, output common mode as VDD minus vdrop, supply current,
  and optional input-referred offset `voff` and white noise `vnoise`. `designs/ctle/benches/ac.spice.j2`
  measures the R+C extracted netlist at tt 1.8 V 27 C, ss 1.62 V 125 C and ff 1.98 V -40 C (response,
  operating point, output impedance); a0, rout, vdrop and idd are read off it and the zeros and poles
  fitted by least squares on dB and phase (1e5 to 5e9 Hz); the cards go to
  `designs/ctle/views/ctle_va.lib`, one `.model` per condition. One zero and two poles left 0.3 dB at
  500 MHz; the second zero-pole pair and a third pole (source and load parasitics) bring the model
  within 0.02 dB of the extraction to 2 GHz. The check compiles the model with openvaf
  (`build/.../ctle_va.osdi`, loaded with `pre_osdi`), runs it in the same bench as the extracted
  netlist, and holds DC gain and peaking within 0.5 dB at the three conditions.
- Guard ring: `src/bencheye/tcl/guard_ring.py` (KLayout, `klayout -b -r`) reads the GDS, finds the
  input pair's gates (poly AND diff of the pair's W x L; their count from the schematic: M1, M2 and the
  dummies MD1, 24 gates), merges tap AND psdm and requires one closed ring (a polygon with a hole)
  whose hole holds every one of them; it reports the ring's extent and width and what else it holds.
  `make layout` runs it. Removing that ring leaves DRC at 0 and LVS matched (the neighbouring rings
  still satisfy the tap-distance rule): only this check sees it.

The tests (`designs/ctle/tests/test_views.py`) regenerate the LEF and the symbol and require them byte for byte as
committed, refit the model and require the committed parameters, and show the model check failing
when the model drifts (fz1 30 % up: peaking off by 2 dB) and when the layout drifts (the MiM
capacitor opened: the committed model no longer matches the extraction).

## Release 5: the CML output driver and the link

`designs/cml_driver/` is the second block, run by the same engine (no engine module of its own):

- The circuit (`cml_driver.sch`, drawn with wires): a CML predriver (P1/P2, res_high_po loads RP,
  tail MP, bleeds MB1/MB2 that keep its high level 0.14 V under VDD, so that the off device of the
  rail-to-rail input never sees the whole supply), the output pair M1/M2 (W 250, 25 um fingers, with
  a dummy finger MD at each end) on its tail MT, and the two 50 ohm back-terminations to VDD in
  res_high_po_5p73 (three strips RT0 in parallel per side) with a 3-bit trim: binary legs RT1..RT3,
  each switched in from VDD by a thick-oxide pfet ST1..ST3 whose gate is a `TRIMk_N` pin (low = on).
  The tails sit on one gate line vg from a replica loop: an OTA (O1/O2, low-threshold pfet mirror
  O3/O4) holds a replica of one termination (16 times its resistance, the same trim code, carrying
  MR, two fingers of MT's row) at a divider of VDD, so I_T R_T = alpha VDD: the swing and the common
  mode follow the supply and not the resistor corner. Its OTA is biased from a resistor into a diode:
  the loop has no zero-current state, so no start-up circuit.
- Why the switches are thick-oxide pfets between VDD and their leg (`design.py` says it with the
  measurements): at the output side a 1.8 V pfet's on-resistance followed the output level (the two
  legs of one part 8 ohm apart at sf, 1.62 V, -40 C); a low-threshold one there put 1.2 pF of channel
  on the pad (return loss 13 dB); at VDD a 1.8 V device would see the whole 1.98 V across its oxide.
- Hand analysis as code (`design.py`, `make design BLOCK=cml_driver`): alpha from the least swing at
  1.62 V with the termination 7.5 % high and the pair's steering (the EKV relation `make hand` checks),
  the pair's width from steering and from the via1 cuts its drain stripes need for the tail current
  at 125 C (the PDK's per-via limit, derated), the predriver load from the edge it must give into the
  pair's gate capacitance, the trim legs from the resistor's low and high corners, the switch sizes
  from a quarter of each leg's resistance, rise time, return loss, common mode and power. The
  datasheet shows hand beside simulated; a test holds the schematic to these sizes
  (`design.py --sync` carries them into the drawn schematic).
- Benches: `pvt` (the trim calibration as the test floor does it, at 27 C and 1.8 V, kept over supply
  and temperature; supply current, common mode, each leg's termination trimmed and untrimmed, the
  static far-end swing, device voltages), `eye` (PRBS7 at 1 Gb/s then a 1010 tail, rail-to-rail data,
  through the package model, 1 nH and 0.3 pF per leg, into 50 + 50 ohm with its center tap on 10 pF:
  far-end swing, 20-80 % edges at the pad, duty-cycle distortion), `sdd22` (the pads with 150 fF pad
  and 250 fF ESD each, package taken off: differential return loss 10 MHz to 750 MHz), `mc` (each
  sample trimmed, then measured). Every bench runs on all 45 crossed corners and 9 supply and
  temperature points in the full plan.
- Specification (`spec.csv`): swing 400 to 800 mV, termination 45 to 55 ohm per leg trimmed (the
  untrimmed spread, 42 to 60 ohm, is in the datasheet), SDD22 >= 10 dB, rise <= 150 ps, common mode
  0.1 to 0.35 V under VDD (the specification states it from hand analysis; the block holds the window
  the CTLE's input row accepts), duty cycle <= 5 % UI, device voltages, area <= 0.01 mm2, and the
  straps' current density. Power is held to the specification's 20 mW and not met (`gaps.csv`): with
  the supply as the only reference on die, 400 mV at 1.62 V makes the tail grow with VDD, and the
  output stage alone needs 19.4 mW at 1.98 V; a supply-independent reference (a bandgap) is what can
  bring it down.
- Layout (`layout/cml_driver.tcl`, 99.4 x 92.0 um): the pair one common-centroid row, A B B A groups
  with a dummy finger at each end, in one p-tap ring (the KLayout ring check: 22 gates); the two
  terminations mirror images about the pair's axis; MR two fingers at the ends of MT's row; the
  tail, outputs and supplies on 9.2 um metal3/metal4 straps with full via arrays, VDD and VSS pins on
  their metal4 straps at the left edge. DRC 0, LVS clean.
- Electromigration (`src/bencheye/em.py`, a `layout` row): the narrowest width of each strap (the
  polygon under the net's label, measured in KLayout) against the PDK's own DC limit (its technology
  LEF, mA/um at Tj 90 C) derated to 125 C by Black's equation, carrying the largest supply current of
  the run: 87 % after layout.
- Views: `views/cml_driver.lef`, `cml_driver.sym` (from the LEF), `benches/cml_driver_tb.sch` (a user's
  bench on the symbol; the test holds its swing to the hand relation).

The link (`designs/link/`, `make link`): a system of the two blocks, its netlist their xschem
netlists in one deck: rail-to-rail PRBS7 at 1 Gb/s into the driver (trimmed as its test floor would),
its package, the kit's channel on each leg, the receiver's package and pads, a 50 + 50 ohm
termination center-tapped on 10 pF (no common-mode source: the CTLE's input common mode is the
driver's), the CTLE with 50 fF loads. It reads three eyes (the driver's pads, the CTLE's inputs, its
outputs) at tt and the extreme crossed corners at the extremes of supply and temperature, writes
`build/link/eyes.png`, and holds the CTLE's eye rows and its input common-mode range on the real link.
Each part's datasheet quotes the link's table. CI runs its short form.

## Release 6: the bang-bang phase detector

`designs/bbpd/` is an Alexander phase detector for clock and data recovery, from CML latches, run by
the same engine (no engine module of its own); its link benches take their data from the
link of `designs/link/` (driver, channel and CTLE, transistor level).

- The circuit (`bbpd.sch` and its cells, drawn with wires): a CML preamplifier XPA (nfet_01v8 pair,
  W 20 um, L 0.3 um, with a dummy finger at each end) shared by the two samplers; the data flip-flop
  (XDM, XDS) on the clock's rising edge, the edge flip-flop (XEM, XES) on its falling edge, half a UI
  later, and the retiming flip-flop (XRM, XRS) that aligns the data sample with the edge sample; UP =
  Q3 xor Q2 (clock late) and DN = Q1 xor Q2 (clock early) from two CML XORs (XUP, XDN). Each latch
  (`cml_latch_m.sch`, `cml_latch_s.sch`) is a clocked track pair into a cross-coupled regenerating
  pair, res_high_po_1p41 loads, a tail; in the layout each of its three pairs is one common-centroid
  row A B B A with a dummy finger at each end (the dummies are in the schematic, every terminal at
  VSS). A CML clock buffer XCK drives the six latches. The bias (`bbpd_bias.sch`): an OTA holds a
  divider of VDD across three units of the latch load, so I_T R_L = 0.21 VDD: the swing follows the
  supply, not the resistor corner or the temperature; every tail is six times the bias device.
- Hand analysis as code (`design.py`, `make design BLOCK=bbpd`): the swing I_T R_L, the tracking
  bandwidth 1/(2 pi R_L C), the regeneration time constant tau = C / (g_m - 1/R_L) from the calibrated
  device, clock-to-Q from the clock buffer's pole, regeneration from the preamplified input to half
  the swing and the output latch's pole, the XOR's swing, the offset (the preamplifier's pair and the
  latches' referred through its gain), power. A test holds the schematic to the sizes; the datasheet
  shows hand beside simulated.
- Benches (`benches/`): `latch` (toggle at 1.25 GHz with +-50 mV data: clock-to-Q, UP/DN swing, power,
  device voltages; the decision thresholds after a 0 and after a 1 by 16 halvings: offset, hysteresis,
  sensitivity; clock-to-Q at 3, 0.3 and 0.03 mV from the threshold: tau from the slope), `mc` (the
  same per Monte Carlo sample, 11 halvings), `char` (the link at 1 Gb/s, PRBS7, the clock sliding one
  UI: every transition's phase error against the detector's answer: dead zone and the monotonic
  average UP - DN; `characteristic.png`), `cdr` (a first-order bang-bang loop closed through the
  detector at 1.25 Gb/s: bit errors of the recovered data after lock), `skew` (each sampler's sampling
  instant against its own clock crossing at the pins, found by bisection: the clock skew between the
  data and edge samplers).
- Layout (`layout/bbpd.tcl`, 113.6 x 43.6 um, 0.0050 mm2): one row of CML columns between a VDD and a
  VSS metal4 strap, `| bias | XUP | XRS | XRM | XDS | XDM | XPA over XCK | XEM | XES | XDN |`. Each
  latch's input, regenerating and clock pairs are common-centroid rows A B B A with a dummy finger at
  each end; the two samplers sit at equal distances either side of the centre column, so both see equal
  lengths of the preamplifier's outputs and tap the clock lines at equal distances from the clock
  buffer; the preamplifier's pair and its dummies are in one p-tap ring (the KLayout ring check: 10
  gates). DRC 0 on `drc(full)`, LVS unique with no property errors.
- Views: `views/bbpd.lef`, `bbpd.sym` (from the LEF), `benches/bbpd_tb.sch` (a user's bench on the
  symbol), and a Verilog-A model `views/bbpd_va.va` (compiled with openvaf) with one parameter set per
  condition in `views/bbpd_va.lib`: offset, hysteresis, swing, output resistance and capacitance and
  supply current read off the extracted netlist, the clock delay, tracking and hold time constants
  fitted to its sampling instant, clock-to-Q and tau (`model.py`, `make views BLOCK=bbpd`); the check
  runs the model and the extraction in the block's own benches (the phase sweep through the link, the
  latch bench) and holds the characteristic's zero and dead zone within 0.05 UI and clock-to-Q within
  20 % (`tests/test_model.py` also shows the check failing on a model whose clock delay or offset has
  drifted and on an extraction whose capacitances are doubled).
- Specification (`spec.csv`; every limit the specification's; the characteristic's monotonic average is
  a row of its own beside the dead zone). Full plan: the latches over all 45 crossed corners, three supplies
  and three temperatures (405 conditions), 200 Monte Carlo samples at nominal and at the two worst
  corners, the link benches (char, cdr) at typical and the four extreme crossed corners at the extremes
  of supply and temperature (17 points each: these two benches stand in `gaps.csv` as not built over
  the specification's 405 conditions), the skew bench at five; after layout the R+C extraction
  at the nominal and every row's worst corner (`make datasheet BLOCK=bbpd`, 2 h 16 min on 6 cores).
  Before layout 8 of 11 rows pass: clock-to-Q 72 to 132 ps, tau 13 to 36 ps, sensitivity <= 3.1 mV,
  dead zone <= 0.045 UI with the characteristic monotonic at all 17 link points
  (`build/bbpd/characteristic.png`), no bit error at 1.25 Gb/s in 17 recovery loops (each locks the
  edge sampler +0.02 to +0.07 UI from the data's median crossing), device margin 0.41 V, area 0.0050
  mm2 (the box); offset sigma 4.39 mV at nominal but 9.2 mV at ss/Rlo/Chi, 1.62 V, 125 C, the swing
  down to 189 mV hot at 1.62 V, power 10.08 mW at fs/Rlo/Clo, 1.98 V, -40 C. After layout 6 of 11:
  clock-to-Q 132 to 212 ps, the dead zone 0.072 to 0.095 UI.
- The skew between the data and edge samplers, stated from the extraction (the post-layout notes in
  `signoff.md`): +1.2 ps at tt, -7.5 to +2.8 ps over tt, ss/Rlo/Clo 1.62 V 125 C and ff/Rhi/Chi
  1.98 V -40 C (before layout +0.3 ps, -0.4 to +0.3 ps over five conditions). Each sampler decides a
  transition that crosses 48 to 88 ps before its clock's crossing at the pins (13 to 41 ps before
  layout): the data path (the preamplifier and its 21 fF outputs) is slower than the clock buffer.
- Not met (all in `gaps.csv` with their measured reasons): clock-to-Q after layout (the wiring's
  capacitance, 14 to 32 fF a node against the 5 fF the hand analysis allowed), tau after layout at one
  condition (the bench's smallest input on the extraction), the offset at the slow hot corner, the dead
  zone after layout (the characteristic's zero moves late by the data path's delay: every wrong answer
  is on the late side), the swing hot at 1.62 V, and the power at the low resistor corner and 1.98 V.
  No release is cut while they stand.

## Release 7: the temperature monitor on the pnp_05v5

`designs/tempmon/` is a temperature sensor front end for the tile, run by the same engine (no engine
module of its own):

- The circuit (`tempmon.sch`, drawn with wires; the device table in `circuit.py`): diode-connected
  `pnp_05v5_W3p40L3p40` devices, collector and base on the substrate, Q1 one unit and Q8 p = 8 units,
  each fed the same current by one leg of a matched low-threshold pfet mirror (two legs, each two
  20 x 20 um devices in series, cross-coupled in one common centroid); V(VBE1) = V_BE falls with
  temperature and V(VBE1) - V(VBE8) = n U_T ln 8 rises. The bias is the block's own Vittoz loop (K = 8,
  PTAT: the kit's reference current is PTAT too, so V_BE falls a little less than at constant current:
  the hand model carries the bias current's temperature exponent), with self-biased cascodes and a
  start-up injector. About 0.9 uA per leg at 27 C.
- The conversion is the kit's, as an ideal ADC would do it: mu = alpha dV / (V_BE + alpha dV),
  T = A mu + B with alpha = 11.705, A = 657.90 K, B = -291.855 C, fitted in `design.py` on the hand
  model at the nominal condition (minimax over -40 to 125 C) and fixed for every part. The one-point
  trim: each part (each corner, each Monte Carlo sample) is read at 27 C and 1.8 V and its PTAT gain
  (alpha) is set so that it reads 27 C, within +-3 %, then kept over supply and temperature.
  `design.py` (`trim_residuals`) shows why alpha is the quantity to trim: the corners move V_BE by
  about 1 mV and the legs' mismatch moves Delta V_BE's gain by 0.3 % (sigma), and only a PTAT-gain
  trim removes the second exactly.
- Hand analysis as code, checked against ngspice with error bands (`tests/test_hand.py`, each relation
  also shown failing when a term is dropped): Delta V_BE = n U_T ln p over -40 to 125 C with n fitted
  from two ratios (p = 8 and 2 at 27 C) against the model card's NF corrected for its reverse Early
  voltage (within 0.5 %; NF alone is 0.7 % off); V_BE(T) with its curvature; the error from
  finite and unequal beta (I_C = I_E beta/(beta+1)); the error from the current ratio's mismatch
  (Monte Carlo sigma against the mirror's Pelgrom estimate). The model section carries mismatch
  (the kit's live-mismatch check passes on the pnp).
- Specification (`spec.csv`), full plan (45 crossed corners, 1.62/1.8/1.98 V, eight temperatures,
  200 Monte Carlo samples at nominal and the two worst corners): trimmed error -0.86 to +0.83 C
  (limit +-1.0), untrimmed -1.76 to +1.94 C (+-5), supply sensitivity <= 0.105 C/V (0.2), supply
  current 5.5 to 13.2 uA (50), settling <= 5.9 us to 0.1 C (10), device margin 67 mV, area
  0.0084 mm2 (the layout's box). Delta V_BE's slope is the one row not met: -0.05 to +3.45 % of
  (k/q) ln 8 against +-2 % (79 % of samples), in `gaps.csv` with its measured reason (the card draws
  XTI with I_S, so a one-unit Q1 tilts its V_BE by its own mismatch; ten times the unit area would
  hold it). `build/tempmon/error_vs_temperature.png`: the error against temperature for every
  corner and sample, before and after trim.
- Layout (`layout/tempmon.tcl`, 88.4 x 95.4 um): the bipolars in a 5 x 5 array, Q1 in the middle,
  Q8's eight units around it, a ring of 16 dummies; the mirror's legs cross-coupled in one p-tap ring
  (the KLayout ring check: 4 gates); DRC 0, LVS unique with no property errors. The extraction does
  not extract VSS's resistance (`extresist ignore VSS`): measured on the extracted netlist at tt, the
  reading moves by at most 0.009 C with it, and the extraction is ten times faster without it. Post-
  layout: 7 of 8 rows pass at tt and the worst corners (the slope row as before).
- Views: `views/tempmon.lef`, `tempmon.sym`.

## Planted faults, all in one place

`make faults` (and each block's `tests/test_faults.py` in CI) plants each fault of the table in
`designs/<block>/block.toml` on a copy and writes
`build/reports/faults.csv` (fault, expected, caught yes/no, what failed); any "no" fails. The CTLE:

| fault | planted on | caught by |
| --- | --- | --- |
| degeneration resistor halved | netlist copy | DC gain row, all five corners |
| Vittoz resistor doubled | netlist copy | current row (peaking now holds: 12.4 dB of boost) |
| input pair a quarter of its area | netlist copy | offset sigma row |
| start-up device removed | netlist copy | start-up row |
| peaking capacitor shorted | netlist copy | both eye rows (and peaking) |
| tail bias starved (mirror output a tenth) | netlist copy | both eye rows and the input common-mode row |
| start-up clamp removed (MS2 taken out) | netlist copy | device voltage limits (MS3 sees the whole supply) |
| MiM opened in layout | layout copy | LVS and the post-layout peaking row |
| one spacing cut (met1 0.10 um) | layout copy | DRC (drc(full)) |
| a net shorted in layout (OUTN to VDD) | layout copy | LVS |
| guard ring removed | layout copy | the guard-ring check |

The CML driver:

| fault | planted on | caught by |
| --- | --- | --- |
| one termination halved (OUTP's fixed strips doubled) | netlist copy | termination row at every corner, swing row at the slow ones |
| tail a quarter of its width | netlist copy | swing row (and the common mode) |
| termination opened on OUTN | netlist copy | return loss and termination rows |
| bias divider's top resistor doubled | netlist copy | common mode and power rows |
| predriver loads at five times their resistance | netlist copy | rise row |
| predriver unbalanced (RP1 at twice its resistance) | netlist copy | duty-cycle row |
| predriver bleeds removed | netlist copy | device voltage limits (the predriver's off input device sees the whole supply) |
| OUTN shorted to VDD in layout | layout copy | LVS |
| one spacing cut (metal3) | layout copy | DRC |
| OUTP strap narrowed to 2 um | layout copy | the electromigration row (DRC and LVS stay clean) |

The phase detector (the latch faults at tt, 1.8 V, 27 C, the device-limit fault also at 1.98 V; the link benches at tt):

| fault | planted on | caught by |
| --- | --- | --- |
| regenerating pair removed from the sampling latch | netlist copy | time-constant and clock-to-Q rows |
| XORs' inputs swapped (UP and DN exchanged) | netlist copy | dead zone, characteristic and bit-error rows (the link benches at tt) |
| XOR tails a quarter of their width | netlist copy | swing row |
| preamplifier's input pair a sixteenth of its area | netlist copy | offset row (Monte Carlo at nominal) |
| every tail device doubled (m = 2) | netlist copy | sensitivity row (and the swing) |
| bias line shorted to VDD (every tail's gate at the supply) | netlist copy | power row |
| clock buffer's shift resistor opened | netlist copy | device voltage limits (at 1.98 V) |
| UPP shorted to VDD in layout | layout copy | LVS |
| one spacing cut | layout copy | DRC |

The temperature monitor:

| fault | planted on | caught by |
| --- | --- | --- |
| ratio p changed 8 to 4 units | netlist copy | slope, trimmed and untrimmed error rows (the gain it needs is outside the trim's range) |
| bias resistor R1 doubled | netlist copy | trimmed and untrimmed error rows (half the current: V_BE 18 mV lower, a shift the alpha trim does not remove) |
| output legs unmatched (MB2 at half its length) | netlist copy | untrimmed error and slope rows |
| leg cascode MAC removed (shorted) | netlist copy | supply sensitivity row |
| start-up injector MS1 removed | netlist copy | settling row |
| sink cascode MN5C shorted | netlist copy | device voltage limits (at power-up MN5 sees the whole supply) |
| start-up resistor a hundredth (RSU 2 um) | netlist copy | supply current row |
| output legs six times as wide (MA, MB W 120 um) | netlist copy | area row |
| a Q8 unit's emitter opened in layout | layout copy | LVS |
| one spacing cut | layout copy | DRC |
