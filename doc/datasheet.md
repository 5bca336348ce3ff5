# alcmash datasheet

alcmash is a fractional-N ring PLL for the clock of a wide stacked-memory PHY on ASAP7. It takes a 250 MHz reference and gives four quadrature phases at any frequency from 3.2 to 4.8 GHz, each able to drive 20 fF of clock tree, so one PHY serves every speed bin from 6.4 to 9.6 Gb/s per pin. The loop is a charge-pump PLL around a four-stage pseudo-differential current-starved ring with a 4-bit band bank. Its divider is steered by a MASH 1-1-1 modulator that carries a constant DC dither in every stage, which moves its residual tones to multiples of fref/2^14. The IP calibrates itself after you set run: it settles its bias, searches the band, measures the ring's gain and sets the pump current from it, closes the loop, trims the detector and pump offset, sets each phase's duty to 50% with a duty-cycle corrector, and then asserts `locked`.

The design is pre-layout, on the kit's predictive FinFET models at 0.7 V ±5% from −40 to 125 °C, with ideal resistors and capacitors that spread ±20% over corners and 0.15 fF on every local net. Every figure below says where it comes from: the schematic (a transistor simulation of the netlists in `circuits/`), the model (the loop model in `model/` with parameters measured on the schematic at the same corner), RTL (the logic under Icarus), or the routed logic (the OpenROAD flow). Nothing analog is drawn, so no figure comes from an extracted layout.

## Block diagram

```
 ref ──► refbuf ──► pfd ──up/dn──► pump ──vcp──► filter ──vctrl──► ring (4 stages, 4-bit bank) ──► clkbuf x4 ──► ck0 ck90 ck180 ck270
                     ▲                ▲ trim, icp                 │ ▲ band                          (20 fF each)
                     │                │                           ▼ │
                  divbuf ◄── retime ◄── divider 9..24 ◄────────── tapbuf (dummies on the other phases)
                                 ▲ ratio
  bias (beta multiplier) ──► ring, pump, vpreset
  each ck ──► dcc_sense (RC mean against vdd/2, comparator on ref) ──sign──► dcc_trim ──duty code──► its clkbuf

  logic (reference clock): regs, sequencer, band_search, cp_trim, dcc_trim, lock_detect
  logic (divided clock):   mash111
```

## Pins

| Pin | Direction | Width | Function |
|---|---|---|---|
| ref | in | 1 | 250 MHz reference clock |
| ck0, ck90, ck180, ck270 | out | 1 each | The four phases, each buffered for 20 fF of clock tree. ck90 lags ck0 by a quarter period. |
| reset_n | in | 1 | Asynchronous reset of the logic, active low. Every register resets to a known value. |
| address | in | 5 | Register address |
| write_data | in | 16 | Register write data, taken on the rising reference edge while write_enable is high |
| write_enable | in | 1 | Register write strobe |
| read_data | out | 16 | Register read data, combinational from address |
| locked | out | 1 | High once the start-up sequence has finished and the loop holds lock, synchronous to ref |
| cal_fail | out | 1 | High when a step of the start-up failed or the ratio cannot be held, until you clear run |
| vdd, vss | supply | | 0.7 V ±5% and ground |

Inside the IP the logic drives the analog top level (`circuits/alcmash.sp`) through these nets. You need them only to simulate the parts apart.

| Net | From | To | Function |
|---|---|---|---|
| band3..band0 | logic | ring | Band bank code, band 0 the lowest frequency |
| icp5..icp0 | logic | pump | Pump code, 1 µA a step |
| trim4..trim0 | logic | pump | Trim bleed, sign and magnitude, trim4 high bleeds into vcp |
| r4..r0 | logic | divider | Divider ratio, 9 to 24 |
| bias_enable | logic | bias | Bias on |
| detector_enable | logic | pfd | Detector on, low holds both flops in reset |
| preset | logic | filter | Holds vcp at vpreset |
| pcode5..pcode0 | logic | bias | vpreset's tap on the 64-tap ladder, tap 32 at vdd/2 |
| divout | divider | logic, pfd | Divided clock |
| up, dn, bbpd | pfd | logic | Detector outputs for the slip sampler and the trim. bbpd high means that the divided edge is early. |
| duty0_4..duty0_0, duty90_4..duty90_0, duty180_4..duty180_0, duty270_4..duty270_0 | logic | clkbuf | Each phase's duty code, signed two's complement from −15 to +15 |
| dcc_enable | logic | dcc_sense | Duty senses on. Low holds each comparator in reset with its sign low. |
| sign0, sign90, sign180, sign270 | dcc_sense | logic | Each phase's sense, high when the phase's mean lies above the sense's threshold, that is when its duty is above 50% |
| vcp, vctrl | pump, filter | ring | Loop filter nodes, brought out for test |

## Blocks

