Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases came in later. Each entry gives the case that fails, how serious it is, what was changed, and the test or run that now covers it. A test named here as "not built" stands on ``signoff/pending`` until it exists.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A 4-bit bank over 2.4 to 6.8 GHz with a narrow control range overlaps only 7.5% at the slow corner.
     - serious
     - Kvco/f raised to about 0.6 per volt, control range 0.15 V to vdd - 0.15 V, overlap designed to 30% at typical.
     - ``vco`` bench, rows ``band_overlap``, ``tuning_low`` and ``tuning_high`` at every corner.
   * - 2
     - A binary band search compared at the preset voltage alone can keep a band that cannot reach the target, so vctrl rails and the loop times out.
     - serious
     - One more count at the neighbouring code keeps the nearer band. The loop bench chooses its preset band the same way.
     - ``logic`` bench: the band search and gain measurement at every target from 3.2 to 4.8 GHz in 10 MHz steps around the model, each kept band reaching its target inside the control range. ``make logic-sweep`` starts the whole loop from cold at the same 161 targets.
   * - 3
     - Without a gain measurement, bandwidth leaves 3.5 to 7 MHz at the fast corner and peaking passes 2 dB at a passive crossing.
     - serious
     - Kvco is measured at each start and sets the pump code, in steps of about 3%. C2 is C1/40 and R3 with C3 sits near 40 MHz.
     - ``model`` bench at every corner, rows ``bandwidth`` and ``peaking``, and the same with the pump code one step either side (``bandwidth_code_low``, ``peaking_code_low``, ``bandwidth_code_high``, ``peaking_code_high``). ``make crossings`` ran the model bench at both passive crossings and at slow-cold and fast-hot at low supply, and every bandwidth and peaking row held (``doc/crossings.md``).
   * - 4
     - A trim current steered with the up and down sources moves the phase 80 times less than planned.
     - serious
     - The trim is a signed bleed into vcp that always flows, 40 nA a step.
     - ``pump`` bench, own rows ``trim_slope_least`` and ``trim_slope_most`` (8 to 12 ps a code over codes -15 to +15, no mismatch and 16 seeds), and ``pump_block``'s ``pump_trim_sign``. The slope rows are unmet and stand on ``signoff/pending``: the trim's 40 nA units are single fins in weak inversion (``doc/pump.md``).
   * - 5
     - A single-ended ring stage cannot oscillate as four inverting stages and gives no quadrature.
     - serious
     - Pseudo-differential stages with inp, inn, outp and outn, and the wrap crossed.
     - ``vco`` bench, and the loop bench's ten-cycle run on transistors.
   * - 6
     - One quadrature spacing has a sigma of 2.3 ps, so the worst of 16 seeds fails.
     - serious
     - Sigma budget of 1.1 ps, delay-setting devices written as parallel fingers for the seeded bench.
     - ``quadrature`` bench at every corner (16 seeds, row ``quadrature_error``), ``make quadrature-sensitivity`` (ps per mV of each device), ``make quadrature-sigma`` (64 seeds) and ``make quadrature-expanded`` (expanded against collapsed fingers, 6.1% apart in sigma), recorded in ``doc/quadrature.md``. The ring's starving devices are drawn as 208 one-fin copies and the clock buffers' first stage as 15, and the row is met at every corner, but one spacing's sigma is 1.17 to 1.27 ps, still above the 1.1 ps budget, because the ring's share is 1.45 ps by the sensitivity run.
   * - 7
     - A whole-transistor settling run may take 25 to 60 minutes a corner.
     - serious
     - The loop bench times its ten-cycle transistor run, projects the 0.7 us settling run from it, and where that passes 30 minutes settles with the oscillator and divider fitted at the corner.
     - Loop bench figures ``transistor_seconds_per_ns``, ``projected_transistor_minutes`` and ``settling_fitted``.
   * - 8
     - Lock detection with wide windows misses slips, and a stopped divider clock reads as the last good count.
     - serious
     - Four windows within one count for lock, loss on one window beyond two, a slip detector, and a count handshake with a timeout.
     - ``logic`` bench: the ring drifted until vctrl rails 0.3% off, and the divided clock stopped, each dropping ``locked`` within one window plus the timeout. ``tests/test_logic_lock.py`` drives the bad-window and no-return paths of ``lock_detect`` directly.
   * - 9
     - No block made vpreset, and a switch on vctrl let the pump move vctrl through R3.
     - minor
     - The bias block makes vpreset, and the filter's switch holds vcp while the detector is held in reset.
     - Loop bench settling run, which starts from the preset and prints ``preset_offset_mv`` at release. The ``logic`` bench checks vctrl within 20 mV of vpreset when the preset opens.
   * - 10
     - R1 and R3 together give 1.08 ps of jitter against a 1 ps share.
     - minor
     - R1 and R3 share 1.1 ps and the pump's share falls to 1 ps.
     - ``model`` bench at typical: ``jitter_ps`` with ``jitter_r1_ps``, ``jitter_r3_ps`` and every other contributor, an estimate from simulated sensitivities and device noise (``benches/noise.py``).
   * - 11
     - With A odd, some speed bins land up to 244 kHz off, not within 50 kHz.
     - minor
     - None in the circuit, since the resolution is fref/512. Integer bins use integer mode, and the bound is fref/1024.
     - ``tests/test_regs.py``: the register block's frequency for every speed bin against exact arithmetic, and its flag for a ratio the divider cannot hold.

