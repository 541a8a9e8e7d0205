Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by reading and arithmetic. A second reading of the plan and the specification added two
cases. Each row gives the failing case, its severity, the fix or the reason for none, and the
test or run that covers it. Figures of rows 1 to 10 and A and B are from the schematic at typ
unless a corner is named; rows 11 to 20 name their netlist.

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
       first TIA and 258 ohm with the next one, which had 10 pF at each input, against 287 ohm
       with ideal sources holding the TIA inputs; the present TIA gives 265.5 ohm (tia bench at
       typ on the schematic) (Design failures, Receiver and benches).
     - rx r_bb_ohm; tia pole_mhz and r_bb_ohm. The two-tone transient with the LO running gave
       a pole of 1.485 MHz at typ on the schematic against the tia bench's 1.483 MHz
       (Crossings of the ranges). rx model_error_db, the model's gain against the transistors'
       with ZT and its pole from the R_bb-terminated TIA: 0.58, 0.48 and 0.68 dB at typ, slow and
       fast (CI run of aa2464a).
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
     - Not handled yet: the crossings run confirmed it, 2.454 MHz at ss, bcs, -40 C and 1.08 V
       and 0.994 MHz at ss, wcs, 85 C and 1.08 V; a trimmed or tracking Rf Cf is needed.
     - tia bench at the four crossings (Crossings of the ranges); the miss is listed in
       signoff/pending.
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

Review of the first cut
-----------------------

