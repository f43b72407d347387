# redfern-vga: build, tests and sign-off.
#   make layout    the drawn cells: each layout/CELL.tcl run by Magic into build/layout/ (CELL.mag
#                  and the kit's generated devices; nothing of it is committed)
#   make extract   each drawn cell extracted by Magic (signoff extract: build/extracted/CELL.spice,
#                  matched against its schematic), then its parallel fingers merged into one device
#                  each (scripts/merge_fingers.py: build/merged/CELL.spice, what the benches simulate)
#   make build     extract, then the generated sources: cells/rx_array.spice (committed, checked
#                  against its script) and build/stack.sp (the stack table's deck, not committed)
#   make png       the README's layout pictures, docs/img/layout_CELL.png, from the GDS that
#                  signoff extract writes of each drawn cell
#   make channel   the whole channel at typical: gain at each code from the supply-ramp transient
#   make test      the project's own tests, then signoff run on every configuration in signoff/
#   make stack     the stack table at ss_cold, ff_cold, ss_hot and ff_lowv: docs/stack.md (near
#                  the edge), build/stack_full.md (every device)
#   make crossings each block's shortest bench at every crossing of crossings/crossings.toml
#                  (outside CI; JOBS=N runs N benches at once, 2 by default): docs/crossings.md
#   make bench B=NAME C=CORNER   one bench at one corner while designing
#   make rx-rc     the Rx array extracted with wire resistance, Rz/R_k at the sense ports at tt
#                  (outside CI, about 3 minutes)
#   make model-records MODEL_PARAMS=FILE   the model's long records (outside CI), below
# Every target that simulates first builds what it needs: extract (and so layout), the stack
# deck for stack and bench, all of build for signoff; rx-rc extracts for itself after layout.
# Each works as the first command on a fresh clone.

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
B ?= gain
C ?= tt

