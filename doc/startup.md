# Start-up sequence

The sequencer in the logic takes alcmash from reset to a locked clock by itself. Once you set run, it enables the bias, searches the ring's band with the filter preset, measures the ring's gain to set the pump code, closes the loop at the integer nearest your ratio, trims the pump's offset there in integer mode, returns to your ratio and mode, and asserts locked. Every step has a limit in reference cycles, and a step that reaches its limit ends in cal_fail.

## What you do

1. Hold run (control bit 0) low and write the integer (0x01), the fraction (0x02) and the mode bits of control (bit 1 fractional, bit 2 dither).
2. Set run. It may share a write with the mode bits, as the bench's write does.
3. Wait for locked or cal_fail. The longest start below, RTL around the model, took 81,539 reference cycles (326 µs at 250 MHz).
4. On cal_fail, read status (0x07): bits 11:8 give the state that failed. Clear run to leave the failure, then start again from step 1.

Once locked, the logic watches every lock window. A window more than two counts from 1024, a slip or a divided clock that stops sends it back to the band search by itself, and status bits 15:12 count these restarts.

## The steps

| Step | What the logic does | Ends when | Limit (reference cycles) |
|---|---|---|---|
| reset | Nothing until you set run | Your write of run | none |
| settle | Enables the bias and waits for the ring converter's filtered bias | The wait is over | 65536, a fixed wait |
| search | Searches four band bits with vcp preset and the detector off, then counts the neighbouring band | The band is kept | 4096 |
| gain | Counts at psel high and low and sets the pump code | The code is set | 8192 |
| close | Closes the loop at the integer nearest the ratio | Four good lock windows | 16384 |
| trim | Steps the trim code until the early-late sign turns | The sign turns | 8192 |
| return | Returns to the programmed ratio and mode, ignoring slips | Four good lock windows in the final mode | 16384 |
| locked | Asserts locked, one reference cycle after the state begins | A loss of lock | none |

## Timing at typical

Each figure is from RTL around the model: one cold start at each speed bin, the logic under Icarus around the edge-by-edge loop model, whose parameters are fitted to schematic block simulations at tt. A step runs from the reference cycle at which its state begins to the one at which the next begins. Times are counted from reset release, and µs are reference cycles times 4 ns.

| Step (reference cycles) | 6.4 Gb/s | 7.2 Gb/s | 8.0 Gb/s integer | 8.0 Gb/s fractional | 9.2 Gb/s | 9.6 Gb/s |
|---|---|---|---|---|---|---|
| reset | 5 | 5 | 5 | 5 | 5 | 5 |
| settle | 65536 | 65536 | 65536 | 65536 | 65536 | 65536 |
| search | 1512 | 1511 | 1512 | 1512 | 1512 | 1513 |
| gain | 4193 | 4193 | 4193 | 4193 | 4193 | 4192 |
| close | 5147 | 4118 | 4118 | 4118 | 4118 | 5147 |
| trim | 514 | 514 | 514 | 514 | 514 | 514 |
| return | 4632 | 4630 | 4631 | 4629 | 4630 | 4630 |
| whole start, to locked | 81539 | 80507 | 80509 | 80507 | 80508 | 81537 |
| whole start (µs) | 326.16 | 322.03 | 322.04 | 322.03 | 322.03 | 326.15 |
| band, pump code, trim | 8, 21, +1 | 10, 21, +1 | 12, 21, +1 | 12, 21, +1 | 14, 22, +1 | 15, 23, +1 |
| vctrl at locked (V) | 0.3798 | 0.3828 | 0.3551 | 0.3559 | 0.3472 | 0.3058 |

The reset step is the bench's own: it writes the integer, the fraction and control on successive reference edges after reset release, so yours lasts as long as your writes. The bias wait is 80% of the whole start. The close takes 4118 cycles where the first four windows after closing are good, and one window more, 5147, where one of them is not. The return is the rest of the lock window running when the ratio changes, which the lock detector discards, and four good windows in the final mode. The trim moved the code by one step in every start.

![Start-up timing diagram](startup_timing.png)

The diagram is drawn by `tools/plot_startup.py` from the record of the run named at the end. It shows each bin's steps at tt, one lane a step, and marks the latest end of each step over the three corners and every target.

## Over the corners

The same cold starts at ss (0.665 V, 125 °C, resistors and capacitors ×1.2) and ff (0.735 V, −40 °C, ×0.8), each with the model fitted at its corner. Every start locked, with no cal_fail and no restart.

| Target | tt | ss | ff | Longest (reference cycles) | Longest (µs) |
|---|---|---|---|---|---|
| 6.4 Gb/s | 81539 | 81537 | 81537 | 81539 | 326.16 |
| 7.2 Gb/s | 80507 | 81537 | 81537 | 81537 | 326.15 |
| 8.0 Gb/s integer | 80509 | 80509 | 80509 | 80509 | 322.04 |
| 8.0 Gb/s fractional | 80507 | 80509 | 80507 | 80509 | 322.04 |
| 9.2 Gb/s | 80508 | 81537 | 81537 | 81537 | 326.15 |
| 9.6 Gb/s | 81537 | 81535 | 80508 | 81537 | 326.15 |
| worst preset | 81538 | 81539 | 81537 | 81539 | 326.16 |

Each step stays within a few cycles of its typical figure at every corner: search 1510 to 1513, gain 4192 to 4194, close 4118 or 5147, trim 514, return 4629 to 4632. The corners change only which starts need the fifth close window. The pump code is 33 to 36 at ss and 16 to 17 at ff, and the trim settles at −1 at ss and +1 at tt and ff.

