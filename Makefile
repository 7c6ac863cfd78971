# nenreg: build, benches and checks

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG = signoff/nenreg.toml
VVP = build/nenreg_seq.vvp
RTL = rtl/nenreg_seq.sv rtl/nenreg_seq_cosim.sv

.PHONY: all clean-bench rtl codes seq-bench fault-crossover test check signoff bench distclean

all: clean-bench

rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ -s nenreg_seq_cosim $(RTL)

codes:
	$(PYTHON) tests/cases/gen_codes.py
	git diff --exit-code tests/cases

# the clean bench at the typical corner, no mismatch samples
clean-bench: $(VVP)
	$(SIGNOFF) sim $(CONFIG) clean --corner tt --samples 0

# one bench at one corner while designing: make bench BENCH=dirty CORNER=ss_cold
BENCH ?= clean
CORNER ?= tt
bench: $(VVP)
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# sequencer testbench in Icarus; prints failures and unknown_outputs
TB = build/tb_nenreg_seq.vvp
seq-bench:
	@mkdir -p build
	@iverilog -g2012 -o $(TB) -s tb_nenreg_seq rtl/tb_nenreg_seq.sv rtl/nenreg_seq.sv
	@vvp -n $(TB) > build/tb_nenreg_seq.log; status=$$?; cat build/tb_nenreg_seq.log; \
	  grep -q '^failures = ' build/tb_nenreg_seq.log && grep -q '^unknown_outputs = ' build/tb_nenreg_seq.log && exit $$status; \
	  echo "seq-bench: the testbench printed no result" >&2; exit 1

# the planted crossover fault on a copy of the project: the clean bench at tt must fail its band
fault-crossover:
	rm -rf build/fault_crossover && mkdir -p build/fault_crossover
	rsync -a --exclude build --exclude .git ./ build/fault_crossover/
	cd build/fault_crossover && patch -p1 --batch --forward -i tests/faults/early_crossover.patch \
	  && $(MAKE) rtl && $(SIGNOFF) sim $(CONFIG) clean --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff: $(VVP)
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

check: rtl test
	@echo "signoff/pending:"; cat signoff/pending
	$(MAKE) signoff

distclean:
	rm -rf build
