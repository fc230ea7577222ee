# otrex_mixer — Gilbert-cell down-converter (npn13G2 quad)

Files: `mixer.spice` (the `.subckt`, kit devices only), `tb_mixer.spice` (transient bench body),
`tb_mixer_nf.spice` (frozen-LO noise bench body), bench code `blocks/mixer/bench.py`, tests `tests/test_mixer.py`.

```
.subckt otrex_mixer rfin lop lon ifp ifn vdd vss vbm
```

| port | what |
|---|---|
| rfin | single-ended RF from the LNA (50 Ω). On-chip DC block and 50 Ω termination: no DC may be imposed on it. |
| lop / lon | differential LO from the LO buffer, DC-free (the block AC-couples and biases the quad bases itself). Designed for 0.6–1.2 Vpp differential. |
| ifp / ifn | differential IF, 1.0 GHz; rppd loads to vdd, IF common mode ≈ VDD − 0.3 V. |
| vdd / vss | supply 1.6–2.0 V / ground (vss is also the substrate terminal of every device). |
| vbm | RF-pair base bias **voltage**, see "Interface to the bias block". Loads vbm with the base current of the pair only (≈ 2 × 1.5 mA / β, a few µA). |

## Circuit

```
 vdd ──┬───────────── RLP 200 Ω ─┬─ ifp        RLN 200 Ω ─┬─ ifn          CF 216 fF between ifp and ifn
       │                         │                        │
       │  RQ1 1 k                Q3 (qp)   Q5 (qn)        Q4 (qn)   Q6 (qp)      quad: npn13G2 Nx=1 ×4
       vq ── RQ2 10 k ── vss      └── c1 ──┘ └── c2 ──┘  (Q3,Q4 emitters = c1; Q5,Q6 emitters = c2)
       vq ── CVQ 1.35 pF ── vss   qp ── RBP 1 k ── vq,  qn ── RBN 1 k ── vq
                                  lop ── CLP 1.0 pF ── qp,  lon ── CLN 1.0 pF ── qn
 c1 = collector of Q1 (base b1), c2 = collector of Q2 (base b2)             RF pair: npn13G2 Nx=4 ×2
 rfin ── CIN 1.97 pF ── b1 ── RTM 51 Ω ── b2 ── RBB 500 Ω ── vbm;  b2 ── CB2 4.86 pF ── vss
 e1 ── RE1 80 Ω ── vss,  e2 ── RE2 80 Ω ── vss,  e1 ── CE 5.8 pF ── e2      (no tail transistor)
```

(Values are the typical-corner values of the rppd/cap_cmim geometries in `mixer.spice`: rppd ≈ 260 Ω/sq + 35 Ω·µm
per contact; cap_cmim 1.5 fF/µm².)

### Single-ended to differential: choice and trade-off

The RF drives only Q1's base; Q2's base is AC-grounded by a 4.86 pF MIM (5.9 Ω at 5.5 GHz). The emitters are joined
at RF by a 5.8 pF MIM, so the pair acts as one differential pair driven with v_rf on one side: the differential
current is i1 − i2 = v_rf · g_m,diff regardless of how the common-mode splits. The 50 Ω input termination RTM
runs from b1 to the AC-grounded b2, and also carries b1's DC bias (no extra cap).

Trade-off against a balun or an active single-to-differential stage: no extra noise or current, no spiral, but
(1) the resistive termination costs 3 dB of noise figure (it is as noisy as the source); (2) the RF pair carries a
common-mode RF current (the emitter node bounces), which the quad passes to the IF as common mode only — it cancels
in the differential IF; (3) the LO side sees an asymmetric RF pair (b1 sees 50 Ω, b2 an AC short), which sets the
unfaulted LO-to-IF floor (≈ −59 dBm at typ, no mismatch); (4) LO leakage back to rfin is not cancelled by symmetry,
but it only reaches rfin through Q1's C_bc into a 25 Ω node, so it stays below −66 dBm.

### DC degeneration, RF short (why the emitter cap)

