# otrex_lobuf — LO buffer with its own regulated 1.2 V rail

Files: `lobuf.spice` (the `.subckt`s, kit devices only), `tb_lobuf.spice` (transient bench body),
`tb_lobuf_loop.spice` (regulator loop-gain bench body), bench code `blocks/lobuf/bench.py`, tests
`tests/test_lobuf.py`.

```
.subckt otrex_lobuf loin lop lon vdd vss vref
.subckt otrex_lobuf_ldo vdd vss vref vlo fb      (used by otrex_lobuf with fb = vlo)
```

| port | what |
|---|---|
| loin | single-ended LO from a 50 Ω lab source, 0 dBm, 4.2–4.8 GHz. On-chip 53 Ω rsil termination to vss, then MIM AC coupling: no DC is imposed on it (DC path to vss through 53 Ω). |
| lop / lon | differential CMOS LO, swinging between vss and VDD_LO (≈ rail to rail), DC level ≈ 0.6 V. The mixer AC-couples them (its own 1 pF MIMs). lop is in phase with the inverted LO input (three inversions). |
| vdd / vss | chip supply 1.6–2.0 V / ground. Only the regulator (sg13_hv devices) touches vdd. |
| vref | ≈ 1.2 V bandgap voltage from the bias block. High impedance is fine: it only drives the gate of one sg13_hv_nmos. |

## Circuit

```
 REGULATOR (otrex_lobuf_ldo), all sg13_hv (3.3 V thick oxide):
   vdd ─┬─ M3 (diode) ─ da ─┐              ┌─ M4 ─ gp ───────── XMP gate (600 µm / 0.45 µm hv pmos, source vdd)
        │   20/1 µm         │              │   20/1 µm         XMP drain = VDD_LO (vlo)
        │              M1 (fb = vlo)   M2 (vref)   16/1 µm hv nmos pair
        │              sa ─ RS1 3.15 k ─ tail ─ RS2 3.15 k ─ sb           RT 0.88 k: tail to vss
   Miller compensation XCC 387 fF from gp to vlo;  decoupling XCD1+XCD2 2 × 1.35 pF from vlo to vss

 BUFFER, all sg13_lv on VDD_LO (W in µm, L = 0.13 µm, PMOS = 2 × NMOS):
   loin ─ RTERM 53 Ω ─ vss
   loin ─ C1 603 fF ─ i1 ─[INV1 6/12]─ s1 ─ C2 152 fF ─ i2 ─[INV2 4/8]─ s2 ─ C3 152 fF ─ i3 ─[INV3 4/8]─ x
          (RF1, RF2, RF3 = 20.8 kΩ rppd from each inverter output back to its input: self-bias at the trip point)
   x ─[INV4 4/8]─ y                                        (y = complement of x, one inverter later)
   x ─[P1 4/8]─ p1       y ─[N1 4/8]─ n1                   p1, n1 complementary; weak cross-coupled pair
   p1 ⇄ n1 : XA/XB 0.75/1.5                                (pulls the one-inverter skew out: 9–24 ps left)
   p1 ─ CDP 152 fF ─ dpi ─[DRV 8/16, ng 4]─ lop ;  RFP 20.8 kΩ lop → dpi (self-biased driver)
   n1 ─ CDN 152 fF ─ dni ─[DRV 8/16, ng 4]─ lon ;  RFN 20.8 kΩ lon → dni
```

(typical values of the rppd / rsil / cap_cmim geometries in `lobuf.spice`, measured in ngspice.)

### Why this topology

- **Duty cycle by construction.** Every AC-coupled, resistively self-biased inverter switches at the *mean* of its
  input. A waveform whose high time is too long has its mean moved up, so the next stage trips later on its rising
  edge and earlier on its falling edge: each such stage pulls the duty cycle back towards 50 % (for edges with
  rise time t_r out of a period T the error is multiplied by ≈ 1 − 2 t_r/T; at 4.5 GHz the edges are slow and the
  stages are nearly sinusoidal, so the restoring is strong). Stages 1–3 do this on the single-ended path; the two
  output drivers do it again on each output, after the split, so the split and the drivers' own rise/fall
  asymmetry are corrected at the outputs themselves.
