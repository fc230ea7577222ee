# otrex_frontend — RF-to-IF chain (bias, LNA, LO buffer, Gilbert mixer)

`chain.spice` holds the top level `.subckt otrex_frontend rfin loin ifp ifn vdd vss` (XBIAS, XLNA, XLOB, XMIX);
`tb_chain.spice` / `tb_ideal_commutator.spice` are the chain benches.

## Noise figure: the SSB figure with the image band, referred to T0 = 290 K (issues 14, 30)

`chain.nf` is the IEEE SSB noise figure of a frequency converter: the source at T0 = 290 K in every band that reaches
the IF, only the signal band's response counted as gain. ngspice has no periodic noise analysis, so
`blocks/chain/bench.py` `noise_figure` sums the noise band by band, at 5.2, 5.5 and 5.8 GHz (low-side LO f_s − 1 GHz;
the row takes the worst):

F = F_LNA(f_s) + G_c(f_i)/G_c(f_s) · F_LNA(f_i) + [(F_mix − 1 − ρ_i − ρ_h) + ρ_h · T_h/T0] / G_A,LNA(f_s)

* **Signal and image band** (the first two terms): for a fixed 50 Ω source the LNA's noise is one equivalent input
  source, so the source's and the LNA's noise in a band reach the IF as a tone in that band does. G_c(f_s) and
  G_c(f_i) are the whole chain's conversion gains by its own coherent transients, a tone at f_s and one at the image
  f_i = 2 f_LO − f_s = f_s − 2 GHz with the same LO (3.2 / 3.5 / 3.8 GHz); F_LNA is the LNA's `.sp` NF from 50 Ω
  (the LNA bench's netlist, its own deck for the images) at f_s and f_i. The LNA still has 15–20 dB of available
  gain at 3.2–3.8 GHz, so at 5.8 GHz the image converts only 0.5–4.8 dB below the signal.
* **Mixer** (the bracket): F_mix,SSB is the frozen-LO figure of the mixer's 50 Ω bench (blocks/mixer/README.md). At
  290 K it holds its own source's noise in every band: 1 (signal) + ρ_i (image, |c₋₁|²/|c₁|² of the frozen
  transfer: 1.0000–1.0001 at every corner) + ρ_h (the other LO harmonics: 0.12–0.24, nearly all at 3 f_LO ∓ f_IF) +
  its devices. Behind the LNA the signal and image bands are the two terms above, so only the devices'
  part F_mix − 1 − ρ_i − ρ_h is referred through the LNA's available gain G_A = |S21|²/(1 − |S22|²) at f_s (Friis).
  The harmonic bands come from the LNA's output with its available noise there, T_h/T0 = G_A·F_LNA at 3 f_LO ∓ f_IF
  (the larger of the two bands, taken for all of ρ_h; at least T_circuit/T0): 9–20, not the kT0 of the mixer bench.
  With kT0 there (the mixer bench's assumption) the figure would be 0.03–0.07 dB lower (`nf_harmonics_at_kt0_db`).
* **Checks of the shares**: the mixer's own transients (`image_conversion`) give its true image conversion
  0.89–0.95 of the signal's (3.5 against 5.5 GHz; the frozen transfer takes both bands at f_RF, which is why ρ_i is
  what F_mix holds, not the transient ratio, that is subtracted) and its 3rd-harmonic bands (12.5 / 14.5 GHz) within
  0.2 dB of the frozen shares (typ; `tests/test_chain_nf.py`, within 1 dB asserted).
* **Before** (issue 14): F_LNA + (F_mix − 1)/G_A. It took the noise entering the mixer at the image as kT0, where
  behind the LNA it is G_A(f_i)·F_LNA(f_i)·kT0; it is kept in the results (`nf_terms.<f>.nf_friis_old_db`) beside
  every term, the lower bound F_LNA(f_s) + G_c(f_i)/G_c(f_s)·F_LNA(f_i) (no mixer noise at all) and the same sum
  over ngspice's circuit-temperature figures (`nf_circuit_t`).

Measured (`python -m otrex.benches --corners signoff --short --only chain`, commit 5812616, schematic; 5.8 GHz is
the worst point at every corner; terms as linear factors at that point):

