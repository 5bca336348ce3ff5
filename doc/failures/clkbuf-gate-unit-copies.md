# The duty buffer's gate loads as copies: the operating point at ff and the spacings

The clock buffer's fixed gate load on the pull-up's predriver and the code's gate units were first drawn as one-fin copies (300, and 256 to 16). At ff the quadrature bench stopped at seed 9: gmin and source stepping gave singular-matrix warnings at the units' internal nodes and could not find the operating point, and the transient stalled at its initial timepoint, which the block runs then took as a failure, not a stall to try again (`signoff sim` of the quadrature bench at ff on b852e68, schematic). Drawn as 16-fin units and 15 copies of 20 fins for the fixed load, seed 9 failed the same way, so the units' form was not the whole cause. That form also raised quadrature_error to 3.80 ps at tt and ss, against 3.61 and 3.63 ps with the fixed load as 300 one-fin copies, because the fixed load's threshold offset moves the rising edge.

Fix: an operating point that stepping could not find, ending in the stall at the initial timepoint, is taken as a stall, so the run is tried again with 1 TOhm shunts, a tighter charge tolerance and KLU (`benches/blocks.py`, with tests). The fixed load is 300 one-fin copies and the units are 16-fin copies, and every seed then measured at every corner (`signoff sim` of the quadrature bench on 6df27b8 with the buffer of 44bc077).