Found since the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 12
     - With stage 2's two extra bits tied low and stage 3's still set, the output for the word 0101000001 keeps its period of 2^14 cycles and no line leaves the fref/2^14 grid, so ``stray_tones_all`` stays at zero with the fault in.
     - minor
     - The fault is caught where the RTL differs from the model, cycle by cycle.
     - ``fault_dither_bits`` (``tests/faults/dither_bits.patch``), failing ``mash_bit_exact`` in the ``mash`` bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - With equal sides, the crossed wrap is one loop of eight inverters, which can hold itself latched at power-up.
     - serious
     - Cross-coupled inverters between outp and outn in every stage make the latched state unstable.
     - ``vco`` bench row ``ring_start``: starts from the latched state in band 0 and band 15 at both control limits.
   * - 2
     - The pump code is set once. Warming from -40 to 125 C after start-up moves the loop gain to 0.59 of its calibrated value.
     - serious
     - The model cases first showed a larger fault: the ring's frequency at a fixed band and control voltage rose about 0.3% a degree, so the band kept at one end could not reach the target at the other. The ring's fixed share is now temperature-flat, a CTAT current less a share of the core's PTAT current, and the band kept at one end holds the target at the other.
     - ``model`` bench rows ``bandwidth_cold_to_hot``, ``peaking_cold_to_hot``, ``bandwidth_hot_to_cold`` and ``peaking_hot_to_cold`` at every corner, and the own row ``ring_temperature_flat`` (the ring at 125 C over -40 C, at most 1.10).
   * - 3
     - Trimming in integer mode at the programmed N_int and returning to a fraction far from it is a 6% frequency step, seen as a slip, so the search restarts forever.
     - serious
     - The sequencer trims at the integer nearest the programmed ratio, ignores slips across both mode changes, and waits for four good windows in the final mode before ``locked``.
     - ``logic`` bench: a cold start at 3.2 GHz (N_int 12, A 819) reaching ``locked`` with no restart.
   * - 4
     - The static phase error is measured with matched devices, so the trim has little to correct and mismatch in the trim units goes unseen.
     - serious
     - Measured over 16 fixed seeds of 20 mV per device, trim sources, sampler, input buffers and bias included, with the search of ``cp_trim`` emulated on each seed's charge, sampler and bleed curves.
     - ``pump`` bench at every corner, row ``static_phase_error`` (``doc/pump.md``). It found the trim units and the pump's unit sources far too small for 20 mV a device, so the row stands on ``signoff/pending``.

