# Start-up sequence

The sequencer in the logic takes alcmash from reset to a locked clock by itself. Once you set run, it enables the bias, searches the ring's band with the filter preset at the ladder's middle tap, searches the ladder for the tap nearest below the lock point at the integer nearest your ratio, measures the ring's gain about that tap to set the pump code, closes the loop from that tap at the same integer, trims the pump's offset there in integer mode, returns to your ratio and mode, corrects each phase's duty at that frequency, and asserts locked. Every step has a limit in reference cycles, and a step that reaches its limit ends in cal_fail.

## What you do

1. Hold run (control bit 0) low and write the integer (0x01), the fraction (0x02) and the mode bits of control (bit 1 fractional, bit 2 dither).
2. Set run. It may share a write with the mode bits, as the bench's write does.
3. Wait for locked or cal_fail. The longest start below, RTL around the model in the run of `make startup-timing`, took 91,260 reference cycles (365 µs at 250 MHz).
4. On cal_fail, read status (0x07): bits 11:8 give the state that failed. Clear run to leave the failure, then start again from step 1.

Once locked, the logic watches every lock window. A window more than two counts from 1024, a slip or a divided clock that stops sends it back to the band search by itself, and status bits 15:12 count these restarts. Each restart searches the band and the preset again.

## The steps

| Step | What the logic does | Ends when | Limit (reference cycles) |
|---|---|---|---|
| reset | Nothing until you set run | Your write of run | none |
| settle | Enables the bias and waits for the ring converter's filtered bias | The wait is over | 65536, a fixed wait |
| search | Searches four band bits with vcp held at the middle tap and the detector off, then counts the neighbouring band | The band is kept | 4096 |
| preset | Searches the ladder's tap with vcp held at each trial tap and the divider at the closing ratio | The tap is kept | 16384 |
| gain | Counts at the taps 14 above and 14 below the kept tap and sets the pump code | The code is set | 8192 |
| close | Closes the loop from the kept tap at the closing ratio | Four good lock windows | 16384 |
| trim | Steps the trim code until the early-late sign turns | The sign turns | 8192 |
| return | Returns to the programmed ratio and mode, ignoring slips | Four good lock windows in the final mode | 16384 |
| duty | Searches each phase's duty code in turn against its sense, at the programmed ratio, or loads the codes of the duty override | Every phase's code is kept | 4096 |
| locked | Asserts locked, one reference cycle after the state begins | A loss of lock | none |

A loss of lock in the duty step searches the band again, as one in the trim does, and the fourth such loss ends in cal_fail. The status register's state field (bits 7:4) reads 10 in the duty step; the other states keep their numbers, so locked is still 8.

The closing ratio is the integer nearest your ratio: N_int, or N_int + 1 when A is 512 or more. The divider takes it for the preset search, the gain counts, the close and the trim.

## The preset search

The band search leaves the lock point anywhere within about half a band step of the middle tap, tens of millivolts. Closed there, C1 would charge by that offset through R1 with its slow R1·C1 tail. The preset search finds the tap just below the lock point instead, so the loop closes within one tap of it, and because it counts at the buffered tap, the buffer's offset is calibrated with it.

Each trial holds vcp at a tap, waits 32 reference cycles and counts divider cycles over a window with the divider at the closing ratio. At that integer ratio the lock point gives exactly one divider cycle per reference cycle, so a tap is at or below the lock point when its count is at most the window. The search keeps the highest such tap, in two parts:

1. Four counts of 256 reference cycles settle tap bits 5 to 2, starting at tap 32. A 256-cycle count resolves 0.39% of frequency, about 6 mV of vctrl at ss, which is two taps, so this answer can lie up to about two taps above the lock point, and always lies less than four taps below it.
2. Three counts of 2048 reference cycles then search the eight taps from four below that answer, moved inside the ladder at its ends. A 2048-cycle count resolves under 1 mV.

