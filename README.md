# kasrx

kasrx is the in-phase channel of a 2.4 GHz zero-IF receive front end on IHP SG13G2. The antenna pin
drives an inductively degenerated cascode LNA whose gate, source and load coils are hexagonal
spirals. The LNA current is commutated by a double-balanced passive mixer, fed single-ended, into
the virtual ground of a fully differential two-stage Miller TIA. At start-up, with the LO parked, a
6-bit SAR loop clocked at 20 MHz reads the TIA output with a StrongARM comparator and trims its
offset through a signed current DAC at the TIA inputs. The same search runs again with the LO
running and the LNA muted by its cascode gate, so the offset trimmed is the one the receiver has
while it receives. The quadrature channel will be a second mixer, TIA, DAC and comparator on the
same LNA output.

```
                 vdd                        lop  lon (50 ohm, 0 V to vdd)
                  |                           |    |
               coil_ld                     +--+----+--+
                  |                        |  switch  |        Rf || Cf, inp to bbn
 rfin --coil_lg--+-- kasrx_lna -- lna_out -+  quad    +- inp --+   and inn to bbp
                 |                         |  (Cc on  |        |
              coil_ls                      |   rfp)   +- inn --+ kasrx_tia ---+-- bbp
                 |                         +----------+    ^   |              +-- bbn
                vss                                        |                  |
                                             kasrx_dac ----+       kasrx_comparator
                                                 ^ code, half                 |
                                                 |                            |
                                  kasrx_sar (d_cosim of rtl/sar.sv) <---------+
                                  clk, rst_n, cal_en in, cal_done out
```

## Results

All figures below are from one run of `.ci/run` on a clean clone of commit e00571c, started at
13:47 UTC on 2026-12-26 on 8 cores with nothing else running; the datasheet (doc/datasheet.rst) was
made from the same run. The corners are typ
(tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs
passives). The TIA, comparator and DAC are drawn (layout/core.tcl); wherever a bench simulates one
of them it runs Magic's extraction of its layout, capacitance only, with each device's parallel
fingers merged into one instance (layout/fingers.py). Such figures are marked extracted. The LNA,
mixer, bias and coils have no layout, so signoff's own table says "on the schematic" for every row
that includes them; figures marked schematic ran no drawn cell, and model figures come from the
real-number model in Icarus. Every row of the specification and of the project's own was met;
signoff/pending lists the misses of the crossings run, the CI time and CPU budgets, the
settling of a seed's LO shift, the neighbours of the drawn pairs, the listed misses of the
SAR bench and the specification's later work not built yet (the Q channel and the LO divider).

