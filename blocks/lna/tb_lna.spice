* tb_lna: the LNA in a 50-ohm system (bench). Ports V1 (portnum 1) at rfin and V2 (portnum 2) at rfout.
* {bias_mode}
XLNA rfin rfout vdd 0 vbl vcas otrex_lna
VDD vdd 0 dc {{vdd}}
{bias_lines}
{rf_lines}
