# Quadrature bench

The quadrature bench (`benches/quadrature.py`, bench `quadrature`) measures how far the four clock phases lie from a quarter period apart at 4.8 GHz, over 16 fixed seeds of threshold mismatch, before any correction. It prints `error_ps`, which the specification's row `quadrature_error` holds to 4 ps at every corner. It also runs the duty-cycle corrector's checks, the duty before and after correction, the code's step and the rising edges' move, under Duty runs, with the sense's sign check in a bench of its own (`dcc_sense`). Every figure on this page is from the schematic (transistor simulation of `circuits/` in ngspice, no layout), and each table names the run that made it.

You run it at one corner with

```
signoff sim signoff/alcmash.toml quadrature --corner tt
```

## The design

Two kinds of device set the spacings, because a device whose threshold moves one stage's delay, or one clock buffer's, moves one spacing and not the period alone.

| Part | Drawn as | Why |
|---|---|---|
| Each ring stage's starving devices, `Nstarve_down` and `Nstarve_up` in `circuits/ring_stage.sp` | 208 copies of one fin each, at about 3 µA a fin | A starving device sets its own stage's current, so its offset moves that stage's delay at about 0.37 ps/mV. The offset falls with the root of the copies, and 208 copies of one fin give half the offset of the 52 copies of four fins drawn before, at the same fins and current density, so each keeps the gm/ID near 25 and the 0.1 V of headroom that it had at every corner and temperature (its current with no offsets is unchanged, under Other rows). |
| Each clock buffer's first stage, `Nfirst_down` and `Nfirst_up` in `circuits/clkbuf.sp` | 15 copies of one fin each | Its threshold against the ring's slow edge sets the buffer's delay at about 0.08 ps/mV. 15 copies bring the buffers' share of one spacing's sigma to 0.67 ps, inside their 0.75 ps, where 6 copies gave about 1.2 ps. |

The ring's other devices, the tap buffers and the dummy loads are as they were, and the four tap buffers still load the four phases alike. The 15-copy first stage loads ring1 and ring3 with 18 more fins of gate each, and the ring runs 0.4% to 1.1% slower, which the oscillator bench counts in its range rows (under Results).

### The options for the starving devices

The plan allows two ways to take the starving devices' offsets off the spacings: one starved rail pair shared by the four stages, with its decoupling capacitor, so that their offsets move only the frequency, or each starving device drawn as one-fin copies. The sensitivity run (`tools/quadrature_sensitivity.py`, under Sensitivity) ran at tt on each, with the clock buffers' first stage at 15 copies in both.

| Starving devices | Ring's share of one spacing's sigma (ps) | of which the starving devices (ps) | of which the drives and cross-coupled devices (ps) | Clock buffers' share (ps) | Predicted sigma (ps) | Calibrated band and vctrl at 4.8 GHz |
|---|---|---|---|---|---|---|
| 52 copies of four fins, a rail pair a stage (the version before, run with 16 fingers of 2 fins in the buffers, their share scaled to 6 copies) | 2.73 | 2.71 | 0.30 | about 1.2 by scaling | about 3.0 | 15, 0.3469 V |
| 208 copies of one fin, a rail pair a stage (in the tree) | 1.454 | 1.422 | 0.30 | 0.673 | 1.602 | 14, 0.3435 V |
| 52 copies of four fins on one rail pair shared by the four stages, 2 pF from each rail to its supply (not kept) | 0.742 | 0.002 | 0.741 | 0.744 | 1.051 | 0, 0.2411 V |

The first row is the earlier run of the same tool on the version before (under Sensitivity), the other two are runs on this version's clock buffers, at tt (schematic). The shared rail pair took the starving devices off the spacings entirely and met the plan's 1.1 ps on the slopes, but the drives and cross-coupled devices then set each stage's current from the shared rails, and their share rose from 0.30 to 0.74 ps. It also changed the ring as a whole. Band 0, the slowest, reached 4.8 GHz at 0.2411 V, where the ring in the tree needs band 14 at 0.3435 V, most likely because the capacitors on the shared rails no longer hold each stage to its starving current while it switches. The whole range moved far upward, against the 3.04 GHz to which tuning_low_margin holds the lowest frequency, and Kvco/f fell from 0.93 to 0.76 per volt. The oscillator bench was not run on it. The jitter estimate of `benches/noise.py` models the ring as four equal stages, each with its own starved rails brought out as ports and kicked, so a shared pair would also need that estimate rebuilt before the jitter row could be run. The one-fin copies keep the ring's frequency within about 1%, its gain, its temperature behaviour and its noise model, and meet the row at every corner, so they are in the tree. The shared rail pair remains the way to the plan's 1.1 ps, with the ring resized for its range and the noise estimate rebuilt.

