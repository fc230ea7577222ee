* tb_chain_check: the deck of the chain's independent check (blocks/chain/check.py; not the bench's tb_chain.spice).
* The front end driven by Norton sources: the RF tone as a current source IRF of {i_rf} A into rfin beside its
* 50-ohm source resistor RRF (available power (I 50)^2 / (8 50)), the LO likewise, {i_lo} A beside RLO (0 dBm
* available, as the bench's 0.632 V EMF behind 50 ohm); the IF across the 2 kohm differential load.
XFE rfin loin ifp ifn vdd 0 otrex_frontend
VDD vdd 0 dc {{vdd}}
IRF 0 rfin dc 0 sin(0 {i_rf} {f_rf})
RRF rfin 0 50
ILO 0 loin dc 0 sin(0 {i_lo} {f_lo})
RLO loin 0 50
RIF ifp ifn 2k
* the operating-point aid of the chain bench (1e10 ohm from every node to ground): part of the circuit simulated
.option rshunt=1e10