Each block is one hand-written ngspice subcircuit in `circuits/`, sized from the tables that `tools/sizing_tables.py` generates. `circuits/alcmash.sp` wires them, and `circuits/oscillator.sp` and `circuits/divider.sp` group the ring and the divider chain. Those three are levels above the cells and are included by the benches.

| Cell | Ports | Function |
|---|---|---|
| bias | vdd vss en pcode5..pcode0 nbias pbias icp_ref vpreset | Beta multiplier with start-up, its matched devices drawn as one-fin copies, a 32 to 1 core pair and degenerated mirrors, so that threshold mismatch moves its currents little. The ring's fixed share on nbias is temperature-flat, a CTAT current less a share of the core's PTAT current. The pump reference is vdd/3 across a resistor of the filter's kind. vpreset comes through one buffer from a 64-tap R-2R ladder over the middle third of vdd, vdd/192 a tap (3.6 mV at 0.7 V) with tap 32 at vdd/2, as pcode selects. |
| inbuf | in out vdd vss | Two inverters. One instance buffers the reference and one the divider output, so both detector paths match. |
| pfd | ref div en up upb dn dnb bbpd vdd vss | Tri-state detector on TSPC flops with a latch, reset of about 45 ps, and an early-late sampler (bbpd high when the divider edge is early). |
| pump | up upb dn dnb vcp icp5..icp0 trim4..trim0 icp_ref vdd vss | Current steering, 1 µA a code step from degenerated one-fin copies, replica-held dummy node, up-down balance loop, and a signed trim bleed that always flows, 0.25% of the coded Icp a step, split from µA cells by a ratio of resistors. |
| filter | vcp vctrl preset vpreset vdd vss | C1 78 pF with R1 4.3 kΩ, C2 2 pF, R3 4.3 kΩ with C3 0.92 pF, and preset switches on vcp and on the zero node. |
| ring_vi | vctrl nbias nstarve pstarve vdd vss | A fixed current from nbias, filtered at 8 kHz, plus a degenerated transconductance from vctrl, summed and mirrored to the starving rails, the up rail through its own degenerated mirror from the sum, so Kvco/f stays nearly equal in every band. |
| ring_stage | inp inn outp outn band3..band0 nstarve pstarve vdd vss | Pseudo-differential starved stage with cross-coupled inverters and a binary bank on each output. Its starving devices are 208 one-fin copies each, so that mismatch moves the quadrature less. |
| clkbuf | in out duty4..duty0 vdd vss | Four inversions into 20 fF. The first stage is 15 one-fin copies so that mismatch moves the quadrature less. After a second inverter, the output's pull-up and pull-down have predrivers of their own. The pull-down's predriver charges 16 + code units of pmos gate through a resistor, so the duty code moves the output's falling edge alone, 0.41 to 0.47 ps a code over the corners, and the rising edge by under 0.1 ps over the whole code. |
| tapbuf | in out vdd vss | Two inverters. One drives the divider, three drive dummy loads on the other phases. |
| dcc_sense | ck ref en sign vdd vss | One a phase. An RC filter of 100 kΩ and 0.5 pF takes the clock's mean, and a clocked comparator (input pair of 720 one-fin copies a side) compares it with a divider's half, set 0.25% of vdd below vdd/2 for the clock's unequal edges, on every rising reference edge. |
| div23_tspc, div23 | fin fout modin modout p (extend) vdd vss | Extended-range 2/3 cells, all TSPC. r4 low makes stage 3 end the chain, for ratios 8 to 15. |
| retime | clock data q vdd vss | Retimes the chain on the ring edge, so the output delay does not depend on the ratio. |

