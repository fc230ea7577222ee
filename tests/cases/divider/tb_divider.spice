* tb_divider: bench body for otrex_divider (bench.py adds the .include of the block). The corner's supply at in,
* mid unloaded. Ideal source here only.
VIN in 0 dc {vdd}
XD in mid 0 otrex_divider