- **Single-to-differential.** A CML pair (tried first) needs a high-impedance tail at 4.5 GHz and gain stages
  after it; with 0.36/0.58 Vpp imbalanced outputs at wcs it never regenerated. An inverter + transmission-gate
  split was too slow at ss/125 °C (the TG path lagged by a quarter period). The chosen split takes x and its
  complement y one inverter later, runs them through equal inverters and couples them with a weak
  cross-coupled pair (¼–⅕ of the chain inverters: stronger couplers made the split bistable at ss/−40 °C).
  The remaining skew (9–24 ps of 222 ps) does not move the differential duty cycle: a delay of lop relative to the
  ideal complement of lon shifts both differential zero crossings by the same half-skew.
- **Rail.** VDD_LO = vref = 1.2 V (milestone 1). The thin-oxide devices then see ≤ 1.2 V DC; their transient
  peaks (including the start-up of the LO) are checked below.
- **Regulator compensation.** A gate-dominant pole (cap from gate to vdd, as first built) gave PM ≈ 20° at 1 mA
  load: the output pole of an LDO moves with the load. Miller compensation (XCC gate → VDD_LO) splits the poles so
  the unity-gain frequency is ≈ g_m,eff / (2π C_C), independent of the load; measured PM 58–80° from 1 to 3 mA at
  every short corner. The small output decoupling (2.7 pF) is enough: the 4.5 GHz ripple on VDD_LO is 9–14 mVpp.

### Hand analysis (typ)

