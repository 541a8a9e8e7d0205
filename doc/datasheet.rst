.. written by doc/datasheet.py from doc/datasheet.in and the run named below

kasrx datasheet
===============

kasrx is the in-phase channel of a 2.4 GHz zero-IF receive front end on IHP SG13G2. An
inductively degenerated cascode LNA with hexagonal spiral gate, source and load coils drives a
passive switching quad through a coupling capacitor. The quad commutates the LNA current into the
virtual ground of a fully differential two-stage Miller TIA, whose outputs are the baseband
outputs. A 6-bit SAR search, a StrongARM comparator and a signed current DAC at the TIA inputs
trim the output offset at start-up, first with the LO parked and then with the LO running and
the LNA muted.

The figures below are from the signoff run of signoff/kasrx.toml on commit e00571c, finished
2026-12-26 14:38 UTC, whose verdict was PASS. No row judged by signoff is on the pending list.

Ports
-----

=========  =========  ===========================================================================
port       direction  function
=========  =========  ===========================================================================
rfin       in         antenna pin, 50 ohm; carries the LNA gate bias through the gate coil, so
                      it must be DC-blocked outside the channel (the receiver benches use
                      100 pF; the start-up bench uses 4.5 pF)
lop, lon   in         LO, complementary square waves at 50 % duty, 0 V to vdd, each through
                      50 ohm; both low parks the LO
lo_on      in         high while the LO runs; low connects the R_bb replica across the TIA inputs
lna_on     in         high while the LNA amplifies; low turns its cascode off for the running
                      search
iref       in         10 uA reference current into the bias block
clk        in         20 MHz calibration clock
rst_n      in         asynchronous reset of the calibration logic, active low
cal_en     in         a rising edge starts a calibration
cal_done   out        high once the trim code is final, held until the next cal_en or reset
bbp, bbn   out        differential baseband output, about 0.3 V common mode, 2 pF load each
vdd, vss   supply     1.08 V to 1.32 V
=========  =========  ===========================================================================

Operating conditions
--------------------

=====================  =========================================================================
condition              range
=====================  =========================================================================
supply                 1.08 V to 1.32 V
temperature            -40 C to 85 C
LO                     2.440 GHz, 30 ps edges, parked (both low) during the parked search
input                  2.441 GHz at -50 dBm available from 50 ohm in the gain figures
baseband load          2 pF on each output
=====================  =========================================================================

The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, worst-case passives and HBT)
and fast (ff, 1.32 V, 85 C, best-case passives and HBT). The residual offset is held at slow and
fast process, 1.08 V and 85 C.

Calibration
-----------

The calibration runs twice. cal_en is first raised with the LO parked, lo_on low and lna_on low,
so the R_bb replica gives the parked TIA about the noise gain that it will have with the LO
running. After a two-flop synchroniser the SAR starts from the mid code with a half-LSB unit on,
allows nine clock cycles for the TIA to settle after each trial code and strobes the comparator
on the tenth; cal_done rises 63 cycles after cal_en. The LO is then started and lo_on raised.
0.5 us later cal_en is lowered and raised again, and the same search trims the offset that the
receiver has with the LO running, with lna_on still low. lna_on then rises and the code is held.

