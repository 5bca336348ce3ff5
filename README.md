# alcmash

alcmash is the clock PLL of a wide stacked-memory PHY on ASAP7. It multiplies a 250 MHz reference to any frequency from 3.2 to 4.8 GHz and delivers four quadrature phases, each buffered into 20 fF of clock tree, so one PHY serves every speed bin from 6.4 to 9.6 Gb/s per pin. The loop is a charge-pump fractional-N PLL around a four-stage pseudo-differential ring. Its divider is steered by a MASH 1-1-1 modulator that carries a constant DC dither in every stage: the first accumulator's LSB is held high, and the second and third accumulators are widened by two bits held at 1, so the residual tones fall at multiples of fref/2^14.

The design is pre-layout, on the kit's predictive FinFET models at 0.7 V ±5% from −40 to 125 °C, with ideal resistors and capacitors that spread ±20% over corners and 0.15 fF on every local net.

```
 ref ──► refbuf ──► pfd ──up/dn──► pump ──vcp──► filter ──vctrl──► ring (4 stages, 4-bit bank) ──► clkbuf x4 ──► ck0 ck90 ck180 ck270
                     ▲                ▲ trim, icp                 │ ▲ band                          (20 fF each)
                     │                │                           ▼ │
                  divbuf ◄──────── divider 9..24 ◄──────────── tapbuf (dummies on the other phases)
                                      ▲ ratio
  bias (beta multiplier) ──► ring, pump, vpreset            logic: mash111 (clocked by the divided clock)
```

## Results

The figures below come from `signoff run signoff/alcmash.toml` (the run that `make check` and CI make). Each one is from the schematic, that is a transistor simulation of the netlists in `circuits/` with no layout. A limit marked "own" is the project's own row in `signoff/alcmash.toml`, and every other limit is the specification's.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| tuning_low, lowest frequency | at most 3.2 GHz | 1.837 | 1.729 | 2.073 | vco |
| tuning_high, highest frequency | at least 4.8 GHz | 5.860 | 5.418 | 6.480 | vco |
| band_overlap, least overlap of adjacent bands | at least 20% | 77.6 | 62.9 | 86.9 | vco |
| ring_start, latched starts that stay latched | 0 (own) | 0 | 0 | 0 | vco |
| lock_typical and lock_corners, lock figure of the settling run | at most 100 ps | 37.3 | 81.8 | 51.9 | loop |
| lock_cycles_typical and lock_cycles_corners, wrong counts or signs in ten cycles on transistors | 0 | 0 | 0 | 0 | loop |
| detector_dead_zone | 0 (own) | 0 | 0 | 0 | pfd |
| detector_sampler | 0 (own) | 0 | 0 | 0 | pfd |
| detector_enable | 0 (own) | 0 | 0 | 0 | pfd |
| pump_matching, up-down mismatch over vcp | at most 2% (own) | 1.24 | 1.85 | 1.78 | pump |
| pump_trim_sign | 0 (own) | 0 | 0 | 0 | pump |
| bias_start | 0 (own) | 0 | 0 | 0 | pump |
| divider_count, wrong counts over ratios 9 to 24 at 5.1 GHz | 0 (own) | 0 | 0 | 0 | divider |

The lock figures are of the settling run with the oscillator and divider fitted at each corner (see the loop bench below). At ss the figure is the slow tail of the loop's settling, not a static offset: its 16-cycle mean still falls by about 10 ps every 64 ns when the run ends.

The quadrature, static phase error, reference spur, power, bandwidth, peaking, jitter, fractional spur and step agreement rows are not measured yet, and the logic and flow rows wait for the logic. Each stands on `signoff/pending` with its reason.

