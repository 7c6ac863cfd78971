# nenreg: build, benches and checks

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG = signoff/nenreg.toml
VVP = build/nenreg_seq.vvp
PYTHON_EXE ?= python3
CORE_GDS = build/gds/nenreg_core.gds
CORE_LVS = build/layout/nenreg_core.spice
CORE_MERGED = build/extracted/nenreg_core_merged.spice
CORE_CELLS = cells/nenreg_core.spice cells/cmp_clean_n.spice cells/cmp_clean_p.spice \
  cells/qsrc_bidir.spice cells/xover_bank.spice
RTL = rtl/nenreg_seq.sv rtl/nenreg_seq_cosim.sv

.PHONY: all deps clean-bench rtl loop-break core core-png codes seq-bench test check signoff bench crossed corners model-plots profile power sine distclean

all: clean-bench

# Python packages of the measurements and their tests, for a machine that has none yet
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore numpy pytest

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ -s nenreg_seq_cosim $(RTL)

# the MDAC and OTA with the stability bench's loop breaks
LOOP_BREAK = build/stability/loop_break.spice
loop-break: $(LOOP_BREAK)

$(LOOP_BREAK): benches/loop_break.py cells/mdac.spice cells/ota.spice
	@mkdir -p $(dir $@)
	$(PYTHON) benches/loop_break.py $@

# drawn core: layout, the LVS reference without wire estimates, and the extracted netlist that
# the whole-circuit benches simulate: Magic's, with its parallel fingers merged
core: $(CORE_GDS) $(CORE_LVS) $(CORE_MERGED)

$(CORE_GDS): layout/nenreg_core.py
	@mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/nenreg_core.py $@

$(CORE_LVS): layout/lvs_netlist.py $(CORE_CELLS)
	@mkdir -p $(dir $@)
	$(PYTHON) layout/lvs_netlist.py $@

$(CORE_MERGED): $(CORE_GDS) $(CORE_LVS) layout/merge_fingers.py
	$(SIGNOFF) extract signoff/nenreg_core.toml nenreg_core
	$(PYTHON) layout/merge_fingers.py build/extracted/nenreg_core.spice $@

core-png: $(CORE_GDS)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render.py \
	  -rd gds=$(CORE_GDS) -rd png=doc/nenreg_core.png

codes:
	$(PYTHON) tests/cases/gen_codes.py
	git diff --exit-code tests/cases

# the clean bench at the typical corner, no mismatch samples
clean-bench: deps $(VVP) core $(LOOP_BREAK)
	$(SIGNOFF) sim $(CONFIG) clean --corner tt --samples 0

# one bench at one corner while designing: make bench BENCH=dirty CORNER=ss_cold
BENCH ?= clean
CORNER ?= tt
bench: deps $(VVP) core $(LOOP_BREAK)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# the clean bench on a full-scale sine just under Nyquist, outside CI
sine: deps $(VVP) core
	$(SIGNOFF) sim $(CONFIG) sine --corner tt --samples 0 --out build/sine

# a block bench at the crossed corners, outside CI: make crossed BENCH=qsrc
CROSSED = ss_cold_hv,ff_hot_lv,ss_cold_bcs,ff_hot_wcs
crossed: deps $(VVP) $(LOOP_BREAK)
	$(SIGNOFF) sim benches/crossed.toml $(BENCH) --corner $(CROSSED) --out build/crossed/$(BENCH)

