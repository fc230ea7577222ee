# otrex_frontend — RF-to-IF chain (bias, LNA, LO buffer, Gilbert mixer)

`chain.spice` holds the top level `.subckt otrex_frontend rfin loin ifp ifn vdd vss` (XBIAS, XLNA, XLOB, XMIX);
`tb_chain.spice` / `tb_ideal_commutator.spice` are the chain benches.

## Noise figure, referred to T0 = 290 K (issue 14)

`blocks/chain/bench.py` `noise_figure`: Friis over the two stages, F = F_LNA + (F_mix,SSB − 1)/G_A,LNA at 5.2, 5.5
and 5.8 GHz (the row takes the worst), F_LNA and G_A from the LNA's `.sp` at the same corner and frequency, F_mix,SSB
from the mixer's frozen-LO bench. Both factors are referred to 290 K (`otrex.noise.nf_to_t0`; the LNA as a two-port,
the mixer in the IEEE SSB form with the source at 290 K in every band that converts to the IF - blocks/mixer/README.md),
so the Friis sum is the chain's NF referred to 290 K. The same sum over ngspice's circuit-temperature figures is kept
in the results (`nf_circuit_t`, `f_mix_ssb_circuit_t_db`) as the "before".

Measured (`python -m otrex.benches --corners signoff --only lna,mixer,chain`, this branch, schematic; dB, circuit
temperature → **referred to 290 K**):

| corner | chain NF, worst of 5.2/5.5/5.8 GHz (limit 6.0; 5.8 GHz everywhere) | LNA NF, max over 5.2–5.8 GHz (LNA bench) | mixer SSB NF (frozen-LO) |
|---|---|---|---|
| typ (1.8 V, 27 °C) | 2.056 → **2.111** | 1.232 → 1.269 | 14.394 → 14.532 |
| wcs 1.6 V 125 °C | 2.884 → **3.592** | 1.498 → 1.947 | 14.916 → 16.211 |
| wcs 2.0 V −40 °C | 2.151 → **1.812** | 1.295 → 1.070 | 14.622 → 13.754 |
| bcs 1.6 V 125 °C | 2.102 → **2.671** | 1.202 → 1.577 | 14.580 → 15.866 |
| bcs 2.0 V −40 °C | 1.651 → **1.379** | 1.088 → 0.895 | 13.931 → 13.078 |
| typ 2.0 V 125 °C | 2.358 → **2.976** | 1.306 → 1.708 | 14.708 → 15.998 |
| bcs 2.0 V 125 °C | 2.068 → **2.631** | 1.193 → 1.566 | 14.579 → 15.865 |

Every corner still meets `chain.nf` (worst 3.59 dB at wcs 1.6 V 125 °C, margin 2.41 dB; it was 3.12 dB); nothing was
added to the not-yet-met list. The LNA's NF is on its schematic here (the chain bench runs the schematic LNA).
The committed `reports/spec.md` predates the 290 K reference.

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
