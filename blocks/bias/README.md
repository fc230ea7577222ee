# otrex_bias — PTAT/bandgap-referenced bias cell

Netlist `bias.spice` (one subcircuit, kit devices only, `mm_ok=1` on every instance), bench body `tb_bias.spice`
with the vbm load `tb_load_vbm.spice` (the mixer's RF pair, also used by the LNA bench), driver
`otrex/benches/bias.py`, tests `tests/test_bias.py`.

## What it does

| port | feeds | how |
|---|---|---|
| `vbl` | LNA input-device base (through the LNA's own 5.2 kΩ) | replica 2 × npn13G2 Nx=1 (1:20 of 4 × Nx=10) at I_ref = 4 PTAT + 4 CTAT units ≈ 196 µA, NMOS follower |
| `vcas` | LNA cascode base, and the NMOS cascodes inside the cell | V_BE + resistive divider from vdd (V_CE1 ≈ 0.4 VDD) |
| `vbm` | mixer RF-pair bases | replica npn13G2 Nx=1 with emitter rppd, 2 PTAT + 1 CTAT units, follower |
| `vref` | LO-buffer regulator | V_BE-multiplier bandgap, 1.19–1.21 V over every corner run |

PTAT core: Q1 4 × Nx=1 against Q2 8 × Nx=4 with R1 (I_P = V_T ln 8 / R1 ≈ 20 µA); CTAT current V_BE/R_C ≈ 29 µA
from a local loop; every mirror is the same PMOS unit (w=80 µm, l=4 µm, ng=8), so ratios are unit counts.
Start-up senses the core current (not a node voltage) and injects into the Q1 diode until the core conducts.

The LNA current's temperature law is the sum of the PTAT and CTAT shares: +9 % from −40 to 125 °C. The LNA's gain
falls with temperature as f_T falls; the remainder is compensated in the LNA's load (blocks/lna/README.md), so that
the drift row (≤ 10 %) and the LNA gain-change row (≤ 2 dB) hold together.

## Measured (`make corners-short`; build/results/bias.json, reports/spec.md)

- Drift of the LNA current over 1.6–2.0 V × −40/27/125 °C at typical process: 4.5 % (limit 10 %). Start-up and
  current pass at all 34 corners of the long set as well. Within the wcs
  and bcs process corners the same grid gives 4.8 % and 4.6 % about their own centre; the process itself moves the
  current −13 % (wcs) / +16 % (bcs): rppd sets both current shares, so the cell follows the sheet resistance. The
  LNA rows are measured on this cell at every corner and hold (lna.idd at bcs, 2.0 V, 125 °C: 4.77 mA of 5).
- Start-up: slow (1 ms) and fast (10 ns) supply ramps and a forced zero-current state with the supply up reach the
  DC point within 0.3 % at all seven short corners. Where ngspice stops with "timestep too small" on a VBIC
  self-heating node during the large-signal start, the run is repeated with self-heating off, then with gear
  integration (the attempt used is recorded per corner in the results).
- Supply current 0.50–0.68 mA (limit 1 mA). vref 1.190–1.211 V.
- Monte Carlo (kit `*_mismatch` sections, seeds 1…20 in CI): LNA current σ ≈ 7 %, 90 % of runs within ±10 % of
  nominal; vref σ ≈ 14 mV. The spread is set by the V_BE mismatch between the 2-instance replica and the input
  device (the kit's HBT mismatch is a per-instance sigma, not scaled with Nx). The long form (200 runs) is in
  `reports/montecarlo.md`.

## Planted faults (tests/test_bias.py)

- Start-up circuit removed: the forced zero state stays at zero — startup = 0.
- One PMOS unit doubled (a CTAT unit of the LNA replica, the core mirror output, the CTAT mirror diode): the LNA
  current leaves ±10 % of the design value. A doubled PTAT unit of the replica gives +9.6 %: the detection limit.
