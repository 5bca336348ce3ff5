# Quadrature bench

The quadrature bench (`benches/quadrature.py`, bench `quadrature`) measures how far the four clock phases lie from a quarter period apart at 4.8 GHz, over 16 fixed seeds of threshold mismatch, before any correction. It prints `error_ps`, which the specification's row `quadrature_error` holds to 4 ps at every corner. Every figure on this page is from the schematic (transistor simulation of `circuits/` in ngspice, no layout), and each table names the run that made it.

You run it at one corner with

```
signoff sim signoff/alcmash.toml quadrature --corner tt
```

## What the bench runs

1. It finds the band and control voltage for 4.80005 GHz (N_int = 19, A = 205, the 9.6 Gb/s bin) as the logic does, with the band search, the oscillator curve and the lock point of `benches/blocks.py`.
2. It runs the oscillator of `circuits/oscillator.sp` on the IP's own bias block, each clock into 20 fF and the tap into the divider's clock gates as `blocks.tap_load()` models them, once with no offsets. This gives the systematic error.
3. For each seed from 1 to 16 it gives every transistor of the bias block and the oscillator its own threshold offset through the BSIM-CMG instance parameter `delvtrand`, drawn from 20 mV sigma by `benches/mismatch.py`. A device written with m = M takes one draw of 20 mV over the root of M, the mean of the M draws that it takes when expanded.
4. It tunes each seed to the target, as the band search and the loop would (below), and measures the spacings there.
5. It prints the figures below, or fails with every failed seed named.

The offsets of the bias block and converter move the current of all four stages together. That moves the frequency by tens of percent but not the spacings, and in the product the band search and the loop take it out. The bench therefore probes each seed at the calibrated point, takes the seed's ring as the calibrated band's curve plus a frequency offset, scales it to the other bands by a line through the periods of the bands that the band search ran, and picks the band nearest the target at vpreset and the control voltage where that band meets the target. A run more than 1% from the target gives the offset again at its own point and runs again, three times at most. A seed that ends more than 2% from the target, that does not oscillate, or whose measurement finds nothing fails the bench with its number, and the bench gives no worst. So does any ngspice error or a run that stops before its stop time. `doc/failures/quadrature-seed-frequency.md` tells why the bench tunes each seed.

### The spacing measurement

`benches/quadrature_measure.py` times each clock's rising crossings of vdd/2, interpolated between samples. A cycle starts at a rising edge of ck0 and follows the first ck90 edge after it, then ck180, ck270 and the next ck0. Spacing k is the mean over the cycles of the time from phase k to the next phase, less a quarter of the mean period. A cycle that does not close on ck0's next edge means the phases are out of order, and the measurement raises. The four spacing errors sum to zero.

| Figure | Meaning |
|---|---|
| error_ps | Largest spacing error in magnitude over the four spacings and the 16 seeds |
| spacing_sigma_ps | Sigma of one spacing over the seeds, the root mean square over the four spacings of each one's sample deviation |
| systematic_ps | Largest spacing error with no offsets |
| systematic_ck0_ps and the other three | Each spacing error with no offsets, named by the phase it starts from |
| seedN_ps | Seed N's largest spacing error |
| band, lock_voltage_v | The calibrated band and control voltage |
| cpu_s | CPU seconds of ngspice and the bench |

The ring turns from ck0 to ck90, ck180 and ck270. Ring1p feeds ring3p through two inverting stages, so ck90 rises a quarter period after ck0, and ring1n is ring1p's complement. The no-offset run at tt gave four spacings within 0.1 ps of a quarter period, which a wrong order cannot give, since a swapped pair makes a cycle pass ck0 twice. `tests/test_quadrature.py` checks a known late and early phase, the worst in both orders, two swapped pairs, and missing, garbled and short waveforms.

## Results

