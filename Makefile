SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: frame test unit signoff tools

frame: tools
	$(SIGNOFF) sim signoff/row.toml frame --corner tt
	@grep -h 'signal[0-7]_mv\|error_pct\|power_uw' build/signoff/row.sim.frame/spec/frame/tt/post.log

test: unit signoff

unit: tools
	tclsh tests/all.tcl

signoff: tools
	@for config in $(CONFIGS); do \
		echo "== $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

tools:
	@test -n "$$PDK_ROOT" || { echo "make: PDK_ROOT is not set; it must point at the folder that holds sky130A" >&2; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.tech/combined" || { echo "make: no sky130A models under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }
	@for tool in ngspice tclsh $(SIGNOFF); do \
		command -v $$tool > /dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; \
	done
