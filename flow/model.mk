# long records on the behavioural model, outside ci; the csv files land in doc/model

MODEL_CORNER ?= tt
MODEL_RUN := build/model_records

.PHONY: model model-records

model: build/model/thrax.osdi

build/model/thrax.osdi: model/thrax.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

model-records: build
	signoff sim flow/model/thrax_model.toml model_records --corner $(MODEL_CORNER) --out $(MODEL_RUN)
	mkdir -p doc/model
	cp $(MODEL_RUN)/spec/model_records/$(MODEL_CORNER)/records/*.csv doc/model/

# the datasheet's curves from the last sign-off run and the records
VALUES ?= build/signoff/thrax/spec/values.csv

.PHONY: plots

plots:
	python3 -m thrax.plots $(VALUES) doc/model doc/figures