## What the bench runs

1. It finds the band and control voltage for 4.80005 GHz (N_int = 19, A = 205, the 9.6 Gb/s bin) as the logic does, with the band search, the oscillator curve and the lock point of `benches/blocks.py`.
2. It runs the oscillator of `circuits/oscillator.sp`, every duty code at 0 unless a run says otherwise, on the IP's own bias block, each clock into 20 fF and the tap into the divider's clock gates as `blocks.tap_load()` models them, once with no offsets. This gives the systematic error.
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

The tables below are from the version before the clock buffers had a duty code. The duty runs on e69eece gave `error_ps` of 3.472, 3.562 and 3.024 ps at tt, ss and ff, under Duty runs.

The bench ran once at each corner in `signoff sim` on the circuits of this version (schematic: the starving devices as 208 one-fin copies, the clock buffers' first stage as 15 one-fin copies). Every seed reached the target at every corner, and `error_ps` meets the row's 4 ps at every corner.

| Corner | Calibrated band and vctrl | systematic_ps | error_ps | spacing_sigma_ps | CPU (minutes) |
|---|---|---|---|---|---|
| tt | 14, 0.3435 V | 0.066 | 3.36 (seed 14) | 1.27 | 3.7 |
| ss | 15, 0.4064 V | 0.172 | 3.32 (seed 14) | 1.24 | 3.2 |
| ff | 11, 0.3459 V | 0.017 | 3.18 (seed 14) | 1.16 | 4.4 |

The clean-clone `.ci/run` of 58faeb8 gave 3.357, 3.320 and 3.196 ps at tt, ss and ff, with one spacing's sigma 1.270, 1.240 and 1.165 ps (schematic, the same circuits). At tt and ss these equal the runs above. At ff seed 14 settled at 0.3600 V in place of 0.3602 V and its worst spacing moved by 0.012 ps. The row is met with 0.64 ps to spare at tt, the least at any corner. One spacing's sigma, 1.16 to 1.27 ps, is still above the plan's 1.1 ps, because the ring's share from the sensitivity run is 1.45 ps against its 0.8 ps (under Sensitivity). Seeds 4 and 14 are the worst at every corner. Seed 14's four spacings alternate in sign, the mark of one stage slow or fast against the others.

Before this version, with the starving devices as 52 copies of four fins and the clock buffers' first stage as 6 copies of one fin, the clean-clone run of a320fcf gave 5.97 and 5.89 ps at tt and ff with one spacing's sigma 2.83 and 2.93 ps, and a later `signoff sim` at ss gave 5.14 ps and 2.41 ps (schematic).

A run of the bench with 1 TΩ from every node to ground on every try, in place of 1 GΩ on the first, gave 3.36, 3.28 and 3.16 ps at tt, ss and ff with one spacing's sigma 1.27, 1.24 and 1.17 ps, in 2.9, 3.0 and 4.9 CPU-minutes (schematic, the same circuits). Its spacings differ from those below by up to 0.10 ps at tt and ss, and by up to 0.38 ps at ff, where seed 9 ran at the same band and vctrl both times. Why the shunt moves that seed's spacings so far was not studied. The bench keeps 1 GΩ on its first try and 1 TΩ as the second (`doc/failures/quadrature-buffer-copies-operating-point.md`).

### tt, 0.7 V, 25 °C

| Seed | Frequency (GHz) | Band | vctrl (V) | Spacings from ck0, ck90, ck180, ck270 (ps) | Worst (ps) |
|---|---|---|---|---|---|
| 1 | 4.79667 | 14 | 0.3292 | +1.280 −0.351 +0.559 −1.489 | 1.49 |
| 2 | 4.83990 | 14 | 0.3435 | −0.861 +1.318 −0.882 +0.426 | 1.32 |
| 3 | 4.80181 | 14 | 0.3937 | −0.844 −0.035 +0.585 +0.295 | 0.84 |
| 4 | 4.80030 | 14 | 0.3435 | −3.173 +2.213 −1.242 +2.201 | 3.17 |
| 5 | 4.79523 | 14 | 0.3857 | +0.869 −0.482 +0.834 −1.222 | 1.22 |
| 6 | 4.80761 | 14 | 0.3435 | +0.461 −0.962 +1.543 −1.043 | 1.54 |
| 7 | 4.76922 | 14 | 0.3435 | +0.254 +0.543 +0.632 −1.430 | 1.43 |
| 8 | 4.79590 | 14 | 0.3582 | +0.252 −0.592 +0.357 −0.017 | 0.59 |
| 9 | 4.76152 | 14 | 0.3435 | +0.291 −0.256 −0.900 +0.865 | 0.90 |
| 10 | 4.79502 | 14 | 0.3908 | −0.231 −0.068 −0.739 +1.038 | 1.04 |
| 11 | 4.76958 | 14 | 0.3435 | +0.043 −0.071 +0.398 −0.371 | 0.40 |
| 12 | 4.79722 | 14 | 0.3632 | +0.197 −0.535 +0.554 −0.216 | 0.55 |
| 13 | 4.80585 | 14 | 0.3435 | −0.965 +0.258 −0.332 +1.039 | 1.04 |
| 14 | 4.79698 | 14 | 0.3572 | −2.990 +3.357 −3.045 +2.678 | 3.36 |
| 15 | 4.80868 | 13 | 0.3934 | −0.460 +0.513 −0.931 +0.877 | 0.93 |
| 16 | 4.78555 | 15 | 0.3262 | +1.166 −1.693 +2.267 −1.740 | 2.27 |

### ss, 0.665 V, 125 °C

| Seed | Frequency (GHz) | Band | vctrl (V) | Spacings from ck0, ck90, ck180, ck270 (ps) | Worst (ps) |
|---|---|---|---|---|---|
| 1 | 4.81030 | 15 | 0.4064 | +1.514 −0.227 +0.399 −1.686 | 1.69 |
| 2 | 4.83682 | 15 | 0.4064 | −0.916 +1.683 −1.018 +0.250 | 1.68 |
| 3 | 4.80885 | 15 | 0.4463 | −1.030 +0.060 +0.760 +0.209 | 1.03 |
| 4 | 4.79997 | 15 | 0.4064 | −3.288 +2.183 −1.069 +2.175 | 3.29 |
| 5 | 4.80496 | 15 | 0.4479 | +0.837 −0.331 +0.811 −1.317 | 1.32 |
| 6 | 4.80453 | 15 | 0.4064 | +0.124 −0.395 +1.115 −0.844 | 1.11 |
| 7 | 4.77595 | 15 | 0.4064 | +0.017 +0.866 +0.644 −1.527 | 1.53 |
| 8 | 4.80138 | 15 | 0.4217 | +0.158 −0.521 +0.453 −0.089 | 0.52 |
| 9 | 4.77714 | 15 | 0.4064 | +0.510 −0.327 −0.807 +0.624 | 0.81 |
| 10 | 4.80305 | 15 | 0.4528 | −0.034 −0.108 −0.919 +1.061 | 1.06 |
| 11 | 4.77330 | 15 | 0.4064 | −0.321 +0.412 −0.130 +0.038 | 0.41 |
| 12 | 4.80106 | 15 | 0.4267 | +0.293 −0.687 +0.690 −0.296 | 0.69 |
| 13 | 4.80166 | 15 | 0.4064 | −1.099 +0.247 −0.262 +1.114 | 1.11 |
| 14 | 4.75255 | 15 | 0.4064 | −2.796 +3.320 −3.007 +2.484 | 3.32 |
| 15 | 4.80024 | 15 | 0.3641 | −0.538 +0.892 −1.395 +1.042 | 1.40 |
| 16 | 4.80781 | 15 | 0.4704 | +0.802 −1.346 +2.002 −1.457 | 2.00 |

### ff, 0.735 V, −40 °C

| Seed | Frequency (GHz) | Band | vctrl (V) | Spacings from ck0, ck90, ck180, ck270 (ps) | Worst (ps) |
|---|---|---|---|---|---|
| 1 | 4.80129 | 10 | 0.3774 | +0.939 −0.244 +0.448 −1.143 | 1.14 |
| 2 | 4.79585 | 10 | 0.3901 | −0.650 +0.937 −0.691 +0.403 | 0.94 |
| 3 | 4.80300 | 12 | 0.3493 | −0.889 +0.102 +0.376 +0.411 | 0.89 |
| 4 | 4.80533 | 11 | 0.3459 | −2.814 +1.960 −1.077 +1.931 | 2.81 |
| 5 | 4.79356 | 11 | 0.3935 | +0.688 −0.377 +0.708 −1.020 | 1.02 |
| 6 | 4.80083 | 11 | 0.3459 | +0.564 −1.165 +1.686 −1.086 | 1.69 |
| 7 | 4.75562 | 11 | 0.3459 | +0.044 +0.670 +0.336 −1.050 | 1.05 |
| 8 | 4.79878 | 11 | 0.3618 | +0.346 −0.630 +0.389 −0.106 | 0.63 |
| 9 | 4.75792 | 11 | 0.3459 | +0.503 −0.477 −0.630 +0.604 | 0.63 |
| 10 | 4.81418 | 12 | 0.3433 | −0.330 −0.080 −0.551 +0.961 | 0.96 |
| 11 | 4.76554 | 11 | 0.3459 | +0.265 −0.319 +0.715 −0.661 | 0.71 |
| 12 | 4.79648 | 11 | 0.3669 | +0.327 −0.489 +0.377 −0.215 | 0.49 |
| 13 | 4.81533 | 11 | 0.3459 | −0.809 +0.230 −0.290 +0.869 | 0.87 |
| 14 | 4.79899 | 11 | 0.3602 | −2.925 +3.184 −2.906 +2.646 | 3.18 |
| 15 | 4.80374 | 10 | 0.3634 | −0.450 +0.261 −0.584 +0.773 | 0.77 |
| 16 | 4.81572 | 12 | 0.3725 | +0.948 −1.486 +1.899 −1.361 | 1.90 |

### Twice the wire load

The bench ran again at tt with 0.3 fF on every local net, twice the corners' 0.15 fF (`signoff sim signoff/alcmash.toml quadrature --corner tt --at cwire=3e-16`, schematic, this version). With the version before, seed 4 stopped there at its first time point on ngspice's "Timestep too small" (`doc/wire_loads.md`). On this version seed 4 ran on the first try, at 4.80196 GHz in band 14 at 0.3524 V with a worst spacing of 3.15 ps. Seeds 5, 7, 11 and 12 found their operating points on the 1 TΩ try, as at 0.15 fF, and every seed measured.

| Figure | Value |
|---|---|
| calibrated band and vctrl | 14, 0.3524 V |
| systematic_ps | 0.070 |
| error_ps | 3.34 (seed 14) |
| spacing_sigma_ps | 1.27 |
| CPU (minutes) | 3.4 |

A first run with 1 TΩ on every try gave 3.34 ps and 1.27 ps too, with no stalled run.

### Corner crossings

The bench ran at three of the corner crossings of `tools/crossings.toml` on this version (`signoff sim tools/crossings.toml quadrature --corner X`, schematic), and the oscillator bench at ss_cold, the slow-cold crossing where the starving devices have least headroom. The figures before are those of the recorded run in `doc/crossings.md`, on the version before.

| Crossing | Calibrated band and vctrl | error_ps before | error_ps now | spacing_sigma_ps now | CPU now (minutes) |
|---|---|---|---|---|---|
| ss_cold (ss, 0.665 V, −40 °C, passives ×1.2) | 15, 0.4053 V | 5.63 | 3.35 (seed 14) | 1.22 | 3.4 |
| ff_hot_low (ff, 0.665 V, 125 °C, passives ×0.8) | 10, 0.3585 V | 5.52 | 3.36 (seed 14) | 1.27 | 3.5 |
| ff_passives_high (ff, 0.735 V, −40 °C, passives ×1.2) | 15, 0.4481 V | 8.03 | 4.46 (seed 14), missed | 1.60 | 4.2 |

At ff_passives_high the row's 4 ps is missed by seed 14 alone, whose spacings are −3.991, +4.463, −4.177 and +3.704 ps in band 15 at 0.4641 V, one stage against the others; the next worst is seed 4 at 3.40 ps. There the ring needs band 15 near the top of its control range, and one spacing's sigma is 1.60 ps against 1.16 at ff. That crossing is a recorded study outside the specification's corners, and the shared rail pair of The design is the way to take the starving devices off the spacings there. At ss_cold the oscillator bench gave fmin 1.414 GHz, fmax 5.206 GHz (5.253 before), least band overlap 67.2% and no latched start, so the range keeps its 5% margin there.

### The oscillator bench with 15 buffer copies

The 15-copy first stage loads ring1 and ring3 with 18 more fins of gate each than the 6 copies before, so the oscillator bench ran again at each corner on the circuits of this version (`signoff sim signoff/alcmash.toml vco --corner X`, schematic). The figures before are those of the clean-clone run of 5006c55, with the starving devices as 52 copies of four fins and the first stage as 6 copies.

| Corner | fmin (GHz), before and now | fmax (GHz), before and now | Least band overlap (%), before and now | Least Kvco/f now (per volt) | Latched starts now |
|---|---|---|---|---|---|
| tt | 1.902, 1.893 | 6.141, 6.082 | 77.0, 77.1 | 0.779 | 0 |
| ss | 1.507, 1.501 | 5.176, 5.130 | 69.1, 69.3 | 0.720 | 0 |
| ff | 2.601, 2.585 | 7.429, 7.351 | 83.1, 83.3 | 0.771 | 0 |

Every row of the bench is met at every corner: tuning_low_margin (at most 3.04 GHz), tuning_high_margin (at least 5.04 GHz), band_overlap (at least 20%) and ring_start (no latched start). The ring runs 0.4% to 1.1% slower, and the least margin is fmax at ss, 5.130 GHz against 5.04, 1.8% above the row. The band search's runs in the quadrature bench show the same shift at vpreset: at tt band 8 runs at 3.2453 GHz, band 12 at 4.1643 GHz and band 14 at 4.8320 GHz, 0.7%, 0.9% and 0.9% below the ring runs at the same points in `tests/cases/loop_typical.json`, and at ss and ff the shift is 0.6% to 1.1%.

An earlier try with a first stage of 16 fingers of 2 fins (32 fins) lowered the ring's frequency by about 3% and moved the typical 4.0 GHz lock point 35 mV below vpreset, when vpreset was fixed (`doc/failures/quadrature-buffer-load.md`). The preset search over the 64-tap ladder now keeps the tap nearest the lock point, and on this version the loop bench at tt put the lock point 0.095 mV below the kept tap's vpreset (under Other rows).

## Duty runs

The quadrature bench also runs the duty-cycle corrector's checks. It prints `duty_error_pct`, `rising_edge_shift_ps`, `duty_step_ps` and `codes_at_end`, which the own rows `duty_error` (1%), `rising_edge_shift` (0.3 ps), `duty_step` (0.5 ps) and `duty_codes_at_end` (0) hold at every corner. `error_ps` stays the spacing at code 0, before any correction. The sense's own sign check is a bench of its own, `dcc_sense` (`benches/dcc_sense.py`), whose row `sense_sign_errors` (0) the planted fault `fault_dcc_sign` must fail. Every figure in this section is from the schematic, from `signoff sim` of the two benches, and each table names its run.

### The corrector

Each clock buffer (`circuits/clkbuf.sp`) takes a signed five-bit duty code from -15 to +15. Raising the code delays the output's falling edge alone, so it raises the duty, the share of the period that the clock is above vdd/2. The output's pull-down has a predriver of its own, which charges 16 + code units of pmos gate through a resistor. A unit's plate is driven to vdd, where its channel is inverted while the predriver's node rises, or to 0, where only its overlap remains. Gate capacitance takes no passive spread and is larger at ff, where the predriver is stronger, so the step holds within 0.44 to 0.47 ps over the corners, where ideal capacitors through the same resistor gave 0.17 ps at ff and 0.49 ps at ss (`doc/failures/clkbuf-duty-span.md`). The sense's half sits 0.25% of vdd below vdd/2, since the clock's slower fall puts its mean about 1.8 mV below vdd/2 at 50% duty. Each phase has a sense (`circuits/dcc_sense.sp`): an RC filter of about 50 ns takes the clock's mean, and a clocked comparator compares it with vdd/2 from a divider on each rising edge of the buffered reference. The logic (`rtl/dcc_trim.sv`) searches each phase's code by successive approximation from the sense's sign, and `model.calibration.duty_search` emulates it exactly.

### What the bench runs

| Run | What it gives | Runs a corner |
|---|---|---|
| Code-0 run, the existing run of each seed at the target | each phase's duty and mean voltage before correction, and `error_ps` | 16 seeds, each a probe and one to four runs |
| Slope run, seed 1 with every code at -15, then at +15, at seed 1's band and vctrl | the falling and rising edges' moves against the divider tap, and the mean's slope | 2 |
| Settle run, one sense with no offsets clocked for six of the filter's time constants with its input at vdd/2 | v(mean) - v(half) once the comparator's kicks have settled | 1 |
| Sense runs, each seed's four senses with their own draws in a deck of their own | each sense's trip offset, v(mean) - v(half) where its decision turns high on a ramp | 16 |
| Emulated search, `model.calibration.duty_search` | each phase's kept code | none |
| Kept-code run, each seed at its kept codes, band and vctrl | each phase's duty after correction | 16 |

The search asks for the sense's sign at a code. The bench takes the phase's mean at that code as its mean at code 0 plus the slope run's mean slope (the mean of the four phases') times the code, and the sign as high where that lies above the sense's trip point referred to the clock, vdd/2 plus the trip offset less the settle run's v(mean) - v(half). The kept code is the highest tried code below the trip. A seed that fails in any run stops the bench with its number and a non-zero exit, as before. The oscillator runs load each clock with its 20 fF alone and not with its sense, whose 100 kΩ draws under 4 µA from it. The bench lists `dcc_sense` and `inbuf` among its cells for the sense runs.

