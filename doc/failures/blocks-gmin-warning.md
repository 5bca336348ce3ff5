# A ring run's operating point warning stopped the model bench

With the gain counts taken about the kept tap, the model bench at tt ran the ring at voltages that no run had used before. Calibrated at −40 °C for the hot case, the preset search kept tap 24, and the gain count at tap 38 ran band 15 at 0.3717 V and −40 °C. ngspice printed "Warning: singular matrix: check node n.xoscillator.xconverter.ncontrol#t" while dynamic gmin stepping found the operating point, then completed the stepping and the whole transient. The block runs took any singular-matrix line as a failure, so the bench stopped and every model row went unmeasured.

Fix: a block run now passes singular-matrix warnings that come before ngspice reports its gmin or source stepping completed, where the run exits cleanly and reports its data rows. This is the rule that the loop bench's runs already follow. A singular-matrix line after the stepping, one without a completed stepping, an error line or a run without data still fails. The model bench's crossed cases also search the tap and count the gain again only where the band reaches 4.0 GHz at the running temperature, as they did before, so a case that cannot lock runs no further ring points.
