# Ring steps and carries at the four corners, outside CI

.PHONY: ring-steps

# Sign-off runs the ring bench for its coverage rows only; this adds the fine, proportional and carry steps.
RING_STEP_RUNS := $(foreach c,tt ss_hot ss_cold ff_cold,build/ring-steps/$(c).txt)

# run with make -j4 to take the corners side by side; a failed corner is recorded and the others go on
ring-steps: $(RING_STEP_RUNS)
	@grep -H -E "^(coverage|band_overlap|fine_step|prop_|carry_|status)" $(RING_STEP_RUNS)

build/ring-steps/%.txt:
	@mkdir -p $(dir $@)
	@$(PYTHON) benches/ring.py --corner $* > $@.tmp 2> $@.log; status=$$?; \
	  echo "status = $$status" >> $@.tmp; mv $@.tmp $@
