# pallet-pixel: layouts, netlists, benches and sign-off.
#   make        installs the Python packages when missing, builds every layout, netlist and
#               generated bench, then runs signoff on each configuration
#   make test   the same build, pytest, the guard-ring check, signoff on each configuration once,
#               the diode, hand, delay hand and MiM checks, the charging path's headroom
#               and hand sizing, the whole pixel's hand sizing, the loop's convergence, VH joins and
#               supply estimate, the transfer bench's convergence and dead time, the review decks
#               and doc/results.md
#   make attempt-drive-first, attempt-drive-sweep
#               the MOS cells of one drive-row attempt (doc/attempts), signed off against
#               the locked primitives limits; neither make nor make test runs them
#   make attempt-headroom-base, -1, -2, -3
#               the pixel's cells of one sizing attempt for the headroom at 1.6 V, or of
#               the base variant for reference (variants/attempts, doc/attempts), their hysteresis, charge and loop
#               benches against the locked pixel limits, and the attempt's budgets;
#               neither make nor make test runs them
# Each signoff run leaves build/signoff/NAME/ (report.json, bench logs), the record of its
# commit in build/signoff/NAME.commit and its output in build/logs/.

PYTHON ?= python3
# Every step imports this checkout's package. signoff plants a fault in a copy of
# the project, and the copy must not import the original through pip's install.
export PYTHONPATH := $(CURDIR)/src$(if $(PYTHONPATH),:$(PYTHONPATH))
BUILD := build
CONFIGS := primitives pfm_pixel
ATTEMPTS := drive-first drive-sweep
HEADROOM_ATTEMPTS := $(addprefix attempt-headroom-,base 1 2 3)
LOGS := $(BUILD)/logs
# Each long target appends its name, seconds and status to this table, which
# doc/results.md prints under the CI step of make test.
TARGET_TIMES := $(BUILD)/ci/targets.tsv
timed = mkdir -p $(dir $(TARGET_TIMES)); start=$$(date +%s); $(1); status=$$?; \
  printf '%s\t%s\t%s\n' $@ $$(( $$(date +%s) - start )) $$([ $$status = 0 ] && echo ok || echo failed) >> $(TARGET_TIMES)
INSTALLED := $(BUILD)/stamp/installed

.PHONY: all views gds gds-cells netlist benches signoff test pytest check-rings check-diodes hand delay-hand mim-check headroom loop transfer loop-steps feedback-shrunk pixel-parasitics sizing pixel-hand review results clean \
        $(addprefix signoff-,$(CONFIGS)) $(addprefix attempt-,$(ATTEMPTS)) $(HEADROOM_ATTEMPTS)

all: views signoff

# The package's dependencies and pytest, once per build folder and again when
# pyproject.toml changes. The package itself is imported through PYTHONPATH.
$(INSTALLED): pyproject.toml
	$(PYTHON) -m pip install -q --disable-pip-version-check -e ".[test]"
	@mkdir -p $(@D) && touch $@

views: gds netlist benches

gds: | $(INSTALLED)
	@echo "$(PYTHON) -m pallet_pixel.build gds --out $(BUILD)"
	@$(call timed,$(PYTHON) -m pallet_pixel.build gds --out $(BUILD)); exit $$status

# only the cells named in CELLS, for a planted fault's build: the copy keeps the
# other layouts it was given, and the fault remakes only what its check reads
gds-cells: | $(INSTALLED)
	@[ -n "$(CELLS)" ] || { echo "gds-cells: name the cells in CELLS"; exit 1; }
	$(PYTHON) -m pallet_pixel.build gds --out $(BUILD) --cells $(CELLS)

netlist: | $(INSTALLED)
	$(PYTHON) -m pallet_pixel.build netlist --out $(BUILD)

benches: | $(INSTALLED)
	$(PYTHON) -m pallet_pixel.build benches --out $(BUILD)