The tap kept lies within one tap of the lock point wherever one tap moves a 2048-cycle count by at least two cycles. On the model's ladder the least is 3.4 cycles, in band 15 at ss (kappa 0.52 per volt at 3.21 mV a tap). A plain binary search with only its last bits on long counts missed by up to 3.3 taps (`doc/failures/logic-preset-binary-search.md`). The search took 7457 reference cycles (29.8 µs) in the starts of the timing run below and 7458 in two of them (6.4 Gb/s at tt and the worst preset at ss). The lock sweep below, run on the case files made before the present ones, took 7458 in 33 of its 483 starts. It ends at tap 0 or tap 63 when the lock point lies beyond the ladder, and then sets status bit 3 and bit 6 of the preset result (0x0A), and the loop still closes from that tap. The preset override (control bit 7 with the tap in 0x09) skips the search.

The gain counts are taken about the kept tap, 28 taps apart, so kappa is measured where the loop runs. Near an end of the ladder both taps move together to stay on it (taps 0 and 28, or 35 and 63). The taps 18 and 46 lie 99.3 mV apart at tt on the schematic bias block (`vpreset_taps_v` in `tests/cases/loop_typical.json`), against 97.6 mV between the two fixed preset levels that the gain counts used before, so the reset gain target rose in that ratio, from 123 to 125 (125.2 exactly), to keep the calibrated loop gain. The nominal ladder gives 125.6, from 28/192 of vdd against 2/14. A step of the target moves the pump code by 0.8%, a sixth of one code step at code 21, so either figure leaves the calibrated loop gain within a rounding step of the code.

## The duty step

Each clock buffer takes a signed duty code from −15 to +15, and raising the code delays its output's falling edge alone, so it raises that phase's duty. Each phase has a sense that filters the phase's clock and compares its mean with vdd/2 on every reference edge, so its sign is high when the duty lies above 50% plus the sense's offset. The duty step runs after the return, at the programmed ratio, because the buffers' edges and the senses' filters depend on the frequency, and the codes are kept at the frequency the PLL then runs.

The step searches ck0, ck90, ck180 and ck270 in turn, the others holding their codes. For each it runs a successive approximation over u = code + 16, from u = 0 and bit 4 down. For each bit it applies the trial code, waits 64 reference cycles for the sense's filter and 2 more for the sign's synchroniser, takes 32 samples of the sign, and keeps the bit when fewer than 16 are high. A tie of 16 counts as high. The first trial of every phase is code 0, the code kept is the highest tried below the sense's trip point, and a kept −16 becomes −15. `duty_search` in `model/calibration.py` gives the same codes from the same signs, and the logic bench checks the one against the other. The step takes 1962 reference cycles, 7.8 µs, against its limit of 4096.

A code that ends at −15 or +15 sets bit 2 of the duty control register, and the start still completes. The senses are enabled (`dcc_enable`) only while the step searches and while tracking runs.

| Address | Register | Bits | Reset | Access |
|---|---|---|---|---|
| 0x0B | duty control | 0 duty override, 1 tracking, 2 any code in use at −15 or +15 | 0 | bits 1:0 read and write, bit 2 read only |
| 0x0C | duty override, ck0 and ck90 | 4:0 ck0's code, 9:5 ck90's code, each signed two's complement | 0 | read and write |
| 0x0D | duty override, ck180 and ck270 | 4:0 ck180's code, 9:5 ck270's code | 0 | read and write |
| 0x0E | duty codes in use, ck0 and ck90 | 4:0 ck0's code, 9:5 ck90's code | 0 | read only |
| 0x0F | duty codes in use, ck180 and ck270 | 4:0 ck180's code, 9:5 ck270's code | 0 | read only |

The registers at 0x00 to 0x0A and the pump table at 0x10 to 0x1F keep their addresses. With the duty override set, the duty step loads the codes of 0x0C and 0x0D in one cycle, with the senses off, and tracking does not run.

