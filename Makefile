# ---------------------------------------------------------------------------
# Makefile: build, ring check and sign-off of cluster-clamp
# ---------------------------------------------------------------------------
PYTHON  ?= python3
KITS    := sky130
export PYTHONPATH := $(CURDIR)

# Each stage prints its wall and CPU time.
STAGE = bash -c 'name=$$1; shift; TIMEFORMAT="stage $$name: wall %R s, cpu %U s user + %S s system"; time "$$@"' stage

.PHONY: all test build $(KITS:%=build-%) $(KITS:%=rings-%) $(KITS:%=signoff-%) clean

all: signoff-sky130

build: $(KITS:%=build-%)

$(KITS:%=build-%): build-%:
	$(STAGE) build-$* $(PYTHON) -m cluster_clamp.build --kit $* --out build/$*

$(KITS:%=rings-%): rings-%: build-%
	$(STAGE) rings-$* bash -c 'status=0; for guards in build/$$0/guards/*.json; do \
	  $(PYTHON) -m cluster_clamp.checks.ring --kit $$0 build/$$0/gds/$$(basename $$guards .json).gds $$guards || status=1; \
	done; exit $$status' $*

$(KITS:%=signoff-%): signoff-%: rings-%
	$(STAGE) signoff-$* signoff run signoff/clamp_$*.toml

test:
	$(STAGE) pytest $(PYTHON) -m pytest -q
	$(MAKE) $(KITS:%=signoff-%)

clean:
	rm -rf build spec