The first cut, with every block on transistors at the three locked corners, was then read as a
design review reads a design: netlists, benches and the logs of the sign-off run (40 offset
seeds, s11), and the revised plan was read for failures at limits, mode changes and budgets.
Work was by reading and arithmetic; each finding was checked against the kit's files or the
run's logs before the plan changed. The numbering goes on from the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - 11
     - With the LO parked the OTA offset reaches the output with a noise gain of one, so the
       pre-trim offsets were at most 1.6 mV and the final code was 0 in 38 of 40 seeds. With the
       LO running the same offset sees 1 + 2 Rf / R_bb, about 17, and stayed untrimmed.
     - operating offset uncorrected
     - Port lo_on and an rsil replica of R_bb with an NMOS switch across inp and inn while lo_on
       is low (kasrx_tia); the residual is read with the replica in place.
     - offset bench with the replica at every corner and 20 seeds at slow and fast (residual at
       most 3.31 mV over the 40 seeds, extracted core); rx prints running_offset_mv and
       r_replica_ohm beside r_bb_ohm (R_bb 259.9 ohm against a replica of 269.2 ohm at typ).
       The cal-sweep of the running residual is not built yet (signoff/pending).
   * - 12
     - The TIA held 80,300 um2 of MIM and the channel 83,600 um2, so I and Q would take 95 % of
       the kit's recommended MIM area for a chip.
     - impractical to integrate
     - Rf 3.2 kOhm, Cf about 28 pF a side, Miller capacitors 50 um square.
     - rules bench on the drawn TIA, row tia_mim_area: 57,320.72 um2 against 57,692 um2.
   * - 13
     - The LNA current was a 1:185 mirror of one 2.16 x 0.13 um device, about 10 % sigma, and no
       s11 run used mismatch.
     - margin on s11, nf_dsb
     - Reference of four of the main device's own unit fingers (about 20:1), its drain held like
       the main device's by a cascode replica and a common-gate loop (kasrx_lna).
     - row s11_mismatch, 20 fixed seeds at slow: -16.76 to -15.13 dB on the schematic (CI runs
       of f74b33e and 95319a2).
   * - 14
     - The first-stage common-mode resistors were 14.2 mm of rsil each, and the loop they closed
       had no stability figure.
     - impractical to draw; stability unshown
     - Split first-stage loads (diode-connected and cross-coupled halves), no resistor; the
       longest rsil is now the 1.42 mm replica.
     - tia bench prints the first-stage loop's return ratio and phase margin in each LO state,
       row first_cm_phase_margin, and a common-mode kick transient. At ss, wcs, 85 C and 1.08 V
       the return ratio is negative (Crossings of the ranges), listed in signoff/pending.
   * - 15
     - At Cf = 30 pF the channel still held 63,100 um2 of MIM, since the 10 pF input capacitors
       must stay.
     - budget does not close
     - As 12.
     - As 12.
   * - 16
     - The LSB follows rsil Rf against the current reference, so an LSB of exactly 3.0 mV at typ
       gives 2.61 mV at slow.
     - fails dac_lsb
     - LSB centred near 3.13 mV at typ (bias diode of 18 unit fingers).
     - dac bench at every corner, rows dac_lsb, dac_range_low and dac_range_high: LSB 3.23,
       2.84 and 3.25 mV at typ, slow and fast on the extracted core. At two crossings it misses
       (Crossings of the ranges, signoff/pending).
   * - 17
     - The replica tracks the running R_bb only to about 30 % over the corners, which leaves part
       of the operating offset untrimmed.
     - margin on the running residual
     - Tracking stated; rx prints r_replica_ohm beside r_bb_ohm.
     - rx at every corner. make cal-sweep on a clean clone of 8fb5acc: at ss, wcs, 85 C and
       1.08 V the replica read 405.9 ohm against an R_bb of 293.9 ohm, and over 200 draws the
       running residual reached 11.35 mV (sigma 3.55 mV) against 5.58 mV parked (sigma 1.54 mV);
       at typ 3.86 mV against 3.93 mV. The running search now trims that part as well: the sweep
       of c983d2d reads at most 5.21 mV at that condition after it (row 21).
   * - 18
     - Miller capacitors at a tenth would make the TIA oscillate in the R_bb transient, which
       ends in a crash, and a crash is no catch.
     - planted fault not a catch
     - The planted fault first drew the Miller capacitors at half their area; it now draws the
       Miller zero resistors R6 and R7 at a tenth of their length (30 um), in the schematic and
       the layout script.
     - Half the Miller area read 41.85 to 44.93 deg over typ, slow and fast (CI run of 95319a2),
       a catch by only 0.07 deg at the closest corner. Fault miller_zero_tenth on
       tia_phase_margin (signoff/kasrx.toml): 20.54 to 21.49 deg over typ, slow and fast against at least 45 deg (CI run of c983d2d); the running state keeps 69 deg or more,
       so the R_bb transient completes.
   * - 19
     - The source coil at half its inductance moves S11 only to about -10 dB, and the model takes
       its Gm from the faulted block.
     - planted fault not a reliable catch
     - The planted fault exchanges the gate and source coils; no fault aims at rx.
     - fault coil_swap on s11 (signoff/kasrx.toml); s11 read -4.89 to -4.60 dB over typ, slow and
       fast with it (CI run of 95319a2). With the same patch on a copy of commit b4777c3, the
       model bench of crossings/kasrx_cal_sweep.toml at typ (`signoff sim`, 21:10 UTC on
       2026-12-25) gave the model an LNA transconductance of 16.99 mS, against 62.30 mS without
       it from the same bench in the make cal-sweep run on a clean clone of 8fb5acc, 11.3 dB
       lower; the quad's share moved from 1.85 to 1.92.
   * - 20
     - The crossings planned with tt transistors were not passives against transistors, and no
       run had the LO running at ss, wcs, 85 C and 1.08 V.
     - unshown worst case
     - Crossings ss with wcs at 85 C and 1.08 V, ff with bcs at 85 C and 1.08 V, ss with bcs at
       -40 C and 1.08 V, ff with wcs at -40 C and 1.32 V.
     - make crossings, recorded in Crossings of the ranges.

Review of the signed-off design
-------------------------------

