# long mismatch sweeps, outside ci

JOBS ?= 4
SWEEPS_DIR := build/sweeps

.PHONY: offset-100

# trimmed and untrimmed offset over 100 samples at ss_hot; the spread is printed
# even where a sample misses its row, and the target then fails with signoff
offset-100: build
	signoff sim $(CONFIG) chan_cal --corner ss_hot --samples 100 -j $(JOBS) --out $(SWEEPS_DIR)/offset-100; \
	status=$$?; \
	python3 -m thrax.sweep $(CONFIG) $(SWEEPS_DIR)/offset-100/spec/values.csv --samples 100 \
		chan_cal.offset_after_mv chan_cal.offset_before_mv && exit $$status
