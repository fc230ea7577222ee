* tb_lna_check: the LNA's independent check deck (otrex/lnacheck.py; not the bench's tb_lna.spice). The same circuit
* - the LNA on its real bias cell, the mixer's RF pair on vbm - between two explicit 50-ohm Thevenin sources: the EMF
* VE1 behind RS1 at rfin (port 1), VE2 behind RS2 at rfout (port 2). `.ac` with VE1 driven and VE2 at rest, then the
* other way round (alter); `.noise` at rfout against VE1, RS2 noiseless (a two-port's NF leaves out its load's noise).
XLNA rfin rfout vdd 0 vbl vcas otrex_lna
VDD vdd 0 dc {{vdd}}
* the bias cell on its own supply VDDB, so that the LNA's current is read apart from it
VDDB vddb 0 dc {{vdd}}
XBIAS vddb 0 vbl vcas vbm vref otrex_bias
{vbm_load}
VE1 e1 0 dc 0 ac 1
RS1 e1 rfin 50
VE2 e2 0 dc 0 ac 0
RS2 e2 rfout 50 noisy=0
* the operating-point aid of the LNA bench (1e10 ohm from every node to ground): part of the circuit simulated
.option rshunt=1e10
