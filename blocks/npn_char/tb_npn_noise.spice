* tb_npn_noise: noise and small-signal parameters of one npn13G2, Nx = {nx}, I_E = {ie} A, Vce = {vce} V
* Bench only: ideal feeds and blocks set the bias without adding noise (ideal L, C, sources are noiseless).
* The emitter current is forced by IE and the emitter is grounded for AC by CE; the collector supply follows the
* emitter (EC) so that Vce = {vce} V whatever V_BE is. VIC measures I_C; VBB measures I_B.
XQ c b e 0 npn13G2 Nx={nx}
IE e ebias dc {ie}
VEB ebias 0 dc -3
CE e 0 1
LB b bb 1
VBB bb 0 dc 0
LC c cm 1
VIC cc cm dc 0
EC cc ecc e 0 1
VCE ecc 0 dc {vce}
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
C1 p1 b 1
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
C2 p2 c 1
