Design failures
===============

Each entry gives what failed, the cause and the fix. The figures come from the benches named, on the
schematic, at the corner given.

Coils and LNA
-------------

Lg and Ld resonated at 8.3 to 9.2 GHz
   The substrate capacitance counted fringe on both edges of every turn. Inner turns shield each
   other's sides, so fringe is now counted on the outer and inner edges of the winding only. The
   coils bench then gave 11.2 GHz (Lg) and 11.8 GHz (Ld).

Self-resonance read 0.7 % low
   Straight-line interpolation of Im(Z11) is poor where it bends sharply at a parallel resonance.
   The L and Q routine interpolates Im(1/Z11) there instead, which brought the error on the known
   RLC to 0.004 %.

LNA current 3.3 mA instead of 2.5 mA
   A 1:250 mirror at L = 0.13 um with unequal drain voltages gave more current than the ratio.
   The ratio was set to 1:185 at typ. The current still follows the corner (2.05 mA at slow,
   3.04 mA at fast, s11 bench), because M0's drain sits about 0.1 V above the mirror diode's.

LNA current resting on one small mirror device
   The 1:185 mirror of the entry above was a single 2.16 x 0.13 um device, whose threshold
   mismatch moved the LNA current by about 10 % sigma. The reference is now four of the main
   device's own 5 um unit fingers (about 20:1), with a cascode replica and a common-gate loop
   holding its drain as the main device's is held. The s11 bench over 20 seeds at slow gave
   -16.76 to -15.13 dB in the CI run of f74b33e.

Coil self-resonance counted from the trace area only
   With 3 um gaps under a height of about 11 um above the substrate, the whole footprint of the
   winding acts as the plate. Counting it lowered the self-resonance of coil_lg from 11.24 GHz
   to 10.46 GHz (coils bench), still above the 10 GHz limit, so the coils were kept.

LNA noise factor referred to the wrong temperature
   The port resistor of the .noise run sits at the circuit temperature, while F is defined at
   290 K. The ratio of LNA to source noise is now scaled by T/290 K.

Cascode gate's AC ground too small for the mute
   The first mute drove the cascode gate from an inverter with a 160 x 2 um NMOS capacitor
   (about 2 pF) as its AC ground, where the gate had been tied to vdd. At typ the LNA's Gm fell
   from 62.30 to 62.08 mS and the quad's share from 1.852 to 1.827, 0.15 dB of gain, because the
   cascode's gate then moves with the drain signal through its gate capacitance. A 1 uF ideal
   capacitor on the gate gave back the old figures, which placed the loss. The capacitor is now
   1280 x 0.5 um (8.0 pF at 2.44 GHz, short channel for low series resistance) and the pull-up
   PMOS 40 um wide: Gm 62.19 mS and share 1.839, 0.07 dB below the gate tied to vdd (lna
   routine of the rx bench at typ on the schematic, run by hand).

Mixer and TIA
-------------

OTA gain of 31 in the first TIA cut
   With R_bb at the inputs the DC loop gain was 1.25 and the running transimpedance 45 % low.
   The cause was 20 kOhm first-stage common-mode resistors and short-channel devices. The fix was
   0.5 um devices, NMOS cascodes on the first-stage loads and 100 kOhm common-mode resistors.

Positive inner loop through the CMFB
   Driving the first-stage loads from the CMFB closed a loop through the tail source's output
   conductance, because the input common mode has no DC path but through Rf. Middlebrook's method
   read a loop gain of -48 at DC. A local resistive common mode at the first stage replaced it.

CMFB phase margin 21 to 30 deg
   The cascoded loads made the first-stage common-mode loop slow. 200 fF across each
   common-mode resistor brought the margin to 119 to 135 deg (tia bench, all corners).

Mixer switch Ron 33 ohm at slow
   80 um switches were too narrow at 1.08 V and -40 C. They were widened to 100 um (levels bench
   at slow: 16.8 ohm with the TIA common mode there).

Bias mirrors 11 % high
   Plain mirrors read 11 % high at 0.65 V on their outputs. Resistor-biased cascodes brought them
   within 0.5 %.

Start from every node at vdd tested nothing
   With the first-stage outputs at vdd the second stage turns fully on, so that start always
   recovered. A start with only the TIA inputs and outputs at vdd holds both stages off, and the
   startup bench now runs it too (0.27 us to settle at typ).