A first version tied the emitters into one 25 Ω resistor. Monte Carlo then gave LO-to-IF up to −35 dBm in 5 runs:
the kit's HBT mismatch is a 10 % area sigma (`qarea = agauss(1, 0.1)`), so with a common emitter the two RF-pair
currents differ by the area ratio itself (up to 25 % in 10 draws), and the IF sees that ΔI_C chopped by the LO
(f_LO term = ΔI_C · 4/π). Separate 80 Ω emitter resistors (0.12 V drop) reduce ΔI_C/I_C by
V_T/(V_T + I_C R_E) ≈ 0.2 while the 5.8 pF cap keeps the RF transconductance. Result: worst LO-to-IF of 20 MC draws
−43…−46 dBm per corner (limit −30).

### Voltage stack (typ, from the bench)

| VDD | IF CM | quad bases | quad emitters (c1,c2) | RF emitters | Vce quad | Vce RF pair |
|---|---|---|---|---|---|---|
| 1.6 V | 1.30 V | 0.908·VDD = 1.45 V | 0.52 V (−40 °C) … 0.7 V (125 °C) | 0.12 V | 0.40–0.66 V (transient) | 0.39–0.69 V |
| 1.8 V | 1.50 V | 1.63 V | 0.77 V | 0.12 V | 0.50–0.77 V | 0.63–0.86 V |
| 2.0 V | 1.70 V | 1.81 V | 1.04 V (125 °C) | 0.12 V | ≤ 0.87 V | ≤ 1.13 V |

Transient Vce ranges are min…max over the whole transient with LO (1 Vpp) and RF running, all seven short corners:
peak 1.13 V (RF pair, bcs_hv_hot), so 0.47 V below the 1.6 V limit and 0.27 V below BVCEO min; the lowest Vce is
0.40 V (quad at 1.6 V / 125 °C; quad V_BC peaks +0.46 V in the LO crest — soft saturation edge, accepted, gain
still 9.2 dB there). The quad bases sit at 0.908·VDD rather than VDD − 0.3 V (milestone 1): at 1.6 V / −40 °C
(V_BE ≈ 0.93 V) VDD − 0.3 V would leave the RF pair with V_CE ≈ 0.25 V; at 0.908·VDD its Vce is ≥ 0.39 V and the
gain is 11.3 dB at wcs/bcs/typ 1.6 V / −40 °C (checked, long-set names).

### Hand analysis of the conversion gain

- RF pair transconductance at 5.5 GHz, 1.5 mA, measured on the kit model (`ac`, emitter at AC ground): Nx = 1:
  18.7 mS, Nx = 2: 27.5, Nx = 4: 36.6, Nx = 8: 44.3 mS (ideal I_C/V_T = 58 mS; the difference is the emitter/base
  series resistance of the device, which only Nx reduces). Nx = 4 taken (Nx = 1 lost 6 dB of gain).
- IF load per side: 200 Ω ‖ 1 kΩ (half of the 2 kΩ differential load) ‖ 2 × 216 fF → |Z| ≈ 152 Ω at 1 GHz.
- Gain = (2/π) · g_m · |Z| ≈ 0.637 · 0.034 · 152 = 3.3 → 10.3 dB (node-referred); measured 9.8 dB node-referred,
  10.4 dB available-voltage-referred (S11 −12.9 dB: the node sees slightly more than E/2).

## Bench and definitions (blocks/mixer/bench.py)

- RF: 50 Ω source, EMF E = 20 mV amplitude (−30 dBm available), 5.5 GHz. LO: ideal differential sine 4.5 GHz,
  1.0 Vpp differential (0.25 V per side), 25 Ω output resistance per side, DC-free. IF load: 2 kΩ differential
  resistor between ifp and ifn (= 2 × 1 kΩ to the IF common mode).
