# Degenerated mirrors that moved the ring's current at the corners

The first matched converter degenerated the sum mirror with 180 Ω (about 40 mV) and gave the up reference its own mirror with 430 Ω (about 100 mV). With copy counts trimmed so that the starving currents kept their levels at tt, the operating points of `tools/frequency_spread.py` gave the down current 1.4 to 1.9% low and the up current 2.3 to 3.0% low at ff, and 0.6 to 2.0% low at ss, against under 0.5% at tt (schematic, vctrl 0.15 V and vdd - 0.15 V). The vco bench at ff with that design ran bands 0 to 6 at 2.10 to 2.15% below the old frequencies at vctrl 0.15 V and 1.41 to 1.57% below at 0.585 V (schematic, stopped after band 6). The row allows 1%.

The old mirrors had no degeneration, so each copy whose drain sat above its diode's gate gave a few percent more current through its drain voltage, and that gain grows at ff, where gm/ID is higher. Degeneration takes out that gain with the offsets, and a fixed copy count can only put it back at one corner. The beta-multiplier core with degenerated p mirrors and a 32 to 1 pair also ran its fixed share 1.3% lower at ss than the old core against tt.

You fix it by degenerating the sum mirror with 90 Ω (about 21 mV), which keeps part of the old drain gain, and by setting the core resistor and the copy counts of the sum copy (162) and the up mirror (159) so that the currents lie evenly about the old ones over tt, ss and ff. The vco bench then ran every band within 0.76% of the old frequencies at all three corners (`doc/frequency_spread.md`). The spread it leaves is in the same note.
