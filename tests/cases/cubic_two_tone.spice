* cubic_two_tone - a known nonlinearity for the LNA's two-tone bench (tests/test_iip3.py); a test input, not a block.
* The bench adds its source (two tones, 50 ohm into rfin) and its 50-ohm load at rfout.
* Input: a DC block CB in series and RT to ground, as the LNA's input DC block and base feed: node x is a high
*   impedance at the difference frequency with one dominant pole, tau = CB (RT + 50 ohm) = 10.1 ns.
* Output: a memoryless polynomial current into rfout, i = g1 v(x) + g2 v(x)^2 + g3 v(x)^3. Only g3 makes IM3
*   (2 f1 - f2, 2 f2 - f1); g2 fills the difference-frequency and second-order bins beside them.
* Parameters g1, g2, g3 are set by the test (.param lines ahead of this text).
CB rfin x 2p
RT x 0 5k
BNL 0 rfout I = {g1}*v(x) + {g2}*v(x)*v(x) + {g3}*v(x)*v(x)*v(x)
