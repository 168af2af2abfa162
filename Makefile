SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LEAVES := sbdi_shared sbdi_half sbdi_frontend column_discharge row_clock
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: frame test unit signoff tools layout crossings transfer noise-power

# every target that simulates builds the layouts first, since the row benches run on the extracted leaves
frame: tools layout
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

build/crossings/%.log: tools layout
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
	@for tool in ngspice tclsh magic iverilog vvp $(SIGNOFF); do \
		command -v $$tool > /dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; \
	done

# outside CI: noise parts and frame power at tt over the bias current, one run at a time
NOISE_POWER_NA := 10 14 20 28 40 56 80

# signoff sim exits non-zero whenever a row misses, as the noise row always does, so its status
# is ignored and tools/noise_power.tcl fails on any point without a complete post log
noise-power: tools layout
	@rm -rf build/noise_power
	@mkdir -p build/noise_power doc/records
	@at=$$(printf '%sn,' $(NOISE_POWER_NA)); at=$${at%,}; \
	for bench in noise frame; do \
		echo "== $(SIGNOFF) sim signoff/row.toml $$bench --corner tt --samples 0 -j 1 --at ibias_current=$$at"; \
		$(SIGNOFF) sim signoff/row.toml $$bench --corner tt --samples 0 -j 1 --at ibias_current=$$at \
			--out build/noise_power/$$bench > build/noise_power/$$bench.log 2>&1; \
		grep -h '^row ' build/noise_power/$$bench.log || true; \
	done
	@tclsh tools/noise_power.tcl build/noise_power/noise/spec/noise build/noise_power/frame/spec/frame \
		$(NOISE_POWER_NA) > build/noise_power/noise_power.csv \
		|| { echo "make: the sweep is incomplete (see build/noise_power/noise.log and frame.log)" >&2; exit 1; }
	@mv build/noise_power/noise_power.csv doc/records/noise_power.csv
	@cat doc/records/noise_power.csv

# outside CI: the model's transfer from 0 to 6 nA, with the parameters of the model bench at each corner
TRANSFER_CORNERS := tt ss_cold ff_hot sf_cold fs_cold
comma := ,
space := $(subst ,, )

# a missed agreement row still leaves its parameters, and the curve is recorded all the same
transfer: tools layout
	@rm -rf build/transfer
	@mkdir -p build/transfer doc/records
	-$(SIGNOFF) sim signoff/row.toml model --corner $(subst $(space),$(comma),$(TRANSFER_CORNERS)) \
		--out build/transfer/model > build/transfer/model.log 2>&1
	@grep -h '^row ' build/transfer/model.log
	tclsh tools/transfer.tcl build/transfer doc/records/transfer.csv doc/records/transfer_summary.csv \
		$(foreach corner,$(TRANSFER_CORNERS),$(corner)=build/transfer/model/spec/model/$(corner)/sbdi_row.params)
