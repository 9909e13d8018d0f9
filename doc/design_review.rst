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
     - pulse bench (model_agreement) at three corners.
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
     - A hand-drawn retiming stage instead of kit flip-flops (sense-amplifier flops since F1), and CPU
       time recorded per bench.
     - CPU times in the verification record.
   * - S1
     - The replica's half-LSB unit was added on the wrong side. A kept bit means RC is short, so the
       search ends on the largest code whose replica RC is at or below target, and a larger replica lands
       0.5 to 1.5 LSB low (-3.5% at a chip needing code 3.49, 5.5% in all).
     - high
     - The replica's fixed capacitor is half an LSB smaller than the integrator's equivalent, so the
       search rounds to the nearest code.
     - cal bench at three corners, and rc_sweep across one LSB.
   * - S2
     - Nothing held RST_N low until the bias had started, so CAL_DONE could rise at 0.53 us with the OTAs
       unbiased.
     - medium
     - RST_N must stay low for at least 5 us after the supply and references are valid (README port
       table).
     - ``make powerup``: the whole circuit from a 2 us supply ramp at ss, RST_N released 5 us after
       it, to a calibrated and decimated output (recorded in the verification record).
   * - S3
     - The SNDR tone was not fixed, so a tone at bin 7 of 1024 puts its third harmonic out of band.
     - medium
     - The top bench uses bin 5 (312.5 kHz). SNDR counts every in-band bin, the second and third
       harmonics included, and the bench prints both.
     - top bench; the spectrum tests in ``tests/test_measure.py``.
   * - S4
     - The 64-clock overload recovery had no bench or row.
     - medium
     - None needed. The loop returns to normal codes about 10 clocks after the input comes back.
     - steps bench at every corner, after its two DC levels: +1.3 V and -1.3 V for 50 clocks each,
       back to +0.5 V, the decimated error from 64 clocks after the return (row overload_recovery,
       at most 1%).
   * - F1
     - The retiming latches timed a bit's rise and fall differently. A DAC1 unit switching down landed
       108 ps after one switching up, an unshaped error that set a flat in-band floor (71.3 dB at tt).
     - high
     - Falling-edge flops in which both directions of a bit are timed by the same clock edge, dp and dn
       driven at the same logic depth, DOUT buffered apart from the DAC drive. In the drawn rc1 each
       bit's dp and dn tracks run side by side over the same span, with a vss shield between bits.
     - retime bench prints edge_skew_ps at every corner on the extracted int1 (row dac_edge_skew, at
       most 5 ps); top bench at tt.
   * - F2
     - The loop benches held the DAC ends, the resonator and the int2 DACs at ideal sources and rebuilt
       integrator1's wiring, so a drawn int1 would not be the circuit they measured.
     - medium
     - loop1, loop2 and noise share one netlist of both integrators with dac_drv at code 4 on the real
       references, the resonator closed through R_fb, and the input through 50 Ohm. The integrator
       parents carry 0 V stability probes, and the benches inject into them.
     - loop1 and loop2 at every corner, on the extracted int1.
   * - F3
     - OTA2's output left its sized swing (0.47 V from 0.9 V at tt, tail near 0.35 V at ss).
     - medium
     - The output common mode sat 60 mV below VCM at tt, because the fixed load gave 151 uA instead of
       170 uA and the CMFB pair needed an offset to supply the rest. The fixed load was widened so the
       CMFB sits near its balance point. Every whole-circuit bench prints both OTAs' peak swings.
     - top at ss and ff (make targets, recorded); the steps bench at every corner.
   * - F4
     - Calibration landed on code 0 at ss with 85 C and 1.7 LSB low at ff.
     - medium
     - The replica unit was made smaller so that ff tracks (code 27, 0.6%). The bank's 60% span covers
       the RC spread of the passives and temperature with no room to spare (see the verification
       record), so the extreme crossings land on the end codes.
     - cal at three corners with five seeds; rc_sweep (five temperatures across one LSB); crossings.
   * - F5
     - Comments were said to give resistor values 2.3 to 2.6% above the kit and a DAC1 line of 0.19 pF
       where the kit gives 253 fF.
     - low
     - The passives bench simulates the drawn geometries with the kit's models. At tt, 27 C
       (``signoff sim signoff/tumctsd.toml passives --corner tt``, 2026-12-20) it gives
       R_in1 9.99 kOhm, R_u1 69.9 kOhm, R_fb 1.772 MOhm and 186 fF on a DAC1 unit line, so the
       comments stand. The fixture's supply comment now gives its 0.1 Ohm.
     - passives bench, which no row judges, so it runs by ``signoff sim``; the pulse bench
       (model_agreement), listed.
   * - G1
     - A mismatch sample of the model was a different die in each block deck, because the kit draws
       mismatch in the order of instantiation and each deck instantiated other cells first (DAC1
       unit weights 1.00263 to 1.00349 in one deck, 1.00425 to 1.00472 in another, same seed).
     - medium
     - Every model deck and the retime bench instantiate the loop's cells in one order
       (``benches/model/cells.inc``), and the DAC1 deck holds the first two cells of that order,
       whose draws come out the same. The swing deck runs on the corner's nominal models (see the
       verification record).
     - model bench: each deck prints the resistance of one DAC1 unit segment and the threshold
       shift of comparator 4's input device, and the bench fails when two decks of a sample
       differ; unit tests of that check in ``tests/test_extract.py``.
   * - G2
     - The DAC1 units are drawn in thermometer order, so a linear sheet gradient bows the DAC's
       transfer (HD2 near -74 dBc at 1 %/mm).
     - medium
     - Each bit's P and N units sit symmetrically about the row's centre, P and N alternating sides
       from bit to bit, with R_in1 in the middle and the dummies at the ends. The layout script
       writes each unit's centre to ``build/layout/dac1_units.json``, and ``model/run.py
       --gradient`` scales each bit by its units' mean conductance under a linear sheet gradient.
       At 1 %/mm and tt the model gave 73.2 dB with HD2 at -74.2 dBc on the old order and 79.8 dB
       with HD2 at -104.0 dBc on the drawn one (``make model`` at tt, then ``run.py --gradient 1``
       with each positions file, 2026-12-22).
     - DRC and LVS of int1 and rc1 (``signoff/int1.toml``, ``signoff/tumctsd.toml``); the
       gradient term's tests in ``tests/test_gradient.py``; the planted DAC1 unit fault, still
       caught on the new order.
   * - G3
     - The DAC2 units, the bias resistor and the replica comparator's loads use res_high_po widths
       that the kit does not draw.
     - medium
     - Kit widths: the DAC2 units at 0.35 um, the bias resistor at 1.41 um, the replica
       comparator's loads at 0.69 um and the gain bench's VCM divider at 1.41 um, each length
       refitted by a DC simulation at tt to within 0.01% of its value. (The start-up bench's own
       divider is gone, see G8.) loop2's phase margin at tt went from 60.9 to 62.2 deg; cal,
       start-up and the comparator delay did not move (``signoff sim`` at tt, 2026-12-22).
     - Every row that holds these resistors, at every corner, in ``.ci/run``: loop2, cal,
       rc_sweep, startup, comp, model.
   * - G4
     - The drawn int1 leaves out the wires between rc1, ota1_core and ota1_cmfb (about 300 um of
       summing-node and output wiring).
     - medium
     - ota1_core and both CMFB amplifiers are mirrored so that their port spines face rc1's across
       one channel, and ``layout/int1.py`` draws the wires as short explicit paths (m3 columns, m4
       runs). The script writes their capacitance to ``circuits/int1_wires.spice``, which
       ``integrator1.spice`` places on the far side of each stability probe, so the CMFB loop
       breaks still work. The loads are within 24% of Magic's extraction of the same wires except
       outp and outn (0.36 and 0.56 of it); with Magic's values there, loop1 at tt moved by 0.14
       MHz and 0.33 deg at most (see the design notes). Against the run before the wires (.ci/run
       of 2026-12-22 05:30), loop1's lowest UGF went from 130.2 to 129.2 MHz at ss and stayed at
       158.8 MHz at ff, its lowest phase margin from 73.5 to 73.4 deg at ss and 68.7 to 68.5 deg at
       ff, the lowest CMFB margin from 71.0 to 68.9 deg at ss and 69.0 to 66.1 deg at ff, and the
       noise did not move (36.0 and 39.1 uV) (``signoff sim signoff/tumctsd.toml loop1 noise
       --corner ss,ff``, 2026-12-22 15:30).
     - DRC and LVS of the assembled int1 (``signoff/int1.toml``, 233 devices, 31 ports); loop1,
       noise and every bench that holds int1, at every corner, in ``.ci/run``; the wire
       capacitance's tests in ``tests/test_wirecap.py``.
   * - G5
     - OTA2 reaches 0.49 V from 0.9 V at ss against its 0.45 V sizing, and MF and M2 touch triode
       on every peak.
     - medium
     - Measured, not mended: at ss, -40 C the lvt threshold of MF and M2 is 0.653 V with the body
       effect, not the 0.5 V that the case assumed, and a DC sweep of OTA2 in its integrator left
       them 104 to 129 mV above Vdsat at a 0.49 V excursion. What remains is gain compression
       (56.0 dB at balance, 49.5 dB at the peak), no worse at ss than at tt; a longer MF and M2
       halved it but cost 15% of the loop's unity gain and 1.3 dB of the model's SNDR, and a
       higher output common mode made it worse (design notes, OTAs). The hd3 at ss against tt was
       one draw of the record's spread over the tone's phase (see G9). On the present circuit the
       top bench at ss gave 78.3 dB with hd2 at -92.7 and hd3 at -79.1 dBc, 2.15 mW, and peak
       swings of 0.300 V (OTA1) and 0.436 V (OTA2) (``make top CORNER=ss``, 2026-12-22 15:12).
     - ``make top CORNER=ss``, recorded in the verification record; steps and overload at every
       corner in ``.ci/run``.
   * - G6
     - CI took 107 of its 120 minutes on a slow eight-core machine, with the top bench starting 30
       minutes in, and machines differ in speed by up to 2.7 times.
     - high
     - The locked rows now stand in the order in which signoff starts their runs, so the whole
       circuit starts first. The cal bench caps its step at 250 ps instead of 50 ps, steps and
       overload are one deck with one calibration, the model's block decks share one fixture and
       its pulses one ngspice process, and int1 is drawn with fewer, wider fingers (a whole-circuit
       clock on the extraction costs 1.16 times the schematic's instead of 1.33). CI took 45 minutes
       on the eight-core machine, with the whole-circuit clock 12.7% cheaper and all CPU time 23 to
       27% lower, short of the third that was aimed at (see the verification record).
     - ``.ci/run`` in a fresh clone with an empty HOME, its wall time and the CPU time of every
       bench in the verification record.
   * - G7
     - The model had no swing limits, so at +1 dBFS its quantizer input reached hundreds of volts,
       and the amplitude sweep skipped the peak near -2 dBFS.
     - low
     - Each OTA output is held within the swing that the swing deck measures at the corner, and
       the clocks that clip are counted and printed. The sweep runs from -60 to +1 dBFS with -2
       and -1.5 dBFS in it.
     - ``make model`` and the datasheet's SNDR curve at three corners; clipping tests in
       ``tests/test_modulator.py``.
   * - G8
     - Start-up was shown only for a 10 us supply ramp, with the settling time clamped at zero and
       VCM from the bench's own divider.
     - low
     - The start-up bench adds a 100 ns ramp, counts the settling time from each ramp's end with
       its sign, and takes VCM from the ladder cell.
     - startup at every corner with both ramps (bias_startup).
   * - G9
     - Distortion, not noise, sets the SNDR at ff (hd3 -79.0 dBc) and with mismatch (hd2 -77.8
       dBc), and nothing names the hot corner's mechanism.
     - medium
     - Measured. At ff it is not distortion: the top bench's 1024-sample record puts the third
       harmonic's bins at the band's edge, where the shaped quantization noise is highest, and the
       transistors at ff gave hd3 at -82.9, -89.6 and -76.2 dBc for the tone started at 0, 90 and
       180 degrees, where a harmonic would keep its level; the model's same record spans hd3 from
       -97.4 to -79.0 dBc over 64 phases, and its 16,384-clock record gives -98.2 dBc. Bank and
       reset switch leakage, the resistors' voltage coefficient and the OTAs' static curvature were
       ruled out first. ``model/run.py --phases N`` gives any record's spread. With mismatch, seed 1
       carries a real second harmonic (-86.4 and -84.3 dBc on two phases) where the model gives
       -97.5 dBc on its long record, but the two were different dies, because the whole circuit
       instantiated its blocks in another order than the model's decks. On that die the harmonic
       came from DAC1's units (-92.2 and -91.6 dBc with them ideal, -85.5 dBc with DAC2's ideal).
       The whole circuit now instantiates its blocks in the model's order, and the same two die
       parameters print the same in both. On the same dies, samples 1 and 2 gave 81.3 and 82.5 dB
       with hd2 at -93.3 and -95.0 dBc, inside the model's spread, and sample 3, the model's worst
       die at tt (hd2 -78.8 dBc on its long record), gave 76.9 dB with hd2 at -77.7 dBc, inside the
       model's -80.1 to -77.2 dBc for the same record.
     - ``make top CORNER=ff``, ``make top-mismatch`` and the hand runs at other phases, beside the
       model's spread, in the verification record (one record's spread); the spread's tests in
       ``tests/test_modulator.py``.

