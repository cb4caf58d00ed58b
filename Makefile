# lipdualsupplysram

SIGNOFF ?= signoff
CONFIG  := signoff/lipdualsupplysram.toml
JOBS    ?= $(shell nproc)

.PHONY: all layout lvs pex-column presets sim-typ corners leak-blocks margins crossings crossings-mismatch crossings-macro test clean

all: bist

include rtl/bist.mk

# column slice drawn from the kit's device generators, and its picture
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON   ?= $(or $(PYTHON_EXE),python3)
COLUMN   := signoff/lds_column.toml

layout:
	$(MAGIC) layout/lds_column.tcl
	test -f build/layout/lds_column.gds
	$(PYTHON) scripts/layout_png.py build/layout/lds_column.gds doc/lds_column.png 1600

# the kit's DRC and the LVS match of the slice
lvs: layout
	$(SIGNOFF) run $(COLUMN) --only drc,lvs

# capacitance-only extraction of the slice, written to build/extracted/lds_column.spice
pex-column: layout
	$(SIGNOFF) extract $(COLUMN) lds_column

# cell presets of the whole-macro benches, named as in the extracted column
presets:
	tclsh scripts/preset.tcl xmac aaaa,5555,aaaa,5555,aaaa,5555,aaaa,5555,aaaa,5555,aaaa,5555,aaaa,5555,aaaa,5555 > benches/leak_preset.inc
	tclsh scripts/preset.tcl xmac ffff > benches/march_preset.inc
	tclsh scripts/preset.tcl xmac aaaa > benches/read_preset.inc
	tclsh scripts/preset.tcl xmac aaaa,aaaa,aaaa,aaaa,aaaa,aaaa,aaaa,aaaa,aaaa,aaaa,5555,aaaa,aaaa,aaaa,aaaa,aaaa > benches/wake_preset.inc

# whole macro through March C- at the typical corner, Va 0.8 V, Vmax 1.2 V
sim-typ: bist
	$(SIGNOFF) sim $(CONFIG) march --corner tt --at vdd=0.8 --at vmax=1.2 -j 1 --out build/sim-typ

# every transistor bench at every corner of its rows, without mismatch
corners: bist
	$(SIGNOFF) sim $(CONFIG) read march leak powerup powerdown cellleak --samples 0 -j $(JOBS) --out build/corners

# standby leakage of each block at ff_hot, Va = Vmax = 1.32 V, every block on its own supplies
leak-blocks:
	tclsh scripts/leakblocks.tcl cells build/leakblocks.inc
	$(SIGNOFF) sim $(CONFIG) leakblocks --corner ff_hot --at vdd=1.32 --at vmax=1.32 -j 1 --out build/leak-blocks

# cell and sense margins, 300 fixed-seed samples at the two worst corners of each
# The corners have the two lowest mean - 3 sigma (for the sense amplifier, the two largest
# sigma) of 30-sample runs at all five corners, as ranked in the margins document.
margins:
	$(SIGNOFF) sim $(CONFIG) snm --corner ff_hot,fs_hot --samples 300 -j $(JOBS) --out build/margins/snm
	tclsh scripts/samples.tcl build/margins/snm snm snm_mv 300
	$(SIGNOFF) sim $(CONFIG) wm --corner ss_cold,sf_cold --samples 300 -j $(JOBS) --out build/margins/wm
	tclsh scripts/samples.tcl build/margins/wm wm wm_mv 300
	$(SIGNOFF) sim $(CONFIG) offset --corner ss_cold,sf_cold --samples 300 -j $(JOBS) --out build/margins/offset
	tclsh scripts/samples.tcl build/margins/offset offset offset_mv 300

# corners and supplies that the specification's ranges allow beyond the locked corners
CROSSINGS      := crossings/lipdualsupplysram_crossings.toml
CROSS_CORNERS  := ss_hot,ff_cold,ff_wcs,ss_bcs
CROSS_HIGH     := ss_cold,ff_hot,sf_cold,fs_hot
CROSS_TOP      := ss_cold

