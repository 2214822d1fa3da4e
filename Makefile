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

LEAVES   := bias_reference error_amplifier pass_device feedback_divider \
            miller_network output_capacitor range_buffer
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists schematics-check typ corners crossings test clean

all: netlists

# --------------------------------------------------------------------------
# Leaf netlists from the xschem schematics
# --------------------------------------------------------------------------

netlists: $(NETLISTS)

build/netlist/%.spice: schematics/%.sch scripts/netlist.sh
	@mkdir -p build/netlist
	scripts/netlist.sh $< build/netlist

# range_buffer carries its range_step subcircuit in its own netlist
build/netlist/range_buffer.spice: schematics/range_step.sch schematics/range_step.sym

# --------------------------------------------------------------------------
# Schematics typed out by their scripts
# --------------------------------------------------------------------------
# pass_device is regular enough to be typed out by a script, and the
# committed schematic must equal what it types.

TYPED := pass_device

schematics-check:
	@mkdir -p build/typed
	@for name in $(TYPED); do \
	    $(PYTHON) schematics/$$name.py > build/typed/$$name.sch || exit 1; \
	    cmp -s build/typed/$$name.sch schematics/$$name.sch \
	        || { echo "schematics/$$name.sch differs from what $$name.py types" >&2; exit 1; }; \
	done

# --------------------------------------------------------------------------
# Benches and sign-off
# --------------------------------------------------------------------------

BENCHES  := regulate regulation loop loop_cext startup bias_startup dropout \
            pass_dropout psrr noise load_step quiescent range_change

typ: netlists
	signoff sim $(CONFIG) $(BENCHES) --corner typical --out build/typ

corners: netlists
	signoff run $(CONFIG)

# The crossings run once, outside CI, from a configuration kept out of
# signoff/ so that CI does not pick it up.
CROSSINGS := slow_cold_bcs,fast_hot_low,slow_hot_low
CROSSING_BENCHES := regulate bias_startup pass_dropout loop startup range_change

crossings: netlists
	signoff sim crossings/brimreg_crossings.toml $(CROSSING_BENCHES) \
	    --corner $(CROSSINGS) --out build/crossings

test: schematics-check netlists
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