# the long whole-circuit runs at reltol 1e-4, outside CI, five side by side (hours):
# the clean bench at ss_cold and ff_hot and the start-up bench at every corner
CORNERS_DIR = build/corners
CORNER_RUNS = clean:ss_cold clean:ff_hot startup:tt startup:ss_cold startup:ff_hot
corners: deps $(VVP) core
	@mkdir -p $(CORNERS_DIR)
	@for run in $(CORNER_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; \
	  $(SIGNOFF) sim benches/corners.toml $$bench --corner $$corner --samples 0 \
	    --out $(CORNERS_DIR)/$$bench-$$corner > $(CORNERS_DIR)/$$bench-$$corner.log 2>&1 & \
	done; wait
	@for run in $(CORNER_RUNS); do \
	  bench=$${run%%:*}; corner=$${run##*:}; log=$(CORNERS_DIR)/$$bench-$$corner.log; \
	  echo "== $$bench at $$corner (reltol 1e-4)"; \
	  grep -h "^$$bench $$corner: \|^row \|[Tt]ime step too small" $$log || echo "$$log holds no figure and no stop"; \
	done

# the model at the three corners, and the datasheet's band against decimation and spectrum
MODEL_RUNS = build/model
model-plots: deps $(VVP) core
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 --out $(MODEL_RUNS)
	$(PYTHON) -m model.plots $(MODEL_RUNS) doc

# simulation cost: 22 cycles of the whole circuit at tt, eight runs side by side
profile: $(VVP) core
	@mkdir -p build/profile
	@for run in 1 2 3 4 5 6 7 8; do \
	  $(SIGNOFF) sim $(CONFIG) profile --corner tt --out build/profile/$$run > build/profile/$$run.log 2>&1 & \
	done; wait
	@for run in 1 2 3 4 5 6 7 8; do \
	  grep -h "Total analysis time\|Accepted timepoints\|Rejected timepoints\|Transient iterations =" \
	    build/profile/$$run/spec/profile/tt/run.log || { echo "profile: run $$run has no accounting" >&2; exit 1; }; \
	done | awk '/analysis time/ {t += $$NF; n++} /Accepted/ {a += $$NF} /Rejected/ {r += $$NF} \
	  /iterations/ {i += $$NF} END {if (n != 8) exit 1; \
	  printf "%.1f CPU-s a cycle, %.0f accepted and %.0f rejected points a cycle, %.1f iterations a point\n", \
	  t / n / 22, a / n / 22, r / n / 22, i / (a + r)}'

# regulator power by block, 20 cycles of the whole circuit at tt
# A copy of the top level gets a 0 V source in each block's VDD pin, and a copy of the MDAC
# one in its switch drivers' VDDA pins. Every VDD pin must end up behind a probe.
POWER = build/power
power: $(VVP) core
	@mkdir -p $(POWER)
	sed -e '/^XPG /s/ VDD / vdd_phasegen /' \
	  -e '/ nenreg_core$$/s/ VDD / vdd_core /' \
	  -e '/^XC[DC][PMC] /s/ VDD / vdd_comparators /' \
	  -e '/^XS[DC][PMC]2* /s/ VDD / vdd_sources /' \
	  -e '/^XPDG /s/ VDD / vdd_sources /' \
	  -e '/^XCH[PMC] /s/ VDD / vdd_chargers /' \
	  -e '/^XSQ/s/ VDD / vdd_sequencer /' \
	  -e '/^XK[CD]M /s/VDD/vdd_setpoints/g' \
	  -e '/^\.ends nenreg/i Vphasegen VDD vdd_phasegen 0\nVcore VDD vdd_core 0\nVcomparators VDD vdd_comparators 0\nVsources VDD vdd_sources 0\nVchargers VDD vdd_chargers 0\nVsequencer VDD vdd_sequencer 0\nVsetpoints VDD vdd_setpoints 0' \
	  cells/nenreg.spice > $(POWER)/nenreg.spice
	sed -e '/^XBP/s/ VDDA / vdda_drive /' -e '/^\.ends mdac/i Vdrive VDDA vdda_drive 0' \
	  cells/mdac.spice > $(POWER)/mdac.spice
	@if grep -n '^[X+].*[ []VDDA*[] ]' $(POWER)/nenreg.spice | grep -v '^[0-9]*:XMDAC '; then \
	  echo "power: a VDD pin above has no probe" >&2; exit 1; fi
	@if ! grep -q '^XBP.* vdda_drive ' $(POWER)/mdac.spice; then echo "power: no switch driver probed" >&2; exit 1; fi
	$(SIGNOFF) sim $(CONFIG) power --corner tt --samples 0 --out $(POWER)/run

# sequencer testbench in Icarus; prints failures and unknown_outputs
TB = build/tb_nenreg_seq.vvp
seq-bench:
	@mkdir -p build
	@iverilog -g2012 -o $(TB) -s tb_nenreg_seq rtl/tb_nenreg_seq.sv rtl/nenreg_seq.sv
	@vvp -n $(TB) > build/tb_nenreg_seq.log; status=$$?; cat build/tb_nenreg_seq.log; \
	  grep -q '^failures = ' build/tb_nenreg_seq.log && grep -q '^unknown_outputs = ' build/tb_nenreg_seq.log && exit $$status; \
	  echo "seq-bench: the testbench printed no result" >&2; exit 1

test: deps
	$(PYTHON) -m pytest -q tests

signoff: $(VVP) core $(LOOP_BREAK)
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

check: rtl test
	@echo "signoff/pending:"; cat signoff/pending
	@echo "check: $$(nproc) cores, sign-off started at $$(date -u +%H:%M:%S) UTC"
	$(MAKE) signoff

distclean:
	rm -rf build
