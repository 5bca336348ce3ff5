# The temperature cases stopped the model bench

The first model bench calibrated at -40 °C and took the whole loop's parameters at 125 °C, and stopped when the fit of the calibrated band missed 4.0 GHz. At tt, band 15, which the band search keeps at -40 °C, spans 5.71 to 6.92 GHz at 125 °C.

The bench now measures the band at the ends of its control range at the running temperature first, the lowest end first. Where the target lies outside, it prints `lock_cold_to_hot = 0` (or `lock_hot_to_cold`) with the band's span and gives no bandwidth or peaking for that case, so a row on them fails as not measured. The cause of the miss is in the oscillator, whose frequency at a fixed band and control voltage rises by about half from -40 to 125 °C, far beyond one band's range.