- Bias-block model (bench only): a full-size replica of one RF-pair half (npn13G2 Nx = 4 diode, same 80 Ω emitter
  rppd, base-feed rppd 2 × R_BB so its base-current drop matches the pair's) fed from a separate bench supply with
  I_REF = 1.5 mA · (T/300.15 K)^0.3 (the milestone-1 bias law). Its current is not counted in mixer.idd.
- Transient: 6 ns, fixed 4 ps step, first 4 ns discarded (4 τ of the LO coupling, τ = 1 ns), last 2 ns
  (4 periods of 500 MHz) transformed with a rectangular window; RF, LO, IF, 2 LO all fall on exact bins. Checked
  against 12 ns / 2 ps / 4 ns windows: gain identical to 0.001 dB, feedthrough to < 0.4 dB.
- **mixer.conv_gain** = 20 log10(|V_IF,diff(1 GHz)| / (E/2)): IF differential voltage over the voltage a matched
  50 Ω port would have (available-voltage reference, so an input mismatch costs gain only through the match).
  extra also gives the node-referred gain 20 log10(|V_IF,diff| / |V_rfin|) and S11 from the same transient.
- **mixer.lo_to_rf** = LO (4.5 GHz) power delivered into the 50 Ω source resistance, RF off, worst of the MC runs.
- **mixer.lo_to_if** = LO (4.5 GHz) power into the 2 kΩ differential IF load, |V_diff|²/(2·2 kΩ), RF off, worst MC.
- **mixer.idd** = mean vdd current over the window, LO and RF running (the replica excluded).
- Monte Carlo: kit `*_mismatch` sections, `mm_ok=1` on every instance of the block (RF pair, quad, every rppd and
  cap_cmim), seeds 1000…1019 (short) / 1000…1199 (long), `setseed` + `reset` per run in decks of 10 runs run in
  parallel. yield in extra = fraction of runs meeting both feedthrough limits.
- SOA: `soa_entry` at every corner (DC) plus the transient Vce peaks above (extra per corner:
  quad_vce_peak/min, rfpair_vce_peak/min, quad_vbc_peak; extra.transient_vce_peak_max).

## Results (short set, `python -m otrex.benches --corners short --only mixer`)

| corner | conv gain dB | LO→RF dBm (worst MC) | LO→IF dBm (worst MC) | idd mA | S11 dB | Vce peak quad / RF | MC LO→IF median / σ |
|---|---|---|---|---|---|---|---|
| typ | 10.41 | −70.4 | −44.8 | 3.15 | −12.9 | 0.77 / 0.86 | −51.8 / 4.4 dB |
| wcs_lv_hot | 9.19 | −66.3 | −44.4 | 3.34 | −13.3 | 0.66 / 0.69 | −51.5 / 4.9 |
| wcs_hv_cold | 11.33 | −69.1 | −46.4 | 2.94 | −13.5 | 0.85 / 0.98 | −53.1 / 3.9 |
| bcs_lv_hot | 8.76 | −71.2 | −42.8 | 3.40 | −11.9 | 0.66 / 0.76 | −50.0 / 5.2 |
| bcs_hv_cold | 11.33 | −74.3 | −45.4 | 2.99 | −12.0 | 0.87 / 1.03 | −52.0 / 3.7 |
| typ_hv_hot | 9.11 | −69.3 | −43.8 | 3.44 | −12.9 | 0.68 / 1.09 | −50.9 / 5.2 |
| bcs_hv_hot | 8.79 | −71.7 | −43.0 | 3.48 | −11.9 | 0.69 / 1.13 | −50.2 / 5.3 |

Limits: gain ≥ 6 dB (min margin 2.8 dB, bcs_lv_hot), LO→RF ≤ −40 dBm (margin ≥ 26 dB), LO→IF ≤ −30 dBm
(margin ≥ 12.8 dB), idd ≤ 4 mA (margin ≥ 0.52 mA). SOA passes at every corner. MC yield 140/140. Gain with the
minimum LO-buffer swing (0.6 Vpp): 9.97 dB typ, 8.33 dB wcs_lv_hot, 8.20 dB bcs_lv_hot.
The IF DC offset in MC has σ ≈ 2–5 mV.

## Noise figure (stretch goal): frozen-LO LTV estimate

ngspice has no periodic noise analysis. Method (`mixer_nf`, bench `tb_mixer_nf.spice`):

1. The nominal transient gives the large-signal quad-base waveforms v_qp(t), v_qn(t). The LO cycle is sampled at
   K = 32 phases φ_k = 2π(k + ½)/K.
2. For each phase the quad bases are forced to v_qp(φ_k), v_qn(φ_k) through ideal 10 H chokes (DC force, open at RF;
   the block is included with its qp/qn nodes brought out as ports, `otrex_mixer_nf`, generated from mixer.spice),
   while lop/lon keep their 25 Ω source through the block's coupling caps. `op` + `.ac` + `.noise` at f_RF give the
   frozen differential-output gain H_k (per volt of source EMF) and output noise PSD N_k. The IF load is noiseless
   (`noisy=0`); the 50 Ω source is noisy.
3. For white noise and a circuit without memory over the LO cycle, the time-averaged output PSD is ⟨N_k⟩ (all folded
   sidebands included) and the upper-sideband conversion gain is the first Fourier coefficient
   G = |(1/K) Σ H_k e^{−jφ_k}|; F_SSB = ⟨N_k⟩ / (4kT R_s G²) (only the source noise of the signal band is input
   noise). The output network's frequency response multiplies N and G² alike and cancels in F, so evaluating at
   f_RF is right for the RF-side sources (source, termination, RF pair) and neutral for the output side. kT at the
   circuit temperature (ngspice noise uses it, KIT_NOTES): that F_T has the source at the circuit temperature.
4. **Referred to T0 = 290 K** (the figure reported, `nf_ssb_db`; issue 14): `otrex.noise.nf_to_t0` with
   r = ⟨|H_k|²⟩ / G², the source's whole output noise over its signal-band part (the source resistor's noise reaches
   the IF through H_k, like the EMF): F₂₉₀ = r + (F_T − r)·T/290. This is the IEEE SSB figure of a multi-response
   transducer - the source at 290 K in every band that converts to the IF, only the signal band's response counted
   as input noise; for a two-port (r = 1) it is the textbook 1 + (F_T − 1)·T/290. Counting the source's own image
   noise as circuit noise instead (r = 1 for the mixer) would move the figure by (r − 1)(T/290 − 1): +0.04 dB at
   125 °C, −0.04 dB at −40 °C here (kept as `nf_ssb_t0_source_ratio_1_db`). The circuit-temperature figure stays as
   `nf_ssb_circuit_t_db`.

