* OTREX LO buffer: 50-ohm terminated input, AC-coupled self-biased CMOS inverter stages, a single-to-differential
* split into two cross-coupled chains and AC-coupled self-biased output drivers, all on the regulated rail
* VDD_LO = vref (~1.2 V) made by otrex_lobuf_ldo (sg13_hv_pmos pass device + sg13_hv error amplifier, cap_cmim
* decoupling). Only the regulator (hv devices, 3.3 V rated) touches vdd (1.6-2.0 V); every sg13_lv device sits
* between vss and VDD_LO.
* Kit devices only. Every kit device carries mm_ok=1 so Monte Carlo (mismatch sections) reaches it.
* Design notes and numbers: blocks/lobuf/README.md.

* ------------------------------------------------------------------------------------------------ regulator
* Error amplifier: sg13_hv_nmos pair with rppd source degeneration and rppd tail, sg13_hv_pmos mirror load from
* vdd. VDD_LO feeds the diode side (non-inverting for the loop), vref the output side. The gate node of the pass
* device is the dominant pole (XCC to vdd, which also makes the gate follow vdd: supply rejection).
* fb is the feedback input (tied to vlo by otrex_lobuf; a separate port so a bench can break the loop).
.subckt otrex_lobuf_ldo vdd vss vref vlo fb
* input pair (hv: the drains see up to vdd = 2.0 V)
XM1 da fb sa vss sg13_hv_nmos w=16e-6 l=1e-6 ng=1 m=1 mm_ok=1
XM2 gp vref sb vss sg13_hv_nmos w=16e-6 l=1e-6 ng=1 m=1 mm_ok=1
XRS1 sa tail vss rppd w=1e-6 l=12e-6 b=0 m=1 mm_ok=1
XRS2 sb tail vss rppd w=1e-6 l=12e-6 b=0 m=1 mm_ok=1
XRT tail vss vss rppd w=1e-6 l=10e-6 b=0 m=3 mm_ok=1
* mirror load
XM3 da da vdd vdd sg13_hv_pmos w=20e-6 l=1e-6 ng=1 m=1 mm_ok=1
XM4 gp da vdd vdd sg13_hv_pmos w=20e-6 l=1e-6 ng=1 m=1 mm_ok=1
* pass device
XMP vlo gp vdd vdd sg13_hv_pmos w=10e-6 l=0.45e-6 ng=2 m=60 mm_ok=1
* compensation (gate to vdd) and decoupling of VDD_LO
XCC vlo gp cap_cmim w=16e-6 l=16e-6 mm_ok=1
XCD1 vlo vss cap_cmim w=30e-6 l=30e-6 mm_ok=1
XCD2 vlo vss cap_cmim w=30e-6 l=30e-6 mm_ok=1
.ends otrex_lobuf_ldo

* ------------------------------------------------------------------------------------------------ buffer
.subckt otrex_lobuf loin lop lon vdd vss vref
XLDO vdd vss vref vlo vlo otrex_lobuf_ldo
* 50-ohm termination of the lab source (rsil, 7 ohm/sq) and AC coupling into the first stage
XRTERM loin vss vss rsil w=2e-6 l=14e-6 b=0 m=1 mm_ok=1
XC1 loin i1 cap_cmim w=20e-6 l=20e-6 mm_ok=1
* stages 1-3: AC-coupled inverters, each self-biased at its own trip point by an rppd feedback resistor; the
* coupling puts each trip point at the mean of that stage's input, which pulls the duty cycle back to 50 %.
XN1 s1 i1 vss vss sg13_lv_nmos w=6e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XP1 s1 i1 vlo vlo sg13_lv_pmos w=12e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XRF1 i1 s1 vss rppd w=0.5e-6 l=20e-6 b=1 m=1 mm_ok=1
XC2 s1 i2 cap_cmim w=10e-6 l=10e-6 mm_ok=1
XN2 s2 i2 vss vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XP2 s2 i2 vlo vlo sg13_lv_pmos w=8e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XRF2 i2 s2 vss rppd w=0.5e-6 l=20e-6 b=1 m=1 mm_ok=1
XC3 s2 i3 cap_cmim w=10e-6 l=10e-6 mm_ok=1
XN3 x i3 vss vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XP3 x i3 vlo vlo sg13_lv_pmos w=8e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XRF3 i3 x vss rppd w=0.5e-6 l=20e-6 b=1 m=1 mm_ok=1
* complementary tap y = not x
XN4 y x vss vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XP4 y x vlo vlo sg13_lv_pmos w=8e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
* two equal chains from x and y; the weak cross-coupled pair pulls the one-inverter skew between them out
XNP1 p1 x vss vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XPP1 p1 x vlo vlo sg13_lv_pmos w=8e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XNN1 n1 y vss vss sg13_lv_nmos w=4e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XPN1 n1 y vlo vlo sg13_lv_pmos w=8e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XNXA n1 p1 vss vss sg13_lv_nmos w=0.75e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XPXA n1 p1 vlo vlo sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XNXB p1 n1 vss vss sg13_lv_nmos w=0.75e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
XPXB p1 n1 vlo vlo sg13_lv_pmos w=1.5e-6 l=0.13e-6 ng=1 m=1 mm_ok=1
* output drivers, AC-coupled and self-biased (each output is centred on its own trip point: 50 % duty)
XCDP p1 dpi cap_cmim w=10e-6 l=10e-6 mm_ok=1
XCDN n1 dni cap_cmim w=10e-6 l=10e-6 mm_ok=1
XRFP dpi lop vss rppd w=0.5e-6 l=20e-6 b=1 m=1 mm_ok=1
XRFN dni lon vss rppd w=0.5e-6 l=20e-6 b=1 m=1 mm_ok=1
XNDP lop dpi vss vss sg13_lv_nmos w=8e-6 l=0.13e-6 ng=4 m=1 mm_ok=1
XPDP lop dpi vlo vlo sg13_lv_pmos w=16e-6 l=0.13e-6 ng=4 m=1 mm_ok=1
XNDN lon dni vss vss sg13_lv_nmos w=8e-6 l=0.13e-6 ng=4 m=1 mm_ok=1
XPDN lon dni vlo vlo sg13_lv_pmos w=16e-6 l=0.13e-6 ng=4 m=1 mm_ok=1
.ends otrex_lobuf
