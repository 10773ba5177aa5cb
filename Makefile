# ----------------------------------------------------------------------------
# Makefile    layouts, netlists and sign-off of both kits
# ----------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
READY   := $(VENV)/installed
KITS    := sky130 sg13g2
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL     := build/rtl
FORMAL  := build/formal
TIMES   := build/time

# a timed recipe runs in one shell between START and STOP, which writes
# "ITEM SECONDS STATUS" to its time file and then exits with the item's status
START = start=$$(date +%s.%N)
STOP  = status=$$?; mkdir -p $(TIMES); \
	awk -v start=$$start -v end=$$(date +%s.%N) -v item=$@ -v status=$$status \
	    'BEGIN { printf "%s %.3f %d\n", item, end - start, status }' > $(TIMES)/$@.txt; \
	exit $$status

.PHONY: all layouts netlists cells tables sizes rtl rtl-test proofs check test kit-lvs signoff analysis \
        core-time nodesets loop-tables clean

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

# the committed copies under cells/ are compared with these by signoff (rebuilt);
# the CDL views are read by the SG13G2 kit's own LVS deck
netlists: $(READY)
	@for kit in $(KITS); do \
	    $(PYTHON) -m mould_stim.build $$kit --spice build/$$kit/spice || exit 1; \
	done
	@$(PYTHON) -m mould_stim.build sg13g2 --cdl build/sg13g2/cdl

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

# bridge controller for ngspice's d_cosim
rtl: $(RTL)/bridge_ctrl.vvp

$(RTL)/bridge_ctrl.vvp: rtl/bridge_ctrl.v
	@mkdir -p $(RTL)
	iverilog -g2005 -o $@ $<

# the testbench's last line is its verdict
rtl-test:
	@$(START); ( \
	    mkdir -p $(RTL); \
	    iverilog -g2005 -o $(RTL)/bridge_ctrl_tb.vvp rtl/bridge_ctrl.v tb/bridge_ctrl_tb.v \
	        || exit 1; \
	    vvp -n $(RTL)/bridge_ctrl_tb.vvp | tee $(RTL)/bridge_ctrl_tb.txt; \
	    test "$$(tail -n 1 $(RTL)/bridge_ctrl_tb.txt)" = "TB PASS" \
	); $(STOP)

# every task of the proof file must end in PASS, so a time-out, UNKNOWN or
# a missing status fails; sby takes its file paths from the project root
proofs:
	@$(START); ( \
	    rm -rf $(FORMAL)/bridge_ctrl_*; mkdir -p $(FORMAL); \
	    tasks=$$(sby --dumptasks tb/bridge_ctrl.sby); \
	    sby -f --prefix $(FORMAL)/bridge_ctrl tb/bridge_ctrl.sby > $(FORMAL)/bridge_ctrl.txt 2>&1; \
	    rc=$$?; failed=""; \
	    for task in $$tasks; do \
	        set -- $$(cat $(FORMAL)/bridge_ctrl_$$task/status 2>/dev/null); \
	        echo "$$task: $${1:-no status} ($${3:-?} s)"; \
	        [ "$$1" = PASS ] || failed="$$failed $$task"; \
	    done; \
	    if [ -z "$$tasks" ] || [ $$rc -ne 0 ] || [ -n "$$failed" ]; then \
	        echo "proofs failed:$${failed:- sby exit $$rc}"; exit 1; \
	    fi \
	); $(STOP)

test: $(READY)
	@$(START); ( \
	    $(PYTHON) -m pytest -q tests \
	); $(STOP)

# the SG13G2 kit's KLayout LVS deck on every SG13G2 cell with a layout, beside
# signoff's Magic and netgen; one run folder a cell, spread over the cores
kit-lvs: all
	@$(START); ( \
	    $(PYTHON) -m mould_stim.kitlvs $(filter %sg13g2.toml,$(CONFIGS)) \
	        --cdl build/sg13g2/cdl --work build/kit_lvs --jobs $$(nproc) | tee build/kit_lvs.txt; \
	    test "$$(tail -n 1 build/kit_lvs.txt | cut -d: -f1)" = "KIT LVS PASS" \
	); $(STOP)