# One signoff run per configuration; the verdict is the log's last line. A run
# that ends in FAIL or ERROR fails the target; OPEN means every failure is on
# signoff/pending.
signoff: $(addprefix signoff-,$(CONFIGS))

# The commit of each run, clean or modified (untracked files count), and the
# sha256 of its report.json go to build/signoff/NAME.commit for doc/results.md.
# signoff empties build/signoff/NAME/ on every run, so the record lies beside it.
$(addprefix signoff-,$(CONFIGS)): signoff-%: views
	@mkdir -p $(LOGS)
	@rm -f $(BUILD)/signoff/$*.commit
	@commit=$$(git rev-parse --short HEAD) && changes=$$(git status --porcelain) \
	  || { echo "signoff $*: git gave no commit to record"; exit 1; }; \
	  echo "signoff run signoff/$*.toml at $$commit"; \
	  $(call timed,signoff run signoff/$*.toml > $(LOGS)/signoff-$*.log 2>&1); \
	  tail -n 40 $(LOGS)/signoff-$*.log; \
	  if [ -f $(BUILD)/signoff/$*/report.json ]; then \
	    printf '%s %s %s\n' $$commit $$([ -z "$$changes" ] && echo clean || echo modified) \
	      $$(sha256sum < $(BUILD)/signoff/$*/report.json | cut -d ' ' -f 1) > $(BUILD)/signoff/$*.commit; fi; \
	  verdict=$$(tail -n 1 $(LOGS)/signoff-$*.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; *) echo "signoff $*: $$verdict"; exit 1 ;; esac

# one attempt set's views and its table of drive errors in build/attempts/SET, and its
# own run in build/signoff/primitives-SET
attempt_set = $(subst -,_,$*)

$(addprefix attempt-,$(ATTEMPTS)): attempt-%: | $(INSTALLED)
	@mkdir -p $(LOGS)
	rm -rf $(BUILD)/attempts/$(attempt_set)
	$(PYTHON) -m pallet_pixel.build gds --set $(attempt_set) --out $(BUILD)/attempts/$(attempt_set)
	$(PYTHON) -m pallet_pixel.build netlist --set $(attempt_set) --out $(BUILD)/attempts/$(attempt_set)
	$(PYTHON) -m pallet_pixel.build benches --set $(attempt_set) --out $(BUILD)/attempts/$(attempt_set)
	@echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ', with local changes')"
	@echo "signoff run signoff/attempts/primitives.toml -D set=$(attempt_set)"
	@signoff run signoff/attempts/primitives.toml -D set=$(attempt_set) > $(LOGS)/attempt-$*.log 2>&1; \
	  status=$$?; tail -n 40 $(LOGS)/attempt-$*.log; \
	  verdict=$$(tail -n 1 $(LOGS)/attempt-$*.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; *) echo "attempt $*: $$verdict"; exit 1 ;; esac
	$(PYTHON) -m pallet_pixel.analysis.attempts --set $(attempt_set) --build $(BUILD) > $(BUILD)/attempts/$(attempt_set)/table.md; \
	  status=$$?; cat $(BUILD)/attempts/$(attempt_set)/table.md; exit $$status