| quantity | estimate | simulated |
|---|---|---|
| input voltage at loin | 0 dBm available into 53 Ω ≈ 0.32 V amplitude (0.63 Vpp) | 0.60 Vpp at i1 |
| inverter gain at 4.5 GHz, self-biased at the trip point (Vgs ≈ 0.6 V, near threshold), fanout ≈ 1 | g_m/(ωC) ≈ 1.3–2 | x: 1.0 Vpp at typ, 0.85 Vpp at ss/−40 °C before the stage-1 up-sizing (now 1.05) |
| dynamic current of the outputs | per side C·V·f ≈ (100 fF load + 60 fF driver) × 1.2 V × 4.5 GHz ≈ 0.9 mA; two sides 1.7 mA | — |
| chain (stages 1–4, split, latch) | ≈ 1 mA (mid-biased small stages) | total 2.94 mA |
| regulator | tail ≈ 0.1 V / 0.88 kΩ ≈ 0.11 mA, mirror included | included in idd |
| pass device | I = 3 mA at V_SD = 0.4 V (1.6 V supply): sg13_hv_pmos ≈ 8 µA/µm at V_SG 1.1 V (ss, 125 °C) → ≥ 400 µm in saturation, more in triode → 600 µm | gate at 0.64 V (wcs_lv_hot) … 1.15 V (bcs_hv_hot): the error amplifier's output (low limit ≈ 0.35 V) keeps margin |
| loop | UGF ≈ g_m,eff/(2π C_C) with g_m,eff ≈ 1/(R_S + 1/g_m) ≈ 0.2 mS, C_C 0.39 pF → ≈ 80 MHz (halved by the pass stage's loading of the Miller node) | UGF 18–47 MHz, PM 58–80° |
| dropout | 1.6 V − 1.2 V = 0.4 V across XMP at 3 mA | VDD_LO 1.205 V at wcs_lv_hot |

## Bench and definitions (blocks/lobuf/bench.py)

- LO: 4.5 GHz sine, 50 Ω source, EMF 0.632 V amplitude (0 dBm available). vref: ideal 1.2 V.
- Mixer load emulated per output: 2 × (cap_cmim 14 × 14 µm ≈ 0.30 pF in series into 60 fF ‖ 2 kΩ to an ideal
  1.5 V) — the brief's model of the two quad bases each output drives through the mixer's coupling capacitors.
- Transient from the DC operating point with the LO on from t = 0, 70 ns, maximum step 5 ps (2 ps gives the same
  figures within 5 mV / 0.01 %); measurements over the last 5 ns (22 LO periods, whole periods only).
  VDD_LO steps from the buffer's DC current (~1 mA) to its running current and settles in ≈ 25 ns (typ) to
  ≈ 55 ns (wcs_lv_hot); the bench checks that VDD_LO moved < 5 mV between [55, 60] ns and the window and raises
  otherwise.
- `swing` = mean over the periods of (max − min) of v(lop) − v(lon), at the block outputs with the load attached.
- `duty_error` = |mean high time / mean period − 50 %| of v(lop) − v(lon) from its interpolated zero crossings.
  An output that does not switch cleanly at the LO rate (swing < 50 mV, too few crossings or more than two per
  period) reports duty_error = 50 % rather than a number that means nothing.
- `idd` = mean vdd current over whole LO periods (buffer and regulator: everything in the block draws from vdd).
- SOA per corner: `otrex.soa` DC check of the bench, plus the transient peak of |Vgs|, |Vds|, |Vgd| of every
  sg13_lv device over the whole 70 ns (start-up of the LO included) against 1.65 V; a peak above it fails the
  corner's SOA entry. The sg13_hv devices (regulator) are outside `otrex.soa`; their worst terminal-pair
  transient peak is reported (`hv_peak`) against their 3.3 V rating.
- Monte Carlo: typ corner, kit `*_mismatch` sections (every device carries mm_ok=1), seeds 4500… (20 runs short,
  200 long), 40 ns each, duty error spread and yield in `extra.monte_carlo`.
- Regulator loop gain: `tb_lobuf_loop.spice`, loop broken at fb (1 H / 1 F), resistive load for 1 mA and 3 mA,
  every corner → `extra.regulator_loop` (DC gain, UGF, PM).
- Long runs only: LO band edges 4.2 / 4.8 GHz and input 3 dB below 0 dBm at typ → `extra.band_typ`.

## Results (short set, `python -m otrex.benches --corners short --short --only lobuf`)

| corner | swing (Vpp diff) | duty (%) | idd (mA) | VDD_LO (V) | ripple (mVpp) | XMP gate (V) | lv peak (V) | hv peak (V) |
|---|---|---|---|---|---|---|---|---|
| typ | 2.03 | 49.69 | 2.94 | 1.202 | 10 | 0.83 | 1.27 | 1.21 |
| wcs_lv_hot | 1.64 | 49.69 | 2.57 | 1.205 | 9 | 0.64 | 1.25 | 1.21 |
| wcs_hv_cold | 1.79 | 49.57 | 2.57 | 1.200 | 11 | 0.95 | 1.33 | 1.26 |
| bcs_lv_hot | 2.14 | 49.92 | 3.31 | 1.211 | 14 | 0.73 | 1.45 | 1.24 |
| bcs_hv_cold | 2.21 | 49.78 | 3.21 | 1.202 | 14 | 1.06 | 1.43 | 1.21 |
| typ_hv_hot | 1.95 | 49.82 | 2.95 | 1.202 | 9 | 1.10 | 1.44 | 1.21 |
| bcs_hv_hot | 2.12 | 49.92 | 3.28 | 1.203 | 14 | 1.15 | 1.28 | 1.23 |

Limits: swing ≥ 0.6 Vpp, duty error ≤ 5 %, idd ≤ 4 mA — all pass; SOA passes at every corner (DC and transient;
the largest lv peak, 1.45 V, is the drivers' gate at the LO start-up, 0.2 V below 1.65 V).

Monte Carlo (typ, 20 runs, seeds 4500–4519): duty 49.66 % mean, σ 0.25 %, worst duty error 0.80 %, yield 100 %
against 5 %; swing ≥ 1.99 Vpp, idd ≤ 2.98 mA.

Regulator loop: DC gain 34–57 dB, UGF 18–47 MHz, PM 58–80° (1 mA and 3 mA, all seven short corners).

Into the real mixer (`blocks/mixer/mixer.spice`, 1 pF MIM + 1 kΩ quad-base bias per side, one-off check, not part of
the bench): lop − lon 2.05–2.17 Vpp, quad-base differential 2.03–2.14 Vpp, duty 49.3–49.7 % (typ, wcs_lv_hot,
bcs_hv_cold), no kit SOA warning. The mixer's README states it is designed for 0.6–1.2 Vpp: see "Open points".

## Planted faults (tests/test_lobuf.py)

| fault | effect (typ unless stated) | caught by |
|---|---|---|
| none | swing 2.03 Vpp, duty error 0.31 %, idd 2.94 mA, VDD_LO 1.202 V, lv peak 1.27 V | passes every row and SOA |
| lop driver PMOS 16 → 4 µm | duty error 7.2 % (swing 1.68 Vpp) | duty_error > 5 % |
| pass-device gate tied to vdd | VDD_LO 0.002 V, no switching | swing 0, duty error 50 % |
| pass device removed | VDD_LO ≈ 0 V, no switching | swing 0, duty error 50 % |
| pass-device gate tied to vss (typ_hv_hot, 2.0 V) | VDD_LO 1.90 V, lv peaks 2.0 V, idd 6.1 mA | SOA fails (DC and transient) |

The Monte Carlo test also checks that a seed repeats exactly and that two seeds give different draws (mismatch
really reaches the devices).

## Cost

One 70 ns corner transient ≈ 7 s on one free core; a 40 ns Monte Carlo run ≈ 4.5 s; the short bench (7 corners,
20 MC runs, 14 loop ACs, 7 SOA operating points) ≈ 1.5–2 min on 2 free cores. The shared machine here is often
loaded 4–5× its cores, and then the same run takes 10–15 min. No run is limited in seconds: ngspice's counts
bound it (otrex/spice.py: Newton iterations per point, at most `MAX_POINTS` points per analysis; a 70 ns corner
transient plans 14 000).

## Open points

- Swing into the mixer: the buffer drives rail to rail (≈ 2 Vpp differential at the quad bases) where the mixer
  README says 0.6–1.2 Vpp. Either the mixer accepts it (no SOA warning in the one-off check; its conversion gain
  and LO feedthrough at 2 Vpp are the mixer's to confirm) or its coupling MIMs form a divider with a shunt cap.
  A smaller buffer swing from a CMOS driver means a lower VDD_LO, i.e. a slower chain (ss/−40 °C is already the
  limiting corner).
- The emulated load (brief) is lighter than the real one at the output (0.3 pF series caps vs 1 pF + 1 kΩ): the
  real load gives *more* swing at wcs_lv_hot (2.05 vs 1.64 Vpp) because the 2 kΩ-to-1.5 V branches of the
  emulation pull on the outputs.
- Start-up: when the LO is switched on, VDD_LO dips to ≈ 1.05–1.10 V for ≈ 10 ns before the loop catches the
  current step; the outputs keep switching through it.
- Area (estimate, devices only): MIMs ≈ 3 300 µm² (2 × 30 × 30 decoupling, 20 × 20 input, 16 × 16 Miller, 5 ×
  10 × 10), pass device ≈ 600 µm × 0.45 µm in 60 × 2 fingers ≈ 1 500 µm², the rest < 500 µm²: ≈ 0.006 mm² before
  routing (budget 0.02 mm²).

## Layout

`blocks/lobuf/layout.py` (KLayout Python, kit PCells through `otrex.layout.pcells` and `otrex.layout.mos`)
draws `otrex_lobuf` with its regulator flat in one cell; the kit LVS compares it against the CDL written from
`lobuf.spice` as it stands (both subckts: `otrex_lobuf_ldo` is flattened into the top by the deck's align
step, so `fb = vlo` is checked too).

```
 y 42..72   MIM row: XCD1 XCD2 XCC (regulator)          XC1 XC2 XC3 XCDP XCDN (buffer); plates dropped on Metal3
 y 28..38   routing channel: one Metal4 track per net (shared when spans do not overlap), Metal3 risers
 y  4..28   device row: vss column | XRT(3) XRS1 XRS2 XM1 XM2 XM3 XM4 XMP(2x2) | XRTERM | INV1..3 + RF1..3,
            INV4, split, latch, XRFP XRFN XNDP XNDN XPDP XPDN
 y  0..3    supply band: vss Metal1+Metal2 (whole width), vlo Metal3 (thin-oxide PMOS), vdd Metal4 (hv PMOS)
 round      p+ guard ring (0.62 um Activ + pSD + Metal1 + Cont), 1.5 um clear of everything; its bottom side is
            joined to the vss band by Metal1 along the whole width
```

- Guard ring (`RINGS` in layout.py): the LO buffer is the tile's strongest substrate aggressor (rail-to-rail CMOS
  edges at 5-6 GHz on the drain junctions, bouncing NMOS ties). Each transistor's tie strip holds its body; the
  closed ring round the cell collects the current that spreads sideways, on the buffer's own vss band, before it
  reaches the mixer and the LNA. The verdict checks it (every device inside a closed, contacted ring: 47 items);
  a 2 um gap (`--fault ring_open`) fails with exit 1. The ring makes the cell 4.8 um wider and taller; the pins
  stay where they were, 2.4 um inside the new cell edge, and the tile routes to them as before.

- Every transistor is a kit PCell with a tie strip facing the band (`otrex.layout.mos`): p+ substrate tap for
  NMOS (vss), n+ tap in the device's NWell for PMOS (vlo for sg13_lv_pmos, vdd for sg13_hv_pmos; the 20 µm
  fingers of XM3/XM4 get a second strip along their side for the 20 µm latch-up reach, LU.a).
- XMP (w=10 µm, ng=2, m=60 in the netlist: 120 fingers of 5 µm) is drawn as 2 × 2 instances of 30 fingers of
  5 µm (the same 120 fingers, one NWell); the extraction combines them into W = 600 µm, L = 0.45 µm, which the
  CDL states as w=10u ng=2 m=60 (the kit reader multiplies W by m).
- XRF1-3, XRFP, XRFN (rppd 0.5 × 20 µm, b=1) are the kit PCell with one bend (two 20 µm legs); the deck
  extracts a bent rppd as l = leg + w with the leg spacing ps, so the CDL writes l=20.5u ps=0.18u b=1 for them.
  XRT (m=3) is three rppd in parallel.
- Pins (`<metal>/2` shape + `<metal>/25` text at the edge inside the ring): loin and vref on the left edge (Metal4), lop and
  lon on the right edge (Metal4, adjacent tracks of equal span: 29.1 µm each; their Metal3 risers total 64.9 /
  67.4 µm), vss (Metal2) and vdd (Metal4) on the bottom edge.

Verdict (kit decks, `python blocks/lobuf/layout.py`; `build/layout/lobuf/verdict.json`):

| check | result |
|---|---|
| DRC (run_drc.py, main + extra + antenna rules, no density: a block, not a tile) | 0 items (antenna included) |
| LVS (run_lvs.py, deep mode, strict ports) | match |
| guard ring | 47 devices inside a closed, contacted ring |
| cell | 218.7 × 77.3 µm = 0.0169 mm² (213.9 × 72.4 before the ring) |

Planted faults (tests/test_layout_lobuf.py, `--fault`): XN2's gate left unconnected (`gate_open`, a net opened)
→ LVS mismatch (N2, i2); XN1 drawn 5 µm wide against 6 µm in the netlist (`xn1_w`, a device mis-sized) → LVS
`N1: MatchWithWarning`, circuit NoMatch; a Metal4 bridge across the lop/lon tracks (`lop_lon_short`, a net
shorted) → LVS net `lon,lop` mismatch; a Metal1 box 0.1 µm from the vss band (`m1_space`) → DRC M1.b; XC1 drawn
without its antenna jumper (`no_jumper`, the layout before the fix) → DRC Ant.b_Metal5, Ant.b_TopMetal1,
Ant.b_TopMetal2 (3 items, nothing else). The CLI exits 1 on any DRC item, an LVS mismatch or a tool
run without a readable report. KLayout itself sometimes crashes in the kit's extra-rules deck here (signal 11
at 8 threads, seen in 2 of ~10 runs); such a run leaves no report and is re-run (up to 3 times, counted in
`verdict.json` as `drc_tool_crashes`), never counted as a pass.

