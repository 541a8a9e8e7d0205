Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by reading and arithmetic. A second reading of the plan and the specification added two
cases. Each row gives the failing case, its severity, the fix or the reason for none, and the
test or run that covers it. Figures are from the schematic at typ unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - 1
     - A capacitor from rfn to ground is commutated into a resistor of about 1/(f_LO C) across inp
       and inn, which raises the OTA noise gain and lowers the channel pole.
     - fails nf_dsb, channel_pole
     - rfn has no capacitor; the feed is single-ended (kasrx_mixer).
     - rx prints r_bb_ohm and nf_dsb_db at every corner.
   * - 2
     - Baseband .noise and the TIA AC with the LO frozen see tens of kOhm at the TIA inputs
       instead of R_bb, so NF reads low and the pole high.
     - fails nf_dsb (false pass), model_agreement
     - R_bb is measured with the LO running, in place with the TIA connected, and the baseband
       .noise and the TIA AC are terminated by it. Measured in place it read 135 ohm at typ with the
       first TIA and 258 ohm with the present one, which has 10 pF at each input, against 287 ohm
       with ideal sources holding the TIA inputs (doc/failures.rst).
     - rx r_bb_ohm; tia pole_mhz and r_bb_ohm. The model and model_error_db are not built yet,
       and the comparison of the pole against a two-tone transient has not been run; both are in
       signoff/pending.
   * - 3
     - The gain budget counted 2 Rf for a balanced return that the single-ended feed lacks, and a
       40 mS LNA cannot be matched with a 0.7 nH source coil.
     - fails conversion_gain, s11
     - Ls is 1 nH and the matched Gm is about 1/(2 pi f Ls); the gain is G = (2/pi) Rf Gm H d.
     - s11 at every corner; rx gain_db at every corner; rx prints lna_gm_ms.
   * - 4
     - NF referred to the pin voltage assumes a perfect match, so a true 6.4 dB reads 4.8 dB at
       Zin = 26 ohm.
     - fails nf_dsb (false pass)
     - NF is referred to the source EMF through the pin-to-EMF ratio of the LNA's AC run.
     - tests/nf.test, known answer at Zin = 25 ohm; rx prints gain_db and gain_emf_db.
   * - 5
     - rsil and cap_cmim spread RfCf 2.4:1 against the 2:1 pole window, so a crossing of fast
       passives and -40 C misses channel_pole.
     - fails channel_pole at a crossing
     - Not handled in this first cut: the crossings are run with the corners.
     - tia bench at the crossings, not yet run; listed in signoff/pending.
   * - 6
     - With the PMOS input pair, a TIA whose inputs and outputs start near vdd has a second DC state
       with both stages off.
     - blocks the design (start-up)
     - The CMFB acts through fixed output sinks that pull the outputs down with the first stage
       off.
     - startup bench from a supply ramp, from every TIA node at vdd, and from the inputs and
       outputs alone at vdd, at every corner.
   * - 7
     - The steered DAC current returns through Rf and lifts the TIA inputs above the outputs, which
       costs the switches their overdrive at slow.
     - margin on conversion_gain, start-up
     - NMOS sinks at inp and inn return the steered total at every code.
     - levels bench (codes -32, -1, 0, +31) with the rows dac_return and switch_ron; dac bench
       prints dac_cm_shift_mv.
   * - 8
     - A plain SAR ends on the last code below the threshold, and the LSB grows with Rf, so the
       residual budget was 9.5 to 10.7 mV, not 6.3 mV.
     - margin on residual_offset
     - A half-LSB unit is on during the search, so it ends on the nearest code.
     - offset bench prints code and half_after; the cal-sweep across one LSB is not built yet
       (signoff/pending).
   * - 9
     - Coils at the minimum TopMetal2 width reach Q 4 to 8, and plate area alone overstates the
       self-resonance about twofold.
     - margin on conversion_gain, coil_srf
     - Lg and Ld are 5 um wide with 4.5 turns and Ls 8 um wide with 3.5 turns; plate, fringe and underpass
       capacitance are in the pi model.
     - coils bench prints each coil's width, trace-only Q, Q and self-resonance.
   * - 10
     - The rx transient needs 200,000 points or more, 15 to 25 min a corner, and a fault aimed at
       rx doubles the critical path.
     - margin on CI time
     - The rx CPU time at typ was measured and set as the bench's minutes; faults aim at short
       benches.
     - README, CPU time.
   * - A
     - The TIA phase margin was judged with the LO running only. With R_bb at the inputs the
       feedback divider adds phase lead that vanishes with the LO parked, which is the state of
       start-up and every calibration.
     - fails tia_phase_margin in a required state
     - The tia bench runs the loop analysis in both LO states and prints the lower margin as
       pm_deg. The parked state is the worse one.
     - tia bench: pm_running_deg, pm_parked_deg, pm_deg at every corner.
   * - B
     - No row checks the DAC's 3 mV LSB or its 96 mV range. A DAC with half its unit current
       still calibrates small offsets, so residual_offset passes while the range is halved, and
       the settling of the first magnitude step is not tested.
     - margin on residual_offset
     - Rows of the project's own on the LSB and both end codes on transistors, and one
       calibration on transistors with about 16 LSB of offset forced through resistors.
     - dac bench with rows dac_lsb, dac_range_low and dac_range_high; offset bench with
       force = 1 and the row offset_forced (12 mV).