False unity-gain bandwidth of 151 MHz
   The closed-loop output-to-input ratio was dominated by signal passing straight through Cf. The
   bandwidth is now read from the forward gain of the voltage-injection run.

NF of 8.7 to 12 dB in the first cut
   The OTA's first stage dominated the baseband noise at 1 MHz: the NMOS loads (flicker most of
   it) and the PMOS input pair, each about 95 nV/rtHz at the output, with a noise gain of about 30
   against R_bb. The tail was raised from 200 uA to 600 uA, the input pair widened from 160 um to
   480 um, the loads made 33u/1u so that their gm is low against the pair's and their flicker
   small, and the Miller capacitors scaled with the pair's gm. Together with the input
   capacitance below, the rx bench at typ then gave 4.27 dB.

Noise rework moved the TIA output common mode
   Lengthening the first-stage loads to 1 um without resizing their width dropped the first-stage
   common mode to 0.44 V. The loads' gate also biases the second stage, so its current rose and
   the output common mode reached 0.359 V. The load width is now chosen for the second stage's
   gate voltage.

Input capacitance for R_bb
   Without a capacitance at the TIA inputs the LO harmonics there halve the mixer's resistance.
   10 pF of cap_cmim from each input to vss raised R_bb measured in place from 135 ohm to about
   258 ohm at typ, at a cost of about 1.6 dB of gain. A smaller Cc would win the gain back but
   lowered R_bb to 179 ohm and made the NF worse, so Cc stays at 2 pF.

DAC LSB at slow 2.699 mV against at least 2.7 mV
   The LSB follows rsil Rf, which is low at -40 C and wcs, while the unit current follows iref.
   Rf was raised from 287 um to 294 um of rsil (about 2.05 kOhm), which centres the LSB between
   slow (2.76 mV) and fast (3.21 mV) in the dac bench.

First-stage common-mode resistors 14.2 mm long
   The 100 kOhm resistors of the entry above were 14.2 mm of 0.5 um rsil each, about
   10,000 um2 each when folded. The first-stage loads are now split in halves: diode-connected
   cascoded halves hold the common mode with their gm, and cross-coupled halves cancel their
   differential conductance, so no resistor is needed.

Inner common-mode loop regenerative again with the cross-coupled loads
   Without the resistors the first-stage node keeps only the tiny conductance of cascoded
   devices, and the path from the output common mode through Rf, the input common mode and the
   tail's output conductance outweighed it: the return ratio at the load gates read negative at
   DC. A 2 um tail (lower output conductance) and a wider CMFB pair (more loop gain holding the
   output common mode) made it positive at the locked corners. At ss, wcs, 85 C and 1.08 V it is
   still negative, -67 at 10 Hz in the crossings run, though the closed first stage settles
   without overshoot; see Crossings of the ranges.

MIM area of one channel 83,600 um2
   Rf went to 3.2 kOhm of rsil and Cf to about 28 pF a side, and the Miller capacitors from
   about 70 to 50 um square, which brought the drawn TIA to 57,321 um2 of MIM (rules bench).

DAC LSB off target after the Rf change
   The OTA's DC loop gain of about 9 with R_bb at the inputs makes the LSB fall short of
   Rf times the unit current. The bias diode went from 13 to 18 unit-sized fingers, which gave
   3.17 mV at typ in the dac bench.

Comparator, DAC and SAR
-----------------------

Decision memory in the comparator
   A NOR SR latch loaded its two sides differently depending on its own state, which gave
   -0.48 mV of offset that depended on the previous decision. Inverters now buffer both sides into
   a NAND latch, and the offset without mismatch is 0.02 mV.

Comparator offset sigma 3.1 mV
   A short, wide tail ran the input pair at high overdrive with little gain, so latch and reset
   mismatch passed through. A 1u/1u tail, a 32u/1u input pair and larger latch devices brought
   the sigma to 0.66 mV at typ (comparator bench, 20 seeds).

DAC LSB 3.17 mV
   The bias diode's fingers did not match the 0.75 um units. It is now 13 unit-sized fingers, and
   the dac bench gives 3.04 mV at typ.

Comparator stuck between states at fast
   One mismatch sample started with the latch half-way and stopped on 'timestep too small'. An
   initial condition now sets the latch low in the comparator bench.