# one pixel sizing attempt: the five cells of the loop drawn from
# variants/attempts/headroom_1v6_N.yaml into build/attempts/headroom_1v6_N (N is
# base, 1, 2 or 3), its own run in build/signoff/pfm_pixel-headroom_1v6_N and its budgets in table.md beside the cells
$(HEADROOM_ATTEMPTS): attempt-headroom-%: | $(INSTALLED)
	@mkdir -p $(LOGS)
	rm -rf $(BUILD)/attempts/headroom_1v6_$*
	$(PYTHON) -m pallet_pixel.build gds --set headroom_1v6_$* --out $(BUILD)/attempts/headroom_1v6_$*
	$(PYTHON) -m pallet_pixel.build netlist --set headroom_1v6_$* --out $(BUILD)/attempts/headroom_1v6_$*
	$(PYTHON) -m pallet_pixel.build benches --set headroom_1v6_$* --out $(BUILD)/attempts/headroom_1v6_$*
	@echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- || echo ', with local changes')"
	@echo "signoff run signoff/attempts/pfm_pixel.toml -D set=headroom_1v6_$*"
	@signoff run signoff/attempts/pfm_pixel.toml -D set=headroom_1v6_$* > $(LOGS)/attempt-headroom-$*.log 2>&1; \
	  status=$$?; tail -n 40 $(LOGS)/attempt-headroom-$*.log; \
	  verdict=$$(tail -n 1 $(LOGS)/attempt-headroom-$*.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; *) echo "attempt headroom-$*: $$verdict"; exit 1 ;; esac
	$(PYTHON) -m pallet_pixel.analysis.pixel_attempts --set headroom_1v6_$* --build $(BUILD) \
	  > $(BUILD)/attempts/headroom_1v6_$*/table.md; \
	  status=$$?; cat $(BUILD)/attempts/headroom_1v6_$*/table.md; exit $$status

test: pytest check-rings signoff check-diodes hand delay-hand mim-check headroom loop transfer sizing pixel-hand review results

pytest: | $(INSTALLED)
	@echo "$(PYTHON) -m pytest -q tests"
	@$(call timed,$(PYTHON) -m pytest -q tests); exit $$status

# every built cell that sits in a guard ring: the ring is closed and holds the
# cell's diffusion, and a light window carries no metal
check-rings: gds
	@mkdir -p $(LOGS)
	$(PYTHON) -m pallet_pixel.checks.ring_check --built $(BUILD) > $(LOGS)/check-rings.log; \
	  status=$$?; grep -v ': pass ' $(LOGS)/check-rings.log; exit $$status

# each photodiode's diode segments in signoff's extracted netlist against the
# schematic, in area and perimeter; signoff's LVS compares only the summed area
check-diodes: signoff
	@mkdir -p $(LOGS)
	$(PYTHON) -m pallet_pixel.checks.diode_check --built $(BUILD) > $(LOGS)/check-diodes.log; \
	  status=$$?; grep -v '^pass ' $(LOGS)/check-diodes.log; exit $$status

# the hand calculation of the Schmitt trigger thresholds against the extracted bench at tt, 27 C
hand: signoff-pfm_pixel
	@mkdir -p $(BUILD)/hand
	$(PYTHON) -m pallet_pixel.analysis.hand --variant variants/base.yaml \
	  --values $(BUILD)/signoff/pfm_pixel/spec/values.csv > $(BUILD)/hand/hand.txt; \
	  status=$$?; cat $(BUILD)/hand/hand.txt; exit $$status

# the hand delays of the delay cell against the extracted delay bench at tt, 27 C
delay-hand: signoff-pfm_pixel
	@mkdir -p $(BUILD)/hand
	$(PYTHON) -m pallet_pixel.analysis.delay_hand --variant variants/base.yaml \
	  --values $(BUILD)/signoff/pfm_pixel/spec/values.csv > $(BUILD)/hand/delay.txt; \
	  status=$$?; cat $(BUILD)/hand/delay.txt; exit $$status

# the charging path's 1 uA point minus the ST's VH, per corner, temperature and
# VDD, against the plan's budget; a miss at 1.6 V is printed and gates nothing
headroom: signoff-pfm_pixel
	@mkdir -p $(BUILD)/hand
	$(PYTHON) -m pallet_pixel.analysis.headroom \
	  --values $(BUILD)/signoff/pfm_pixel/spec/values.csv > $(BUILD)/hand/headroom.txt; \
	  status=$$?; cat $(BUILD)/hand/headroom.txt; exit $$status