The bench ran once at each corner, one corner at a time, in `signoff sim` with the quadrature block of the configuration added (schematic, the circuit in the tree with the clock buffers of 16 fingers). No corner gives `error_ps`: at each, some seeds cannot run at 4.8 GHz in any band, and the bench fails with them named.

| Corner | Calibrated band and vctrl | systematic_ps | Seeds at the target | Failed seeds | Worst of the seeds at the target (ps) | Sigma of one spacing over them (ps) | CPU (minutes) |
|---|---|---|---|---|---|---|---|
| tt | 15, 0.3469 V | 0.083 | 9 | 7 | 3.29 (seed 11) | 1.82 | 5.6 |
| ss | 15, 0.2805 V | 0.154 | 10 | 6 | 2.76 (seed 3) | 1.52 | 5.0 |
| ff | 14, 0.3836 V | 0.041 | 7 | 9 | 3.95 (seed 11) | 2.55 | 7.9 |

The worst and sigma over the seeds that reached the target are not the bench's figures, since the bench gives none while a seed fails. They are printed here from the seed lines of the same runs to show where the spacing stands.

Most failed seeds are the bias block's: its offsets move the ring's current so far that the highest band at the top of the control range stays 4% to 37% below 4.8 GHz, or, at ff, the lowest band at the bottom stays 6% above it. A few seeds stop ngspice itself, at the operating point or the first time point, in both of the bench's tries, or leave a singular-matrix warning in its log, which the bench counts as a failure. These are not mended.

### tt, 0.7 V, 25 °C

| Seed | Frequency (GHz) | Band | vctrl (V) | Spacings from ck0, ck90, ck180, ck270 (ps) | Worst (ps) |
|---|---|---|---|---|---|
| 1 | 4.83086 | 10 | 0.2977 | +2.556 -1.723 +2.066 -2.899 | 2.90 |
| 2 | 4.82068 | 9 | 0.1797 | -2.480 +3.023 -2.621 +2.078 | 3.02 |
| 3 | 4.75186 | 5 | 0.4152 | -2.375 +1.615 -1.195 +1.954 | 2.38 |
| 4 | 4.83964 | 14 | 0.3309 | -1.043 +0.401 +0.353 +0.290 | 1.04 |
| 5 | 4.82662 | 7 | 0.2421 | -0.292 +0.626 -0.246 -0.089 | 0.63 |
| 6 | Failed, 3.2010 GHz (-33.31%) at band 15 and 0.5500 V | | | | |
| 7 | 4.82186 | 10 | 0.3386 | -0.068 +0.489 +0.474 -0.895 | 0.90 |
| 8 | 4.83373 | 14 | 0.3663 | -0.549 +0.275 -0.614 +0.888 | 0.89 |
| 9 | Failed, -11.49% from the target at band 15 and 0.5500 V, no band reaches it | | | | |
| 10 | Failed, 3.4932 GHz (-27.23%) at band 15 and 0.5500 V | | | | |
| 11 | 4.79979 | 13 | 0.3129 | +3.013 -2.789 +3.070 -3.294 | 3.29 |
| 12 | Failed, 3.0173 GHz (-37.14%) at band 15 and 0.5500 V | | | | |
| 13 | Failed, -11.46% from the target at band 15 and 0.5500 V, no band reaches it | | | | |
| 14 | Failed, -3.79% from the target at band 15 and 0.5500 V, no band reaches it | | | | |
| 15 | 4.81612 | 8 | 0.2832 | +1.153 -1.072 +0.725 -0.806 | 1.15 |
| 16 | Failed, 3.7269 GHz (-22.36%) at band 15 and 0.5500 V | | | | |

### ss, 0.665 V, 125 °C

