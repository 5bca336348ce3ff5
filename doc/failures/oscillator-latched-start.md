# Slow escape from the latched start at ss

With cross-coupled inverters at half the strength of the drive inverters, the ring started from the latched state (one loop of eight inverters) did not oscillate by 5 ns at ss in band 0 with vctrl at 0.15 V. The coupling pulled each stage's two outputs together into a common-mode state with nodes alternating near 0.41 V and 0.22 V. The 10 mV differential split decayed on the way, and the differential mode then grew only from numerical noise, about 4 ns later.

You fix it by raising the coupling inverters to 0.72 of the drive (36 fingers against 50 in the final sizing). All four latched starts then oscillate within 4 ns at every corner. The same coupling lowered the frequency by about 8%, which the bank range absorbs.
