# ----------------------------------------------------------------------------
# Makefile    layouts, netlists and sign-off of both kits
# ----------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
READY   := $(VENV)/installed
KITS    := sky130 sg13g2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layouts netlists cells tables sizes check test signoff analysis clean

all: layouts netlists

# python packages, in a venv that sees the machine's klayout and numpy
$(READY): pyproject.toml
	python3 -m venv --system-site-packages $(VENV)
	PIP_DISABLE_PIP_VERSION_CHECK=1 $(PYTHON) -m pip install -q -e '.[test]'
	touch $@

layouts: $(READY)
	@for kit in $(KITS); do \
	    $(PYTHON) -m mould_stim.build $$kit --gds build/$$kit/gds || exit 1; \
	done

# the committed copies under cells/ are compared with these by signoff (rebuilt)
netlists: $(READY)
	@for kit in $(KITS); do \
	    $(PYTHON) -m mould_stim.build $$kit --spice build/$$kit/spice || exit 1; \
	done

cells: $(READY)
	@for kit in $(KITS); do \
	    $(PYTHON) -m mould_stim.build $$kit --spice cells/$$kit || exit 1; \
	done

# device tables and Pelgrom and noise studies from ngspice, one thread a run,
# spread over the cores; minutes, so not part of check
tables: $(READY)
	@for kit in $(KITS); do \
	    $(PYTHON) -m mould_stim.sizing tables $$kit --work build/sizing || exit 1; \
	done

# sizing files and their budget reports from the committed tables; run
# make cells after it, so the netlists follow
sizes: $(READY)
	@for kit in $(KITS); do \
	    $(PYTHON) -m mould_stim.sizing sizes $$kit || exit 1; \
	done

test: $(READY)
	$(PYTHON) -m pytest -q tests

# every configuration runs; the target fails if any ends in SIGNOFF FAIL or ERROR
signoff: all
	@failed=""; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    start=$$(date +%s); \
	    signoff run $$config -v 2>&1 | tee build/$$name.signoff.txt; \
	    verdict=$$(tail -n 1 build/$$name.signoff.txt); \
	    echo "$$name: $$(( $$(date +%s) - start )) s"; \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) failed="$$failed $$name" ;; \
	    esac; \
	done; \
	if [ -n "$$failed" ]; then echo "sign-off failed:$$failed"; exit 1; fi

# own cross-checks of the sign-off runs: DNL and INL recomputed from every
# sample's raw file against report.json, and every noise contribution
analysis: $(READY)
	@for kit in $(KITS); do \
	    $(PYTHON) -m mould_stim.analysis dnl stim_$$kit --runs 200 > build/stim_$$kit.dnl.txt \
	        || exit 1; \
	    tail -n 1 build/stim_$$kit.dnl.txt; \
	    $(PYTHON) -m mould_stim.analysis noise stim_$$kit --runs 5 || exit 1; \
	done

# tests first, then sign-off on a fresh build and the own cross-checks
check: test signoff analysis

clean:
	rm -rf build