Validation (`nf_validation`, tests/test_mixer.py): the same code path on an ideal commutating mixer, a B-source
v_out = v_in · tanh(a · v_lo) fed from a noisy 50 Ω source into a noiseless 50 Ω termination. Which reference: the
analytic π²/4 is the figure with the source at the reference temperature; the source is the ideal circuit's only
noise, so it holds for F_T (source at the circuit temperature) and for F₂₉₀ (source at 290 K) alike; a noisy
termination is circuit noise, +3.01 dB at the circuit temperature, +10 log10(1 + T/290) at 290 K. Measured at 27 °C
(both references; tests/test_mixer.py also runs 125 °C, tests/test_mixnoise.py the transient-gain form at 27 and 125 °C):
- a = 1000 (hard ±1 switching): 3.908 dB vs π²/4 = 3.922 dB at both references, the classic ideal-switching-mixer
  SSB NF (Darabi & Abidi, "Noise in RF-CMOS mixers: a simple physical model", IEEE JSSC 35(1), 2000; Terrovitis &
  Meyer, "Noise in current-commutating CMOS mixers", IEEE JSSC 34(6), 1999). The 0.014 dB is the K = 32 sampling
  of c1.
- noisy termination: circuit temperature +3.010 dB exactly (6.919 vs 6.930 dB); referred to 290 K 6.994 vs
  6.930 + 0.075 = 7.005 dB at 27 °C, 7.661 vs 7.672 dB at 125 °C, 6.471 vs 6.482 dB at −40 °C.