| Seed | Frequency (GHz) | Band | vctrl (V) | Spacings from ck0, ck90, ck180, ck270 (ps) | Worst (ps) |
|---|---|---|---|---|---|
| 1 | 4.83535 | 12 | 0.2664 | +2.460 -1.383 +1.626 -2.703 | 2.70 |
| 2 | 4.78637 | 11 | 0.3449 | -1.907 +2.676 -2.228 +1.459 | 2.68 |
| 3 | 4.82878 | 11 | 0.1576 | -2.764 +1.629 -0.987 +2.122 | 2.76 |
| 4 | 4.80221 | 14 | 0.2953 | -1.366 +0.521 +0.463 +0.382 | 1.37 |
| 5 | 4.81540 | 11 | 0.2660 | -0.289 +0.569 -0.165 -0.115 | 0.57 |
| 6 | Failed, 3.4413 GHz (-28.31%) at band 15 and 0.5150 V | | | | |
| 7 | 4.82662 | 12 | 0.3131 | -0.322 +0.618 +0.515 -0.812 | 0.81 |
| 8 | 4.79115 | 14 | 0.3108 | -0.288 -0.125 -0.153 +0.566 | 0.57 |
| 9 | Failed, -4.99% from the target at band 15 and 0.5150 V, no band reaches it | | | | |
| 10 | Failed, 3.8042 GHz (-20.75%) at band 15 and 0.5150 V | | | | |
| 11 | 4.79810 | 13 | 0.3626 | +1.823 -1.488 +1.585 -1.920 | 1.92 |
| 12 | Failed, 3.5287 GHz (-26.49%) at band 15 and 0.5150 V | | | | |
| 13 | Failed, ngspice stopped at the first time point (Timestep too small), in both tries | | | | |
| 14 | 4.76224 | 15 | 0.5150 | -2.002 +2.221 -2.188 +1.969 | 2.22 |
| 15 | 4.78622 | 11 | 0.2989 | +0.839 -0.514 +0.013 -0.339 | 0.84 |
| 16 | Failed, -13.47% from the target at band 15 and 0.5150 V, no band reaches it | | | | |

### ff, 0.735 V, −40 °C

| Seed | Frequency (GHz) | Band | vctrl (V) | Spacings from ck0, ck90, ck180, ck270 (ps) | Worst (ps) |
|---|---|---|---|---|---|
| 1 | 4.82794 | 6 | 0.2969 | +2.544 -1.800 +2.267 -3.012 | 3.01 |
| 2 | 4.82059 | 2 | 0.2693 | -2.540 +2.846 -2.516 +2.210 | 2.85 |
| 3 | Failed, +5.59% from the target at band 0 and 0.1500 V, no band reaches it | | | | |
| 4 | 4.79156 | 13 | 0.3595 | -0.772 +0.319 +0.290 +0.164 | 0.77 |
| 5 | Failed, +5.75% from the target at band 0 and 0.1500 V, no band reaches it | | | | |
| 6 | Failed, 3.4828 GHz (-27.44%) at band 15 and 0.5850 V | | | | |
| 7 | 4.82092 | 6 | 0.3328 | -0.005 +0.303 +0.377 -0.675 | 0.68 |
| 8 | 4.79964 | 13 | 0.3803 | -1.049 +0.848 -1.238 +1.440 | 1.44 |
| 9 | Failed, ngspice found no operating point (Transient op failed) | | | | |
| 10 | Failed, 3.6814 GHz (-23.30%) at band 15 and 0.5850 V | | | | |
| 11 | 4.84708 | 11 | 0.3473 | +3.577 -3.390 +3.758 -3.946 | 3.95 |
| 12 | Failed, ngspice found no operating point (Transient op failed) | | | | |
| 13 | Failed, -4.67% from the target at band 15 and 0.5850 V, no band reaches it | | | | |
| 14 | 4.76873 | 15 | 0.5653 | -3.366 +3.634 -3.506 +3.239 | 3.63 |
| 15 | Failed, a singular-matrix warning in ngspice's log | | | | |
| 16 | Failed, 3.6471 GHz (-24.02%) at band 15 and 0.5850 V | | | | |

### The oscillator bench with the larger clock buffers