Of the lesser findings of the second set, the outer comparators' preamp tails in triode at ss, -40 C
and the replica comparator's tail at the edge of triode are measured and not mended: the threshold
moves by about 5 mV when the input's common mode is 18 mV off the ladder's, the decision at ss,
-40 C takes 0.634 ns against 3 ns, and a lower tail Vdsat needs a bias line of its own (see the
design notes, quantizer).

The third set of cases came from a review of the sign-off cost and int1 repairs, and from a review of
the plan to draw the quantizer and to rotate DAC1's units. H2 to H6 belong to the data-weighted
averaging mode, which is not built yet, so they stand in ``signoff/pending``. H7 is built with the
drawn quantizer, and H1 was measured on a long record.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - On the top bench's record at tt the transistors' shaped noise stood 3.3 dB over the model's
       at 1 to 4 MHz and 1.7 dB under it at 4 to 8 MHz, a different shape that pointed at the loop.
     - medium
     - Measured on 2,048-sample records (``make long``). Most of the gap is one record's spread
       (1.4 to 2.0 dB of standard deviation at 1 to 2 MHz over the tone's phase). The rest was the
       model's bank code: the model bench took code 10, nearest its own RC, while calibration on
       transistors lands on 12 at tt, so the transistors' NTF stood 0.5 to 0.75 dB over the model's
       from 1 to 4 MHz. The quantizer was read off the loop and ruled out (thresholds within 2.5 mV,
       tap kickback and preamp residue worth 0.25 dB or less). The model bench now calibrates each
       die against its replica and extracts at that code, and the NTFs agree within 0.3 dB. On the
       circuit with the quantizer drawn, every band of the transistors' record lies within 0.9
       standard deviations of the model's spread, in band -0.55 dB against the model's same record
       (``make long``, started 2026-12-23 03:51; see the verification record, long record).
     - ``make long`` outside CI, recorded; the model bench's calibration deck in every model run of
       ``.ci/run``; the band comparison's tests in ``tests/test_measure.py``.
   * - H7
     - The quantizer could not be drawn in common centroid with the schematic's single fingers, and
       splitting them in the layout alone would have moved fingers into other model bins.
     - medium
     - The comparator's schematic lists every drawn finger in the bin of the device it replaced
       (inputs 2 x 7 um, ML 2 x 5 um, MN and MP 2 x 3 um), and the comparator is drawn with those
       fingers: the preamp pairs in common centroid with end dummies, the StrongARM mirror-symmetric
       with its pairs interdigitated, and the latch behind its own rings. The tap wires are short and
       kept off the clock rather than equal. On the fingered schematic the comp row went from 0.633
       to 0.674 ns at ss and the model at tt from 79.54 to 79.09 dB (``signoff sim`` of comp and
       model, 2026-12-23 01:21 to 02:17). The extraction needed lower
       preamp loads (about 21 kOhm, see the design notes, quantizer layout), and the comp row then
       gave 1.196 ns at ss (``signoff sim signoff/tumctsd.toml comp --corner tt,ss,ff``,
       2026-12-23 03:22), the drawn quantizer's decision 1.49 ns at ss after a full step (``.ci/run`` started
       2026-12-23 03:58), and the model's thresholds at tt within 0.25 mV of their taps
       (``signoff sim signoff/tumctsd.toml model --corner tt --samples 0``, 03:30).
     - comp and model rows on the extracted comparator and ladder, the quantizer's own row
       (quantizer_decision) with DRC and LVS in ``signoff/quantizer.toml``, and its layout fault, in
       ``.ci/run``.
   * - H8
     - int2's drawn wiring put 35 to 91 fF across C2, so its RC sat 5 to 8% high.
     - high
     - vss shields between switched nets, then C2 resized.
     - rc2_cal row in ``.ci/run``.
   * - H2
     - Data-weighted averaging alone trades DAC1's static unit mismatch for its dynamic mismatch.
       It lifts the worst model die (ff sample 3) from 75.9 to 78.6 dB but drops ss sample 5 from
       79.4 to 74.0 dB, because the units' edge delays spread over 17 ps at ss.
     - medium
     - Listed. A rotation mode only together with per-unit edge matching of the retiming flops and
       DAC1 drivers, shown in the model first.
     - Listed (review_h2).
   * - H3
     - Rotating ahead of the shared retiming flops rotates DAC2 and DOUT too, so DOUT stops being a
       thermometer code.
     - high
     - Listed. DAC2 follows DAC1 through the shared flops, and DOUT is either kept unrotated or
       defined by its count of ones, with the ports table following.
     - Listed (review_h3).
   * - H4
     - Under rotation, a rise-minus-fall skew common to every unit becomes second harmonic (75.3 dB
       at 5 ps of skew against 79.8 dB in thermometer order).
     - high
     - Listed. The common skew judged at about 1 ps and the spread of the fourteen edges about their
       mean at every corner and sample.
     - Listed (review_h4).
   * - H5
     - The rotation as standard cells on transistors would add about 960 transistors inside the
       loop, 30 to 50 minutes of the top bench.
     - high
     - Listed. The rotation as transmission-gate multiplexers on transistors and the pointer in
       SystemVerilog through d_cosim and the OpenROAD flow.
     - Listed (review_h5).
   * - H6
     - A pointer registered with the retimed code has no whole clock, and the mode input would
       switch the mapping asynchronously.
     - medium
     - Listed. The pointer registered on the rising edge from the retimed count, and the mode input
       through two synchronising flops.
     - Listed (review_h6).