The design with every row of the specification met was read again as a design review reads it:
netlists, the drawn core and its extraction, the benches, and two short runs of the landed
schematics at typ (three copies of LNA, mixer and TIA with the LO running and one switch 2 nm
longer; an operating point of the TIA). The plan's next parts (calibration with the LO running,
the RC search, the simulation cost, the layout repairs) were read for failures in operation, at
limits and mode changes, and against the budgets, by reading and arithmetic. The numbering goes on
from the tables above. Rows whose fix belongs to the RC search and the TIA redrawn around it have
no covering run yet; their misses stay on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - covering test or run
   * - 21
     - rfp (behind Cc) and rfn float at DC, so each switch pair pumps charge between inp and inn
       once the LO runs. A 2 nm longer rfp switch moved the differential input current by
       1.53 uA (4.4 mV at the output), an rfn switch by 0.80 uA; with the kit's 2 nm length sigma
       per instance the four switches give about 7 mV sigma. Seed 1 moved -6.1 mV when the LO
       started.
     - the 12 mV residual holds only with the LO parked
     - Port lna_on mutes the LNA by its cascode gate, and a second search runs with the LO running
       and the LNA muted (calibration sequence in the README); the model's running state carries
       an LO-induced offset drawn per die.
     - rows running_residual and offset_running (CI run of c983d2d): with nominal devices the
       running offset read -0.0002, 0.015 and 0.012 mV at typ, slow and fast after the running
       search, and at typ seeds 1 and 2 moved -3.04 and +4.14 mV when the LO started and read
       0.32 and 1.62 mV after both searches with the LNA on (the second search moved each code by
       one LSB). make cal-sweep for c983d2d: lo_shift_mv over 20 seeds had a sigma of
       6.5 mV at typ and 6.3 mV at ss, wcs, 85 C, 1.08 V (largest 14.8 mV); the whole sequence on
       five seeds at each ended within 3.90 mV; over 200 model draws the running residual reached
       24.6 and 27.6 mV before the running search and 4.46 and 5.21 mV after it.
   * - 22
     - The outputs sit at 0.30 V with the second-stage gate at 0.49 V, so each output falls only
       about 0.15 V and the in-band 1 dB compression is near -45 dBm.
     - product gap, no gain control
     - Gain steps are later work, after the quadrature channel.
     - None yet; no compression record has been run.
   * - 23
     - Rf, the replica and the common-mode reference are rsil, so the crossings miss the pole
       (0.994 and 2.454 MHz), the DAC LSB and range, and the switch Ron (33.3 ohm).
     - crossing misses
     - The RC search on Rf, and wider switches or a common mode that tracks less; the DAC LSB
       follows absolute rsil and stays listed where it misses.
     - None yet: the RC search is the next part of the plan. The misses are on signoff/pending.
   * - 24
     - The quad is double-balanced in name only: the rfn switches carry no signal and take half
       the LO drive, and second-order rejection rests on one switch pair's matching.
     - LO power, IIP2
     - A differential feed of the quad is later work.
     - None yet.
   * - 25
     - The OTA first stage has a gain of about 41, so the OTA's DC gain is about 230 and the
       virtual ground about 42 ohm at 1 MHz against R_bb of 260 ohm.
     - margin on gain and blocker handling
     - First-stage gain of at least 100, with the TIA redrawn around the RC search.
     - None yet.
   * - 26
     - In the comparator the clock track ran 0.3 um beside inp along its whole length and not
       beside inn (3.68 fF to clkb on inp against 0.12 fF on inn).
     - static comparator offset that stays after calibration
     - Supply shields between the inputs, the latch outputs and the clock above the input pair;
       inp and inn over the same span; the clock riser outermost (layout/core.tcl).
     - pairs bench: inp 15.52 fF against inn 15.62 fF, 0.04 fF to clkb;
       comparator_systematic_offset 0.130, 0.112 and 0.116 mV at typ, slow and fast (signoff/core.toml, CI run of c983d2d).
   * - 27
     - Every ratio-setting pair of passives in the TIA is mirrored far apart: Rf halves 275 um,
       Cf 146 um, the input capacitors 146 um, the replica 199 um.
     - IIP2 and offset margin
     - Interleaved rsil rows with end dummies, Cf as a 4 x 2 checkerboard, input capacitors ABBA,
       drawn with the Rf segments of the RC search.
     - None yet.
   * - 28
     - Differential pairs differed in extracted capacitance by 21 % (comparator sn and rn),
       19.5 % (TIA s4p and s4n), 17 % (replica rp and rn) and 11 % (DAC inp and inn).
     - margin on offset and IIP2
     - Tracks moved off one half (vcn, lo_off, clkb), the DAC's outputs mirrored with a riser on
       each side and shields on both sides; no capacitor was added.
     - pairs bench, row pair_mismatch at most 5 %: 3.22 % worst (DAC inp and inn), from 28.56 % (comparator inp and inn) on the landed
       core; sn/rn 1.89 %, s4p/s4n 0.75 %, rp/rn 1.66 % (CI run of c983d2d). The neighbours are not
       all the same yet (pair_neighbour_ff 13.2 fF, signoff/pending).
   * - 29
     - The levels deck took the signed maximum of the common-mode lift over the codes, so a lift
       of -25 mV at one code passed dac_return.
     - false pass possible
     - The signed lift of largest magnitude, with each code's lift printed.
     - levels at every corner (-2.70, 1.63 and -6.14 mV in the CI run of c983d2d); tests/levels.test.
   * - 30
     - The start-up bench held only the common mode and the bias, so a TIA that starts latched
       apart passes.
     - false pass possible
     - settle_us covers the differential output too, an output pair left beyond code +31 fails,
       and a start with the halves held apart is added.
     - startup at every corner (0.77, 0.74 and 0.78 us in the CI run of c983d2d); tests/startup.test.
   * - 31
     - The NF estimate leaves out noise folded from the LO harmonics, and the results did not say
       so.
     - a figure that claims more than was run
     - Stated beside the figure.
     - README and datasheet.
   * - 32
     - The R_bb transient steps at 10 ps and costs 6.6 CPU-min per microsecond of running LO
       against 20.9 for rx, and a run with the 10 ps breakpoint train removed gave the same points.
       With 3.8 us more of running LO in rx and ten offset_running runs, CI would pass 116 min.
     - CPU time, time-out
     - The cost of the logic boundary was found (ngspice tightens the truncation tolerance where
       XSPICE bridges are present) and removed, the sequence transients integrate trapezoidally at
       reltol 3e-4 with steps from the truncation error, offset_running runs two seeds in CI and
       more in make cal-sweep, and each transient prints its points and CPU. The R_bb transient
       reads a 10 uA probe at 4 MHz by trapezoidal integration in 5 ps steps after 0.1 us of
       settling, within 0.6 % of gear at reltol 3e-5 at typ, slow and fast, and the offset deck
       takes steps of up to 10 ns with the LO parked. The SAR's boundary is one inverter a pin, with
       the buffers' output devices, as ngspice evaluates every transistor at every iteration.
     - rx at typ on the landed deck and circuit: 22.9 CPU-min per microsecond of running LO before
       and 7.2 after, with the gain 0.09 dB, the current 0.04 % and the running offset 0.07 mV
       from the landed run (CPU section of the README); the whole CI run of e00571c took 238.9
       CPU-min and 51.5 minutes with nothing else on the machine, against the budget of 200
       CPU-min, of which the rx and offset_running sequences took 172.7 and the nine R_bb
       transients 31.4 (signoff/pending).
   * - 33
     - With Rf trimmed the DAC step follows 1/Cf: the fast corner's LSB becomes 3.43 mV and fails
       dac_lsb.
     - fails dac_lsb
     - The DAC's reference diode gets legs switched in the Rf code's binary weights.
     - None yet: part of the RC search.
   * - 34
     - Three binary series segments step 25 % to 10 %, the search ends on one side, and the
       crossing moves 12.5 % per LSB of residual offset: the tuned pole lands from 1.36 to
       2.01 MHz at typ.
     - margin on channel_pole
     - Four bits, a half-step segment during the trials, a step from 24 codes to 8 codes.
     - None yet: part of the RC search.
   * - 35
     - Near the ends of the DAC range the step clamps, so from a parked code of +29 every trial
       reads too slow and from -26 too fast.
     - fails channel_pole for such a die
     - The step goes toward the centre by the sign of the trimmed code and shrinks where the range
       runs out.
     - None yet: part of the RC search.
   * - 36
     - The startup figure was read behind a 4.5 pF block at rfin, but the port table named 100 pF,
       behind which the LNA gate settles more slowly.
     - misstated figure
     - Datasheet and README name the 4.5 pF block.
     - startup bench
