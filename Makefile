CONFIG := signoff/correlator.toml
CORE_CONFIG := signoff/pcc_core.toml
HEADROOM_CONFIG := signoff/headroom.toml
RATIO_RUN := build/signoff/correlator.sim.ratio/spec/ratio/tt

LAYOUT_GDS := build/layout/pcc_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: deps main build test unit signoff signoff-core layout layout-png crossings

# python packages the measurements and the plot import
deps:
	python3 -m pip install -q numpy scipy matplotlib

# the whole circuit at tt in fast and slow speed, with its plot
main: deps build layout
	signoff sim $(CONFIG) ratio --corner tt
	python3 measure/plot_vout.py $(RATIO_RUN) doc/vout_tt.png

# generated netlists must equal their committed copies
build:
	mkdir -p build
	python3 cir/gen_pcc_ratio.py > build/pcc_ratio.sp.new
	cmp build/pcc_ratio.sp.new cir/pcc_ratio.sp
	python3 bench/gen_headroom.py > build/headroom.sp.new
	cmp build/headroom.sp.new bench/headroom.sp

test: deps build layout signoff unit

unit:
	python3 -m unittest discover -s tests -v

# every configuration, the drawn core's after its GDS is built; the three run
# side by side (the whole circuit's longest runs leave cores idle at the end)
# and each one's report is printed whole, in order, once all have finished
signoff: layout
	cat signoff/pending
	mkdir -p build
	for config in $(CONFIG) $(CORE_CONFIG) $(HEADROOM_CONFIG); do \
	  name=$$(basename $$config .toml); \
	  rm -f build/$$name.signoff.log build/$$name.signoff.rc; \
	  ( signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.rc ) & \
	done; wait
	status=0; for config in $(CONFIG) $(CORE_CONFIG) $(HEADROOM_CONFIG); do \
	  name=$$(basename $$config .toml); \
	  cat build/$$name.signoff.log; \
	  test "$$(cat build/$$name.signoff.rc)" = 0 || status=1; \
	done; exit $$status

signoff-core: layout
	signoff run $(CORE_CONFIG)

# the drawn core: one Magic script writes its GDS (never committed)
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/pcc_core.tcl
	mkdir -p build/layout
	PCC_GDS_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/pcc_core.tcl > build/layout/magic.log 2>&1
	@grep '^CELL' build/layout/magic.log

# picture of the drawn core
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/pcc_core.gds -rd png=doc/pcc_core.png

# each block's shortest bench at the crossings of the ranges, once, outside CI
crossings: layout
	python3 crossings/run.py
