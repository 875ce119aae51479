ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := bias plate_drive spin_matrix gm_core chop_fb fold_cascode out_stage rstring
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := gm_core rstring
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

include mk/sequencer.mk
include mk/flow.mk
include mk/model.mk

.PHONY: dr12 margins offset-settling datasheet-plots offset-samples startup-mismatch dr8 dr10 crossings all netlists layout reduced png function test pytest signoff clean speed dr1 dr2 dr3 dr4 dr5 dr6 budget-patches offset-budget

all: netlists sequencer layout reduced

# channel view of each drawn cell: Magic's extraction with small couplings lumped
# to ground and shorted dummies dropped, which halves the transient benches' time
reduced: $(LAYOUTS:%=build/reduced/%.spice)

build/reduced/%.spice: build/layout/%.gds build/xschem/%.spice tools/reduce_extraction.py
	@mkdir -p $(dir $@)
	$(SIGNOFF) extract signoff/$*.toml $* > build/reduced/$*.log 2>&1 || { cat build/reduced/$*.log; exit 1; }
	$(PYTHON) tools/reduce_extraction.py build/extracted/$*.spice $@

netlists: $(NETLISTS)

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	@grep "^magic drc" build/layout/$*.log
	@test -s $@ || { tail -20 build/layout/$*.log; echo "no layout for $*"; exit 1; }

# pictures of the drawn cells for doc/, generated from the GDS
png: layout
	for cell in $(LAYOUTS); do $(KLAYOUT_PYTHON) tools/layout_png.py build/layout/$$cell.gds doc/$$cell.png || exit 1; done

# the datasheet's plots, drawn from the records under runs/
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py

# xschem exits 1 with no netlist where HOME has no .xschem
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --tcl 'set top_is_subckt 1' -o $(ROOT)/build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

function: all
	$(SIGNOFF) sim signoff/hall_fe.toml function --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: all pytest signoff

clean:
	rm -rf build spec

# design-review runs: each records its result under runs/, a miss included
VARIANT := $(PYTHON) tools/variant.py
SIM := $(SIGNOFF) sim signoff/hall_fe.toml

runs:
	mkdir -p runs

dr1: all runs
	-$(VARIANT) --bench offset --corner tt --samples 0 --patch tests/cases/dr1_load_wider.patch \
		--figure g400_uv --figure g100_uv --limit 1 --log runs/dr1.log > runs/dr1.txt; cat runs/dr1.txt

dr2: all runs
	-$(VARIANT) --bench offset --corner tt --samples 0 --patch tests/cases/dr2_tap_long.patch \
		--figure g100_uv --limit 1 --log runs/dr2.log > runs/dr2.txt; cat runs/dr2.txt

dr3: all runs
	git describe --always --dirty > runs/dr3.txt
	-for corner in ff_cold ss_cold; do for part in bias sense; do \
		$(VARIANT) --bench offset --corner $$corner --samples 0 --patch tests/cases/dr3_$${part}_late.patch \
			--figure g400_uv --figure g100_uv --limit 2 --log runs/dr3_$${corner}_$$part.log >> runs/dr3.txt; \
	done; done; cat runs/dr3.txt

NOISE_RUN := build/signoff/hall_fe.sim.noise/spec/noise/ss_hot

dr4: all runs
	-git describe --always --dirty > runs/dr4.txt; $(SIM) noise --corner ss_hot >> runs/dr4.txt 2>&1; \
	$(PYTHON) tools/noise_table.py $(NOISE_RUN)/noise_g400_detail.txt $(NOISE_RUN)/noise_g100_detail.txt >> runs/dr4.txt 2>&1; \
	cat runs/dr4.txt

dr5: all runs
	git describe --always --dirty > runs/dr5.txt
	-for corner in ss_cold ff_cold; do $(SIM) startup --corner $$corner >> runs/dr5.txt 2>&1; done; cat runs/dr5.txt

dr6: all runs
	-git describe --always --dirty > runs/dr6.txt; $(SIM) bandwidth --corner ss_hot >> runs/dr6.txt 2>&1; cat runs/dr6.txt

