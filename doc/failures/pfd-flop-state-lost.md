# Detector flops lost their state when the clock fell

The first flops were two TSPC stages and a static inverter. Their sense node precharges whenever the clock is low, so up ended when ref fell and dn ended when div fell. Small phase offsets measured well, but with div at 4.4 ns against ref at 4 ns the mean up level was 0.11 V against 0.10 V for dn, in the transistor simulation. The detector had lost its frequency sense, and the divider output, which is high for only about 0.8 ns, would have cut every dn pulse longer than that.

You fix it with a static latch of two NAND gates after the sense node. The sense node sets it and the reset clears it. The same frequency check then gave 0.32 V on up against 0.008 V on dn, and the reverse for a fast div. The bench now runs div 1.5 ns early with a div high time of 0.8 ns, so that a flop that drops its state fails it. The latch adds a gate to the reset loop, and wider reset gates bring the reset pulse back to about 43 ps at tt.
