* Fitted divider
* The count that sets the next edge comes from the loop's logic on global nets, because ngspice
* runs one Icarus simulation a deck and the modulator already holds it.
.global fitted_late fitted_level12 fitted_level11 fitted_level10 fitted_level9 fitted_level8 fitted_level7
+ fitted_level6 fitted_level5 fitted_level4 fitted_level3 fitted_level2 fitted_level1 fitted_level0

.subckt divider fin fout r4 r3 r2 r1 r0 vdd vss

* Sum the count bits
Bthreshold threshold vss V = 4096 * v(fitted_level12) + 2048 * v(fitted_level11) + 1024 * v(fitted_level10)
+ + 512 * v(fitted_level9) + 256 * v(fitted_level8) + 128 * v(fitted_level7) + 64 * v(fitted_level6)
+ + 32 * v(fitted_level5) + 16 * v(fitted_level4) + 8 * v(fitted_level3) + 4 * v(fitted_level2) + 2 * v(fitted_level1) + v(fitted_level0)

* Rise at the threshold, and tell the count four cycles later
Bedge edge vss V = v(vdd) * (0.5 + 0.5 * tanh(20 * (v(fin) - v(threshold) - fit_delay_cycles)))
Blate fitted_late vss V = v(vdd) * (0.5 + 0.5 * tanh(20 * (v(fin) - v(threshold) - fit_delay_cycles - 4)))

* Drive the output through the retiming flop's impedance
Rout edge fout 1k
Cfout fout vss {cwire}
.ends divider