| row | limit | typ | slow | fast | netlist | bench |
|---|---|---|---|---|---|---|
| conversion gain, pin voltage to differential baseband | at least 28 dB | 44.12 dB | 42.01 dB | 45.00 dB | extracted | rx |
| conversion gain from the source EMF | | 36.57 dB | 34.47 dB | 37.66 dB | extracted | rx |
| S11 over 2.40 to 2.48 GHz | at most -10 dB | -15.13 dB | -15.70 dB | -15.06 dB | extracted | s11 |
| S11, 20 fixed seeds at slow | at most -10 dB | | -17.07 to -15.18 dB | | extracted | s11 |
| double-sideband NF at 1 MHz (estimate) | at most 7 dB (stretch 6 dB) | 4.34 dB | 3.97 dB | 4.81 dB | extracted | rx |
| residual offset, 20 seeds at 1.08 V and 85 C, LO parked with the replica | at most 12 mV (stretch 6 mV) | | 3.18 mV, worst of 40 at slow and fast | | extracted | offset |
| calibration cycles, parked search | at most 64 | 63 | 63 | 63 | extracted | offset |
| residual offset with 16 LSB forced | at most 12 mV | 1.38 mV | 1.10 mV | 1.67 mV | extracted | offset |
| running offset after the running search, LNA on, nominal devices (running_residual) | within 6 mV | 0.036 mV | 0.009 mV | -0.003 mV | extracted | rx |
| output shift when the LO starts, before the running search, nominal devices | | -0.15 mV | -0.24 mV | -0.36 mV | extracted | rx |
| calibration cycles, running search | | 63 | 63 | 63 | extracted | rx |
| residual offset with the LO running and the LNA on, seeds 1 and 2 at typ (offset_running) | at most 6 mV | 0.24 and 1.62 mV | | | extracted | offset_running |
| output shift when the LO starts, seeds 1 and 2 at typ | | -3.04 and 4.14 mV | | | extracted | offset_running |
| supply current, LO running | at most 11 mA | 4.49 mA | | | extracted | rx |
| LNA current into the stand-in load at 2.44 GHz, muted against on (lna::wake) | | -66.6 dB | -66.9 dB | -66.4 dB | schematic | rx |
| LNA within 1 % of its full current after lna_on rises, over 20.5 ns windows (lna::wake) | within 0.5 us | within 20.5 ns | within 20.5 ns | within 20.5 ns | schematic | rx |
| lowest coil self-resonance | above 10 GHz | 10.46 GHz | 10.46 GHz | 10.46 GHz | schematic | coils |
| channel pole | 1 to 2 MHz | 1.46 MHz | 1.52 MHz | 1.55 MHz | extracted | tia |
| TIA phase margin, lowest of LO running, parked and parked with lo_on high | at least 45 deg | 58.5 deg | 60.0 deg | 59.2 deg | extracted | tia |
| CMFB phase margin | at least 45 deg | 57.0 deg | 60.4 deg | 56.0 deg | extracted | tia |
| first-stage common-mode phase margin | at least 45 deg | 107.3 deg | 120.0 deg | 109.2 deg | extracted | tia |
| start-up settling of the bias, the output common mode and the output difference, four starts, with a 4.5 pF DC block at rfin | at most 5 us | 0.77 us | 0.74 us | 0.78 us | extracted | startup |
| R_bb with the LO running (10 uA probe at 4 MHz read after 0.1 us, trapezoidal, 5 ps steps) | | 260.7 ohm | 269.0 ohm | 230.5 ohm | extracted | rx |
| R_bb replica in kasrx_tia | | 269.2 ohm | 264.5 ohm | 269.5 ohm | extracted | rx |
| DAC LSB | 2.7 to 3.3 mV | 3.23 mV | 2.84 mV | 3.25 mV | extracted | dac |
| DAC span, code 0 to -32 | at least 86.4 mV | 103.4 mV | 90.9 mV | 103.8 mV | extracted | dac |
| DAC span, code 0 to +31 | at least 83.7 mV | 100.2 mV | 88.1 mV | 100.6 mV | extracted | dac |
| TIA input minus output common mode over codes, largest magnitude | within 20 mV | -2.7 mV | 1.6 mV | -6.1 mV | extracted | levels |
| mixer switch Ron over codes | at most 30 ohm | 11.8 ohm | 19.9 ohm | 9.2 ohm | extracted | levels |
| comparator offset sigma, 20 seeds | at most 1.5 mV | 0.65 mV | | | extracted | comparator |
| MIM drawn in kasrx_tia | at most 57,692 um2 | 57,320.72 um2 | | | layout | rules |
| LU.b and wide-line spacing violations in the three cells | 0 | 0 and 0 | | | layout | rules |
| worst capacitance mismatch between the halves of a differential pair in the three drawn cells | at most 5 % | 3.22 % | | | layout | pairs |
| setup and recovery slack of the routed SAR logic, 5 % derate | at least 0 ns | | 38.58 ns | 39.12 ns | routed | flow |
| hold and removal slack of the routed SAR logic, 5 % derate | at least 0 ns | | 0.366 ns | 0.096 ns | routed | flow |
| detailed-route violations of the SAR logic | 0 | 0 | | | routed | flow |
| comparator systematic offset, both polarities, no mismatch | at most 0.5 mV | 0.130 mV | 0.112 mV | 0.116 mV | extracted | core_comparator |
| DAC differential nonlinearity, codes 0 to 63 | at most 0.5 LSB | 0.016 LSB | 0.025 LSB | 0.012 LSB | extracted | core_dac |
| pole of the extracted TIA alone, 258 ohm across its inputs | 1 to 2 MHz | 1.45 MHz | 1.49 MHz | 1.58 MHz | extracted | core_tia |
| model conversion gain | | 44.76 dB | 42.52 dB | 45.70 dB | model | rx |
| model conversion gain against the transistors, magnitude | at most 1 dB | 0.64 dB | 0.51 dB | 0.71 dB | model | rx |
| model LNA transconductance | | 62.19 mS | 62.26 mS | 62.00 mS | model | rx |
| failed checks of the SAR bench, 118 calibrations and 10 calibration sequences around the model (2 tolerated) | 0 | 0 | | | model | sar |
| SAR output bits unknown after reset | 0 | 0 | | | model | sar |

The last three measured rows are those of signoff/core.toml, which also ran DRC in the kit's
KLayout deck (no error), LVS with netgen (kasrx_tia, kasrx_comparator and kasrx_dac match) and
the extraction; its verdict was SIGNOFF PASS. The verdict of signoff/kasrx.toml was SIGNOFF PASS.
The baseband output at -50 dBm was 132, 104 and 149 mV differential at typ, slow and fast.
The planted faults were caught: coil_swap on s11 (-4.94 to -4.64 dB), miller_zero_tenth on
tia_phase_margin (20.54 to 21.49 deg), sar_polarity on logic_bench (135 failed checks),
search_once on logic_bench (223 failed checks) and, in signoff/core.toml, latch_detour on the
comparator's systematic offset (4.46 to 8.45 mV).

