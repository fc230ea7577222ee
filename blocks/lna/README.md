# otrex_lna — cascode npn13G2 LNA, 5.2–5.8 GHz

Netlist `lna.spice` (one subcircuit, kit devices and our spiral models only), bench deck `tb_lna.spice` with the
real bias cell (`blocks/bias`), bench driver `blocks/lna/bench.py`, tests `tests/test_lna.py`.

## Topology and sizing

After the thesis' cascode LNA (shared/seeds/000_6bebed5b41f6d95b.txt, Fig. 3-1, sec. 3.3.1; lines 363–368).

- Q1: 4 × npn13G2 Nx=10 (40 emitters) at I_C ≈ 3.9 mA, J_C ≈ 1.55 mA/µm² — `reports/sizing.md`.
- C_x (added base–emitter MIM, thesis sec. 3.3.3) moves Y_opt so that R_opt = 50 Ω; L_e (eq. 3.5, line 453) and
  L_g (eq. 3.6, line 460) from `make sizing`, bench-tuned on the ideal-L input stage.
- L_G, L_E, L_D: octagonal TopMetal2 spirals (`make spirals`); L_D = 3.46 nH comes from
  `inductors.json` (reason inside), replacing the sizing first cut.
- Output: L_D to vdd with a shunt (rppd + rsil, ~360 Ω) that sets the tank resistance, series C_o1 to rfout (an
  L-match to 50 Ω) and R_o, a ~220 Ω rppd from rfout to vss: the de-Q is split between the tank and the port so
  that S22 holds over the MIM corner and after layout (section "Output match with R_o").
- DC blocks (cap_cmim 4.9 pF in, C_o1 out), cascode base bypass 3.3 pF, 10 pF on vdd; base feed 5.2 kΩ rppd from
  the bias cell's replica (`vbl`), cascode base from `vcas` through 1.1 kΩ.
- C_x, C_o1, the tank shunt and R_o were re-centred with Nelder-Mead jointly on the schematic and on the extracted
  layout at the seven short corners (spirals fixed, locked in `inductors.json`).

## Bias in the bench

The bench drives the LNA from the real bias cell `otrex_bias` on its own supply source VDDB (same voltage), with
the mixer's RF pair on `vbm` (`blocks/bias/tb_load_vbm.spice`) as in the chain. `lna.idd` is the LNA's own supply
current plus the bias cell's branches that serve the LNA alone (the replica's eight PMOS units and follower, the
cascode reference XRT/XRA), read from the kit models' operating-point outputs; the shared core is the bias cell's
own row. The operating point of LNA plus bias cell is started from the bias cell's own solution (`.nodeset`,
`otrex.benches.bias.nodeset`): without it, ngspice's search fails at 2.0 V / 125 °C.

## Output shunt and gain change over temperature

With the real bias cell (LNA current +9 % from −40 to 125 °C) and a plain rppd shunt, S21 at 5.5 GHz fell 2.1 dB
from −40 to 125 °C (1.8 V): f_T drops from ≈ 350 to ≈ 294 GHz and the inductively degenerated stage's
transconductance follows ω_T. The shunt is now rppd (flat) in series with 12 squares of rsil (≈ +0.3 %/K): the tank
resistance rises with temperature and the gain change over supply and temperature is 1.7 dB (limit 2 dB).
Measured with `otrex.benches.lna.sp_run` at typ 1.8 V, −40 and 125 °C: plain rppd 2.08 dB, 7 squares
of rsil 1.76 dB, 12 squares 1.52 dB; S22 moved by < 1 dB.

## Measurements (`make corners`, schematic, 34 corners of the long set) — see build/results/lna.json

Two-tone IIP3: see "Two-tone IIP3 at the channel spacing" below (issue 14). The IIP3 figures elsewhere in this file
that predate it were measured with the old plan - tones 5.45/5.55 GHz (100 MHz apart), 20 ns of settling, one 20 ns
window, the dB average of the two IM3 products - and read 1-5 dB better than the bench now does. At −30 dBm per
tone the kit flags the cascode at V_CE = 1.68 V (bcs, 2.0 V, −40 °C): the LNA's large-signal limit at 2.0 V is the
npn13G2 V_CE rating, not compression.

NF is taken from `.sp` (donoise) and cross-checked with `.noise` (noiseless 50 Ω load, KIT_NOTES): they agree to
< 0.01 dB at every corner; the bench fails if they differ by > 0.1 dB. Both are referred to T0 = 290 K by the same
conversion before they are compared (next section).

### Independent check (issue 31; `otrex/lnacheck.py`, `blocks/lna/tb_lna_check.spice`)

Every per-corner row and gain_change is simulated again by the sign-off's `lnacheck` step (README, "Sign-off in
CI") and compared with lna.json and lna_pex.json. Measured (`python -m otrex.lnacheck` on
`python -m otrex.benches --corners signoff --short --only lna` and `--only lna_pex`, 2026-12-17): 82 of 82 agree.
On the bench's own points every row agrees within 1e-6 (dB, relative or mA), S12 within 3e-4 dB. The check's
dense grid reads no band row worse than the bench's 13 points at any corner (each worst lies on a band edge); K is
up to 0.5 % lower between the bench's stability points on the schematic (24.18 against 24.30 at typical). After
extraction K and mu have a narrow dip near 2.3 GHz (the input's negative resistance): between the bench's points the
check reads K −1.90 at typical (−1.58 on them) and mu −1.60 at bcs 2.0 V −40 °C (−1.57); both rows fail either way
and stand on the not-yet-met list. The check's worst over 5.2-5.8 GHz against the outside bench of case
c-lna-band-worst (S11 worst, gain min, S22 worst): within 0.07 dB at all seven sign-off corners. Cost: 69 CPU-s,
40 s on 2 cores with no deck cached (7 schematic and 3 extracted corners, 18 spot decks of gain_change).

### NF referred to T0 = 290 K (issue 14)

ngspice's `.sp` NF and `.noise` take the source noise at the circuit temperature; the brief's NF is the standard
one, with the source at T0 = 290 K. Every NF of the bench is now referred to 290 K by `otrex.noise.nf_to_t0`:
F₂₉₀ = 1 + (F_T − 1)·T/290 (T in K) - `sp_run`'s `nf`, `nf_band`, `nf_f0`, `nfmin_f0`, `noise_run` (input noise
against 4kTR_s at the circuit temperature, then the same conversion), the Monte Carlo NF samples, and so everything
built on them (planted faults, re-centring margins, the devices-only proof, which compares two 290 K figures).
ngspice's own figures stay in the results as `*_circuit_t`. Pinned by `tests/test_noise.py`: a 50 Ω series resistor
through `.sp` and `.noise` at −40 / 27 / 125 °C reads 3.0103 dB in ngspice and 2.562 / 3.086 / 3.753 dB =
10 log10(1 + T/290) after the conversion. Above 16.85 °C the figure rises, below it falls.

