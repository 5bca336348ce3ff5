# A three-stage clock buffer spread the quadrature spacings

The first duty-coded clock buffer had three inversions: the first stage, a predriver for each output device, and the output. To keep the phases, each buffer took the ring node opposite its phase, so every rising clock edge followed a falling ring edge. On eight seeds of the 20 mV threshold model at tt, the spacings spread 1.81 ps rms with a worst of 3.57 ps, against 1.15 ps rms and 3.22 ps with the buffer before the duty code on the same seeds (schematic, a scratch oscillator deck at band 14 and 0.3216 V, 4.8 GHz with no offsets, the seeds run at that point without retuning). The budget gives the spacings about 1.1 ps of sigma, and the quadrature row had 0.64 ps of margin.

The extra spread came from the ring's falling edges, not from the new stages: the same buffer with no fixed load on its pull-up's gate, and so a different rising path, spread the spacings as much.

Fix: a second inverter after the first stage, so the buffer has four inversions and each buffer takes its own ring node again. The spacings then spread 1.18 ps rms with a worst of 3.35 ps on the same seeds.