| corner | chain NF (dB), old sum → **with the image** (limit 6.0) | lower bound, no mixer noise (dB) | G_c signal / image (dB) | LNA NF signal / image (dB) | F = LNA+source (signal) + image + mixer's devices + harmonic bands | mixer SSB NF (dB) |
|---|---|---|---|---|---|---|
| typ (1.8 V, 27 °C) | 1.96 → **3.57** | 3.00 | 30.79 / 28.18 | 1.135 / 1.053 | 1.299 + 0.699 + 0.261 + 0.020 | 14.53 |
| wcs 1.6 V 125 °C | 3.85 → **5.61** | 4.49 | 25.55 / 24.59 | 2.030 / 1.801 | 1.596 + 1.214 + 0.806 + 0.024 | 16.21 |
| wcs 2.0 V −40 °C | 1.74 → **4.13** | 3.70 | 24.74 / 24.20 | 0.992 / 0.892 | 1.257 + 1.086 + 0.224 + 0.019 | 13.75 |
| bcs 1.6 V 125 °C | 2.39 → **3.43** | 2.60 | 29.57 / 24.87 | 1.346 / 1.312 | 1.363 + 0.458 + 0.360 + 0.019 | 15.87 |
| bcs 2.0 V −40 °C | 1.09 → **2.40** | 2.07 | 34.68 / 30.50 | 0.674 / 0.633 | 1.168 + 0.442 + 0.110 + 0.020 | 13.08 |
| typ 2.0 V 125 °C | 2.94 → **4.34** | 3.42 | 28.09 / 25.25 | 1.631 / 1.536 | 1.456 + 0.739 + 0.498 + 0.020 | 16.00 |
| bcs 2.0 V 125 °C | 2.35 → **3.37** | 2.57 | 29.93 / 25.13 | 1.334 / 1.308 | 1.360 + 0.447 + 0.347 + 0.019 | 15.87 |

At 5.2 / 5.5 GHz the images (3.2 / 3.5 GHz) convert 3.5–9.7 dB below the signal: typ 2.33 / 2.83 dB, wcs 1.6 V
125 °C 3.99 / 4.68 dB. Every corner still meets `chain.nf`, but with little margin at the worst one: **5.61 dB at
wcs 1.6 V 125 °C, margin 0.39 dB** (it was reported as 3.59 dB with 2.41 dB of margin, leaving the image out); nothing
was added to the not-yet-met list. The checker's case `c-chain-image-nf` (its bounds 3.01 dB typ, 4.51 dB wcs 1.6 V
125 °C, from its own decks) is a test (`tests/test_chain_nf.py`, fixture in `tests/fixtures/c-chain-image-nf/`): the
run's gains agree with it within 0.1 dB and the LNA NFs within 0.002 dB. The LNA's NF is on its schematic here (the
chain bench runs the schematic LNA). The committed `reports/spec.md` predates the 290 K reference and the image band.

Cost: the image transients add 3 chain decks per corner; the chain bench at the 7 sign-off corners went from 317 to
635 CPU-s (2 min 50 s → 6 min 05 s wall with `OTREX_JOBS=2`, result cache off).

## Tile layout (`make tile`; `otrex/layout/tile.py`, tests `tests/test_layout_tile.py`)

The four block layouts are placed as **instances** (one GDS, cells `otrex_lna`, `otrex_bias`, `otrex_mixer`,
`otrex_lobuf`) and wired at the top level. Every position comes from the block GDS files: their bounding boxes,
their pins (`<metal>/25` labels over `<metal>/2` shapes) and the LNA's coil guard rings (closed Activ/pSD/Metal1
rings round an IND marker). A block missing from `build/layout/` is built first with its own build function.

![tile](../../reports/tile_layout.png)

Floorplan (um, LNA at the origin):

| block | box (x0, y0 – x1, y1) | orientation | why there |
|---|---|---|---|
| LNA | 0, 0 – 853, 491 | as drawn | — |
| mixer | 873, 0 – 1165, 160 | mirrored (LO pins up) | 20 um right of L_D's guard ring, rfin faces the gap that carries rf1 |
| LO buffer | 946, 188 – 1165, 265 | turned 180° | straight above the mixer's LO pins; loin on the tile's right edge, > 400 um from L_G and rfin |
| bias | 735, 331 – 1165, 496 | mirrored (pins at its lower left) | over L_D's corner, 20 um above L_D's ring |

Why a column and not the LNA's empty corners: the LNA cell has two empty areas that clear the coil rings by
20 um: above L_D (242 x 159 um) and under L_G (360 x 80 um). Only the LO buffer fits in either, and the one under
L_G sits next to the LNA input, which the LO buffer must avoid. The bias (430 x 164) and the mixer (292 x 160) fit
in neither, so the tile grows by one 312 um column (mixer + LO buffer, the bias lying over the corner above L_D and
the column top). A bottom strip (bias + mixer under the LNA) was sized too: it gives a similar box (~0.59 mm2) but
forces either the LO buffer into the far corner (LO lines ~800 um) or the rfin lead across the bias.

Wiring:
* **rf1** (LNA rfout -> mixer rfin): TopMetal2, 4 um, down from the rfout pin into a 12 um channel under the LNA,
  along it and up the 20 um gap beside L_D's ring into the mixer's rfin: 405 um. It is the price of the column;
  it crosses only the vdd TopMetal1 strap (AC ground) and the vbm Metal3 line, each once at right angles.