Review of the preset search and the temperature-flat ring
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 13
     - A 256-cycle count resolves 0.39% of frequency, 6.2 mV of vctrl at ss, so the last taps of a binary search over 4 mV taps differ by less than one count, and 32 taps span too little for every lock point at ss.
     - serious
     - 64 taps of vdd/192 from an R-2R ladder over the middle third of vdd, 2.53 to 3.92 mV a step over tt, ss and ff at vpreset (schematic). Bits 5 to 2 are searched with 256-cycle counts, then the eight taps from four below that answer with three 2048-cycle counts. The gain counts are taken 14 taps either side of the kept tap.
     - ``logic`` bench row ``preset_tap_distance`` (at most one tap), with cases at 4.0 and 4.8 GHz on the slow corner's fit, and ``loop`` bench row ``preset_near_lock`` at every corner. ``make logic-sweep`` records the span against the lock points at each corner (``doc/lock_sweep.csv``): on the case files of 7eff67d every lock point lies at least two taps inside it, 3.09 taps at the least, at ss. ``tools/lock_points.py`` places them from the model alone.
   * - 14
     - The trim's bleed was mirrored from the pump's reference, so a step was 40.8, 36.0 and 53.2 nA at tt, ss and ff, while Icp followed the calibrated codes 21, 34 and 16. A step of fixed current then moves the static error by 15.2, 10.2 and 19.9 ps, and the pump bench measured steps from 6.7 to 17.0 ps with no mismatch, so a residual near a whole step at ff plus the sampler's offset passes 20 ps.
     - serious
     - The pump's redraw makes the bleed a fixed share of the coded Icp, so that a step moves the static error by 10 ps at every pump code.
     - ``pump`` bench: the trim steps with no mismatch at pump codes 16 and 34, then over 16 seeds, and rows ``static_phase_error``, ``trim_slope_least`` and ``trim_slope_most`` at every corner. In the clean-clone ``.ci/run`` of 58faeb8 (schematic) the steps with no mismatch ran 8.65 to 11.44, 9.52 to 13.61 and 8.59 to 11.31 ps a code at code 16 and 9.38 to 12.71, 9.88 to 14.10 and 8.86 to 12.51 ps at code 34, at tt, ss and ff. Over 16 seeds the static error after the trim was 9.16, 8.44 and 9.14 ps (met), the least step 8.38, 8.50 and 8.00 ps (met), and the largest 12.88, 17.46 and 13.82 ps, which stays unmet on ``signoff/pending`` with its attempts (``doc/pump.md``).
   * - 15
     - Starving devices at gm/ID 10 need about 0.2 V to saturate, against their present 0.1 V. That leaves at most 0.265 V for the drives at ss, where the drives would carry about 0.84 and 0.72 mA against a stage current of 0.77 mA, so the ring becomes drive-limited and loses 4.8 GHz.
     - serious
     - The starving devices keep their 0.1 V. Each is drawn as 208 one-fin copies at the fins and current density it had, which halves its offset. A starved rail pair shared by the four stages took the starving devices off the spacings in the sensitivity run, but moved the ring's range far upward and needs the jitter estimate rebuilt, so it is not drawn.
     - ``make quadrature-sensitivity`` (the ring's share of one spacing's sigma 1.45 ps with the copies, 0.74 ps with the shared pair, against 0.8 ps), then the ``quadrature`` bench at every corner (3.36, 3.28 and 3.16 ps at tt, ss and ff against 4 ps) and the ``vco`` bench at every corner with 5% of range margin (rows ``tuning_low_margin`` and ``tuning_high_margin``), recorded in ``doc/quadrature.md``. At the slow-cold crossing of ``tools/crossings.toml`` the ``vco`` bench's top is 5.206 GHz against 5.04 and the ``quadrature`` bench gives 3.35 ps (``signoff sim``, schematic).
   * - 16
     - The calibration measures Kvco only, so an error in Icp goes straight into the loop gain. Calibrated at 125 C and run at -40 C, the first temperature-flat ring gave 6.10 MHz at tt, and 15% more gain, three sigma at an Icp sigma of 5%, takes that to about 7.1 MHz. On the low side the slow-cold case falls to about 3.6 MHz, and one code step lower to 3.3 MHz.
     - serious
     - Icp's sigma under 20 mV a device is held to at most 3.5% by the pump bench's own row ``icp_sigma``, which the pump's unit sources must meet.
     - ``pump`` bench row ``icp_sigma`` at every corner (2.65%, 3.54% and 2.41% at tt, ss and ff in the clean-clone ``.ci/run`` of 58faeb8, schematic, so ss stays on ``signoff/pending``), and the ``model`` bench's own rows ``bandwidth_icp_least``, ``bandwidth_icp_most`` and ``peaking_icp_most``: the worst bandwidth and peaking with Icp at 1 - 3 x 3.5% and 1 + 3 x 3.5% of its measured value, calibrated at the corner and in the two crossed temperature cases, at every corner (``doc/model.md``). On the redrawn pump with the filter's impedance halved, the same run gave a least bandwidth of 3.85, 3.80 and 3.76 MHz, a most bandwidth of 6.44, 6.49 and 6.23 MHz and a most peaking of 1.28, 1.08 and 1.75 dB at tt, ss and ff, all met (model fitted to schematic blocks).
   * - 17
     - A 40 nA trim unit at gm/ID 10 needs a series stack of about 100 to 280 devices, and holding every step within 20% under mismatch needs about 140 draws a unit. That is 1,400 to 2,100 instances against about 280 in the pump deck, 50 to 75 CPU-minutes a corner and about 300 to 370 CPU-minutes for CI, against its limit of 200.
     - serious
     - In the pump's redraw the small steps come from µA cells drawn as one-fin copies and a ratio of resistors. Each set of copies is collapsed into one instance with one draw, and one sweep of the new pump deck is timed before the redraw is kept.
     - The pump's trim from µA cells and a resistor ratio in the ``pump`` bench, and the CPU time that ``.ci/run`` prints, with each bench's cost in the verification guide (``doc/verification.md``). Figures: to be filled from the timed sweep and the next clean-clone ``.ci/run``.
   * - 18
     - In the 7.2 Gb/s bin the loop closes and trims at 3.5 GHz and returns to 3.6 GHz, so C1 charges with the R1·C1 tail after the return.
     - minor
     - The preset search aims at the ratio that the loop closes at, and the start-up timing states the settling after the return.
     - ``make startup-timing``: vctrl's move after the return and the cycles until it lies within 1 mV (``doc/startup.md``), and the ``logic`` bench's cold start at 3.2 GHz through the return.
   * - 19
     - Six one-fin copies in the clock buffers' first stage give about 1.2 ps of one spacing's sigma against the buffers' 0.75 ps share.
     - serious
     - The first stage is 15 one-fin copies, 0.67 ps by the sensitivity run. Its 18 more fins of gate on ring1 and ring3 slow the ring by 0.4% to 1.1%.
     - ``quadrature`` bench at every corner, and the ``vco`` bench at every corner, where the least range margin is fmax at ss, 5.130 GHz against 5.04 GHz (``doc/quadrature.md``).


