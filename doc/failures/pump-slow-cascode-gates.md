# Pump steering gates switched a nanosecond late

The steering devices of the pump double as cascodes, so their gates swing between a rail and the cascode bias (pcas or ncas) rather than between the rails. The first drivers used a one-fin rvt device to pass the cascode bias, and that device had only about 0.27 V of gate drive. It took about 1 ns to charge the wide steering gate, so the up and down sources fell into triode at every edge and a 2 ns pulse delivered well under half its charge.

The on-level devices of the four gate drivers are now 8-fin slvt devices. The steering gates now settle in about 20 ps, and a 2 ns pulse reaches its full current within 40 ps.
