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
5. It prints the figures below, or stops at the first seed that fails, names it and exits with an error, so that a failing corner costs less in CI.

The offsets of the bias block and converter move the current of all four stages together. That moves the frequency (by about 5% sigma now, `doc/frequency_spread.md`) but not the spacings, and in the product the band search and the loop take it out. The bench therefore probes each seed at the calibrated point, takes the seed's ring as the calibrated band's curve plus a frequency offset, scales it to the other bands by a line through the periods of the bands that the band search ran, and picks the band nearest the target at vpreset and the control voltage where that band meets the target. A run more than 1% from the target gives the offset again at its own point and runs again, three times at most. A seed that ends more than 2% from the target, that does not oscillate, or whose measurement finds nothing fails the bench with its number, and the bench gives no worst. So does any ngspice error or a run that stops before its stop time. `doc/failures/quadrature-seed-frequency.md` tells why the bench tunes each seed.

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

The bench ran once at each corner in `signoff sim` (schematic, the circuits of this version: the bias block and converter drawn as one-fin copies, `doc/frequency_spread.md`, and the clock buffers' first stage as 6 one-fin copies). Every seed reached the target at every corner, and `error_ps` misses the row's 4 ps at every corner.

| Corner | Calibrated band and vctrl | systematic_ps | error_ps | spacing_sigma_ps | CPU (minutes) |
|---|---|---|---|---|---|
| tt | 15, 0.3056 V | 0.094 | 5.70 (seed 11) | 2.92 | 3.3 |
| ss | 14, 0.3770 V | 0.107 | 4.44 (seed 2) | 2.00 | 3.5 |
| ff | 14, 0.3589 V | 0.047 | 8.32 (seed 11) | 4.02 | 7.8 |

The ring's starving devices set the figure, as the sensitivity run below shows. Seeds 1, 2, 11 and 15, the worst at every corner, have the four spacings alternating in sign, the mark of one stage slow or fast against the others.

### tt, 0.7 V, 25 °C

| Seed | Frequency (GHz) | Band | vctrl (V) | Spacings from ck0, ck90, ck180, ck270 (ps) | Worst (ps) |
|---|---|---|---|---|---|
| 1 | 4.79870 | 15 | 0.3406 | +5.073 −2.937 +3.108 −5.243 | 5.24 |
| 2 | 4.83200 | 14 | 0.3760 | −5.670 +4.749 −3.618 +4.539 | 5.67 |
| 3 | 4.81934 | 15 | 0.3707 | −4.285 +4.019 −4.077 +4.343 | 4.34 |
| 4 | 4.79504 | 15 | 0.3210 | −0.909 −1.085 +1.995 −0.002 | 2.00 |
| 5 | 4.81663 | 15 | 0.3056 | −0.773 +0.698 −1.423 +1.498 | 1.50 |
| 6 | 4.79527 | 15 | 0.3188 | +2.329 −2.471 +3.050 −2.908 | 3.05 |
| 7 | 4.79783 | 15 | 0.3981 | +0.610 +0.809 +0.904 −2.323 | 2.32 |
| 8 | 4.82506 | 14 | 0.3608 | −2.368 +1.233 −1.069 +2.205 | 2.37 |
| 9 | 4.82514 | 14 | 0.3821 | −1.644 +1.267 −1.660 +2.037 | 2.04 |
| 10 | 4.82213 | 15 | 0.3771 | −0.903 −0.004 +0.172 +0.735 | 0.90 |
| 11 | 4.80063 | 15 | 0.3375 | +5.017 −5.702 +5.199 −4.514 | 5.70 |
| 12 | 4.80010 | 15 | 0.3616 | +1.457 −2.204 +1.858 −1.111 | 2.20 |
| 13 | 4.82807 | 15 | 0.3056 | +0.663 −1.171 +1.182 −0.675 | 1.18 |
| 14 | 4.80068 | 15 | 0.3233 | −2.183 +4.315 −3.488 +1.356 | 4.32 |
| 15 | 4.83071 | 14 | 0.3761 | +3.636 −2.266 +2.841 −4.211 | 4.21 |
| 16 | 4.80786 | 15 | 0.3185 | +0.193 −0.904 +2.710 −2.000 | 2.71 |

### ss, 0.665 V, 125 °C

| Seed | Frequency (GHz) | Band | vctrl (V) | Spacings from ck0, ck90, ck180, ck270 (ps) | Worst (ps) |
|---|---|---|---|---|---|
| 1 | 4.79521 | 14 | 0.4022 | +3.405 −0.930 +1.011 −3.485 | 3.48 |
| 2 | 4.79592 | 14 | 0.3427 | −4.438 +3.787 −2.471 +3.121 | 4.44 |
| 3 | 4.79864 | 15 | 0.2807 | −3.269 +2.977 −2.909 +3.201 | 3.27 |
| 4 | 4.82324 | 14 | 0.3770 | −1.646 −0.673 +1.759 +0.560 | 1.76 |
| 5 | 4.80051 | 14 | 0.3770 | −0.471 +0.470 −1.325 +1.326 | 1.33 |
| 6 | 4.77065 | 14 | 0.3770 | +1.672 −1.591 +1.972 −2.053 | 2.05 |
| 7 | 4.79746 | 15 | 0.3233 | +0.087 +1.342 +0.639 −2.068 | 2.07 |
| 8 | 4.79936 | 14 | 0.3368 | −2.233 +0.911 −0.626 +1.948 | 2.23 |
| 9 | 4.79695 | 14 | 0.3589 | −1.217 +0.699 −1.112 +1.630 | 1.63 |
| 10 | 4.79879 | 15 | 0.2884 | −0.811 +0.140 −0.088 +0.760 | 0.81 |
| 11 | 4.75779 | 14 | 0.3770 | +2.457 −3.227 +2.524 −1.753 | 3.23 |
| 12 | 4.79836 | 15 | 0.2898 | +0.939 −1.990 +1.599 −0.547 | 1.99 |
| 13 | 4.81386 | 14 | 0.3770 | +0.267 −0.847 +0.845 −0.264 | 0.85 |
| 14 | 4.75931 | 14 | 0.3770 | −1.139 +3.482 −2.460 +0.116 | 3.48 |
| 15 | 4.79779 | 14 | 0.3459 | +2.367 −0.461 +1.029 −2.934 | 2.93 |
| 16 | 4.80662 | 14 | 0.3770 | +0.041 −0.918 +2.591 −1.714 | 2.59 |

### ff, 0.735 V, −40 °C

| Seed | Frequency (GHz) | Band | vctrl (V) | Spacings from ck0, ck90, ck180, ck270 (ps) | Worst (ps) |
|---|---|---|---|---|---|
| 1 | 4.80315 | 15 | 0.3580 | +6.836 −4.943 +5.304 −7.197 | 7.20 |
| 2 | 4.80413 | 14 | 0.3437 | −7.154 +6.024 −5.009 +6.139 | 7.15 |
| 3 | 4.80233 | 15 | 0.4041 | −5.322 +4.942 −4.961 +5.340 | 5.34 |
| 4 | 4.80905 | 15 | 0.3865 | +0.132 −1.856 +2.531 −0.808 | 2.53 |
| 5 | 4.79960 | 14 | 0.3589 | −0.848 +0.849 −1.398 +1.397 | 1.40 |
| 6 | 4.80005 | 14 | 0.3754 | +2.648 −3.038 +3.610 −3.220 | 3.61 |
| 7 | 4.77827 | 15 | 0.4032 | +1.335 +0.156 +1.383 −2.874 | 2.87 |
| 8 | 4.79805 | 13 | 0.3775 | −2.609 +1.572 −1.468 +2.505 | 2.61 |
| 9 | 4.78952 | 14 | 0.3469 | −2.315 +2.117 −2.360 +2.559 | 2.56 |
| 10 | 4.80201 | 15 | 0.4054 | −1.245 +0.167 +0.099 +0.979 | 1.25 |
| 11 | 4.80514 | 15 | 0.3606 | +7.661 −8.317 +8.016 −7.360 | 8.32 |
| 12 | 4.77177 | 15 | 0.3625 | +2.210 −2.635 +2.235 −1.811 | 2.63 |
| 13 | 4.79239 | 14 | 0.3500 | +0.812 −1.329 +1.308 −0.791 | 1.33 |
| 14 | 4.79403 | 14 | 0.3753 | −3.135 +5.105 −4.298 +2.329 | 5.11 |
| 15 | 4.78199 | 14 | 0.3589 | +5.960 −4.953 +5.559 −6.566 | 6.57 |
| 16 | 4.82231 | 14 | 0.3922 | +0.026 −0.592 +2.306 −1.740 | 2.31 |

### Before the bias block was drawn as copies

With the bias block and converter as they were before, and the clock buffers' first stage at 16 fingers of 2 fins, 7, 6 and 9 of the 16 seeds at tt, ss and ff could not reach 4.8 GHz in any band (the bias block's offsets moved the ring's current by up to 37%), and a few stopped ngspice, so the bench gave no `error_ps`. Over the seeds that reached the target, the worst was 3.29, 2.76 and 3.95 ps and one spacing's sigma 1.82, 1.52 and 2.55 ps, and the bench took 5.6, 5.0 and 7.9 CPU-minutes (schematic, one run a corner). `doc/failures/quadrature-seed-frequency.md` gives the seed-by-seed account.

### The oscillator bench with the larger clock buffers

A first stage of 16 fingers of 2 fins (32 fins) in `circuits/clkbuf.sp` loaded ring1 and ring3 more and lowered the ring's frequency by about 3%, so the oscillator bench ran again at each corner with it (`signoff sim signoff/alcmash.toml vco --corner X`, schematic). The figures before are those of the earlier clean-clone run.

| Corner | fmin (GHz), before and with 32 fins | fmax (GHz), before and with 32 fins | Least band overlap (%), before and with 32 fins | Least Kvco/f (per volt) with 32 fins | Latched starts with 32 fins | CPU (minutes) |
|---|---|---|---|---|---|---|
| tt | 1.817, 1.793 | 5.829, 5.661 | 77.7, 78.6 | 0.800 | 0 | 3.5 |
| ss | 1.813, 1.794 | 5.573, 5.436 | 60.0, 60.5 | 0.515 | 0 | 3.7 |
| ff | 2.043, 2.008 | 6.436, 6.224 | 87.1, 87.6 | 0.983 | 0 | 2.6 |

Every vco row still passed, but the 3% moved the typical 4.0 GHz lock point from 12 mV above vpreset to 35 mV below it, far outside the 13 mV or so within which the 0.7 µs settling run settles at typical (`doc/failures/loop-preset-offset.md`); the loop bench was not run with it. The first stage is therefore 6 copies of one fin: the ring sees the 6 fins of gate it was sized for, and each copy draws its own offset. Scaled from the sensitivity run's slopes, that gives the clock buffers about 1.2 ps of one spacing's sigma against their 0.75 ps budget; this was not run on its own.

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

The table is from one run at tt (schematic, band 15 at 0.3469 V, 4.805 GHz, with the clock buffers at 16 fingers of 2 fins, before the bias block was drawn as copies), 68 runs and a no-offset run, 455 CPU-seconds in ngspice. Devices that move no spacing by 0.001 ps/mV (the band select inverters, the bank switches and the tap buffer's second stage) are left out of the table.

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

The first inverter of each clock buffer sets it in the buffers. Its threshold against the ring's slow edge sets when it switches, at 0.07 to 0.1 ps/mV for its nmos. With 3 fingers (11.5 mV sigma) the clock buffers gave 1.66 ps of one spacing's sigma in an earlier run of the same tool (0.6 ns of settling and 8 cycles, the dummy loads in the tree). With 16 fingers of 2 fins, as in the table above, the buffers gave 0.59 ps, inside their 0.75 ps, but the larger first stage loaded ring1 and ring3 by 52 more fins of gate each and lowered the ring's frequency by about 3% (under Results). Its first nmos's slope was 0.099 ps/mV with 3 fingers against 0.072 with 16. The first stage is now 6 copies of one fin, the ring's old load, at about 1.2 ps by scaling.


## Collapsed and expanded fingers

`tools/quadrature_sigma.py` writes every device of m = M either collapsed (one instance with one draw of 20 mV over the root of M, as the bench does) or expanded (M instances, each with its own draw). The check ran the seeds 1 to 32 that reached the target in a first 64-seed run (with the matched dummy loads of Tap and dummy loads, which moved no spacing by 0.001 ps), each at the band and control voltage where that run tuned it, once collapsed and once expanded, at tt (schematic, before the bias block was drawn as copies and with the clock buffers at 16 fingers of 2 fins). The commands take the points from the record that the make target's 64-seed run (below) writes. Held at the collapsed point, an expanded seed may run somewhat off the target, so these runs accept up to 5% and give each seed's frequency. Expanded, seed 2 failed with a singular-matrix warning in its operating point, so the comparison is over the other 15.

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

It writes its record, with each seed's spacings and point, to `build/quadrature_sigma/collapsed_tt.json`. One run at tt with seeds 1 to 64, two at a time (schematic, before the bias block was drawn as copies and with the clock buffers at 16 fingers of 2 fins), gave the following. It was not run again on the circuits of this version.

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

The bench aims at 3 CPU-minutes a corner. On the circuits of this version it took 3.3 CPU-minutes at tt, 3.5 at ss and 7.8 at ff (its own `cpu_s`, with other benches running on the machine's other cores). Before the bias block was drawn as copies it took 5.6, 5.0 and 7.9 CPU-minutes, split at tt as below.

| Part, at tt | CPU (seconds) |
|---|---|
| band search, curve, vpreset and converter runs of `benches/blocks.py` | about 60 |
| no-offset run | 7 |
| the 9 seeds that reached the target, each a probe and one to four measured runs | 8 to 29 each, 149 in all |
| the 7 seeds that failed | about 120 in all |

The cost comes from tuning each seed. With the bias block drawn as copies every seed at tt and ss takes a probe and one measured run. At ff more seeds need a second move, since Kvco/f is highest there. The measured cycles were not cut below 6, since that would not save the budget and the step table above shows 6 cycles within 0.05 ps of 12.
