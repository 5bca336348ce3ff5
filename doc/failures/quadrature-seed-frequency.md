# Seeded rings ran far from 4.8 GHz at the calibrated point

The first quadrature bench ran every seed at the band and control voltage that the band search and the curve give for the ring with no offsets (band 15 at 0.3124 V at tt). Seed 1 ran at 6.90 GHz there, 43.7% above the target, and the bench stopped. With the same seed's offsets on the bias block alone the ring ran at 6.75 GHz, on the converter alone at 5.06 GHz, and on the ring stages and buffers alone at 4.96 GHz (schematic, tt).

The bias block sets every stage's current, and its devices are small and in weak inversion, so one 20 mV draw moves its currents by tens of percent. Operating points of the bias block and converter with seeds 1 to 16 gave nbias from 0.305 to 0.538 V against 0.407 V, vpreset from 0.259 to 0.425 V against 0.350 V, and a supply current of the two from 0.30 to 3.11 mA against 1.12 mA (schematic, tt). Such a shift moves all four stages together, so it moves the frequency and not the spacings, and in the product the band search and the loop take it out.

You fix the bench by tuning each seed as calibration would. A short probe at the calibrated point gives the seed's frequency offset from the calibrated band's curve. The band is the one whose frequency at vpreset, scaled from the calibrated band by a line through the periods of the bands that the band search ran and moved by that offset, lies nearest the target, and vctrl is where that band's curve meets the target. A run more than 1% from the target gives the offset again at its own point and runs again, three times at most, and a seed still more than 2% away, or beyond every band's reach, fails the bench with its number. With this, 9 of the 16 seeds reach the target at tt, and the other 7 run 4% to 37% slow even in band 15 at the top of the control range, so the bench still fails. That is the bias block's spread, not the bench's, and it waits for a bias block whose offsets move its currents far less (`doc/quadrature.md`).
