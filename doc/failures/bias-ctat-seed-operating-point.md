# Bench operating points stopped by singular-matrix warnings with the CTAT current

The temperature-flat bias block on the one-fin-copy drawing first had a follower of 56 fins (four fins, 14 copies). With it, the pump bench at ss (`signoff sim signoff/alcmash.toml pump --corner ss`, schematic) stopped at seed 3. ngspice printed "Warning: singular matrix: check nodes n.xbias.nkick_n2#t and vground#branch" during dynamic gmin stepping of the sweep's operating point, and the bench then took any such warning as a failed run. The operating point itself was found, and the transient ran to its end. With the follower at 64 fins the pump bench at ss ran all 16 seeds, but the model bench at ff (`signoff sim signoff/alcmash.toml model --corner ff`) then stopped the same way on the pump's DC point at code 20, vcp 0.3698 V and −40 °C.

Nearly every operating point of these benches needs gmin stepping, with this bias block and with the one before it. In the pump sweep, seed 3's pump offsets moved its replica node from 0.38 V at the nodeset to 0.06 V, while the bias nodes moved by under 7 mV. Whether gmin stepping warns on its way depends on the netlist, as in the note "Operating points that failed with the CTAT current". The node that ngspice names, n.xbias.nkick_n2#t, is the thermal node of a start-up device's BSIM-CMG model, whose self-heating is off in the kit's model files (shmod = 0).

To choose the follower, 445 operating-point decks were taken from this bias block's bench runs (the model bench's converter, ring, preset and pump points at tt, ss and ff and at both temperature ends, the pump bench's sweeps at ss and tt with every seed that ran, and the oscillator bench at tt, ss and ff and at the slow-cold and fast-hot crossings) and cut to their operating points. Each was solved with the follower at several sizes (schematic, ngspice, scratch copies outside the project). Five more decks, from the noise estimate's ring run and the pump block bench, warned in their cut form with some of the sizes and are left out, since the cut changes what those decks solve.

| Follower | Decks with a singular-matrix warning |
|---|---|
| 48 fins | 2 (the preset levels at tt and −40 °C) |
| 56 fins | 2 (the pump sweep at ss, seed 3, and the pump's noise deck at tt) |
| 60 fins | 1 (the model bench's pump point at ff and −40 °C) |
| 64 fins | 1 (the same) |
| 68 fins | 2 (the preset levels at ff and −40 °C) |
| 72 fins | 0 |
| 64 fins, its three wire capacitors beside the follower instead of at the end | 7 |

You fix it by drawing the follower as 72 fins (four fins, 18 copies). It sets no current, so nbias moved by under 0.1%, and its lower density takes ctat_drive 8 mV lower at ss, 0.665 V and −40 °C, which gives the CTAT bias device a little more drain room. The cure was found by trying, so a later change to the bias block can bring the warning back. The block runs have since been changed to pass a singular-matrix warning that comes before ngspice reports its stepping completed, where the run then goes through (the note "A ring run's operating point warning stopped the model bench"), so such a warning no longer stops these benches. Run the pump bench and the model bench at all three corners after any change to the bias block all the same.
