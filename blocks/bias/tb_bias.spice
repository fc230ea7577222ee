* tb_bias: bench body for otrex_bias (blocks/bias/bench.py adds the .include of the block, replaces the VDD line
* for the start-up ramps and adds .ic lines for the forced zero-current start). Ideal sources here only.
* The loads copy what the blocks connect to each port (blocks/lna/lna.spice, blocks/mixer/mixer.spice):
*  vbl : LNA input device 4 x npn13G2 Nx=10 (40 emitters), base fed through the LNA's 5.2 kOhm rppd (w=1u l=20u),
*        collector held at 0.8 V by VCL. -i(VCL) is "the LNA bias current".
*  vcas: LNA cascode device npn13G2 Nx=10, base through the LNA's 1.1 kOhm rppd (w=1u l=4u), collector at VDD,
*        emitter to ground through 190 Ohm (~3.9 mA at V_CE1 ~ 0.74 V; a resistor, not a current source, so that a
*        supply ramp never drives the emitter negative). v(ec) is the input device's V_CE1.
*  vbm : mixer RF pair 2 x npn13G2 Nx=4, each with its 80 Ohm emitter rppd (w=10u l=2.8u), bases fed through the
*        mixer's 500 Ohm rppd (w=2u l=3.6u) and 51 Ohm termination (w=8u l=1.3u); collectors at 1.0 V.
*        -i(VCM) = both halves.
*  vref: no load (the LO-buffer regulator's error-amplifier input draws < 1 uA).
VDD vdd 0 dc {vdd}
XB vdd 0 vbl vcas vbm vref otrex_bias
* LNA input device
VCL cl 0 dc 0.8
XRL vbl bl 0 rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XQL0 cl bl 0 0 npn13G2 Nx=10 mm_ok=1
XQL1 cl bl 0 0 npn13G2 Nx=10 mm_ok=1
XQL2 cl bl 0 0 npn13G2 Nx=10 mm_ok=1
XQL3 cl bl 0 0 npn13G2 Nx=10 mm_ok=1
* LNA cascode device
ECC vcc 0 vdd 0 1
XRCB vcas bc 0 rppd w=1e-6 l=4e-6 b=0 m=1 mm_ok=1
XQC vcc bc ec 0 npn13G2 Nx=10 mm_ok=1
RCE ec 0 190