Measured (`python -m otrex.benches --corners signoff --only lna` and `--only lna_pex`, this branch; NF in dB, maximum
over 5.2–5.8 GHz, circuit temperature → **referred to 290 K**; NF at 5.5 GHz by `.sp` and `.noise` at 290 K agree
to < 0.001 dB at every corner):

| corner | schematic | schematic NFmin at 5.5 GHz (290 K) | extracted (`lna.nf` row, limit 3.0) |
|---|---|---|---|
| typ (1.8 V, 27 °C) | 1.232 → **1.269** | 1.137 | 1.395 → **1.437** |
| wcs 1.6 V 125 °C | 1.498 → **1.947** | 1.774 | 1.720 → **2.219** |
| wcs 2.0 V −40 °C | 1.295 → **1.070** | 0.954 | - |
| bcs 1.6 V 125 °C | 1.202 → **1.577** | 1.422 | - |
| bcs 2.0 V −40 °C | 1.088 → **0.895** | 0.784 | 1.229 → **1.014** |
| typ 2.0 V 125 °C | 1.306 → **1.708** | 1.553 | - |
| bcs 2.0 V 125 °C | 1.193 → **1.566** | 1.410 | - |

The extracted LNA is run at its sign-off corners (typical and the two extremes, spec/corners.toml `[signoff]`). The
worst extracted NF is 2.22 dB at wcs 1.6 V 125 °C: `lna.nf` still passes (margin 0.78 dB against 3.0 dB; it was
1.28 dB), no row was added to the not-yet-met list. At the hot corners the NF margin is what the 290 K reference
takes: +0.45 dB (schematic) / +0.50 dB (extracted) at 125 °C, +0.04 dB at 27 °C, −0.2 dB at −40 °C.
**The NF figures elsewhere in this README and in the committed `reports/spec.md`, `reports/faults.md` and
`reports/montecarlo.md` predate the 290 K reference** (circuit temperature); they are regenerated with the next
long runs (`make spec-report`, `make faults`, `make mc`).

Gain change over supply and temperature (typical process, 1.6/1.8/2.0 V × −40/27/125 °C): **1.94 dB** on the real
bias cell (limit 2 dB; 1.68 dB before R_o). Every LNA row passes at the 34 corners of the long set (reports/spec.md);
thinnest after the gain change: lna.idd 4.77 mA of 5 at bcs/2.0 V/125 °C, S11 −10.63 dB at bcs/2.0 V/−40 °C,
S22 −10.88 dB at wcs/2.0 V/125 °C; gain ≥ 17.16 dB, NF ≤ 1.50 dB, IIP3 ≥ −4.75 dBm, mu ≥ 1.57.
Measured, not applied: more of the tank shunt in rsil restores the gain-change margin (schematic, typical: rsil
36 µm with the rppd 2.24 µm: 1.83 dB; 48 µm / 1.92 µm: 1.71 dB; S22 within 0.3 dB) - a longer XRSL than the
floorplan holds now, so it needs a re-placement and a new extraction. A second lever, measured the same way and not applied: R_o in rsil
(2 x 62 µm, same resistance at 27 °C) - gain change 1.47 dB, but S22 at wcs/1.6 V/125 °C −10.9 → −10.1 dB on the
schematic (R_o rises with temperature), which the extraction's ~0.3 dB would take past −10: it needs a re-centring
with R_o partly in rsil (`make recentre`) and a new layout.

## Two-tone IIP3 at the channel spacing (issue 14; `blocks/lna/bench.py`, `tests/test_iip3.py`)

**Condition** (spec/spec.toml, row lna.iip3 - the one source the bench reads): two equal tones at f_ghz ∓ spacing/2
about 5.5 GHz, available power per tone from 50 Ω, a 50 Ω load. Sign-off form (CI, `make signoff`, every
run but `--corners long`): **20 MHz**, the 802.11a channel spacing, at −45 and −35 dBm per tone (one 3:1 slope over
10 dB). Datasheet form (`--corners long`: `make corners`, `make pex-long`; and `make faults`): **the worst of 10, 20,
40 and 100 MHz** at −45/−40/−35 dBm (two slopes). Why two powers in CI: the real bias cell is ~88 % of each two-tone
deck's time (typical, 20 ns: 7.2 s with it, 0.85 s with the LNA alone) and it stays in the bench - its output
impedance at the difference frequency is part of Q1's base network - so the count of decks is the lever.

**Why the spacing matters.** Q1's base sits between the input DC block (XCIN 4.9 pF, in series with the 50 Ω source)
and the 5.2 kΩ base feed XRB in parallel with Q1's own input: at the tones' difference frequency it is a high
impedance (|Z_b| 1.6-2.5 kΩ at 10 MHz, 0.26-0.33 kΩ at 100 MHz). The second-order current at the difference
frequency develops a base voltage there that mixes with the tones into IM3, so IIP3 falls 0.4-2.3 dB per halving
of the spacing below 40 MHz. Issue 14 measured the lever: a 100× DC block brought wcs 1.6 V 125 °C at 40 MHz from
−5.3 to −3.8 dBm; the cascode base bypass does not act on it.

**Method** (per corner):
1. *Input time constant*: a 1 A AC current into Q1's base (`xlna.b`; the extracted netlist keeps the node name `B`)
   with the tones off and the bench's 50 Ω source and load in place gives Z_b(f), 0.1 MHz-1 GHz; its dominant pole
   f_p is where Z_b's phase passes −45°, τ = 1/(2π f_p): 11.6-18.1 ns at the sign-off corners (schematic),
   12.4-19.0 ns (extracted). A probe at a node the netlist does not have finds no pole and stops the bench.
2. *Settling*: N_TAU = 6 time constants before the window (70-114 ns): e^−6 = 0.25 % of the start-up step of the
   base is left, ≤ 0.02 dB were all of it in the IM3 product. Measured (wcs 1.6 V 125 °C, 20 MHz, lower product,
   against 9.7 τ): 1.7 τ (the old bench's 20 ns) −0.08 dB, 4.1 τ +0.02 dB, 6.9 τ −0.002 dB.
3. *Coherent window*: one period of the tones' common grid (gcd of f1 and f2): 200 / 100 / 25 / 20 ns for
   10 / 20 / 40 / 100 MHz; every tone and IM3 product on its own FFT bin, no other product of order ≤ 3 on an IM3
   bin (tested). Samples at the solver's step, 5 ps (ngspice tmax; trtol 1000 keeps the truncation-error control
   from cutting it, so the step does not follow the two-tone envelope), `linearize`, FFT.
