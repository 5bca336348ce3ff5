# Late pulse was cut short by its own reset

After the latch went in, the up-minus-dn width at ss exceeded the offset by 3.7 ps at +100 ps, in the transistor simulation. The late flop's output node was still rising when the reset came back about 40 ps later, at 0.65 V against 0.70 V for the early flop, so the late pulse ended sooner than the early one. A one-fin dummy inverter on div, meant to match the sampler load on ref, also made div about 0.2 ps slower than ref and left a static error near 1 ps.

You fix it with a four-fin set device in each latch, so the output settles within the reset time, and by removing the dummy. The errors at -100, 0 and +100 ps then fell to -0.5, 0.2 and 1.4 ps at ss, and the detector delay fell by 5 ps at tt.
