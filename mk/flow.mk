# Sequencer through the stock OpenROAD flow

.PHONY: flow

flow:
	flow/run.sh build/flow
	python3 scripts/flow_report.py build/flow/logs/ihp-sg13g2/wake_sequencer/base
