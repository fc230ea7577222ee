* tb_chain: the front end between a 50-ohm RF source, a 50-ohm LO source and the IF load (bench).
* RF: EMF {rf_a} V at {f_rf} Hz; LO: EMF {lo_a} V at {f_lo} Hz (0 dBm available = 0.632 V EMF);
* IF load: 2 kohm differential (as in the mixer bench).
XFE rfin loin ifp ifn vdd 0 otrex_frontend
VDD vdd 0 dc {{vdd}}
VRF rfs 0 dc 0 sin(0 {rf_a} {f_rf})
RRF rfs rfin 50
VLO los 0 dc 0 sin(0 {lo_a} {f_lo})
RLO los loin 50
RIF ifp ifn 2k
* convergence aid for the operating point of the full chain (1e10 ohm from every node to ground: 0.2 nA at 2 V)
.option rshunt=1e10
