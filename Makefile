SIGNOFF ?= signoff
PYTHON ?= python3
MAGIC ?= magic
CONFIG := signoff/pa.toml
CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DRAWN := pa_stack pa_autobias
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

MODEL_JOBS ?= 6
MODEL_RUN := build/model/spec/model/tt

.PHONY: FORCE typ corners test measure-test signoff layout extract model evm fixedbias vswr plots drainload decap mim

typ: extract
	$(SIGNOFF) sim $(CONFIG) typ --corner tt --out build/typ
	$(PYTHON) tools/pa_post.py typ build/typ/spec/typ/tt --table

# every bench at every corner of its rows, the model bench at each corner, and 30 mismatch samples
# at each of the five corners, as one timed signoff sim on one core for each bench and corner, JOBS
# of them at once, the longest first; build/corners/times.txt lists the CPU and wall seconds of each
JOBS ?= 8
comma := ,
CORNER_NAMES := $(subst $(comma), ,$(CORNERS))
CORNER_RUNS := $(foreach bench,track model sweep enedge harm loop startup powerdown wakeup backoff,$(foreach corner,$(CORNER_NAMES),build/corners/$(bench)/$(corner).time)) \
	build/corners/typ/tt.time

corners: extract
	@rm -rf build/corners
	$(MAKE) -j$(JOBS) $(CORNER_RUNS)
	@echo "bench corner user_s system_s wall_s" > build/corners/times.txt
	@cat $(CORNER_RUNS) >> build/corners/times.txt
	@cat build/corners/times.txt

build/corners/%.time:
	@mkdir -p $(dir $@)
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	samples=$$(test $$bench = track && echo "--samples 30"); \
	MODEL_JOBS=1 /usr/bin/time -f "$$bench $$corner %U %S %e" -o $@.part \
	  $(SIGNOFF) sim -j 1 $(CONFIG) $$bench --corner $$corner $$samples --out build/corners/$* > build/corners/$*.log 2>&1 \
	  || { tail -n 5 build/corners/$*.log >&2; exit 1; }
	@mv $@.part $@

measure-test:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do echo "== $$config"; $(SIGNOFF) run $$config; done

test: measure-test extract signoff

# always rebuilt, since a planted fault patches a script; magic writes into a scratch folder, and
# the GDS is moved into place only when the script ended cleanly
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl FORCE
	@test -f "$(MAGICRC)" || { echo "layout: no magic set-up for the kit at $(MAGICRC)" >&2; exit 1; }
	@rm -rf build/layout/$*.tmp && mkdir -p build/layout/$*.tmp
	cd build/layout/$*.tmp && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl </dev/null >magic.log 2>&1 \
	  || { tail -n 20 magic.log >&2; exit 1; }
	@test -s build/layout/$*.tmp/$*.gds || { echo "layout: magic wrote no $*.gds (build/layout/$*.tmp/magic.log)" >&2; exit 1; }
	mv build/layout/$*.tmp/$*.gds $@
	cp build/layout/$*.tmp/magic.log build/layout/$*.log && rm -rf build/layout/$*.tmp

# the whole PA is simulated on the extracted core with each transistor's fingers joined into one
# multi-finger instance, as the kit's model expects them
extract: layout
	@set -e; for cell in $(DRAWN); do \
	  $(SIGNOFF) extract -D joined= signoff/$$cell.toml $$cell; \
	  $(PYTHON) tools/merge_fingers.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice circuits/$$cell.sp; \
	done

# the model's table at tt from whole-PA runs on the extracted core, and its agreement with them
model: extract
	MODEL_JOBS=$(MODEL_JOBS) $(SIGNOFF) sim $(CONFIG) model --corner tt --out build/model
	@cat $(MODEL_RUN)/table.txt

# 802.11a OFDM through the model of the tt table, measured by the standard's receiver, with its AM,
# PM, delay and clip terms, in 16-QAM and 64-QAM unless MODULATION names one, each into
# build/evm/MODULATION; the table of an earlier make model is used as it stands
evm:
	@test -f $(MODEL_RUN)/table.txt || $(MAKE) model
	@set -e; for modulation in $(or $(MODULATION),16qam 64qam); do \
	  echo "== $$modulation"; \
	  $(PYTHON) tools/pa_evm.py $(MODEL_RUN)/table.txt --modulation $$modulation --out build/evm/$$modulation \
	    --jobs $(MODEL_JOBS); \
	done

# reference run with the control circuit replaced by a fixed source; it judges no row
fixedbias: extract
	$(SIGNOFF) sim $(CONFIG) fixedbias --corner tt,ss_cold --out build/fixedbias

# the impedance that the output network presents at the drain at the carrier, one corner at a time
# because the passive network has no driver-rail supply to follow the corners' vdd
drainload:
	@set -e; for corner in $(CORNER_NAMES); do \
	  $(SIGNOFF) sim $(CONFIG) drainload --corner $$corner --out build/drainload/$$corner | grep "drainload $$corner:"; \
	done

# the driver rail's on-chip capacitance, series resistance and leakage, at every corner
decap:
	$(SIGNOFF) sim $(CONFIG) decap --corner $(CORNERS) --out build/decap

# the IP's cap_cmim area against a quarter of the kit's recommended MIM total per chip (rule MIM.gR)
mim:
	$(PYTHON) tools/mim_area.py circuits/*.sp

# reference run that judges no row: the whole PA at full envelope into a 3:1 VSWR at eight phases
# at ff_cold, printed as the worst figures and then one line a phase
VSWR_RUN := build/vswr/spec/vswr/ff_cold

vswr: extract
	$(SIGNOFF) sim $(CONFIG) vswr --corner ff_cold --out build/vswr
	$(PYTHON) tools/pa_post.py vswr $(VSWR_RUN) --table

# the datasheet plots, from the model tables of a whole signoff run
plots:
	$(PYTHON) tools/pa_plots.py build/signoff/pa/spec/model doc

FORCE:
