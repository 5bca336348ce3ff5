# Drawn bias operating points that stopped without a result

The first 64-seed run of `tools/frequency_spread.py` at tt stopped at seed 15. ngspice printed "Warning: singular matrix: check nodes n.xbias.nmux_a1_p#di and vdd#branch" during dynamic gmin stepping, then "Dynamic gmin stepping completed", and then ended with exit code 0 and no printed figures. Seeds 19, 40 and 46 of the same run did the same.

The operating point itself is real. Run again with `.option noopiter` or with `.option gminsteps=0`, the seed 15 deck gave the same point both ways, with a starving current of 1.58 mA against 0.756 mA with no offsets (schematic, tt, the bias block before the redesign). Its core devices drew -33 mV on core_p2 and +28 mV on core_n2, which widen the core's voltage from 66 to 128 mV.

You fix it by trying the deck again with those two options, in that order, when a run ends with no figures or with a singular matrix warning, and by failing the run when all three tries give nothing. The tool prints the seeds that needed a second try.
