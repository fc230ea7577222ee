* tb_ideal_commutator: validation circuit for the mixer-noise method (bench only, ideal elements by design).
* A 50-ohm source into a noiseless 50-ohm termination, multiplied by an ideal +-1 commutator (LO square wave) into a
* noiseless high-impedance load. Only the source resistor is noisy. Its SSB noise figure is known analytically:
* the commutator's conversion gain is 2/pi, while the source's white noise reaches the output with gain 1 at every
* instant, so F_SSB = pi^2/4 (3.92 dB).
VS src 0 dc 0 ac 1 {vs_spec}
RS src in 50
RT in 0 50 noisy=0
{mix_line}
RL out 0 1e6 noisy=0
