# Ring starving current spread

`tools/frequency_spread.py` measures how far the threshold offsets of the bias block and the ring's control converter move the currents that starve the ring stages, and the pump's reference current. Run it after any change to `circuits/bias.sp`, `circuits/ring_vi.sp` or the starving devices of `circuits/ring_stage.sp`.

## Running it

```
build/venv/bin/python tools/frequency_spread.py tt
```

| Argument | Use |
|---|---|
| `tt`, `ss` or `ff` | The kit's 7nm_TT, 7nm_SS or 7nm_FF models at the project's corner: 0.7 V and 25 °C, 0.665 V and 125 °C with resistors and capacitors ×1.2, or 0.735 V and −40 °C with ×0.8, and 0.15 fF of wire on every local net |
| `--seeds N` | Seeds 1 to N, 64 by default |
| `--workers N` | ngspice runs at once, 1 to 3, each on one thread |
| `--folder` | Run folder, `build/frequency_spread/CORNER` by default |
| `--record` | JSON file of the results, `spread.json` in the run folder by default |
| `--circuits` | Folder of `bias.sp`, `ring_vi.sp` and `ring_stage.sp`, `circuits/` by default |

Each run is an operating point of the bias block and the converter with vctrl at vdd/2 and the preset at tap 32. A copy of one stage's two starving devices, with no offsets and their drains held at vdd/2, carries the down and up starving currents of a stage. A copy of the icp_ref diode, with its drain at 0.35 V, carries the pump's reference current as a pump mirror sees it.

| Step | Runs | What you get |
|---|---|---|
| Nominal | 1 | nbias, pbias, icp_ref and vpreset, the two starving currents, the reference current, and the power of the two blocks |
| Fixed share | 3 | The down current at vctrl 0, where only the fixed share flows, at −40, 25 and 125 °C |
| Sensitivity | one a transistor | The change of each current for +20 mV on every copy of one device, and that device's sigma, the change over the root of its copies |
| Seeds | 64 | Every transistor drawn by `benches/mismatch.py` at 20 mV a copy, and the sigma and the worst change of each current |

It prints `down_sigma_pct`, `down_worst_pct`, `up_sigma_pct`, `up_worst_pct`, `icp_sigma_pct` and `icp_worst_pct` as "name = number" lines. A run that prints no figures or warns of a singular matrix is tried again with `.option noopiter` and then with `.option gminsteps=0` (`doc/failures/bias-mismatch-silent-operating-point.md`). A seed that fails all three tries is named, left out of the spread, and the tool exits with 1. Its measurements are tested in `tests/test_frequency_spread.py`.

## Results

Every figure below is from the schematic, in runs of this tool with seeds 1 to 64 at each corner: "before" on the committed bias block and converter, "after" on the netlists now in `circuits/`. In the run before at ff, seed 9 found no operating point in any try, so that row is over 63 seeds.

| Corner | Design | Down sigma (%) | Down worst (%) | Up sigma (%) | Up worst (%) | Icp reference sigma (%) | Icp reference worst (%) |
|---|---|---|---|---|---|---|---|
| tt | before | 58.06 | +163.1 | 54.69 | +141.1 | 46.58 | +103.4 |
| tt | after | 5.68 | -14.5 | 5.16 | +12.3 | 16.46 | +39.9 |
| ss | before | 39.14 | +81.1 | 36.38 | -69.8 | 39.46 | +83.5 |
| ss | after | 4.11 | -10.6 | 3.46 | +8.0 | 13.88 | +33.0 |
| ff | before | 74.86 | +247.6 | 70.26 | +215.7 | 51.29 | +120.3 |
| ff | after | 6.86 | -17.2 | 6.41 | +15.4 | 17.67 | +42.0 |

The levels with no offsets:

| Corner | Design | nbias (V) | pbias (V) | icp_ref (V) | vpreset (V) | Down (uA) | Up (uA) | Power (uW) |
|---|---|---|---|---|---|---|---|---|
| tt | before | 0.4066 | 0.2722 | 0.3007 | 0.3495 | 755.7 | 762.1 | 807 |
| tt | after | 0.4084 | 0.2733 | 0.3007 | 0.3495 | 763.0 | 767.2 | 1076 |
| ss | before | 0.4245 | 0.2217 | 0.2972 | 0.3326 | 774.8 | 774.5 | 815 |
| ss | after | 0.4197 | 0.2260 | 0.2974 | 0.3325 | 773.9 | 771.6 | 1068 |
| ff | before | 0.3970 | 0.3102 | 0.3156 | 0.3670 | 843.3 | 856.9 | 902 |
| ff | after | 0.3989 | 0.3114 | 0.3155 | 0.3670 | 842.8 | 846.3 | 1192 |