LAYOUTS := $(wildcard layout/*.tcl)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build layout extract png unit test signoff channel stack crossings bench rx-rc pending clean

all: build

# The generated sources are typed out by scripts/gen_*.py. The committed ones (GEN_COMMITTED) are
# rebuilt into build/gen/ and must equal the committed copies. The stack table's deck is not
# committed: scripts/gen_stack_deck.py types it into build/stack.sp, the deck that the stack
# bench of signoff/redfern_vga.toml names, whenever a cell or the script changes.
STACK_DECK := build/stack.sp
GEN_COMMITTED := $(filter-out scripts/gen_stack_deck.py,$(wildcard scripts/gen_*.py))

build: extract $(STACK_DECK)
	@mkdir -p build/gen
	@for g in $(GEN_COMMITTED); do \
	  out=$$($(PYTHON) $$g --print-target); \
	  $(PYTHON) $$g --out build/gen/$$(basename $$out) || exit 1; \
	  cmp -s build/gen/$$(basename $$out) $$out || { echo "build: $$out differs from what $$g types out"; exit 1; }; \
	  echo "build: $$out equals the output of $$g"; \
	done

$(STACK_DECK): scripts/gen_stack_deck.py $(wildcard cells/*.spice)
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/gen_stack_deck.py --out $@.tmp && mv $@.tmp $@

# Every drawn cell from its script, into an emptied build/layout (a rerun over old files would
# read them back and draw on top of them). A script that fails or writes no CELL.mag fails.
layout:
	@rm -rf build/layout && mkdir -p build/layout
	@for t in $(LAYOUTS); do \
	  c=$$(basename $$t .tcl); \
	  ( cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$$t </dev/null ) \
	    > build/layout/$$c.log 2>&1 || { echo "layout: magic failed on $$t (build/layout/$$c.log)"; tail -20 build/layout/$$c.log; exit 1; }; \
	  [ -s build/layout/$$c.mag ] || { echo "layout: $$t wrote no build/layout/$$c.mag"; tail -20 build/layout/$$c.log; exit 1; }; \
	  echo "layout: build/layout/$$c.mag from $$t"; \
	done

extract: layout
	@mkdir -p build/merged
	@for t in $(LAYOUTS); do \
	  c=$$(basename $$t .tcl); \
	  $(SIGNOFF) extract layout/extract.toml $$c || exit 1; \
	  [ -s build/extracted/$$c.spice ] || { echo "extract: no build/extracted/$$c.spice"; exit 1; }; \
	  $(PYTHON) scripts/merge_fingers.py build/extracted/$$c.spice build/merged/$$c.spice || exit 1; \
	done

# Only the drawn cells (those with a layout script); the GDS is written by signoff extract.
PYTHON_KL ?= $(or $(PYTHON_EXE),python3)
png: extract
	@mkdir -p docs/img
	@for t in $(LAYOUTS); do \
	  c=$$(basename $$t .tcl); \
	  $(PYTHON_KL) scripts/layout_png.py build/extracted/$$c.gds docs/img/layout_$$c.png 640 || exit 1; \
	done

unit:
	$(PYTHON) -m unittest discover -s tests -v

signoff: build
	@for c in $(CONFIGS); do echo "== signoff run $$c"; $(SIGNOFF) run $$c || exit 1; done

test: build unit signoff

channel: extract
	$(SIGNOFF) sim signoff/redfern_vga.toml channel --corner tt

stack: extract $(STACK_DECK)
	$(PYTHON) scripts/stack_table.py > build/stack.md.tmp && mv build/stack.md.tmp docs/stack.md

# Outside CI: the corners beyond the locked five, one run of each bench; fails if a run
# failed or a binding row was missed, after writing the record.
JOBS ?= 2
crossings: extract
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

bench: extract $(STACK_DECK)
	$(SIGNOFF) sim signoff/redfern_vga.toml $(B) --corner $(C)

# Outside CI: the Rx array extracted with wire resistance (layout/extract_rc.toml, into build/rc/),
# then benches/rx_array_rc.sp at tt through layout/rx_array_rc.toml; the capacitance-only
# extraction is made again afterwards. Fails if the row rz_rk_ratio_rc is missed, after printing.
rx-rc: layout
	@mkdir -p build/rc
	$(SIGNOFF) extract layout/extract_rc.toml rx_array
	cp build/extracted/rx_array.spice build/rc/rx_array.spice
	$(SIGNOFF) extract layout/extract.toml rx_array
	$(SIGNOFF) sim layout/rx_array_rc.toml rx_array_rc --corner tt -j 1 --out build/rc/sim

pending:
	@cat signoff/pending

clean:
	rm -rf build

# ---- logic: the gain decoder's logic view (rtl/decoder.sv), by hand into build/ ----
#   make logic   the self-checking bench and the reset test in Icarus around the view and the
#                model (logic/run_logic.sh, in build/logic): failures, unknown_outputs
#   make flow    the view through the kit's stock OpenROAD flow, sky130hd, slow and fast corners
#                with a 5% derate (flow/run_flow.sh, into build/flow, under a minute on two
#                cores): slack_slow_ns, slack_fast_ns, violations
# signoff runs both as command benches (logic, flow) into its own run folders.
.PHONY: logic flow

logic:
	env -u SIGNOFF_DIR bash logic/run_logic.sh

flow:
	bash flow/run_flow.sh build/flow

# ---- the real-number model (model/vga_model.sv) ----
#   make model-test     its self-checking Icarus bench (model/tb_vga_model.sv), nominal
#                       parameters and a hand-written parameter file; fails on any failed check;
#                       run by unit (and so by make test)
IVERILOG ?= iverilog
VVP ?= vvp
.PHONY: model-test
unit: model-test

model-test:
	@mkdir -p build/model
	$(IVERILOG) -g2012 -o build/model/tb_vga_model model/vga_model.sv model/tb_vga_model.sv
	@$(VVP) -n build/model/tb_vga_model +expect=nominal > build/model/tb_nominal.log 2>&1; rc=$$?; \
	  cat build/model/tb_nominal.log; \
	  [ $$rc -eq 0 ] && grep -q "failures = 0$$" build/model/tb_nominal.log || { echo "model-test: nominal run failed"; exit 1; }
	@$(VVP) -n build/model/tb_vga_model +expect=case +model_params=tests/cases/model_params_check.txt > build/model/tb_case.log 2>&1; rc=$$?; \
	  cat build/model/tb_case.log; \
	  [ $$rc -eq 0 ] && grep -q "failures = 0$$" build/model/tb_case.log || { echo "model-test: case run failed"; exit 1; }

# ---- the datasheet's curves (outside CI) ----
#   make curves    small PNGs in docs/img/ (scripts/curves.py) from the files of signoff sim runs:
#                  gain at every code, HD3 against output level, the step response, the noise
#                  density and the offset histogram; then requires the layout PNGs (make png).
#                  Each run folder is a variable; the defaults are where signoff sim leaves them:
#                    signoff sim signoff/redfern_vga.toml gain --corner tt
#                    signoff sim signoff/redfern_vga.toml hd3_sweep --corner ss_cold
#                    signoff sim signoff/redfern_vga.toml step --corner tt
#                    signoff sim signoff/redfern_vga.toml noise --corner tt
#                    signoff sim signoff/redfern_vga.toml offset --corner tt --samples 30
#                  A missing file fails. matplotlib comes from a venv under build/ (pip).
RUNS ?= build/signoff
CURVE_GAIN ?= $(RUNS)/redfern_vga.sim.gain/spec/gain/tt
CURVE_HD3 ?= $(RUNS)/redfern_vga.sim.hd3_sweep/spec/hd3_sweep/ss_cold
CURVE_STEP ?= $(RUNS)/redfern_vga.sim.step/spec/step/tt
CURVE_NOISE ?= $(RUNS)/redfern_vga.sim.noise/spec/noise/tt
CURVE_OFFSET ?= $(RUNS)/redfern_vga.sim.offset
CURVES_VENV := build/venv-curves

.PHONY: curves
curves:
	@[ -x $(CURVES_VENV)/bin/python ] && $(CURVES_VENV)/bin/python -c "import matplotlib, numpy" 2>/dev/null || \
	  { $(PYTHON) -m venv $(CURVES_VENV) && $(CURVES_VENV)/bin/pip install -q matplotlib numpy; } || \
	  { echo "curves: no venv with matplotlib in $(CURVES_VENV)"; exit 1; }
	$(CURVES_VENV)/bin/python scripts/curves.py --gain $(CURVE_GAIN) --hd3 $(CURVE_HD3) \
	  --step $(CURVE_STEP) --noise $(CURVE_NOISE) --offset $(CURVE_OFFSET) --out docs/img
	@for t in $(LAYOUTS); do \
	  c=$$(basename $$t .tcl); \
	  [ -s docs/img/layout_$$c.png ] || { echo "curves: no docs/img/layout_$$c.png (make png)"; exit 1; }; \
	  echo "curves: docs/img/layout_$$c.png (make png)"; \
	done

# ---- the model's long records (outside CI) ----
#   make model-records MODEL_PARAMS=RUN/model_params.txt
#                  from the model with the parameters of one run of its command bench
#                  (signoff sim signoff/redfern_vga.toml model --corner C writes model_params.txt
#                  in its run folder; copy the folder out, since the next run empties it):
#                  linearity and 1 dB compression at every code, HD3 at 0.5 Vppd at every code,
#                  HD3 at code 7 against level, a long spectrum at code 7 (scripts/model_records.py,
#                  a few minutes on two cores). Writes docs/model-records-C.md (generated), C the
#                  corner the file's origin line names; fails on a failed run or a file with no
#                  origin line.
MODEL_PARAMS ?=
.PHONY: model-records
model-records:
	@[ -n "$(MODEL_PARAMS)" ] || { echo "model-records: set MODEL_PARAMS=RUN/model_params.txt"; exit 1; }
	@[ -f "$(MODEL_PARAMS)" ] || { echo "model-records: no $(MODEL_PARAMS)"; exit 1; }
	@c=$$(sed -n 's/^# corner \([A-Za-z0-9_]*\):.*/\1/p' "$(MODEL_PARAMS)"); \
	  [ -n "$$c" ] || { echo "model-records: $(MODEL_PARAMS) names no corner"; exit 1; }; \
	  $(PYTHON) scripts/model_records.py --params "$(MODEL_PARAMS)" --out docs/model-records-$$c.md