- a = 5 (soft switching): 3.470 dB vs ⟨tanh²⟩/|c1|² = 3.469 dB by quadrature (both references); the transient
  conversion gain of that circuit equals |c1|/2 to 2·10⁻⁵.

Result (frozen-LO, K = 32), source at the circuit temperature → **referred to 290 K**: typ 14.394 → **14.532 dB**,
wcs 1.6 V 125 °C 14.916 → **16.211 dB**, wcs 2.0 V −40 °C 14.622 → **13.754 dB** (r = 2.19 / 2.12 / 2.19).
The figures below this line were written before the 290 K reference (circuit temperature).

Result at typ: **NF_SSB ≈ 14.4 dB** (extra["nf_ssb_db"]); 3 dB of it is the resistive input termination. Chain
(milestone-1 Friis with this figure, LNA 1.7 dB / 15 dB worst gain): ≈ 3.7 dB against the 6 dB limit (F = 1.48 + (27.5 − 1)/31.6 = 2.32).
Limitations: the quasi-static model ignores the memory of the quad-emitter node (C at c1/c2 during the LO
transitions) and evaluates every folded RF-side sideband at f_RF (white-noise assumption); the estimate is
expected to be optimistic by a fraction of a dB to ~1 dB at 5.5 GHz.

## Planted faults (tests/test_mixer.py)

- **LO amplitude 0.05 Vpp** (differential): the quad no longer switches; conversion gain falls far below 6 dB →
  `mixer.conv_gain` fails. Caught.
- **One quad transistor 2× its partner (XQ3 Nx = 2)**: measured at typ (no mismatch): LO→IF −57.4 dBm (unfaulted
  −58.8 dBm), 2·f_LO at the IF −53 dBm (unfaulted < −130 dBm), IF DC offset −10 mV (beyond every MC draw),
  LO→RF −67 dBm (unfaulted −134 dBm, worst MC −70 dBm). The `lo_to_if` row (−30 dBm) does **not** fail, and no
  sane design makes it: a size (I_S) mismatch inside one switching pair is an offset of that pair; in a
  double-balanced quad it moves the pair's two switching instants in opposite directions, so the IF current
  changes by I·V_os·g'(v_LO)/2 with g' even in v_LO — DC and 2 f_LO, not f_LO (the f_LO term needs I_C1 ≠ I_C2 of the
  RF pair or a capacitive imbalance of a few fF). The test therefore checks what the fault really moves (2 f_LO,
  DC offset, LO→RF beyond every MC draw) and asserts, visibly, that lo_to_if stays within its limit. For
  comparison, the RF-pair device 2× (XQ1 Nx = 8) gives LO→IF −38.5 dBm, still inside −30 dBm.

## Interface to the bias block (vbm) and LO buffer

- vbm must be the base voltage of a replica of one RF-pair half at the wanted current: npn13G2 Nx = 4 with an 80 Ω
  emitter rppd (w = 10 µm, l = 2.8 µm) and a base-feed rppd of 2 × 500 Ω, at I_C ≈ 1.5 mA · (T/300 K)^0.3 (the bench
  model). A scaled replica (e.g. Nx = 1 at I/4 with a 320 Ω emitter rppd) works to within the V_T·ln(area) error
  the bias designer accepts; the mixer's idd moves with it 1:1. vbm = 0.95 V at typ (0.86 V at 125 °C … 1.02 V at −40 °C); it needs no RF decoupling
  (the block has 4.86 pF at b2 behind 500 Ω).
- LO: 0.6–1.2 Vpp differential, any DC level (AC-coupled inside); the block presents ≈ 1 pF + quad input per side.
  Gain drops 0.4–0.9 dB at 0.6 Vpp vs 1.0 Vpp.

## Reproduce

```
.venv/bin/python -m otrex.benches --corners short --only mixer && .venv/bin/python -m otrex.spec
.venv/bin/python -m pytest -q tests/test_mixer.py
```
Cost: ≈ 150 transients (7 corners × (1 + 20 MC) + 3 at 0.6 Vpp) of ≈ 1–1.5 CPU-s each plus the NF (34 small
op/ac/noise decks) — about 2–3 min on 2 idle cores. On this shared machine (load 35–45 from other benches) the same
run took 25 min wall.

