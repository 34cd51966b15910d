# supply rejection from a transient with the lo running, outside ci, on the samples up to the worst one of chan_psrr

PSRR_SAMPLES ?= 6
JOBS ?= 4

.PHONY: psrr-tran

psrr-tran: build
	signoff sim flow/psrr/thrax_psrr.toml chan_psrr chan_psrr_tran --corner tt --samples $(PSRR_SAMPLES) -j $(JOBS) \
		--out build/psrr
	cat build/psrr/spec/values.csv