### The measurements

`benches/quadrature_measure.py` gives each phase's duty over whole cycles of its own: from each rising crossing of vdd/2 to the falling crossing after it, summed over the cycles and divided by their span, with exactly one fall in each cycle or the measurement raises. The mean voltage is the trapezoid mean over the same whole cycles. The edge moves come from each phase's rising and falling crossings after the divider tap's rising crossings, which no duty code moves: the phase's first edge after the tap sets its delay, each later cycle takes the edge nearest that delay, within a quarter period, and the move between two runs is wrapped into half a period either way, so an edge that lies near the tap's own edge keeps its branch. `benches/duty.py` reads the senses and gives the worst magnitude of the duty less 50% over phases and seeds, and the search. `tests/test_quadrature.py` and `tests/test_duty.py` check known duties (46, 50, 53 and 30%), a clock upside down (the other share), a fall moved 2 ps late and one 3 ps early against a tap moved with both, a fall across the tap's edge, known trip offsets and a swapped sense, the kept codes on slopes of 1 and 2 mV a code, the worst in both orders, and missing, garbled, short and unsettled inputs, which raise.

| Figure | Meaning |
|---|---|
| duty_before_pct | Largest magnitude of the duty less 50% at code 0 over the four phases and 16 seeds |
| duty_error_pct | The same after correction, from the kept-code runs |
| duty_step_ps | Largest fall-edge move for one code, the slope run's move over 30, with its sign |
| rising_edge_shift_ps | Largest rising-edge move between code -15 and +15 in the slope run |
| codes_at_end | Kept codes at -15 or +15 over the four phases and 16 seeds |
| mean_slope_uv | The mean voltage's move a code, the mean of seed 1's four phases |
| sense_offset_sigma_mv, sense_offset_worst_mv | Sample sigma and largest magnitude of the 64 senses' trip offsets |
| sense_settled_mv | The settle run's v(mean) - v(half) at vdd/2 |
| error_corrected_ps | Largest spacing error in the kept-code runs |
| seedN_code_ckP, seedN_duty_before_pct, seedN_duty_after_pct | Each seed's kept codes, and its largest magnitude of the duty less 50% before and after |
| cpu_code0_s, cpu_slope_s, cpu_sense_s, cpu_corrected_s, cpu_s | CPU seconds of each part and of the whole bench |

