all:
	@echo "finished"
