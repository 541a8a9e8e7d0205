PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := kasrx_lna kasrx_mixer kasrx_tia kasrx_comparator kasrx_dac kasrx_bias
COILS := coil_lg coil_ls coil_ld
CONFIG := signoff/kasrx.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)
BUILT_COILS := $(COILS:%=build/coils/%.spice)

.PHONY: all netlist coils sar test typ signoff corners layout cal-sweep datasheet clean

all: netlist coils sar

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

build/sar/kasrx_sar.vvp: rtl/sar.sv
	@mkdir -p build/sar
	iverilog -g2012 -s sar -o $@ $<

test: all
	tclsh tests/all.tcl

# whole receiver at 27 C and 1.2 V
typ: all
	signoff sim $(CONFIG) rx --corner typ --samples 0

signoff: all
	signoff run $(CONFIG)

corners layout cal-sweep datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