# bitcell benches at every crossing without mismatch, and the sense amplifier with its 30 samples
# Without samples, signoff leaves out every row of these benches and runs them at the corner's
# own supplies, so each condition is given with --at. The offset row is a sigma, which a run
# without mismatch cannot give.
crossings:
	$(SIGNOFF) sim $(CROSSINGS) snm wm --corner $(CROSS_CORNERS) --at vdd=0.8 --at vmax=1.08 --samples 0 -j $(JOBS) --out build/crossings/cells
	$(SIGNOFF) sim $(CROSSINGS) snm --corner $(CROSS_CORNERS) --at vdd=1.08 --at vmax=1.08 --samples 0 -j $(JOBS) --out build/crossings/cells_top_1v08
	$(SIGNOFF) sim $(CROSSINGS) snm --corner $(CROSS_CORNERS) --at vdd=1.32 --at vmax=1.32 --samples 0 -j $(JOBS) --out build/crossings/cells_top_1v32
	$(SIGNOFF) sim $(CROSSINGS) snm wm --corner $(CROSS_HIGH) --at vdd=0.8 --at vmax=1.32 --samples 0 -j $(JOBS) --out build/crossings/cells_vmax
	$(SIGNOFF) sim $(CROSSINGS) snm wm --corner $(CROSS_TOP) --at vdd=1.32 --at vmax=1.32 --samples 0 -j $(JOBS) --out build/crossings/cells_top
	$(SIGNOFF) sim $(CROSSINGS) offset --corner $(CROSS_CORNERS) --samples 30 -j $(JOBS) --out build/crossings/offset
	tclsh scripts/samples.tcl build/crossings/offset offset offset_mv 30
	$(SIGNOFF) sim $(CROSSINGS) offset --corner $(CROSS_HIGH) --at vdd=0.8 --at vmax=1.32 --samples 30 -j $(JOBS) --out build/crossings/offset_vmax
	tclsh scripts/samples.tcl build/crossings/offset_vmax offset offset_mv 30
	$(SIGNOFF) sim $(CROSSINGS) offset --corner $(CROSS_TOP) --at vdd=1.32 --at vmax=1.32 --samples 30 -j $(JOBS) --out build/crossings/offset_top
	tclsh scripts/samples.tcl build/crossings/offset_top offset offset_mv 30

# bitcell benches at every crossing with their rows' 30 samples
crossings-mismatch:
	$(SIGNOFF) sim $(CROSSINGS) snm wm --corner $(CROSS_CORNERS) --samples 30 -j $(JOBS) --out build/crossings/mm_cells
	$(SIGNOFF) sim $(CROSSINGS) snm wm --corner $(CROSS_HIGH) --at vdd=0.8 --at vmax=1.32 --samples 30 -j $(JOBS) --out build/crossings/mm_vmax
	$(SIGNOFF) sim $(CROSSINGS) snm wm --corner $(CROSS_TOP) --at vdd=1.32 --at vmax=1.32 --samples 30 -j $(JOBS) --out build/crossings/mm_top

# whole-macro benches at every crossing: read for the periphery, powerup for the Va detector
# At the new corners the read bench runs every condition of its rows. Errors are ignored so that
# every entry runs, because signoff sim exits non-zero on any missed row, and with --at it also
# judges rows such as access_1v08 at conditions that are not theirs.
crossings-macro:
	-$(SIGNOFF) sim $(CROSSINGS) read powerup --corner $(CROSS_CORNERS) -j $(JOBS) --out build/crossings/macro
	-$(SIGNOFF) sim $(CROSSINGS) read powerup --corner $(CROSS_HIGH) --at vdd=0.8 --at vmax=1.32 -j $(JOBS) --out build/crossings/macro_vmax
	-$(SIGNOFF) sim $(CROSSINGS) read powerup --corner $(CROSS_TOP) --at vdd=1.32 --at vmax=1.32 -j $(JOBS) --out build/crossings/macro_top

test: test-bist
	tclsh tests/snm/run.tcl
	tclsh tests/measure/run.tcl
	tclsh tests/samples/run.tcl
	tclsh tests/cputime/run.tcl
	tclsh tests/leakblocks/run.tcl
	tclsh tests/preset/run.tcl

clean:
	rm -rf build