| Port of the logic | Direction | Bits | Use |
|---|---|---|---|
| duty_sign | in | 4 | Each sense's sign, bit 0 for ck0 to bit 3 for ck270, each through a two-flop synchroniser |
| duty0, duty90, duty180, duty270 | out | 5 each | Each buffer's signed duty code |
| dcc_enable | out | 1 | The senses' enable |

### Tracking

Tracking (bit 1 of 0x0B) is off at reset. When you set it, the senses stay on once locked, and at the end of every lock window (1024 reference cycles, 4.1 µs) the logic takes each phase's majority of 32 samples. A phase's code steps by one only when two windows in a row give the same sign, down when high and up when low, and never past −15 or +15. Those two windows alone still let a settled code alternate with the one above it at a still duty, since the sense reads only the code in use (`doc/failures/logic-duty-tracking-toggle.md`). So after the search, and after every step down, a phase does not step up for 64 windows (262 µs). A rising duty is followed at once, a step every two windows. A falling duty is followed once those 64 windows have passed, and then a still duty visits the code above for two windows about once every 68 windows, 3.7 kHz, below the jitter band.

### The logic bench's duty cases

The logic bench closes the search around a duty model: each phase's duty is d0 + slope × code, and each sense's sign is whether the duty, filtered to first order with a time constant of 50 ns (12.5 reference cycles), lies above 50% plus the sense's offset. The cold starts take d0 from fall-edge skews of +4.1, −5.3, +1.3 and −2.2 ps on ck0 to ck270 and a slope of 0.42 ps a code, so 0.13% a code at 3.2 GHz and 0.20% at 4.8 GHz. These figures are from the signoff sim of the logic bench on commit d8f4d3d (`signoff sim signoff/alcmash.toml logic --corner tt`), RTL around the model, every check passed, `failures` 0.

| Case | Start | Kept codes ck0, ck90, ck180, ck270 | Duty after correction less 50% (%) | Checks |
|---|---|---|---|---|
| duty_3200 | cold start at 3.2 GHz | −10, +12, −4, +5, as duty_search gives | −0.032, −0.083, −0.122, −0.032 | 17 of 17 |
| duty_4800 | cold start at 4.8 GHz | −10, +12, −4, +5, as duty_search gives | −0.048, −0.125, −0.182, −0.048 | 17 of 17 |
| duty_beyond | cold start at 4.0 GHz integer, ck0 at 54% and ck90 at 46% at code 0, 0.168% a code | −15, +15, −2, +2, the status bit set, locked | +1.48, −1.48, −0.036, −0.064 | 15 of 15 |
| duty_override | the overrides' start with codes −7, +12, +3, −15 and tracking asked for | −7, +12, +3, −15, the senses never on, the status bit set | | 7 of 7 |
| duty_tracking | 4.0 GHz with tracking and sense offsets of +0.05, −0.04, 0 and +0.03% | −10, +12, −4, +5, the senses on from the search into locked, no move in 16 still windows, and ck0's duty raised 0.6% over 12 windows took its code down one step at a time to −14, as duty_search gives | | 23 of 23 |

Every corrected phase lies within one step of its trip point, and the step took 1962 cycles in every cold start. The bench ran in 178 CPU-seconds. The duty model is the bench's own, not the clock buffers' schematic; the quadrature bench gives the schematic's duty after correction. The block's own test (`tests/test_logic_duty.py`) checks the search's trials against duty_search, the tie, the override and an abort, and tracking in both directions over 84 windows. `tests/test_logic_sequencer.py` checks the sequencer's duty step, its timeout to cal_fail with the duty step as the failed state, its override and a loss of lock in it.

## Timing at typical

Each figure is from RTL around the model, from the run of `make startup-timing` described at the end: one cold start at each speed bin, the logic under Icarus around the edge-by-edge loop model, whose parameters are fitted to schematic block simulations at tt. A step runs from the reference cycle at which its state begins to the one at which the next begins. Times are counted from reset release, and µs are reference cycles times 4 ns.

