CASES := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
STAGE := sky130hd/trim_search/base

all:
	mkdir -p $(WORK_HOME)/logs/$(STAGE) $(WORK_HOME)/reports/$(STAGE) $(WORK_HOME)/results/$(STAGE)
	cp $(CASES)/flow_route_metrics.json $(WORK_HOME)/logs/$(STAGE)/5_2_route.json
	cp $(CASES)/flow_final_metrics.json $(WORK_HOME)/logs/$(STAGE)/6_report.json
	cp $(CASES)/flow_corner_slack.txt $(WORK_HOME)/reports/$(STAGE)/6_corner_slack.rpt
	touch $(WORK_HOME)/results/$(STAGE)/6_final.odb $(WORK_HOME)/results/$(STAGE)/6_final.gds
