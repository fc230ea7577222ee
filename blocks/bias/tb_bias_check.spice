* tb_bias_check: deck body of the bias cell's independent check (blocks/bias/check.py; otrex/crosscheck.py). It is
* written apart from the bench's tb_bias.spice / tb_load_vbm.spice and shares only the cell (otrex_bias, included
* by check.py) and the kit. The loads are what the blocks connect to each port (blocks/lna/lna.spice,
* blocks/mixer/mixer.spice), as the row definitions take them (spec/spec.toml bias.*):
*  vbl : the LNA input device, 4 x npn13G2 Nx=10, base through the LNA's base rppd (1 x 20 um), collector held at
*        0.8 V by VLNA; -i(VLNA) is the LNA bias current of bias.drift.
*  vcas: the LNA cascode device, npn13G2 Nx=10, base through the LNA's rppd (1 x 4 um), collector on the supply
*        (through ESUP, a copy of the supply that is not VSUP: bias.idd is the cell's own current), emitter to
*        ground through 190 Ohm (V_CE1 ~ 0.74 V).
*  vbm : the mixer RF pair, 2 x npn13G2 Nx=4 with 80 Ohm emitter rppd (10 x 2.8 um), bases through the mixer's
*        500 Ohm (2 x 3.6 um) and 51 Ohm (8 x 1.3 um) rppd, collectors held at 1.0 V by VMIX.
*  vref: open (the LO-buffer regulator's input draws < 1 uA).
* VSUP is the supply: check.py sweeps it (.dc) and ramps it (its pwl below is replaced per ramp). Ideal sources
* here are bench sources only.
VSUP vdd 0 dc {vdd}
XCELL vdd 0 vbl vcas vbm vref otrex_bias
* LNA input device (4 x Nx=10)
VLNA lnac 0 dc 0.8
XRBL vbl lnab 0 rppd w=1e-6 l=20e-6 b=0 m=1 mm_ok=1
XQIN1 lnac lnab 0 0 npn13G2 Nx=10 mm_ok=1
XQIN2 lnac lnab 0 0 npn13G2 Nx=10 mm_ok=1
XQIN3 lnac lnab 0 0 npn13G2 Nx=10 mm_ok=1
XQIN4 lnac lnab 0 0 npn13G2 Nx=10 mm_ok=1
* LNA cascode device
ESUP cascc 0 vdd 0 1
XRBC vcas cascb 0 rppd w=1e-6 l=4e-6 b=0 m=1 mm_ok=1
XQCAS cascc cascb case 0 npn13G2 Nx=10 mm_ok=1
RCASE case 0 190
* mixer RF pair on vbm
VMIX mixc 0 dc 1.0
XRMB vbm mixb 0 rppd w=2e-6 l=3.6e-6 b=0 m=1 mm_ok=1
XRMT mixb mixt 0 rppd w=8e-6 l=1.3e-6 b=0 m=1 mm_ok=1
XQRFA mixc mixt mixea 0 npn13G2 Nx=4 mm_ok=1
XREA mixea 0 0 rppd w=10e-6 l=2.8e-6 b=0 m=1 mm_ok=1
XQRFB mixc mixb mixeb 0 npn13G2 Nx=4 mm_ok=1
XREB mixeb 0 0 rppd w=10e-6 l=2.8e-6 b=0 m=1 mm_ok=1