| Step (reference cycles) | 6.4 Gb/s | 7.2 Gb/s | 8.0 Gb/s integer | 8.0 Gb/s fractional | 9.2 Gb/s | 9.6 Gb/s |
|---|---|---|---|---|---|---|
| reset | 5 | 5 | 5 | 5 | 5 | 5 |
| settle | 65536 | 65536 | 65536 | 65536 | 65536 | 65536 |
| search | 1512 | 1512 | 1512 | 1512 | 1512 | 1512 |
| preset | 7457 | 7457 | 7457 | 7457 | 7457 | 7457 |
| gain | 4193 | 4193 | 4193 | 4193 | 4193 | 4193 |
| close | 4118 | 5147 | 5147 | 5147 | 5147 | 5147 |
| trim | 514 | 514 | 514 | 514 | 514 | 514 |
| return | 4632 | 4630 | 4631 | 4629 | 4630 | 4630 |
| duty | 1962 | 1962 | 1962 | 1962 | 1962 | 1962 |
| whole start, to locked | 89929 | 90956 | 90957 | 90955 | 90956 | 90956 |
| whole start (µs) | 359.72 | 363.82 | 363.83 | 363.82 | 363.82 | 363.82 |
| band, preset tap, pump code, trim | 7, 43, 22, +1 | 9, 31, 21, +1 | 11, 35, 22, +1 | 11, 35, 22, +1 | 13, 27, 22, +1 | 14, 20, 22, +1 |
| preset tap less the lock point (taps) | −0.60 | −0.85 | −0.02 | −0.02 | −0.94 | −0.65 |
| vctrl at locked (V) | 0.3746 | 0.3795 | 0.3609 | 0.3609 | 0.3593 | 0.3211 |

The reset step is the bench's own: it writes the integer, the fraction and control on successive reference edges after reset release, so yours lasts as long as your writes. The bias wait is 72% of the whole start. The close takes 4118 cycles where the first four windows after closing are good, and one window more, 5147, where one of them is not. The return is the rest of the lock window running when the ratio changes, which the lock detector discards, and four good windows in the final mode. The trim moved the code by one step in every start. The duty step takes 1962 cycles whatever the duty: five comparisons of 98 cycles on each of the four phases, and a cycle each to enter and leave it. The lock point is the model's, at the closing ratio in the kept band, and the preset tap lies from 0.94 taps below it to 0.02 taps below it.

![Start-up timing diagram](startup_timing.png)

The diagram is drawn by `tools/plot_startup.py` from the record of the run named at the end. It shows each bin's steps at tt, one lane a step, with vctrl's settling after the return in its own lane, and marks the latest end of each step over the three corners and every target.

## Over the corners

The same cold starts at ss (0.665 V, 125 °C, resistors and capacitors ×1.2) and ff (0.735 V, −40 °C, ×0.8), in the same run of `make startup-timing`, RTL around the model fitted to schematic block simulations at each corner. Every start locked, with no cal_fail and no restart, and was still locked 4096 cycles later.

| Target | tt | ss | ff | Longest (reference cycles) | Longest (µs) |
|---|---|---|---|---|---|
| 6.4 Gb/s | 89929 | 89928 | 91260 | 91260 | 365.04 |
| 7.2 Gb/s | 90956 | 90956 | 90956 | 90956 | 363.82 |
| 8.0 Gb/s integer | 90957 | 89928 | 89928 | 90957 | 363.83 |
| 8.0 Gb/s fractional | 90955 | 89928 | 89926 | 90955 | 363.82 |
| 9.2 Gb/s | 90956 | 90654 | 90955 | 90956 | 363.82 |
| 9.6 Gb/s | 90956 | 90656 | 90955 | 90956 | 363.82 |
| worst preset | 90956 | 90956 | 89926 | 90956 | 363.82 |

