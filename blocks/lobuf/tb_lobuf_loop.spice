* OTREX LO-buffer regulator loop gain (bench body; the bench module adds .include of blocks/lobuf/lobuf.spice,
* .lib, .param vdd, .temp). The loop is broken at the error amplifier's feedback input fb: DC closed through 1 H,
* AC driven through 1 F from VT, so T = -v(vlo)/v(fb). Load: rppd-free ideal resistor drawing iload at 1.2 V
* (the buffer's running current is ~2-3 mA, its DC-op current ~1 mA) in parallel with the buffer's own rail
* decoupling, which is inside the regulator subcircuit.
.param iload=3e-3
VDD vdd 0 dc {vdd}
VSS vss 0 dc 0
VREF vref 0 dc 1.2
XLDO vdd vss vref vlo fb otrex_lobuf_ldo
RLOAD vlo 0 {1.2/iload}
LBRK vlo fb 1
CBRK fb vac 1
VT vac 0 dc 0 ac 1