Receiver and benches
--------------------

R_bb read twice its value with ideal sources at the TIA inputs
   With ideal voltage sources holding inp and inn, the running mixer presented 287 ohm at typ.
   With the first TIA in place it presented 135 ohm, because the mixer's resistance depends on what
   the TIA inputs present at the LO harmonics. R_bb is now measured in place, with 0 V sources between
   mixer and TIA reading the mixer's share of a probe current.

Calibration phase of the rx run took minutes
   The RF tone ran through calibration and held the time step near 20 ps. The tone now starts
   with the LO, and the parked phase takes about a minute at typ.

Levels bench without an operating point
   A wire-load capacitor was left on the LNA gate net after that net moved into kasrx_front, so
   the bench's node had no DC path and every op failed at the crossings. The stray line was
   removed.

Receiver transient ten times slower on the extracted core
   Magic writes every gate finger of the drawn cells as a transistor of its own, 558 instances
   in the extracted kasrx_tia against 54 in its schematic. The rx transient at typ then advanced
   about 0.1 ns of simulated time a second with the LO running, which would have taken over three
   hours against the bench's 80 minutes. layout/fingers.py merges the fingers of each device
   (same model, length, finger width and nets) into one instance with ng fingers and summed
   widths, areas and perimeters, as the schematic has them, and signoff/kasrx.toml simulates that
   netlist; every capacitor of the extraction is kept. The rx transient at typ then took 53
   minutes, still twice the schematic's, and the slow corner came within minutes of the bench's
   time-out in CI. Profiling 60 ns of the R_bb transient showed the same number of time points
   as the schematic but twelve times its matrix factoring time (18.0 s against 1.4 s, 949
   equations against 574), from the coupling capacitors. The rx and R_bb transients now use
   ngspice's KLU solver, which ran the same 60 ns in 36.6 s against 60.6 s, with the input
   voltages within 9 uV of the default solver's. With KLU the operating point of some runs
   first warns of a singular matrix and then completes by gmin stepping; the benches' log check
   had taken every such line for a failure, so the rx and tia benches failed at typ in CI. The
   check now passes such a warning only inside an operating-point search that ngspice reports
   as recovered. ngspice writes that search on its error stream, which the benches keep in a
   file of its own (NAME.err beside NAME.log) so that its order is not mixed with the buffered
   output; after the warning only further singular-matrix warnings and the search's own steps
   may come before a line saying that gmin stepping, source stepping or the transient op
   completed (tests/ngspice.test). A first version had passed any such line anywhere later in
   the log, so a warning could have been taken as recovered by a later, separate search.

Comparison in the offset deck read as a file name
   ngspice's control language takes '>' as output redirection, so a code decoded with '>' wrote a
   file and failed. The deck uses 'gt'.

Logic boundary halved the receiver's time step
   With the SAR in d_cosim the rx transient took 404 accepted points per ns of running LO at typ,
   against 220 with the SAR replaced by fixed codes. Taking the blocks out one at a time located
   the cost in the adc_bridge alone, idle and with its clock stopped: its presence doubled the
   points evenly over the whole run, not near the clock edges. ngspice reduces the truncation
   tolerance trtol from 7 to 1 once XSPICE event-driven devices are in a circuit, so every step
   was cut about twofold. The sequence decks set xtrtol=7, which restores the tolerance of the
   same circuit without the logic; the points then equal those of the fixed-code run.

Gain lost to gear's damping at a looser tolerance
   With xtrtol=7 and gear integration the landed receiver's gain at typ fell from 44.25 dB to
   44.09 dB at reltol 1e-4, to 43.86 dB at 3e-4 and to 43.45 dB at 1e-3, while the current and
   the running offset held. Gear damps a resonance a little at every step, and the LNA's coils
   carry a Q near 10 at 2.44 GHz. Trapezoidal integration has no such damping: 44.16 dB at 3e-4
   and 44.23 dB at 1e-3. At 1e-3 its running offset moved 0.22 mV, so the sequence decks use
   trapezoidal integration at reltol 3e-4 (CPU section of the README).

