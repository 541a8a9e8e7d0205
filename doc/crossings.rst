Crossings of the ranges
=======================

The locked corners put slow transistors with worst-case passives at -40 C and fast transistors
with best-case passives at 85 C. The crossings put transistors against passives and the supply
against temperature, where the plan expects the receiver's worst cases (Design review, finding 20).
Each block's shortest bench ran at each crossing, on the schematic with the coil models, against
the limits of the sign-off configuration. The configuration is crossings/kasrx_crossings.toml,
kept out of CI.

============================  =========  ==========  =====  =========================
crossing                      process    passives    temp   supply
============================  =========  ==========  =====  =========================
ss_wcs_hot                    ss         wcs         85 C   1.08 V
ff_bcs_hot_low                ff         bcs         85 C   1.08 V
ss_bcs_cold                   ss         bcs         -40 C  1.08 V
ff_wcs_cold_high              ff         wcs         -40 C  1.32 V
============================  =========  ==========  =====  =========================

Run
---

``signoff run crossings/kasrx_crossings.toml``, started at 12:03 UTC on 2026-12-25 on the
working tree of commit 2950114 with the tia bench's first-stage loop report and common-mode kick
(committed with this record), about 10 minutes on 8 cores. Its verdict was SIGNOFF FAIL, on the
rows marked missed below; each is listed in signoff/pending under a key with no colon. Before this
run, the levels bench had no operating point at any crossing because of a stray wire-load
capacitor on a node with no DC path; it was mended (Design failures, Receiver and benches) and
the levels rows run in CI.

================================  ================  ==========  ==============  ============  ================  =======
row (bench)                       limit             ss_wcs_hot  ff_bcs_hot_low  ss_bcs_cold   ff_wcs_cold_high  status
================================  ================  ==========  ==============  ============  ================  =======
s11 (s11), dB                     at most -10       -13.44      -14.27          -16.12        -15.75            met
channel_pole (tia), MHz           1 to 2            **0.994**   1.589           **2.454**     1.564             missed
tia_phase_margin (tia), deg       at least 45       58.37       62.48           61.31         59.95             met
cmfb_phase_margin (tia), deg      at least 45       78.09       76.72           76.10         65.26             met
first_cm_phase_margin (tia), deg  at least 45       **none**    114.10          126.14        117.57            missed
startup (startup), us             at most 5         0.900       0.785           0.685         0.685             met
dac_lsb (dac), mV                 2.7 to 3.3        **4.356**   3.085           **1.947**     2.901             missed
dac_range_low (dac), mV           at least 86.4     139.34      98.70           **62.29**     92.81             missed
dac_range_high (dac), mV          at least 83.7     135.08      95.68           **60.39**     89.94             missed
dac_return (levels), mV           -20 to 20         -7.00       -5.37           3.14          -1.64             met
switch_ron (levels), ohm          at most 30        **33.32**   14.59           14.40         7.43              missed
comparator_offset, mV sigma       at most 1.5       0.647                                                       met
================================  ================  ==========  ==============  ============  ================  =======

The comparator's 20 fixed seeds ran at ss_wcs_hot only, the crossing with the highest common
mode.

Further figures of the tia bench at each crossing, in the same order: R_bb 289.8, 223.6, 215.1
and 331.4 ohm; input common mode 0.382, 0.299, 0.207 and 0.285 V; Ron of the tia bench's own
switch 40.8, 15.2, 14.6 and 7.5 ohm; the first-stage common-mode return ratio at 10 Hz -67.3,
+307.5, +112.0 and +105.8 (the same to four figures in the three LO states); a 5 uA common-mode
kick into both first-stage outputs for 200 ns stepped their common mode by 2.83, 2.63, 2.47 and
2.14 mV, with 0.27, 0.36, 0.26 and 0.28 % overshoot, and it returned to within 0.008 mV.

What the misses mean
--------------------

channel_pole
   The pole is set by Rf Cf, rsil against MIM, and R_bb. Slow rsil at 85 C with slow MIM gives
   0.994 MHz, fast rsil at -40 C 2.454 MHz, as the first review predicted (Design review, finding
   5). Holding the 2:1 window over these crossings needs a trimmed or tracking Rf Cf.

first_cm_phase_margin
   At ss_wcs_hot the return ratio of the first-stage common-mode loop, broken at the load gates,
   is negative at DC: the path from the output common mode through Rf, the input common mode and
   the tail's output conductance outweighs the first-stage node's own conductance. The open loop
   then has a right-half-plane pole and a phase margin is not defined, so the bench prints none
   and the row is unmeasured. The closed first stage still settles from the kick above without
   overshoot, so the circuit works there; the row's figure is not met.

dac_lsb, dac_range_low, dac_range_high
   The bench's reference current is held at 10 uA at every crossing (ibias_dac 10.09 and
   10.13 uA at ss_wcs_hot and ss_bcs_cold), so the LSB follows absolute rsil through Rf, 2.24:1
   from ss_wcs_hot to ss_bcs_cold. A reference current made from a voltage across rsil would make
   the LSB track Rf.

switch_ron
   ss_wcs_hot has the highest input common mode (0.382 V) at the lowest supply and slow
   transistors at 85 C, so the mixer switches have the least overdrive.

Channel pole from two tones
---------------------------

``signoff run crossings/kasrx_two_tone.toml`` (make two-tone), started at 12:01 UTC on
2026-12-25 on the same working tree, at typ on the schematic: two tones at 1 MHz and 3 MHz
offsets, LO running, gave baseband outputs of 67.66 and 36.19 mV, a ratio of 0.5348 and a
channel pole of 1.485 MHz (16 minutes). The tia bench at typ on the schematic
(``signoff sim signoff/kasrx.toml tia --corner typ --schematic --samples 0``, 12:27 UTC) gave
1.483 MHz from its AC run terminated by the R_bb measured in place (265.5 ohm). The two agree
within 0.2 %.
