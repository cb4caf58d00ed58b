# lipdualsupplysram

SIGNOFF ?= signoff
CONFIG  := signoff/lipdualsupplysram.toml
JOBS    ?= $(shell nproc)

.PHONY: all sim-typ corners margins test clean

all: bist

include rtl/bist.mk

# whole macro through March C- at the typical corner, Va 0.8 V, Vmax 1.2 V
sim-typ: bist
	$(SIGNOFF) sim $(CONFIG) march --corner tt --at vdd=0.8 --at vmax=1.2 -j 1 --out build/sim-typ

# every transistor bench at every corner of its rows, without mismatch
corners: bist
	$(SIGNOFF) sim $(CONFIG) read march leak powerup powerdown cellleak --samples 0 -j $(JOBS) --out build/corners

# cell and sense margins, 300 fixed-seed samples at the worst corners
margins:
	$(SIGNOFF) sim $(CONFIG) snm --corner ff_hot --samples 300 -j $(JOBS) --out build/margins/snm
	$(SIGNOFF) sim $(CONFIG) wm --corner ss_cold --samples 300 -j $(JOBS) --out build/margins/wm
	$(SIGNOFF) sim $(CONFIG) offset --corner ss_cold --samples 300 -j $(JOBS) --out build/margins/offset

test: test-bist
	tclsh tests/snm/run.tcl
	tclsh tests/measure/run.tcl

clean:
	rm -rf build