Run: `.venv/bin/python blocks/lobuf/layout.py` (build + DRC + LVS, ~1 min), `--no-verify` (GDS + CDL only),
`--fault gate_open|m1_space|no_jumper|xn1_w|lop_lon_short|ring_open`, `--only drc|lvs|rings`; tests: `.venv/bin/python -m pytest tests/test_layout_lobuf.py` (~2 min).

Also in `make layout` / `make drc` / `make lvs` (`--only drc|lvs` writes `verdict_drc.json` /
`verdict_lvs.json`).

### Antenna: XC1's plate reaches XN1/XP1 through a TopMetal1 jumper

Every DRC runs the kit's antenna deck (`run_drc.py --antenna`, otrex/spiral/verify.py). Before this fix it flagged
Ant.b on Metal5, TopMetal1 and TopMetal2 at XN1's gate: net i1 joins the gates of XN1 and XP1 (2.34 µm² of gate)
to the Metal5 bottom plate of the input coupling cap XC1 (20 × 20 µm MIM, 21.2 × 21.2 µm of Metal5: 449 µm²).
i1 reaches no diffusion (its bias comes through the poly resistor XRF1), so the limit is Ant.b, 200 × the gate area;
the deck measured a cumulative ratio of 204.1 (Metal5 alone 193.2).

