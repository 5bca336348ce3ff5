# A refused start turned the bias on

With N_int 21 in fractional mode the sequencer went from idle to its failed state at once, as intended, but the failed state kept bias_enable high, so the ring ran although the start had been refused. The failed state was meant to be safe and was only half so: the preset held vcp and the detector was off, but the ring and pump bias were still on.

The failed state now turns the bias off as well, and holds until run is cleared. The logic bench's ratio_refused case checks that the bias never turns on.