Review of the landed preset search
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 20
     - The jitter estimate met its 4 ps at typical (3.30 ps) but was 3.78 ps at ss, and the packaged model gave 3.99 ps at 3.2 GHz and 4.10 ps in fractional mode there. R1 and R3 gave 1.86 ps at tt and 2.02 ps at ss against their 1.1 ps share, and the pump 1.49 ps at ss, because Icp was only 11 µA.
     - serious
     - Icp doubled through its unit current, so the code range is kept, with every filter resistor halved and every capacitor doubled (R1 and R3 4.3 kΩ, C1 78 pF, C2 2 pF, C3 0.92 pF), which keeps bandwidth and peaking. The model bench now makes the estimate at every corner.
     - ``model`` bench, own row ``jitter_integer_corners`` (at most 4 ps at every corner, estimate from simulated sensitivities and device noise). In the clean-clone ``.ci/run`` of 7eff67d the model bench gave 3.18, 3.65 and 2.51 ps at tt, ss and ff, all met. The 3.0 ps aim is missed at tt and ss, where the ring alone gives 2.56 and 3.16 ps.
   * - 21
     - ``fault_hold_margin`` was planted only at a release, since a second run of the flow would have taken CI past 45 minutes, so no landing showed that the flow catches a dropped hold margin.
     - serious
     - The fault is planted in every ``signoff run``. Global routing keeps 80% of M2 and M3 spare, so that the long wires go above the cells' pins, which took the detailed router's first pass from 853 to 715 violations and the flow bench from 13.3 to 11.4 CPU-minutes in paired signoff sims. Routing runs on three threads, which gave the same DEF, SPEF and violations at every pass as two. The 8 CPU-minute aim is not reached.
     - ``fault_hold_margin`` caught by ``flow_hold`` in a plain ``signoff run`` of ``.ci/run``, and the wall and CPU time that ``.ci/run`` prints. The clean-clone ``.ci/run`` of 7eff67d caught all four faults, ``fault_hold_margin`` by ``flow_hold`` at −0.0106 ns, and took 31 minutes on eight cores and 154.5 CPU-minutes.
   * - 27
     - A smaller R3 with a larger C3 puts C3 beside C2 below 40 MHz, and a C3 of several pF pulls the R1 pole toward fc and costs the 2 dB peaking. Raising Icp through the 6-bit code alone is capped by the code reached at ss.
     - minor
     - R3 keeps the ratio to R1 and C3 stays near half of C2. Icp rises through the unit current, not the code. The shares this reaches, about 1.45 ps for R1 and R3 and 1.05 ps for the pump at ss, leave the rest of the 3.0 ps aim to the ring, which is not redrawn for it.
     - ``model`` bench jitter by source at every corner, and the bandwidth and peaking rows at every corner and Icp case. In the same run R1 and R3 gave 0.91 and 0.97 ps at tt and 1.08 and 1.17 ps at ss, the pump 1.34 and 0.91 ps, and the ring 2.56 and 3.16 ps, of which its starving rails 2.03 and 2.37 ps. Bandwidth and peaking held at every corner and Icp case (least bandwidth 3.86 MHz at ss and most peaking 1.65 dB at ff).


