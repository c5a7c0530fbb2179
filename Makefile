CONFIG := signoff/correlator.toml
RATIO_RUN := build/signoff/correlator.sim.ratio/spec/ratio/tt

LAYOUT_CELLS := pcc_mult
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: deps main build test unit signoff layout layout-png

# python packages the measurements and the plot import
deps:
	python3 -m pip install -q numpy scipy matplotlib

# the whole circuit at tt in fast and slow speed, with its plot
main: deps build
	signoff sim $(CONFIG) ratio --corner tt
	python3 measure/plot_vout.py $(RATIO_RUN) doc/vout_tt.png

# generated netlists must equal their committed copies
build:
	mkdir -p build
	python3 cir/gen_pcc_ratio.py > build/pcc_ratio.sp.new
	cmp build/pcc_ratio.sp.new cir/pcc_ratio.sp
	python3 bench/gen_headroom.py > build/headroom.sp.new
	cmp build/headroom.sp.new bench/headroom.sp

test: deps build signoff unit

unit:
	python3 -m unittest discover -s tests -v

signoff:
	cat signoff/pending
	signoff run $(CONFIG)

# the drawn core: one Magic script writes every cell's GDS (never committed)
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/pcc_core.tcl
	mkdir -p build/layout
	PCC_GDS_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/pcc_core.tcl > build/layout/magic.log 2>&1
	@grep '^CELL' build/layout/magic.log

# pictures of the drawn cells
layout-png: layout
	for c in $(LAYOUT_CELLS); do klayout -zz -r layout/png.py -rd gds=build/layout/$$c.gds -rd png=build/layout/$$c.png; done