Every differential pair of the drawn cells is held to 5 % of its total extracted wiring
capacitance by the pairs bench (benches/pairs.tcl), which also prints the largest difference in
coupling to a mirrored neighbour (13.2 fF, TIA outn and outp to pc, on the pending list). The
comparator's clock now runs outside its input channel behind supply shields, with inp and inn over
the same span.

The lna::wake figures count their windows from the edge, so the wake time reads at least one
20.5 ns window. The LNA figures with lna_on high were compared by hand at typ on the schematic with the cascode
gate tied to vdd as before: Gm 62.19 against 62.30 mS, the quad's share 1.839 against 1.852, the
LNA noise factor 1.539 against 1.535 and S11 at 2.44 GHz -15.53 against -15.40 dB, so the mute
costs about 0.07 dB of gain (Design failures, Coils and LNA).

The flow bench runs OpenROAD-flow-scripts on rtl/sar.sv with flow/sar.mk and the 50 ns
clock of flow/sar.sdc, repairing at the slow and fast Liberty corners (slow 1.08 V and 125 C,
fast 1.32 V and -40 C). It then times the final layout with the flow's extracted parasitics, one
corner loaded at a time, with 5 % early and late derates on cell and net delays, and runs the
router's DRC check on the final layout with its fill cells. The logic maps to 20 flip-flops and
78 gates before the flow's buffering. The fast corner's hold margin comes from the flow's hold
repair, which is given 0.1 ns beyond the SDC.

The NF is an estimate: ngspice has no periodic noise analysis, so the LNA's .noise at 2.44 GHz and
the baseband .noise at 1 MHz, terminated by the measured R_bb, are combined through the measured
conversion gain and referred to the source EMF. Noise that the switching quad folds to baseband from around the
LO harmonics (3, 5, 7 and more times 2.440 GHz) is not in the estimate.

