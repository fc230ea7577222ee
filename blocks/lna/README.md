# otrex_lna — cascode npn13G2 LNA, 5.2–5.8 GHz

Netlist `lna.spice` (one subcircuit, kit devices and our spiral models only), bench deck `tb_lna.spice`, bias
stand-in `tb_bias_emul.spice` (bench only), bench driver `otrex/benches/lna.py`, tests `tests/test_lna.py`.

## Topology and sizing

After the thesis' cascode LNA (shared/seeds/000_6bebed5b41f6d95b.txt, Fig. 3-1, sec. 3.3.1; lines 363–368).

- Q1: 4 × npn13G2 Nx=10 (40 emitters) at I_C ≈ 3.9 mA, J_C ≈ 1.55 mA/µm² — `reports/sizing.md`.
- C_x (added base–emitter MIM, thesis sec. 3.3.3) moves Y_opt so that R_opt = 50 Ω; L_e (eq. 3.5, line 453) and
  L_g (eq. 3.6, line 460) from `make sizing`, bench-tuned on the ideal-L input stage.
- L_G, L_E, L_D: octagonal TopMetal2 spirals (`make spirals`); L_D = 3.46 nH comes from
  `inductors.json` (reason inside), replacing the sizing first cut.
- Output: L_D to vdd with an rppd shunt (~290 Ω) that sets the tank resistance, series C_o1 to rfout: an
  L-match to 50 Ω. The shunt trades ≈ 2 dB of gain for a band-wide S22 at every corner.
- DC blocks (cap_cmim 4.9 pF in, C_o1 out), cascode base bypass 3.3 pF, 10 pF on vdd; base feed 5.2 kΩ rppd from
  the bias cell's replica (`vbl`), cascode base from `vcas` through 1.1 kΩ.
- C_x, C_o1 and the shunt were re-centred with Nelder-Mead over the five short corners on `tb_lna` (worst S11 and
  S22 over corners −12.2 dB), spirals fixed.

## Bias in the bench

Until the bias cell (`blocks/bias`) is wired into this bench, `tb_bias_emul.spice` stands in for it: a 1:40 replica
(npn13G2 Nx=1) at I_ref = 97.5 µA·(T/300 K)^0.3 with 40 × 5.21 kΩ in its own base path, so that its V_BE + I_B·R
equals the input device's; vcas = V_BE + 0.4·VDD (milestone 1 §3–4). Ideal sources there are bench sources.

## Measurements (`make corners-short`, short corner set) — see build/results/lna.json

Two-tone IIP3: tones 5.45/5.55 GHz on a 50 MHz grid, 20 ns settling then a 20 ns coherent window of 2048 samples
(`linearize`), −45/−40/−35 dBm per tone, slopes checked 1:1 and 3:1 before the intercept is taken. At −30 dBm per
tone the kit flags the cascode at V_CE = 1.68 V (bcs, 2.0 V, −40 °C): the LNA's large-signal limit at 2.0 V is the
npn13G2 V_CE rating, not compression.

NF is taken from `.sp` (donoise) and cross-checked with `.noise` (noiseless 50 Ω load, KIT_NOTES): they agree to
< 0.01 dB at every corner; the bench fails if they differ by > 0.1 dB.

Gain change over supply and temperature (typical process, 1.6/1.8/2.0 V × −40/27/125 °C): 1.9 dB with the
stand-in bias law (limit 2 dB): little margin, set by the bias cell's temperature law.

## Planted faults (tests/test_lna.py)

- L_e cut by one turn: L_E is a one-turn spiral, so one turn less is no coil — the emitter is tied to ground: S11
  −2.6 dB, the spec check fails (s11).
- Input device halved (2 × Nx=10): the spec check fails on S11 (−6.4 dB). NF (1.45 dB) and IIP3 (−6.9 dBm) get
  worse than the unfaulted design (1.29 dB, −4.3 dBm) but stay inside their limits (3 dB, −8 dBm): this design's
  margins are larger than the fault; issue 4 expected NF and IIP3 to fail, they do not.
