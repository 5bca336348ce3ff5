# A quieter converter put the lock point too far from vpreset

With the converter of the jitter note's attempt 6, the band search at typical kept band 12 as before, but the band's lock point at 4.000244 GHz moved from 0.3616 V to 0.3751 V, 25.6 mV above vpreset (0.3495 V) instead of 12 mV. The settling run of the loop bench starts with vcp and the zero node held at vpreset, so C1 must charge by that offset through R1 before the loop settles, and that tail has the zero's time constant, R1·C1 = 335 ns. The 16-cycle mean time error rose to about 800 ps after 50 cycles and was still 160.9 ps at the end of the 0.7 µs run, against 100 ps, with the model agreeing (191.7 ps, step agreement 16.1%). The ten transistor cycles were clean (no wrong count or sign).

Fix: attempt 6 was taken out of the tree, which brings the lock point back to 0.3616 V. The cause is the preset, which leaves the loop up to half a band step from its lock point whatever the converter. Presetting the filter at the lock voltage that the gain counts at vpreset ± 50 mV already give would remove it, and the quieter converter can go back in after that.

The same happened again at ss with the temperature-flat bias and the quieter converter (`blocks-temperature-gain.md`, attempt 3): a lock point 21.8 mV above vpreset and a lock figure of 226.0 ps, while tt (3.4 mV below) gave 44.3 ps and ff (13 mV above, with a shorter R1·C1) 12.5 ps. The preset taps lie 50 mV apart, so no choice among them helps: the preset needs finer taps, chosen by the logic from its gain counts.

The preset now comes from a ladder of 64 taps of vdd/192, and the logic searches it at the ratio the loop closes at, so the loop closes within one tap of its lock point (`doc/startup.md`). With it the temperature-flat fixed share and the quieter converter went back into the tree. The loop bench then put the lock point 1.87, 1.33 and 1.40 mV from the kept tap's vpreset at tt, ss and ff, and the settling run's lock figure was 19.2, 26.6 and 13.6 ps against 100 (`signoff sim signoff/alcmash.toml loop --corner X`, schematic with the fitted oscillator and divider).
