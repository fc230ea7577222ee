* otrex_frontend - the RF-to-IF top level: bias cell, LNA, LO buffer, Gilbert mixer (blocks/<b>/<b>.spice).
* Ports: rfin (50-ohm RF, 5.2-5.8 GHz), loin (50-ohm LO from the lab source, 4.2-4.8 GHz), ifp/ifn (differential IF,
* 1 GHz), vdd (1.6-2.0 V), vss. The LNA's spiral models come from `make spirals`.
.subckt otrex_frontend rfin loin ifp ifn vdd vss
XBIAS vdd vss vbl vcas vbm vref otrex_bias
XLNA rfin rf1 vdd vss vbl vcas otrex_lna
XLOB loin lop lon vdd vss vref otrex_lobuf
XMIX rf1 lop lon ifp ifn vdd vss vbm otrex_mixer
.ends otrex_frontend