# start-up from both outputs at the supply with both common-mode sinks 3 % strong (design review DR12):
# settle_us must stay within the row's 25 us, so the state does not persist
DR12 := --bench startup --patch tests/cases/dr12_strong_sinks.patch --patched-only

dr12: all runs
	git describe --always --dirty > runs/dr12.txt
	-for corner in ss_cold ss_hot; do \
		$(VARIANT) $(DR12) --corner $$corner --log runs/dr12_$$corner.log >> runs/dr12.txt; done; \
	$(VARIANT) $(DR12) --corner ff_hot_low --config signoff/crossings.toml --log runs/dr12_ff_hot_low.log >> runs/dr12.txt; \
	cat runs/dr12.txt

# simulator speed of the function bench, a record and not a timed test
# CPU seconds grow with the machine's load, so the time points and the load average are recorded too.
SPEED_LOG := build/signoff/hall_fe.sim.function/spec/function/tt/run.log

speed: all runs
	@{ /usr/bin/time -f "cpu_seconds = %U" $(SIM) function --corner tt; } > runs/speed.log 2>&1; \
	cpu=$$(sed -n 's/^cpu_seconds = //p' runs/speed.log); \
	span=$$(sed -n 's/^tran [^ ]* \([0-9.]*\)u.*/\1/p' bench/function.spice | head -1); \
	points=$$(sed -n 's/^No. of Data Rows : //p' $(SPEED_LOG) | head -1); \
	test -n "$$cpu" -a -n "$$span" -a -n "$$points" || { cat runs/speed.log; echo "speed: no time or no time points"; exit 1; }; \
	echo "function bench at tt: $$cpu CPU seconds and $$points time points for $$span us simulated" > runs/speed.txt; \
	awk -v c=$$cpu -v p=$$points -v s=$$span 'BEGIN { printf "cpu_s_per_simulated_us = %.2f\ntime_points_per_simulated_us = %.0f\n", c / s, p / s }' >> runs/speed.txt; \
	echo "load_average = $$(cut -d ' ' -f 1 /proc/loadavg) on $$(nproc) cores at the end" >> runs/speed.txt; \
	cat runs/speed.txt

# start-up from both outputs at the supply with 10 mismatch samples, too long for CI
startup-mismatch: all runs
	-git describe --always --dirty > runs/startup_mismatch.txt; \
	$(SIGNOFF) sim tests/cases/startup_mismatch.toml startup --corner ss_cold,ff_cold --samples 10 \
		--out build/signoff/startup_mismatch >> runs/startup_mismatch.txt 2>&1; cat runs/startup_mismatch.txt

# residual offset of 10 mismatch samples at each corner, kept for the datasheet's plot
OFFSET_SAMPLES := build/signoff/offset_samples/spec/offset

offset-samples: all runs
	-$(SIM) offset --corner tt,ss_hot,ss_cold,ff_cold --samples 10 -j 4 --out build/signoff/offset_samples \
		> runs/offset_samples.log 2>&1; tail -4 runs/offset_samples.log
	{ echo "# generated by make offset-samples at $$(git describe --always --dirty): signoff sim offset, 10 samples at each corner"; \
	echo "corner,sample,g400_uv,g100_uv,ripple_mvpp"; \
	for corner in tt ss_hot ss_cold ff_cold; do for sample in 1 2 3 4 5 6 7 8 9 10; do \
		log=$(OFFSET_SAMPLES)/$${corner}_sample_$$sample/post.log; \
		echo "$$corner,$$sample,$$(sed -n 's/^g400_uv = //p' $$log),$$(sed -n 's/^g100_uv = //p' $$log),$$(sed -n 's/^ripple_mvpp = //p' $$log)"; \
	done; done; } > runs/offset_samples.csv

# offset at ss_cold, sample by sample, with the bench's windows (settle=1) and with each window at least
# twice as far from the release and from the range change (settle=2)
OFFSET_SETTLING := build/signoff/offset_settling/spec/offset/ss_cold

