# giliso jobs

BENCH ?= link
CORNER ?= tt

.PHONY: check ac sim cases

# run the measurement tests
check:
	python3 -m pytest -q tests

# print the pair's two modes for nominal and opposite-corner tanks
ac:
	cd channel && ngspice -b pair_modes.sp | grep -E '^(case|f_)'

# run one bench at one corner
sim:
	signoff sim signoff/giliso.toml $(BENCH) --corner $(CORNER)

# write the measurement test inputs
cases:
	python3 tests/cases/make_cases.py
