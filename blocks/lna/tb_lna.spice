* tb_lna: the LNA in a 50-ohm system (bench). Ports V1 (portnum 1) at rfin and V2 (portnum 2) at rfout.
* {bias_mode}
XLNA rfin rfout vdd 0 vbl vcas otrex_lna
VDD vdd 0 dc {{vdd}}
{bias_lines}
{rf_lines}
* convergence aid for the operating point with the self-biased bias cell (1e10 ohm from every node to ground,
* 0.2 nA at 2 V; its noise is 60 dB below the 50-ohm source's)
.option rshunt=1e10