### The sense runs

Each sense deck drives the seed's four senses from one input source and the seed's reference through a three-fin driver and the reference buffer (`inbuf`), at 250 MHz with 15 ps edges, and en rises 1 ns before the first edge, so the operating point holds every sense in reset. Every sense is read 0.5 ns before each reference edge. The quadrature bench ramps the filter's output from vdd/2 - 8 mV to vdd/2 + 8 mV at 0.5 mV a reference cycle, with the input leading the wanted mean by the filter's time constant (50 ns times res_scale and cap_scale) times its slope. The offset is the mean of v(mean) - v(half) at the last decision low and the first decision high, so it is read to 0.25 mV. Decisions that do not run low and then high with one turn give no trip point, and the bench fails.

The sense bench holds the filter's output at vdd/2 - 10 mV, then vdd/2 + 10 mV, then vdd/2 - 10 mV again, four reference cycles each, so each level is read after the other. Each change drives the input past the new level for 6 ns by the share that the filter misses over that time, and the bench checks that v(mean) - v(half) lies within 2 mV of the level at each of the last two decisions of the level, which it judges. `sign_errors` counts the judged levels, four senses and 16 seeds, whose sign is wrong at either decision (192 readings). A sign between 20% and 80% of vdd at any read after the first edge fails the bench.

