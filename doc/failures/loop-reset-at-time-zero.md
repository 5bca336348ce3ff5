# The modulator never left its unknown state

The modulator logged a ratio of x on every edge. d_cosim hands its inputs to Icarus only when they change, so a reset input that starts low gives no falling edge, and mash111's asynchronous reset never acted. The accumulators stayed unknown.

The benches now pulse the reset high and low again before the first divider edge, which gives the falling edge that the reset needs.