## Layout

`blocks/mixer/layout.py` (KLayout Python on the shared `otrex.layout` PCell/route/CDL helpers) draws the cell
`otrex_mixer`, **292 × 160 µm (0.0467 mm²)**, into `build/layout/mixer/otrex_mixer.gds` and writes the LVS
schematic `otrex_mixer.cdl` from `mixer.spice`. Picture: `reports/mixer_layout.png`.

Floorplan (x = 0 is the symmetry axis):
- **Core** (centre): the switching quad in one row, order Q3 Q4 | Q6 Q5 at x = −12, −4, 4, 12 µm, all devices in
  the same orientation. The mirror about the axis maps c1↔c2 and qp↔qn and maps ifp (outer pair Q3/Q5) and ifn
  (inner pair Q4/Q6) onto themselves, so the LO side and the RF side are mirror images and each IF net is symmetric.
  Emitters of Q3/Q4 (c1) and Q6/Q5 (c2) are joined by short Metal2 bridges; c1/c2 drop on mirror-image Metal4
  lines to the RF pair. Below it the RF pair Q1 (x < 0) / Q2 (x > 0, mirrored) with RE1/RE2 beside them and RTM
  on the axis between the two bases. Quad and pair each sit in a closed p+ (ptap) guard ring tied to vss.
- **Below the core**: CEA | CEB (e1/e2 bypass) on both sides of the axis; CLP / CLN outside them at mirror
  positions, lop / lon entering from the bottom edge on TopMetal2. The qp / qn routes (cap → Metal4 vertical →
  Metal3 line → quad bases, RBP / RBN at mirror positions) are mirror images except for a 3 µm vertical offset of
  the two Metal3 lines where they cross under the quad (route lengths 154 / 157 µm).
- **Left**: CIN with rfin entering from the left edge (TopMetal2), CVQ, RQ1/RQ2. **Right**: CB2A/CB2B (b2 AC
  ground), RBB, CF; ifp / ifn leave through the right edge as two parallel Metal3 lines (ifp 160 µm, ifn 162 µm from the quad),
  RLP/RLN hang from the vdd rail above the quad. vdd (Metal3) and vbm (Metal4) pins on the top edge, vss (Metal2)
  at the bottom.
- **vss**: 2 µm ptap ring (Metal1 + Metal2) round the cell; the RE1/RE2 return runs on Metal1–Metal3 (pair-ring
  bottom side and a 4 µm strap between CEA and CEB to the ring). MIM top plates are contacted with TopMetal2 combs
  (fingers ≤ 12 µm: a solid plate over 30 µm needs slits, Slt.c.TM2). TopMetal2 nets are ≥ 6 µm apart (TM2.bR is a
  dead rule in this deck, checked by hand).

Verdict with the kit decks (`run_drc.py` main + extra + antenna rules, no density; `run_lvs.py --run_mode=deep`):
**DRC 0 items, LVS match** (6 npn13G2, 10 rppd, 9 cap_cmim; the parallel CB2A/B and CEA/B pairs extract as m = 2).
Planted faults (tests/test_layout_mixer.py, `--fault`): Q4's base stub removed (`q4_base_open`) → LVS mismatch;
RE1 drawn 9 µm wide against 10 µm (`re1_w`) → LVS `RE1: MatchWithWarning`; a Metal3 bar across the ifp and ifn
lines (`if_short`) → LVS net `ifn,ifp`; a Metal1 island 0.1 µm from the ring (`m1_space`) → DRC M1.b.

Guard rings (`RINGS` in layout.py, checked in every verdict by `otrex.spiral.verify.check_guard_rings`): every
device inside the outer ring (it fences the quad's LO-rate substrate current from the LNA beside the mixer in the
tile), and each HBT in a ring of its own within 20 µm (the quad in the quad ring, the pair in the pair ring; the
npn13G2 model takes its substrate at vss). Real cell: 25 items, 0 flagged. A 2 µm gap in the quad ring
(`--fault quad_ring_open`) leaves the quad with only the outer ring ~40 µm away: 4 HBTs flagged, exit 1.

