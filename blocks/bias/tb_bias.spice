* tb_bias: bench body for otrex_bias (the bench module otrex/benches/bias.py adds the .include of the block,
* replaces the VDD line for the start-up ramps and adds .ic lines for the forced zero-current start).
* Ideal sources here only. Loads emulate what the blocks connect to each port:
*  vbl : LNA input device 4 x npn13G2 Nx=10 (40 emitters), base fed through ONE 5.0 kOhm rppd unit (the LNA's base
*        resistor, w=1u l=19.2u), collector held at 0.8 V by VCL. -i(VCL) is "the LNA bias current".
*  vcas: LNA cascode device 4 x Nx=10, collector at VDD, emitter to ground through 190 Ohm (~3.9 mA at V_CE1 ~ 0.74 V;
*        a resistor, not a current source, so a ramp never drives the emitter negative): its base current loads vcas
*        and v(ec) is the input device's V_CE1.
*  vbm : mixer RF pair 2 x npn13G2 Nx=4 with 60 Ohm emitter degeneration, collectors at 1.0 V; -i(VCM) = both sides.
*  vref: no load (the LO-buffer regulator's error-amplifier input draws < 1 uA).
VDD vdd 0 dc {vdd}
XB vdd 0 vbl vcas vbm vref otrex_bias
* LNA input device emulation
VCL cl 0 dc 0.8
XRL vbl bl 0 rppd w=1e-6 l=19.2e-6 b=0 m=1 mm_ok=1
XQL0 cl bl 0 0 npn13G2 Nx=10 mm_ok=1
XQL1 cl bl 0 0 npn13G2 Nx=10 mm_ok=1
XQL2 cl bl 0 0 npn13G2 Nx=10 mm_ok=1
XQL3 cl bl 0 0 npn13G2 Nx=10 mm_ok=1
* LNA cascode device emulation
ECC vcc 0 vdd 0 1
XQC vcc vcas ec 0 npn13G2 Nx=10 m=4
RCE ec 0 190
* mixer RF pair emulation
VCM cmx 0 dc 1.0
XQX1 cmx vbm ex1 0 npn13G2 Nx=4 mm_ok=1
RX1 ex1 0 60
XQX2 cmx vbm ex2 0 npn13G2 Nx=4 mm_ok=1
RX2 ex2 0 60