Each level is reached by driving the input past it and checked, not waited for, and the ramp runs in the quadrature bench alone, because the senses are costly to simulate: with each level held for five of the filter's time constants, about 250 ns, one seed's four senses took 177 CPU seconds, since each reference edge costs about 150 time points where the comparator fires (`doc/failures/dcc_sense-bench-cost.md`). So the sense bench prints no trip offsets, and the quadrature bench prints their sigma and worst. The kicks of the comparator moved v(mean) and v(half) by about 11 mV together at tt in the first form of the deck, and the settle run gives their difference at vdd/2 as under 0.01 mV at every corner, so the trip offsets referred to v(mean) - v(half) and to the clock's mean agree.

### Results

Each corner ran once in `signoff sim signoff/alcmash.toml quadrature --corner C` on the tree of 6df27b8 with the clock buffer of 44bc077, and `signoff sim signoff/alcmash.toml dcc_sense --corner C` on 4416d12 (schematic, 16 seeds, 4.80005 GHz). Every row is met at every corner.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| duty_before_pct (code 0) | 2.498 (seed 4, ck90) | 2.238 (seed 13, ck0) | 2.413 (seed 13, ck0) | |
| duty_error_pct (after correction) | 0.567 (seed 13, ck270) | 0.772 (seed 12, ck0) | 0.625 (seed 12, ck90) | at most 1 |
| duty_step_ps | 0.445 | 0.465 | 0.442 | at most 0.5 |
| rising_edge_shift_ps | 0.055 | 0.047 | 0.054 | at most 0.3 |
| codes_at_end | 0 | 0 | 0 | 0 |
| no-offset duty at code 0 (%) | 50.45 | 50.39 | 50.32 | |
| mean_slope_uv (a code) | 1421 | 1389 | 1484 | |
| sense_offset_sigma_mv | 1.368 | 1.706 | 1.264 | |
| sense_offset_worst_mv | 3.528 | 3.797 | 3.474 | |
| sign_errors (sense bench) | 0 of 192 | 0 of 192 | 0 of 192 | 0 |
| error_ps (code 0) | 3.613 | 3.630 | 3.126 | at most 4 |
| spacing_sigma_ps | 1.317 | 1.384 | 1.149 | |
| error_corrected_ps | 3.596 | 3.617 | 3.110 | |
| calibrated band and vctrl | 14, 0.3221 V | 15, 0.4061 V | 10, 0.3532 V | |
| CPU (seconds): code-0, slope, sense, kept-code, whole bench | 138, 30, 268, 82, 518 | 143, 26, 246, 79, 494 | 251, 28, 324, 90, 693 | |

