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
     - The logic bench sweep of targets (not built). The loop bench's band choice.
   * - 3
     - Without a gain measurement, bandwidth leaves 3.5 to 7 MHz at the fast corner and peaking passes 2 dB at a passive crossing.
     - serious
     - Kvco is measured at each start and sets the pump code, in steps of about 3%. C2 is C1/40 and R3 with C3 sits near 40 MHz.
     - The model bench at every corner and crossing (not built). The loop bench sets its pump code from the measured Kvco.
   * - 4
     - A trim current steered with the up and down sources moves the phase 80 times less than planned.
     - serious
     - The trim is a signed bleed into vcp that always flows, 40 nA a step.
     - The pump bench's trim slope (not built as a row). ``benches/pump.sp`` prints the step and its sign.
   * - 5
     - A single-ended ring stage cannot oscillate as four inverting stages and gives no quadrature.
     - serious
     - Pseudo-differential stages with inp, inn, outp and outn, and the wrap crossed.
     - ``vco`` bench, and the loop bench's ten-cycle run on transistors.
   * - 6
     - One quadrature spacing has a sigma of 2.3 ps, so the worst of 16 seeds fails.
     - serious
     - Sigma budget of 1.1 ps, delay-setting devices written as parallel fingers for the seeded bench.
     - The quadrature bench (not built).
   * - 7
     - A whole-transistor settling run may take 25 to 60 minutes a corner.
     - serious
     - The loop bench times its ten-cycle transistor run, projects the 0.35 us settling run from it, and where that passes 30 minutes settles with the oscillator and divider fitted at the corner.
     - Loop bench figures ``transistor_seconds_per_ns``, ``projected_transistor_minutes`` and ``settling_fitted``.
   * - 8
     - Lock detection with wide windows misses slips, and a stopped divider clock reads as the last good count.
     - serious
     - Four windows within one count for lock, loss on one window beyond two, a slip detector, and a count handshake with a timeout.
     - The logic bench (not built).
   * - 9
     - No block made vpreset, and a switch on vctrl let the pump move vctrl through R3.
     - minor
     - The bias block makes vpreset, and the filter's switch holds vcp while the detector is held in reset.
     - Loop bench settling run, which starts from the preset and prints ``preset_offset_mv`` at release.
   * - 10
     - R1 and R3 together give 1.08 ps of jitter against a 1 ps share.
     - minor
     - R1 and R3 share 1.1 ps and the pump's share falls to 1 ps.
     - The model's jitter estimate by contributor (not built).
   * - 11
     - With A odd, some speed bins land up to 244 kHz off, not within 50 kHz.
     - minor
     - None in the circuit, since the resolution is fref/512. Integer bins use integer mode, and the bound is fref/1024.
     - A unit test of the register block's frequency table (not built).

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
     - To be designed into the pump reference as a temperature slope that cancels Kvco/f's.
     - Model cases that calibrate at one temperature end and run at the other (not built).
   * - 3
     - Trimming in integer mode at the programmed N_int and returning to a fraction far from it is a 6% frequency step, seen as a slip, so the search restarts forever.
     - serious
     - To be built into the sequencer as a trim at the integer nearest the programmed ratio, with slips ignored across both mode changes.
     - A cold start at 3.2 GHz in the logic bench (not built).
   * - 4
     - The static phase error is measured with matched devices, so the trim has little to correct and mismatch in the trim units goes unseen.
     - serious
     - To be measured over fixed seeds of 20 mV per device, trim sources, sampler and buffers included.
     - The pump bench's trim search over seeds (not built).
