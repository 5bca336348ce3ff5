# Preset could not settle vcp through R1

With a single switch from vpreset to vcp, C1 charges through R1 with a time constant of 335 ns, and vcp stays off vpreset by the share of the switch resistance in R1. Settling to 2 mV from 0 V would take over 1 us.

The filter has a second, larger switch from vpreset to the node between R1 and C1. C1 then charges through about 150 ohms, and vcp and that node are equal when the switch opens, so no current flows in R1 afterwards.
