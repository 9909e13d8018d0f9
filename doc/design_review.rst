Design review
=============

The plan was reviewed before design work by reviewers who had not written it and saw only the
specification and the plan. They worked concrete cases by hand and in small numeric scripts. A second
set of cases came later from a reading of the plan. The table keeps each case that held, what was done
about it, and the run that covers it. "Listed" means the run is not built yet and the case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The DAC1 units' distributed RC was left out of the loop delay. Units of 140 kOhm lag by 6 to 11 ns,
       the model misses the first-DAC pulse by 12 to 23% of peak and the quantizer overloads.
     - high
     - R_in1 = 10 kOhm and R_u1 = 70 kOhm at W = 2.85 um (lag 1.6 to 2.9 ns), each unit in four series
       segments. The loop coefficients include the lag (``model/loop.py``).
     - pulse bench (model_agreement) at three corners. Listed, it comes with the model.
   * - R2
     - A keep-or-clear search truncates, and with a 5 mV comparator the RC error reaches 5.4% at ss.
     - high
     - Half-LSB unit so the search rounds, the replica's own low-offset comparator, bank range 0.76 to
       1.36 C_nom.
     - cal bench, rc_cal and cal_time at three corners and five mismatch seeds.
   * - R3
     - Skew between replica charge start and comparator strobe moves tau by 1.6% per ns, and the XSPICE
       bridges' 1 ns default delays would set the result.
     - high
     - Strobe and charge switches pass identical flops and buffers on the same clock edge. Bridge delays
       are set explicitly.
     - cal bench prints skew_ns at each corner and seed.
   * - R4
     - With one preamp pair on the inputs and one on the taps, the outer comparators' pairs are driven
       0.45 V apart and never see the 5 mV overdrive.
     - high
     - Each preamp pair compares one input with one tap (INP with tap k, INN with tap 8-k), so both pairs
       balance at the comparator's threshold.
     - comp bench, all seven comparators at +5 mV and -5 mV at ss.
   * - R5
     - The quantizer input keeps ramping after the sample, so OTA2 swings 0.9 +/- 0.38 V, beyond the
       planned 0.3 V.
     - medium
     - Both output stages sized for 0.9 +/- 0.45 V at ss.
     - top and steps benches print the peak swing of each OTA output.
   * - R6
     - Off bank units held at VCM load OTA1 most at ss, where calibration picks a low code and gm is
       lowest.
     - medium
     - An off unit has both plates on the OTA output. Loop benches run at codes 0 and 31.
     - loop1 and loop2 at codes 0 and 31, every corner.
   * - R7
     - The top bench could not fit its CPU budget at 3 s a clock.
     - medium
     - Hand-drawn retiming latches instead of kit flip-flops, and CPU time recorded per bench.
     - CPU times in the verification record.
   * - S1
     - The replica's half-LSB unit was added on the wrong side. A kept bit means RC is short, so the
       search ends on the largest code whose replica RC is at or below target, and a larger replica lands
       0.5 to 1.5 LSB low (-3.5% at a chip needing code 3.49, 5.5% in all).
     - high
     - The replica's fixed capacitor is half an LSB smaller than the integrator's equivalent, so the
       search rounds to the nearest code.
     - cal bench at three corners. A sweep of the RC across one LSB is listed.
   * - S2
     - Nothing held RST_N low until the bias had started, so CAL_DONE could rise at 0.53 us with the OTAs
       unbiased.
     - medium
     - RST_N must stay low for at least 5 us after the supply and references are valid (README port
       table).
     - A power-up run to valid DOUT is listed.
   * - S3
     - The SNDR tone was not fixed, so a tone at bin 7 of 1024 puts its third harmonic out of band.
     - medium
     - The top bench uses bin 5 (312.5 kHz). SNDR counts every in-band bin, the second and third
       harmonics included, and the bench prints both.
     - top bench; the spectrum tests in ``tests/test_measure.py``.
   * - S4
     - The 64-clock overload recovery had no bench or row.
     - medium
     - None yet.
     - Listed: a transistor run at each corner beyond full scale in both polarities, back to -2.5 dBFS.