Most steps stay within a few cycles of their typical figure at every corner: preset 7456 or 7457, gain 4192 or 4193, close 4118 or 5147, trim 514, return 4629 to 4632, and duty 1962 at every corner. The band search took 1511 to 1514 cycles in all but the starts below. It takes one count less when it keeps band 15, which has no neighbour above to count (1211 and 1213 cycles at ss), and one count more when it keeps no trial band and counts band 0 before its neighbour (1814 cycles at ff for 6.4 Gb/s, which kept band 0). That start is the longest of the run, 91260 cycles. The corners change which starts need the fifth close window. The preset tap lies from 0.94 taps below to 0.15 taps above the lock point over every start, the widest at tt for 9.2 Gb/s (3.3 mV at 3.54 mV a tap on the model's ladder). The kept taps run from 17 to 50 over the speed bins and from 7 to 50 with the worst presets, so no start ended the search at an end of the ladder. The pump code is 21 or 22 at tt, 25 to 29 at ss and 21 at ff, and the trim settles at −1 at ss and +1 at tt and ff.

## Worst preset

The worst preset target at each corner is the one of the 161 targets from 3.2 to 4.8 GHz in 10 MHz steps whose lock point at its closing ratio, in the band kept on the model's counts, lies furthest from the middle tap. Such a target sits about midway between two bands, whose counts lie within about one count of the same distance from the target, so the count's quantisation of one cycle decides between them, and the logic may keep either band of the pair. The table gives the lock point in the band the logic kept, as the kept tap less its recorded distance, and its distance from the middle tap on the model's ladder (3.54, 3.21 and 3.75 mV a tap at tt, ss and ff).

| Corner | Target | Closing ratio | Band and tap kept by the logic | Lock point in that band | Preset tap less the lock point | Whole start (reference cycles) |
|---|---|---|---|---|---|---|
| tt | 3.61 GHz, N_int 14, A 451 | 14 | 9, tap 31 | tap 31.85, 0.5 mV below the middle tap | −0.85 taps | 90956 |
| ss | 4.35 GHz, N_int 17, A 409 | 17 | 15, tap 7 | tap 6.85, 80.7 mV below the middle tap | +0.15 taps | 90956 |
| ff | 4.12 GHz, N_int 16, A 491 | 16 | 6, tap 28 | tap 28.79, 12.0 mV below the middle tap | −0.79 taps | 89926 |

At ss the worst preset kept tap 7, 6.85 taps above the bottom of the ladder. At tt and ff the logic's counts kept the other band of the pair, whose lock point lies near the middle tap.

## The settling after the return

The trim runs in integer mode at the closing ratio, and the return to the fraction moves the lock point, by up to 2.8% of frequency for the speed bins (7.2 Gb/s, trimmed at 14 and locked at 14.4), which C1 must follow through R1. The settling is judged on the model's vctrl: the number of reference cycles from the return until the 16-cycle mean of vctrl stays within 1 mV of its mean over the last 1024 of 4096 cycles after locked. The 16-cycle mean of the detector's time error was not used, because in fractional mode the modulator's quantisation scatters it by more than 10 ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest move of the 16-cycle mean of vctrl after the return (mV) | 30.7 (worst preset) | 29.1 (7.2 Gb/s) | 28.9 (worst preset) |
| Within 1 mV of its final value, cycles after the return, worst target | 144 (worst preset) | 147 (7.2 Gb/s) | 116 (worst preset) |
| Tail after locked, worst target (reference cycles) | 0 | 0 | 0 |

Over the speed bins alone the largest move is 29.1 mV and the slowest settling 147 cycles, both at ss for 7.2 Gb/s. The move settles within 0.6 µs of the return, and the return's four good windows end 4629 to 4632 cycles (18.5 µs) after it, before the duty step's 1962 cycles, so vctrl has no tail left at locked at any corner or target. At 8.0 Gb/s the closing ratio is the programmed one in integer mode and 1/1024 from it in fractional mode, and vctrl moves by at most 0.15 mV.

## The lock sweep at each corner

`make logic-sweep` (`benches/logic.py --full-sweep`) starts the loop from cold at every target from 3.2 to 4.8 GHz in 10 MHz steps, 161 targets, at each corner with its case file, the RTL under Icarus around the model. It records each target's band, kept tap, the model's lock point at the closing ratio in the kept band, the ladder's two ends on the model's ladder, the kept tap's distance from the lock point and the start's cycles in `doc/lock_sweep.csv`, which it generates. It then prints how many taps each corner's lock points leave to spare at each end of the ladder (`full_sweep_spare_taps_<corner>`), and counts as a ladder miss (`full_sweep_ladder_misses`) a lock point less than two taps inside an end, a kept band with no lock point, and a kept band that the emulated band search below could not have left.

The figures are from one run of `make logic-sweep` on commit 7eff67d, before the duty step, so its start cycles lack the duty step's 1962, whose case files `tools/loop_case.py --corner tt`, `ss` and `ff` measured on the present ring and pump, with the steeper fixed share. Every one of the 483 starts locked, with no restart and no cal_fail, and no start ended at a ladder's end. The model's ladder runs from tap 0 to tap 63 of the ladder run in each case file, 3.537, 3.210 and 3.752 mV a tap at tt, ss and ff.

| Corner | Lock points (V) | Lock points (taps) | Ladder, tap 0 to tap 63 (V) | Room below and above (mV) | Taps to spare below and above | Taps kept | Kept tap less the lock point (taps) |
|---|---|---|---|---|---|---|---|
| tt | 0.2848 to 0.4146 | 13.50 to 50.19 | 0.2370 to 0.4599 | 47.8, 45.3 | 13.50, 12.81 | 13 to 50 | −0.94 to +0.06 |
| ss | 0.2525 to 0.4228 | 6.85 to 59.91 | 0.2305 to 0.4327 | 22.0, 9.9 | 6.85, 3.09 | 7 to 60 | −0.89 to +0.15 |
| ff | 0.3241 to 0.4174 | 20.41 to 45.27 | 0.2475 to 0.4839 | 76.6, 66.5 | 20.41, 17.73 | 20 to 45 | −0.88 to +0.02 |

Every lock point lies at least two taps inside the ladder at every corner, with 3.09 taps to spare at the least. That least is at ss, for 3.38 GHz (N_int 13, A 533), whose closing ratio is 14 (3.5 GHz): its counts left band 11 there, one of the two bands between which the band search's rounding decides, and its lock point lay at tap 59.91. The preset search took 7456 to 7458 reference cycles, every one of the 483 starts locked with no restart and no cal_fail, and no start ended at a ladder's end. The sweep took 902 s and 44.0 CPU-minutes on three corner processes. The run before, on the case files of 647ce0a before the steeper fixed share, left 2.73 taps at the least, at the same target.

You can place the lock points without the RTL in seconds. `tools/lock_points.py` emulates the band search and the preset search of `model/calibration.py` on each corner's case file, with each band count the model's count rounded down or up, since the logic's count depends on its phase against the window, and lists every lock point that the band search can leave with its distance from tap 0 and tap 63. It fails when a lock point lies less than two taps inside an end. The full sweep shares its targets and its margins (`sweep_targets` and `ladder_margins` in `tests/logic_bench.py`), and `tests/test_lock_points.py` tests them. On the sweep's targets it gives the sweep's figures at tt and ss; at ff it gives 20.23 and 16.22 taps, since it also places band 2 at 3.38 GHz, which the RTL's counts did not leave there. With `--every-word` it takes every target that the registers can program over the same span, 3285 at each corner. The lowest lock point at ss then moves to tap 4.56 (3.371 GHz, N_int 13, A 495, band 12), a target between the sweep's, and the other margins stay as on the sweep's targets. These figures are from the model on the present case files (7.0 and 153 CPU-seconds); a mismatch seed was not run.

| Argument of `tools/lock_points.py` | Use |
|---|---|
| `--corners` | Corners to place, `tt,ss,ff` by default |
| `--steps` | Sweep targets from 3.2 GHz in 10 MHz steps, 161 by default |
| `--every-word` | Every programmable target over the same span, not only the sweep's |
| `--out` | A CSV file with every lock point |

## The run behind these figures

Every figure on this page but the lock sweep's is from one run of `make startup-timing`, which runs `tools/startup_timing.py` and then `tools/plot_startup.py`. That run was made on commit f0f1a53, the first with the duty step, on the case files measured on commit 962a41f on the ring with the steeper fixed share. The one change to the logic since, in d8f4d3d, lets tracking begin at the duty step, and tracking is off in these starts. The tool runs the logic bench's cocotb test `startup_timing` (in `tests/logic_bench.py`) at the three corners as separate processes, each with its case file: `tests/cases/loop_typical.json`, `tests/cases/loop_slow.json` and `tests/cases/loop_fast.json`, which `tools/loop_case.py --corner tt`, `ss` and `ff` make from schematic block simulations at each corner. It writes `model/data/startup_timing.json` and the diagram `doc/startup_timing.png`, and keeps each corner's log and results in `build/startup_timing/<corner>/`. The worst-preset lock points above are the kept tap less its recorded distance. Two corners ran at once (`--jobs 2`), and each corner's log gives its test 61 to 67 CPU-seconds and 59 to 65 s of wall time, 3.2 CPU-minutes for the whole run. The duty senses in this run are a stand-in that reads every phase at 49.9% at code 0 and 0.2% a code, so every start kept code 0 on every phase. The duty step's length does not depend on the duty, and the duty's correction is checked in the logic bench below.

| Argument of `tools/startup_timing.py` | Use |
|---|---|
| `--corners` | Corners to run, `tt,ss,ff` by default |
| `--jobs` | Corners run at once, 1 to 3, 3 by default |
| `--record` | The record to write, `model/data/startup_timing.json` by default |

The test takes its targets from `STARTUP_TARGETS`, as `N` for integer mode or `N/A` for fractional separated by commas, and its case file from `LOGIC_CASE`. For each target it checks that the loop locked, with no cal_fail, no restart and no control value outside the model's range, that the preset tap lies within one tap of the model's lock point, that the settling was measured, and that the loop was still locked 4096 cycles later. A target that does not lock stays in the record with locked false. The step extraction, the settling and the worst picks are tested in `tests/test_startup_timing.py`.

## The bias wait

The model has no bias block, so the bias wait is the logic's count in these runs, and the bench clocks the reference alone through it, the model stepped to the same edge. `make bias-settle` (`tools/bias_settle.py`) checks it on transistors: it enables the bias block, the filter held at its preset and the ring's converter at each corner, and reads the starving current through copies of one stage's starving devices, the current that sets the ring's frequency. The figures are from the schematic, from one run of `make bias-settle` on the bias block with the steeper fixed share (commit 7eff67d's circuits).

| Corner | Current at the end of the 262 µs wait, from its final value (%) | Within one count in 256 (µs after the enable) | Within one count in 2048 (µs after the enable) |
|---|---|---|---|
| tt | 0.000 | 117.1 | 158.8 |
| ss | 0.011 | 160.7 | 220.7 |
| ff | 0.000 | 75.9 | 102.6 |

The band search counts 256 cycles and the gain measurement 2048, so the current must have settled within one count in 2048 before the counts begin. With the earlier wait of 131 µs the current was still 0.33% from its final value at tt and 1.97% at ss when the search began (`doc/failures/startup-bias-wait.md`), and it is now 262 µs, 41 µs beyond the slow corner's settling.