Other figures of the same run:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Kvco/f at the lock point (per volt) | 0.930 | 0.623 | 1.163 | loop |
| least Kvco/f over the bands (per volt) | 0.784 | 0.560 | 0.959 | vco |
| band, pump code and vctrl at lock | 12, 21, 0.358 V | 12, 31, 0.325 V | 11, 17, 0.349 V | loop |
| distinct ratios in the settling run | 5 | 5 | 5 | loop |
| vctrl minus vpreset when the preset opens (mV) | 0.20 | −0.03 | 0.20 | loop |
| whole transistor deck, seconds per simulated ns | 10.9 | 11.2 | 11.4 | loop |
| Icp at code 32 (µA) | 16.10 | 13.36 | 21.05 | pump |
| trim step (nA) | 40.8 | 36.1 | 53.2 | pump |
| vpreset (V) | 0.350 | 0.333 | 0.368 | pump |
| detector reset pulse (ps) | 44.6 | 60.6 | 33.9 | pfd |
| divider input to output (ps) | 17.0 | 22.4 | 13.2 | divider |
| bias and pump power (µW) | 363 | 375 | 394 | pump |

The loop bench always settles with the oscillator and divider fitted at the corner, because the whole transistor deck would take over two hours for the settling run (seconds per ns above, times 700 ns). Its ten-cycle run has every block as transistors.

![Lock transient at typical](doc/lock_transient.png)

The plot is drawn by `tools/plot_lock.py` from the typical corner's settling run of the loop bench.

No random jitter or phase noise is given yet. Those will be estimates from `.noise` and simulated sensitivities, made by the loop model, which is not built.

## What you need

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. `make check` runs `signoff run` on each configuration in `signoff/`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`. |
| ngspice 45 with OSDI and XSPICE d_cosim | Every bench |
| The ASAP7 kit under `$PDK_ROOT` | Device models (`models/ngspice`, `models/osdi/bsimcmg.osdi`) |
| Icarus Verilog, Verilator | The modulator in the loop (d_cosim) and its unit test, lint |
| Python 3 with numpy, scipy, numba, cocotb, matplotlib, pytest | Installed into `build/venv` by `make` |

## Building and testing

From a fresh clone, two commands do all the set-up:

```
make          # venv, sizing tables, logic, then the closed loop at typical with its lock figures
make check    # unit tests, then signoff run on each configuration in signoff/
```

`.ci/run` installs what it needs, calls `make check`, prints `signoff/pending` and fails on SIGNOFF FAIL or ERROR. Other targets are `make tables` (gm/ID and delay tables into `build/tables/`), `make loop-corners` (the loop bench at every corner) and `make plots` (the lock transient from the last typical loop run into `doc/lock_transient.png`).

A whole `make check` took 47 minutes on eight cores in a clean-clone `.ci/run`, above the 30 minutes aimed at. Most of it is the loop bench, whose three corners run side by side: about 11 minutes for the ten transistor cycles and 20 to 25 minutes for the fitted settling run at each corner.

While you work, run one bench at one corner, for example `signoff sim signoff/alcmash.toml vco --corner tt`.

## Blocks

Each block is one hand-written ngspice subcircuit in `circuits/`, sized from the tables that `tools/sizing_tables.py` generates. `circuits/alcmash.sp` wires them, and `circuits/oscillator.sp` and `circuits/divider.sp` group the ring and the divider chain. Those three are levels above the cells and are included by the benches.

| Cell | Ports | Function |
|---|---|---|
| bias | vdd vss en psel1 psel0 nbias pbias icp_ref vpreset | Beta multiplier with start-up. The pump reference is vdd/6 across a resistor of the filter's kind. vpreset is vdd/2 from a ladder and buffer, or 50 mV either side as psel selects. |
| inbuf | in out vdd vss | Two inverters. One instance buffers the reference and one the divider output, so both detector paths match. |
| pfd | ref div en up upb dn dnb bbpd vdd vss | Tri-state detector on TSPC flops with a latch, reset of about 45 ps, and an early-late sampler (bbpd high when the divider edge is early). |
| pump | up upb dn dnb vcp icp5..icp0 trim4..trim0 icp_ref vdd vss | Current steering, 0.5 µA a code step, replica-held dummy node, up-down balance loop, and a signed trim bleed of 0.25% of Icp a step that always flows. |
| filter | vcp vctrl preset vpreset vdd vss | C1 39 pF with R1 8.6 kΩ, C2 1 pF, R3 8.6 kΩ with C3 0.46 pF, and preset switches on vcp and on the zero node. |
| ring_vi | vctrl nbias nstarve pstarve vdd vss | A fixed current from nbias plus a degenerated transconductance from vctrl, mirrored to the starving rails, so Kvco/f stays nearly equal in every band. |
| ring_stage | inp inn outp outn band3..band0 nstarve pstarve vdd vss | Pseudo-differential starved stage with cross-coupled inverters and a binary bank on each output. |
| clkbuf, tapbuf | in out vdd vss | Inverter chains. clkbuf drives 20 fF. One tapbuf drives the divider, three drive dummy loads. |
| div23_tspc, div23 | fin fout modin modout p (extend) vdd vss | Extended-range 2/3 cells, all TSPC. r4 low makes stage 3 end the chain, for ratios 8 to 15. |
| retime | clock data q vdd vss | Retimes the chain on the ring edge, so the output delay does not depend on the ratio. |

The top level adds `bias_enable` (the bias) and `detector_enable` (the detector's en) as separate ports, because the band search runs the ring with the detector held in reset. Register codes are binary: band 0 is the lowest frequency, and the divider ratio is the value of r4..r0.

## The modulator

`rtl/mash111.sv` is the modulator: a 10-bit first accumulator on A with A[0] held at 1, second and third accumulators of 12 and 14 bits fed with the last stage's sum and two dither bits, the noise-cancelling network, and the ratio N_int + y held to 9..24. The dither input clears the extra bits for test. `model/mash.py` is the same modulator in Python, and `tests/test_mash_rtl.py` runs both under cocotb on Icarus. It checks that the ratio summed over a whole period of 2^14 cycles, after the first period, is exactly N_int·2^14 + 16·A, that the output stays within −3..+4, and that RTL and model agree cycle for cycle for the word 0101000001 with and without dither.

## The loop bench

`benches/loop.py` is a command bench that signoff runs at each corner. It reads the corner's models and the cells from `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and works in `$SIGNOFF_DIR`. At each corner it:

1. Finds the band as the band search does, by a binary search on the transistor oscillator at vctrl = vdd/2 and one more count at the neighbouring code, then fits the band's frequency against vctrl with five points from 0.15 V to vdd − 0.15 V. Kvco/f at the lock point sets the pump code as 32 × 0.6/κ.
2. Runs ten reference cycles with every block as transistors, N_int = 16 and A = 0000000001, started in lock: vcp at the fitted lock voltage, the modulator loaded with the state that the model reaches after 1000 cycles, and the reference 20 ps ahead of a divider edge. It counts ring edges in each divider period against the ratio that the modulator set, and checks that the pump charge of each cycle has the sign of the detector's time error. `cycle_errors` is the sum of both.
3. Projects the whole-transistor settling run from the ten-cycle run's seconds per simulated nanosecond. Where that exceeds 30 minutes, the 0.7 µs settling run uses the oscillator and divider fitted at this corner (`benches/parts/`), with the fitted divider's delay taken from the ten-cycle run, and every other block as transistors. It starts from the preset band, pump code and vcp, with the reference 300 ps ahead. The run is 0.7 µs long, because the loop's slow pole (about 280 ns at typical, from the zero at fc/7) must carry the few millivolts between the preset and the lock voltage onto C1. The settling run caps the step at 10 ps and sets ngspice's charge tolerance to 0.01 fC, so that the step shortens at each detector and buffer edge. With the default tolerance of 10 fC, a hundred times the charge on a femtofarad node, the step never shortened and the run stalled at ff. Where a run still stalls, the bench keeps its log as `settling_stalled_*.log` and runs again at 5 ps and then 2 ps with 0.001 fC. `lock_error_ps` is the largest magnitude of the 16-cycle mean of the detector's time error over the last 32 reference cycles.

The modulator runs in ngspice through d_cosim on Icarus. ngspice runs one Icarus simulation a deck, so the fitted divider's count shares the modulator's simulation. The bench prints which settling form it used (`settling_fitted`), how many distinct ratios the modulator set, and the measured cost. It stops with a message naming the cause and a non-zero exit when ngspice fails or aborts, or when a measurement finds nothing. Its measurements are in `benches/loop_measure.py`, with tests in `tests/test_loop_measure.py`.

## Open items

`signoff/pending` lists every row that is not met yet and every bench, logic block, fault and study that is not built, each with its reason. CI prints it. The design review of the plan and of the later cases is in `doc/design_review.rst`, and each design failure met on the way has a note in `doc/failures/`.