The running search is there because rfp (behind the coupling capacitor) and rfn float at DC, so
each switch pair pumps charge between inp and inn once the LO runs. A length mismatch of the
switches turns that into an output offset that only the running LO shows (lo_shift_mv, the
output's change at the LO start). With the LNA muted by its cascode gate, the LO leakage at
lna_out still sees the load coil and the drain capacitance, so self-mixing through lna_out is
trimmed as well. Leakage that leaves through the antenna pin and returns through the LNA is not
present while the LNA is muted, and stays in the output; so does the part of the offset that
changes when the LNA's current starts.

A repeated calibration starts from the held code, and its first trial follows the jump to the
mid code. With nine cycles of settling a decision can then go the wrong way where the offset lies
within (h + 16) exp(-450 ns / tau) LSB of a code boundary, h being the held code's magnitude and
tau the channel pole's time constant, so the final code may be one step from the nearest.

Results
-------

======================  ===============================  ===========================  ====================  ==================  ======  =======================
row                     limit                            typ                          slow                  fast                unit    source
======================  ===============================  ===========================  ====================  ==================  ======  =======================
gain_typical            at least 28 dB                   44.12                                                                  dB      extracted
conversion_gain         at least 28 dB                   44.12                        42.01                 45.00               dB      extracted
s11                     at most -10 dB                   -15.13                       -15.70                -15.06              dB      extracted
nf_dsb                  at most 7 dB                     4.34                         3.97                  4.81                dB      extracted
residual_offset         at most 12 mV                                                 3.18 (worst of 20)    2.29 (worst of 20)  mV      extracted
cal_cycles              at most 64 cycles                63                           63                    63                  cycles  extracted
supply_current          at most 11 mA                    4.49                                                                   mA      extracted
coil_srf                at least 10 GHz                  10.46                        10.46                 10.46               GHz     schematic
channel_pole            at least 1 MHz, at most 2 MHz    1.46                         1.52                  1.55                MHz     extracted
tia_phase_margin        at least 45 deg                  58.54                        59.98                 59.21               deg     extracted
cmfb_phase_margin       at least 45 deg                  57.01                        60.36                 55.96               deg     extracted
startup                 at most 5 us                     0.77                         0.735                 0.775               us      extracted
model_agreement         at most 1 dB                     0.635                        0.512                 0.705               dB      model against extracted
logic_bench             at most 0                        0                                                                      count   model
logic_reset             at most 0                        0                                                                      count   model
logic_setup_slack       at least 0 ns                    38.58                                                                  ns      routed logic
logic_hold_slack        at least 0 ns                    0.0962                                                                 ns      routed logic
logic_route_violations  at most 0                        0                                                                      count   routed logic
dac_lsb                 at least 2.7 mV, at most 3.3 mV  3.23                         2.84                  3.25                mV      extracted
dac_range_low           at least 86.4 mV                 103.4                        90.88                 103.8               mV      extracted
dac_range_high          at least 83.7 mV                 100.2                        88.09                 100.6               mV      extracted
dac_return              at least -20 mV, at most 20 mV   -2.70                        1.63                  -6.14               mV      extracted
switch_ron              at most 30 ohm                   11.78                        19.92                 9.23                ohm     extracted
comparator_offset       at most 1.5 mV                   0.654 (sigma of 20 samples)                                            mV      extracted
offset_forced           at most 12 mV                    1.38                         1.10                  1.67                mV      extracted
running_residual        at least -6 mV, at most 6 mV     0.0365                       0.00924               -0.00274            mV      extracted
offset_running          at most 6 mV                     1.62 (worst of 2)                                                      mV      extracted
first_cm_phase_margin   at least 45 deg                  107.3                        120.0                 109.2               deg     extracted
tia_mim_area            at most 57692 um2                57,321                       57,321                57,321              um2     layout
lub_violations          at most 0                        0                            0                     0                   count   layout
wide_space_violations   at most 0                        0                            0                     0                   count   layout
pair_mismatch           at most 5 %                      3.22                         3.22                  3.22                %       layout
s11_mismatch            at most -10 dB                                                -15.18 (worst of 20)                      dB      extracted
======================  ===============================  ===========================  ====================  ==================  ======  =======================

The startup row was measured with a 4.5 pF DC block at rfin. Behind a 100 pF block the LNA
gate charges through its 5.5 kOhm feed and settles more slowly.

The nf_dsb row is an estimate. ngspice has no periodic noise analysis, so the LNA's .noise at
2.44 GHz and the baseband .noise at 1 MHz, with the TIA inputs terminated by the measured R_bb,
are combined through the measured conversion gain and referred to the source EMF. Noise that the
switching quad folds to baseband from around the LO harmonics (3, 5, 7 and more times 2.440 GHz)
is not in the estimate.

Real-number model
-----------------

rtl/kasrx_model.sv models the channel at baseband. The down-converted differential current is
(2/pi) Gm d times the pin voltage, with Gm the LNA transconductance from pin voltage to lna_out
current with lna_out shorted and d the share of that current that reaches the quad with the LO
held. The TIA turns it into output voltage with the transimpedance ZT and one pole, both measured
with the inputs terminated by R_bb. The OTA offset sees a noise gain of 1 with the LO parked and
no replica, 1 + 2 Rf / R_replica with the replica and 1 + 2 Rf / R_bb with the LO running. The DAC
adds the measured output step of each bit and of the half unit, and the comparator decides against
its measured offset. The rx bench measures every parameter on the blocks at its own corner and
seed, runs the model around rtl/sar.sv in Icarus on the same timeline and compares its gain with
the transistors'.

=========================================  ======  =======  ========  ====
figure                                     typ     slow     fast      unit
=========================================  ======  =======  ========  ====
transistor conversion gain                 44.12   42.01    45.00     dB
model conversion gain                      44.76   42.52    45.70     dB
model minus transistors, magnitude         0.635   0.512    0.705     dB
LNA transconductance Gm                    62.19   62.26    62.00     mS
quad current share d                       1.84    1.56     2.07
transimpedance ZT at dc                    2,875   2,586    2,797     ohm
channel pole                               1.46    1.52     1.55      MHz
noise gain, parked                         1.00    1.00     1.00
noise gain, parked with the replica        24.69   22.76    25.07
noise gain, LO running                     25.47   22.39    29.14
DAC LSB (bit 5 over 32)                    3.23    2.84     3.24      mV
half-LSB unit                              -1.62   -1.43    -1.63     mV
comparator offset                          -0.136  -0.118   -0.121    mV
running offset, model                      -0.186  -0.131   -0.149    mV
running offset, transistors                0.0365  0.00924  -0.00274  mV
output shift at the LO start, transistors  -0.151  -0.237   -0.363    mV
=========================================  ======  =======  ========  ====

The model reads 0.5 to 0.7 dB above the transistors. d is taken with one switch pair held on,
where the quad presents the TIA's input capacitance at 2.44 GHz; with the LO running it presents
the commutated baseband impedance instead and switches through finite LO edges, which the ideal
(2/pi) does not count.

Calibration sweep
-----------------

`make cal-sweep` draws 200 dies through the model at typ and at ss, wcs, 85 C and 1.08 V. The
nominal parameters come from the block runs at each corner, the spread of the OTA offset, the
mid-code output, the comparator offset and each DAC step from 20 fixed-seed transistor samples,
and the mid-code offset is swept across one LSB over the draws. The LO-induced offset is drawn
per die with the spread of lo_shift_mv over 20 fixed seeds of offset_running's short run (the
parked search, then 0.5 us of running LO), less in variance the part that the OTA offset gives
through the change of noise gain, which the model already has. Each draw runs the whole sequence
and is read after the parked search, 0.5 us after the LO starts with the LNA muted, and with the
LNA on after the running search. A draw is over the limit where its residual exceeds the
specification's 12 mV. Five of the 20 seeds also ran the whole sequence on transistors, and
their residuals are given seed by seed.