make cal-sweep was made for commit c983d2d in a clean clone by running its steps by hand, because
the first start shared the machine with the CI run and its whole sequences would have passed their
time-outs: the offsets bench from the first start, the model bench, 20 short runs of offset_running
at each condition and its whole sequence on seeds 1 to 5 at each, from 05:20 to 06:53 UTC on
2026-12-26, then benches/cal_sweep.tcl. Beside the CI run its transients took 739 CPU-min; with
the machine to itself the same runs would take about 510 CPU-min, a little over an hour on 8
cores, as the whole sequences take about 32 CPU-min each. On transistors the output moved by up to
14.8 mV when the LO started (6.5 mV sigma at typ, 6.3 mV at ss, wcs, 85 C, 1.08 V), and the ten
whole sequences ended within 3.90 mV with the LNA on. Through the model, 200 draws at each
condition read at most 3.80 and 5.43 mV parked, 24.6 and 27.6 mV with the LO running before the
running search (14 and 8 draws over the specification's 12 mV), and 4.46 and 5.21 mV after it
(datasheet, Calibration sweep; doc/cal_sweep.rst).

Each block's shortest bench was also run once at the four crossings of the ranges, on the
schematic, by `make crossings`, on the core before the LNA mute and the layout repairs; the channel pole, the first-stage common-mode loop, the DAC LSB
and range and the switch Ron miss there, and those misses are on the pending list. The record
is in Crossings of the ranges, which also compares the channel pole from a two-tone transient
(1.485 MHz) with the tia bench's (1.483 MHz).

![drawn core](doc/core_layout.png)

## Calibration sequence

| step | LO | lo_on | lna_on | what happens |
|---|---|---|---|---|
| reset | parked | low | low | rst_n released |
| parked search | parked | low | low | cal_en rises; the SAR trims the offset with the R_bb replica across the TIA inputs |
| running search | running | high | low | the LO starts and lo_on rises; 0.5 us later cal_en rises again and the SAR trims the offset with the LO running |
| receive | running | high | high | lna_on rises; the code is held until the next search or reset |

Each rising edge of cal_en starts a search from the mid code, so the same logic serves both
searches, and cal_done rises within 63 cycles of each. The running search is needed because rfp
(behind the coupling capacitor) and rfn float at DC, so each switch pair pumps charge between inp
and inn once the LO runs, and the switches' length mismatch turns that into an offset that the
parked search cannot see. lna_on low pulls the cascode gate of the LNA to vss through a driver in
kasrx_lna; the gate's AC ground at 2.44 GHz is an 8 pF MOS capacitor, since the MIM budget has no
room for it. With the LNA muted the LO leakage at lna_out still sees the load coil and the drain
capacitance, so the self-mixing offset through lna_out is trimmed too. The RC search of the plan
is not built yet.

## Real-number model and calibration logic

rtl/kasrx_model.sv models the channel at baseband for simulations above it. Its gain is
(2/pi) Gm d ZT over one pole, with Gm the LNA transconductance from pin voltage to lna_out
current, d the share of that current that reaches the quad and ZT the TIA transimpedance with
its inputs terminated by R_bb. The OTA offset sees the noise gain of each state (1 parked,
1 + 2 Rf / R_replica parked with the replica, 1 + 2 Rf / R_bb running), and the DAC, the half unit
and the comparator act with their measured steps and offset. While the LO runs an LO-induced offset,
the charge that the switch pairs pump between inp and inn apart from the noise-gain change, is
added at the output; the rx bench leaves it at zero and make cal-sweep draws it per die. lna_on
low mutes the signal. The rx bench measures every
parameter on the blocks at its own corner and seed through the header and netlist of its
transistor runs (benches/lib/model.tcl), runs the model around rtl/sar.sv in Icarus on its own
timeline (benches/model/rx_model.sv) and prints model_gain_db, model_error_db and the model's
figures. The model's defaults are its typical figures. Its limits and the comparison of its
running residual with a transistor run are in the datasheet (doc/datasheet.rst).

The SAR logic has a self-checking Icarus testbench around the model at its typical parameters
(benches/model/sar_tb.sv, bench sar). It runs 118 calibrations without a reset between them: the
mid code, both ends and past them, offsets 0.1 and 0.3 LSB either side of code boundaries across
the range, and 40 fixed-seed offsets, then a reset part way through a search. Each must end on the
nearest code, raise cal_done within 63 cycles and hold code and cal_done for 40 cycles after. A
decision strobed 450 ns after a large code step can still go the wrong way near a boundary, so
within the reach that the model's pole gives the code across the boundary is accepted and counted
as tolerated (sar_tolerated); everywhere else the nearest code is required. The reset test
(benches/model/sar_reset.sv) lets reset fall from unknown with cal_en and comp unknown, releases
it and counts every output bit that is unknown at any of 12 checks. Ten whole calibration sequences
follow, each from reset with an offset that appears only with the LO running (plus and minus 3,
10 and 21 mV, and four with mid-code and OTA offsets as well): the parked search, the LO start,
the running search 0.5 us later with the LNA muted, then the LNA on. Each search must end on the
nearest code within 63 cycles, and the running residual with the LNA on must equal the output at
that code. The first version of each
check failed cases that stay in as listed misses, printed by the bench and kept in signoff/pending:
the two tolerated calibrations, and a copy of the SAR whose reset is low from time zero, whose
nine outputs stay unknown until the first clock edge because RTL simulation resets on the falling
edge. The flow bench runs the stock
OpenROAD flow on the same RTL. The planted logic faults are tests/faults/sar_polarity.patch, which
decides bit 2 on the inverted comparator output, and tests/faults/search_once.patch, which makes
the last flop of the cal_en edge detector hold itself, so only the first cal_en after reset starts
a search and the running search never runs.

## Set-up

The project needs the sign-off tool `signoff`, which judges every figure against the
specification's limits; its last line is the verdict, and only SIGNOFF PASS is signed off. It also
needs ngspice 45 with the XSPICE d_cosim library for Icarus Verilog (ivlng), Icarus Verilog,
xschem, Magic, Netgen, KLayout, OpenROAD and Yosys, OpenROAD-flow-scripts with its ihp-sg13g2
platform in $FLOW_HOME (default /opt/orfs/flow), tclsh 8.6 with tcllib, gnuplot and Python 3.11
or newer for the datasheet and the sweep record, a Python with the klayout module in $PYTHON_EXE
(for the rule script and the layout plot), and the IHP SG13G2 PDK under $PDK_ROOT (default
/opt/pdk).

The main job, the whole receiver at 27 C and 1.2 V (the parked search, the LO start, the running
search with the LNA muted, then with the LNA on a 2.441 GHz tone at -50 dBm available from 50 ohm
against a 2.440 GHz LO, the 1 MHz output measured over 1 us after 0.5 us), on the extracted core:

    make typ

The tests:

    make test

The stock OpenROAD flow on the SAR logic, with its timing at both corners and the DRC check, in a
run folder under build/signoff:

    signoff sim signoff/kasrx.toml flow

Other targets:

| target | what it runs |
|---|---|
| make gds | layout/core.tcl in Magic, which draws kasrx_tia, kasrx_comparator and kasrx_dac from the kit's device generators and places them in kasrx_core (build/layout/kasrx_core.gds) |
| make merged | Magic's extraction of the three drawn cells through `signoff extract` (capacitance only), then layout/fingers.py, which writes each device's parallel fingers as one instance (build/merged), the netlists that signoff/kasrx.toml simulates |
| make layout | the plot of the core in doc/core_layout.png, then signoff on signoff/core.toml (DRC, LVS, extraction and the rows on each extracted cell) and on signoff/kasrx.toml |
| make corners | the locked corners and the fixed-seed mismatch runs, then the results table |
| make crossings | each block's shortest bench at the four crossings of the ranges (crossings/kasrx_crossings.toml), kept out of CI |
| make two-tone | the channel pole from a two-tone transient with the LO running, at typ (crossings/kasrx_two_tone.toml), kept out of CI |
| make cal-sweep | the model's parameters at typ and at ss, wcs, 85 C and 1.08 V, 20 fixed-seed offset samples and 20 short runs of offset_running (the parked search and 0.5 us of running LO) at each, the whole offset_running sequence on 5 of those seeds at each (crossings/kasrx_cal_sweep.toml), then 200 draws through the model at each, each running the whole calibration sequence (benches/cal_sweep.tcl), written to doc/cal_sweep.csv, doc/cal_sweep_seeds.csv, .rst and .png; kept out of CI, about an hour on 8 cores |
| make datasheet | doc/datasheet.rst, doc/s11.png and doc/baseband.png from the last signoff run of signoff/kasrx.toml, which it runs first where there is none (doc/datasheet.py fills doc/datasheet.in) |

CI runs `.ci/run`, which installs the Debian packages it uses, builds everything from source, runs
the tests, runs `signoff run` on each configuration in signoff/, makes the datasheet from the
receiver's run and prints signoff/pending.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | leaf cells as xschem schematics, the hand-written top kasrx_rx.spice, the logic boundary kasrx_sar.spice and its co-simulation wrapper kasrx_sar_pins.sv |
| coils/ | hexcoil.tcl, which writes the coil models coil_lg, coil_ls and coil_ld, and the L and Q routine lq.tcl |
| rtl/ | the SAR search and the real-number model of the channel (kasrx_model.sv) in SystemVerilog |
| flow/ | the OpenROAD-flow-scripts configuration, SDC, track and routing settings of the SAR logic, and the OpenROAD scripts of its timing and DRC |
| benches/ | ngspice decks and Tcl command benches; benches/lib holds the measurement routines, benches/model the Icarus testbenches of the model and the SAR logic |
| layout/ | core.tcl, the Magic script of the drawn core; rules.py, the KLayout script of the project's own rule measurements; fingers.py, which merges the parallel fingers of the extracted netlists |
| signoff/ | the sign-off configurations of the receiver and the drawn core, the locked limits and the list of open items |
| crossings/ | the configurations of the crossings run, the two-tone run and the calibration sweep, kept out of CI |
| tests/ | tcltest files for every measurement routine; tests/cases holds their inputs; tests/faults the planted faults |
| doc/ | the design review table, the record of design failures, the crossings record, the plot of the core, the calibration sweep record (written by make cal-sweep) and the datasheet with its plots (written by make datasheet from datasheet.in) |

The leaf schematics are the maintained sources. Their devices are placed as the topology (pairs,
loads, tails, stages, common-mode feedback and bias) and the signal path is wired; net labels
remain for supplies, bias nets, long returns and the names of internal nets. They were first typed
out by short placement scripts that are not part of the project and later redrawn by editing the
files, and their netlists stayed equal device for device.

## CPU time

A bench's simulation cost is part of its design, so every transient of rx, tia and
offset_running prints its accepted and rejected points and its CPU seconds (NAME_accepted,
NAME_rejected, NAME_cpu_s, from ngspice's rusage report).

The receiver transient is the largest cost, and with the LO running it was set by two things.
ngspice tightens its truncation tolerance trtol from 7 to 1 once XSPICE event-driven devices are
in a circuit, and the adc_bridge of the SAR boundary is one, so every step was about half as long
as the same circuit needed without the logic (Design failures, Receiver and benches). The
sequence decks and the offset deck set xtrtol=7 to keep the usual tolerance. Trapezoidal
integration then replaced gear, whose damping lowered the gain as the tolerance was loosened, and
the 10 ps breakpoint train of the landed deck was removed, so the step comes from the truncation
error alone. The table compares these settings on the landed deck and circuit at typ (calibration
with the LO parked, then 1.5 us of running LO with the tone, figures over the 1 us window). Each
ran once by hand in this work, on the landed extraction, with up to ten other simulations sharing
the 8 cores, so the CPU seconds carry some of that load.

| settings | transient CPU, 5.5 us | accepted points per ns of running LO | gain | running offset |
|---|---|---|---|---|
| landed: gear, reltol 1e-4, trtol 1 through the bridges, 10 ps breakpoints | 2109 s | 395 | 44.246 dB | -0.041 mV |
| gear, reltol 1e-4, xtrtol 7 | 1231 s | 217 | 44.089 dB | -0.035 mV |
| gear, reltol 3e-4, xtrtol 7 | 859 s | 157 | 43.855 dB | -0.044 mV |
| gear, reltol 1e-3, xtrtol 7 | 612 s | 105 | 43.451 dB | -0.128 mV |
| trapezoidal, reltol 3e-4, xtrtol 7 (kept) | 670 s | 123 | 44.158 dB | -0.108 mV |
| trapezoidal, reltol 5e-4, xtrtol 7 | 555 s | 105 | 44.094 dB | -0.006 mV |
| trapezoidal, reltol 1e-3, xtrtol 7 | 526 s | 84 | 44.230 dB | 0.181 mV |
| trapezoidal, reltol 1e-3, xtrtol 7, steps of at most 10 ps | 1346 s | 132 | 44.264 dB | -0.272 mV |

With the parked part taken out (46.6 s to 4 us for the landed deck, 23.8 s for the kept
settings), a microsecond of running LO cost 22.9 CPU-min before and 7.2 CPU-min after, 3.2 times
less. Against the landed run the kept settings moved the gain by -0.09 dB, the supply current by
0.04 % and the running offset by 0.07 mV. The R_bb transient had kept its 10 ps steps by gear, because its figure moved 10 % with the
integration settings (Design failures). Its 2 uA probe moved the inputs apart by only 0.10 mV,
so the probe was raised to 10 uA (0.58 mV) and the settings were run again by hand on the CI run's netlists at typ (680beaf), each once with nothing else
of size on the machine:

| R_bb settings, typ | probe | R_bb | transient CPU |
|---|---|---|---|
| gear, reltol 1e-4, 10 ps steps (CI run of 680beaf) | 2 uA, 2 MHz | 281.4 ohm | 470 s |
| gear, reltol 1e-4, 10 ps steps | 10 uA, 2 MHz | 269.0 ohm | 472 s |
| gear, reltol 1e-4, 10 ps steps | 10 uA, 4 MHz | 268.2 ohm | 324 s |
| gear, reltol 3e-5, 5 ps steps (reference) | 10 uA, 2 MHz | 261.5 ohm | 694 s |
| trapezoidal, reltol 1e-4, 5 ps steps | 10 uA, 2 MHz | 260.7 ohm | 448 s |
| trapezoidal, reltol 1e-4, 5 ps steps (kept) | 10 uA, 4 MHz | 260.7 ohm | 283 s |
| trapezoidal, reltol 1e-4, 10 ps steps | 10 uA, 4 MHz | 259.6 ohm | 242 s |
| trapezoidal, reltol 1e-4, steps from the truncation error | 10 uA, 2 MHz | 255.1 ohm | 392 s |
| trapezoidal, reltol 3e-4, 5 ps steps | 10 uA, 4 MHz | 249.0 ohm | 245 s |
| trapezoidal, reltol 3e-4, steps from the truncation error | 10 uA, 2 MHz | 250.1 ohm | 275 s |
| trapezoidal, reltol 3e-4, LO from a behavioural source without breakpoints | 10 uA, 2 MHz | 270.6 ohm | 277 s |

Two integrators at tight settings agree within 0.3 %, the probe frequency moves the figure by
0.3 % at most, and the kept setting reads 260.7 ohm in 60 % of the old run's CPU; slow and fast
were run against the tighter integrator later (below). The LO from a behavioural source, with the
same edges and no breakpoints, took 23 % fewer accepted points but 71 % more rejected ones and the
same CPU time, so the pulse sources are kept (the sequence decks, below, gave the same). The offset deck's parked transient at
the same settings gave the residuals of two seeds and the forced case at slow within 0.1 uV of the
gear run in a third of its time. With KLU and steps of up to 10 ns while the LO is parked, the
offset deck then read the same codes and residuals within 0.6 uV for two seeds at 85 C and
1.08 V (slow sample 18, fast sample 3) in 20 s against 43 s, run by hand on the CI run's
netlists. A fifth of the landed cost was not reached: every setting
cheaper than the kept one missed the landed gain by more than 0.1 dB or the running offset by
more than 0.1 mV.

The CI run of ab2819a still took 285.2 CPU-min, so the cost of a receiver time point was
profiled: perf over 0.15 us of running LO in the offset_running deck at typ gave 59 % of the time
in the PSP model's evaluation and 15 % in the maths library it calls, 2 % in the resistors'
r3_cmc model. ngspice evaluates every OSDI device at every Newton iteration (the OSDI load routine
has no bypass in the one version of ngspice's source that was read, not necessarily ngspice 45's), so an idle transistor costs as much as a switching one, and 52 of the receiver's 183
transistors were the four of each of the SAR's 13 boundary buffers. Each is now one
sg13g2_inv_1, which has the output devices of the buf_1 and of the dfrbp_1 flip-flop's Q (nmos
0.74 um, pmos 1.12 um in the kit's cell netlist), and the co-simulated logic takes and gives the
complements (cells/kasrx_sar_pins.sv around rtl/sar.sv, which is unchanged). The settings below
were each run once by hand on a short offset_running deck at typ with nominal devices (parked
search, then 0.3 us of running LO), with up to eight other simulations on the 8 cores:

| short run, typ | accepted | rejected | Newton iterations | transient CPU |
|---|---|---|---|---|
| buffers at the boundary (the decks of ab2819a) | 44,305 | 6,587 | 165,689 | 225 s |
| inverters at the boundary (kept) | 44,174 | 6,431 | 158,968 | 179 s |
| buffers, LO from a behavioural source with the same trapezoid and no breakpoints | 35,375 | 13,638 | 173,492 | 236 s |
| inverters, LO edges as tanh steps with the same 10 to 90 % time | 34,916 | 10,918 | 159,337 | 186 s |
| inverters, abstol 1e-10 | 44,182 | 6,430 | 154,637 | 182 s |
| inverters, vntol 1e-5 | 44,179 | 6,436 | 158,694 | 188 s |
| inverters, abstol 1e-9 and vntol 1e-5 | 44,176 | 6,433 | 147,203 | 169 s |
| inverters, chgtol 1e-13 | 34,512 | 7,307 | 135,589 | 153 s |

The time points of the kept run show where the points go: after each of the four corners of
the LO's trapezoids in a period ngspice restarts at about 0.6 ps and doubles from there, so a
410 ps period takes 52 points, eight or nine in each 30 ps edge and steps of up to 28 ps between. The behavioural LO without breakpoints traded those restarts for rejected
steps at the corners, and the smooth edges took more Newton iterations a point, so neither was
cheaper. The whole sequences were then run by hand at typ, rx with nominal devices and
offset_running on seeds 1 and 2, with up to eight other simulations on the machine:

| whole sequences, typ | rx sequence CPU | gain | running offset | rx LO shift | offset_running CPU, seeds 1 and 2 | residual | LO shift |
|---|---|---|---|---|---|---|---|
| CI run of ab2819a, buffers | 40.1 to 42.6 CPU-min a corner | 44.12 dB | -0.0002 mV | -0.15 mV | 74.1 CPU-min together | 0.32 and 1.62 mV | -3.04 and 4.14 mV |
| inverters (kept) | 2088 s | 44.123 dB | 0.036 mV | -0.151 mV | 1782 and 1829 s | 0.237 and 1.615 mV | -3.042 and 4.139 mV |
| inverters, chgtol 1e-13 | 1729 s | 43.986 dB | 0.039 mV | -0.200 mV | 1469 and 1474 s | 7.954 and 2.998 mV | -4.891 and 2.486 mV |

chgtol 1e-13 lost 0.13 dB of gain and moved the LO shift of both seeds by almost 2 mV, and seed 1
then missed offset_running, so it was not kept (Design failures, Receiver and benches). The LO
shift moves in the tighter direction too: short runs (the parked search and 0.5 us of running LO)
of seeds 1 and 2 at typ read -3.04 and 4.14 mV at the kept setting, -3.33 and 3.89 mV with
chgtol 1e-15 and -3.40 and 4.36 mV at reltol 1e-4, so a seed's LO shift is settled to about
0.4 mV at the kept setting (signoff/pending). The residuals are read after the running search,
which trims the shift that the run simulates. abstol and vntol were not run whole and not kept.

R_bb was read after 0.25 us of settling over one probe period. Read after 0.1 us it moved by
less than 0.1 ohm at each corner, in 30 % fewer points; the tighter integrator, run now at slow
and fast too, agrees within 0.6 %:

| R_bb, 10 uA probe, 5 ps steps | typ | slow | fast |
|---|---|---|---|
| trapezoidal, reltol 1e-4, 4 MHz, read after 0.25 us (CI run of ab2819a) | 260.7 ohm | 269.0 ohm | 230.5 ohm |
| trapezoidal, reltol 1e-4, 4 MHz, read after 0.1 us (kept) | 260.70 ohm | 269.04 ohm | 230.52 ohm |
| trapezoidal, reltol 1e-4, 4 MHz, read after 0.05 us | | 270.82 ohm | |
| trapezoidal, reltol 1e-4, 8 MHz, read after 0.25 us | 260.69 ohm | 269.01 ohm | |
| trapezoidal, reltol 1e-4, 8 MHz, read after 0.1 us | 260.67 ohm | 272.19 ohm | 230.50 ohm |
| gear, reltol 3e-5, 4 MHz, read after 0.25 us (reference) | 261.5 ohm at 2 MHz | 268.72 ohm | 231.86 ohm |
| gear, reltol 3e-5, 8 MHz, read after 0.1 us | 261.40 ohm | 268.61 ohm | 231.98 ohm |

The kept transient takes 90,528 accepted points at typ against 129,324 (204 s against 321 s, both
run beside other simulations). At 8 MHz the slow corner needed the longer settling, so the probe
stays at 4 MHz.

The CI run of the Results section (clean clone of e00571c, `time bash .ci/run` with an empty HOME
and nothing else on the machine) took 51.5 minutes of wall-clock time on 8 cores and 238.9 minutes
of CPU time (236.3 user and 2.6 system). A second run of the same decks, on 5b70bc1 whose change
is to the documentation only, took 55.2 minutes and 259.2 CPU-min (256.4 user and 2.8 system),
191.6 of them in the sequences against 172.7, and a third, on 7cbe866, which adds that run's
figures to the documentation, took 48.6 minutes and 224.0 CPU-min (221.6 user and 2.4 system),
161.4 of them in the sequences, each with every figure the same; the split below is from the
first. Two runs of 553b057, whose change is to the documentation only, on a clean clone with an
empty HOME and nothing else on the machine, took 75.7 minutes and 349.6 CPU-min (345.5 user and
4.1 system) and 79.9 minutes and 371.7 CPU-min (367.0 user and 4.7 system), with every figure of
the datasheet the same. The R_bb transient at typ took the 90,528 accepted points given above in
both, and the rx sequence at typ 663,880 in both. The sequences took 255.7 and 280.9 CPU-min, the
nine R_bb transients 46.8 and 43.0 (31.4 in the run of e00571c), the offset deck 16.4 and 16.5
and the rest 30.7 and 31.3. The runs of ab2819a, before the boundary cells and the
shorter R_bb settling, and of 680beaf, before the R_bb and offset changes, took 63.3 minutes and
285.2 CPU-min and 66.0 minutes and 304.0 CPU-min:

| transients | runs | CPU-min, 680beaf | CPU-min, ab2819a | CPU-min, e00571c |
|---|---|---|---|---|
| rx sequence (5.2 us of running LO) | 3 corners | 113.8 | 124.7 | 108.5 |
| offset_running sequence (4.5 us of running LO) | 2 seeds | 67.9 | 74.1 | 64.2 |
| R_bb | rx, tia and the miller_zero_tenth fault's tia at 3 corners | 69.7 | 48.0 | 31.4 |
| offset deck, LO parked | 46 runs | 30.9 | 14.8 | 12.2 |
| everything else: other ngspice runs, builds, tests, OpenROAD flow, DRC, LVS, extraction | | 21.7 | 23.6 | 22.7 |

The CPU figures of the transients are ngspice's analysis times from their logs and, for the offset
deck, which prints none, the wall-clock time of its single-threaded runs. The sequence decks did
not change between the runs of 680beaf and ab2819a, yet took 9 % more CPU in the second, so a
figure of this kind varies by about a tenth from run to run on this machine; by hand the boundary
cells had taken 13 to 20 % off the sequences, and in CI they took 13 %. With the LO parked the
offset deck's larger steps had ended one seed (slow sample 20) on the neighbouring code in the run
of ab2819a, -1 against -2 (1.90 against 2.47 mV), as its offset lies about 0.07 LSB from the
boundary between the two; in the run of e00571c it ended on -2 again (2.47 mV).

The 200 CPU-min budget that lets a two-core machine land the run within 120 minutes is missed by
39 CPU-min, by 59 in the second run and by 24 in the third, and by 150 and 172 in the two runs of
553b057. The three rx sequences and the two offset_running seeds that signoff requires at least
hold 24.6 us of running LO and took 172.7 CPU-min (7.0 CPU-min a microsecond, parked parts
included) before anything else ran. Every cheaper setting that was run whole (reltol above 3e-4,
chgtol 1e-13) moved the gain, the running offset or the LO shift beyond the bars above; abstol
with vntol, 6 % cheaper in a short run, was not run whole; and the time points are spent where
the LO's edges put them. The rx bench took 39.2 to 41.0 CPU-min a corner (its sequence, its R_bb transient and
lna::wake) in the run of e00571c and 57.9 to 65.5 in the runs of 553b057, against the 30 minutes
set for it. The specification aims CI at 30 minutes, which this
run missed too. These misses are on the pending list.