The code's span, ±15 steps of 0.44 to 0.47 ps, is ±3.2 to ±3.4% of the 4.8 GHz period at every corner, against a worst duty of 2.5% before correction, and no kept code reaches an end. The slope runs use a 1 ps largest step, since at 5 ps they read the step about 5% low at ss and a rising-edge move of 0.8 ps at ff that 1 ps does not show.

The duty buffer's extra stages raised quadrature_error from 3.36, 3.32 and 2.99 ps before the duty code to 3.61, 3.63 and 3.13 ps at tt, ss and ff. With the fixed gate load on the pull-up's predriver drawn as 15 copies of 20 fins, in place of 300 one-fin copies, its threshold offset moved the rising edges and the error was 3.80 ps at tt and ss, so the load is drawn as one-fin copies. The code units are 16-fin copies, since as one-fin copies the operating point of seed 9 at ff failed in gmin and source stepping.

#### The first duty buffer

The first duty-coded buffer loaded the predriver with 31 units of 0.5 fF, each with its own switch, through a 0.54 kΩ resistor (e4514cc). On it the benches of e69eece gave a step of 0.310, 0.492 and 0.168 ps at tt, ss and ff, so the span was ±2.2% at tt and ±1.2% at ff, and the duty after correction missed at ss (1.004%) and ff (1.516%), with 3, 1 and 11 codes kept at an end. Seed 13's four phases ran 1.4 to 2.9% low at every corner. The duties after correction sat 0.2 to 0.4% above 50% there, because the clock's mean at 50% duty lies below vdd/2, which the sense's lowered half now takes out.

