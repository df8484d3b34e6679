# Logic through the stock OpenROAD flow: route violations, slack at slow and fast, power at typical
.PHONY: flow

flow:
	mkdir -p $(BUILD)/flow
	set -o pipefail; flow/run.sh | tee $(BUILD)/flow/figures.txt
