# giliso jobs

BENCH ?= link
CORNER ?= tt
RUN ?= build/signoff/giliso

.PHONY: check ac sim tables stimulus cases link-plot layout layout-plot datasheet crossings pulses

# run the measurement tests
check:
	python3 -m pytest -q tests

# print the pair's modes with tank stand-ins, then the preamplifier's gain and the modes with the cells
ac: layout
	cd channel && ngspice -b pair_modes.sp | grep -E '^(case|f_)'
	signoff sim signoff/giliso.toml pre_ac --corner $(CORNER)

# run one bench at one corner
sim: layout
	signoff sim signoff/giliso.toml $(BENCH) --corner $(CORNER)

# run the pattern at tt and plot in, carrier, detector and out
link-plot: layout
	signoff sim signoff/giliso.toml link --corner tt
	python3 -m giliso.datasheet build/signoff/giliso.sim.link doc link

# write the gm/ID and inverter delay tables
tables:
	python3 -m giliso.tables tables

# write the data and seed stimulus of the pattern benches
stimulus:
	python3 -m giliso.stimulus benches

# write the measurement test inputs
cases:
	python3 tests/cases/make_cases.py

# draw the receiver core into build/gds/rx_core.gds
layout:
	python3 layout/rx_core.py build/gds/rx_core.gds

# draw the core and write its picture for the README
layout-plot: layout
	python3 layout/plot.py build/gds/rx_core.gds doc/rx_core_layout.png

# write the datasheet's plots and electrical table from a whole sign-off run
datasheet: layout-plot
	python3 -m giliso.datasheet $(RUN) doc

# run the crossings outside the locked corners and write doc/crossings.md
crossings: layout
	python3 -m giliso.crossings run

# print the longest false pulse at the filter's input for 1 kV slews in 5 ns at each corner
pulses: layout
	for corner in tt ss_hot ss_cold ff_cold; do \
	  signoff sim signoff/giliso.toml cmti_pulse --corner $$corner --at data=0,1 --at dir=-1,1 \
	    --at skew_pct=0,5 --out build/pulses/$$corner || exit 1; \
	done