The larger first stage of `circuits/clkbuf.sp` loads ring1 and ring3 more, so the oscillator bench ran again at each corner with the circuit in the tree (`signoff sim signoff/alcmash.toml vco --corner X`, schematic). The figures before are the ones in the README's results.

| Corner | fmin (GHz), before and now | fmax (GHz), before and now | Least band overlap (%), before and now | Least Kvco/f (per volt) now | Latched starts now | CPU (minutes) |
|---|---|---|---|---|---|---|
| tt | 1.817, 1.793 | 5.829, 5.661 | 77.7, 78.6 | 0.800 | 0 | 3.5 |
| ss | 1.813, 1.794 | 5.573, 5.436 | 60.0, 60.5 | 0.515 | 0 | 3.7 |
| ff | 2.043, 2.008 | 6.436, 6.224 | 87.1, 87.6 | 0.983 | 0 | 2.6 |

Every vco row still passes, and 4.8 GHz stays inside the range with 13% to spare at ss. The calibrated band at 4.8 GHz is still 15 at tt, with vctrl at 0.3469 V against 0.3124 V before. The loop, model and noise benches measure the ring afresh at each corner, so their figures move with it.

## Step, cycles and settling

The bench settles the ring's start for 0.8 ns, then times 6 cycles at a largest step of 5 ps. `tools/quadrature_step.py` runs the same point at finer steps, more cycles and longer settling, with no offsets and with seed 11 (the largest error of the tt run), at tt (schematic, band 15 at 0.3469 V and band 13 at 0.3129 V, the circuit in the tree).

