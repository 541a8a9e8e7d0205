PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := kasrx_lna kasrx_mixer kasrx_tia kasrx_comparator kasrx_dac kasrx_bias
COILS := coil_lg coil_ls coil_ld
CONFIG := signoff/kasrx.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)
BUILT_COILS := $(COILS:%=build/coils/%.spice)

.PHONY: all netlist coils sar test typ signoff corners crossings two-tone gds merged layout cal-sweep datasheet clean

all: netlist coils sar gds merged

# leaf netlists
netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist build/xschem/.xschem
	HOME=$(abspath build/xschem) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath build/netlist) -N $*.spice $<
	@test -s $@

# coil models
coils: $(BUILT_COILS)

build/coils/%.spice: coils/hexcoil.tcl
	@mkdir -p build/coils
	tclsh coils/hexcoil.tcl build/coils

# calibration logic for d_cosim
sar: build/sar/kasrx_sar.vvp

build/sar/kasrx_sar.vvp: cells/kasrx_sar_pins.sv rtl/sar.sv
	@mkdir -p build/sar
	iverilog -g2012 -s sar_pins -o $@ $^

test: all
	tclsh tests/all.tcl

# whole receiver at 27 C and 1.2 V
typ: all
	signoff sim $(CONFIG) rx --corner typ --samples 0

signoff: all
	signoff run $(CONFIG)

# locked corners and the fixed-seed mismatch runs, then the results table
corners: all
	signoff run $(CONFIG) --only spec
	cat build/signoff/kasrx/spec/table.md

# each block's shortest bench at the crossings of the ranges, kept out of CI
crossings: all
	status=0; signoff run crossings/kasrx_crossings.toml || status=$$?; \
	cat build/signoff/kasrx_crossings/spec/table.md; exit $$status

# channel pole from two tones with the LO running, at typical
two-tone: all
	signoff run crossings/kasrx_two_tone.toml

# core layout from the kit's Magic device generators, its plot, then both sign-offs
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

gds:
	@mkdir -p build/layout
	rm -f build/layout/kasrx_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s build/layout/kasrx_core.gds || { tail -20 build/layout/magic.log >&2; exit 1; }

# Magic's extraction of the drawn cells through signoff, then their parallel fingers merged into
# one device each for the receiver's runs (signoff/kasrx.toml)
DRAWN := kasrx_tia kasrx_comparator kasrx_dac

merged: netlist gds
	@mkdir -p build/merged
	signoff extract signoff/core.toml $(DRAWN)
	for cell in $(DRAWN); do python3 layout/fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

layout: all
	$${PYTHON_EXE:-python3} -c "import klayout.lay as lay; view = lay.LayoutView(); \
	  view.set_config('drawing-workers', '1'); view.load_layout('build/layout/kasrx_core.gds'); \
	  view.load_layer_props('$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'); \
	  view.max_hier(); view.zoom_fit(); view.save_image('doc/core_layout.png', 900, 500)"
	signoff run signoff/core.toml
	signoff run $(CONFIG)

# 200 mismatch draws through the model at typical and at ss, wcs, 85 C and 1.08 V
SWEEP := crossings/kasrx_cal_sweep.toml
SWEEP_CORNERS := typ,ss_wcs_hot

# The ten whole sequences run beside the shorter runs, five cores against three, as two waves
# of them take about as long as all the rest on three cores.
cal-sweep: all
	@mkdir -p build/cal_sweep
	signoff sim $(SWEEP) offset_running --corner $(SWEEP_CORNERS) --samples 5 -j 5 \
	  --out build/cal_sweep/running >build/cal_sweep/running.log 2>&1 & running=$$!; status=0; \
	signoff sim $(SWEEP) model --corner $(SWEEP_CORNERS) -j 3 --out build/cal_sweep/model && \
	signoff sim $(SWEEP) offsets --corner $(SWEEP_CORNERS) --samples 20 -j 3 --out build/cal_sweep/offsets && \
	signoff sim $(SWEEP) lo_shift --corner $(SWEEP_CORNERS) --samples 20 -j 3 --out build/cal_sweep/lo_shift \
	  || status=$$?; \
	wait $$running || status=$$?; cat build/cal_sweep/running.log; exit $$status
	tclsh benches/cal_sweep.tcl build/cal_sweep doc/cal_sweep

# doc/datasheet.rst and its plots from the receiver's last signoff run, which is run first where
# there is none; an OPEN verdict still leaves a report to read
RUN := build/signoff/kasrx

datasheet:
	test -s $(RUN)/report.json || { $(MAKE) all && { signoff run $(CONFIG) || test -s $(RUN)/report.json; }; }
	python3 doc/datasheet.py $(RUN) doc

clean:
	rm -rf build