### The planted fault

`tests/faults/dcc_sign.patch` swaps the comparator's inputs in a copy of `circuits/dcc_sense.sp`. The sense bench on a patched copy at tt (`signoff sim signoff/alcmash.toml dcc_sense --corner tt` in a worktree of a7f5268 with this page's benches, schematic) read all 192 signs wrong, `sign_errors` = 192, so `sense_sign_errors` misses and `fault_dcc_sign` is caught. The fault was run at tt alone here. An earlier form of the bench with the ramp gave the same 192 and then failed on the 64 senses whose decisions ran from high to low.

### Cost

| Part (CPU seconds) | tt | ss | ff |
|---|---|---|---|
| Calibration, no-offset run and code-0 runs | 175 | 172 | 242 |
| Slope runs | 13 | 11 | 36 |
| Settle and sense runs | 271 | 254 | 317 |
| Kept-code runs | 81 | 84 | 132 |
| Quadrature bench in all | 540 (9.0 minutes) | 521 (8.7 minutes) | 727 (12.1 minutes) |
| Sense bench | 94 (1.6 minutes) | 89 (1.5 minutes) | 108 (1.8 minutes) |

Before the duty runs the quadrature bench took 2.3, 1.9 and 2.9 CPU-minutes. One seed of each run, timed in these runs at tt: a code-0 seed 6 to 12 s, the two slope runs 13 s together, the settle run about 8 s, a seed's sense run about 16 s (36 reference cycles, four senses), a kept-code run about 5 s, and a seed of the sense bench about 6 s (13 cycles). The plan's budget was about 6 CPU-minutes a corner for the quadrature bench and one for the sense bench. The quadrature bench misses it by half at tt and ss and twice at ff, where the slope run and two kept-code runs stalled and ran again tighter, and the sense runs are half its cost. The sense bench misses its minute by half. Together with the planted fault, which reruns the sense bench at every corner, the duty runs add about 32 CPU-minutes to CI, so a CI run that took 154.5 CPU-minutes would take about 187 against its 200.