```
.venv/bin/python -m otrex.flow layout mixer          # build + DRC + LVS -> build/layout/mixer/verdict.json
.venv/bin/python -m otrex.flow layout mixer --only drc  # or lvs / rings / layout (GDS + CDL only); same as blocks/mixer/layout.py
.venv/bin/python -m pytest -q tests/test_layout_mixer.py   # 4 kit runs on 2 workers: ~2 min idle, ~3 min loaded
```
Exit status: 0 clean, 1 DRC items, LVS mismatch or a ring missing/open, 2 a kit run left no readable report (never
a pass).
Not done: no density fill (a block, not a tile). Extraction: next section.

## After extraction (`make pex`: short corners; `make pex-long`: all 34; `blocks/mixer/bench_pex.py`)

Devices-only extraction = schematic at typical (conversion gain, LO feedthrough, current within 1e-8). On the full
extraction (wire R, partial L, C; quad mismatch Monte Carlo, 20 fixed-seed runs per corner) every mixer row holds
at the seven short corners: conversion gain 7.5-10.0 dB (schematic 8.8-11.3; >= 6), worst LO->RF -63.6 dBm
(schematic -66.3; <= -40), worst LO->IF -43.4 dBm (<= -30), 2.87-3.39 mA; SOA clean. The layout costs ~1.3 dB of
conversion gain and 3-7 dB of LO->RF isolation (the LO lines' coupling to the RF side is not extracted: mutual
C between nets is, mutual L is not).
Since issue 15 part A the nets' partial inductance is a coupled star with K lines inside and between nets (|k| >= 2 %;
otrex/pex.py): 43 branch inductors, 703 K lines. `--corners signoff --only mixer_pex`, before -> after (2026-12-17):
conversion gain 9.13 -> 9.18 / 7.19 -> 7.22 / 10.51 -> 10.59 dB (typ / wcs 1.6 V 125 C / bcs 2.0 V -40 C), worst
LO->RF -65.7 -> -61.6 / -62.9 -> -60.2 / -68.6 -> -62.6 dBm (the inductance now extracted, within and between nets,
costs 2.7-6.1 dB of it; limit -40), LO->IF -45.6 -> -45.5 / -45.6 -> -45.5 / -45.9 -> -45.7 dBm, idd unchanged.
Over the 34 corners of the long set (`make pex-long`, 2026-12-16) every row still holds: conversion gain
7.53 dB (bcs/1.6 V/125 C) to 10.1 dB, LO->RF <= -63.5 dBm, LO->IF <= -43.4 dBm, 2.81-3.39 mA, SOA clean. The wire
R grid of vss (guard rings and ties on Metal1) once refined to 6.2 million cells (~20 GB); the refinement now keeps
within its cell budget and the extraction takes ~4 min.

### Extraction of issue 15 part B (measured; the design is unchanged)

MIM top-plate stacks out of the wire C (all wire C 1240 → 670 fF: E1–E2 181 → 30 fF, b2 to vss 136 → 1.4 fF, b1 to
rfin 53 → 0.3 fF, the LO lines to their DC blocks' far plates 30 → 0.3 fF each), spiral-free, wire skin ladders on
69 of 88 wire resistors. `--corners signoff --only mixer_pex` (typ / wcs_lv_hot / bcs_hv_cold), 35534ff → 1726c54:
conv_gain 9.13 / 7.19 / 10.51 → 9.13 / 7.19 / 10.50 dB, lo_to_rf -64.45 / -61.32 / -67.53 → -65.82 / -62.94 /
-68.74 dBm, lo_to_if -45.59 / -45.57 / -45.87 → -48.32 / -48.22 / -48.59 dBm, idd unchanged (3.07 / 3.21 / 2.94 mA);
every row passes.