offset-settling: all runs
	-git describe --always --dirty > runs/offset_settling.txt; \
	echo "signoff sim signoff/hall_fe.toml offset --corner ss_cold --samples 10 --at settle=1,2" >> runs/offset_settling.txt; \
	$(SIM) offset --corner ss_cold --samples 10 --at settle=1,2 -j 2 \
		--out build/signoff/offset_settling >> runs/offset_settling.txt 2>&1; \
	$(PYTHON) tools/sample_compare.py $(OFFSET_SETTLING)_settle_1.0 $(OFFSET_SETTLING)_settle_2.0 \
		--figure g400_uv:1 --figure g100_uv:1 --figure ripple_mvpp >> runs/offset_settling.txt; cat runs/offset_settling.txt

# linearity at ss_hot at two point lengths (design review DR10)
dr10: all runs
	-git describe --always --dirty > runs/dr10.txt; \
	$(SIM) linearity --corner ss_hot --at point400=12e-6,18e-6 --out build/signoff/dr10 -j 2 >> runs/dr10.txt 2>&1; cat runs/dr10.txt

# the crossings' longer benches, outside CI, whose short benches are rows of signoff/crossings.toml
CROSSINGS := ff_hot_low,ss_hot_high,ss_hot_passives_low,ff_cold_passives_high,sf,fs

crossings: all runs
	-git describe --always --dirty > runs/crossings.txt; \
	$(SIGNOFF) sim signoff/crossings.toml startup --corner $(CROSSINGS) \
		--out build/signoff/crossings >> runs/crossings.txt 2>&1; \
	$(SIGNOFF) sim signoff/crossings.toml offset --samples 0 --corner $(CROSSINGS) \
		--out build/signoff/crossings_offset >> runs/crossings.txt 2>&1; cat runs/crossings.txt

# common modes, Gm1/Gm2 and plate current in static phase 0 over the supply (design review DR8),
# then Gm1 and Gm2 each from the drawn gm_core alone over the pairs' common-mode range
dr8: all runs
	-git describe --always --dirty > runs/dr8.txt; \
	$(SIM) operating --corner tt,ss_hot,ss_cold,ff_cold --at vdd=1.62,1.8,1.98 \
		--out build/signoff/dr8 >> runs/dr8.txt 2>&1; \
	$(SIGNOFF) sim tests/cases/dr8_gm.toml gm_core --corner tt,ss_hot,ss_cold,ff_cold --at vdd=1.62,1.8,1.98 \
		--at vin=0.41,0.45 --out build/signoff/dr8_gm >> runs/dr8.txt 2>&1; cat runs/dr8.txt
# saturation margins of the first stage's sinks, cascodes and loads at both ends of the supply, at 105 C
# (ss with high and low passives, ff) and at -40 C (ss, ff with low and high passives)
margins: all runs
	-git describe --always --dirty > runs/margins.txt; \
	{ $(SIM) operating --corner ss_hot,ss_cold,ff_cold --at vdd=1.62,1.98 --out build/signoff/margins -j 2; \
	$(SIGNOFF) sim signoff/crossings.toml operating --corner ff_hot_low,ss_hot_passives_low,ff_cold_passives_high \
		--at vdd=1.62,1.98 --out build/signoff/margins_crossings -j 2; } > runs/margins.log 2>&1; \
	awk '/^operating / { sub(/:$$/, "", $$3); line = $$2 " " $$3 ":"; for (i = 4; i <= NF; i++) if ($$i ~ /^margin_/) { \
			gsub(/,/, "", $$i); line = line " " $$i; if ($$i ~ /^margin_worst_mv=/) { value = substr($$i, 17) + 0; \
			if (worst == "" || value < worst) { worst = value; at = $$2 " " $$3 } } } print line; runs++ } \
		END { if (runs == 12) printf "worst margin %.1f mV at %s\n", worst, at; else print "margins: " runs " of 12 runs printed" }' \
		runs/margins.log >> runs/margins.txt; cat runs/margins.txt

# offset budget: one offset run at tt a matched group, on the schematics of every cell
# MEASURED="g400_uv=MEAN,THREE_SIGMA g100_uv=MEAN,THREE_SIGMA" skips the 10-sample mismatch run
budget-patches:
	$(PYTHON) tools/budget_cases.py

offset-budget: all runs budget-patches
	$(PYTHON) tools/offset_budget.py --jobs 3 --record runs/offset_budget.txt --log runs/offset_budget.log \
		$(foreach figure,$(MEASURED),--measured $(figure))

include mk/model_records.mk
