all:
	@echo "[ERROR DRT-0000] detailed route stopped"
	@exit 2
