# Bias and converter offsets that moved the ring's current by tens of percent

With every transistor given its own seeded 20 mV threshold offset, 7 of 16 seeds of the quadrature bench at tt could not reach 4.8 GHz in any band (`doc/failures/quadrature-seed-frequency.md`). `tools/frequency_spread.py` at tt, seeds 1 to 64, gave a sigma of 58.1% on the down starving current and 54.7% on the up one, with seeds at +163% and +141% (schematic, the bias block and converter as they were).

Three things made it so. The matched devices of the bias block were single devices of 1 to 32 fins, so each drew one offset, and the mismatch model gives a device of m copies an offset of 20 mV over the root of m, whatever its fins. The beta multiplier's core, its nbias mirror and the converter's mirrors all ran in weak inversion, at gm/ID 15 to 28, where 20 mV moves a mirror's current by 30 to 55%. The beta multiplier then turns a mirror error into a change of its 66 mV core voltage, so core_p2 alone moved the starving current by 37% for +20 mV.

You fix it by drawing each matched device as 1-fin copies, by running the core at 16 times its current with a 32 to 1 pair (101 mV on its resistor) and degenerated p mirrors, by running the nbias diode and the fixed share at a quarter of their density with a PTAT drop that keeps nbias at its level, by degenerating the sum mirror, and by giving the up reference its own degenerated mirror from the sum. The sigma at tt is then about 5% on each side (`doc/frequency_spread.md`). The down reference's mirror into the stage tails stays the largest term at 3.6%, and with the bias and converter current that the 0.3 mW allowance leaves, the design does not reach 4%.