| Seed | Settling (ns) | Cycles | Step (ps) | Spacings (ps) | Worst (ps) | Change of worst (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|
| 0 | 0.8 | 6 | 5 | +0.037 +0.050 -0.003 -0.083 | 0.083 | +0.000 | 6.1 |
| 0 | 0.8 | 6 | 2.5 | +0.014 +0.080 -0.021 -0.073 | 0.080 | -0.003 | 8.5 |
| 0 | 0.8 | 6 | 1 | +0.010 +0.079 -0.021 -0.068 | 0.079 | -0.005 | 16.3 |
| 0 | 0.8 | 12 | 5 | +0.020 +0.042 -0.020 -0.042 | 0.042 | -0.041 | 7.6 |
| 0 | 1.6 | 6 | 5 | +0.029 +0.026 -0.025 -0.030 | 0.030 | -0.054 | 8.1 |
| 0 | 1.6 | 24 | 1 | +0.005 +0.026 -0.006 -0.024 | 0.026 | -0.057 | 42.8 |
| 11 | 0.8 | 6 | 5 | +3.013 -2.789 +3.070 -3.294 | 3.294 | +0.000 | 5.4 |
| 11 | 0.8 | 6 | 2.5 | +3.007 -2.803 +3.077 -3.280 | 3.280 | -0.014 | 8.8 |
| 11 | 0.8 | 6 | 1 | +3.005 -2.792 +3.069 -3.281 | 3.281 | -0.012 | 13.3 |
| 11 | 0.8 | 12 | 5 | +3.009 -2.801 +3.074 -3.282 | 3.282 | -0.011 | 5.5 |
| 11 | 1.6 | 6 | 5 | +3.008 -2.804 +3.075 -3.279 | 3.279 | -0.015 | 4.8 |
| 11 | 1.6 | 24 | 1 | +2.997 -2.816 +3.080 -3.260 | 3.260 | -0.034 | 41.9 |

No setting moved the worst spacing by 0.1 ps: the largest change is 0.057 ps with no offsets and 0.034 ps for seed 11, both from the longest run. The no-offset error falls from 0.083 to 0.026 ps with longer settling, so most of the bench's systematic figure is the start still settling, and a real systematic error, if any, lies below 0.03 ps at tt. A first version that settled only 0.4 ns read the no-offset worst as 0.153 ps, 0.13 ps above the longest run, which is why the bench settles 0.8 ns.


## Tap and dummy loads

The tap buffer on ring1p drives the divider's clock input, 14 nmos and 7 pmos fins of gate in its first cell and retiming flop (`blocks.divider_clock_fins()`), and the bench loads the tap with those gates as `blocks.tap_load()` models them. The tap buffers on the other three phases drive dummy inverters of 4 and 4 fins with a 2 fF route and a 1 fF inner node. The bench ran the no-offset case with both dummy forms at tt (schematic, band 15 at 0.3124 V, 0.8 ns of settling, 6 cycles at a 5 ps step, the clock buffers as they were before the change below).

| Dummy load | ck0 to ck90 (ps) | ck90 to ck180 (ps) | ck180 to ck270 (ps) | ck270 to ck0 (ps) |
|---|---|---|---|---|
| 4 and 4 fins, 2 fF route, 1 fF inner node (in the tree) | +0.022 | +0.083 | -0.015 | -0.090 |
| 14 and 7 fins like the divider, wire only, 1 fF inner node | +0.021 | +0.082 | -0.014 | -0.089 |

Matching the dummies moved no spacing by more than 0.001 ps, because the tap buffer's second stage keeps its load off the ring: the sensitivity run below gives the tap buffer's devices under 0.0003 ps/mV. The matched dummies also stalled the vco bench at ff ("Timestep too small" in 42 of its runs), with a 2 fF route on the tap and every dummy as well (18 runs), while the dummies in the tree run through. So `circuits/oscillator.sp` keeps its dummies, and the tap's load does not set the quadrature error. The remaining systematic error of about 0.08 ps is mostly the ring's start that has not quite settled (see Step, cycles and settling), not the loads.


## Sensitivity

`tools/quadrature_sensitivity.py` (run it with `build/venv/bin/python tools/quadrature_sensitivity.py`) shifts the threshold of each device in turn by +20 mV and -20 mV, with no other offset, at the calibrated band and control voltage, and gives the central difference of each spacing and of the period in ps per mV. Stage 1 stands for the four ring stages, clock buffer 0 for the four clock buffers, and the divider's tap buffer for the four tap buffers, since the circuit is symmetric. The converter and the bias block are left out, because they feed all four stages alike and move only the frequency. A device's share of one spacing's sigma is 20 mV over the root of its m, times the root of the sum of its four slopes squared: each of the four alike parts moves one spacing by one of the four slopes.

The table is from one run at tt (schematic, band 15 at 0.3469 V, 4.805 GHz, with the clock buffers and dummy loads as they are now), 68 runs and a no-offset run, 455 CPU-seconds in ngspice. Devices that move no spacing by 0.001 ps/mV (the band select inverters, the bank switches and the tap buffer's second stage) are left out of the table.

| Device | m | ck0 to ck90 (ps/mV) | ck90 to ck180 (ps/mV) | ck180 to ck270 (ps/mV) | ck270 to ck0 (ps/mV) | Period (ps/mV) | Share of one spacing's sigma (ps) |
|---|---|---|---|---|---|---|---|
| xclock0.nfirst_down | 16 | +0.0718 | -0.0012 | -0.0003 | -0.0704 | +0.0034 | 0.503 |
| xclock0.nfirst_up | 16 | -0.0300 | -0.0013 | +0.0025 | +0.0289 | +0.0009 | 0.209 |
| xclock0.nlast_down | 8 | -0.0039 | +0.0001 | -0.0000 | +0.0038 | -0.0003 | 0.039 |
| xclock0.nlast_up | 8 | +0.0217 | +0.0002 | +0.0000 | -0.0219 | -0.0005 | 0.218 |
| xstage1.ncouple_ndown | 36 | -0.0010 | +0.0073 | -0.0029 | -0.0034 | +0.0151 | 0.029 |
| xstage1.ncouple_nup | 36 | -0.0034 | -0.0049 | -0.0013 | +0.0097 | +0.0198 | 0.038 |
| xstage1.ncouple_pdown | 36 | -0.0031 | -0.0046 | +0.0001 | +0.0075 | +0.0165 | 0.031 |
| xstage1.ncouple_pup | 36 | +0.0001 | +0.0088 | -0.0034 | -0.0056 | +0.0205 | 0.037 |
| xstage1.ndrive_ndown | 50 | +0.0053 | +0.0239 | +0.0100 | -0.0392 | -0.0574 | 0.134 |
| xstage1.ndrive_nup | 50 | +0.0165 | -0.0492 | +0.0200 | +0.0127 | -0.0416 | 0.161 |
| xstage1.ndrive_pdown | 50 | +0.0099 | -0.0402 | +0.0068 | +0.0234 | -0.0577 | 0.136 |
| xstage1.ndrive_pup | 50 | +0.0196 | +0.0132 | +0.0154 | -0.0481 | -0.0394 | 0.158 |
| xstage1.nstarve_down | 52 | -0.3902 | +0.3820 | -0.3771 | +0.3853 | -0.4931 | 2.128 |
| xstage1.nstarve_up | 52 | +0.3044 | -0.3058 | +0.3033 | -0.3018 | -0.4217 | 1.685 |

| Part | Sigma of one spacing from the slopes (ps) | Budget (ps) |
|---|---|---|
| ring stages | 2.73 | 0.8 |
| clock buffers | 0.59 | 0.75 |
| tap buffers | 0.005 | |
| all | 2.79 | 1.1 |

Two mechanisms set the spacing.

The starving devices set it in the ring. Each sits near gm/ID 25 at 3 µA a fin, so even over 52 fingers (2.8 mV sigma) its current moves by about 7% a sigma, and a stage's delay with it. A stage that is slow by δ moves every spacing by about δ, with alternating signs. More fingers cannot mend this. At this current density 0.8 ps needs about 12 times the fingers, some 600 a device, which would also push the devices further into weak inversion. The starving devices need a lower gm/ID (more overdrive, which the 0.665 V slow supply leaves little room for) or one shared starving pair for all four stages, and either changes the ring's frequency, gain and noise, so the loop, model and noise figures follow. That is not done here.

The first inverter of each clock buffer sets it in the buffers. Its threshold against the ring's slow edge sets when it switches, at 0.07 to 0.1 ps/mV for its nmos. With 3 fingers (11.5 mV sigma) the clock buffers gave 1.66 ps of one spacing's sigma in an earlier run of the same tool (0.6 ns of settling and 8 cycles, the dummy loads in the tree). `circuits/clkbuf.sp` now has 16 fingers of 2 fins in its first stage, against 3, which brings the buffers to 0.59 ps, inside their 0.75 ps. The larger first stage loads ring1 and ring3 by 52 more fins each and lowers the ring's frequency by about 3% (the vco bench's figures are under Results). Its first nmos's slope was 0.099 ps/mV in that run, against 0.072 now.


## Collapsed and expanded fingers

`tools/quadrature_sigma.py` writes every device of m = M either collapsed (one instance with one draw of 20 mV over the root of M, as the bench does) or expanded (M instances, each with its own draw). The check ran the seeds 1 to 32 that reached the target in a first 64-seed run (with the matched dummy loads of Tap and dummy loads, which moved no spacing by 0.001 ps), each at the band and control voltage where that run tuned it, once collapsed and once expanded, at tt (schematic, the circuit in the tree). The commands take the points from the record that the make target's 64-seed run (below) writes. Held at the collapsed point, an expanded seed may run somewhat off the target, so these runs accept up to 5% and give each seed's frequency. Expanded, seed 2 failed with a singular-matrix warning in its operating point, so the comparison is over the other 15.

```
build/venv/bin/python tools/quadrature_sigma.py --first 1 --seeds 32 --points build/quadrature_sigma/collapsed_tt.json --record collapsed_tt_32.json
build/venv/bin/python tools/quadrature_sigma.py --first 1 --seeds 32 --points build/quadrature_sigma/collapsed_tt.json --record expanded_tt_32.json --expand
```

| Form | Seeds | Sigma of one spacing (ps) | Worst (ps) | Frequencies (GHz) | CPU (minutes) |
|---|---|---|---|---|---|
| collapsed | 15 | 2.29 | 4.81 (seed 32) | 4.752 to 4.840 | 2.1 for 16 seeds |
| expanded | 15 | 2.15 | 4.23 (seed 32) | 4.755 to 4.960 | 19.4 for 16 seeds |

The expanded sigma is 6.1% below the collapsed one, inside 10%, and a spacing differs by 0.20 ps rms between the two forms. The expanded rings ran up to 2.7% faster at the same point, which shortens the period and the errors with it by about as much. So the bench's collapsed form stands for the expanded one, at about a ninth of its cost.

## Many seeds

`tools/quadrature_sigma.py` runs many seeds the bench's way, three at a time, and gives the sigma of one spacing over the seeds that reach the target. Unlike the bench it goes on past a failed seed and names it. The make target `quadrature-sigma` runs 64 seeds at tt:

```
build/venv/bin/python tools/quadrature_sigma.py --seeds 64
```

It writes its record, with each seed's spacings and point, to `build/quadrature_sigma/collapsed_tt.json`. One run at tt with seeds 1 to 64, two at a time (schematic, the circuit in the tree), gave the following.

| Figure | Value |
|---|---|
| seeds at the target | 34 |
| seeds that failed | 30 (28 that no band reaches, 1 left 3.6% low after three moves, 1 that stopped ngspice at its first time point) |
| sigma of one spacing over the 34 (ps) | 2.11 |
| worst spacing over the 34 (ps) | 4.81 (seed 32) |
| mean of each spacing over the 34 (ps) | +0.016, -0.032, +0.090, -0.074 |
| CPU | 20.8 minutes, 11.0 minutes on the clock |

The sigma is 2.11 ps against the plan's 1.1 ps, and the slopes of the sensitivity run put 2.73 ps of it in the ring and 0.59 ps in the clock buffers. The slopes read higher than the seeds, since a 20 mV shift of a whole starving device is far outside its 2.8 mV sigma and the delay bends with it. The worst of 16 seeds and four spacings lies near 2.5 sigma, so with this ring the row needs a sigma near 1.6 ps or less to pass 4 ps, and the plan's 1.1 ps leaves room. The bench's own seeds that reached the target already gave up to 3.95 ps at ff, and seed 32 of the 64 gave 4.81 ps at tt, so the ring alone puts the row at risk even once every seed reaches the target.

## Cost

The bench aims at 3 CPU-minutes a corner, measured alone, and does not meet it. The runs under Results took 5.6 CPU-minutes at tt, 5.0 at ss and 7.9 at ff, as `time` gave them for `signoff sim` (one corner at a time, with other benches of the project running on the machine's other cores).

| Part, at tt | CPU (seconds) |
|---|---|
| band search, curve, vpreset and converter runs of `benches/blocks.py` | about 60 |
| no-offset run | 7 |
| the 9 seeds that reached the target, each a probe and one to four measured runs | 8 to 29 each, 149 in all |
| the 7 seeds that failed | about 120 in all |

The cost comes from tuning each seed, which the bias block's spread forces. With a bias block whose offsets moved the frequency by less than 1%, every seed would take a probe and one measured run, about 16 times 8 s plus 67 s, just over 3 minutes. Such a bench would also drop the probe and measure at the calibrated point first, at about 16 times 6 s plus 67 s, 2.7 minutes. The measured cycles were not cut below 6, since that would not save the budget and the step table above shows 6 cycles within 0.05 ps of 12.