Review of the duty-cycle corrector's plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 22
     - Three sigma terms of 0.25%, 0.25% and 0.1% give 0.37% a phase, and the worst of 64 draws (16 seeds, four phases) passes 1% in about a third of seed sets.
     - serious
     - The sense's offset is held near 0.15% of duty by an input pair of 720 one-fin copies a side, its filter's ripple near 0.1%, and the code's step counted as a bound of at most 0.5 ps. The sense's threshold sits 0.25% of vdd below vdd/2, since the clock's slower fall puts its mean below vdd/2 at 50% duty, which had left every corrected duty 0.2 to 0.4% high.
     - ``quadrature`` bench at every corner, own row ``duty_error`` (at most 1% after correction, worst of 16 seeds and four phases at 4.8 GHz): 0.567, 0.772 and 0.625 % (the clean-clone ``.ci/run`` of 44bc077). The senses' offset sigma read on the bench's ramp is 1.26 to 1.71 mV.
   * - 23
     - Equal switched legs on the output stage give steps from 1.8 ps to 0.13 ps, and a linear interpolation of the kept code misplaces it by 1.2% of duty.
     - serious
     - The code loads the predriver of the output's pull-down alone, with 16 + code equal units, so the delay is linear in the code. Units of ideal capacitance through a resistor gave steps of 0.17 ps at ff and 0.49 ps at ss, since the resistor and the capacitors both take the passives' spread, and the span then missed the duty spread at ff. Each unit is therefore 16 fins of pmos gate, driven from the code to a rail, whose capacitance follows the devices' corner as the predriver's current does (``doc/failures/clkbuf-duty-span.md``).
     - ``quadrature`` bench, own rows ``duty_step`` (at most 0.5 ps, from seed 1's runs at codes −15 and +15): 0.445, 0.465 and 0.442 ps, ``rising_edge_shift`` (at most 0.3 ps over the whole code): 0.055, 0.047 and 0.054 ps, and ``duty_codes_at_end`` (no kept code at −15 or +15): 0 at every corner (the clean-clone ``.ci/run`` of 44bc077).
   * - 24
     - ngspice's comparator is noiseless, so a chopped sense judged by a majority vote ties wherever the duty error is smaller than its offset and stops with the whole offset left, 7 mV or 1% of duty.
     - serious
     - No chopping. The sense's input pair is 720 one-fin copies a side, about 1 mV of offset sigma, 0.15% of duty.
     - ``quadrature`` bench, each sense's trip point read on a slow ramp for every seed at every corner and used in the emulated search, and ``duty_error``.
   * - 25
     - A sense with its inputs swapped only inverts its sign. A bench that reduces each sense to a trip point would emulate a search that still converges, so the planted fault and a real polarity slip would pass.
     - serious
     - Each sense's sign is read at vdd/2 − 10 mV and vdd/2 + 10 mV in both orders, and the wrong ones are counted. This runs in a bench of its own, ``dcc_sense``, because a planted fault reruns its bench at every corner and the quadrature bench costs several CPU-minutes a corner.
     - ``dcc_sense`` bench, own row ``sense_sign_errors`` (0 of 192 signs wrong at tt, ss and ff), and the planted fault ``fault_dcc_sign`` (the comparator's inputs swapped in a copy), which read all 192 signs wrong at tt (``signoff sim`` of the sense bench on a patched copy of e69eece).
   * - 26
     - Codes 0, ±15 and the kept codes at 4.8 and 3.2 GHz for every seed are about ten runs against one, 226 to 263 CPU-minutes for a loaded CI.
     - serious
     - Code 0 comes from the existing run, the slope from one seed a corner, the senses from one ramp run a seed, one more run a seed at the kept codes, and 3.2 GHz from ``make duty-3g2`` outside CI.
     - The quadrature bench's own ``cpu_s`` and the wall and CPU time that ``.ci/run`` prints: that run took 46 minutes on eight cores and 241.5 CPU-minutes, over the 45 minutes and 200 CPU-minutes, with the quadrature bench at 8.9, 8.7 and 12.0 CPU-minutes and the sense bench at 1.5, 1.4 and 1.7 (``ci_budget`` on ``signoff/pending``).
   * - 28
     - The sense had no chop input, so the logic could neither set nor know its chop state.
     - minor
     - Moot, since the sense does not chop (finding 24).
     - None needed.
   * - 29
     - One sign-driven step a lock window with no dead band makes a settled phase alternate between two codes every 4.1 µs, a 122 kHz square wave of 0.5 ps on its falling edge, inside the jitter band.
     - minor
     - Tracking is off by default and steps a phase only after two lock windows in a row give the same sign. That alone still let a settled code visit the code above every few windows, so after the search and after every step down a phase does not step up for 64 windows, which leaves a still duty's visit about once every 68 windows, 3.7 kHz, below the jitter band (``doc/failures/logic-duty-tracking-toggle.md``).
     - ``logic`` bench's tracking case: no move in 16 lock windows with the duty held still, then a rising duty followed one step at a time (RTL around the model, signoff sim of the logic bench on d8f4d3d).
