# make crossings: each block's shortest bench once at the crossings of the specification's
# ranges (bench/crossings.toml: ss_cold, ff_hot_low, sf_high, fs_high, ff_capwcs,
# ss_capbcs), outside CI and not part of `make test`. Included by the Makefile.
#   split, sa_offset, sae_pin: the mean models (--samples 0); the figure is the circuit's
#     timing or split, which a mean-model run gives
#   snm, write: their rows' 30 fixed-seed mismatch samples, since the row's figure is the
#     worst sample (a mean-model cell says little about the worst of 30)
# Each run goes into build/crossings/BENCH-CROSSING/ (signoff's output in
# BENCH-CROSSING.log, its exit status and times in BENCH-CROSSING.rc); every run is made,
# then bench/crossings.py prints each bench's figures at each crossing in one table and
# the lines where signoff judged a row. The target fails when any run failed (signoff
# exited non-zero: an ngspice error, a failed measure, or a row missed at that crossing)
# or printed no figure. The last whole run: 1280 s of runs added up, 640 s from the first
# start to the last end, with make -j 2 (two runs at a time, 2 cores each) on 8 cores
# shared with other runs.

CROSS_CONFIG   := bench/crossings.toml
CROSS_OUT      ?= build/crossings
CROSS_JOBS     ?= 2
CROSS_BENCHES  := split sa_offset sae_pin snm write
CROSSINGS      := ss_cold ff_hot_low sf_high fs_high ff_capwcs ss_capbcs

# supply and temperature of each crossing (as in bench/crossings.toml), given again with
# --at so that a row's own `at` (read_snm at 1.08 V) does not pin them
cross_at_ss_cold    := --at vdd=1.08 --at temp=-40
cross_at_ff_hot_low := --at vdd=1.08 --at temp=85
cross_at_sf_high    := --at vdd=1.32 --at temp=-40
cross_at_fs_high    := --at vdd=1.32 --at temp=85
cross_at_ff_capwcs  := --at vdd=1.32 --at temp=-40
cross_at_ss_capbcs  := --at vdd=1.08 --at temp=85

cross_samples_split     := --samples 0
cross_samples_sa_offset := --samples 0
cross_samples_sae_pin   := --samples 0
cross_samples_snm       :=
cross_samples_write     :=

.PHONY: crossings cross-force
cross-force:

# one run: BENCH at CROSSING; records "exit-status start-s end-s" whatever the outcome,
# so that every run is made and the table shows each
define cross_run
$(CROSS_OUT)/$(1)-$(2).rc: cross-force
	@mkdir -p $(CROSS_OUT)
	@echo "crossings: $(1) at $(2)"
	@t0=$$$$(date +%s); \
	  signoff sim $(CROSS_CONFIG) $(1) --corner $(2) $(cross_at_$(2)) $(cross_samples_$(1)) \
	    -j $(CROSS_JOBS) --out $(CROSS_OUT)/$(1)-$(2) > $(CROSS_OUT)/$(1)-$(2).log 2>&1; \
	  rc=$$$$?; echo "$$$$rc $$$$t0 $$$$(date +%s)" > $$@
endef
$(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSSINGS),$(eval $(call cross_run,$(b),$(c)))))

crossings: venv $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSSINGS),$(CROSS_OUT)/$(b)-$(c).rc))
	$(PY) bench/crossings.py $(CROSS_OUT) --benches $(CROSS_BENCHES) --crossings $(CROSSINGS)
