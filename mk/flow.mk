# Controller place and route

.PHONY: flow

flow:
	benches/flow.sh
