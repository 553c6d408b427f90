# ----------------------------------------------------------------------
# Makefile  simulation, trim and test targets of BUNTA
# ----------------------------------------------------------------------

CONFIG  := signoff/bunta.toml
KIT     ?= sky130
CORNER  ?= tt
DIE     ?= tt
TCLSH   ?= tclsh
SIGNOFF ?= signoff

# corner defaults: the named corner whose process it is, at its own edge
ifeq ($(CORNER),tt)
  BASE := tt
  VDD  ?= 1.80
  TEMP ?= 27
else ifeq ($(CORNER),ss)
  BASE := ss_hot
  VDD  ?= 1.62
  TEMP ?= 125
else ifeq ($(CORNER),ff)
  BASE := ff_cold
  VDD  ?= 1.98
  TEMP ?= -40
endif

SIM_BENCHES   := ac noise loop step
BLOCK_CONFIG  := signoff/bunta_schematic.toml
BLOCK_BENCHES := block_bias block_tail block_core block_cmfb

.PHONY: help sim blocks trim slope-table test tcltest signoff check-kit check-corner

help:
	@echo "make sim CORNER=tt|ss|ff [VDD=volts] [TEMP=celsius]   ac, noise, loop and step benches"
	@echo "make blocks CORNER=tt|ss|ff                          block benches alone"
	@echo "make trim DIE=tt|ss|ff|ss_lowpoly|ff_highpoly        production trim on a simulated die"
	@echo "make slope-table                                     slope table from the tempco bench"
	@echo "make draw                                            draw the core into build/gds, no sign-off"
	@echo "make layout                                          draw the core, then DRC, LVS and its extracted row"
	@echo "make pex CORNER=tt|ss|ff                             extract the core, then the post-layout benches"
	@echo "make layout-png                                      render the drawn core into doc/layout_core.png"
	@echo "make model CORNER=tt|ss|ff [VDD=volts] [TEMP=celsius] real-number model parameters into build/model"
	@echo "make eye [EYE_JOBS=n] [EYE_BITS=n]                   PRBS7 eye record of the model, doc/eye_record.md"
	@echo "make plots                                           datasheet plots into doc/"
	@echo "make test                                            tcltest and signoff run on every configuration, side by side"

# ----------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------

check-kit:
	@if [ "$(KIT)" != "sky130" ]; then \
	  echo "error: unknown kit '$(KIT)'; BUNTA is designed on sky130 only" >&2; exit 2; fi

check-corner: check-kit
	@case "$(CORNER)" in tt|ss|ff) ;; \
	  *) echo "error: unknown corner '$(CORNER)'; use CORNER=tt, ss or ff" >&2; exit 2;; esac
	@case "$(VDD)" in ''|*[!0-9.]*) echo "error: VDD must be a number of volts, not '$(VDD)'" >&2; exit 2;; esac
	@case "$(TEMP)" in ''|-|*[!0-9.-]*) echo "error: TEMP must be a number of degrees C, not '$(TEMP)'" >&2; exit 2;; esac

# ----------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------

