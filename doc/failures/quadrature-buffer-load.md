# Larger clock buffers moved the typical lock point

The sensitivity run of the quadrature bench put 1.66 ps of one spacing's sigma in the clock buffers' first stage, 3 fingers of 2 fins, against the buffers' 0.75 ps. A first stage of 16 fingers of 2 fins brought it to 0.59 ps (schematic, tt), and every row of the oscillator bench still passed at tt, ss and ff. But the 52 more fins of gate on ring1 and ring3 made the ring about 3% slower at every band, and at typical the band search for 4.0 GHz then kept band 13 with the lock point at 0.3148 V, 35 mV below vpreset (schematic, block runs made before the bias block changed). The loop bench's 0.7 µs settling run settles only within about 13 mV of vpreset at typical (`doc/failures/loop-preset-offset.md`), so the loop's lock rows were at risk, though the loop bench was not run with it.

The mismatch model draws one offset a device, so a device's copies, not its fins, lower its offset. The first stage is now 6 copies of one fin. The ring sees the same 6 fins of gate as before, and at typical the band search keeps band 12 with the lock point at 0.3552 V, 5.7 mV above vpreset (`tools/loop_case.py`, schematic). By the sensitivity run's slopes the buffers' share is then about 1.2 ps, which was not run on its own.
