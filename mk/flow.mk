# Controller place and route

.PHONY: flow

flow: $(CONTROLLER_DIR)/controller.v
	benches/flow.sh
