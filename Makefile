# ---------------------------------------------------------------------------
# Makefile: build, ring check and sign-off of cluster-clamp
# ---------------------------------------------------------------------------
PYTHON  ?= python3
KITS    := sky130
export PYTHONPATH := $(CURDIR)

# Each stage prints its wall and CPU time.
STAGE = bash -c 'name=$$1; shift; TIMEFORMAT="stage $$name: wall %R s, cpu %U s user + %S s system"; time "$$@"' stage

.PHONY: all test build $(KITS:%=build-%) $(KITS:%=rings-%) $(KITS:%=wells-%) $(KITS:%=signoff-%) $(KITS:%=chain-%) clean

all: signoff-sky130

build: $(KITS:%=build-%)

$(KITS:%=build-%): build-%:
	$(STAGE) build-$* $(PYTHON) -m cluster_clamp.build --kit $* --out build/$*

$(KITS:%=rings-%): rings-%: build-%
	$(STAGE) rings-$* bash -c 'status=0; for guards in build/$$0/guards/*.json; do \
	  $(PYTHON) -m cluster_clamp.checks.ring --kit $$0 build/$$0/gds/$$(basename $$guards .json).gds $$guards || status=1; \
	done; exit $$status' $*

# Well perimeter capacitance for the chain bench on the extracted feedback_chain, placed as xdut.
$(KITS:%=wells-%): wells-%: build-%
	$(STAGE) wells-$* bash -c 'mkdir -p build/$$0/wells && for cell in feedback_chain; do \
	  $(PYTHON) -m cluster_clamp.extract.wells --kit $$0 --instance xdut --out build/$$0/wells/$$cell.spice \
	    build/$$0/gds/$$cell.gds build/$$0/guards/$$cell.json build/$$0/spice/$$cell.spice || exit 1; \
	done' $*

$(KITS:%=signoff-%): signoff-%: rings-%
	$(STAGE) signoff-$* signoff run signoff/clamp_$*.toml

# The chain bench at the typical corner; its post-processing fails when the
# chain RC model and the extracted network disagree.
$(KITS:%=chain-%): chain-%: wells-%
	$(STAGE) chain-$* signoff sim signoff/clamp_$*.toml chain --corner typical

test:
	$(STAGE) pytest $(PYTHON) -m pytest -q -rxX
	$(MAKE) $(KITS:%=signoff-%)
	$(MAKE) $(KITS:%=chain-%)

clean:
	rm -rf build spec
