# kasrx

kasrx is the in-phase channel of a 2.4 GHz zero-IF receive front end on IHP SG13G2. The antenna pin
drives an inductively degenerated cascode LNA whose gate, source and load coils are hexagonal
spirals. The LNA current is commutated by a double-balanced passive mixer, fed single-ended, into
the virtual ground of a fully differential two-stage Miller TIA. At start-up, with the LO parked, a
6-bit SAR loop clocked at 20 MHz reads the TIA output with a StrongARM comparator and trims its
offset through a signed current DAC at the TIA inputs. The quadrature channel will be a second
mixer, TIA, DAC and comparator on the same LNA output.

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

Each figure below is from the schematic with the coil models, junction areas and estimated wire
loads; no layout has been extracted yet and the real-number model is not built yet. The
bench that made each is named in the last column. Rows not met are listed in signoff/pending with
their figures.

All figures are from one run of `.ci/run` on a clean clone of commit 6176630, with its
`signoff run signoff/kasrx.toml` started at 07:12 UTC on 2026-12-25 (32 minutes on 8 cores), on
the schematic. The corners are typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and
fast (ff, 1.32 V, 85 C, bcs passives).

| row | limit | typ | slow | fast | bench |
|---|---|---|---|---|---|
| conversion gain, pin voltage to differential baseband | at least 28 dB | 40.51 dB | 38.12 dB | 41.72 dB | rx |
| conversion gain from the source EMF | | 33.18 dB | 30.50 dB | 34.90 dB | rx |
| S11 over 2.40 to 2.48 GHz | at most -10 dB | -15.74 dB | -15.27 dB | -16.37 dB | s11 |
| double-sideband NF at 1 MHz (estimate) | at most 7 dB (stretch 6 dB) | 4.27 dB | 4.24 dB | 4.36 dB | rx |
| residual offset, 20 seeds at 1.08 V and 85 C | at most 12 mV (stretch 6 mV) | | 2.44 mV, worst of 40 at slow and fast | | offset |
| calibration cycles | at most 64 | 63 | 63 | 63 | offset |
| residual offset with 16 LSB forced | at most 12 mV | 1.55 mV | 0.65 mV | 1.53 mV | offset |
| supply current, LO running | at most 11 mA | 4.44 mA | 3.81 mA | 5.14 mA | rx |
| lowest coil self-resonance | above 10 GHz | 11.24 GHz | 11.24 GHz | 11.24 GHz | coils |
| channel pole | 1 to 2 MHz | 1.52 MHz | 1.57 MHz | 1.63 MHz | tia |
| TIA phase margin, lower of LO running and parked | at least 45 deg | 51.6 deg | 53.9 deg | 52.9 deg | tia |
| CMFB phase margin | at least 45 deg | 111.9 deg | 104.9 deg | 115.4 deg | tia |
| start-up settling | at most 5 us | 0.38 us | 0.46 us | 0.38 us | startup |
| R_bb with the LO running | | 258 ohm | 265 ohm | 230 ohm | rx |
| DAC LSB | 2.7 to 3.3 mV | 3.12 mV | 2.76 mV | 3.21 mV | dac |
| DAC span, code 0 to -32 | at least 86.4 mV | 99.8 mV | 88.4 mV | 102.8 mV | dac |
| DAC span, code 0 to +31 | at least 83.7 mV | 96.7 mV | 85.7 mV | 99.6 mV | dac |
| TIA input minus output common mode over codes | within 20 mV | -1.6 mV | 1.9 mV | -4.3 mV | levels |
| mixer switch Ron over codes | at most 30 ohm | 11.7 ohm | 18.9 ohm | 9.2 ohm | levels |
| comparator offset sigma, 20 seeds | at most 1.5 mV | 0.66 mV | | | comparator |
| model conversion gain against the transistors | at most 1 dB | not built | | | rx |
| SAR bench, reset test and flow | | not built | | | sar, flow |

The verdict of that run was SIGNOFF OPEN: everything that failed is on the pending list.

