* tb_lobuf_check: deck body of the LO buffer's independent check (blocks/lobuf/check.py; otrex/crosscheck.py). It is
* written apart from the bench's tb_lobuf.spice and shares only the block (otrex_lobuf, included by check.py) and
* the kit. The conditions are the rows' (spec/spec.toml lobuf.*, f_LO 4.5 GHz):
*  LO     a 50-ohm lab source at 0 dBm available: a sine of 0.632 V EMF amplitude behind RLAB. check.py writes the
*         frequency and amplitude into the .param line.
*  load   per output, the mixer quad's two bases as the mixer drives them (blocks/mixer/mixer.spice): a 14 x 14 um
*         cap_cmim coupling capacitor into 60 fF to ground and 2 kohm to the 1.5 V base bias, twice.
*  vref   the bandgap reference, 1.2 V (the bias cell's vref; ideal here).
* VSUP is the chip supply; -i(VSUP) is the buffer's and its regulator's current (lobuf.idd).
.param f_lo=4.5e9 a_lo=0.632
VSUP vdd 0 dc {vdd}
VGND vss 0 dc 0
VBG vref 0 dc 1.2
VGEN gen 0 dc 0 sin(0 {a_lo} {f_lo} 0 0 0)
RLAB gen loin 50
XBUF loin lop lon vdd vss vref otrex_lobuf
VBASE qbias 0 dc 1.5
* positive output: two quad bases
XKP1 lop bp1 cap_cmim w=14e-6 l=14e-6
CBP1 bp1 0 60f
RBP1 bp1 qbias 2k
XKP2 lop bp2 cap_cmim w=14e-6 l=14e-6
CBP2 bp2 0 60f
RBP2 bp2 qbias 2k
* negative output: two quad bases
XKN1 lon bn1 cap_cmim w=14e-6 l=14e-6
CBN1 bn1 0 60f
RBN1 bn1 qbias 2k
XKN2 lon bn2 cap_cmim w=14e-6 l=14e-6
CBN2 bn2 0 60f
RBN2 bn2 qbias 2k