4. *Numerics* (measured at wcs 1.6 V 125 °C, 20 MHz; lower / upper product, dBm): the trapezoidal rule at a fixed
   step answers as the circuit would at a frequency (ωh)²/12 higher - step 10 ps −7.82 / −6.19, 7.5 ps −7.85 / −6.27,
   **5 ps −7.87 / −6.30**, 2.5 ps −7.87 / −6.34. Newton tolerances reltol 1e-4, vntol 10 nV, abstol 1 fA: the IM3
   product at −45 dBm per tone is ~2.5 µV at rfout, and with ngspice's defaults (vntol 1 µV) that point read 0.23 dB
   high against −40/−35 dBm; now the three points agree within 0.02-0.08 dB (0.16 dB at bcs 2.0 V −40 °C,
   where the IM3 slope between −40 and −35 dBm is 3.05: higher-order growth, not numerics).
5. *Products*: the lower product 2f1−f2 referred to f1, the upper 2f2−f1 to f2, each IIP3 the mean over the form's
   powers of P_in + (P_tone − P_IM3)/2, both reported; **the worse (lower IIP3) is the figure** (they differ by
   0.1-9 dB here), and the 1:1 (0.9-1.1) / 3:1 (2.7-3.3) slope check runs on it - off the lines the bench stops (a
   planted fault reports NaN, which fails). Datasheet form: the worst spacing.

**Check of the instrument** (`tests/test_iip3.py`): the same code on a known cubic behind an RC input like the LNA's
(`tests/cases/cubic_two_tone.spice`, a behavioural source i = g1 v + g2 v² + g3 v³): both products within 0.002 dB of
the closed form, τ within 2 % of C(R_T + 50 Ω), |Z| at 20 MHz within 1 %; cubics whose closed-form reading is
0.05 dB inside / past −8 dBm pass / fail the spec check (a gate of reports/gates.md).

**Measured, schematic, sign-off corners** (IIP3 of the lower / upper product in dBm; bold: the figure of the form).
Datasheet form, three powers per spacing: `make corners` on commit dc4ea42 (the design and spiral model of this
README; its long-set run, corners named by process, supply and temperature). The sign-off form's two powers
read the 20 MHz figure within 0.009 dB of the three at all seven sign-off corners (measured on the same commit:
typ −7.292 against −7.298 dBm, wcs 1.6 V 125 °C −7.880 / −7.886, bcs 2.0 V −40 °C −5.901 / −5.906). Over the 34
corners of the long set the datasheet form fails at 12 of the 27 process × supply × temperature points (every wcs
point; typ at 1.6 V 27/125 °C and 1.8 V 27 °C), always at 10 MHz, worst **−9.24 dBm at wcs 1.6 V 27 °C** - on the
not-yet-met list. Every other LNA row passes at all 34 corners on the schematic (gain change apart):

| corner | τ (ns) | \|Z_b\| at 10 / 20 / 40 / 100 MHz (Ω) | 10 MHz | 20 MHz (sign-off) | 40 MHz | 100 MHz | datasheet (worst) |
|---|---|---|---|---|---|---|---|
| typ | 15.7 | 2074 / 1309 / 712 / 295 | −8.07 / −6.45 | **−7.30** / −5.34 | −6.48 / −5.03 | −5.85 / −5.17 | **−8.07** (fails) |
| wcs 1.6 V 125 °C | 11.8 | 1607 / 1104 / 629 / 265 | −8.89 / −7.79 | **−7.89** / −5.93 | −6.50 / −3.77 | −5.08 / −3.17 | **−8.89** (fails) |
| wcs 2.0 V −40 °C | 18.2 | 2006 / 1216 / 650 / 268 | −8.72 / −7.33 | **−7.25** / −4.91 | −5.65 / −3.11 | −4.21 / −3.20 | **−8.72** (fails) |
| bcs 1.6 V 125 °C | 14.3 | 2223 / 1442 / 795 / 329 | −7.12 / −3.82 | **−7.00** / −4.38 | −6.64 / −5.15 | −6.31 / −5.56 | **−7.12** |
| bcs 2.0 V −40 °C | 17.5 | 2436 / 1491 / 799 / 329 | −5.91 / −3.77 | **−5.91** / −4.83 | −5.53 / −5.13 | −5.20 / −5.15 | **−5.91** |
| typ 2.0 V 125 °C | 13.6 | 1932 / 1272 / 708 / 295 | −7.84 / −6.76 | **−7.06** / −5.61 | −6.20 / −4.94 | −5.58 / −4.85 | **−7.84** |
| bcs 2.0 V 125 °C | 14.3 | 2229 / 1444 / 796 / 330 | −6.71 / −4.84 | **−6.56** / −5.00 | −6.23 / −5.28 | −5.97 / −5.41 | **−6.71** |

The old bench (100 MHz, 20 ns, the dB average) read −4.00 / −3.85 / −1.23 / −4.75 / −1.97 / −4.36 / −4.40 dBm at
these corners.

**Measured, extracted** (`make layout`, `--corners signoff --only lna_pex`: typical and the two extremes):

| corner | τ (ns) | \|Z_b\| at 10 / 20 / 40 / 100 MHz (Ω) | 10 MHz | 20 MHz (sign-off) | 40 MHz | 100 MHz | datasheet (worst) |
|---|---|---|---|---|---|---|---|
| typ | 16.9 | 2070 / 1279 / 689 / 285 | −8.46 / −4.87 | **−7.51** / −1.35 | −6.40 / −2.72 | −5.36 / −4.40 | **−8.46** (fails) |
| wcs 1.6 V 125 °C | 12.4 | 1601 / 1084 / 612 / 257 | −8.80 / −6.66 | **−7.92** / −3.45 | −6.62 / +2.07 | −5.15 / −2.09 | **−8.80** (fails) |
| bcs 2.0 V −40 °C | 19.0 | 2413 / 1445 / 767 / 315 | −7.75 / −5.03 | **−7.05** / −5.09 | −6.44 / −5.78 | −5.98 / −6.32 | **−7.75** |

