MODEL_BUILD := build/model
MODEL_IMAGE := $(MODEL_BUILD)/ramp_source.osdi
OPENVAF ?= openvaf

.PHONY: model

model: $(MODEL_IMAGE)

$(MODEL_IMAGE): model/ramp_source.va
	mkdir -p $(MODEL_BUILD)
	$(OPENVAF) $< -o $@
