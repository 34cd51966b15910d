# the sar through the kit's stock flow, outside sign-off

SAR_FLOW_DIR := build/sar_flow

.PHONY: sar-flow

sar-flow:
	rm -rf $(SAR_FLOW_DIR)
	mkdir -p $(SAR_FLOW_DIR)
	SIGNOFF_DIR=$(abspath $(SAR_FLOW_DIR)) sh flow/sar/run.sh