The fixed share over temperature, at each corner's models and supply:

| Corner | Design | Fixed share at -40 C (uA) | at 25 C (uA) | at 125 C (uA) |
|---|---|---|---|---|
| tt | before | 447.3 | 578.7 | 818.9 |
| tt | after | 457.5 | 584.4 | 800.8 |
| ss | before | 342.9 | 446.1 | 631.0 |
| ss | after | 359.1 | 459.7 | 625.3 |
| ff | before | 609.5 | 779.8 | 1092.5 |
| ff | after | 609.1 | 772.3 | 1053.8 |

At each corner's own temperature the fixed share stays within 1.0% (tt at 25 °C, ss at 125 °C, ff at −40 °C). Away from it the new core is flatter. From 25 to 125 °C at tt the share rises by 37.0% against 41.5% before, and the largest differences from before are +4.7% at ss and −40 °C and −3.5% at ff and 125 °C. The model bench's runs that calibrate at one temperature end and run at the other will see that.

The sigma of each device at tt, before:

| Device | Copies | Down for +20 mV (%) | Up for +20 mV (%) | Icp reference for +20 mV (%) | Down sigma (%) | Up sigma (%) | Icp reference sigma (%) |
|---|---|---|---|---|---|---|---|
| xbias.ncore_p2 | 1 | -36.8 | -35.0 | -1.6 | 36.82 | 34.96 | 1.62 |
| xbias.nnbias_p | 1 | +31.1 | +28.7 | +0.0 | 31.07 | 28.67 | 0.00 |
| xbias.ncore_n1 | 1 | -21.4 | -20.1 | -0.8 | 21.37 | 20.15 | 0.84 |
| xbias.ncore_n2 | 1 | +20.5 | +19.0 | +0.7 | 20.54 | 19.03 | 0.72 |
| xbias.nnbias | 1 | -16.8 | -15.8 | +0.0 | 16.82 | 15.83 | 0.00 |
| xbias.ncore_p1 | 1 | +16.0 | +14.9 | +0.6 | 16.00 | 14.86 | 0.56 |
| xbias.nicp_ref | 1 | +0.0 | +0.0 | -25.9 | 0.00 | 0.00 | 25.86 |
| xbias.nload_ref_b | 1 | +0.0 | +0.0 | -20.8 | 0.00 | 0.00 | 20.82 |
| xbias.nload_ref_a | 1 | +0.0 | +0.0 | +19.3 | 0.00 | 0.00 | 19.33 |
| xbias.nin_ref_a | 1 | +0.0 | +0.0 | -14.9 | 0.00 | 0.00 | 14.90 |
| xbias.nin_ref_b | 1 | +0.0 | +0.0 | +14.4 | 0.00 | 0.00 | 14.43 |
| xconv.nreference_down | 16 | -28.8 | -27.3 | +0.0 | 7.21 | 6.82 | 0.00 |
| xconv.nfixed | 16 | +19.4 | +18.0 | +0.0 | 4.86 | 4.51 | 0.00 |
| xconv.nsum_copy | 40 | +30.8 | +28.4 | +0.0 | 4.87 | 4.50 | 0.00 |
| xconv.nreference_copy | 16 | +0.0 | +33.1 | +0.0 | 0.00 | 8.28 | 0.00 |
| xconv.nsum_diode | 40 | -24.9 | -23.5 | +0.0 | 3.93 | 3.71 | 0.00 |
| xconv.nreference_up | 16 | +0.0 | -23.3 | +0.0 | 0.00 | 5.82 | 0.00 |
| xconv.ncontrol | 16 | +2.6 | +2.4 | +0.0 | 0.65 | 0.61 | 0.00 |
| xbias.nfollow_ref | 1 | +0.0 | +0.0 | +1.2 | 0.00 | 0.00 | 1.20 |
| xbias.ntail_ref | 1 | -0.0 | -0.0 | +1.1 | 0.00 | 0.00 | 1.08 |

And after:

