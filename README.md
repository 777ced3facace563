# bench-eye

An analog verification kit for wireline (SerDes) front ends on the open SKY130 process. Python 3.11
drives ngspice 45 benches written as SPICE decks with `.control` blocks (benches/), on circuits drawn
as xschem schematics (designs/), and holds what they measure against hand analysis and a written
specification. The design it ships is a CTLE for 1 Gb/s NRZ on a Vittoz constant-gm bias
(1.62 to 1.98 V, -40 to 125 C).

## The two commands

```
make datasheet   # the main job: the CTLE datasheet against designs/ctle/spec.csv
make test        # the tests: short form of every check, planted faults included
```

Both create `.venv` and install the Python packages on first use (`make setup`); nothing else needs
installing by hand on a machine that has the tools below. CI (`.ci/run`) runs `make test`.

## What it needs

- ngspice 45, xschem 3.4, Magic 8.3, Netgen, KLayout (the guard-ring check) and openvaf (the
  Verilog-A model), on PATH
- `PDK_ROOT` pointing at a folder with `sky130A` (default `/opt/pdk`); the kit loads
  `sky130A/libs.tech/combined/sky130.lib.spice` and its `spinit` as `.spiceinit`
- Python 3.11 or newer; run-time packages numpy, scipy, pandas, matplotlib, jinja2; pytest for the tests

## Layout of the repository

| folder | holds |
| --- | --- |
| `designs/<block>/` | schematic (.sch), symbol, layout Tcl, spec table, datasheet; `designs/ctle/views/` the hand-over views (LEF, model parameters), `designs/ctle/ctle_va.va` the behavioural model |
| `benches/` | ngspice deck templates (jinja2 fills corner, conditions, seed) |
| `src/bencheye/` | thin drivers and measurements: `ngspice.py` (one process per deck, decks in parallel), `xschem.py`, `magic.py`, `netgen.py`, `netlist.py`, `ekv.py` (hand relations), `extract.py`, `hand.py`, `design.py`, `spec.py`, `ctle.py`, `layout.py`, `postlayout.py`, `views.py`, `faults.py` |
| `tests/` | pytest; `tests/cases/` inputs the kit writes itself |
| `reports/` | short committed reports (`hand.md`, `signoff.md`) |
| `docs/refs/` | the lecture texts the hand analysis follows (`make refs` copies them unchanged) |
| `build/` | everything generated: decks, logs, sweeps, CSVs, plots (never committed) |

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
`spec.csv` (the nine figures of the brief, the limit held, revisions with reasons) and the committed
`datasheet.md`.

- `make design` calibrates the technology on the shipped devices (n, U_T, I_spec, gms/gm, A_VT at the
  pair's length, res_high_po head and sheet, MiM area and perimeter capacitance, the reference's
  source-slope factor) and sizes the circuit from the relations in `src/bencheye/design.py`; a test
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
Clopper-Pearson interval. `build/ctle/datasheet.csv` has figure, brief, limit, unit, min, typ, max,
yield, pass and worst_condition; plots: `bode.png` (45 conditions overlaid) and `mc_histograms.png`
(per row, limit drawn). Long runs print conditions and samples done with the elapsed time.

| command | samples | wall time here (8 cores) |
| --- | --- | --- |
| `make test` (CI) | 30 per Monte Carlo condition | 10 to 17 min on 2 cores |
| `make datasheet` | 200 | about 100 s on 6 cores (the 45-condition eye and start-up sweeps dominate) |
| `make yield` | 500 | about 150 s on 6 cores (the same PVT sweeps, then 3 x 500 samples) |

`make bench` times the engine against the same deck template run once per condition, in one run
(measured here on 6 cores, 45 conditions, AC + noise + operating point; the nominal DC gain agrees
to the last digit either way):

| run | processes = model loads | wall time | ratio |
| --- | --- | --- | --- |
| engine: one process per corner, in parallel | 5 | 4.7 s | 1 |
| one process per condition, in parallel | 45 | 31.7 s | 6.7 |
| one process per condition, one at a time | 45 | 155.8 s | 33 |

Against one process per condition run in parallel on the same cores the engine gains 6.7x here, not
10x: with 6 cores the per-condition runs overlap their model loads six at a time. The 10x holds
against per-condition processes one at a time (33x), and grows with conditions per corner.

## Release 2b: reference start-up and the PRBS7 eye

- Start-up (`benches/startup.spice.j2`, `src/bencheye/startup.py`): the whole top cell under supply
  ramps of 1 ns, 1 us, 100 us and 1 ms to 1.62, 1.8 and 1.98 V, at -40, 27 and 125 C, every corner.
  The row "reference start-up time" (new, limit and reason in spec.csv) is the time after the ramp
  until the reference current settles within 5 %; a reference left in its zero-current state fails.
- Eye (`benches/ctle_eye.spice.j2`, `src/bencheye/eyebench.py`, `eye.py`, `prbs.py`): PRBS7 from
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
`lib.tcl` (rows of the kit's device generators, tap rings, a metal3 trunk per net in a channel on the
left, every terminal strapped to its trunk on metal2), `ctle_top.tcl` (the floorplan, sizes as in the
schematics), `build.tcl` (the batch run) and `faults/` (planted layout faults, drawn on a copy).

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
  `designs/ctle/datasheet.md`, the side-by-side summary into `reports/signoff.md`. The area row after
  layout is the bounding box.
- Layout faults in `make faults` and the tests: the MiM capacitor's top-plate strap cut (LVS fails and
  the post-layout peaking row fails), two metal1 shapes 0.10 um apart (DRC), OUTN shorted to VDD by a
  metal1 strip over a load resistor (LVS).

