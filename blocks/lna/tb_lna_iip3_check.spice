* tb_lna_iip3_check: the deck of the LNA's independent IIP3 check (otrex/lnacheck.py; not the bench's tb_lna.spice).
* The same circuit - the LNA on its real bias cell, the mixer's RF pair on vbm - driven by a Norton source: the two
* tones as current sources IT1, IT2 into rfin, each of amplitude E/50 (E: the EMF per tone of the bench's Thevenin
* form; the same available power), beside the 50-ohm source resistor RS1; the 50-ohm load RS2 at rfout.
XLNA rfin rfout vdd 0 vbl vcas otrex_lna
VDD vdd 0 dc {{vdd}}
* the bias cell on its own supply VDDB, as in the S-parameter check deck
VDDB vddb 0 dc {{vdd}}
XBIAS vddb 0 vbl vcas vbm vref otrex_bias
{vbm_load}
IT1 0 rfin dc 0 sin(0 {i_tone} {f1})
IT2 0 rfin dc 0 sin(0 {i_tone} {f2})
RS1 rfin 0 50
RS2 rfout 0 50
* the operating-point aid of the LNA bench (1e10 ohm from every node to ground): part of the circuit simulated
.option rshunt=1e10
