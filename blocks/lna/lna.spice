* otrex_lna - cascode npn13G2 LNA with inductive emitter degeneration, 5.2-5.8 GHz
* Topology after the 802.11a LNA thesis (shared/seeds/000_6bebed5b41f6d95b.txt, Fig. 3-1, sec. 3.3.1).
* Sizes from reports/sizing.json (make sizing): Q1 = 4 x npn13G2 Nx=10 at I_C ~ 3.9 mA, C_x (added C_be,
* sec. 3.3.3), L_e, L_g; the output: L_d (3.46 nH, blocks/lna/inductors.json) with a ~360-ohm shunt, C_o1 in an
* L-match to 50 ohm and a ~220-ohm shunt R_o at rfout. C_x, C_o1, the tank shunt and R_o were re-centred jointly on
* the schematic and on the extracted layout at the seven short corners (blocks/lna/README.md, "Output match with
* R_o"). Spirals L_G, L_E, L_D are
* our octagonal spirals; their models come from `make spirals` (build/spirals/models/L_*.spice, pins a b sub).
* Only kit devices and spiral models here: DC blocks and bypasses are cap_cmim, bias feeds are rppd.
*
* Ports: rfin (50-ohm RF in), rfout (50-ohm RF out), vdd, vss,
*        vbl  (DC base voltage of the input device from the bias cell's replica),
*        vcas (cascode base voltage from the bias cell)
.subckt otrex_lna rfin rfout vdd vss vbl vcas cxw=6.1e-6 cow=13.9e-6 rshl=2.56e-6
* on-chip DC block at the input, 4.9 pF (X = 5.9 ohm at 5.5 GHz)
XCIN rfin g1 cap_cmim w=57e-6 l=57e-6 mm_ok=1
* L_g in series with the base
XLG g1 b vss L_G
* base bias from the replica through 5.2 kohm rppd (1 um x 20 um): far above |Z_in| ~ 50 ohm
XRB vbl b vss rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
* input device: 4 x npn13G2 Nx=10 (40 emitters)
XQ1A c1 b e vss npn13G2 Nx=10 mm_ok=1
XQ1B c1 b e vss npn13G2 Nx=10 mm_ok=1
XQ1C c1 b e vss npn13G2 Nx=10 mm_ok=1
XQ1D c1 b e vss npn13G2 Nx=10 mm_ok=1
* added base-emitter capacitance C_x for the simultaneous noise and power match
XCX b e cap_cmim w={cxw} l={cxw} mm_ok=1
* emitter degeneration L_e
XLE e vss vss L_E
* cascode, base bypassed to vss (3.4 pF), fed from vcas through 1.1 kohm rppd
XQ2 c2 bc c1 vss npn13G2 Nx=10 mm_ok=1
XRC vcas bc vss rppd w=1e-6 l=4e-6 b=0 m=1 mm_ok=1
XCBC bc vss cap_cmim w=47e-6 l=47e-6 mm_ok=1
* load L_d to vdd with a ~360-ohm shunt that sets the tank resistance the output match transforms to 50 ohm
* (and de-Qs the load for a band-wide S22 over corners); output series C_o1 to rfout. The shunt is rppd (flat in
* temperature) in series with 12 squares of rsil (+0.3 %/K): the tank resistance rises with temperature and
* offsets the input stage's transconductance loss as f_T falls (350 -> 294 GHz), gain change over -40..125 C
* 2.1 -> 1.5 dB at 1.8 V (blocks/lna/README.md).
XLD vdd c2 vss L_D
XRSH vdd rsh vss rppd w=2e-6 l={rshl} b=0 m=1 mm_ok=1
XRSL rsh c2 vss rsil w=2e-6 l=24e-6 b=0 m=1 mm_ok=1
XCO c2 rfout cap_cmim w={cow} l={cow} mm_ok=1
* R_o: ~220-ohm rppd from rfout to vss (no DC: C_o1 blocks it). With the de-Q split between the tank shunt and the
* port, the port sees a real part near 50 ohm off the tank resonance too, so S22 no longer rests on the L-match's
* resonance alone, which moves +-5 % with the MIM corner (cap_bcs/wcs: C x 0.9/1.1) and ~8 % down with the
* layout's c2 wire C and the rfout/vdd line inductance. Its noise enters after the gain (NF at typ 1.225 -> 1.232 dB).
XRO rfout vss vss rppd w=2e-6 l=1.32e-6 b=0 m=1 mm_ok=1
* supply decoupling on the LNA's own vdd, 10 pF
XCDD vdd vss cap_cmim w=80e-6 l=80e-6 mm_ok=1
.ends otrex_lna
