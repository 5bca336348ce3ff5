# Oscillator runs stalled on stiff nodes

The vco bench aborted with "Timestep too small" whenever the step grew past about 5 ps. The dummy divider loads left the tap outputs and the dummy inverter outputs with little more than the wire capacitor, and the sum and degeneration nodes of the control converter had almost none either. Those nodes settle in about a picosecond, and trap integration rings on them at longer steps until the step collapses. The log blames nbias or vdd, which is misleading.

You fix most of it by loading each tap output with a 2 fF route and each dummy inverter output with 1 fF, the size of the divider's first internal node, and by filtering the converter's nodes (50 fF on the sum, 20 fF on the degeneration, 100 fF on each starving bias). At ff some runs still stall above 6 ps in the low bands, so the bench caps its step at 5 ps.
