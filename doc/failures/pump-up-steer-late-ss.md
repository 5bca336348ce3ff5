# The up steer turned on late at ss after the redraw

After the redraw the pump bench's no-mismatch sweep at ss gave an up slope of 24 µA and a down slope of 17 µA on the charge curve, and steps of 8.7 to 15.4 ps. Driven from logic drivers at ss, code 27 and vcp at 0.38 V, the pump and bias alone gave 0.22 fC for a 30 ps up pulse against 0.64 fC for a 30 ps down pulse. The cascode bias now leaves the units 0.125 V of drain, so pcas sits lower and the up steer's gate must fall further before it conducts, and its 8-fin nmos driver, with about 0.33 V of drive at 125 °C, did not get it there within a reset-width pulse.

Fix: the up steer's gate driver and its dummy's have 16 fins. The same pulses then gave 0.48 and 0.64 fC, and the sweep's up and down slopes came to 20.1 and 19.2 µA at ss. At 24 fins the pulses gave 0.52 and 0.77 fC, which moved the balance little further.
