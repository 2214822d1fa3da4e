# ==========================================================================
# Makefile  brimreg build, benches and sign-off
# ==========================================================================

ifndef PDK_ROOT
$(error PDK_ROOT must point at the folder that holds ihp-sg13g2)
endif
PDK      := ihp-sg13g2
export PDK_ROOT PDK

PYTHON   ?= python3
CONFIG   := signoff/brimreg.toml
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

# signoff takes every core unless JOBS is given (make model JOBS=2)
JOBS     ?=
SIGNOFF_J = $(if $(JOBS),-j $(JOBS))

LEAVES   := bias_reference error_amplifier pass_device feedback_divider \
            miller_network output_capacitor range_buffer
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists layout extract rules pictures typ corners crossings model datasheet test clean

all: netlists

# --------------------------------------------------------------------------
# Leaf netlists from the xschem schematics
# --------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: schematics/%.sch scripts/netlist.sh
	@mkdir -p build/netlist
	scripts/netlist.sh $< build/netlist

# --------------------------------------------------------------------------
# Drawn blocks
# --------------------------------------------------------------------------
# Each script runs in a fresh Magic session, and the GDS is written from
# another one that only loads the .mag files, because a GDS written in the
# generating session lacks EXTBlock on rsil. Magic writes rppd without
# EXTBlock at all, so scripts/extblock.py adds it.

DRAWN    := bias_reference miller_network error_amplifier
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)

layout: $(DRAWN:%=build/gds/%.gds)

.PRECIOUS: build/layout/%.mag

build/layout/%.mag: layout/%.tcl
	@command -v magic >/dev/null || { echo "magic is not installed" >&2; exit 1; }
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && $(MAGIC) ../../$< < /dev/null > $*.log 2>&1 \
	    || { cat $*.log >&2; exit 1; }
	test -s $@

build/gds/%.gds: build/layout/%.mag scripts/extblock.py
	@mkdir -p build/gds
	rm -f $@
	cd build/layout && printf 'load %s\nselect top cell\nexpand\ngds write ../gds/%s.gds\nquit -noprompt\n' $* $* \
	    | $(MAGIC) > $*.gds.log 2>&1
	test -s $@
	$(PYTHON) scripts/extblock.py $@

extract: layout $(DRAWN:%=build/netlist/%.spice)
	@for name in $(DRAWN); do \
	    signoff extract signoff/$$name.toml $$name || exit 1; \
	done

# LU.b and the wide-metal spacing rules, measured by the project
rules: layout
	$(PYTHON) -m measure.layout_rules $(DRAWN:%=build/gds/%.gds)

# doc/layout_<block>.png, committed beside the documents
pictures: layout
	$(PYTHON) scripts/layout_png.py doc $(DRAWN:%=build/gds/%.gds)

# --------------------------------------------------------------------------
# Benches and sign-off
# --------------------------------------------------------------------------

BENCHES  := regulate regulation loop loop_cext startup supply_ramp bias_startup dropout \
            pass_dropout psrr noise load_step quiescent range_change model

typ: netlists layout
	signoff sim $(CONFIG) $(BENCHES) --corner typical --out build/typ $(SIGNOFF_J)

corners: netlists layout
	signoff run $(CONFIG) $(SIGNOFF_J)

# The crossings run once, outside CI, from a configuration kept out of
# signoff/ so that CI does not pick it up.
CROSSINGS := slow_cold_bcs,fast_hot_low,slow_hot_low
CROSSING_BENCHES := regulate bias_startup pass_dropout loop startup range_change

crossings: netlists layout
	signoff sim crossings/brimreg_crossings.toml $(CROSSING_BENCHES) \
	    --corner $(CROSSINGS) --out build/crossings $(SIGNOFF_J)

# --------------------------------------------------------------------------
# Datasheet
# --------------------------------------------------------------------------
# Curves and characteristics from the last whole sign-off run, which must
# come from the commit that the label names. doc/plots/long_record.png comes
# from the model, not from here.

SIGNOFF_RUN := build/signoff/brimreg
RUN_LABEL    = run of commit $(shell git describe --always --dirty)

datasheet:
	@test -f $(SIGNOFF_RUN)/spec/values.csv || { \
	    echo "datasheet: no sign-off run in $(SIGNOFF_RUN), so run make corners first" >&2; exit 1; }
	$(PYTHON) scripts/datasheet_plots.py "$(RUN_LABEL)" --run $(SIGNOFF_RUN)
	$(PYTHON) scripts/datasheet_tables.py "$(RUN_LABEL)" --run $(SIGNOFF_RUN)

# --------------------------------------------------------------------------
# Verilog-A model
# --------------------------------------------------------------------------
# The model bench measures the parameters at each corner on the transistor
# netlists, then the long records replay thousands of load steps on them.

MODEL_CORNERS := typical,slow_cold,fast_hot
MODEL_RUN     := build/model/run
MODEL_LABEL    = make model on $(shell git describe --always --dirty)

build/model/brimreg.osdi: model/brimreg.va
	@mkdir -p build/model
	openvaf $< -o $@

model: netlists layout build/model/brimreg.osdi
	signoff sim $(CONFIG) model load_step --corner $(MODEL_CORNERS) --out $(MODEL_RUN) $(SIGNOFF_J)
	$(PYTHON) -m measure.long_record $(MODEL_RUN) --corners $(MODEL_CORNERS) \
	    --out build/model/records
	$(PYTHON) scripts/model_report.py $(MODEL_RUN) build/model/records "$(MODEL_LABEL)"

test: netlists rules build/model/brimreg.osdi
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
