SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES := sbdi_shared sbdi_half sbdi_frontend column_discharge row_clock
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: frame test unit signoff tools layout crossings

frame: tools
	$(SIGNOFF) sim signoff/row.toml frame --corner tt
	@grep -h 'signal[0-7]_mv\|error_pct\|power_uw' build/signoff/row.sim.frame/spec/frame/tt/post.log

test: unit signoff

unit: tools
	tclsh tests/all.tcl

signoff: tools layout
	@for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# each script runs in a folder of its own and writes one flat cell to build/layout/CELL.gds
layout: $(LEAVES:%=build/layout/%.gds) build/layout/sbdi_core.gds

# the core places the drawn leaves
build/layout/sbdi_core.gds: $(LEAVES:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$* $@
	@mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > ../$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "make: layout/$*.tcl wrote no $@ (see build/layout/$*.log)" >&2; exit 1; }

# outside CI: each block's shortest bench at the crossings that the supply and temperature ranges allow
CROSSING_BENCHES := efficiency loop mirror swing frame

crossings: $(CROSSING_BENCHES:%=build/crossings/%.log)

build/crossings/%.log: tools
	@mkdir -p build/crossings
	@status=0; \
	for run in "signoff/row.toml --corner ff_hot --at vdd=1.62" "signoff/row.toml --corner ss_cold --at temp=70" \
			"crossings/passives.toml --corner ss_passive_low" "crossings/passives.toml --corner ff_passive_high"; do \
		set -- $$run; config=$$1; shift; \
		echo "== $(SIGNOFF) sim $$config $* --samples 0 $$*"; \
		$(SIGNOFF) sim $$config $* --samples 0 "$$@" || status=1; \
	done > $@.part 2>&1; \
	mv $@.part $@; grep -h '^== \|^row ' $@; exit $$status

tools:
	@test -n "$$PDK_ROOT" || { echo "make: PDK_ROOT is not set; it must point at the folder that holds sky130A" >&2; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "make: no sky130A models under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }
	@for tool in ngspice tclsh magic $(SIGNOFF); do \
		command -v $$tool > /dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; \
	done