Fix: the Metal5 stub from XC1's plate and the Metal5 pad on top of i1's riser stack are two islands, bridged by a
1.7 µm TopMetal1 strap with one TopVia1 at each end, just below the cap (`Builder.cap(..., jumper=True)`). While
Metal1-Metal5 are etched, the gates see only their own route; the plate joins when TopMetal1 is made, and only the
strap's TopMetal1 counts at that step. Measured with the kit deck (Ant.b lowered to probe the ratio): i1's
cumulative ratio is 11.5 through Metal5 and 13.6 through TopMetal1/TopMetal2 (limit 200; was 204.1). DRC 0 items,
LVS match; cell size unchanged (213.9 × 72.4 µm).

Why a jumper and not a protection diode: both are what the field does, and electrically both are harmless here -
a minimum kit `dantenna` (0.78 × 0.78 µm n+/p-sub, model cj0 ≈ 0.94 fF/µm² plus perimeter) adds ≈ 0.6 fF at i1,
and i1 sits at XN1/XP1's trip point (≈ 0.6 V on the 1.2 V rail) with 0.60 Vpp, above vss, so the diode would stay
reverse-biased. The choice is about what each fix touches:
- the jumper changes only the drawing of one cap's plate connection: netlist, bench, CDL and LVS stay as they
  are (no new device), and the antenna deck in every DRC guards the geometry (a later re-route that loses the
  bridge fails DRC, tested with `no_jumper`);
- a diode is a new device in `lobuf.spice` and therefore in every flow that reads it: the CDL writer has no diode
  mapping yet (otrex/layout/cdl.py), `cornerDIO.lib` is not among the corner libraries every bench loads
  (otrex/corners.py), and the chain bench and the tile CDL would carry it too;
- the large area sits at one place (the plate), not along a long run, so the break belongs between the plate and
  the route. Putting it nearer the gate would gain nothing (the route up to the bridge gives ratio 11.5 of 200)
  and would need TopMetal1 over the device row; under the cap there is room for the strap with its 1.64 µm
  spacings (XC1's TopMetal1 plate, the loin strap).

Open: no parasitic extraction of this cell yet; the channel router gives each net its own track (shared only
by nets whose spans do not overlap), and no compaction was tried beyond that.
