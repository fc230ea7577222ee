* otrex_bias - OTREX bias cell (IHP SG13G2): PTAT/bandgap-referenced bias for LNA, cascode, mixer, LO regulator.
* Ports: vdd vss | vbl  LNA input-device base bias: replica 2 x npn13G2 Nx=1 = 1:20 of the 4 x Nx=10 input device,
*                |      driven by a follower (low impedance, sources the LNA base current)
*                | vcas LNA cascode base, V_BE + ~0.4 VDD (resistive, ~8 kOhm); it gates nothing inside the cell
*                | vbm  mixer RF-pair base bias: replica npn13G2 Nx=1 for the mixer's Nx=4 / 80 Ohm half, follower
*                | vref bandgap reference 1.20 V (high-impedance load < 1 uA)
* Kit devices only (npn13G2, sg13_lv_nmos/pmos, rppd, cap_cmim); mm_ok=1 on every instance for Monte Carlo.
* Every mirror PMOS is one unit (w=80u l=4u ng=8, 20-29 uA); ratios are made by counting units, never by m=.
* Thin-oxide rating (1.65 V on every terminal pair, spec/spec.toml [soa]): no sg13_lv NMOS has its drain or gate on
* vdd. The followers XMF/XMFM take their drains, and the cell's NMOS cascodes their gates, from the local rail vdf
* (<= 1.52 V at VDD = 2.0 V, >= 1.17 V at 1.6 V; see "follower rail" at the end).
* Design notes and measured results: blocks/bias/README.md.
.subckt otrex_bias vdd vss vbl vcas vbm vref
* PTAT core: Q1 (4 x Nx=1, diode) and Q2 (8 x Nx=4, n = 8) with R1 (2.83 kOhm): I_P = V_T ln(8)/R1 ~ 20 uA.
* XCNA holds the PMOS gates at vdd on a fast supply ramp (no overshoot); the start-up circuit then opens them.
* Every npn collector that a PMOS pulls up (Q2, QC, QR, QM) sits under an NMOS cascode gated by vdf, so its V_CE
* stays below vdf - V_GS (< 1.1 V at VDD = 2.0 V) also while the loops start up.
XMA_0 na na vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XMB_0 n1 na vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XCNA vdd na cap_cmim w=2.5e-05 l=2.5e-05 mm_ok=1
XQ1_0 n1 n1 vss vss npn13G2 Nx=1 mm_ok=1
XQ1_1 n1 n1 vss vss npn13G2 Nx=1 mm_ok=1
XQ1_2 n1 n1 vss vss npn13G2 Nx=1 mm_ok=1
XQ1_3 n1 n1 vss vss npn13G2 Nx=1 mm_ok=1
XQ2_0 c2 n1 e2 vss npn13G2 Nx=4 mm_ok=1
XQ2_1 c2 n1 e2 vss npn13G2 Nx=4 mm_ok=1
XQ2_2 c2 n1 e2 vss npn13G2 Nx=4 mm_ok=1
XQ2_3 c2 n1 e2 vss npn13G2 Nx=4 mm_ok=1
XQ2_4 c2 n1 e2 vss npn13G2 Nx=4 mm_ok=1
XQ2_5 c2 n1 e2 vss npn13G2 Nx=4 mm_ok=1
XQ2_6 c2 n1 e2 vss npn13G2 Nx=4 mm_ok=1
XQ2_7 c2 n1 e2 vss npn13G2 Nx=4 mm_ok=1
XR1 e2 vss vss rppd w=1e-06 l=1.074e-05 b=0 m=1 mm_ok=1
XMK2 na vdf c2 vss sg13_lv_nmos w=4e-6 l=1e-6 ng=1 m=1 mm_ok=1
* start-up: the sense PMOS XMSE copies the core current (1/4 unit) into XRSG (200 kOhm). Core off: sg = 0, XMK off,
* su = 0.75 VDD (XRS1/XRS2), the weak XMS (0.5u/8u, < 10 uA) pulls current from the PMOS gate na into n1
* (the Q1 diode) until the core conducts; drain-source <= na - n1 ~ 1 V in operation.
* Core on: sg ~ 0.77 V, XMK pulls su to ~20 mV and XMS is off (V_GS ~ 20 mV). It senses current, not a node voltage,
* so a node left charged by a fast ramp cannot fool it. Steady cost ~10 uA (XRS1) + 5 uA (XMSE).
XRS1 vdd su vss rppd w=5e-07 l=0.00039 b=0 m=1 mm_ok=1
* XRS2 (0.5 x 1170 um, 3 x XRS1) is drawn as three series 390 um segments so the layout folds into XRS1's length
XRS2A su rs2a vss rppd w=5e-07 l=0.00039 b=0 m=1 mm_ok=1
XRS2B rs2a rs2b vss rppd w=5e-07 l=0.00039 b=0 m=1 mm_ok=1
XRS2C rs2b vss vss rppd w=5e-07 l=0.00039 b=0 m=1 mm_ok=1
XMSE sg na vdd vdd sg13_lv_pmos w=2e-05 l=4e-06 ng=2 m=1 mm_ok=1
XRSG sg vss vss rppd w=5e-07 l=0.00039 b=0 m=1 mm_ok=1
XCSU su vss cap_cmim w=1e-05 l=1e-05 mm_ok=1
XCSG sg vss cap_cmim w=1e-05 l=1e-05 mm_ok=1
XMK su sg vss vss sg13_lv_nmos w=2e-6 l=1e-6 ng=1 m=1 mm_ok=1
XMS na su n1 vss sg13_lv_nmos w=5e-07 l=8e-06 ng=1 m=1 mm_ok=1
* CTAT current I_C = V_BE(QC)/RC ~ 29 uA: QC, fed with a PTAT copy, is held at its V_BE by the follower XMC
* (local loop); XMC's drain current V_BE/RC is mirrored by the diode XMPC (node pc). No zero state of its own.
XMX_0 xc na vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XQC qcc xb vss vss npn13G2 Nx=1 mm_ok=1
XMKC xc vdf qcc vss sg13_lv_nmos w=4e-6 l=1e-6 ng=1 m=1 mm_ok=1
XCXC xc vss cap_cmim w=1e-05 l=1e-05 mm_ok=1
XRC xb vss vss rppd w=5e-07 l=5.06e-05 b=0 m=1 mm_ok=1
XMC pc xc xb vss sg13_lv_nmos w=1e-05 l=1e-6 ng=1 m=1 mm_ok=1
XMPC_0 pc pc vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
* bandgap: vref = V_BE(QG)*(1 + RX/RY) + I_P*R2 ~ 1.20 V (V_BE multiplier, this kit's V_BE has a ~1.1 V
* extrapolated gap).
XMV_0 vref na vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XR2 vref dg vss rppd w=5e-07 l=3.375e-05 b=0 m=1 mm_ok=1
XQG dg gb vss vss npn13G2 Nx=1 mm_ok=1
XRX dg gb vss rppd w=1e-06 l=5.34e-05 b=0 m=1 mm_ok=1
XCVR vref vss cap_cmim w=2.5e-05 l=2.5e-05 mm_ok=1
XRY gb vss vss rppd w=5e-07 l=0.000144 b=0 m=1 mm_ok=1
* LNA replica: I_ref = 4 I_P + 4 I_C ~ 196 uA into QR_0/QR_1 (2 x npn13G2 Nx=1 = 1:20 of the 4 x Nx=10 input device;
* two instances halve the kit's per-instance area mismatch). QR's base is fed from vbl through 20 x the LNA's own
* base resistor (rppd w=1u l=20u, 5.2 kOhm; 104 kOhm), so the replica sees the LNA's base-current drop. XMF follows
* cr and drives vbl (low impedance); XCC makes cr the dominant pole, XCB bypasses the 104 kOhm.
XMRP_0 cr na vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XMRP_1 cr na vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XMRP_2 cr na vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XMRP_3 cr na vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XMRC_0 cr pc vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XMRC_1 cr pc vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XMRC_2 cr pc vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XMRC_3 cr pc vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XQR_0 qrc br vss vss npn13G2 Nx=1 mm_ok=1
XQR_1 qrc br vss vss npn13G2 Nx=1 mm_ok=1
XMKR cr vdf qrc vss sg13_lv_nmos w=16e-6 l=1e-6 ng=2 m=1 mm_ok=1
XRR0 vbl rr1 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR1 rr1 rr2 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR2 rr2 rr3 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR3 rr3 rr4 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR4 rr4 rr5 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR5 rr5 rr6 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR6 rr6 rr7 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR7 rr7 rr8 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR8 rr8 rr9 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR9 rr9 rr10 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR10 rr10 rr11 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR11 rr11 rr12 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR12 rr12 rr13 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR13 rr13 rr14 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR14 rr14 rr15 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR15 rr15 rr16 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR16 rr16 rr17 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR17 rr17 rr18 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR18 rr18 rr19 vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XRR19 rr19 br vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XCB vbl br cap_cmim w=1.8e-05 l=1.8e-05 mm_ok=1
XCC cr vss cap_cmim w=3.6e-05 l=3.6e-05 mm_ok=1
XMF vdf cr vbl vss sg13_lv_nmos w=1e-05 l=1e-6 ng=1 m=1 mm_ok=1
XRPD vbl vss vss rppd w=5e-07 l=7.7e-05 b=0 m=1 mm_ok=1
* mixer replica: I_m = 2 I_P + I_C ~ 69 uA into QM (Nx=1) with RM (2.59 kOhm). The mixer half (Nx=4, 80 Ohm, 1.5 mA)
* runs at 5.4x QM's current density: RM ~ 21.7 x 80 Ohm + V_T ln(5.4)/I_m + base-feed drop gives its base voltage;
* the extra PTAT share of I_m tracks the V_T ln(5.4) term (mixer current -5 %/+7 % over -40..125 C).
XMMP_0 cm na vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XMMP_1 cm na vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XMMC_0 cm pc vdd vdd sg13_lv_pmos w=8e-05 l=4e-06 ng=8 m=1 mm_ok=1
XQM qmc vbm em vss npn13G2 Nx=1 mm_ok=1
XMKM cm vdf qmc vss sg13_lv_nmos w=8e-6 l=1e-6 ng=1 m=1 mm_ok=1
XRM em vss vss rppd w=1e-06 l=9.8e-06 b=0 m=1 mm_ok=1
XCM cm vss cap_cmim w=3.6e-05 l=3.6e-05 mm_ok=1
XMFM vdf cm vbm vss sg13_lv_nmos w=2e-05 l=1e-6 ng=2 m=1 mm_ok=1
XRPDM vbm vss vss rppd w=5e-07 l=7.7e-05 b=0 m=1 mm_ok=1
* cascode base: vcas = V_BE(QD) + V(xd), divider XRA/XRB from vdd, QD fed by XRT: LNA V_CE1 = 0.36-0.43 VDD.
XRT vdd vcas vss rppd w=1e-06 l=4e-05 b=0 m=1 mm_ok=1
XQD vcas vcas xd vss npn13G2 Nx=1 mm_ok=1
XRA vdd xd vss rppd w=1e-06 l=4e-05 b=0 m=1 mm_ok=1
XRB xd vss vss rppd w=1e-06 l=2.75e-05 b=0 m=1 mm_ok=1
* follower rail vdf: the drains of XMF/XMFM and the gates of XMK2/XMKC/XMKR/XMKM. XRD (~5 kOhm) feeds it from vdd;
* the PMOS XMDC (source and NWell on vdf, gate on the divider tap xd, drain to vss) clamps it at xd + |V_GS|:
* 1.17-1.23 V at VDD = 1.6 V (the followers keep >= 0.2 V of V_DS) and 1.47-1.52 V at 2.0 V, so every
* sg13_lv terminal pair stays <= 1.65 V. XMDC's own pairs are at most vdf (NWell on its source, not on vdd).
* The clamp sinks what the followers do not take (most at 2.0 V). XMFM is 2 x 10 um wide so that its V_GS, and the
* mixer replica node cm above it, leave the PMOS units >= 0.13 V at 1.6 V, -40 C.
* With the gates on vdf instead of vcas, XMKR (2 x 8 um) and XMKM (8 um) are twice their former width, so that
* QR and QM keep V_BC <= +0.3 V (forward, far from saturation) at 1.6 V, -40 C. sg13_hv devices were measured
* and not used here: their V_GS (0.76-0.93 V at 30 uA, -40 C) leaves no headroom at 1.6 V (blocks/bias/README.md).
XRD vdd vdf vss rppd w=1e-6 l=19e-6 b=0 m=1 mm_ok=1
XMDC vss xd vdf vdf sg13_lv_pmos w=2e-05 l=1e-06 ng=2 m=1 mm_ok=1
.ends otrex_bias
