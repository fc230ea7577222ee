* tb_mixer: deck body for the Gilbert mixer bench (blocks/mixer/bench.py fills the .param lines:
*   rf_a  RF source EMF amplitude (V), 5.5 GHz, 50-ohm source  (available voltage at a matched port = rf_a/2)
*   lo_a  LO amplitude per side (V); differential LO = 4*lo_a Vpp, 4.5 GHz sine, 25-ohm source per side
*   iref  bias-block model current into the vbm replica (A); rdc_feed = 2x the block's base feed resistor
* Ideal elements here are bench-only. IF load: 2 kohm differential resistor (= 2 x 1 kohm to the IF common mode).
XMIX rfin lop lon ifp ifn vdd 0 vbm otrex_mixer
VDD vdd 0 dc {vdd}
* RF source: 50 ohm, DC-free (the block owns its DC block)
VRF rfs 0 dc 0 sin(0 {rf_a} 5.5g)
RRF rfs rfin 50
* LO: ideal differential sine around 0 V (DC-free; the block AC-couples), 25-ohm output resistance per side
VLOP lops 0 dc 0 sin(0 {lo_a} 4.5g 0 0 0)
VLON lons 0 dc 0 sin(0 {lo_a} 4.5g 0 0 180)
RLOP lops lop 25
RLON lons lon 25
* IF load
RIF ifp ifn 2k
* Bias-block model: a full-size replica of one RF-pair half (npn13G2 Nx=4, same emitter resistor R_E, base feed 2 x R_feed)
* fed by an ideal current from its own supply (not counted in the mixer current)
VBS vbs 0 dc 3
IREF vbs vbm dc {iref}
XQR vbm vbr er 0 npn13G2 Nx=4
XRR1 er 0 0 rppd w=10e-6 l=2.8e-6 b=0 m=1
XRRB vbm vbr 0 rppd w=2e-6 l=7.2e-6 b=0 m=1
CVBM vbm 0 10p
