* OTREX Gilbert mixer (blocks/mixer/README.md). Kit devices only.
* rfin : single-ended RF, 50 ohm (on-chip DC block + rppd termination)
* lop/lon : differential LO, DC-free (MIM coupled here, quad bases biased here from vdd)
* ifp/ifn : differential IF, rppd loads to vdd, MIM filter cap across
* vbm : RF-pair base bias voltage (replica voltage from the bias block)
.subckt otrex_mixer rfin lop lon ifp ifn vdd vss vbm
* --- RF input: DC block, 50-ohm termination to the AC-grounded base of Q2
XCIN  rfin b1 cap_cmim w=36e-6 l=36e-6 mm_ok=1
XRTM  b1 b2 vss rppd w=8e-6 l=1.3e-6 b=0 m=1 mm_ok=1
XCB2A b2 vss cap_cmim w=40e-6 l=40e-6 mm_ok=1
XCB2B b2 vss cap_cmim w=40e-6 l=40e-6 mm_ok=1
XRBB  vbm b2 vss rppd w=2e-6 l=3.6e-6 b=0 m=1 mm_ok=1
* --- RF pair (single-ended drive on Q1, Q2 base AC ground), no tail transistor: each emitter to vss through its
*     own degeneration resistor (DC matching), emitters joined at RF by a MIM cap (full RF transconductance)
XQ1 c1 b1 e1 vss npn13G2 Nx=4 mm_ok=1
XQ2 c2 b2 e2 vss npn13G2 Nx=4 mm_ok=1
XRE1 e1 vss vss rppd w=10e-6 l=2.8e-6 b=0 m=1 mm_ok=1
XRE2 e2 vss vss rppd w=10e-6 l=2.8e-6 b=0 m=1 mm_ok=1
XCEA e1 e2 cap_cmim w=44e-6 l=44e-6 mm_ok=1
XCEB e1 e2 cap_cmim w=44e-6 l=44e-6 mm_ok=1
* --- switching quad
XQ3 ifp qp c1 vss npn13G2 Nx=1 mm_ok=1
XQ4 ifn qn c1 vss npn13G2 Nx=1 mm_ok=1
XQ5 ifp qn c2 vss npn13G2 Nx=1 mm_ok=1
XQ6 ifn qp c2 vss npn13G2 Nx=1 mm_ok=1
* --- LO coupling and quad-base bias (divider from vdd, decoupled)
XCLP lop qp cap_cmim w=26e-6 l=26e-6 mm_ok=1
XCLN lon qn cap_cmim w=26e-6 l=26e-6 mm_ok=1
XRQ1 vdd vq vss rppd w=1e-6 l=3.6e-6 b=0 m=1 mm_ok=1
XRQ2 vq vss vss rppd w=1e-6 l=38e-6 b=0 m=1 mm_ok=1
XCVQ vq vss cap_cmim w=30e-6 l=30e-6 mm_ok=1
XRBP vq qp vss rppd w=1e-6 l=3.6e-6 b=0 m=1 mm_ok=1
XRBN vq qn vss rppd w=1e-6 l=3.6e-6 b=0 m=1 mm_ok=1
* --- IF loads and LO/RF filter cap
XRLP vdd ifp vss rppd w=4e-6 l=2.8e-6 b=0 m=1 mm_ok=1
XRLN vdd ifn vss rppd w=4e-6 l=2.8e-6 b=0 m=1 mm_ok=1
XCF  ifp ifn cap_cmim w=12e-6 l=12e-6 mm_ok=1
.ends otrex_mixer
