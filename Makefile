# Echlo: fractional-N LC PLL clock IP on SKY130

SIGNOFF ?= signoff
CONFIG  := signoff/echlo.toml
PYTHON  ?= python3
CORNER  ?= tt
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: deps test layout layout-plot lock whole-tt tables vco-tuning model-plot blocks clean

deps: build/.deps
build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the test command: own tests, the whole sign-off, and the open items
test: deps layout
	$(PYTHON) -m pytest -q tests
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; echo "--- signoff/pending"; cat signoff/pending; exit $$status

# the drawn prescaler (the GDS stays in build/), its netlist for LVS without the schematic's estimated
# wire loads, which the layout replaces, and its plot for the documents
PRESCALER := analog/top/prescaler.sp analog/cml_div2.sp analog/cml2cmos.sp analog/cml2cmos_ac.sp analog/phase_mux.sp
layout: deps
	$(PYTHON) layout/prescaler.py build/layout/prescaler.gds
	sed '/^cw_/d' $(PRESCALER) > build/layout/prescaler_lvs.sp

layout-plot: layout
	$(PYTHON) layout/plot.py build/layout/prescaler.gds doc/plots/prescaler_layout.png

# the main job: the closed loop at tt, with its lock-transient plot
lock: deps
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/signoff/lock_tt
	cp build/signoff/lock_tt/spec/loop/tt/lock_transient.png doc/plots/lock_tt.png

# the whole-transistor loop at one corner, timed (long)
whole-tt: deps
	ECHLO_LOOP_MODE=whole $(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/signoff/whole_tt

# kit gm/ID tables at the three corners
tables:
	for corner in tt slow fast; do \
	  $(SIGNOFF) sim $(CONFIG) char_gmid --corner $$corner --out build/signoff/char_gmid_$$corner || exit 1; \
	  cp build/signoff/char_gmid_$$corner/spec/char_gmid/$$corner/gmid_$$corner.csv doc/tables/; \
	done

# oscillator tuning curves (the vco bench; the tt plot goes to doc/plots)
vco-tuning: deps
	VCO_TUNING_DOCS=$(CURDIR)/doc $(SIGNOFF) sim $(CONFIG) vco --corner $(CORNER) --out build/signoff/vco_$(CORNER)

# phase noise by source at one corner, from the model bench, into doc/plots
model-plot: deps
	MODEL_DOCS=$(CURDIR)/doc $(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model_$(CORNER)

# every block deck at one corner
BLOCKS := bias vco vco_start vco_wake cml_div2 cml2cmos cml2cmos_ac phase_mux pcount pfd cp lpf outbuf mash
blocks:
	for block in $(BLOCKS); do \
	  $(SIGNOFF) sim $(CONFIG) blk_$$block --corner $(CORNER) --out build/signoff/blk_$${block}_$(CORNER) || exit 1; \
	done

clean:
	rm -rf build
