* bias_emul: bench stand-in for the bias cell (ideal sources allowed here only): a 1:40 replica of the input
* device (npn13G2 Nx=1) fed with I_ref(T) following the milestone-1 law I ~ T^0.3, with 40 x the LNA's base-feed
* resistance in its own base path, so that the replica's V_BE + I_B R drop equals the input device's; buffered
* ideally to vbl. vcas = V_BE(replica) + 0.4 VDD.
IREF vdd vrep dc {iref}
RBR vrep vrb {rb40}
XQR vrep vrb 0 0 npn13G2 Nx=1
EBL vbl 0 vrep 0 1
ECAS vcas vx vrb 0 1
VX vx 0 dc {{0.4*vdd}}
