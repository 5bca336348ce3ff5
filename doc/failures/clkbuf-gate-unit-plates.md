# The gate units' plates followed the predriver

The clock buffer's duty code loads the pull-down's predriver with pmos gate units whose plates the code drives to vdd or to 0. In the first form each bit's plate came from a one-fin inverter, with 16 units of 16 fins on bit 4's. The step was then 0.01 ps a code at tt and ff, against about 0.45 ps meant, because each fall_gate edge moves the units' channel charge through the plate, and a one-fin driver let the plate follow the gate, so the units' state barely changed the load (schematic, a scratch quadrature bench with seeds 1 and 13 at tt and ff).

Fix: each plate's driver has two fins a unit, 32 one-fin copies for bit 4's 16 units down to 2 for bit 0's one. The step is then 0.44 to 0.47 ps at every corner.