The sign-off form passes at every sign-off corner, thinnest on the extracted netlist at wcs 1.6 V 125 °C (0.08 dB)
and on the schematic there (0.13 dB). The datasheet form fails at 10 MHz at the four corners marked: they stand on
spec/not_yet_met.toml (long-set names wcs_1.6V_125C, wcs_2.0V_-40C; extracted typ_1.8V_27C, wcs_1.6V_125C) with
the base impedance as the lever; the re-design is issue 19. The other long-set corners have not been run in the
datasheet form yet (`make corners`, `make pex-long`). No limit was moved.

**Time** (2 cores, `taskset -c 6,7`, on the shared machine): the LNA sign-off bench (schematic, 7 corners) 2 min 04 s
→ **11 min 33 s** (801 CPU-s; the 21 two-tone decks of 34-42 k steps are ~85 % of it); the extracted LNA
(`--only lna_pex`: extraction, devices-only proof, 3 corners, gain change) **8 min 59 s** (611 CPU-s; the proof no
longer runs the two-tone decks, it compares no IIP3). The datasheet form costs 4-10 min per corner (the 10 MHz
window is 200 ns).

## Planted faults (otrex/faults.py, tests/test_lna.py, `make faults` -> reports/faults.md)

Both faults are run through the same bench and spec check as the design at all 34 corners of the long set.

Measured on the design with R_o (reports/faults.md):
- L_e cut by one turn: L_E is a one-turn spiral, so one turn less is no coil — the emitter is tied to ground: S11
  fails at 34/34 corners (−3.07 dB at typ). Without degeneration IIP3 also fails at 17 corners (8 measured below
  −8 dBm, worst −8.87 dBm; 9 unmeasurable: the two-tone points leave the 3:1 line, or - at bcs/2.0 V/−40 °C - the
  −35 dBm drive takes Q2 to V_CE 1.603 V, past the kit's 1.6 V; the spec check fails those).
- Input device halved (2 × Nx=10), on the real bias cell: the replica sets V_BE, so the current drops (lna.idd
  4.09 → 2.86 mA at typ). S11 fails at 34/34 corners (−5.28 dB at typ). NF and IIP3 get worse but stay inside
  their limits where they can be measured: NF ≤ 1.62 dB (design 1.50), IIP3 worst −7.58 dBm at bcs/1.6 V/27 °C
  (design −4.31 there; the corner tests/test_lna.py checks); IIP3 fails only at 4 wcs −40 °C corners where the
  points leave the 3:1 line (unmeasurable, not a measured IIP3 below −8 dBm). Issue 4 expected NF and IIP3 to fail:
  this design's margins are wider than the fault (with the L-match-only design IIP3 did fail at 5 bcs corners,
  worst −8.37 dBm; R_o's design has ~0.8 dB more IIP3 there). No limit was moved to make this fault fail.

## Layout (`make layout`; `blocks/lna/layout.py`, `otrex/layout/`)

Generated by KLayout Python (kit PCells from `SG13_dev`, our spirals from `otrex/spiral/geometry.py`) into
`build/layout/lna/otrex_lna.gds`; the LVS schematic `otrex_lna.cdl` is written by `otrex/layout/cdl.py` from
`lna.spice` (spirals as the kit's `inductor` device inside `.SUBCKT L_G/L_E/L_D` with the drawn w, s, d, nr_r).
Picture: `reports/lna_layout.png`.

- **Cell:** 853.3 um x 491.1 um = **0.419 mm2** (bounding box of the LNA alone, in `verdict.json`; the spec row
  tile.area is for the whole front end). Larger than the first floorplan (0.376 mm2): the coils now sit side by
  side around the transistors and XCDD has its own band under L_D.
- **Floorplan (reworked after extraction):** three columns with guard rings 2 um apart: L_G (leads right), L_E
  (leads left), L_D (leads left). Q1 (4 x npn13G2 Nx=10, stacked, emitter plate Metal3..TopMetal2) sits *between
  the two coils' leads*, in the clear band between L_E's coil and its guard ring: **L_G lead -> Q1 base bar 56 um**
  (straight TopMetal2 across both rings), **Q1 emitter plate -> L_E lead 7 um**. Coil edges >= 84 um apart, every
  guard ring kept. Q2 sits in L_D's clear band at its c2 lead (**c2 wire ~5 um**: c2 is the tank node, its wire C
  detunes L_D); the long line is **c1** (~265 um TopMetal2, 12-30 um wide), the low-impedance cascode node. g1 runs
  down L_G's clear band to XCIN under L_E (~170 um, in series with L_G).
- **vss:** L_E's ground lead goes straight up on its own TopMetal2 + TopMetal1 strap (26 um wide, ~150 um, via
  arrays) to the **vss pin on the top edge**; a second strap between the coils (over and tied to both guard rings)
  brings a bottom TopMetal1/TopMetal2 band up (XCBC and XCDD bottom plates on Metal5 -> TopVia1 arrays, L_D ring),
  and meets the first only at the pin, so no other return current shares L_E's path. Extracted
  **R(L_E ground lead -> vss pin) = 0.063 ohm** (was 16.4 ohm).
- **R_o (XRO):** a 2 x 1.32 um rppd beside the rfout line just above the bottom vss band: its lower end goes into
  the band (Metal1 -> TopMetal1), its upper end onto the rfout line (Metal1 -> TopMetal2).
