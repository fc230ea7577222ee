* OTREX LO buffer bench body (the bench module adds .include of blocks/lobuf/lobuf.spice, .lib, .param vdd, .temp).
* Sources: chip supply vdd (corner), bandgap vref = 1.2 V (ideal here), LO from a 50-ohm lab source:
* 0 dBm available power = 0.632 V EMF amplitude (0.316 V across a matched 50-ohm load).
* Mixer load, emulated per output side: 2 x (cap_cmim 14 x 14 um (~0.30 pF) in series into 60 fF || 2 kohm to an
* ideal 1.5 V) - the two quad bases each output drives through the mixer's own coupling capacitors.
.param flo=4.5e9 vemf=0.632
VDD vdd 0 dc {vdd}
VSS vss 0 dc 0
VREF vref 0 dc 1.2
VLO src 0 dc 0 sin(0 {vemf} {flo} 0 0 0)
RSRC src loin 50
VQB vqb 0 dc 1.5
XDUT loin lop lon vdd vss vref otrex_lobuf
XCP1 lop qp1 cap_cmim w=14e-6 l=14e-6
XCP2 lop qp2 cap_cmim w=14e-6 l=14e-6
XCN1 lon qn1 cap_cmim w=14e-6 l=14e-6
XCN2 lon qn2 cap_cmim w=14e-6 l=14e-6
CQP1 qp1 0 60f
CQP2 qp2 0 60f
CQN1 qn1 0 60f
CQN2 qn2 0 60f
RQP1 qp1 vqb 2k
RQP2 qp2 vqb 2k
RQN1 qn1 vqb 2k
RQN2 qn2 vqb 2k