| Device | Copies | Down for +20 mV (%) | Up for +20 mV (%) | Icp reference for +20 mV (%) | Down sigma (%) | Up sigma (%) | Icp reference sigma (%) |
|---|---|---|---|---|---|---|---|
| xbias.nicp_ref | 8 | -0.0 | -0.0 | -25.9 | 0.00 | 0.00 | 9.14 |
| xbias.nload_ref_b | 8 | -0.0 | -0.0 | -20.8 | 0.00 | 0.00 | 7.37 |
| xbias.nload_ref_a | 8 | +0.0 | +0.0 | +19.4 | 0.00 | 0.00 | 6.84 |
| xbias.nin_ref_a | 8 | +0.0 | +0.0 | -14.9 | 0.00 | 0.00 | 5.27 |
| xbias.nin_ref_b | 8 | +0.0 | +0.0 | +14.4 | 0.00 | 0.00 | 5.10 |
| xconv.nsum_diode | 160 | -23.6 | -22.2 | +0.0 | 1.87 | 1.75 | 0.00 |
| xconv.nreference_down | 64 | -28.9 | +0.0 | +0.0 | 3.61 | 0.00 | 0.00 |
| xbias.ncore_p2 | 64 | -13.4 | -12.5 | -0.5 | 1.67 | 1.56 | 0.06 |
| xbias.ncore_n1 | 64 | -13.3 | -12.5 | -0.5 | 1.67 | 1.56 | 0.06 |
| xconv.nreference_up | 64 | +0.0 | -23.5 | +0.0 | 0.00 | 2.94 | 0.00 |
| xbias.nnbias | 64 | -10.8 | -10.1 | +0.0 | 1.35 | 1.26 | 0.00 |
| xconv.nsum_copy | 162 | +27.8 | +0.0 | +0.0 | 2.19 | 0.00 | 0.00 |
| xconv.nsum_mirror | 159 | -0.0 | +25.3 | +0.0 | 0.00 | 2.01 | 0.00 |
| xconv.nfixed | 128 | +11.6 | +10.7 | +0.0 | 1.02 | 0.94 | 0.00 |
| xbias.nnbias_p | 128 | +9.9 | +9.1 | +0.0 | 0.88 | 0.81 | 0.00 |
| xconv.nreference_copy | 136 | +0.0 | +13.5 | +0.0 | 0.00 | 1.16 | 0.00 |
| xconv.nmirror_diode | 128 | +0.0 | -12.2 | +0.0 | 0.00 | 1.08 | 0.00 |
| xconv.ncontrol | 32 | +2.6 | +2.4 | +0.0 | 0.46 | 0.43 | 0.00 |
| xbias.ncore_p1 | 64 | +3.5 | +3.2 | +0.1 | 0.43 | 0.40 | 0.02 |
| xbias.nfollow_ref | 4 | -0.0 | -0.0 | +1.2 | 0.00 | 0.00 | 0.60 |
| xbias.ncore_n2 | 2048 | +13.0 | +12.0 | +0.5 | 0.29 | 0.26 | 0.01 |


The vco bench at each corner, before and after on the same copy of the working tree (schematic), ran every band within 0.76% of its old frequency at both control voltages: +0.50 to +0.60% at tt, −0.48 to 0.00% at ss and −0.76 to −0.47% at ff. fmin_ghz went from 1.7926 to 1.8033 at tt, 1.7936 to 1.7851 at ss and 2.0075 to 1.9947 at ff, fmax_ghz from 5.6606 to 5.6894, 5.4355 to 5.4332 and 6.2235 to 6.1856, overlap_pct from 78.60 to 78.53, 60.52 to 61.29 and 87.57 to 87.54, and latched_failures stayed 0.

## The loop's figures

The model bench at tt ran once on the committed tree and once with the new bias block and converter, both from the same commit. Jitter is an estimate from simulated sensitivities and device noise, through the model. Every other figure is from the model with its parameters measured on the schematic.

| Figure | Before | After |
|---|---|---|
| Band and pump code at 4.0 GHz | 13, 21 | 12, 21 |
| Band 12 at vpreset (GHz) | 3.8622 | 3.8850 |
| Lock voltage (V) | 0.3148 | 0.3819 |
| Icp at the calibrated code (µA) | 10.74 | 10.73 |
| bandwidth_mhz | 5.328 | 5.304 |
| peaking_db | 1.071 | 1.073 |
| step_linear_difference_pct | 2.23 | 2.14 |
| jitter_ps | 6.73 | 5.13 |
| of which the converter and bias on the starving rails (ps) | 6.15 | 4.38 |
| frac_jitter_ps | 6.80 | 5.23 |
| Fractional band and lock voltage (V) | 13, 0.3358 | 13, 0.3291 |