R_bb moved with the integration settings
   The R_bb transient reads the mixer's share of a 2 uA differential probe at 2 MHz with the LO
   running. On the landed circuit at typ, trapezoidal integration at reltol 3e-4 with steps from
   the truncation error read 264.2 ohm against 259.9 ohm with 10 ps steps by gear. On the circuit
   with the LNA mute and the repaired core it read 231.3 ohm, 254.3 ohm at reltol 1e-4, and the
   10 ps gear run 281.4 ohm. A figure that moves 10 % with the integrator is not settled. The
   2 uA probe moved the inputs apart by only 0.10 mV, and at the same 10 ps gear settings a
   10 uA probe (0.58 mV) read 269.0 ohm. With the 10 uA probe, gear at reltol 3e-5 in 5 ps steps read 261.5 ohm and trapezoidal
   integration at reltol 1e-4 in 5 ps steps 260.7 ohm, so the transient now uses the latter with
   the probe at 4 MHz, which read the same (CPU section of the README). Run later at slow and fast
   too, gear at reltol 3e-5 read within 0.6 % of the kept setting at every corner.

Receiver transients dear in every transistor
   After the step-control work the whole CI run took 285.2 CPU-min against its budget of 200.
   Profiling 0.15 us of running LO in the offset_running deck at typ with perf gave 59 % of the
   time in the PSP model's evaluation and 15 % in the maths library that it calls; the resistors'
   r3_cmc model took 2 %. ngspice's OSDI load routine evaluates every device at every Newton
   iteration, with no bypass for a device whose terminals have not moved (read in one version of
   ngspice's source, not necessarily that of ngspice 45), so a transistor costs
   the same whether it switches or not, and 52 of the receiver's 183 transistors were the SAR's
   13 boundary buffers. The boundary is now one sg13g2_inv_1 at each pin, which has the output
   devices of the buffer and of the dfrbp_1 flip-flop's Q, and the co-simulated logic takes and
   gives the complements (cells/kasrx_sar_pins.sv). A short run took 20 % less CPU; by hand at typ
   the rx sequence read the same gain (44.123 dB) and LO shift with 0.037 mV more running offset,
   and offset_running read the same LO shifts and residuals of 0.237 and 1.615 mV against 0.32
   and 1.62 mV. R_bb, read after 0.1 us of settling instead of 0.25 us, moved by less than 0.1 ohm
   at each corner in 30 % fewer points. The CI run of e00571c took 238.9 CPU-min, still 39 over
   the budget (signoff/pending).

LO shift moved with the charge tolerance
   Raising ngspice's chgtol from 1e-14 C to 1e-13 C took a fifth of the points out of a short run,
   but moved the gain at typ by -0.13 dB and the LO shift of seeds 1 and 2 from -3.04 and 4.14 mV
   to -4.89 and 2.49 mV, and seed 1 then ended offset_running at 7.95 mV against 6 mV. ngspice
   judges the truncation error of a charge against reltol times the larger of the charge and
   chgtol, so the raise loosened the step for every charge under 1e-13 C. The setting was not
   kept. The tighter direction moves the shift too: chgtol 1e-15 C gave -3.33 and 3.89 mV and
   reltol 1e-4 gave -3.40 and 4.36 mV, so at the kept setting a seed's LO shift is settled to
   about 0.4 mV, a tenth of its size (signoff/pending). The residuals are read after the running
   search, which trims the shift that the run simulates.

Window past the end of the written data
   The first whole runs of offset_running and rx stopped their transients at the end of their
   last window, computed in floating point as 8.500000000000002 us, while wrdata wrote the last
   time as 8.5000000000e-06, so the window lay past the data and both benches failed after their
   transients. The sequence now runs 2 ns past its last window.

Datasheet without a source for the new benches
   The CI run of c983d2d ended SIGNOFF PASS on both configurations but failed in make datasheet,
   which names the netlist of every bench it tabulates and had no entry for offset_running and
   pairs. Both were added; the baseband plot reads the sequence's waveform.

Common-mode lift read as a signed maximum
   The levels deck took the largest signed common-mode lift over the codes, so a negative lift at
   one code was hidden and an all-negative set printed its smallest magnitude (-2.692 mV at typ
   where -2.704 mV is the largest). The deck now keeps the signed lift of largest magnitude and
   prints each code's lift.

Start-up bench blind to the differential output
   Settling was judged on the common mode and the bias nodes only, so a TIA that started
   latched apart would have passed. The deck now also settles outp - outn, fails a pair left
   more than 93 mV apart (beyond code +31), and adds a start with the halves held apart, since
   the ramp and vdd starts are symmetric and leave no difference to see.

Planted Miller fault caught by 0.07 deg
   Miller capacitors at half their area gave 41.85 to 44.93 deg against the 45 deg limit. The
   planted fault now draws the Miller zero resistors at a tenth of their length, a slip in the
   resistor's length field, which gave 20.54 to 21.48 deg over typ, slow and fast while the
   running state kept 69 deg or more, so the R_bb transient completes (signoff sim of the tia
   bench on a patched copy).

Model and logic
---------------

Model trimming away from zero
   The first run of the real-number model ended its search at code 31 with -93 mV at the output.
   Its default DAC steps were negative, but the SAR clears a bit when the comparator reads bbp
   above bbn, so a set bit must raise bbp - bbn. The transistor runs give positive bit steps and
   a negative half unit (3.25 mV and -1.62 mV at typ), and the model's defaults now carry those
   signs. The rx bench passes the measured values.

SAR bench asking for the nearest code at every offset
   In its first run the SAR bench failed one of 64 cases: an offset 0.06 LSB from a code
   boundary ended one code off (78.98 mV, code -25 against -24). The trial after an 8 LSB step is
   strobed 450 ns later with 0.35 mV still to settle at the model's 1.46 MHz pole, so the
   decision went the wrong way. The logic did what its comparator told it. The bench now works
   out from the model's pole and the held code how far from a boundary a decision can go wrong,
   accepts the code across the boundary there and counts such cases as tolerated, and still
   requires the nearest code everywhere else. Cases 0.3 LSB from a boundary start from the mid
   code, so they stay outside that reach and must land exactly. The cases off the nearest code (2 of 118) stay
   in and are printed as listed misses by the sar bench.

Reset test reading every output unknown
   The first reset test held rst_n low from time zero. An initialised low level gives the
   asynchronous reset no falling edge, so the outputs stayed unknown until the first clock edge
   and all nine counted. The test's main copy now lets reset fall from unknown at 1 ns, as it does
   at power-up. A second copy keeps reset low from time zero; its nine unknown bits at 1 ns are
   printed as unknown_outputs_reset_from_zero and as a listed miss. A simulation above kasrx must
   therefore give rst_n a falling edge.

Calibration sweep drew with seed 20
   A first cut of the seed table reused the draw seed's variable as its loop variable, so the
   200 draws ran from the last sample's number. The loop variable was renamed and the parked
   figures again equal the recorded run's.

Listed misses of the sar bench read its own count
   The pattern for tolerated cases also matched the line 'tolerated = 1', which the
   search_once fault printed as a listed miss. The pattern now needs 'case' or 'sequence'.

LO-induced spread paired across decks
   The first cut of make cal-sweep subtracted, seed by seed, the OTA offset of the offsets bench
   times the noise-gain change from the LO shift of offset_running. ngspice draws the kit's
   mismatch in the order it expands instances, so two decks with different contents give one
   seed different devices, and the pairs were of different dies. The sweep now subtracts the
   OTA's part from the LO shift's spread in variance, which needs no pairing.

Drawn core
----------

Comparator offset rose when sn and rn were balanced
   With the clock shielded out of the input channel, the systematic offset of the extracted
   comparator rose from 0.055 mV to 0.43 to 0.55 mV, over the 0.5 mV row at slow and fast. The
   landed clkb coupling of 10 fF on sn had hidden an imbalance at xp and xn: the inn devices'
   drain stripes lay beside the tail device (6.04 fF to tail on xp against 5.24 fF on xn), and the
   net crossing the axis nearer the centre carried 1.6 um more Metal2. About 0.3 fF at xp moved
   the offset by 0.4 mV. The input pair now has its sources on the outer stripes, the tail track
   lies below the shields, and both crossing nets run to the same point; core_comparator then
   gave 0.11 to 0.13 mV.

LU.a in the comparator
   Three shield levels put the latch's P+ 20.65 um from the top substrate tie. One shield level
   was dropped and the tie placed 0.3 um lower.

Metal2 notches
   A via pad 0.145 um from a source pad on one vdd track in the comparator, and the replica's axis
   crossing beside the switch's 0.51 um stripes in the TIA, broke M2.b. That riser has no via
   there now, and rn steps to rp's level past the switch instead of crossing at the axis.
