# kasrx

kasrx is the in-phase channel of a 2.4 GHz zero-IF receive front end on IHP SG13G2. The antenna pin
drives an inductively degenerated cascode LNA whose gate, source and load coils are hexagonal
spirals. The LNA current is commutated by a double-balanced passive mixer, fed single-ended, into
the virtual ground of a fully differential two-stage Miller TIA. At start-up, with the LO parked, a
6-bit SAR loop clocked at 20 MHz reads the TIA output with a StrongARM comparator and trims its
offset through a signed current DAC at the TIA inputs. The quadrature channel will be a second
mixer, TIA, DAC and comparator on the same LNA output.

```
                 vdd                         lop  lon (50 ohm, 0 V to vdd)
                  |                            |    |
               coil_ld                      +--+----+--+           Rf || Cf
                  |                         |  switch  |     +------/\/\/-----+
 rfin --coil_lg--+-- kasrx_lna -- lna_out --+  quad    +- inp -+              |
                 |                          |  (Cc on  |       |  kasrx_tia   +-- bbp
              coil_ls                       |   rfp)   +- inn -+  (OTA, CMFB) +-- bbn
                 |                          +----------+   ^   |              |
                vss                                        |   +------/\/\/---+
                                              kasrx_dac ---+                  |
                                                  ^ code, half       kasrx_comparator
                                                  |                           |
                                   kasrx_sar (d_cosim of rtl/sar.sv) <--------+
                                   clk, rst_n, cal_en -> cal_done
```

## Results

Each figure below is from the schematic with the coil models, junction areas and estimated wire
loads; no layout has been extracted yet and the real-number model is not built yet. The run that
made each is named in the last column. Rows not met are listed in signoff/pending with their
figures.

RESULTS_TABLE

## Set-up

The project needs the sign-off tool `signoff`, which judges every figure against the
specification's limits; its last line is the verdict, and only SIGNOFF PASS is signed off. It also
needs ngspice 45 with the XSPICE d_cosim library for Icarus Verilog (ivlng), Icarus Verilog, xschem,
tclsh 8.6 with tcllib, and the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk).

The main job, the whole receiver at 27 C and 1.2 V (calibration with the LO parked, then a
2.441 GHz tone at -50 dBm available from 50 ohm against a 2.440 GHz LO, the 1 MHz output measured
over 1 us after 0.5 us):

    make typ

The tests:

    make test

CI runs `.ci/run`, which installs the Debian packages it uses, builds everything from source, runs
the tests, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.

## Layout of the repository

| folder | content |
|---|---|
| cells/ | leaf cells as xschem schematics, the hand-written top kasrx_rx.spice and the logic boundary kasrx_sar.spice |
| coils/ | hexcoil.tcl, which writes the coil models coil_lg, coil_ls and coil_ld, and the L and Q routine lq.tcl |
| rtl/ | the SAR search in SystemVerilog |
| benches/ | ngspice decks and Tcl command benches; benches/lib holds the measurement routines |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | tcltest files for every measurement routine; tests/cases holds their inputs |
| doc/ | the design review table and the record of design failures |

The leaf schematics of the mixer, TIA, bias, comparator and DAC were first typed out by short
placement scripts that are not part of the project. The schematics themselves are the maintained
sources. They join devices by net labels, with no drawn wires.

## CPU time

RUNTIME_NOTE
