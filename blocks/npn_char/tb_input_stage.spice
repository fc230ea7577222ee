* tb_input_stage: the degenerated cascode input stage of the LNA for the sizing check (bench only).
* Ideal L_g, L_e and C_x here by design (issue 2: ideal L allowed in this bench only); the block uses spirals
* and a MIM capacitor. Q1 = {m} x npn13G2 Nx={nx}; cascode Q2 = npn13G2 Nx={nx}; output into a 50-ohm port.
XQ1 c1 b e 0 npn13G2 Nx={nx} m={m}
LE e 0 {l_e}
CX b e {c_x}
LG g b {l_g}
XQ2 c2 vcas c1 0 npn13G2 Nx={nx}
VCAS vcas 0 dc {vcas}
LB b bb 1
VBB bb 0 dc {vbb}
LC c2 cc 1
VIC vcc cc dc 0
VCC vcc 0 dc {vcc}
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
C1 p1 g 1
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
C2 p2 c2 1