## Worst preset

The band search runs with vcp preset at vpreset, so the loop closes up to about half a band step from its lock point. The worst preset target at each corner is the one of the 161 targets from 3.2 to 4.8 GHz in 10 MHz steps whose lock point, in the band kept on the model's counts, lies furthest from vpreset. Such a target sits about midway between two bands, whose counts lie within about one count of the same distance from the target, so the count's quantisation of one cycle decides between them. The logic's own counts kept the other band of the pair in all three runs, with its lock point about as far from vpreset on the other side.

| Corner | Target | Lock point on the model's counts | Band kept by the logic | vctrl at locked, from vpreset | Whole start (reference cycles) |
|---|---|---|---|---|---|
| tt | 4.79 GHz, N_int 19, A 163 | band 15, −46.4 mV | 14 | 0.3925 V, +43.0 mV | 81538 |
| ss | 4.49 GHz, N_int 17, A 983 | band 14, −68.6 mV | 13 | 0.3985 V, +66.0 mV | 81539 |
| ff | 4.69 GHz, N_int 18, A 779 | band 14, −28.5 mV | 13 | 0.3937 V, +26.8 mV | 81537 |

A lock point 66 mV from vpreset did not lengthen the start: the close still took four or five windows.

## The tail after locked

The trim runs in integer mode, and the return to the fraction moves the lock point, by up to 2.8% of frequency for the speed bins (7.2 Gb/s, trimmed at 14 and locked at 14.4), which C1 must follow through R1. The tail is judged on the model's vctrl: the number of reference cycles from locked until the 16-cycle mean of vctrl stays within 1 mV of its mean over the last 1024 of 4096 cycles after locked. The 16-cycle mean of the detector's time error was not used: in trial runs of the test at tt and ss for 7.2 Gb/s, and at ss for 8.0 Gb/s fractional, it was still more than 10 ps from its final value within the last 1024 cycles, because in fractional mode the modulator's quantisation scatters it.

| Figure | tt | ss | ff |
|---|---|---|---|
| Tail after locked, worst target (reference cycles) | 0 | 0 | 0 |
| Largest move of the 16-cycle mean of vctrl after the return (mV) | 27.6 (7.2 Gb/s) | 40.3 (7.2 Gb/s) | 21.2 (7.2 Gb/s) |
| Within 1 mV of its final value, cycles after the return, worst target | 125 (7.2 Gb/s) | 175 (7.2 Gb/s) | 96 (7.2 Gb/s) |

The move settles within 0.7 µs of the return, and locked comes 4629 to 4632 cycles (18.5 µs) after the return, so vctrl has no tail left at locked at any corner or target. At 8.0 Gb/s the return changes the ratio by at most 1/1024, and vctrl moves by at most 0.1 mV.

## The run behind these figures

Every figure on this page is from one run of `make startup-timing`, which runs `tools/startup_timing.py` and then `tools/plot_startup.py`. The tool runs the logic bench's cocotb test `startup_timing` (in `tests/logic_bench.py`) at the three corners as separate processes, each with its case file: `tests/cases/loop_typical.json`, `tests/cases/loop_slow.json` and `tests/cases/loop_fast.json`, which `tools/loop_case.py --corner tt`, `ss` and `ff` make from schematic block simulations at each corner. It writes `model/data/startup_timing.json` and the diagram `doc/startup_timing.png`, and keeps each corner's log and results in `build/startup_timing/<corner>/`. The tail figures and the worst-preset lock points are the tool's and the test's printed lines in those logs. The run took 16.9 CPU-minutes, 390 s on three cores beside other runs.

| Argument of `tools/startup_timing.py` | Use |
|---|---|
| `--corners` | Corners to run, `tt,ss,ff` by default |
| `--jobs` | Corners run at once, 1 to 3, 3 by default |
| `--record` | The record to write, `model/data/startup_timing.json` by default |

The test takes its targets from `STARTUP_TARGETS`, as `N` for integer mode or `N/A` for fractional separated by commas, and its case file from `LOGIC_CASE`. For each target it checks that the loop locked, with no cal_fail, no restart and no control value outside the model's range, that the tail was measured, and that the loop was still locked 4096 cycles later. A target that does not lock stays in the record with locked false. The step extraction, the tail and the worst picks are tested in `tests/test_startup_timing.py`.

## The bias wait

The model has no bias block, so the bias wait is the logic's count in these runs. `make bias-settle` (`tools/bias_settle.py`) checks it on transistors: it enables the bias block, the filter held at its preset and the ring's converter at each corner, and reads the starving current through copies of one stage's starving devices, the current that sets the ring's frequency. The figures are from the schematic, from one run of `make bias-settle`.

| Corner | Current at the end of the 262 µs wait, from its final value (%) | Within one count in 256 (µs after the enable) | Within one count in 2048 (µs after the enable) |
|---|---|---|---|
| tt | 0.000 | 127.9 | 169.5 |
| ss | 0.020 | 177.8 | 237.4 |
| ff | 0.000 | 83.4 | 110.0 |

The band search counts 256 cycles and the gain measurement 2048, so the current must have settled within one count in 2048 before the counts begin. With the earlier wait of 131 µs the current was still 0.33% from its final value at tt and 1.97% at ss when the search began (`doc/failures/startup-bias-wait.md`), and it is now 262 µs, 25 µs beyond the slow corner's settling.
