# OTREX — 5–6 GHz receive front end on IHP SG13G2

Reusable RF IP for a lab: a PTAT/bandgap-referenced bias cell, a cascode npn13G2 LNA with inductive emitter
degeneration, a Gilbert-cell mixer on an npn13G2 quad, a CMOS LO buffer, and our own octagonal spirals. It must
hold its figures from 1.6 to 2.0 V and −40 to 125 °C. Sizing, generators, benches and checks are Python driving
ngspice, KLayout and Magic.

## The data path

Every figure flows one way; nothing downstream writes back upstream (a proposal such as `make recentre` is written
into the netlist as an edit of the block's `.spice` file - no command writes it there - and the path is run again):

```
sizing ──▶ netlist ──▶ bench ──▶ spec ──▶ layout ──▶ LVS ──▶ extraction ──▶ re-bench ──▶ views

sizing      otrex/sizing.py, otrex/spiral/    -> reports/sizing.json, build/spirals/ (models per RC corner)
netlist     blocks/<b>/<b>.spice              drawn from the sizing, one block per file
bench       blocks/<b>/bench.py + tb_*.spice  -> build/results/<b>.json
spec        spec/spec.toml, otrex/spec.py     -> build/spec/ (reports/spec.md: the datasheet form)
layout      blocks/<b>/layout.py              -> build/layout/<b>/ GDS + CDL, kit DRC
LVS         kit LVS of that GDS against the CDL written from the netlist -> verdict.json
extraction  otrex/pex.py                      -> build/pex/<b>/
re-bench    blocks/<b>/bench_pex.py           -> build/results/<b>_pex.json, judged again by the spec check
views       blocks/<b>/README.md (measured figures), reports/ (spec, layout pictures)
```

## Set-up and use — two commands

```
make          # installs what is missing (.venv with the Python packages), then sizing, spirals, benches at typical, spec check
make test     # what CI runs (.ci/run calls exactly this): make, the sign-off, every test, the not-yet-met list
```

Needs on the machine: the IHP SG13G2 open PDK in `$PDK_ROOT/ihp-sg13g2` (default `PDK_ROOT=/opt/pdk`),
ngspice 45, KLayout, Magic 8.3, OpenVAF, xschem, Python ≥ 3.11, and a Python for the kit's DRC/LVS scripts with the
modules they import (`$OTREX_KIT_PYTHON`, `$PYTHON_EXE`, `/opt/eda/bin/python`, else the project's `.venv`). The
modules are read from the kit's run_drc.py/run_lvs.py: this kit version imports only klayout (older ones also
pandas, pyyaml, docopt). `make guard` (`python -m otrex.kit`) checks each, version included, and stops with a
message naming the fix; `.ci/run` first installs every missing one that a Debian package provides in the version
needed (Debian trixie: KLayout, xschem; its ngspice is 44.2, and Magic and OpenVAF are not packaged).
The reference documents are read from `../shared/seeds` (override: `OTREX_SEEDS`).

Python packages (installed by `make` into `.venv` from PyPI): numpy, scipy, scikit-rf, gdstk, klayout,
matplotlib, pytest, pytest-xdist (`make test` runs the tests on one worker per core) — all served under their own
names; nothing is substituted.

## The flow (`make help`)

| target | what it does |
|---|---|
| `sizing` | npn13G2 NFmin/J_C sweep (Nx 1…10, `.sp` donoise), eq. (3.1) of the LNA thesis against ngspice, X-parameter cross-check, choice of J_C/Nx, L_e (eq. 3.5) and L_g (eq. 3.6), verified on the input-stage bench → `reports/sizing.{md,json}` |
| `spirals` | octagonal TopMetal2 spirals for the inductances of `sizing.json` / `blocks/lna/inductors.json`, drawn with the geometries locked there (every form of the flow draws the same coils; `python -m otrex.spiral.flow --search` proposes new ones into build/): geometry (gdstk), Greenhouse/Grover inductance, lumped model - R(f) as an R-L ladder fitted to a cross-section solution (skin + crowding), the metals' TC1 as tc1 (the simulation's temperature sets R), plate + fringe C over the ITF stack, substrate R ∥ C - one model per RC corner of `spec/corners.toml` (`build/spirals/models/<rc>/`), each part against a hand value (ngspice Q and SRF), guard ring, kit DRC and LVS, and the drawn metal followed from lead LA to lead LB (the kit's LVS takes a spiral from its IND marker and cuts the metal inside it, so it cannot see an open coil: every spiral was drawn with its underpass vias missing until this check) → `reports/spirals.md` |
| `blocks` | the blocks found in `blocks/` and their parts; a folder missing a part stops here with an error naming it |
| `benches` | block benches at typical (every `blocks/<block>/bench.py`) → `build/results/<block>.json` |
| `corners-short` | the same at typical, the four extremes and the SOA stress corners, short Monte Carlo (CI form) |
| `corners` | every corner of the long set (process × 1.6/1.8/2.0 V × −40/27/125 °C), 20-run Monte Carlo per corner |
| `mc` | long-form Monte Carlo: 200 fixed-seed runs at typical of the LNA (with its bias cell), the mixer and the bias cell; yield against the spec table → `reports/montecarlo.md` |
| `faults` | the LNA's planted faults (input device halved, L_e one turn less) through the same bench and spec check at every corner of the long set (`python -m otrex.faults --corners signoff` for the sign-off set) → `reports/faults.md`; the report names per fault which rows fail. **Input device halved: lna.s11 and lna.iip3 fail, lna.nf does not** (the brief says "NF and IIP3 limits fail"; measured values and why in blocks/lna/README.md, "Planted faults"; `tests/test_lna.py` holds the failing rows to failing at typ and wcs 1.6 V 125 °C on every CI run). The design is not weakened so that NF fails. The committed `reports/faults.md` is superseded (its head says so) until the next `make faults` |
| `layout` / `drc` / `lvs` | block layouts (every `blocks/<block>/layout.py`: LNA, bias, mixer, LO buffer; KLayout Python with kit PCells and our spirals, helpers in `otrex/layout/`) → `build/layout/<block>/`; kit DRC (main + extra + antenna rules) and kit LVS (deep; verdict read from the `.lvsdb`; the kit pairs pins and nets by topology, so the verdict also requires the port and named-net names to agree and every port to have its pin, see Kit LVS tolerances) → `verdict.json`; guard rings; spiral continuity (LNA, tile); fails on any DRC item, mismatch, name disagreement, port without its pin, missing or open ring, or open spiral |
| `pex` | the blocks with a bench after extraction (`blocks/<block>/bench_pex.py`: LNA, mixer; `otrex/pex.py`, `otrex/benches/postlayout.py`): kit LVS of the flat layout, devices from it, wire R and partial L from our grid solver, wire C from Magic; the devices-only extraction must reproduce the schematic first; then the block benches on the extracted netlists (short corners; `pex-long`: all 34) → `build/results/*_pex.json`; the latest extracted netlist → `build/pex/<block>/<top>_pex.spice` |
| `recentre` | the LNA's matching sizes (C_x, C_o1, tank shunt, R_o) re-centred by Nelder-Mead on the schematic and the extracted netlist together at the short corners (`otrex/recentre.py`); prints a proposal to draw, lay out and extract again, changes no file |
| `tile` | the front-end tile `otrex_frontend` assembled from the four block layouts as `blocks/chain/chain.spice` wires them; kit DRC/LVS; tile area for the spec row `tile.area` |
| `mc-short` | the CI Monte Carlo: 20 fixed-seed runs at typical → `build/results/montecarlo.json` (rows `lna.yield`, `mixer.yield`, `bias.yield`) |
| `spec` | spec table against the results in `build/results` (benches at typical are run first when none exist), per row, corner and netlist → `build/spec/{results.json,spec.md}`; exits non-zero on any failure not on the not-yet-met list |
| `spec-report` | the datasheet check, written to the committed `reports/spec.md`: every row at every corner of the long set, after extraction too (runs `make corners pex-long mc tile` once when their results are missing, ~1.5 h on 8 cores); a report with a missing or unreadable result is never written over the committed one |
| `signoff` | the CI sign-off (`otrex/signoff.py`): benches at the sign-off corners, 20-run Monte Carlo, LNA and mixer layouts, both extracted and benched at typical and the two extremes, the LNA's figures against an independent simulation (`otrex/lnacheck.py`) and every other block's (`blocks/<block>/check.py`, `otrex/crosscheck.py`), the tile; then `spec --signoff`: every row of `spec/spec.toml` must hold a result at each sign-off corner of its bench (a corner not run fails), after extraction too; prints the verdict per row, corner and netlist and the not-yet-met list |
| `gates` | every gate (spec rows, Monte Carlo yield, SOA, DRC width and space of every layer the blocks draw (one item each, see Kit DRC gates), LVS sizes, size budgets, NF agreement, extraction proof, tile area) just inside its limit (passes) and just past (fails) → `reports/gates.md` (the same tests run in `make test`) |
| `figures` | the measured-figure tables of the READMEs (`<!-- figures NAME -->` blocks, `otrex/figures.py`) written from the sign-off's results; commit what it rewrites |
| `release-check` | refuses (exit 1) while `spec/not_yet_met.toml` holds an entry |
| `test` | what CI runs: `make` (the main job), `make signoff`, pytest (every test: nothing is skipped or deselected), the READMEs' measured figures against this run (`python -m otrex.figures --check`), `reports/gates.md` against this run's gate table, then the not-yet-met list again |

**One command shape for every block**: the block-wise targets (`benches`, `corners-short`, `corners`, `spec`,
`layout`, `drc`, `lvs`, `pex`, `pex-long`) take `BLOCK=<block>` - `make layout BLOCK=lna` - and are
`python -m otrex.flow <target> [<block>] [options]` underneath (`python -m otrex.flow layout lna --only rings`);
without `BLOCK` they run for every block. The list of blocks is never typed: `otrex/blocks.py` reads it from the
folders, and make, the bench runner, the sign-off's extracted benches, the spec checker and the block table below
use it. A new block is one folder and its rows in `spec/spec.toml` (`tests/test_block_folder.py` adds a toy
divider that way in a scratch copy and takes it through bench, spec, layout, DRC and LVS).

Generated files (decks, raw files, GDS, DRC/LVS databases) go to the ignored `build/`; only sources, small
reports and PNGs are committed.

## Layout of the repository

```
Makefile            the flow; `make help`; block-wise targets take BLOCK=<block>
blocks/<block>/     everything of one block: <block>.spice (its netlist, one block per file), tb_*.spice (bench
                    decks), bench.py (bench driver; bench_pex.py: after extraction), layout.py (layout script),
                    README.md (what it is, its measured figures); found by otrex/blocks.py, nothing lists them
blocks/npn_char/    device decks of the sizing (not a block: no netlist, bench or layout of its own)
otrex/              what the blocks share: blocks (the block registry), flow (the one command shape), kit (tool
                    guard), spice (ngspice runner), runs, corners, spec, soa, noise, sizing, spiral/, benches/
                    (bench runner and helpers, postlayout; otrex.benches.<bench> is the block's bench file),
                    montecarlo, faults (planted faults), mixnoise, recentre, signoff, layout/ (kit PCells,
                    routing, CDL writer, shared checks, the tile), pex (parasitic extraction)
spec/corners.toml   the one source of truth for corners (typ, four extremes, SOA stress, long set)
spec/spec.toml      the one source of truth for the spec table (brief figure beside every limit)
reports/            generated short reports: sizing, spirals, milestone1, spec, montecarlo, faults
tests/              pytest; tests/cases (inputs we write), tests/fixtures (inputs taken from elsewhere)
```

## Blocks

Generated from the folders (`python -m otrex.flow readme`; `tests/test_block_folder.py` holds it equal): the title
line of each block's README, its netlist, bench decks, bench drivers and layout script. The measured figures are in
each block's README and in `reports/spec.md`. The chain has no layout script of its own: its layout is the
front-end tile (`make tile`, `otrex/layout/tile.py`), assembled from the block layouts.

<!-- block table: generated by `python -m otrex.flow readme` from blocks/*/ - do not edit by hand -->
| block | top cell — summary (its README) | netlist | bench decks | bench drivers | layout |
|---|---|---|---|---|---|
| [bias](blocks/bias/README.md) | otrex_bias — PTAT/bandgap-referenced bias cell | `blocks/bias/bias.spice` | `tb_bias.spice`, `tb_bias_check.spice`, `tb_load_vbm.spice` | `bench.py` (bias) | `layout.py` |
| [chain](blocks/chain/README.md) | otrex_frontend — RF-to-IF chain (bias, LNA, LO buffer, Gilbert mixer) | `blocks/chain/chain.spice` | `tb_chain.spice`, `tb_chain_check.spice`, `tb_ideal_commutator.spice` | `bench.py` (chain) | - |
| [lna](blocks/lna/README.md) | otrex_lna — cascode npn13G2 LNA, 5.2–5.8 GHz | `blocks/lna/lna.spice` | `tb_lna.spice`, `tb_lna_check.spice`, `tb_lna_iip3_check.spice` | `bench.py` (lna), `bench_pex.py` (lna_pex) | `layout.py` |
| [lobuf](blocks/lobuf/README.md) | otrex_lobuf — LO buffer with its own regulated 1.2 V rail | `blocks/lobuf/lobuf.spice` | `tb_lobuf.spice`, `tb_lobuf_check.spice`, `tb_lobuf_loop.spice` | `bench.py` (lobuf) | `layout.py` |
| [mixer](blocks/mixer/README.md) | otrex_mixer — Gilbert-cell down-converter (npn13G2 quad) | `blocks/mixer/mixer.spice` | `tb_mixer.spice`, `tb_mixer_check.spice`, `tb_mixer_nf.spice` | `bench.py` (mixer), `bench_pex.py` (mixer_pex) | `layout.py` |
<!-- end of the block table -->

Mixer noise: ngspice has no periodic noise analysis. The mixer's SSB NF is the phase average of `.noise` runs with
the LO frozen at K points of its cycle (white device noise, LPTV approximation), validated on an ideal commutator
whose SSB NF is π²/4 (3.92 dB) analytically (`otrex/mixnoise.py`, `tests/test_mixnoise.py`, and the mixer's own
validation in `tests/test_mixer.py`).

Noise figures are **referred to T0 = 290 K** (IEEE; issue 14). ngspice's `.sp` and `.noise` take the source noise at
the circuit temperature (a 50 Ω series resistor reads 3.0103 dB at any temperature; by the standard definition it is
10 log10(1 + T/290): 2.56 / 3.09 / 3.75 dB at −40 / 27 / 125 °C). One conversion, `otrex.noise.nf_to_t0`, refers
every NF the project reports - LNA (`.sp` NF and NFmin, `.noise`, Monte Carlo samples, so faults, re-centring and
the post-layout proof too), mixer, chain (its SSB figure summed band by band over 290 K factors, the image band
counted: blocks/chain/README.md) and sizing: F₂₉₀ = 1 + (F_T − 1)·T/290 for a
two-port, F₂₉₀ = r + (F_T − r)·T/290 for the mixer (r: the source's whole output noise over its signal-band part;
the IEEE SSB figure with the source at 290 K in every band that converts to the IF). The circuit-temperature figures
stay in the results as `*_circuit_t`. `tests/test_noise.py` pins it with a resistor through ngspice at −40, 27 and
125 °C. **The committed long-form reports `reports/spec.md` and `reports/faults.md` are superseded** (each says so at
its head, with the commit that wrote it: their NF figures are at the circuit temperature, before issues 14 and 15;
they need hour-long runs and are regenerated with the next `make spec-report`, `make faults`); `reports/sizing.md`
is rewritten by every run, at 290 K. After issue 15's extraction the LNA is **potentially unstable after extraction** (K and
mu below 1 at the sign-off corners: the vss return's inductance; spec/not_yet_met.toml, blocks/lna/README.md).

## Parasitic extraction (`otrex/pex.py`)

Magic 8.3.629 extracts the npn13G2 wrongly and crashes in `extresist` on multi-port nets, and klayout-pex refuses RC
mode on this kit (../shared/KIT_NOTES.md, "RC extraction"), so each tool does only what it does right, merged by
position:
- devices and connectivity from the kit's KLayout LVS of the flattened layout (it must match first); spirals
  extracted as `inductor` are replaced by our spiral model with the same drawn geometry; HBTs that LVS merged into
  one device with m are written back as m instances (with m on the VBIC ngspice lost the LNA's operating point);
- wire R: our finite-volume grid on each wire net (per-layer pitch, CELLS_ACROSS cells across the narrowest wire,
  refined where the raster would cut a polygon, within a per-layer cell budget; via cuts at the kit's per-cut
  resistance), reduced exactly onto the device-terminal and pin ports (a spiral's ends on its lead's TopMetal2, where
  the spiral model ends). KLayout's
  `RNetExtractor` was tried first: its tesselation gave negative and infinite elements and square counting +14 %
  on a simple T junction (tests/test_pex.py holds the cases);
- wire partial inductance (issue 15): from the same grid, one current field per port ('in at the port, out at port
  0'), gathered into straight filaments per 4 µm block, layer and direction, each with its own length and width from
  its current's spread (Grover's parallel-filament form between filaments; with itself Grover's bar), layer heights
  from the kit's ITF stack. A multi-port net is written as a coupled star: one branch inductor per port (its path
  L to the net's reference port) between the port and the Kron R mesh, the branches coupled by K lines - so the
  impedance between any two ports is the grid's Kron R + jω (the pair field's partial L) at every frequency. An
  inductor per R element (the former form) splits the current through a network that is none of the grid's and
  loses inductance. Tests: a T, a comb and an L-shaped return path against a brute-force solve of the whole grid at
  5.5 GHz, two parallel bars against Grover's mutual inductance, 1–2 µm lines against Grover's bar, ngspice reading
  the K lines;
- mutual inductance between nets: K lines between the branches of two nets where |k| ≥ 2 % (the branch matrix
  checked passive); coils are not coupled to routes yet (the spiral model's inductors are inside its subcircuit,
  out of reach of the extracted netlist's K lines);
- wire R at RF: each element's R(f) from the same grid, every edge raised by the spiral model's 2-D skin/crowding
  solution of one strip (its metal's thickness, its local width), written as the spiral model's R-L ladder in
  series with the element between the inner nodes of the coupled star (fitted 0.1-20 GHz; RC level and tc1 as the
  DC resistor's). Its internal inductance is also in the filaments' self terms, so on laddered elements it is
  counted twice - at most the uniform-current internal part, mu0 l / (8 pi), 50 pH per mm of line;
- wire C: Magic (kit tech, style `ngspice()`) on a labelled wires-only copy (each MIM's top-plate stack left out:
  TopMetal1 and TopVia2 over MIM and the plate net's TopMetal2 over it but for a 2 µm strip along the plate's edge,
  whose fringe out past the plate is real - the cap_cmim model carries the plate).
The extraction is proven on each layout: its devices-only form reproduces the schematic's rows at typical
(`tests/test_postlayout.py`); R, L and C are checked against closed-form values on known structures.

**Wire C cross-check** (issue 15 C, `otrex/pexcheck.py`, `tests/test_pex_c.py`): our own hand model of every net's C
from the layout geometry, by another code path than Magic: area to the first metal below (or the substrate) as
parallel plates through the kit's ITF stack; each edge's fringe into a strip as wide as its height (at most the kit's
8 µm side halo), landing on the metal below it or on the substrate, with the kit's per-layer fringe coefficients
(Magic extract tech, nominal block); sidewall coupling; MIM top plates kept as shields and left to cap_cmim. Each RF
net's C to ground (substrate + vss) must agree with the extracted netlist's within **25 %**. That limit is above the
model's spread on the nets that agree and catches a factor of 2 either way. A planted fault, `rfin_stub`
(20 × 100 µm TopMetal2 hung from rfin below the cell's edge, on bare substrate; LVS still matches), must move rfin's
extracted C to ground by the stub's plate + fringe within **10 %**. Both are tests (`tests/test_pex_c.py`, every CI
run); the figures below are generated from the LNA as the sign-off extracts it (`otrex.pexcheck.lna_rows`,
`lna_stub_step`; `make figures`) and checked against every CI run (`make test`):

<!-- figures pex.lna_c: generated by `make figures` from the sign-off results; checked by `make test` - do not edit by hand -->
| net | hand model (fF) | extracted (fF) | difference | within 25% |
|---|---|---|---|---|
| `rfin` | 26.13 | 27.03 | +3.5 % | agrees |
| `g1` | 61.85 | 61.79 | −0.1 % | agrees |
| `b` | 53.76 | 53.13 | −1.2 % | agrees |
| `e` | 17.44 | 19.05 | +9.2 % | agrees |
| `c1` | 73.59 | 73.26 | −0.4 % | agrees |
| `c2` | 16.79 | 18.42 | +9.7 % | agrees |
| `rfout` | 36.94 | 37.34 | +1.1 % | agrees |
<!-- end figures pex.lna_c -->

<!-- figures pex.lna_stub: generated by `make figures` from the sign-off results; checked by `make test` - do not edit by hand -->
| step of rfin's C to ground | fF | against the hand value | within 10% |
|---|---|---|---|
| hand value (plate + fringe) | 13.95 | - | - |
| extracted (Magic through otrex.pex) | 14.08 | +0.9 % | agrees |
| hand model on the two layouts | 14.01 | +0.5 % | agrees |
<!-- end figures pex.lna_stub -->

*History (commit `0c766db`, `python -m otrex.pexcheck` and `pytest tests/test_pex_c.py`; superseded by issue 15 part B and `3ebdb23`):*
the check's first run found rfin at +110.8 % (hand 26.13 fF, extracted 55.08 fF) and c2 at +16.0 %: Magic's copy kept
the TopVia2 array on XCIN's top plate with the TopMetal1 removed (41.05 fF of rfin to substrate where the hand model
had 10.85, and 130.75 fF of rfin–g1 coupling; vdd–vss 270 fF at XCDD; c2's excess the same effect at XCO). With
TopVia2 over MIM also left out of Magic's copy, rfin read 23.00 fF (−12 %): that variant was an uncommitted edit of
`otrex/pex.py`'s wires-only copy (TopVia2 over MIM left out), measured with `python -m otrex.pexcheck` - no flow
command runs it. What landed: part B leaves each MIM's top-plate stack (TopMetal1, TopVia2, the plate net's TopMetal2) out
of Magic's copy, and `3ebdb23` keeps a 2 µm TopMetal2 strip along the plate's edge. On 2 cores the check took 2.6 s when the sign-off's extraction was cached (the stub test
15.9 s, the file 19 s; measured at `0c766db`).
klayout-pex's 2.5D mode was not used: it needs its own Python 3.12 venv from PyPI in
CI, against seconds for the hand model.
Sheet and via resistances (min/typ/max) and the metals' TC1 come from the process spec's table that the spiral model shares (`otrex/spiral/stack.py`, cited there; its typical values are the kit's Magic tech file's), the stack from the kit's ITF file. The grid is reduced at each resistance level, and each element's first-order tc1 comes from the typical solution: every wire resistor is an expression of the deck's RC corner with its tc1, every wire capacitor scales with the dielectric level.

**RC corners** (issue 14): `spec/corners.toml` `[rc.*]` names the metal-R and dielectric-C levels (process spec min/target/max: sheet and via resistance, area capacitances) and each process corner names its pair (`rc`): wcs with R max, C max; bcs with R min, C min; typ with typ - for the LNA that pairing was measured the worse of the crossed alternatives (the reasons are written beside it). The benches include the pair's spiral models (`build/spirals/models/<rc>/`) and set the extracted wires' level (`otrex.pex.rc_params`); `tests/test_bench_conditions.py` holds every named corner's deck to its pair. Temperature is no part of an RC corner: spiral models and extracted wires carry tc1 and take the simulation's temperature.

## Sign-off in CI and the not-yet-met list

`make test` (and so `.ci/run`) signs the blocks off rather than sampling them:
- **Corners** (`spec/corners.toml`, the one source): `sets.signoff` = typical, the four extremes (wcs/bcs ×
  1.6 V 125 °C / 2.0 V −40 °C) and the SOA stress corners typ/bcs 2.0 V 125 °C; `[signoff]` names the benches that sign off at other corners (the
  extracted LNA and mixer at typical and the two extremes, the Monte Carlo at typical, the tile's area across).
  `python -m otrex.benches --corners signoff` runs each bench at its own sign-off corners.
- **Every row**: `python -m otrex.spec --signoff` judges every row of `spec/spec.toml` at every sign-off corner of its
  bench; a results file not written or a corner not run is `missing` and fails. The chain's gain, NF and current are
  the worst of 5.2, 5.5 and 5.8 GHz; `lna.gain_change` is measured at its own supply/temperature points (typical process,
  1.6–2.0 V × −40/27/125 °C), on the schematic and again on the extracted netlist.
- **After extraction**: the LNA and mixer are laid out, extracted (`otrex/pex.py`) and benched again; every per-corner
  row of the block is judged on the extracted netlist as `<block> (extracted)`, rows defined after extraction
  (`lna.nf`) only there. Each verdict line says which netlist it was measured on.
- **Independent check of the LNA's figures** (issue 31; `otrex/lnacheck.py`, `blocks/lna/tb_lna_check.spice`, sign-off
  step `lnacheck` after the extracted benches): every per-corner LNA row that `lna.json` and `lna_pex.json` report
  (gain, |S11|, |S22|, |S12|, NF, K, mu, idd) and `lna.gain_change` is simulated a second time - another deck (the
  same circuit between explicit 50 Ω Thevenin sources), other analyses (`.ac` driven from port 1, then port 2;
  `.noise`'s output noise over the source's share for NF), its own grids (25 band points for the bench's 13, 50 per
  decade for 25) and its own post-processing (S from the port voltages, K and mu from that S, each row's worst end
  written in the check, not read from the spec table or the bench). Any row outside its tolerance fails the sign-off
  with row, corner, netlist, reported and independent value. Tolerances: gain, S11, S22 0.1 dB; S12 0.03 dB; NF
  0.01 dB; K, mu 3 %; idd 1 %; gain_change 0.02 dB - each below the least gap between a row's worst and best over
  the band at a sign-off corner (S12 0.098 dB, NF 0.031 dB: what a min-for-max slip moves a row by) and far above
  the agreement measured at commit `3e2a0fb` (1e-6 dB on the bench's own points, S12 3e-4 dB; the check's every other point is the
  bench's, and the reported worst must lie between the check's worst on those points and on all of its points).
  The check reproduces an outside bench (case c-lna-band-worst, `tests/fixtures/`) within 0.2 dB at the seven
  corners (`tests/test_lnacheck.py`; 0.07 dB at `3e2a0fb`). The LNA's IIP3 has a two-tone of its own in the same
  check (`blocks/lna/tb_lna_iip3_check.spice`: Norton tones, its own step, settling and two windows read by least
  squares; tolerance 0.2 dB; blocks/lna/README.md).
- **Independent checks of the other blocks** (issue 36; `blocks/<block>/check.py` with its own deck
  `tb_<block>_check.spice`, run by `otrex/crosscheck.py`, sign-off step `crosscheck`): every row the mixer, the LO
  buffer, the bias cell and the chain report is simulated a second time by another deck, method or analysis
  settings and post-processing of its own, each row's worst end written in the check - the mixer's conversion gain,
  current and the worst of the same 20 seeded Monte Carlo draws of LO→RF and LO→IF (schematic and extracted); the LO
  buffer's swing, duty error and current; the bias cell's drift (one `.dc` sweep over the supply/temperature span),
  start-up (its own ramps, dead start and settle rule) and current; the chain's gain and current. Each block's
  README gives the method, the tolerances and the measured agreement; `tests/test_<block>_check.py` fail the wrong
  end (min for max), a factor of 2 and a swapped edge or sense against each. The mixer's rows equal an outside Monte
  Carlo bench's worst draws (case c-mixer-worst-draw, `tests/test_mixer_check.py`) within 0.1 dB.
- **Reductions**: every band, draw, corner, device and cycle reduction of a judged figure (the benches' band rows,
  the mixer's Monte Carlo draws, the bias drift over its grid and start-up over its cases, the LO buffer's cycles,
  the chain's three frequencies and its current, IIP3's worse product and spacing, gain_change, the SOA's worst
  device, the yields' count of draws, a result written twice) goes through `otrex.spec.worst` / `spread` or the spec
  row's own `ok`, with the row's kind read from `spec/spec.toml`, and has a test on unequal inputs in both orders on
  the code path the row takes (`tests/test_lnacheck.py`, `test_mixer_worst.py`, `test_bias.py`, `test_lobuf.py`,
  `test_chain_check.py`, `test_soa.py`, `test_montecarlo.py`).
  **Not covered**: chain.nf has no second simulation of its own - ngspice has no periodic noise analysis; it is held
  by `tests/test_chain_nf.py` to the formula, a lower bound from the same run's terms and an outside case at one
  frequency and two corners. The IIP3 and mixer-NF instruments are also checked on circuits with closed-form
  answers (`tests/test_iip3.py`, `tests/test_mixnoise.py`). The Monte Carlo yields are counts of the benches' own
  draws, not simulated a second time. `tile.area` is a measurement of the drawn tile, not a simulation: it is read
  a second time from the written GDS by `tests/test_layout_tile.py`.
- **Mismatch**: 20 fixed-seed Monte Carlo draws (kit `*_mismatch` sections) of the LNA with its bias cell, the mixer
  quad and RF pair, and the bias mirrors, judged as yield rows (≥ 95 % of the draws meet the block's rows; the limit
  and reason are in `spec/spec.toml`).
- **The list**: `spec/not_yet_met.toml` is the one list of figures not met yet. Each entry names the row, the netlist,
  the corners, the measured value, the reason and the work that closes it; a failing result that an entry covers
  does not fail CI and is printed with the list at the end of every run. An entry that passes again fails the check
  until it is removed; an entry that names an unknown row, netlist or corner is refused. `make release-check`
  refuses while the list holds an entry. Nothing else is skipped: pytest runs every test.

**Measured CI time** (fresh clone with `../shared` beside it, empty HOME, `HOME=$(mktemp -d) CI=true taskset -c 0,1
bash .ci/run`, `/usr/bin/time -v`), within the brief's 60 min on 2 cores:

| commit | wall | CPU (user + sys) | venv + `make` | `make signoff` (benches / extracted / tile) | pytest | tests |
|---|---|---|---|---|---|---|
| 38ec543 (as 82fcfb2; the LNA check, the other checks and the tile started together) | **51.0 min** | 93.6 min | 6.1 min | 35.4 min (13.5 / 8.4 / -; the three together 13.4) | 9.6 min | 860 passed |
| 82fcfb2 (issues 35-38: the independent checks of every block, the chain settling 50 ns, LVS pins, DRC per layer) | **54.6 min** | 97.8 min | 6.0 min | 36.5 min (14.1 / 7.7 / 1.7; LNA check 3.5, other checks 9.5, one after another) | 11.8 min | 860 passed |
| 69f89d7 (issues 28-32: LVS name check, chain image transients, the independent LNA check, the fault in the sign-off form, README figures checked) | **35.7 min** | 60.9 min | 6.5 min | 19.7 min (8.6 / 8.8 / 1.8; independent check 0.4) | 9.5 min | 610 passed |
| 038638e (issue-15 extraction: coupled-star L, K lines, skin ladders; spiral continuity) | **41.5 min** | 70.5 min | 6.4 min | 22.1 min (9.4 / 9.8 / 2.8) | 13.0 min | 479 passed |
| cad6107 (as 35534ff; committed files checked) | **31.3 min** | 52.3 min | 6.4 min | 16.0 min (8.3 / 5.6 / 2.0) | 8.9 min | 451 passed |
| 35534ff (pytest on 2 workers, DRC/LVS cache) | **43.4 min** | 62.6 min | 7.1 min | 24.8 min (15.7 / 6.7 / 2.3) | 11.5 min | 450 passed |
| a474614 (pytest on one core) | **46.2 min** | 63.4 min | 5.8 min | 20.8 min (10.5 / 7.9 / 2.2) | 19.6 min | 445 passed |
| 04f0cdb (before the result caches) | 72.3 min | 104.7 min | 9.3 min | 30.5 min (15.3 / 12.2 / 2.8) | 32.0 min | 445 passed |

38ec543, 82fcfb2 and 69f89d7 ran with the other six cores idle. After 82fcfb2 the sign-off starts its LNA check, the other
blocks' checks and the tile together (`TOGETHER` in `otrex/signoff.py`) and the blocks' checks share one pool of
decks (`otrex/crosscheck.py`), so that no step's last long decks leave a core idle. The five below ran while
the machine's other six cores were busy (a datasheet run; for 35534ff also three extraction
jobs, one of which ran on core 0 for ~10 min of the sign-off - its benches took 941 s against 631 s on a474614): the
figures are upper bounds. What cut it, each measured: the two-tone sign-off form at two powers (one third of the
LNA's two-tone decks; the same figure within 0.009 dB), the ngspice and extraction result caches (no deck or
extraction simulated twice in one run), the extraction 3x faster (the LNA's RC extraction 7.5 -> 2.5 CPU-min, the
same netlist), the kit DRC in one process (split per rule table it cost 6x the CPU), the kit DRC/LVS cache (a real
layout the sign-off checked is not checked again by the tests: the tile's DRC 100 -> 34 s, the LO buffer's CLI test
87 -> 11 s) and pytest on one worker per core (`-n <cores> --dist loadfile`: the tests of one file stay on one
worker, so a module's layout is drawn and checked once; the gate table is merged from the workers). What is left,
largest first: the LNA's two-tone decks (its bias cell is ~88 % of each deck's time; the extracted ones
grew ~1.7x with issue 15's K lines and skin ladders: the extracted step 336 -> 588 s), the kit DRC of each block's own
real layout and planted faults in the tests (30-100 s each), the LNA half-emitter fault (95 s on 2 cores, 3.1 CPU-min: its faulted block at typ and wcs 1.6 V 125 °C in the sign-off form, the S-parameter deck at two bcs corners). `.ci/run` fails
when the run changed a committed file (both runs above had rewritten reports/sizing.json in the floats' last bits,
which move with the summation order; the report now holds 12 significant digits).

## Kit DRC gates (one item on each layer the blocks draw)

Measured with `tests/test_drc_layers.py` against the project's DRC verdict (`otrex/spiral/verify.py` `drc`: the
kit's main + extra + antenna rules, the call every block, spiral and the tile use). One cell holds, for each layer
below, a pair of shapes at the kit's minimum space and a shape at its minimum width (values read from the kit's rule
table), with what the layer needs to be legal (a via's two metals, a contact's GatPoly and Metal1, MIM's Metal5
plate, Vmim and TopMetal1, a substrate tie beside N+ Activ). Each of 54 variants moves one shape one 5 nm step past
its rule, every other shape of every layer staying at its rule. What runs (two kit runs of our cells, eight with
the case below):
- the cell at the rule, alone: the verdict passes with no item;
- one run of a combined cell: the cell at the rule and all 54 variants, each drawn as it is alone, side by side as
  regions 50 µm apart (more than any distance over which the deck relates two of these shapes: LU.a/LU.b's 20 µm;
  antenna is per net, density off) and flattened into one top cell. The verdict fails; its per-rule count is the sum
  of the planted items (one per variant, three for the contact one step too large) and nothing else. The test then
  reads the run's reports (`.lyrdb`) and places each item by its box: each variant's region holds exactly its item,
  every other shape of that region none, the region at the rule none; an item in no region or in another cell
  fails. These are the DRC rows in `reports/gates.md`: "just past" is the verdict on the variant's region of that run
  (FAIL: the region holds its item and the verdict counts it).
- that a single item fails the verdict by itself (a verdict that let a report of one item pass would still fail the
  combined cell) is shown by the checker's case `c-drc-layer-items`, run as given in `tests/test_drc_layer_items.py`:
  six runs, the pairs at the rule (pass) and one layer's pair one step closer each (Metal2, Metal4, Metal5, TopMetal1,
  GatPoly: fail with that one item). For the other 49 rules no lone run is made: that each of their items is counted
  is shown by the combined run, so a verdict that treated one of those rules specially when its item stood alone
  would not be seen.

*History (commit `2245bdd`, `OTREX_VERIFY_CACHE=0 OTREX_JOBS=2 /usr/bin/time -v python -m pytest -q -n 2 --dist
loadfile tests/test_drc_layers.py tests/test_drc_layer_items.py -k "not every_layer_the_flow_draws"`, on 8 cores
shared with other runs):* 8 kit DRC runs, 101 CPU-s (91 user + 10 system), 74 s wall (118 CPU-s and 88 s in an
earlier run of commit `37422af`, the same runs); before (commit `a5632f7`, the same command with
`tests/test_drc_layers_upper.py` added, each variant run alone): 62 kit runs, 1122 CPU-s, 564 s wall.
Slips planted in `_drc` of `otrex/spiral/verify.py` in scratch copies of commit `953d42b` (not committed; no flow
command repeats them), the same command: dropping the items of the rules M4.*, M5.*, TM1.* and passing on the kit's
non-zero exit fails the two combined-run tests, the gate rows of Metal4, Metal5 and TopMetal1 (width and space) and
the case's under_Metal4, under_Metal5, under_TopMetal1; dropping V2.* fails the two combined-run tests and the three
Via2 rows; `passed = count <= 1` fails the case's five single-item runs (only they can see it).

The layers:
- planted, width and space: Activ, GatPoly, Cont, nSD:block, pSD, SalBlock, EXTBlock, ThickGateOx, NWell (its space
  as a notch of one NWell: NW.b is the space within one net), Metal1-Metal5, Via1-Via4, MIM, TopVia1, TopMetal1,
  TopVia2, TopMetal2; the fixed-size cuts (Cont, the vias) also one step too large. RES: width only (Rsil.f); the
  deck has no space rule on it.
- drawn with no case, having no width or space rule of their own in the deck: the markers TRANS, IND, Substrate,
  HeatTrans, HeatRes, PolyRes, TEXT and Activ:mask; EmWind (the npn13G2 emitter, sized by the device: npn13G2.a);
  Vmim (only MIM.h); the pin, label and nofill purposes of the layers. The list and its reasons are `NOT_PLANTED` in
  `tests/cases/drc_layers.py`; a test reads the layers the tile and the spirals draw and fails on one that is
  neither planted nor listed.
- how the kit counts: a via one step off on both sides is two items (the deck checks its bounding box's smaller and
  larger side apart), so a via is planted off in one side; a contact one step too large is also a contact bar to
  the extra deck (Cnt.a + CntB.a + CntB.a1 items).
- not covered: a layer's other rules (enclosure, area, extension, the wide-line spaces M1.e/f and Mn.e/f, density)
  have no single-item case here. The wide-line spaces do not fire at all in this kit version: a scratch KLayout run
  on branch h36d (not committed; no flow command repeats it) found no item for 0.5 µm Metal1 lines 0.20 µm apart,
  0.5 µm Metal2 lines 0.22 µm apart or 12 µm Metal3 lines 0.40 µm apart. The flow checks its own form of one such
  rule only, TopMetal2's TM2.bR (`otrex.layout.tm2_wide_space`); the other wide-line spaces are checked by no
  command (that scratch run found none of them in the blocks, the tile or the spirals).

## Kit LVS tolerances (what a size or name check can see)

Measured with `tests/test_lvs_gates.py` against the kit's LVS (`run_lvs.py --run_mode=deep`): a schematic one
5 nm grid step off in cap_cmim w or l, rppd w or l, sg13_lv MOS w or l, or one emitter off in npn13G2 Nx, fails
LVS; the exact sizes match. The kit compares other devices with tolerances (its `custom_devices.lvs`):
- spirals (device class `inductor`): w, s and d within **5 %**; the turn count `nr_r` is extracted but not in the
  compare. A coil drawn one turn short still fails (`tests/test_spiral.py`, the turns fault), a width or diameter
  less than 5 % off would not: the spiral flow checks the drawn geometry against the locked one itself
  (`blocks/lna/inductors.json`);
- diodes: area and perimeter within **1 %**;
- MOS fingers: the deck combines parallel fingers of equal L into one device of the summed W, so `ng` and `m`
  compare as the total width w·m (`otrex/layout/mos.py`).
- names: the kit's compare is topological. It pairs pins and nets by their place in the graph, not by name, so a
  schematic with two port names exchanged (rfin/rfout, vbl/vcas, vdd/vss: the same graph relabelled) is a `Match`
  to it, layout pin rfin paired with schematic pin RFOUT. The project's verdict (`otrex/spiral/verify.py`, every
  block, the tile, the spirals, the extraction's LVS) therefore also fails when a pin pair's names differ
  (case-insensitive) or a text on a layout net is not a name the schematic gives that net at some level of its
  hierarchy (the flat tile joins the block cells' texts on one net: rf1 carries the LNA's `rfout` and the mixer's
  `rfin`). Unlabelled nets are not compared. The two leads of a lone spiral may pair either way round: the kit
  numbers them by position. In the flat tile a text no longer says which cell it came from, so a port name
  exchanged inside one block's subcircuit of the tile's schematic is caught by that block's own LVS (the tile's
  schematic is assembled from the block CDLs), not by the tile's (`tests/test_lvs_pin_names.py`, case
  `c-lvs-pin-names`; the tile's ifp/ifn exchanged in `tests/test_layout_tile.py`).
- pins: the kit's compare needs no pin to make the graphs alike. A schematic port whose text is missing from the
  layout (the net's metal still there) is listed as a pin pair with no layout side and the circuit is still a
  `Match`; so would be a layout pin that is no port of the schematic. The verdict fails every pin of either side
  without a partner, read from both netlists' pin lists in the `.lvsdb` (`unpaired_pins`): the LNA without `vcas`
  or `rfout`, the mixer without `ifp`, the bias cell without `vref`, the LO buffer without `lop`, the mixer's
  schematic without its port `ifp` (`tests/test_lvs_missing_pin.py`, case `c-lvs-missing-pin`), the tile without
  its `ifn` text (`tests/test_layout_tile.py`).

## Rules the checks enforce

- The ngspice runner raises on any ngspice error, non-convergence, missing vector or NaN, naming the deck; the kit's
  own SOA warnings (`.option warn=1`) fail a run unless the SOA check asked for them. A "gmin/source stepping failed"
  line counts as a failure unless a later step of the same operating-point search completes; a search that falls back
  to a transient operating point is never trusted.
- Benches that hold the self-biased bias cell start its operating point from the cell's own solution (`.nodeset`)
  and load every bias port as the chain does (see blocks/lna/README.md). The LNA bench also starts every
  self-heating kit device at ambient (`otrex.spice.thermal_nodeset`: the npn13G2 node `t`, the poly resistors'
  `dt`); without it the first Newton steps could drive a thermal node to NaN and lose the op near 2.0 V / 125 C.
- SOA (`otrex.soa`): every npn13G2 V_CE < 1.6 V (BVCEO margin printed), every sg13_lv terminal pair ≤ 1.65 V, at
  every corner; devices are read from ngspice's expanded listing, so subcircuits at any depth are covered.
- **Stated figures are the run's** (issue 29): a README states a current measured figure only inside a generated
  block (`<!-- figures NAME: ... -->` ... `<!-- end figures NAME -->`; NAME a table of `otrex/figures.py`), which
  `make figures` fills from the sign-off's results and `make test` compares with its own run (words exactly, numbers
  within one unit of the last printed digit; a missing or NaN result is no figure and fails). Every other figure in a
  README is design history, under a line naming the commit and command it was measured with. The not-yet-met list's
  `measured` text is checked the same way where the run judges the entry's corner (`otrex.spec.stated_figures`). The
  long-form reports (`reports/spec.md`, `faults.md`, `montecarlo.md`), too long for CI, carry a provenance stamp (command,
  commit, digest of their input files; `otrex/provenance.py`): once an input changed, `tests/test_reports.py` fails
  until the report is regenerated or says in a `**Superseded**` line that its figures are not the code's.
  `reports/sizing.md` and `reports/spirals.md` are rewritten by every `make` and `.ci/run` fails when that changes a
  committed file; `reports/gates.md` is compared with the run's gate table.
- The spec checker lists a row whose bench does not exist yet as `missing (no bench yet)`; once the bench exists,
  a missing, NaN or unreadable result fails.
- A row defined after extraction (`stage = "extracted"`, e.g. lna.nf) is labelled `pass (schematic; extracted
  pending)` until the block's extracted results exist; once `<bench>_pex.json` exists, that row and every other
  per-corner row of the block is judged on the extracted netlist as `<block> (extracted)`.
- DRC/LVS: a tool run that wrote no readable report is a failure; KLayout crashes in the kit's extra-rules deck are
  re-run (at most twice) and logged, never passed.
- One run folder per worker (`otrex/runs.py`): each ngspice deck, DRC/LVS run and extraction holds its folder for the
  whole run - `build/spice/<deck>/`, or `<deck>.w2`, `.w3` ... while another run (a thread, `make -j`, a test
  beside a flow) holds it; names are deterministic and error messages name the folder. Netlists that decks include
  are named by their content; results, spiral models and the extracted netlist are published whole. Two processes
  on one deck at once give the results of one after the other (`tests/test_runs.py`).
- One tool process per core: `otrex.runs.cores()` is the CPU affinity (`taskset -c 0,1` gives 2; `OTREX_JOBS=N`
  overrides), not the machine's core count. Benches nest thread pools freely (corners × tone powers × ...); the
  runner lets at most that many ngspice decks run at once (`otrex.spice.slots()`), and the kit's DRC runs its whole
  deck in one KLayout process with that many tiling threads (`--mp=1 --density_thr=<cores>`; split per rule table
  it costs 6x the CPU on a small cell). `tests/test_spice_cache.py` runs three decks on one slot and checks that none
  overlap.
- Results are cached by content, never by name: ngspice is deterministic, so a deck whose text (less its title
  line), every file it includes (followed through includes), the kit's model folder, the `.spiceinit` and the
  ngspice binary are unchanged gives the output it gave before (`build/spice_cache/`); the cached output goes through
  the same checks as a fresh one (errors, SOA warnings, NaN, expected vectors). Only clean runs are stored; a deck
  whose control runs a shell command is never cached. An extraction is cached the same way (`build/pex_cache/`: the
  layout's geometry, the CDL bytes, the block netlist, the spiral geometries, the extractor's code, the kit's LVS and
  Magic set-up, the tools); only extractions whose LVS matched are stored. So are the kit's DRC and LVS
  (`build/verify_cache/`, `otrex/spiral/verify.py`): the layout's geometry (the GDS with its BGNLIB/BGNSTR time
  stamps zeroed - two writes of one layout differ only there), the top cell, the deck options, the LVS schematic, the
  kit's deck folder, KLayout and the kit Python; the stored reports are copied into the run folder and read as a
  fresh run's; a run without a readable report is never stored; a planted fault is a geometry of its own and runs the
  kit (`tests/test_verify_cache.py`). `OTREX_SPICE_CACHE=0` / `OTREX_PEX_CACHE=0` / `OTREX_VERIFY_CACHE=0` turn them
  off. This is what lets `make test` run the main job, the sign-off and the tests without simulating a deck or
  checking a layout twice.
- Limits are counts, never seconds: every deck states ngspice's Newton limits (itl1 500, itl2 50, itl4 10) and stops
  an analysis past `MAX_POINTS` (200 000) output points; a transient planning more is refused before it runs. A run
  past a count fails naming the count and the deck. DRC, LVS and Magic run without a time limit (each ends by itself
  on a finite layout; a KLayout crash is retried a counted number of times).