* **lop / lon**: TopMetal2, 3 um, 3 um apart: from the LO buffer's left edge as a pair to the mixer's axis, where
  they split mirror-symmetrically (±71 um) into the mixer's LO pins. Centre lines 227.5 / 218.0 um (the 9.5 um
  difference is in the fan-out at the buffer's edge, where the two pins are 0.85 um apart; 0.1° at 4.5 GHz).
* **DC bias** vbl, vcas (LNA), vbm (mixer), vref (LO buffer): Metal3 horizontal / Metal4 vertical, 0.8 um, in the
  channel under the LNA, up the gap, and in the 20 um band between L_D's ring and the bias.
* **vdd**: TopMetal1 strap (channel -> gap -> band -> LO buffer); **vss**: TopMetal2 strap from the LNA's vss
  strap over L_E (40 um clear of its ring) down the corner above L_D into the band and the column.
* Tile pins on the edge: rfin (TopMetal2, bottom, straight under the LNA's rfin pin), vdd (TopMetal1, bottom),
  vss (TopMetal2, top), ifp / ifn (Metal3, right), loin (Metal4, right).

Measured (`python -m otrex.layout.tile --png`, LNA layout of commit 677c739, bias cell with the vdf rail of issue 13;
tests/test_layout_tile.py 11 passed in 1 min 38 s):

| item | value |
|---|---|
| tile box | 1167.0 x 512.56 um (507.56 before the bias cell grew 5 um for its vdf rail) |
| **tile.area** | **0.5982 mm2** (limit 0.6; margin 0.3 %; 0.5923 before) -> `build/results/layout.json` |
| kit DRC (main + extra + antenna rules) | 0 items — **without density**: the tile has no metal fill yet (antenna: 0 since the LO buffer's jumper; before it, the LO buffer's 3 Ant.b items) |
| TM2.bR (own check, the deck's rule never fires) | 0 |
| kit LVS | `otrex_frontend`: Match (flat, see below) |

LVS is run **flat** (`otrex.spiral.verify.lvs(run_mode="flat")`): with the LNA as a sub-block, the kit deck derives
the spirals' substrate from the top cell's extent and extracts the three inductors in the tile's top cell, so a
deep (hierarchical) comparison reports the LNA circuit as missing its inductors although the wiring is right. Flat,
every device and net of the four blocks and of the wiring is compared against the hierarchical CDL
(`build/layout/tile/otrex_frontend.cdl` = the four block CDLs + the top subckt from `chain.spice`).

Guard rings (in the verdict, every mode; `otrex.spiral.verify.check_guard_rings`): every spiral (IND marker), every
device of the LNA instance, and what each block's `RINGS` names (each HBT in its own ring within 20 um, every
mixer and LO buffer device inside its block's ring): 109 items, 0 flagged. The coil keep-outs above are read per
spiral cell, since the LNA's core ring merges the three coil rings into one polygon.

Planted faults (tests/test_layout_tile.py, one shared fixture, all in make test): rf1 left unrouted (`no_rf1`, a
net opened) -> LVS fails; lop/lon swapped at the mixer (`lo_swap`, lon crosses under on Metal5) -> LVS fails; a
Metal3 bar across the vbl and vcas channel tracks (`vbl_vcas_short`, a net shorted) -> LVS net `vbl,vcas`; the
mixer placed as drawn with its fault `re1_w` (`mixer_re1_w`, RE1 9 um wide against 10 um in the CDL: a device
mis-sized) -> LVS RE1 MatchWithWarning; L_E's ring deleted in the tile's LNA (`lna_ring_le_removed`) -> the ring
check flags L_E and Q1, exit 1. Fast tests: blocks are instances, each block >= 20 um from every coil ring and off
every IND marker, the LO buffer > 400 um from L_G, the six tile pins on the tile edge, the area read from the GDS
against `spec.limit("tile", "area")`, results written only for a clean tile.

Run: `make tile` (or `.venv/bin/python -m otrex.layout.tile [--only layout|drc|lvs|rings] [--fault
no_rf1|lo_swap|vbl_vcas_short|mixer_re1_w|lna_ring_le_removed] [--rebuild] [--png]`): exit 0 clean, 1 DRC items /
LVS mismatch / a ring missing or open, 2 a run without a readable report or a build error. The kit's extra-rules
DRC deck crashes now and then (signal 11, no report): such a run is re-run, at most
three times, and never counts as a pass. `build/results/layout.json` is written only when DRC is clean and LVS
matches; otherwise a stale one is removed.

Open points: no fill / density check yet; the area margin is small (1.3 %), so an LNA that grows will fail the
area test; the tile has no pads, seal ring or ESD; rf1's 405 um and the long DC lines are not yet in an
extracted-netlist bench of the whole chain.
