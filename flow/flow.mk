# Trim logic through the stock OpenROAD flow

.PHONY: flow

flow:
	flow/run.sh