- **Pins:** vss (TopMetal2) top edge; rfin (input side, left of the cell's middle), rfout, vdd (TopMetal2), vbl,
  vcas (Metal3) on the bottom edge.
- **Guard rings:** every spiral has its own (Q1 and XCX sit in L_E's, Q2 in L_D's, XRB in L_G's). The LNA's own
  ring (the core ring: 0.62 um p+ Activ + pSD + Metal1 with a Cont row, as the coil rings) joins the three coil
  rings into one vss ring structure: its bottom side runs along the cell's bottom edge (under the vss band and the
  pins, which leave on Metal3/TopMetal2), its sides come down from L_G's and L_D's rings, and two bridges close the
  2 um gaps L_G|L_E and L_E|L_D at L_E's bottom side. Every other device (XCIN, XCBC, XRC, XRSL/XRSH, XCO, XCDD,
  XRO) sits in its hole; it lies inside the old outline, so the cell did not grow. Why: substrate current from the
  mixer and the LO buffer beside the LNA, and the coils' own displacement current into the substrate, is collected
  at vss before it reaches the input (g1, b, e) and tank (c2) nodes. `RINGS` in `layout.py` states this; the
  verdict checks it (`otrex.spiral.verify.check_guard_rings`: every IND marker and every device of `otrex_lna` in a
  closed ring with contacts within 5 um of every point, each HBT's ring within 20 um of it): **19 items, 0
  flagged**. Planted: L_E's ring deleted (L_E, Q1 and the core devices flagged), a 4 um gap in the core ring, a
  core-ring side without contacts - each fails the verdict with exit 1 (`--only rings`, seconds). Extracted at
  typical without / with the core ring (its Metal1 under the pins and the vss band adds 61 fF of wire C, to vss):
  gain 17.771 / 17.771 dB, NF 1.395 / 1.395 dB, S11 -12.414 / -12.411 dB, S22 -13.539 / -13.538 dB, IIP3 -4.94 /
  -4.94 dBm, gain change 1.949 / 1.949 dB; the devices-only proof equals the schematic.
- **Verdict (kit decks, run here):** DRC main + extra + antenna rules, no density: **0 items**; LVS (deep): **match**;
  TM2.bR (5 um beside > 5 um wide TopMetal2 over > 50 um; the kit deck's version never fires because it measures
  TopMetal2 against its own overlapping wide part) checked by `otrex.layout.tm2_wide_space`: **0**.
- **Extracted (`otrex.benches.lna_pex`, typical; devices-only proof equals the schematic), schematic / old layout /
  this layout with wire R + C + L / this layout with the wire L taken out of the netlist (RC only):**

  | row | schematic | old layout | this layout | this, RC only |
  |---|---|---|---|---|
  | gain (dB) | 19.04 | 10.26 | 17.58 | 17.83 |
  | NF (dB) | 1.23 | 2.32 | 1.38 | 1.33 |
  | S11 (dB) | -15.66 | -5.84 | -13.10 | -13.10 |
  | S22 (dB) | -14.64 | -7.60 | -10.43 | -11.31 |
  | idd (mA) | 4.09 | 2.26 | 4.03 | 4.03 |
  | IIP3 (dBm) | -4.27 | -6.66 | -4.50 | - |

  All spec rows are met after extraction, S22 only just (-10.4 dB against <= -10). Not yet within 1 dB of the
  schematic: S22, S11, gain. Found by taking one parasitic out of the extracted netlist at a time: S22 is set by
  ~20 fF of wire and via-stack C on c2 (without it, RC only: -14.5 dB) and the ~0.1 nH each of the vdd and rfout
  lines; S11 and gain by many small C on b, e, c1 and rfin and by the c1 line inductance (~0.2 nH) and the ~0.09 nH
  of the L_E ground strap, which adds to L_E. Next steps: a shorter c1 (L_D nearer Q1) and fewer via stacks on c2.
- **Written deviations:** XCDD (80 x 80 um = 6400 um2) is above the kit's maximum single-MIM area (MIM.g,
  5625 um2, checked by the deck), so it is drawn as two 40 x 80 um cap_cmim in parallel, and the CDL writer applies
  the same split (`pcells.cmim_parts`). The kit's LVS orders inductor terminals by position (lowest x, then y), so
  each spiral is turned to put lead A (pin a) first. Q1 and Q2 stand inside guard rings (L_E's, L_D's clear band,
  >= 13 um from the coil metal): the spiral models were fitted without them. Each spiral lead gets a TopMetal1 +
  TopVia2 patch up to its IND edge, so the spiral's own underpass stub outside the marker is not a loose piece.
- **Run:** `make layout` (all: GDS, CDL, PNG, DRC, TM2.bR, LVS, guard rings, `build/layout/lna/verdict.json`, exits
  non-zero on any DRC item, LVS mismatch, missing or open ring, or missing report), `make drc`, `make lvs`
  (`python -m otrex.flow layout lna --only rings`: the ring check alone). Tests: `tests/test_layout_lna.py` (real
  cell clean, RF route limits met; planted Q1A base open, b-e short and XCX drawn 2 um smaller each way
  (`xcx_w`: LVS `CX: MatchWithWarning`) fail LVS; a 1 um TopMetal2 gap fails DRC
  with TM2.b; a 6 um line 3 um from rfin over 60 um fails the own TM2.bR check).

## Output match with R_o (2026-12-16; the design in force)

The L-match alone (tank shunt ~290 ohm, series C_o1) left S22 resting on one resonance: it moves +-5 % with the MIM
corner (cornerCAP C x 0.9/1.1), and the layout moved it ~8 % down (19 fF of c2 wire C, 0.18 nH rfout and 0.1 nH
vdd line): extracted S22 failed at every wcs corner and no component values met both the schematic and the
extraction (study below). The output now splits the de-Q between the tank and the port: the tank shunt is larger
(rppd 2 x 2.56 um + 12 squares rsil, ~360 ohm) and **R_o**, an rppd of ~220 ohm (2 x 1.32 um) from rfout to vss,
gives the port a real part near 50 ohm also off the tank's resonance. rfout carries no DC (C_o1), so R_o draws no
current; its noise enters after the gain.

- Why (a first-order model, `blocks/lna/output_match_model.py`: a study in Python, no kit device): current source into
  L_D (Q 11) || shunt || 40 fF, series C_o1, 50-ohm port; worst S22 over 5.2-5.8 GHz and C x 0.9/1.0/1.1, L_D fixed
  at 3.46 nH. At equal output power (17.0 dB in its units) the best L-match reaches -12.8 dB, the L-match with a
  port shunt -16.7 dB (shunt ~380 ohm, C_o1 ~270 fF, R_o ~220 ohm).
- Sizing (measured, ngspice, the real bench with the bias cell): C_x, C_o1, the tank-shunt length and R_o by
  Nelder-Mead, maximising the smallest margin of S11, S22 (<= -10 dB) and gain (>= 15 dB) over the seven short
  corners on the schematic and on the extracted netlist together (~50 evaluations, extraction held fixed, sizes
  then drawn and the layout extracted again; the tool: `make recentre`, `otrex/recentre.py`). Result: C_x 6.1 um (was 7.45), C_o1 13.9 um (13.6), shunt rppd l
  2.56 um (1.2), R_o 2 x 1.32 um.
- Extracted, seven short corners (`make pex`): every LNA row passes - S11 <= -10.12 dB (bcs/2.0 V/125 C), S22
  <= -10.63 dB (wcs/1.6 V/125 C; was -8.43), gain >= 15.26 dB (wcs/1.6 V/125 C), NF <= 1.72 dB, idd <= 4.70 mA,
  IIP3 >= -6.18 dBm, mu_min >= 1.56 (was 1.0000 at 0.1 GHz: R_o makes the output port lossy there), K >= 4.7.
  Schematic, the same corners: S11 <= -10.63, S22 <= -10.90 dB, gain >= 17.16 dB, NF <= 1.50 dB.
