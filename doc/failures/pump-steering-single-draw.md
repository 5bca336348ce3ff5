# One draw on the steering devices moved Icp by 4%

The redrawn pump first kept each steering device and each replica cascode as one device of many fins, such as `nfin=128`. The mismatch bench gives such a device a single draw of 20 mV, since fins do not reduce the draw. Operating points of the bias block and the pump with 16 seeds at tt gave Icp a sigma of 5.4% and the up array alone 4.2%, against under 1% from the unit sources and the reference diode. The up units sat about 0.1 V from the edge of saturation, so a 20 mV shift of a steering device's threshold moved the units' drain level and with it their current, and a draw on a replica cascode moved the replica's current, which the balance loop copies onto the whole down array.

Fix: the steering devices, their dummies, the replica cascodes, the master cascode and the cascode bias diodes are drawn as one-fin copies (`nfin=1 m=M`), and the cascode bias leaves the units 0.125 V of drain. The same operating points then gave 2.3% at tt, 1.6% from the bias block and 1.6% from the pump.