# the loop bench at T / 2000 against a quarter of the step at tt, and its
# supply current at 10 nA against a hand estimate at tt, 27 C (each fails on a
# miss); its VPD maximum against the ST's VH per corner and temperature, at
# 1.8 V and for the 10 nA point at 1.6 V, is printed and gates nothing
loop: signoff-pfm_pixel
	@mkdir -p $(BUILD)/hand
	$(PYTHON) -m pallet_pixel.analysis.loop check \
	  --values $(BUILD)/signoff/pfm_pixel/spec/values.csv > $(BUILD)/hand/loop.txt; \
	  status=$$?; cat $(BUILD)/hand/loop.txt; exit $$status

# the whole pixel's transfer bench at T / 2000 against a quarter of the step at tt
# (fails on a miss); its dead time at 30 nA against 2% of the period at every
# corner and temperature, the period spreads and the cost per period are printed
# and gate nothing
transfer: signoff-pfm_pixel
	@mkdir -p $(BUILD)/hand
	$(PYTHON) -m pallet_pixel.analysis.transfer check \
	  --values $(BUILD)/signoff/pfm_pixel/spec/values.csv > $(BUILD)/hand/transfer.txt; \
	  status=$$?; cat $(BUILD)/hand/transfer.txt; exit $$status

# outside make test: the loop's two ends at the bench's step and a quarter of it at
# ff and fs, 27 C, on the extracted cells of the last pfm_pixel signoff run
loop-steps: | $(INSTALLED)
	$(PYTHON) -m pallet_pixel.analysis.loop_steps --signoff $(BUILD)/signoff/pfm_pixel \
	  --out $(BUILD)/loop_steps --table doc/studies/loop_steps.tsv

# outside make test: the hysteresis and loop benches at tt on a copy of the
# project with the Schmitt trigger's feedback devices shrunk as the planted fault
# st_feedback_shrunk does; M3_L and M6_L override the patch's lengths for a scan.
# The copy imports this checkout's installed packages, so its stamp is set. The
# kept study tables are this target's output, so their changes do not mark the run.
# the transfer bench's two ends at tt, 27 C with the pixel extracted "rc" and "c",
# for the cost of a period that chose "c" (doc/studies/pixel_parasitics.tsv)
pixel-parasitics: views
	@mkdir -p $(LOGS)
	for kind in rc c; do \
	  $(PYTHON) -m pallet_pixel.analysis.parasitics config --parasitics $$kind --out $(BUILD)/parasitics/pixel-$$kind.toml \
	  && signoff sim $(BUILD)/parasitics/pixel-$$kind.toml transfer --corner tt > $(LOGS)/pixel-parasitics-$$kind.log 2>&1 \
	  || { tail -n 20 $(LOGS)/pixel-parasitics-$$kind.log; exit 1; }; done
	$(PYTHON) -m pallet_pixel.analysis.parasitics table --build $(BUILD) --table doc/studies/pixel_parasitics.tsv

SHRUNK := $(BUILD)/shrunk$(if $(M3_L),_m3_$(M3_L))$(if $(M6_L),_m6_$(M6_L))
SHRUNK_CELLS := schmitt charge_path delay_cell photodiode mim_array
feedback-shrunk: | $(INSTALLED)
	rm -rf $(SHRUNK) && mkdir -p $(SHRUNK)/project/build/stamp
	commit=$$(git rev-parse --short HEAD) \
	  && changes=$$(git status --porcelain --untracked-files=no -- . ':!doc/studies') \
	  && echo "$$commit$${changes:+ +}" > $(SHRUNK)/commit
	git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t $(SHRUNK)/project
	touch $(SHRUNK)/project/build/stamp/installed
	cd $(SHRUNK)/project && patch -s -p1 < tests/faults/st_feedback_shrunk.patch
	[ -z "$(M3_L)" ] || sed -i 's/^  m3: {w: 0.42, l: [0-9.]*,/  m3: {w: 0.42, l: $(M3_L),/' $(SHRUNK)/project/variants/base.yaml
	[ -z "$(M6_L)" ] || sed -i 's/^  m6: {w: 0.42, l: [0-9.]*,/  m6: {w: 0.42, l: $(M6_L),/' $(SHRUNK)/project/variants/base.yaml
	grep -E '^  m[36]:' $(SHRUNK)/project/variants/base.yaml
	cd $(SHRUNK)/project && PYTHONPATH=src $(PYTHON) -m pallet_pixel.build gds --out build --cells $(SHRUNK_CELLS) \
	  && PYTHONPATH=src $(PYTHON) -m pallet_pixel.build netlist --out build \
	  && PYTHONPATH=src $(PYTHON) -m pallet_pixel.build benches --out build
	cd $(SHRUNK)/project && for bench in hysteresis loop; do \
	  signoff sim signoff/pfm_pixel.toml $$bench --corner tt > ../$$bench.log 2>&1; status=$$?; \
	  grep '^row ' ../$$bench.log; [ $$status = 0 ] || { tail -n 20 ../$$bench.log; exit 1; }; \
	done
	$(PYTHON) -m pallet_pixel.analysis.shrunk --project $(SHRUNK)/project --table doc/studies/feedback_shrunk.tsv

