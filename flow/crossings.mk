# crossings outside ci: each block's shortest bench at corners that the sign-off set does not hold,
# and the coils at both ends of their q and substrate capacitance

JOBS ?= 4
CROSS_DIR := build/crossings
CROSS_CORNERS := ss_cold_hv ff_hot_lv ss_hot_lowrc ss_cold_lowrc ff_cold_highrc ff_hot_highrc
CROSS_BENCHES := lna_sp lna_noise lobuf_hold chan_op bbamp_ac bbamp_loop bbamp_start bias_start bias_loop \
	dac_step comp_offset chan_rx chan_cal
COIL_BENCHES := lna_sp lna_noise chan_rx

# coil range: q 7 to 13 and 25 to 100 ff a side about the stated q of 10 and 50 ff
COIL_LOW := q=7 csub=100f
COIL_HIGH := q=13 csub=25f

.PHONY: crossings

crossings: build
	mkdir -p $(CROSS_DIR)/coil_low $(CROSS_DIR)/coil_high
	sed 's/q=10 csub=50f/$(COIL_LOW)/' cells/thrax_coil.sp > $(CROSS_DIR)/coil_low/thrax_coil.sp
	sed 's/q=10 csub=50f/$(COIL_HIGH)/' cells/thrax_coil.sp > $(CROSS_DIR)/coil_high/thrax_coil.sp
	grep -q '$(COIL_LOW)' $(CROSS_DIR)/coil_low/thrax_coil.sp
	grep -q '$(COIL_HIGH)' $(CROSS_DIR)/coil_high/thrax_coil.sp
	rm -f $(CROSS_DIR)/crossings.md
	for corner in $(CROSS_CORNERS); do \
		signoff sim flow/crossings/thrax_cross.toml $(CROSS_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
			--out $(CROSS_DIR)/$$corner > $(CROSS_DIR)/$$corner.log 2>&1 || exit 1; \
		{ echo "## $$corner"; echo; cat $(CROSS_DIR)/$$corner/spec/table.md; echo; } >> $(CROSS_DIR)/crossings.md; \
	done
	for end in low high; do \
		if [ $$end = low ]; then corners="tt ss_hot"; else corners="tt ff_cold"; fi; \
		for corner in $$corners; do \
			signoff sim flow/crossings/coil_$$end.toml $(COIL_BENCHES) --corner $$corner --samples 0 -j $(JOBS) \
				--out $(CROSS_DIR)/coil_$${end}_$$corner > $(CROSS_DIR)/coil_$${end}_$$corner.log 2>&1 || exit 1; \
			{ echo "## coil_$$end at $$corner"; echo; cat $(CROSS_DIR)/coil_$${end}_$$corner/spec/table.md; echo; } \
				>> $(CROSS_DIR)/crossings.md; \
		done; \
	done
	cat $(CROSS_DIR)/crossings.md