What it took: the schematic now uses the kit's fixed-width `res_high_po_0p35/1p41/2p85` devices (the
ones Magic draws and extracts; same model), the load strips are an instance array `RD1[7:0]` (ngspice 45
ignores `m` on the fixed-width resistor wrappers two subcircuits down: measured, 8 strips read as one),
and the layout dummies are in the schematic (MD1, MD2, all terminals at VSS). Magic 8.3.629 drops
resistors from an extraction that follows a DRC run in the same session, so `build.tcl` extracts first.

## Release 3b: hand-over views and the guard-ring rule

`make views` regenerates the views of `ctle_top` from a fresh layout build and checks the model:

- LEF: `designs/ctle/layout/lef.tcl` (Magic `lef write -hide`) writes `designs/ctle/views/ctle_top.lef`:
  the six pins on metal3 at the top edge of the cell, each with DIRECTION and USE, the inside one
  obstruction per layer. The pins are the trunks carried up to the edge (`be::pin` in `lib.tcl`).
- Symbol: `designs/ctle/ctle_top.sym` is written from the LEF's pins (power on top, ground below,
  inputs left, outputs right, in the layout's pin order), beside `ctle_top.sch` so that xschem descends
  into the schematic. `benches/ctle_top_tb.sch` is a user's bench on it (supply, differential source,
  50 fF loads, `.control` with AC); the test netlists and simulates it and gets the kit's own DC gain,
  peaking and supply current.
- Verilog-A: `designs/ctle/ctle_va.va` (pins VDD VSS INP INN OUTP OUTN): differential DC gain a0, zeros
  fz1 fz2, poles fp1 fp2 fp3 (built from `ddt` on internal nodes, as OpenVAF has no `laplace_*`),
  output resistance per output into the load, output common mode as VDD minus vdrop, supply current,
  and optional input-referred offset `voff` and white noise `vnoise`. `benches/ctle_ac.spice.j2`
  measures the R+C extracted netlist at tt 1.8 V 27 C, ss 1.62 V 125 C and ff 1.98 V -40 C (response,
  operating point, output impedance); a0, rout, vdrop and idd are read off it and the zeros and poles
  fitted by least squares on dB and phase (1e5 to 5e9 Hz); the cards go to
  `designs/ctle/views/ctle_va.lib`, one `.model` per condition. One zero and two poles left 0.3 dB at
  500 MHz; the second zero-pole pair and a third pole (source and load parasitics) bring the model
  within 0.02 dB of the extraction to 2 GHz. The check compiles the model with openvaf
  (`build/.../ctle_va.osdi`, loaded with `pre_osdi`), runs it in the same bench as the extracted
  netlist, and holds DC gain and peaking within 0.5 dB at the three conditions.
- Guard ring: `designs/ctle/layout/guard_ring.py` (KLayout, `klayout -b -r`) reads the GDS, finds the
  input pair's gates (poly AND diff of the pair's W x L; their count from the schematic: M1, M2 and the
  dummies MD1, 24 gates), merges tap AND psdm and requires one closed ring (a polygon with a hole)
  whose hole holds every one of them; it reports the ring's extent and width and what else it holds.
  `make layout` runs it. Removing that ring leaves DRC at 0 and LVS matched (the neighbouring rings
  still satisfy the tap-distance rule): only this check sees it.

The tests (`tests/test_views.py`) regenerate the LEF and the symbol and require them byte for byte as
committed, refit the model and require the committed parameters, and show the model check failing
when the model drifts (fz1 30 % up: peaking off by 2 dB) and when the layout drifts (the MiM
capacitor opened: the committed model no longer matches the extraction).

## Planted faults, all in one place

`make faults` (and `tests/test_faults.py` in CI) plants each on a copy and writes
`build/reports/faults.csv` (fault, expected, caught yes/no, what failed); any "no" fails.

| fault | planted on | caught by |
| --- | --- | --- |
| degeneration resistor halved | netlist copy | DC gain row, all five corners |
| Vittoz resistor doubled | netlist copy | current and peaking rows |
| input pair a quarter of its area | netlist copy | offset sigma row |
| start-up device removed | netlist copy | start-up row |
| MiM opened in layout | layout copy | LVS and the post-layout peaking row |
| one spacing cut (met1 0.10 um) | layout copy | DRC (drc(full)) |
| a net shorted in layout (OUTN to VDD) | layout copy | LVS |
| guard ring removed | layout copy | the guard-ring check |

## How the engine runs ngspice

Each deck is one ngspice process with one model load; supply, temperature, tail current or Monte
Carlo samples loop inside `.control`. Decks run in parallel over the machine's cores. A deck that does
not converge, a measurement that is missing or not finite, an unknown corner, a missing PDK or ngspice
each stop the run with a message that names the deck and its log.

Each deck's `.spiceinit` is the kit's `combined/spinit` plus `set num_threads=1`: the kit
parallelises over processes, and ngspice's default of two spinning OpenMP threads per process made
runs with more processes than cores up to 30 times slower (measured: four start-up decks on two
cores, 5 min against 11 s).

Measured (2026-12-16): CI (`.ci/run` on a clean clone, pinned to 2 cores with taskset) 9.8 and
16.8 min in two runs, `make test` 77 tests (the layout, its views and all eight planted faults
included); the spread is the post-layout eye, three transient decks on the R+C netlist that took
110 s each in one run and 170 s in the other;
on 8 cores `make test` 6 min, `make datasheet` 4 min, `make hand` about 20 s, `make faults` about
80 s, `make layout` and `make views` about 30 s each.
