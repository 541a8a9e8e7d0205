.. written by benches/cal_sweep.tcl (make cal-sweep at commit 8fb5acc, 2026-12-25 21:20 UTC)

=========================  =============  =============  ===========  =============  =============  ============  ======
corner                     parked max mV  parked sigma   parked over  running max mV running sigma  running over  cycles
=========================  =============  =============  ===========  =============  =============  ============  ======
typ                                 3.93           1.23            0           3.86           1.25             0      63
ss_wcs_hot                          5.58           1.54            0          11.35           3.55             0      63
=========================  =============  =============  ===========  =============  =============  ============  ======

Spread drawn from 20 fixed-seed samples of the offsets bench, one sigma in mV:

- typ: OTA offset 0.377, comparator offset 0.577, mid-code output 0.712
- ss_wcs_hot: OTA offset 0.394, comparator offset 0.564, mid-code output 0.825