# the hand sizing of the charging path's I0 against the extracted charge bench at tt, 27 C
sizing: signoff-pfm_pixel
	@mkdir -p $(BUILD)/hand
	$(PYTHON) -m pallet_pixel.analysis.sizing --variant variants/base.yaml \
	  --values $(BUILD)/signoff/pfm_pixel/spec/values.csv > $(BUILD)/hand/sizing.txt; \
	  status=$$?; cat $(BUILD)/hand/sizing.txt; exit $$status

# the hand C_total, f at the transfer points and T_pulse of the whole pixel against the
# extracted cap and transfer benches at tt, 27 C, with the figures in pixel.json for doc/results.md
pixel-hand: signoff-pfm_pixel
	@mkdir -p $(BUILD)/hand
	@rm -f $(BUILD)/hand/pixel.json
	$(PYTHON) -m pallet_pixel.analysis.pixel_hand --variant variants/base.yaml \
	  --values $(BUILD)/signoff/pfm_pixel/spec/values.csv --json $(BUILD)/hand/pixel.json > $(BUILD)/hand/pixel.txt; \
	  status=$$?; cat $(BUILD)/hand/pixel.txt; exit $$status

# the extracted capacitance of the gallery's MiM arrays against the hand value at tt, 27 C
mim-check: signoff-primitives
	@mkdir -p $(BUILD)/hand
	$(PYTHON) -m pallet_pixel.checks.mim_check \
	  --values $(BUILD)/signoff/primitives/spec/values.csv > $(BUILD)/hand/mim.txt; \
	  status=$$?; cat $(BUILD)/hand/mim.txt; exit $$status

# schematic runs of the plan review cases in doc/design_review.rst
review:
	@mkdir -p $(BUILD)/review
	@for deck in benches/review/*.sp; do \
	  name=$$(basename $$deck .sp); \
	  ngspice -b $$deck > $(BUILD)/review/$$name.txt 2>&1 || { cat $(BUILD)/review/$$name.txt; exit 1; }; \
	  if grep -qi 'error' $(BUILD)/review/$$name.txt || ! grep -qE '^(err_inverted_pct|fixed_dv|shrunk_vhys_v) = ' $(BUILD)/review/$$name.txt; then \
	    cat $(BUILD)/review/$$name.txt; echo "review $$name: no figures"; exit 1; fi; \
	  grep -E '^(gain|err|straight|fixed|shrunk)[a-z_]* = ' $(BUILD)/review/$$name.txt | sed "s/^/$$name: /"; \
	done

# doc/results.md is generated from the signoff reports and the CI step times
results: signoff check-rings check-diodes hand delay-hand headroom loop transfer sizing pixel-hand mim-check
	$(PYTHON) -m pallet_pixel.analysis.results --build $(BUILD) --out doc/results.md

clean:
	rm -rf $(BUILD) spec
