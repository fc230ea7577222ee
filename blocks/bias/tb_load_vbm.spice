* tb_load_vbm: bench load of the bias cell's vbm port - the mixer's RF pair as blocks/mixer/mixer.spice connects it
* (shared by the bias and LNA benches; ideal sources here are bench sources).
VCM cmx 0 dc 1.0
XRBB vbm bm2 0 rppd w=2e-6 l=3.6e-6 b=0 m=1 mm_ok=1
XRTM bm2 bm1 0 rppd w=8e-6 l=1.3e-6 b=0 m=1 mm_ok=1
XQX1 cmx bm1 ex1 0 npn13G2 Nx=4 mm_ok=1
XRX1 ex1 0 0 rppd w=10e-6 l=2.8e-6 b=0 m=1 mm_ok=1
XQX2 cmx bm2 ex2 0 npn13G2 Nx=4 mm_ok=1
XRX2 ex2 0 0 rppd w=10e-6 l=2.8e-6 b=0 m=1 mm_ok=1