- Other figures: gain at typ 19.04 -> 19.63 dB (schematic), 17.58 -> 17.77 dB (extracted); NF at typ unchanged
  (1.23 dB schematic); chain conversion gain (R_o also loads the mixer's RF input) worst 24.0 -> 23.0 dB; gain
  change over supply and temperature 1.68 -> 1.94 dB (limit 2.0: the shunt's rsil now carries a smaller part of the
  tank resistance, so its temperature compensation is weaker - the thinnest LNA margin).
- The margins are thin: S11 0.12 dB, gain 0.26 dB, S22 0.63 dB after extraction at the worst short corners. The
  S11 window is now the limit (wcs hot: real part low; bcs: input resonance high).

## Spiral model of issue 14: temperature, RC corners, fringe and substrate C, R(f) (measured 2026-12-16)

The spiral model (`otrex/spiral/model.py`, validated against hand values in reports/spirals.md) now carries the
TopMetal2/TopMetal1 TC1 (tc1 on its R-L ladder: R x1.37 at 125 C, x0.75 at -40 C), R(f) from DC to 20 GHz (skin and
crowding), the ITF stack (11.23 um), the fringe and turn-to-turn capacitance and a capacitive substrate; each process
corner includes the model of its RC pair (spec/corners.toml: wcs - R max, C max; bcs - R min, C min), and the
extracted wires take the same levels and TCs (`otrex/pex.py`). The locked geometries are unchanged and still give
their targets (L at DC = Greenhouse, the lock's 2 %); what moved is the coils' behaviour in band:

| coil | L_eff(5.5 GHz) nH former -> new | SRF GHz former -> new | Q(5.5 GHz) typ 27 C | Q(5.5 GHz) rmax_cmax 125 C | Q(1 GHz) former -> new |
|---|---|---|---|---|---|
| L_G | 2.109 -> 2.207 | 80 -> 19.2 | 14.2 -> 16.0 | 11.2 | 4.4 -> 6.5 |
| L_E | 0.152 -> 0.147 | > 100 -> > 100 | 9.5 -> 10.5 | 6.7 | 1.7 -> 2.6 |
| L_D | 3.546 -> 3.782 | 54 -> 16.9 | 11.3 -> 13.0 | 9.1 | 3.8 -> 5.7 |

(The former model's Q did not move with temperature or corner: 14.2 / 9.5 / 11.3 everywhere.)

LNA at the sign-off corners, before (former model, `b30671f`) -> after; `python -m otrex.benches --corners signoff
--only lna` (schematic) and `--only lna_pex` after `python -m otrex.flow layout lna --only layout` (extracted). NF at the
circuit temperature (the 290 K reference is another part of issue 14).

| netlist | corner | gain dB (>= 15) | NF dB | S11 dB (<= -10) | S22 dB (<= -10) | IIP3 dBm | idd mA |
|---|---|---|---|---|---|---|---|
| schematic | typ | 19.63 -> 19.79 | 1.23 -> 1.10 | -14.00 -> -13.55 | -14.06 -> -12.89 | -4.00 -> -5.57 | 4.09 -> 4.15 |
| schematic | wcs 1.6 V 125 C | 17.16 -> 16.53 | 1.50 -> 1.56 | -13.33 -> -12.81 | -10.90 -> -10.65 | -3.85 -> -4.10 | 3.91 -> 3.90 |
| schematic | wcs 2.0 V -40 C | 19.50 -> 19.46 | 1.30 -> 1.20 | -17.55 -> -16.70 | -11.76 -> -10.97 | -1.23 -> -3.89 | 3.64 -> 3.68 |
| schematic | bcs 1.6 V 125 C | 19.53 -> 19.95 | 1.20 -> 1.02 | -11.08 -> -10.60 | -16.75 -> -15.86 | -4.75 -> -5.97 | 4.68 -> 4.76 |
| schematic | bcs 2.0 V -40 C | 21.21 -> 22.07 | 1.09 -> 0.83 | -10.63 -> -10.87 | -17.72 -> -17.08 | -1.97 -> -5.46 | 4.31 -> 4.51 |
| schematic | typ 2.0 V 125 C | 18.67 -> 18.54 | 1.31 -> 1.24 | -12.85 -> -12.28 | -13.32 -> -12.54 | -4.36 -> -5.20 | 4.34 -> 4.36 |
| schematic | bcs 2.0 V 125 C | 19.67 -> 20.10 | 1.19 -> 1.01 | -10.69 -> -10.28 | -16.58 -> -15.84 | -4.41 -> -5.71 | 4.77 -> 4.85 |
| extracted | typ | 17.77 -> 17.80 | 1.40 -> 1.28 | -12.41 -> -11.82 | -13.54 -> -12.18 | -4.94 -> -5.31 | 4.03 -> 4.08 |
| extracted | wcs 1.6 V 125 C | 15.26 -> **14.01** | 1.72 -> 1.92 | -10.24 -> -10.09 | -10.63 -> **-9.77** | -3.80 -> -3.39 | 3.88 -> 3.84 |
| extracted | bcs 2.0 V -40 C | 19.52 -> 20.59 | 1.23 -> 0.94 | -10.30 -> **-9.74** | -18.54 -> -17.11 | -6.18 -> -6.49 | 4.19 -> 4.44 |

Gain change over supply and temperature (typical process, limit 2.0 dB): schematic 1.94 -> **2.50 dB**, extracted
1.95 -> **2.64 dB**. K and mu stay above 1 (K >= 3.09, mu >= 1.556 extracted).

- Band-minimum gain at wcs 1.6 V 125 C: -0.62 dB on the schematic (the issue estimated -0.95), -1.25 dB extracted;
  NF there +0.07 dB schematic, +0.20 dB extracted (the issue's +0.16...+0.47 dB is at 290 K). Split of the extracted
  -1.25 dB (same corner): spirals at rmax_cmax with the wires at typ 14.50 dB, wires at rmax_cmax with typical
  spirals 14.41 dB - the metal corner of the wires (vias up to 2.2x, dielectric C +20 %) costs as much as the coils'.
- Typical and bcs NF improved: the new R(f) is lower in band than the former fixed skin factor (L_G R(5.5 GHz) 2.83
  against 2.98 ohm) and cold/R min lower still; the DC R of L_E/L_D is now the DC value (0.35/3.52 ohm, was 0.55/5.63
  at DC too), which moves idd up ~1 %.
- IIP3 moved by up to -3.5 dBm (wcs/bcs 2.0 V -40 C): the coils' impedance off the band changed most (SRF 80/54 ->
  19/17 GHz, i.e. at the second harmonic and at low frequency); every corner still meets -8 dBm here. The tone
  spacing of the IIP3 row is another part of issue 14.
- Failing now (spec/not_yet_met.toml, closed by issue 19's re-centring - no limit moved, the LNA is not re-designed
  here): lna.gain_change (schematic and extracted), lna.gain and lna.s22 extracted at wcs 1.6 V 125 C, lna.s11
  extracted at bcs 2.0 V -40 C.
- RC pairing checked for this block: at wcs 1.6 V 125 C R max C max gives the least gain (16.53 dB against 16.80 with
  C min, 16.66 with C typ); at bcs the R min C min pair gives the most gain and the worst S11 (bcs 2.0 V -40 C
  22.07 dB / -10.87 dB against 21.85 / -11.35 with C max) - the reasons are written in spec/corners.toml.
- The extracted mixer (no spirals; wires only) at its sign-off corners still meets every row: conversion gain at
  wcs 1.6 V 125 C 7.90 -> 7.19 dB (limit 6).

## After extraction (`make pex`, `make pex-long`, `blocks/lna/bench_pex.py`; reports/spec.md, "lna (extracted)")

The devices-only extraction of this layout reproduces the schematic at typical (gain, NF, S11, S22, idd within
1e-7 dB / mA). With the extraction before issues 14 and 15 (superseded; kept for the record) the full extraction
(wire R, partial L and C) met every LNA row at the seven short corners; the long set (`make pex-long`, 34 corners) too:
gain >= 15.26 dB (wcs/1.6 V/125 C), NF <= 1.72 dB, S11 <= -10.12 dB (bcs/2.0 V/125 C), S22 <= -10.62 dB
(wcs/2.0 V/125 C), idd <= 4.70 mA, IIP3 >= -6.56 dBm, K >= 4.71, mu >= 1.56, SOA clean - reports/spec.md, "lna
(extracted)": every row passes.
- **Operating point:** the kit LVS merges Q1's four npn13G2 into one device with m=4. Written back so, ngspice found
  no operating point at typ/2.0 V/125 C (gmin, source stepping and the transient op all failed on that device).
  `otrex.pex` writes a merged HBT back as m separate instances, as drawn and as in the schematic, and the bench
  starts every self-heating device at ambient (`.nodeset` of the thermal nodes, `otrex.spice.thermal_nodeset`).

### The issue-15 extraction as it stands (parts A and B merged, spirals' underpass vias drawn; measured 2026-12-17)

The extraction in force: the coupled-star inductance of part A, part B's spiral ports on TopMetal2, MIM top-plate
stack out of the wire C (but for a 2 µm strip along the plate's edge) and wire skin ladders, and the spirals' lead-B
underpass vias (missing from every drawn spiral until the continuity check of `otrex/spiral/verify.py` found them).
`python -m otrex.benches --corners signoff --only lna_pex` on that merge (typ / wcs 1.6 V 125 °C / bcs 2.0 V −40 °C):
gain 17.05 / **13.63** / 19.43 dB, NF 1.28 / 2.41 / 0.73 dB, S11 −17.42 / −12.13 / −12.32 dB, S22 −12.13 / **−9.86** /
−16.25 dB, S12 −54.3 / −53.4 / −54.2 dB, idd 4.11 / 3.85 / 4.48 mA, **K min −1.58 / −1.13 / −2.18, mu min −1.57 /
−1.31 / −1.57**, IIP3 (20 MHz) **not a number** / −6.34 / **not a number** dBm (typ and bcs: the two-tone points
off the 3:1 line, IM3 −88.1 → −69.9 dBm for −45 → −35 dBm in at typ), gain_change **2.34 dB**. The figures are part
A's within ~0.2 dB (part B alone had moved S11 the other way, see below); the instability is part A's finding. Every
failing row stands on spec/not_yet_met.toml. The sections below are each part measured alone on 35534ff.

### Consistent multi-port inductance (issue 15 part A, measured 2026-12-17)

Each wire net's partial inductance is now a coupled star (otrex/pex.py, module docstring): every port pair of a net
sees the grid's Kron R and its path L, and nets couple by K lines (|k| >= 2 %). The former form (an L per R element)
gave, between two ports at 5.5 GHz, vss pin - L_E's ground end 68.8 pH (now 84.1 pH, the path's), vss pin - the vdd
bypass XC_12's ground 116.1 pH (now 510.3 pH) with 1.17 ohm (now 0.35 ohm, the DC value), rfout pin - output cap
140.7 pH / 2.09 ohm (now 180.1 pH / 0.92 ohm). `--corners signoff --only lna_pex`, same layout, before -> after:

| row | typ | wcs 1.6 V 125 °C | bcs 2.0 V −40 °C |
|---|---|---|---|
| gain (dB) | 17.80 → 17.03 | 14.01 → **13.61** | 20.61 → 19.41 |
| NF (dB) | 1.31 → 1.27 | 2.46 → 2.43 | 0.76 → 0.72 |
| S11 (dB) | −11.83 → −16.35 | −10.08 → −13.05 | −9.76 → −12.00 |
| S22 (dB) | −12.18 → −12.07 | −9.77 → **−9.85** | −17.12 → −16.07 |
| S12 (dB) | −48.5 → −55.1 | −49.7 → −54.1 | −46.3 → −55.1 |
| K min | 6.47 → **−1.85** | 10.27 → **−1.34** | 3.07 → **−2.28** |
| mu min | 1.61 → **−1.57** | 1.56 → **−1.48** | 1.68 → **−1.56** |
| IIP3, 20 MHz (dBm) | −7.83 → −6.01 | −7.35 → −6.26 | −7.55 → −4.63 |
| idd (mA) | 4.08 → 4.08 | 3.83 → 3.83 | 4.46 → 4.46 |

gain_change (across) 2.66 → 2.32 dB. The extracted LNA is now potentially unstable: |S11| 1.21 at 2.51 GHz (typ),
Re(Zin) −94 ohm at 2.25 GHz by an AC run with a 50-ohm load (−18 ohm wcs, −302 ohm bcs). At typ, the same netlist
with the vss net's branch inductors shorted gives mu_min 1.62; with XC_12's bottom plate tied to the vss pin 1.62,
with XC_10's (cascode base bypass) tied there 1.20: the bypass caps' return along the vss strap to the one vss pin
is the cause. spec/not_yet_met.toml holds k_min and mu_min (extracted); the layout fix is the ground definition
of issue 15 (vss pins where the returns are short), then issue 19's re-centring.

### Before R_o: extracted figures of the previous design (L-match only; superseded)

Seven short corners: S22 -8.43 dB (wcs/1.6 V/125 C) and -9.34 dB (wcs/2.0 V/-40 C), S11 -9.49 dB (wcs/1.6 V/125 C);
long set: S22 failed at every wcs corner, S11 at wcs/1.6 V and 1.8 V/125 C; everything else held.

### Post-layout re-centring study of the previous design (measured on its extracted netlist; led to R_o)

Taking one parasitic out of the extracted netlist at a time (wcs/1.6 V/125 C unless said):
- c1 line inductance (0.18 nH, Q1 collector -> Q2 emitter, ~265 um): without it worst S11 -9.49 -> **-11.63 dB**,
  but gain -0.8 dB (typ 17.58 -> 16.79, here 15.30 -> 14.65 dB): it is the S11 cause, and it also props up the gain.
- c2 wire and via-stack C (19 fF, mostly Metal1 at Q2's collector): without it worst S22 -8.43 -> -9.91 dB;
  rfout line (0.18 nH) -8.43 -> -9.03 dB.
- Gain lost from schematic to extraction at typ (1.46 dB): wire C 0.75, wire R 0.45, wire L 0.25 dB.
- Schematic at typical with one kit corner library moved at a time: S22 follows **cornerCAP** (cap_wcs: worst at the
  upper band edge -13.2 dB, cap_bcs: at the lower edge -13.1 dB), S11 follows cornerHBT. C_o1 carries about
  Q^2/(1+Q^2) ~ 0.8 of the tank's capacitance (L-match from ~230 ohm, Q ~ 1.9), so the output resonance moves
  with the MIM corner; the 19 fF of c2 wire C then shifts it further down.
- Joint re-centring of C_o1, the shunt length, C_x and L_D (scaled model), Nelder-Mead over the schematic and the
  extraction at the seven short corners (15 evaluations): the best point (C_o1 13.6 um, shunt 1.2 um, C_x 6.65 um,
  L_D x 0.92) reaches S22 -9.95 dB (schematic) / -9.86 dB (extracted) and S11 -10.99 / -9.92 dB - no point meets
  both stages; each knob that re-centres the extraction de-centres the schematic by as much.
- Q2 moved next to Q1, built and extracted (layout DRC 0 / LVS match; Q2 in L_E's clear band right of Q1, c1
  25 um of Metal2..Metal5 = 0.87 ohm + 27 pH, c2 a 4 um TopMetal2 line of ~230 um to L_D): S11 <= -11.4 dB at all
  seven short corners, but gain 14.70 dB at wcs/1.6 V/125 C (< 15: the c1 inductance had been propping it up) and
  S22 -7.4 dB (the c2 line raised c2's wire C from 19 to 35 fF). A joint re-centring on that layout (C_o1, shunt,
  C_x, L_D; 23 evaluations) got no better than S22 -9.1 dB over both stages. Not kept: it trades a failing brief
  row (S11) for another (gain). The script of that variant is not committed; the move is described here.

Conclusion then: with the L-match alone the MIM spread and the layout's c2 C together used up the S22 window, so the
extracted S11/S22 could not be re-centred by component values. The topology step taken is R_o (section "Output match
with R_o"), which needs neither a fourth coil nor more area.

### Extraction of issue 15 part B (measured; the design is unchanged)

What changed in `otrex/pex.py`: spiral ports on the lead's TopMetal2 (not the TopMetal1 stub under it: L_G end A to
XCIN 0.312 → 0.220 Ω, L_G end B to Q1's base 0.312 → 0.181 Ω, L_E end A to the emitter 0.235 → 0.103 Ω at DC), each
MIM's top-plate stack out of the wire C (rfin to vss 55.1 → 17.3 fF, rfin to g1 across XCIN 130.8 → 0.4 fF, b–e
22.4 → 21.0 fF, the rest of b–e being Q1's Metal1 base rails under its emitter plate; vdd to vss across XCDD
270 → 18 fF; all wire C 1765 → 1281 fF), and wire R with its skin/crowding ladder (the TopMetal routes ×1.3–1.9 at
5.5 GHz: rfin pin to XCIN 0.110 → 0.163 Ω, g1 0.220 → 0.304 Ω). `python -m otrex.benches --corners signoff --only
lna_pex,mixer_pex`, before on 35534ff, after on 1726c54 (rows as spec/spec.toml):

| lna_pex row | typ | wcs_lv_hot | bcs_hv_cold |
|---|---|---|---|
| gain (dB) | 17.80 → **18.29** | 14.01 → **14.29** | 20.61 → **21.41** |
| nf (dB, 290 K) | 1.31 → **1.31** | 2.46 → **2.43** | 0.76 → **0.77** |
| s11 (dB) | -11.83 → **-10.73** | -10.08 → **-8.21** | -9.76 → **-9.12** |
| s22 (dB) | -12.18 → **-11.99** | -9.77 → **-9.79** | -17.12 → **-15.28** |
| s12 (dB) | -48.46 → **-46.69** | -49.70 → **-48.25** | -46.32 → **-44.75** |
| k_min | 6.47 → **10.16** | 10.27 → **16.52** | 3.07 → **6.79** |
| mu_min | 1.61 → **1.61** | 1.56 → **1.55** | 1.68 → **1.68** |
| idd (mA) | 4.08 → **4.11** | 3.83 → **3.85** | 4.46 → **4.48** |
| iip3 (dBm, 20 MHz) | -7.83 → **-8.49** | -7.35 → **-7.71** | -7.55 → **-8.45** |
| gain_change (dB, across) | 2.66 → **2.92** | | |

One change undone at a time (S-parameter bench, S11 in dB at typ / wcs_lv_hot / bcs_hv_cold): ports back on the
stubs -11.31 / -9.42 / -7.74, the former C copy -10.61 / -8.90 / -8.77, no skin ladders -10.51 / -8.12 / -8.14; the
gain rise is mostly the ports' (+0.41 dB at typ). New not-yet-met entries: s11 at wcs_lv_hot, iip3 at typ and
bcs_hv_cold (extracted); the input match is to be re-centred on this extraction (issue 19).