sim: check-corner draw
	@set -e; for bench in $(SIM_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(BASE) --at vdd=$(VDD) --at temp=$(TEMP); \
	done

blocks: check-corner draw
	@set -e; for bench in $(BLOCK_BENCHES); do \
	  $(SIGNOFF) sim $(BLOCK_CONFIG) $$bench --corner $(BASE) --at vdd=$(VDD) --at temp=$(TEMP); \
	done

# ----------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------

trim: check-kit
	$(TCLSH) tcl/trim.tcl $(DIE)

slope-table: check-kit
	$(TCLSH) tcl/slope_table.tcl

# ----------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------

test: draw
	@mkdir -p $(SIGNOFF_LOGS)
	@status=0; pids=""; \
	$(MAKE) --no-print-directory tcltest model-test > $(SIGNOFF_LOGS)/tests.log 2>&1 & pids="$$pids $$!"; \
	$(call run_configs); \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "==== tcltest and model testbenches"; cat $(SIGNOFF_LOGS)/tests.log; \
	$(call print_configs); \
	exit $$status

tcltest:
	$(TCLSH) tests/all.tcl

# The configurations run side by side, because each one ends on a few long
# benches that leave most cores idle, and make test runs the tcltest cases
# and the model's testbenches beside them. Each log is printed whole once
# all have finished, and any run that fails fails the target.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
SIGNOFF_LOGS    := build/signoff_logs

define run_configs
for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > $(SIGNOFF_LOGS)/$$name.log 2>&1 & pids="$$pids $$!"; \
	done
endef

define print_configs
for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "==== signoff run $$config"; cat $(SIGNOFF_LOGS)/$$name.log; \
	done
endef

signoff: draw
	@mkdir -p $(SIGNOFF_LOGS)
	@status=0; pids=""; \
	$(call run_configs); \
	for pid in $$pids; do wait $$pid || status=1; done; \
	$(call print_configs); \
	exit $$status

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

MAGIC       ?= magic
MAGICRC     ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON      ?= $(PYTHON_EXE)
CORE_CONFIG := signoff/bunta_core.toml
PEX_BENCHES := ac noise loop cmrr

.PHONY: draw layout pex layout-png

# Magic prints a line for every placement, so its log goes to a file.
# The note beside the GDS names the commit it was drawn from, and whether
# layout/ differed from it, for the eye record.
draw: check-kit
	@mkdir -p build/gds
	@rm -f build/gds/bunta_core.gds build/gds/bunta_core.commit
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl > build/gds/draw.log 2>&1 || \
	  { tail -20 build/gds/draw.log >&2; exit 1; }
	@test -s build/gds/bunta_core.gds || { echo "error: Magic wrote no GDS, see build/gds/draw.log" >&2; exit 1; }
	@{ echo "# Generated by make draw: the commit that bunta_core.gds was drawn from"; \
	   echo "commit         = $$(git rev-parse --verify -q HEAD 2>/dev/null || echo none)"; \
	   if [ -n "$$(git status --porcelain -- layout 2>/dev/null)" ]; then changed=1; else changed=0; fi; \
	   echo "layout_changed = $$changed"; } > build/gds/bunta_core.commit

layout: draw
	$(SIGNOFF) run $(CORE_CONFIG)

pex: draw check-corner
	$(SIGNOFF) extract $(CORE_CONFIG) bunta_core
	@set -e; for bench in $(PEX_BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $(BASE); \
	done

layout-png: draw
	$(PYTHON) layout/render.py build/gds/bunta_core.gds doc/layout_core.png

# ----------------------------------------------------------------------
# Datasheet plots
# ----------------------------------------------------------------------

GNUPLOT      ?= gnuplot
PLOT_CONFIG  ?= $(CONFIG)
PLOT_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
PLOT_RUNS    := $(foreach corner,$(PLOT_CORNERS),ac:$(corner)) bw_temp:tt \
                $(foreach corner,$(PLOT_CORNERS),noise:$(corner))
PLOT_FIGURES := ac bw_temp noise

# signoff names a configuration's run folders after its top-level name
# key, or else after its file. Top-level keys stand ahead of the first
# table, where [[cell]] and [[bench]] have names of their own.
PLOT_NAME = $(or $(shell sed -n -e '/^\[/q' -e 's/^name *= *"\([^"]*\)".*/\1/p' $(PLOT_CONFIG)),$(basename $(notdir $(PLOT_CONFIG))))

.PHONY: plots

# Each deck writes its curve, plot_FIGURE.dat, into its own run folder.
# The transimpedance curve comes from the ac bench itself, the others
# from the plot_ benches. The old curve is removed before the run and the
# new one copied out after it, so a run that fails stops the target
# before a stale curve can be drawn.
plots: layout-png eye
	@mkdir -p build/plots
	@rm -f build/plots/*.dat
	@set -e; for run in $(PLOT_RUNS); do \
	  figure=$${run%%:*}; corner=$${run#*:}; \
	  bench=plot_$$figure; if [ "$$figure" = ac ]; then bench=ac; fi; \
	  folder=build/signoff/$(PLOT_NAME).sim.$$bench/spec/$$bench/$$corner; \
	  rm -f $$folder/plot_$$figure.dat; \
	  $(SIGNOFF) sim $(PLOT_CONFIG) $$bench --corner $$corner; \
	  test -s $$folder/plot_$$figure.dat || { echo "error: $$bench wrote no curve at $$corner, see $$folder/run.log" >&2; exit 1; }; \
	  cp $$folder/plot_$$figure.dat build/plots/$${figure}_$$corner.dat; \
	done
	@set -e; for figure in $(PLOT_FIGURES); do \
	  $(GNUPLOT) doc/plots/$$figure.gp; \
	done

# ----------------------------------------------------------------------
# Model and eye
# ----------------------------------------------------------------------

IVERILOG     ?= iverilog
VVP          ?= vvp
MODEL_TEST   := build/model_test
EYE_JOBS     ?= 4
EYE_BITS     ?= 100000

.PHONY: model model-test eye

# signoff empties the bench's folder before each run, so the one run
# folder left is this corner's, whatever it names the supply and
# temperature.
model: check-corner draw
	$(SIGNOFF) sim $(CONFIG) model --corner $(BASE) --at vdd=$(VDD) --at temp=$(TEMP)
	@mkdir -p build/model/$(CORNER)
	@set -e; folder=$$(ls -d build/signoff/$(basename $(notdir $(CONFIG))).sim.model/spec/model/$(BASE)_*); \
	  cp $$folder/bunta_params.svh $$folder/model_figures.txt build/model/$(CORNER)/; \
	  echo "model parameters and figures in build/model/$(CORNER)"

# The model's own testbenches run on the hand-written parameters, which
# iverilog finds under the name the model bench writes.
model-test:
	@mkdir -p $(MODEL_TEST)
	cp tests/cases/model_params.svh $(MODEL_TEST)/bunta_params.svh
	$(IVERILOG) -g2012 -I $(MODEL_TEST) -o $(MODEL_TEST)/bunta_tb.vvp model/section.sv model/bunta_tb.sv model/bunta.sv
	$(VVP) -n $(MODEL_TEST)/bunta_tb.vvp
	$(IVERILOG) -g2012 -o $(MODEL_TEST)/reference_receiver_tb.vvp model/section.sv model/reference_receiver_tb.sv model/reference_receiver.sv
	$(VVP) -n $(MODEL_TEST)/reference_receiver_tb.vvp

eye: check-kit draw
	$(TCLSH) tcl/eye.tcl -jobs $(EYE_JOBS) -bits $(EYE_BITS)
