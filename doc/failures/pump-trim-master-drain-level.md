# Trim step read 60 nA instead of 40 nA

The trim bleed master was copied from the up unit bias (upbias) by a device whose drain sat near 0.2 V, while the up master that sets upbias works with its drain about 0.1 V below vdd. At these lengths the drain level moves the current by tens of percent, so the bleed master carried 1.34 uA instead of 1 uA.

The copy now has its own pcas cascode, so its drain sits at the same level as the up units, and the bleed mirror ratios were set from the simulated current.
