# otrex_bias — PTAT/bandgap-referenced bias cell

Netlist `bias.spice` (one subcircuit, kit devices only, `mm_ok=1` on every instance), bench body `tb_bias.spice`
with the vbm load `tb_load_vbm.spice` (the mixer's RF pair, also used by the LNA bench), driver
`blocks/bias/bench.py`, tests `tests/test_bias.py`.

## What it does

| port | feeds | how |
|---|---|---|
| `vbl` | LNA input-device base (through the LNA's own 5.2 kΩ) | replica 2 × npn13G2 Nx=1 (1:20 of 4 × Nx=10) at I_ref = 4 PTAT + 4 CTAT units ≈ 196 µA, NMOS follower XMF (drain on the rail vdf) |
| `vcas` | LNA cascode base only | V_BE + resistive divider from vdd (V_CE1 ≈ 0.4 VDD) |
| `vbm` | mixer RF-pair bases | replica npn13G2 Nx=1 with emitter rppd, 2 PTAT + 1 CTAT units, follower XMFM (drain on vdf) |
| `vref` | LO-buffer regulator | V_BE-multiplier bandgap, 1.19–1.21 V over every corner run |

PTAT core: Q1 4 × Nx=1 against Q2 8 × Nx=4 with R1 (I_P = V_T ln 8 / R1 ≈ 20 µA); CTAT current V_BE/R_C ≈ 29 µA
from a local loop; every mirror is the same PMOS unit (w=80 µm, l=4 µm, ng=8), so ratios are unit counts.
Start-up senses the core current (not a node voltage) and injects into the Q1 diode until the core conducts.
Internal rail `vdf` (1.17–1.52 V): drains of the two followers and gates of the cell's NMOS cascodes (next section).

The LNA current's temperature law is the sum of the PTAT and CTAT shares: +9 % from −40 to 125 °C. The LNA's gain
falls with temperature as f_T falls; the remainder is compensated in the LNA's load (blocks/lna/README.md), so that
the drift row (≤ 10 %) and the LNA gain-change row (≤ 2 dB) hold together.

## Thin-oxide rating (issue 13)

The SOA check (`otrex/soa.py`) judges every terminal pair of every sg13_lv device that the kit's model card rates
(gs, gd, gb, ds, db, bs) against 1.65 V (spec/spec.toml [soa]). The earlier cell failed it at every corner with
VDD ≥ 1.8 V: the followers XMF/XMFM had their drains on vdd and their bulk on vss (V_DB = VDD, 2.0 V), and the
cell's NMOS cascodes XMK2/XMKC/XMKR/XMKM were gated by vcas (V_GB 1.74 V at 2.0 V, −40 °C).

Levers, measured (single devices at the cell's currents; each lever put into the earlier cell and run at
wcs/1.6 V/−40 °C, typ and wcs/1.6 V/125 °C, where the earlier cell gives an LNA current of 3.4 / 3.9 / 3.7 mA):

| lever | measured | used? |
|---|---|---|
| sg13_hv_nmos followers XMF/XMFM (3.3 V oxide, 10/1 µm) | V_GS at 30 µA, wcs −40 °C, without body effect: 0.93 V (10/1 µm), 0.78 V (40/0.5 µm), 0.76 V (80/1 µm), against 0.41 V for the sg13_lv 10/1 µm. In the cell cr and cm run into the supply: LNA current 0.00 / 1.3 / 0.5 mA | no |
| sg13_hv_nmos cascodes on vcas | V_GS 0.84–1.05 V (4/1 µm, 5–30 µA, −40 °C). In the cell Q2's collector sits at 0.43 V under its 0.79 V base, QR's at 0.16 V (saturated) at 1.6 V, −40 °C; at 1.6 V, 125 °C the replica loop is lost (LNA current 10 mA) | no |
| npn13G2 emitter followers (Nx=1) | V_CE = VDD − vbl ≤ 1.3 V would pass, but cr = vbl + V_BE needs two V_BE under the supply: at 1.6 V, −40 °C cr and cm hit the supply, LNA current 0.1 mA, mixer replica 0; at 1.6 V, 125 °C mixer current 2.1 mA (2.8 mA before) | no |
| follower drains off vdd, lower gate for the cascodes | one rail vdf for both (below) | yes |

The rail `vdf`: XRD (rppd 1 × 19 µm, ≈ 5 kΩ) from vdd, clamped by XMDC (sg13_lv_pmos 20/1 µm, ng=2) with its
source and NWell on vdf, its gate on the vcas divider tap xd (≈ 0.41 VDD + the QD current) and its drain on vss:
vdf = xd + |V_GS| — 1.17–1.23 V at 1.6 V, 1.32–1.38 V at 1.8 V and 1.47–1.52 V at 2.0 V over the long set. The
clamp conducts at every corner checked (14–60 µA at the seven short corners and 1.6 V/−40 °C, most at bcs/2.0 V/
−40 °C; XRD carries 69–116 µA there). At 2.0 V it holds the
followers' V_DB and the cascodes' V_GB ≤ 1.52 V; at 1.6 V it leaves the followers ≥ 0.21 V of V_DS. XMDC's own pairs
are at most vdf (its NWell on vdf, not on vdd: with the NWell on vdd its drain-bulk pair would see VDD).
With the gates on vdf instead of vcas (≈ 0.25 V lower at 1.6 V, −40 °C), XMKR (now 2 × 8 µm) and XMKM (8 µm) were
widened 2 × so that QR and QM keep V_BC ≤ +0.30 V (forward, far from saturation) at wcs/1.6 V/−40 °C; Q2 +0.08 V,
QC +0.10 V. XMFM was widened to 2 × 10 µm: the mixer replica node cm then leaves its PMOS units 0.137 V at wcs/1.6 V/
−40 °C (0.118 V before; the earlier cell lost 2.8 % of the mixer replica current there at 0.109 V before this change).

Measured SOA (bias bench, `python -m otrex.benches --corners long --only bias` and the short set; every corner passes):

| corners | worst sg13_lv pair | worst npn13G2 V_CE |
|---|---|---|
| typ (1.8 V, 27 °C) | 1.361 V (XMK2 V_GB = vdf) | 1.081 V |
| wcs/bcs 1.6 V, 125 °C | 1.292 / 1.295 V (XMK V_GS, start-up) | 1.032 / 0.972 V |
| wcs/bcs 2.0 V, −40 °C | 1.516 V (XMK2 V_GB) / 1.555 V (XMK2 V_DB = na) | 1.182 / 1.148 V |
| typ/bcs 2.0 V, 125 °C | 1.533 / 1.573 V (XMC V_DB = pc) | 1.175 / 1.144 V |
| all 34 (long + short) | 1.573 V (XMC V_DB, bcs/2.0 V/125 °C) | 1.221 V (the bench's LNA cascode, wcs/2.0 V/125 °C) |

The worst pairs left are PMOS-diode nodes (na, pc = VDD − |V_GS|) on NMOS drains, unchanged by this work (77 mV
margin). Before: V_DB 2.000 V (XMF/XMFM) at every 2.0 V corner, 1.8 V at typ.
Cost: supply current +0.02–0.06 mA (0.476–0.735 mA over the long set, limit 1 mA); cell +5 µm taller.

## Measured (`python -m otrex.benches --corners long --only bias`, and the sign-off set; build/results/bias.json)

- Drift of the LNA current over 1.6–2.0 V × −40/27/125 °C at typical process: 4.29 % (limit 10 %; 4.53 % before
  the vdf rail). Start-up, current and SOA pass at all 34 corners of the long set as well. Within the wcs
  and bcs process corners the same grid gives 4.74 % and 4.18 % about their own centre; the process itself moves the
  current −13 % (wcs) / +16 % (bcs): rppd sets both current shares, so the cell follows the sheet resistance. The
  LNA rows are measured on this cell at every corner and hold (lna.idd at bcs, 2.0 V, 125 °C: 4.76 mA of 5;
  lna.gain_change 1.96 dB of 2, 1.94 dB before the vdf rail). LNA current at typ 3.897 mA (target 3.913 mA).
- Start-up: slow (1 ms) and fast (10 ns) supply ramps and a forced zero-current state with the supply up reach the
  DC point within 1.2 % at all 34 corners. Where ngspice stops with "timestep too small" on a VBIC
  node during the large-signal start, the run is repeated with self-heating off, then with gear integration, then
  with a 10 × and a 100 × finer time step (the attempt used is recorded per corner in the results). At −40 °C the
  slow ramp crosses the cell's minimum supply near 1.29 V, where the CTAT loop snaps on (xc from ≈ 0.6 V to the
  supply in < 1 µs): that knee needs the fallbacks at every cold corner, on the earlier cell too; the 100 × rung
  was added for wcs/1.6 V/−40 °C (long set: 67 runs kit, 23 no self-heating, 9 gear, 2 × 10, 1 × 100 finer).
- Supply current 0.476–0.735 mA (limit 1 mA; 0.46–0.68 before the vdf rail). vref 1.190–1.211 V.
- Monte Carlo (kit `*_mismatch` sections; the bench's 200 runs, seeds 1…200, at typ): LNA current σ 4.8 %, 96.5 % of
  runs within ±10 % of nominal (5.0 % and 95.0 % on the earlier cell, same seeds); vref σ 12.1 mV. CI (20 runs,
  `make mc-short`): lna.yield, mixer.yield, bias.yield 100 %. The spread is set by the V_BE mismatch between the
  2-instance replica and the input device (the kit's HBT mismatch is a per-instance sigma, not scaled with Nx). The
  long form of `make mc` (200 runs, LNA with its bias cell) is in `reports/montecarlo.md` (not rerun here).

## Planted faults (tests/test_bias.py)

- Start-up circuit removed: the forced zero state stays at zero — startup = 0.
- vdf clamp XMDC removed: the rail follows vdd through XRD, the followers' V_DB and the cascodes' V_GB reach 1.75 V at
  bcs/2.0 V/−40 °C (1.72 V at wcs/2.0 V/−40 °C, 1.71 V at typ/2.0 V/125 °C) — the SOA check fails.
- One PMOS unit doubled (a CTAT unit of the LNA replica, the core mirror output, the CTAT mirror diode): the LNA
  current leaves ±10 % of the design value. A doubled PTAT unit of the replica gives +9.6 %: the detection limit.

## Layout

Generated by `blocks/bias/layout.py` (KLayout Python; kit PCells through `otrex.layout.pcells`/`otrex.layout.mos`,
CDL by `otrex.layout.mos.write_cdl`). Run: `.venv/bin/python blocks/bias/layout.py [--png] [--only drc|lvs]` (or
`make layout`, `make drc`, `make lvs`) → `build/layout/bias/otrex_bias.{gds,cdl}`, `verdict.json` (drc_count,
lvs_pass, cell_um, area_mm2, size_ok); exit 1 when DRC has items, LVS does not match, the cell is over its size
budget or a tool run left no readable report. Tests: `tests/test_layout_bias.py`.

- Size budget (`AREA_MAX_MM2`, `WIDTH_MAX_UM` in layout.py): ≤ 0.08 mm² and ≤ 450 µm wide, because the front-end
  tile has 0.6 mm² (tile.area) and the LNA alone takes ~0.35 mm².
- Floorplan (`reports/bias_layout.png`), rows bottom to top, each with a routing channel above it:
  - row 0: eight horizontal rppd lines at 2.2 µm pitch: XRY XRPD XRPDM XR1 XRM XRD end to end; XRSG; the 4 × 390 µm
    string XRS2C–XRS2B–XRS2A–XRS1 (vss…su…vdd) folded as a serpentine, with Metal1 bars at alternate ends (rs2b,
    rs2a, su; su also has a strap); the LNA-replica chain XRR0…9 and XRR19…10 in two lines, joined at their
    right ends (rr10), each followed by short rppd (XRC XRX XRT / XRA XRB XR2). Every free end goes up on a
    Metal2 strap that crosses the lines above only over their resistor bodies. The line offsets and an
    automatic slide keep all straps ≥ 0.65 µm apart.
  - row 1: the npn array in its p+ guard ring, then the eight cap_cmim.
  - rows 2/3: the 16 PMOS mirror units as a 2 × 8 array with aligned columns (one NWell per row, each unit with
    its own n+ tap). Row 2 ends with the nine NMOS (each with its own p+ tap, 4 µm from the NWell) and row 3 with
    XMSE, then the vdf clamp XMDC in its own NWell on vdf, 4 µm (`NW_OWN_GAP`; NW.b1 needs 1.8 µm) from the vdd
    NWell.
  - rows 0 and 1 also have a p+ substrate strip along their bottom edge, tied to vss.
- Routing: each terminal leaves on a Metal2 strap upward or a Metal4 strap downward to a Metal3 track of its net in
  the neighbouring channel. A net that uses several channels joins them on its Metal4 trunk in the column on the
  left. vdd/vss have 2 µm tracks and 4 µm trunks. Pins vdd vss vbl vcas vbm vref: Metal4 pin shapes (50/2) and
  labels (50/25) on the top edge.
- Matching: the PMOS array is point-symmetric about its centre: unit (row, col) pairs with (other row, 7 − col).
  - top row: RP RC A MP X PC RC RP
  - bottom row: RP RC MC V MP B RC RP
  XMRP (4), XMRC (4) and XMMP (2) each have their centroid on the array centre. XMA/XMB sit on partner
  positions, as do XMX/XMV and XMPC/XMMC. Q1/Q2 are in a 1-D common-centroid row
  Q2 Q2 Q1 Q2 Q2 Q1 Q1 Q2 Q2 Q1 Q2 Q2, with QR_0 left of the array and QR_1 at the right end after QC, QG, QM,
  QD (not symmetric). The four 390 µm XRS lines are neighbours with the same length and direction. There are no
  dummies (none in the netlist).
- Cell 433.3 × 169.2 µm = 0.0733 mm² (430.5 × 164.2 µm = 0.071 mm² before the vdf rail: +1.2 µm for the vdf track
  in channel 0, +3.8 µm for XMDC's xd and vss tracks above row 3; 1219.7 × 163.1 µm before XRS2 was split). Kit DRC
  (main + extra + antenna rules, no density): 0 items. Kit LVS (deep): match. Front-end tile with this cell: 1167.0 × 512.6 µm
  = 0.5982 mm² (0.5923 before; limit 0.6), DRC 0 items, LVS match. Planted faults caught
  (tests/test_layout_bias.py, `--fault`):
  - XMRC_2 gate left open (`gate_open`) → LVS mismatch;
  - XCSU drawn 8 µm wide against 10 µm (`xcsu_w`) → LVS `CSU: MatchWithWarning`;
  - a Metal4 bar across the vbl and vbm pin trunks (`vbl_vbm_short`) → LVS net `vbl,vbm`;
  - a Metal2 box 0.1 µm beside the first npn collector strap → M2.b;
  - one side of the npn guard ring removed → ring check fails (all 18 HBTs), in the verdict too: exit 1
    (`--only rings`). The ring check (`RINGS`: each npn13G2 in a closed ring within 20 µm) runs in every verdict;
    the MOS carry DC only and have their own ties, so no ring is asked of them;
  - a cell over the size budget → size_ok false.
- Open: row 1 leaves ~35 µm × 190 µm empty above the npn array (the caps set the row height). The NMOS or the
  small caps could go there if the budget tightens. Metal2 straps cross the long rppd bodies in row 0 (no
  contact; the coupling is not extracted here). The tile keeps 0.0018 mm² of its 0.6 mm² (1.5 µm of its height):
  XMDC's 3.8 µm of tracks above row 3 would go if it sat where xd and vss already run (row 0/1 channel), at the cost
  of a second NWell island there.
