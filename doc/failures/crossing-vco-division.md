# Oscillator bench stopped on a division at ss_cold

At ss_cold (ss, 0.665 V, −40 °C, resistors and capacitors ×1.2) the vco deck printed −1 GHz for band 0 at both ends of vctrl and for bands 1 to 5 at 0.15 V, seven runs in all. It then stopped on "Error: argument out of range for divide" at the overlap line, and signoff voided the run, so tuning_low, tuning_high, band_overlap and ring_start printed nothing there.

Each band run sizes its window from a period guess, 0.6 ns for band 0 and the band below for the others, and the period measure needs four rises of ck0 within 4.5 guesses after settling. Band 0 runs at 0.99 GHz at the bottom of vctrl at ss_cold, so only three rises fitted and the measure failed. The fallback guess of 0.6 ns then carried the miss into the top of band 0 and the bottom of bands 1 to 5. Band 0 had −1 at both ends, so its width was zero, and the overlap divided by it.

Fix: the deck counts the rises of ck0 after settling before it measures, and runs again with the guess doubled, at most twice. It computes overlap and gain only when every run measured, so a run that still fails leaves the figures at −1 with "frequency measurement failed in N runs" and no division.

At ss_cold band 0 needed one longer run at the bottom of vctrl, and every figure printed, with fmin 0.994 GHz, fmax 4.144 GHz, which is the known range miss, band overlap 77.89 %, least gain 1.114 and no latched start (schematic, `signoff sim tools/crossings.toml vco --corner ss_cold`). At tt, ss and ff no run needed a longer window, and every band's frequency and figure equals the last clean run's (schematic, `signoff sim signoff/alcmash.toml vco` at each corner).
