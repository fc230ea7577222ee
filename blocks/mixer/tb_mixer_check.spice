* tb_mixer_check: the deck body of the mixer's independent check (blocks/mixer/check.py), its own - the bench's deck
* (tb_mixer.spice) is not read. check.py puts before it the block (mixer.spice or its extraction), the extraction's
* RC level and one .param line:
*   emf   RF Thevenin EMF amplitude (V) at 5.5 GHz; 0: the RF port is the 50-ohm termination alone (RF off)
*   lop   LO amplitude of each side (V) at 4.5 GHz: 1.0 Vpp differential = 2 x 0.25 V, each behind 25 ohm
*   ibias the bias current of the vbm replica (A)
* The mixer's supply is VCC (its current is mixer.idd); the replica has its own (VREP), not counted.
* Order matters for Monte Carlo: the kit's *_mismatch sections draw each instance's parameters in netlist order, so
* the block (XMIX) comes first and the replica after it, each device of it in the bench's order (npn, emitter rppd,
* base-feed rppd): seed s then draws what the bench's seed s draws (tests/test_mixer_check.py compares draw by draw).
XMIX rfin lop lon ifp ifn vcc 0 vbm otrex_mixer
XREP vbm vrep otrex_mixer_check_replica
.subckt otrex_mixer_check_replica vbm vrep
* the vbm source the block expects (blocks/mixer/README.md, "Interface to the bias block"): one RF-pair half, npn13G2
* Nx=4 on an 80-ohm rppd emitter resistor, base fed through 2 x the block's 500-ohm base feed, at ibias
IB vrep vbm dc {ibias}
XQ vbm vb ve 0 npn13G2 Nx=4
XRE ve 0 0 rppd w=10e-6 l=2.8e-6 b=0 m=1
XRB vbm vb 0 rppd w=2e-6 l=7.2e-6 b=0 m=1
CD vbm 0 10p
.ends otrex_mixer_check_replica
VREP vrep 0 dc 3
VCC vcc 0 dc {vdd}
* RF port: a Thevenin source, EMF behind 50 ohm (with emf = 0 the 50-ohm termination of the RF-off draws)
BRF rfe 0 v = {emf} * sin(2 * pi * 5.5e9 * time)
RRF rfe rfin 50
* LO: each side a 0.25 V sine behind 25 ohm, the two in antiphase (DC-free: the block AC-couples the LO)
BLOP loe_p 0 v = {lop} * sin(2 * pi * 4.5e9 * time)
BLON loe_n 0 v = -{lop} * sin(2 * pi * 4.5e9 * time)
RLOP loe_p lop 25
RLON loe_n lon 25
* IF: the 2 kohm differential load, as two 1 kohm halves to the IF common mode's virtual point (no current flows
* there for a differential signal; for the DC common mode the point floats with the halves in series: 2 kohm)
RIFP ifp ifm 1k
RIFN ifm ifn 1k