The top level adds `bias_enable` (the bias) and `detector_enable` (the detector's en) as separate ports, because the band search runs the ring with the detector held in reset. Register codes are binary: band 0 is the lowest frequency, and the divider ratio is the value of r4..r0. The trim code is sign and magnitude: trim4 high bleeds current into vcp.

The ring converter's fixed share settles with a time constant of 20 µs at typical and about 29 µs at ss after the bias starts, because its gate is filtered to keep the bias block's noise off the starving rails. The sequencer therefore waits 262 µs before the band search, which `make bias-settle` checks on transistors at every corner.

## Operation

You program the output frequency as a ratio of the reference. In fractional mode the output is (N_int + A/1024)·fref, where A is a 10-bit word whose LSB the modulator holds at 1, so A is always odd. In integer mode the output is N_int·fref. The modulator swings the divider from N_int − 3 to N_int + 4, so fractional mode takes N_int from 12 to 20 and integer mode N_int from 9 to 24. Any other N_int sets the ratio flag, and the IP refuses to start.

To start the IP:

1. Hold `reset_n` low, then release it. The IP comes up idle with the bias off.
2. With run low, write N_int to `integer`, A to `fraction` and the mode to `control`.
3. Write `control` again with run set. The start-up sequence below runs on its own.
4. Wait for `locked` or `cal_fail`. Read `status` for the state that failed and `result` for the band, pump code and trim that calibration kept.

To change the frequency, clear run, write the new ratio, and set run again. The whole sequence then runs again. Once locked, a lock window more than two counts from 1024, a cycle slip or a divided clock that stops restarts the search, and `locked` falls until lock is found again. The restarts are counted in `status`.

### Modes

| Mode | How you set it | What it does |
|---|---|---|
| Integer | control bit 1 low | The divider holds N_int. The modulator is idle. Use it for 4.0 GHz. |
| Fractional | control bit 1 high | The modulator steers the divider about N_int with the word A. |
| Dither off, for test | control bit 2 low | Clears the extra bits of the second and third accumulators. Only the first stage stays dithered through A's LSB, and the tones move to multiples of fref/2^11. Keep dither on in use. It is on after reset. |
| Pump table | control bit 3 high | Skips the gain measurement and takes the pump code from the table entry of the band that the search keeps. |
| Band override | control bit 4 high | Skips the band search and uses the `band` register. |
| Pump override | control bit 5 high | Skips the gain measurement and uses the `pump` register. |
| Trim override | control bit 6 high | Skips the trim and uses the `trim` register. |
| Preset override | control bit 7 high | Skips the preset search and uses the tap in the `preset` register. |

The calibration is written for you to leave on. The overrides serve bring-up, test and a fast restart from codes you saved from `result`.

### Duty-cycle correction

A PHY that clocks data on both edges needs each phase at 50% duty. After the return to your ratio, the duty step searches each phase's code in turn against its sense, so the codes are set at the frequency the PLL then runs. It takes 1962 reference cycles (7.8 µs). Raising a phase's code delays its falling edge alone and raises its duty, and its rising edge, which carries the quadrature, stays where it was. A code that ends at −15 or +15 sets bit 2 of `duty control`, which means that the phase's duty error may lie beyond the code's span, and the start still completes. Read the codes in use at 0x0E and 0x0F.

| Setting | How you set it | What it does |
|---|---|---|
| Search, the default | duty control bits 1:0 at 0 | Searches every phase's code at each start, with the senses on only during the search |
| Duty override | duty control bit 0 high | Loads the codes of 0x0C and 0x0D at the duty step, with the senses off |
| Tracking | duty control bit 1 high | Keeps the senses on once locked and steps a phase's code by one after two lock windows in a row (8.2 µs) give the same sign. After the search and after every step down, a phase does not step up for 64 windows, so a still duty does not toggle its code inside the jitter band. |

### Register map

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0x00 | control | 0 run, 1 fractional, 2 dither, 3 use the pump table, 4 band override, 5 pump override, 6 trim override, 7 preset override | 0x0004 |
| 0x01 | integer | 4:0 N_int | 16 |
| 0x02 | fraction | 9:1 A[9:1], bit 0 reads 1 | 0x0001 |
| 0x03 | band | 3:0 band override | 8 |
| 0x04 | pump | 5:0 pump code override | 32 |
| 0x05 | trim | 4 sign, 3:0 magnitude, override | 0 |
| 0x06 | gain | 7:0 gain target in units of 1/128 | 125 |
| 0x07 | status, read only | 0 locked, 1 cal_fail, 2 ratio out of range, 3 preset at the ladder's end, 7:4 state, 11:8 state that failed, 15:12 restarts | |
| 0x08 | result, read only | 3:0 band, 9:4 pump code, 14:10 trim | |
| 0x09 | preset | 6:0 preset tap override, 0 to 63 | 32 |
| 0x0A | preset result, read only | 5:0 preset tap, 6 preset at the ladder's end, 7 preset override off the ladder | |
| 0x0B | duty control | 0 duty override, 1 tracking, 2 any code in use at −15 or +15 (read only) | 0 |
| 0x0C | duty override | 4:0 ck0's code, 9:5 ck90's code, each signed | 0 |
| 0x0D | duty override | 4:0 ck180's code, 9:5 ck270's code | 0 |
| 0x0E | duty codes in use, read only | 4:0 ck0's code, 9:5 ck90's code | |
| 0x0F | duty codes in use, read only | 4:0 ck180's code, 9:5 ck270's code | |
| 0x10 to 0x1F | pump table | 5:0 code for band (address − 0x10) | 32 |

Writes to other addresses are ignored, and reads of them return 0. Bits 15 to 10 of every write are reserved. The states are 0 idle, 1 settle, 2 search, 3 preset, 4 gain, 5 close, 6 trim, 7 return, 10 duty, 8 locked and 9 failed.

The preset tap is the one that the preset search kept, or your override. The preset field holds 7 bits, so a tap you write above 63 is kept as written rather than wrapped onto the ladder. With the preset override on, such a tap sets bit 7 of the preset result, and the IP refuses to start: `cal_fail` rises with idle as the state that failed, as for a ratio out of range. Such a tap written while the IP runs fails the next preset step instead, with preset as the state that failed. Bits 9 to 7 of a write to `preset` are ignored. Status bit 3 and preset result bit 6 are set when the search kept tap 0 or tap 63, which means that the lock point may lie beyond the ladder. The loop still closes from that tap.

The gain measurement sets the pump code from two counts of 2048 reference cycles at the taps 14 below and 14 above the preset tap, moved together inside the ladder near its ends: code = gain × (count_high + count_low) / (128 × (count_high − count_low)), rounded and held to 1..63. The reset gain of 125 puts the closed-loop bandwidth near 5 MHz. You should leave it.

## Frequency plan

| Bin | Output | Mode | N_int | A | Error from nominal |
|---|---|---|---|---|---|
| 6.4 Gb/s | 3.199951 GHz | fractional | 12 | 819 | −48.8 kHz |
| 7.2 Gb/s | 3.599854 GHz | fractional | 14 | 409 | −146.5 kHz |
| 8.0 Gb/s | 4.000000 GHz | integer | 16 | | 0 |
| 8.0 Gb/s | 4.000244 GHz | fractional | 16 | 1 | +244.1 kHz |
| 9.2 Gb/s | 4.599854 GHz | fractional | 18 | 409 | −146.5 kHz |
| 9.6 Gb/s | 4.800049 GHz | fractional | 19 | 205 | +48.8 kHz |

Because A is always odd, the resolution is fref/512 and a target lands within fref/1024 (244.1 kHz, 76 ppm at 3.2 GHz) of any frequency. Fractions near .2 and .8 land within 50 kHz. Use integer mode for 4.0 GHz. The errors are exact arithmetic, checked against the register block by `tests/test_regs.py`.

## The logic

The logic is synthesisable SystemVerilog in `rtl/`, one module a file, with `alcmash_logic` as its top level. Everything runs on the reference clock except the modulator and the counting side of the divided-clock counter, which run on the divided clock. Every flop has an asynchronous reset to a known value.

| Module | Function |
|---|---|
| alcmash_logic | Top level. Holds the modules below, and carries the ratio's mode (search, trim integer, final) to the divided clock through two synchronisers that must agree for two cycles. |
| regs | Register port and map, the pump table, and the flag for a ratio the divider cannot hold. |
| sequencer | Bias settle, band search, preset search, gain, close, trim, return to the programmed ratio, duty, locked, failed. Each step has a limit in reference cycles that ends in cal_fail. |
| dcc_trim | The duty step: a successive approximation of each phase's code against its sense, five comparisons of 64 cycles' wait and 32 samples' majority, by the rules of `model/calibration.py`, and tracking after locked. |
| band_search | Binary search over four band bits with one more count at the neighbouring band, then the preset search over the ladder's 64 taps at the closing ratio, then two gain counts 14 taps either side of the kept tap and the pump code, by the rules of `model/calibration.py`. |
| cp_trim | Averages the early-late sign over 64 reference cycles after 192 cycles of settling, and steps the trim code by one until the sign turns. |
| lock_detect | Lock windows of 1024 reference cycles, the slip detector, and the divided-clock counter that the band search also uses. |
| divided_counter | Counts divided-clock cycles over a window of reference cycles and returns the count through two-flop synchronisers. A count that does not return within 16 reference cycles of the window's end reads as a stopped clock. |
| synchroniser | Two-flop synchroniser. |
| mash111 | The modulator, below. |

| Port of alcmash_logic | Direction | Width | Function |
|---|---|---|---|
| reference_clock, divided_clock, reset_n | in | 1 each | Clocks and asynchronous reset |
| up, dn, bbpd | in | 1 each | Detector outputs for the slip sampler and the trim. bbpd high means the divided edge is early. |
| address, write_data, write_enable | in | 5, 16, 1 | Register port, written on the rising reference edge |
| read_data | out | 16 | Register read |
| band, icp, trim | out | 4, 6, 5 | To the bank, the pump code and the trim bleed |
| bias_enable, detector_enable, preset | out | 1 each | To the bias, the detector and the filter's preset |
| pcode | out | 6 | vpreset's tap on the ladder |
| ratio | out | 5 | r4..r0 to the divider |
| locked, cal_fail | out | 1 each | Status |
| duty_sign | in | 4 | The senses' signs, bit 0 for ck0 to bit 3 for ck270, each through a two-flop synchroniser |
| duty0, duty90, duty180, duty270, dcc_enable | out | 5 each, 1 | The duty codes and the senses' enable |

The register map is under Operation. The ratio flag is set for N_int outside 12..20 in fractional mode, or outside 9..24 in integer mode, and the sequencer then fails at once with the bias off. The start-up sequence is under Start-up timing below, and [Start-up sequence](startup.md) gives each step, the preset search and the gain counts in full. The band search runs with the detector off and the divider at N_int in integer mode. Slips are ignored across both mode changes.

### The modulator

`rtl/mash111.sv` is the modulator: a 10-bit first accumulator on A with A[0] held at 1, second and third accumulators of 12 and 14 bits fed with the last stage's sum and two dither bits, the noise-cancelling network, and the ratio N_int + y held to 9..24. The dither input clears the extra bits for test, which leaves only the first stage dithered by A[0]. `model/mash.py` is the same modulator in Python. The [verification guide](verification.md) gives, under mash bench, how the two are compared and how the tones are counted.

<!-- startup: begin -->
## Start-up timing

After you set run, the sequencer settles the bias, searches the band with the filter preset at the ladder's middle tap, searches the ladder for the tap just below the lock point at the integer nearest your ratio, measures the gain about that tap, closes the loop from that tap at the same integer, trims there in integer mode, returns to your ratio, corrects each phase's duty and asserts `locked`. Each step has a limit in reference cycles, and a step that reaches it ends in `cal_fail`.

| Step | Limit (reference cycles) | At tt, six bins (reference cycles) | Longest over tt, ss, ff and every target (reference cycles) |
|---|---|---|---|
| reset, to your write of run | none | 5 | 5 |
| bias settle | 65536, a fixed wait | 65536 | 65536 |
| band search at the middle tap | 4096 | 1512 | 1814 |
| preset search | 16384 | 7457 | 7457 |
| gain measurement about the preset tap | 8192 | 4193 | 4193 |
| loop close and lock, four good windows | 16384 | 4118 to 5147 | 5147 |
| trim | 8192 | 514 | 514 |
| return to your ratio, four good windows | 16384 | 4629 to 4632 | 4632 |
| duty, four phases | 4096 | 1962 | 1962 |
| whole start, to locked | | 89929 to 90957 (359.7 to 363.8 µs) | 91260 (365.0 µs) |

The longest start, 91260 cycles, is 6.4 Gb/s at ff, where the band search counts one band more because it keeps no trial band. The duty step takes the same 1962 cycles whatever the duty. The return to the fraction moves vctrl by up to 31 mV, which settles within 1 mV in at most 147 reference cycles, well before the duty step ends.

![Start-up timing diagram](startup_timing.png)

These figures are RTL around the model: the logic under Icarus around the edge-by-edge loop model fitted to schematic block simulations at each corner, from one run of `make startup-timing` on commit f0f1a53, which records them in `model/data/startup_timing.json` and draws the diagram with `tools/plot_startup.py`. The model's senses are a stand-in at 49.9% duty on every phase, so every start kept code 0. The model has no bias block, so the bias wait is the logic's count there. A transistor run of the bias block, the filter and the ring's converter from the enable (`make bias-settle`, schematic) puts the stages' starving current within one count in 2048 of its final value 159, 221 and 103 µs after the enable at tt, ss and ff, inside the 262 µs wait. [Start-up sequence](startup.md) gives every bin at every corner, the duty step and the logic bench's duty cases.
<!-- startup: end -->

## Results

Each row of the specification and each of the project's own rows ("own") at each corner, with its limit and the worst margin over the corners at which it is judged. A negative margin is a row not met, and every such row stands on `signoff/pending` with its reason. The corners are tt (0.7 V, 25 °C, passives nominal), ss (0.665 V, 125 °C, passives +20%) and ff (0.735 V, −40 °C, passives −20%). The logic, modulator and flow rows are judged once.

<!-- results: begin -->
<!-- Generated by tools/datasheet_results.py; run it again rather than edit the table. -->

The values are from the clean-clone `.ci/run` of 44bc077.

| Row | Limit | tt | ss | ff | Worst margin | Source |
|---|---|---|---|---|---|---|
| tuning_low | at most 3.2 GHz | 1.943 | 1.502 | 2.732 | 0.4675 | schematic, vco bench |
| tuning_high | at least 4.8 GHz | 6.163 | 5.132 | 7.558 | 0.3324 | schematic, vco bench |
| band_overlap | at least 20 % | 76.34 | 69.28 | 82.21 | 49.28 | schematic, vco bench |
| quadrature_error | at most 4 ps | 3.613 | 3.63 | 3.126 | 0.37 | schematic, quadrature bench (16 seeds) |
| static_phase_error | at most 20 ps | 9.645 | 8.358 | 9.02 | 10.36 | schematic, pump bench |
| reference_spur | at most -35 dBc |  | −98.38 |  | 63.38 | schematic with the fitted oscillator gain, pump bench |
| power | at most 20 mW | 4.797 |  |  | 15.2 | schematic and routed logic, power bench |
| bandwidth | 3.5 to 7 MHz | 5.006 | 5.097 | 5.022 | 1.506 | model fitted to schematic blocks, model bench |
| peaking | at most 2 dB | 1.106 | 0.9145 | 1.461 | 0.5387 | model fitted to schematic blocks, model bench |
| jitter_integer | at most 4 ps | 3.194 |  |  | 0.8059 | model estimate from schematic sensitivities and device noise, model bench |
| fractional_spur | at most -35 dBc | −56.94 | −58.17 | −60.14 | 21.94 | model fitted to schematic blocks, model bench |
| jitter_fractional (stretch) | at most 15 ps | 3.394 |  |  | 11.61 | model estimate from schematic sensitivities and device noise, model bench |
| fractional_spur_stretch (stretch) | at most -42 dBc | −56.94 | −58.17 | −60.14 | 14.94 | model fitted to schematic blocks, model bench |
| lock_typical | at most 100 ps | 10.89 |  |  | 89.11 | schematic, loop bench |
| lock_corners | at most 100 ps | 10.89 | 17.81 | 15.8 | 82.19 | schematic, loop bench |
| lock_cycles_typical | at most 0 | 0 |  |  | 0 | schematic, loop bench |
| lock_cycles_corners | at most 0 | 0 | 0 | 0 | 0 | schematic, loop bench |
| step_agreement | at most 20 % | 3.48 | 7.92 | 3.36 | 12.08 | model and schematic, loop bench |
| logic_bench | at most 0 | 0 |  |  | 0 | RTL around the model, logic bench |
| logic_reset | at most 0 | 0 |  |  | 0 | RTL around the model, logic bench |
| mash_bit_exact | at most 0 | 0 |  |  | 0 | RTL, mash bench |
| mash_tones_first | at most 0 | 0 |  |  | 0 | RTL, mash bench |
| mash_tones_all | at most 0 | 0 |  |  | 0 | RTL, mash bench |
| flow_setup | at least 0 ns | 0.0857 |  |  | 0.0857 | routed logic, flow bench |
| flow_hold | at least 0 ns | 0.0229 |  |  | 0.0229 | routed logic, flow bench |
| flow_violations | at most 0 | 0 |  |  | 0 | routed logic, flow bench |
| flow_power_record (own) | at most 10 % | 0 |  |  | 10 | routed logic, flow bench |
| tuning_low_margin (own) | at most 3.04 GHz | 1.943 | 1.502 | 2.732 | 0.3075 | schematic, vco bench |
| tuning_high_margin (own) | at least 5.04 GHz | 6.163 | 5.132 | 7.558 | 0.09238 | schematic, vco bench |
| ring_start (own) | at most 0 | 0 | 0 | 0 | 0 | schematic, vco bench |
| duty_error (own) | at most 1 % | 0.5665 | 0.772 | 0.6251 | 0.228 | schematic, quadrature bench (16 seeds) |
| rising_edge_shift (own) | at most 0.3 ps | 0.05542 | 0.04698 | 0.05386 | 0.2446 | schematic, quadrature bench (16 seeds) |
| duty_step (own) | at most 0.5 ps | 0.4452 | 0.4654 | 0.4416 | 0.03458 | schematic, quadrature bench (16 seeds) |
| duty_codes_at_end (own) | at most 0 | 0 | 0 | 0 | 0 | schematic, quadrature bench (16 seeds) |
| sense_sign_errors (own) | at most 0 | 0 | 0 | 0 | 0 | schematic, dcc_sense bench (16 seeds) |
| detector_dead_zone (own) | at most 0 | 0 | 0 | 0 | 0 | schematic, pfd bench |
| detector_sampler (own) | at most 0 | 0 | 0 | 0 | 0 | schematic, pfd bench |
| detector_hold (own) | at most 0 | 0 | 0 | 0 | 0 | schematic, pfd bench |
| detector_enable (own) | at most 0 | 0 | 0 | 0 | 0 | schematic, pfd bench |
| pump_matching (own) | at most 2 % | 1.372 | 0.799 | 1.373 | 0.6272 | schematic, pump_block bench |
| pump_trim_sign (own) | at most 0 | 0 | 0 | 0 | 0 | schematic, pump_block bench |
| bias_start (own) | at most 0 | 0 | 0 | 0 | 0 | schematic, pump_block bench |
| trim_slope_least (own) | at least 8 ps | 8.629 | 8.505 | 8.145 | 0.145 | schematic, pump bench |
| trim_slope_most (own) | at most 12 ps | 12.91 | 17.47 | 14.04 | −5.47 (unmet) | schematic, pump bench |
| icp_sigma (own) | at most 3.5 % | 2.601 | 3.574 | 2.712 | −0.074 (unmet) | schematic, pump bench |
| divider_count (own) | at most 0 | 0 | 0 | 0 | 0 | schematic, divider bench |
| preset_near_lock (own) | -4 to 4 mV | 0.354 | 0.993 | −0.43 | 3.007 | schematic, loop bench |
| preset_tap_distance (own) | at most 1 taps | 0.943 |  |  | 0.057 | RTL around the model, logic bench |
| mash_period_sum (own) | at most 0 | 0 |  |  | 0 | RTL, mash bench |
| mash_swing (own) | at most 0 | 0 |  |  | 0 | RTL, mash bench |
| mash_spread (own) | at most 0 | 0 |  |  | 0 | RTL, mash bench |
| ring_temperature_flat (own) | at most 1.1 | 0.9991 | 0.9883 | 1.001 | 0.09946 | model fitted to schematic blocks, model bench |
| bandwidth_code_low (own) | 3.5 to 7 MHz | 4.75 | 4.887 | 4.765 | 1.25 | model fitted to schematic blocks, model bench |
| peaking_code_low (own) | at most 2 dB | 1.137 | 0.9244 | 1.508 | 0.4919 | model fitted to schematic blocks, model bench |
| bandwidth_code_high (own) | 3.5 to 7 MHz | 5.262 | 5.303 | 5.284 | 1.697 | model fitted to schematic blocks, model bench |
| peaking_code_high (own) | at most 2 dB | 1.078 | 0.9101 | 1.418 | 0.5817 | model fitted to schematic blocks, model bench |
| bandwidth_cold_to_hot (own) | 3.5 to 7 MHz | 4.601 | 4.354 | 4.62 | 0.8536 | model fitted to schematic blocks, model bench |
| peaking_cold_to_hot (own) | at most 2 dB | 1.157 | 0.9675 | 1.536 | 0.4635 | model fitted to schematic blocks, model bench |
| bandwidth_hot_to_cold (own) | 3.5 to 7 MHz | 5.514 | 4.904 | 5.62 | 1.38 | model fitted to schematic blocks, model bench |
| peaking_hot_to_cold (own) | at most 2 dB | 1.053 | 0.9236 | 1.369 | 0.6313 | model fitted to schematic blocks, model bench |
| bandwidth_icp_least (own) | at least 3.5 MHz | 4.062 | 3.857 | 4.115 | 0.3569 | model fitted to schematic blocks, model bench |
| bandwidth_icp_most (own) | at most 7 MHz | 6.155 | 5.63 | 6.288 | 0.712 | model fitted to schematic blocks, model bench |
| peaking_icp_most (own) | at most 2 dB | 1.24 | 1.026 | 1.652 | 0.3483 | model fitted to schematic blocks, model bench |
| step_linear_agreement (own) | at most 5 % | 1.603 | 3.259 | 2.525 | 1.741 | model fitted to schematic blocks, model bench |
| jitter_integer_corners (own) | at most 4 ps | 3.194 | 3.649 | 2.55 | 0.3507 | model fitted to schematic blocks, model bench |
| bandwidth_typical (own) | 3.5 to 7 MHz | 5.006 |  |  | 1.506 | model fitted to schematic blocks, model bench |

<!-- results: end -->

The quadrature, duty and pump rows are the worst of 16 seeds of 20 mV threshold mismatch a device, and every seed measures at every corner. The duty rows judge the corrector at 4.8 GHz: the duty after correction within 1% of 50% on every phase (0.567, 0.772 and 0.625% at tt, ss and ff), a code step of 0.44 to 0.47 ps, no kept code at an end of the code, the rising edges moved by at most 0.055 ps over the whole code, and no sense sign wrong. At 3.2 GHz, outside CI (`make duty-3g2`), the duty after correction is 0.63, 0.68 and 0.61% with two codes a corner at an end ([Quadrature bench](quadrature.md), under Duty runs). Two of them stand unmet on `signoff/pending` with their attempts: the trim's largest step, 12.89 to 17.47 ps a code against 12, and Icp's sigma at ss, 3.586% against 3.5% (3.542% before the ring's steeper fixed share), each with three recorded attempts (`doc/pump.md`, `doc/attempts/`).

`flow_power_record` compares the routed logic's power with the record in `flow/logic_power.json`, 0.8697 mW. The seeded rows of the quadrature and pump benches are the worst of 16 seeds of 20 mV a device. The Icp rows of the model take Icp three sigma either side of its measured value, at the design's sigma of 3.5%. The jitter rows are estimates from simulated sensitivities and device noise. The temperature rows calibrate the loop at one end of the range and run it at the other, on the model fitted to schematic block runs at each end.

## Power

The IP draws 4.80 mW at 4.8 GHz at tt, against the specification's 20 mW.

| Share at 4.8 GHz, tt | Power (mW) | Plan's budget (mW) | Source |
|---|---|---|---|
| ring and converter | 2.60 | 6 | schematic |
| clock buffers into 20 fF each, with the duty code's gate units at code 0 | 0.70 | 2 | schematic |
| duty senses, enabled and clocked | 0.03 | 0.2 | schematic |
| divider, tap and dummy loads | 0.05 | 1.5 | schematic |
| pump, detector, input buffers and bias | 0.54 | 1 | schematic |
| logic | 0.87 | 1 | routed logic, vectorless, as recorded in `flow/logic_power.json` |
| total, `total_mw` | 4.80 | 20 | |

The analog shares are from the power bench (`benches/power.py`): every analog block as transistors with the loop opened at the filter, vctrl held at the 4.8 GHz lock voltage (N_int 19, A 205) and each group on its own supply, in the clean-clone `.ci/run` of 44bc077. The duty senses are counted enabled, as tracking keeps them after locked. The clock buffers drew 0.26 mW before the duty code, whose gate units and plate drivers switch at every edge. The logic's share is OpenSTA's vectorless estimate on the routed layout at the kit's typical Liberty, with both clocks at 250 MHz and every input toggling 0.1 times a reference cycle, from the flow run recorded in `flow/logic_power.json`, 0.8697 mW with the duty trim, which the same clean-clone run's flow bench matched (`flow_power_record`). The [verification guide](verification.md) gives, under power bench, the bench and the record's history.

## Jitter

The random jitter is an estimate from simulated sensitivities and device noise, carried to the output by the linear loop model and integrated from 100 kHz to 100 MHz, in integer mode at 4.0 GHz. These figures are from the model bench at each corner in the clean-clone `.ci/run` of 7eff67d (an estimate from schematic sensitivities and device noise, through the model). The specification's 4 ps holds at tt, and the project's own row `jitter_integer_corners` holds the same 4 ps at every corner. The aim of 3.0 ps at every corner is not reached at tt and ss, where the ring alone gives 2.56 and 3.16 ps. The [verification guide](verification.md) gives, under model bench, the method and how the shares moved.

| Source | tt | ss | ff |
|---|---|---|---|
| ring, all | 2.56 | 3.16 | 2.03 |
| of which the converter and bias on the starving rails | 2.03 | 2.37 | 1.64 |
| of which the ring's own devices | 1.55 | 2.09 | 1.20 |
| R1 | 0.91 | 1.08 | 0.70 |
| R3 | 0.97 | 1.17 | 0.74 |
| R1 and R3 together | 1.33 | 1.59 | 1.02 |
| pump and bias | 1.34 | 0.91 | 1.08 |
| detector paths and clock buffers | 0.06 | 0.07 | 0.03 |
| total, `jitter_ps` | 3.18 | 3.65 | 2.51 |
| fractional mode with the modulator's quantisation, `frac_jitter_ps` | 3.38 | 3.75 | 2.96 |

Every speed bin at every corner, from the packaged model's command (`alcmash-model`, `doc/model.md`) on the data that `make model-data` recorded on 962a41f, model with parameters from schematic block runs. The figure in brackets adds the modulator's quantisation in fractional mode.

| Bin, mode | tt | ss | ff |
|---|---|---|---|
| 6.4 fractional | 3.19 (3.51) | 3.63 (3.80) | 2.56 (3.27) |
| 7.2 fractional | 3.26 (3.49) | 3.65 (3.78) | 2.56 (3.13) |
| 8.0 integer | 3.18 | 3.65 | 2.56 |
| 8.0 fractional | 3.18 (3.41) | 3.65 (3.76) | 2.56 (3.03) |
| 9.2 fractional | 3.19 (3.35) | 3.58 (3.66) | 2.56 (2.92) |
| 9.6 fractional | 3.19 (3.33) | 3.55 (3.61) | 2.56 (2.89) |

The ring still gives the largest share, most of it through the converter and bias on its starving rails. The phase noise plot under Plots shows each source's spectrum at tt.

## Plots

![Tuning curves over the bands at each corner](tuning_curves.png)

`tools/plot_tuning.py` draws the ring's frequency against vctrl in every band at each corner from the case files that `tools/loop_case.py --corner` measures on the schematic (`tests/cases/loop_typical.json`, `loop_slow.json`, `loop_fast.json`). The dashed lines are 3.2 and 4.8 GHz.

![Lock transient at typical](lock_transient.png)

![Step response, model against schematic, at typical](step_response.png)

![Phase noise by source at typical](phase_noise.png)

The lock transient (schematic with the fitted oscillator and divider, loop bench settling run), the step response of the model against that run, and the phase noise by source (an estimate from simulated sensitivities and device noise, model bench, 3.18 ps rms from 100 kHz to 100 MHz) are drawn by `tools/plot_lock.py`, `tools/plot_step.py` and `tools/plot_noise.py` from the typical corner of the clean-clone `.ci/run` of 7eff67d, the run of the results above.

## Models for your simulations

`doc/model.md` tells you how to install the Python model and run its command, which prints the lock time, integrated jitter and largest spur of a bin, mode and corner, and how to use the SystemVerilog behavioural model of the whole IP in your digital simulations.
