XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := lands_ref lands_startup lands_bias lands_div lands_mux lands_cmp
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim test signoff transfer clean

all: netlists cosim

netlists: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $<
	@test -s $@

cosim: build/lands_encoder.vvp

build/lands_encoder.vvp: rtl/lands_encoder_cosim.sv rtl/lands_encoder.sv
	@mkdir -p build
	iverilog -g2012 -Wall -s lands_encoder_cosim -o $@ $^

clean:
	rm -rf build