### 3.2 GHz

`make duty-3g2` runs the quadrature bench at 3.2 GHz (N_int 12, A 819, 3.19995 GHz) at tt, ss and ff, one corner a core, into `build/duty_3g2/`, outside CI. It sets the target through `QUADRATURE_TARGET="12 819"`, which the bench reads, and prints the same figures. Its run on 6df27b8 (schematic, the clock buffer of 44bc077) took 574, 554 and 743 CPU seconds at tt, ss and ff, 31 CPU-minutes in all, and make exited with an error because signoff sim reported rows that missed. The duty after correction holds within 1% at every corner. Two codes a corner end at −15 or +15, since the step is the same in ps and so a third smaller in duty at 3.2 GHz, ±2.1% against a worst of 2.6% before correction. The quadrature error at 3.2 GHz, which no row holds, is 4.35, 5.06 and 3.95 ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| duty_before_pct (code 0) | 2.024 | 2.558 | 1.888 |
| duty_error_pct (after correction) | 0.629 | 0.685 | 0.610 |
| duty_step_ps | 0.445 | 0.466 | 0.441 |
| rising_edge_shift_ps | 0.055 | 0.039 | 0.053 |
| codes_at_end | 2 | 2 | 2 |
| error_ps (code 0) | 4.346 | 5.065 | 3.946 |

The first duty buffer's run of the same target on 2394f46 gave duty errors of 0.61, 0.89 and 1.31% and 6, 6 and 17 codes at an end.