.. written by benches/cal_sweep.tcl (make cal-sweep at commit c983d2d, 2026-12-26 06:53 UTC)

==========  ============================  ==========  ==========  ==========  ======
corner      residual                      max mV      sigma mV    over limit  cycles
==========  ============================  ==========  ==========  ==========  ======
typ         parked                              3.80        1.25           0      63
typ         running, before its search         24.64        6.40          14        
typ         running, after its search           4.46        1.28           0      63
ss_wcs_hot  parked                              5.43        1.55           0      63
ss_wcs_hot  running, before its search         27.59        6.29           8        
ss_wcs_hot  running, after its search           5.21        1.62           0      63
==========  ============================  ==========  ==========  ==========  ======

The limit is the specification's 12 mV. Cycles are the most from cal_en to cal_done of each search.

Spread drawn from 20 fixed-seed samples of the offsets bench, and of offset_running's short run for the
LO-induced offset, one sigma in mV:

- typ: OTA offset 0.378, comparator offset 0.654, mid-code output 0.461, LO-induced offset 6.456 (the LO shift's 6.468 less the noise-gain part's 0.387 in variance, mean shift -0.351, not drawn)
- ss_wcs_hot: OTA offset 0.394, comparator offset 0.626, mid-code output 0.532, LO-induced offset 5.482 (the LO shift's 6.317 less the noise-gain part's 3.137 in variance, mean shift -1.701, not drawn)

Seed by seed on transistors, the output shift when the LO starts from the short run, and for the
seeds that ran the whole sequence its own shift and the residual read with the LO running and the
LNA on, in mV:

==========  ====  ========  ===================  ========
corner      seed  LO shift  whole run, LO shift  residual
==========  ====  ========  ===================  ========
typ            1     -3.04                -3.04      0.32
typ            2      4.14                 4.14      1.62
typ            3      8.75                 8.75      2.67
typ            4    -10.91               -10.91      3.90
typ            5      2.26                 2.26      1.03
typ            6      1.07                               
typ            7      1.08                               
typ            8     -0.33                               
typ            9      6.22                               
typ           10     -9.37                               
typ           11     -2.75                               
typ           12     -9.49                               
typ           13     14.82                               
typ           14     -0.54                               
typ           15      1.09                               
typ           16     -1.06                               
typ           17    -10.21                               
typ           18     -0.40                               
typ           19      3.63                               
typ           20     -2.00                               
ss_wcs_hot     1     -1.21                -1.21      0.04
ss_wcs_hot     2      6.32                 6.32      2.55
ss_wcs_hot     3     12.16                12.16      1.11
ss_wcs_hot     4    -10.93               -10.93      3.67
ss_wcs_hot     5     -4.58                -4.58      0.20
ss_wcs_hot     6     -3.91                               
ss_wcs_hot     7     -2.46                               
ss_wcs_hot     8     -0.46                               
ss_wcs_hot     9      2.00                               
ss_wcs_hot    10     -8.55                               
ss_wcs_hot    11     -5.09                               
ss_wcs_hot    12     -8.90                               
ss_wcs_hot    13      9.90                               
ss_wcs_hot    14      0.20                               
ss_wcs_hot    15     -3.19                               
ss_wcs_hot    16     -0.09                               
ss_wcs_hot    17    -11.50                               
ss_wcs_hot    18     -5.88                               
ss_wcs_hot    19      2.67                               
ss_wcs_hot    20     -0.55                               
==========  ====  ========  ===================  ========

.. image:: cal_sweep.png

Plots
-----

S11 over 2.40 to 2.48 GHz at each corner:

.. image:: s11.png

Baseband output at typ: the parked search, the running search with the LO running and the LNA
muted, then the 1 MHz output with the LNA on and a -50 dBm tone:

.. image:: baseband.png

The drawn core (kasrx_tia, kasrx_dac and kasrx_comparator):

.. image:: core_layout.png