# every configuration runs; the target fails if any ends in SIGNOFF FAIL or ERROR
signoff: all rtl kit-lvs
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
# sample's raw file against report.json and the record made before the code
# steps, the held currents of codes 1, 16 and 31 against fresh operating
# points at every corner, every noise contribution and the
# bottom switch's thermal noise, and the charge of every round with the
# code-1 round at tt rerun at reltol 1e-6 and half the maximum step, both
# kits at once, every built array's group centroids and guard ring, the
# shields of every cell with a shielded net, and the mirror's ratio error, the
# pair's offset sigma and a MiM group's capacitance against hand values
analysis: $(READY)
	@$(START); ( \
	    for kit in $(KITS); do \
	        $(PYTHON) -m mould_stim.analysis dnl stim_$$kit --runs 200 \
	            --before tests/fixtures/dnl_before/stim_$$kit.csv > build/stim_$$kit.dnl.txt \
	            || exit 1; \
	        tail -n 2 build/stim_$$kit.dnl.txt; \
	        rm -rf build/signoff/stim_$$kit.sim.opcheck; \
	        signoff sim signoff/stim_$$kit.toml opcheck --schematic --samples 0 \
	            > build/stim_$$kit.opcheck.sim.txt 2>&1; \
	        $(PYTHON) -m mould_stim.analysis opcheck stim_$$kit || exit 1; \
	        $(PYTHON) -m mould_stim.analysis noise stim_$$kit --runs 5 || exit 1; \
	        $(PYTHON) -m mould_stim.analysis arrays $$kit || exit 1; \
	        $(PYTHON) -m mould_stim.analysis shield $$kit || exit 1; \
	        rm -rf build/signoff/prims_$$kit.sim.mirror_slope; \
	        signoff sim signoff/prims_$$kit.toml mirror_slope --corner tt --schematic \
	            --samples 0 > build/prims_$$kit.mirror_slope.sim.txt 2>&1; \
	        $(PYTHON) -m mould_stim.analysis primitives $$kit || exit 1; \
	        $(PYTHON) -m mould_stim.analysis mim $$kit || exit 1; \
	    done; \
	    pids=""; \
	    for kit in $(KITS); do \
	        $(PYTHON) -m mould_stim.analysis charge stim_$$kit --runs 10 --rerun-corners tt \
	            > build/stim_$$kit.charge.txt 2>&1 & pids="$$pids $$!"; \
	    done; \
	    failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	    cat build/stim_*.charge.txt; exit $$failed \
	); $(STOP)

# tests, the controller's testbench and proofs beside sign-off on a fresh
# build, which keeps the cores busy while the tests take one; then the own
# cross-checks. The time files of an earlier run are cleared first, so an item
# that never ran leaves its time missing instead of stale.
# nodesets of the core at codes 0 and 31, from fresh operating points of both
# kits at tt, ss_cold and ff_cold, found with no nodesets; regenerated by
# hand when the core changes, as a stale set only costs the operating points
# their gmin stepping
nodesets:
	@for code in 0 31; do \
	    echo "* nodeset_code$$code.inc: none while make nodesets runs" > benches/nodeset_code$$code.inc; \
	done; \
	for kit in $(KITS); do \
	    rm -rf build/signoff/stim_$$kit.sim.opcheck; \
	    signoff sim signoff/stim_$$kit.toml opcheck --corner tt,ss_cold,ff_cold --schematic \
	        --samples 0 > build/stim_$$kit.opcheck.nodesets.txt 2>&1 || exit 1; \
	done; \
	for code in 0 31; do \
	    $(PYTHON) -m mould_stim.nodeset \
	        "nodeset_code$$code.inc: the core at code $$code in the anodic phase (make nodesets)" \
	        $$code --out benches/nodeset_code$$code.inc || exit 1; \
	done

# every loop at every corner and code, from the sign-off runs of the loops
# bench (after make signoff); the tables are committed under doc/studies
loop-tables: $(READY)
	@for kit in $(KITS); do \
	    $(PYTHON) -m mould_stim.loops table $$kit build/signoff/stim_$$kit/spec/loops \
	        --command "signoff run signoff/stim_$$kit.toml" \
	        --out doc/studies/loops_$$kit.rst || exit 1; \
	done

check:
	rm -rf $(TIMES)
	$(MAKE) -j4 test rtl-test proofs signoff
	$(MAKE) analysis

# core seconds of every sign-off run and the wall time of the timed items; the
# reader needs only the standard library, so it runs without the venv
core-time:
	@python3 -m mould_stim.coretime --out build/core_time.txt

clean:
	rm -rf build
