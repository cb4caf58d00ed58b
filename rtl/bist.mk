# BIST controller build and tests

BIST_RTL        := rtl/lds_bist.sv rtl/lds_bist_cosim.sv
BIST_BUILD      := build/bist
BIST_LIBRARY    := $(BIST_BUILD)/lds_bist_cosim.so
BIST_VLNGGEN    := $(or $(TMPDIR),/tmp)/lipdualsupplysram-vlnggen
BIST_NGSPICE    ?= ngspice
BIST_SCRIPTS    ?= /usr/local/share/ngspice/scripts

.PHONY: bist test-bist

bist: $(BIST_LIBRARY)

# The stock verilator_shim.cpp shifts an int (1 << n), which breaks every bit
# above 31 of the 34-bit input and 37-bit output vectors. A copy with 64-bit
# shifts is placed in ./src of a work folder outside the repository, which
# vlnggen searches before its own directory.
# vlnggen quits with status 0 after a failure, so its log and output file are
# checked instead. It names the library after a .v argument, and with .sv
# sources only the bare ".so" is written, which is then renamed.
$(BIST_LIBRARY): $(BIST_RTL) rtl/bist.mk
	@echo "bist: preparing $(BIST_VLNGGEN)"
	rm -rf $(BIST_VLNGGEN)
	mkdir -p $(BIST_VLNGGEN)/src/ngspice
	cp $(BIST_SCRIPTS)/src/verilator_main.cpp $(BIST_VLNGGEN)/src/
	cp $(BIST_SCRIPTS)/src/ngspice/*.h $(BIST_VLNGGEN)/src/ngspice/
	sed 's/(1 << /(1ULL << /g' $(BIST_SCRIPTS)/src/verilator_shim.cpp \
	    > $(BIST_VLNGGEN)/src/verilator_shim.cpp
	! grep -q '(1 << ' $(BIST_VLNGGEN)/src/verilator_shim.cpp
	@echo "bist: running vlnggen, log in $(BIST_VLNGGEN)/vlnggen.log"
	cd $(BIST_VLNGGEN) && $(BIST_NGSPICE) -n vlnggen -- -j 2 --top-module lds_bist_cosim \
	    $(abspath $(BIST_RTL)) > vlnggen.log 2>&1 \
	    || { tail -n 40 vlnggen.log; exit 1; }
	@test -f $(BIST_VLNGGEN)/.so || { tail -n 40 $(BIST_VLNGGEN)/vlnggen.log; \
	    echo "bist: vlnggen built no library"; exit 1; }
	@grep -q ' \.\./src/verilator_shim\.cpp' $(BIST_VLNGGEN)/vlnggen.log \
	    || { echo "bist: vlnggen did not compile the patched shim"; exit 1; }
	@! grep -q -e '-march=native' $(BIST_VLNGGEN)/vlnggen.log \
	    || { echo "bist: -march=native found in the compiler flags"; exit 1; }
	mkdir -p $(@D)
	mv $(BIST_VLNGGEN)/.so $@
	@echo "bist: built $@"

test-bist: bist
	tests/bist/run_testbench.sh
	tests/bist/run_cosim_smoke.sh