At 4.0 GHz the target lies almost midway between bands 12 and 13, so the 0.6% faster ring at tt moves the band search from band 13 to band 12. The lock point moves from 35 mV below vpreset to 32 mV above it. The loop bench, whose settling run starts at vpreset, was not run here.

## What changed

| Part | Before | After | Why |
|---|---|---|---|
| Matched devices | One device of 1 to 32 fins, or m copies of 2 or 4 fins | 1-fin copies | Each copy draws its own offset |
| Beta-multiplier core | 4 fins a device, 8 to 1 pair, 2.5 µA a branch, 27 kΩ | 64 copies, 32 to 1 pair, 40 µA a branch at the same density, 2.53 kΩ, 2.05 kΩ under each p device | More copies, 101 mV on the resistor instead of 66 mV, and 82 mV of degeneration that takes the p mirror's gm/ID from 23 to 8 |
| nbias | 16-fin p mirror, 2-fin diode, 10 µA | 128 copies with 1.03 kΩ, 64-copy diode at a quarter of the density with 930 Ω, 80 µA | The PTAT drop on the diode makes up its lower density, so nbias keeps its level |
| Fixed share | 32 fins, 16 times the nbias diode | 128 copies with 465 Ω, twice the nbias diode | The same degeneration as the diode |
| Sum mirror | 80 fins each | 160 copies each at half the density with 90 Ω | 21 mV of degeneration, small enough to keep the mirrors' old drain gain at the corners (`doc/failures/bias-mismatch-corner-drift.md`) |
| Up reference | Copied from nstarve | Its own copy of the sum into a 128-copy n diode with 430 Ω, copied by 136 copies with 405 Ω | The down reference's offset no longer reaches it, and 100 mV takes the n mirror's gm/ID to 7 |
| icp_ref amplifier | 2.5 µA tail, 2-fin pair and loads | 10 µA tail, 8 copies in each | Four times the copies at the same density |
| icp_ref diode | 2 fins, 4 µA | 8 copies, 16 µA, 7.29 kΩ | Four times the copies at the same density, so a pump mirror still sees its old gate voltage |

The ring stage is unchanged.

## What it costs

The two blocks draw 269 µW more at tt (1076 against 807 µW), 253 µW more at ss and 290 µW more at ff, in this tool's operating points. The pump bench, which holds the bias block but not the converter, gave these figures with the committed pump (schematic), against the committed run in the README.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bias_start_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| vpreset_mid (V) | 0.350 | 0.3503 | 0.333 | 0.3334 | 0.368 | 0.3676 |
| icp_ua at code 32 | 16.10 | 16.10 | 13.36 | 13.33 | 21.05 | 21.06 |
| mismatch_pct | 1.24 | 1.19 | 1.85 | 1.86 | 1.78 | 1.75 |
| power_uw, bias and pump | 363 | 474 | 375 | 480 | 394 | 510 |

The nbias diode and icp_ref diode now carry 80 and 16 µA, so the pump bench's nbias_ua and icp_ref_ua, which read one copy, print 1.2 to 1.3 µA and 1.6 to 2.6 µA.

## What is not met

The sigma is 5.68% on the down current and 5.16% on the up current at tt, above the 4% aimed at. At ss it is 4.11% and 3.46%, and at ff 6.86% and 6.41%. The largest term is the down reference's mirror into the stage tails, 3.6% at tt, whose ratio and density are set by the stage tails. Bringing it down needs more current in that branch, about 0.16 mW for each doubling, which takes it to 2.6%, or degeneration in the stage tails, which takes headroom from the ring. With that term at zero the down side would still be 4.2%, so the bias core and the sum mirror would need more current too.

## The pump reference

The pump's reference current icp_ref is vdd/6 over a resistor, forced by a five-transistor amplifier, so the amplifier's offset over 117 mV reaches Icp directly. Before, its sigma was 46.6% at tt, from the icp_ref diode (25.9% for +20 mV, which is its mismatch against the pump's mirrors) and the amplifier's loads and pair (14 to 21% each). After, it is 16.5% at tt, 13.9% at ss and 17.7% at ff: the diode gives 9.1% and the amplifier 12.4% together. A 40 µA tail with 32 copies a device would halve the amplifier's share, but that version lost the pump bench's operating point at ff (`doc/failures/bias-mismatch-pump-operating-point.md`), and lower density in the same current moved Icp by 2.8% at tt and 10.5% at ss through the loads' drain levels. The pump reference has since been redrawn, with vdd/3 over the resistor and 256 copies a side in the amplifier, and the pump page gives Icp's spread over the pump bench's seeds.
