# Divider TSPC sample stage lost its state to charge sharing

In the first cut of the divide-by-2/3 cells, the first stage of each TSPC flip-flop had its clock pmos next to the supply and the logic pmos next to the sample node. While the clock was high, a change on a logic input (the cell's own output, falling right after the edge) joined the charged inner node of the pull-up to the low sample node. The sample node rose to about 0.38 V, the evaluate device of the second stage turned on, and the modulus output of the third cell collapsed to a 60 ps pulse, so the chain never closed its cycle.

The fix puts the clock pmos next to the sample node and the logic pmos on the supply side, so that no inner node can reach the sample node while the clock is high. The same order is used in the retiming flip-flop.

The operating point of the chain also failed to converge, because the dynamic nodes of the TSPC stages float in one clock phase. You need `.option rshunt=1e9` in any deck that holds the divider. It adds 0.7 nA a node, which moves a floating node by about 2 mV a nanosecond.