The NF is an estimate: ngspice has no periodic noise analysis, so the LNA's .noise at 2.44 GHz and
the baseband .noise at 1 MHz, terminated by the measured R_bb, are combined through the measured
conversion gain and referred to the source EMF. The OTA's unity-gain bandwidth with the LO parked
is 133, 136 and 124 MHz at typ, slow and fast, below the 150 MHz of the first-cut target; no row
holds it.

## Set-up

The project needs the sign-off tool `signoff`, which judges every figure against the
specification's limits; its last line is the verdict, and only SIGNOFF PASS is signed off. It also
needs ngspice 45 with the XSPICE d_cosim library for Icarus Verilog (ivlng), Icarus Verilog, xschem,
Magic, Netgen and KLayout, tclsh 8.6 with tcllib, a Python with the klayout module in $PYTHON_EXE
(for the rule script and the layout plot), and the IHP SG13G2 PDK under $PDK_ROOT (default
/opt/pdk).

The main job, the whole receiver at 27 C and 1.2 V (calibration with the LO parked, then a
2.441 GHz tone at -50 dBm available from 50 ohm against a 2.440 GHz LO, the 1 MHz output measured
over 1 us after 0.5 us), on the extracted core:

    make typ

The tests:

    make test

Other targets:

| target | what it runs |
|---|---|
| make gds | layout/core.tcl in Magic, which draws kasrx_tia, kasrx_comparator and kasrx_dac from the kit's device generators and places them in kasrx_core (build/layout/kasrx_core.gds) |
| make merged | Magic's extraction of the three drawn cells through `signoff extract` (capacitance only), then layout/fingers.py, which writes each device's parallel fingers as one instance (build/merged), the netlists that signoff/kasrx.toml simulates |
| make layout | the plot of the core in doc/core_layout.png, then signoff on signoff/core.toml (DRC, LVS, extraction and the rows on each extracted cell) and on signoff/kasrx.toml |
| make corners | the locked corners and the fixed-seed mismatch runs, then the results table |
| make crossings | each block's shortest bench at the four crossings of the ranges (crossings/kasrx_crossings.toml), kept out of CI |
| make two-tone | the channel pole from a two-tone transient with the LO running, at typ (crossings/kasrx_two_tone.toml), kept out of CI |

CI runs `.ci/run`, which installs the Debian packages it uses, builds everything from source, runs
the tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | leaf cells as xschem schematics, the hand-written top kasrx_rx.spice and the logic boundary kasrx_sar.spice |
| coils/ | hexcoil.tcl, which writes the coil models coil_lg, coil_ls and coil_ld, and the L and Q routine lq.tcl |
| rtl/ | the SAR search in SystemVerilog |
| benches/ | ngspice decks and Tcl command benches; benches/lib holds the measurement routines |
| layout/ | core.tcl, the Magic script of the drawn core; rules.py, the KLayout script of the project's own rule measurements; fingers.py, which merges the parallel fingers of the extracted netlists |
| signoff/ | the sign-off configurations of the receiver and the drawn core, the locked limits and the list of open items |
| crossings/ | the configurations of the crossings run and the two-tone run, kept out of CI |
| tests/ | tcltest files for every measurement routine; tests/cases holds their inputs; tests/faults the planted faults |
| doc/ | the design review table, the record of design failures, the crossings record and the plot of the core |

The leaf schematics of the mixer, TIA, bias, comparator and DAC were first typed out by short
placement scripts that are not part of the project. The schematics themselves are the maintained
sources. They join devices by net labels, with no drawn wires.

## CPU time

One rx run at typ in the CI run above took 32.4 minutes of wall-clock time, with the machine's 8
cores shared among that run's other benches: 26.2 minutes for the receiver transient (calibration
with the LO parked, then 1.5 us with the LO running), 6.1 minutes for the transient that measures
R_bb, and seconds for the two noise runs. ngspice runs on one thread, so its CPU time is at most
these figures. The rx bench's limit is set to 80 minutes from this measurement. The whole CI run
took 32.5 minutes on 8 cores, 139 minutes of CPU time in all.
