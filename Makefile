# Blotherm build, test and sign-off

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIG := signoff/blotherm.toml
CROSSINGS := design/crossings.toml
CROSSING_CORNERS := ss_cold,ff_hot_1v62,ss_cold_passives_low,ff_hot_passives_high
ENCODER_NETS_RUN := build/signoff/blotherm.sim.power_encoder_nets/spec/power_encoder_nets/tt_fullscale_1.2
NO_ENCODER_RUN := build/signoff/blotherm.sim.power_no_encoder/spec/power_no_encoder/tt_fullscale_1.2
FLOW_HOME ?= /opt/orfs/flow

.PHONY: all setup netlists encoder flow servo tables layout layout-plot plots test signoff sine review crossings clean

all: netlists

# Python packages that the tests and plots import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest matplotlib

# The probe files take the encoder's pin load and delays from the routed encoder's timing reports
netlists: flow servo
	$(PYTHON) cells/blotherm_core.py
	$(PYTHON) benches/make_probes.py

encoder:
	bash flow/build_encoder.sh

# The encoder through the stock OpenROAD flow, build/flow, then timed at every corner
flow: encoder
	FLOW_HOME=$(FLOW_HOME) PDK_ROOT=$(PDK_ROOT) NUM_CORES=2 bash flow/route_encoder.sh

# Controller of the transition servo, in d_cosim
servo:
	bash benches/build_servo.sh

tables:
	$(PYTHON) design/tables.py

# The drawn comparator slice, build/layout/slice.gds, then the core that places it, build/layout/blotherm.gds
layout:
	$(MAGIC) layout/slice.tcl </dev/null
	$(MAGIC) layout/core.tcl </dev/null

# Plots of the drawn slice and core, doc/slice_layout.png and doc/core_layout.png
layout-plot: layout
	klayout -zz -r layout/plot.py -rd gds=build/layout/slice.gds -rd png=doc/slice_layout.png
	klayout -zz -r layout/plot.py -rd gds=build/layout/blotherm.gds -rd png=doc/core_layout.png -rd core=1

# The datasheet's plots from a finished sign-off run, RUN, whose name TITLE gives
RUN ?= build/signoff/blotherm
TITLE ?= signoff run
plots: setup
	$(PYTHON) benches/plot_sine.py $(RUN)/spec/sine doc/sine_tt.png
	$(PYTHON) benches/plot_datasheet.py linearity $(RUN)/spec/linearity doc/linearity.png --title "$(TITLE)"
	$(PYTHON) benches/plot_datasheet.py spectrum $(RUN)/spec/linearity/tt_fullscale_0.6_sample_1/model_parameters.json doc/spectrum.png --title "mismatch sample 1, $(TITLE)"
	$(PYTHON) benches/plot_datasheet.py latency "$(RUN)/spec/latency/*_fullscale_0.6" doc/latency.png --title "0.6 V range, $(TITLE)"

# Unit tests, then the whole sign-off runs and the pending list
test: setup all layout
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	signoff run signoff/core.toml
	signoff run signoff/slice.toml
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: all layout
	signoff run $(CONFIG)
	signoff run signoff/core.toml
	signoff run signoff/slice.toml

# The 117.5 MHz sine at typical, both ranges, with its codes and plot
sine: setup all layout
	signoff sim $(CONFIG) sine --corner tt
	$(PYTHON) benches/plot_sine.py build/signoff/blotherm.sim.sine/spec/sine doc/sine_tt.png

# Design review runs, outside sign-off
review: all layout
	signoff sim $(CONFIG) mux_resistance --corner tt,ss_cold,ff_hot
	signoff sim $(CONFIG) mux_resistance --corner ff_hot --at vdd=1.62
	signoff sim $(CONFIG) preamp_ac --corner tt,ss_cold,ff_hot
	signoff sim $(CONFIG) slice_headroom --corner tt,ss_cold --schematic
	signoff sim $(CONFIG) clock_skew --corner tt,ss_cold,ff_hot -j 2
	signoff sim $(CONFIG) clock_skew --corner tt --samples 30 -j 2 --out build/signoff/blotherm.sim.clock_skew_mismatch
	signoff sim $(CONFIG) clock_skew_core --corner tt,ss_cold -j 2
	signoff sim $(CONFIG) input_cap --corner tt
	signoff sim $(CONFIG) input_cap --corner tt --schematic --out build/signoff/blotherm.sim.input_cap_schematic
	signoff extract signoff/core.toml blotherm
	$(PYTHON) layout/coupling.py --core build/extracted/blotherm.spice
	$(PYTHON) benches/review/encoder_charge.py probes
	signoff sim $(CONFIG) power_encoder_nets --corner tt --at fullscale=1.2
	signoff sim $(CONFIG) power_no_encoder --corner tt --at fullscale=1.2
	$(PYTHON) benches/review/encoder_charge.py compare $(ENCODER_NETS_RUN) $(NO_ENCODER_RUN)
	signoff sim $(CONFIG) agreement_sine --corner tt --at fullscale=0.6
	signoff sim $(CONFIG) memory_split memory_slice4 --corner ss_cold --at fullscale=0.6

# The shortest bench of each block at the crossings of the specification's ranges, outside CI
# The latency bench gives the latch time constant of the latch_tau row too.
crossings: all layout
	signoff sim $(CROSSINGS) mux_resistance --corner $(CROSSING_CORNERS) -j 2
	signoff sim $(CROSSINGS) preamp_ac --corner $(CROSSING_CORNERS) -j 2
	signoff sim $(CROSSINGS) clock_skew --corner $(CROSSING_CORNERS) -j 2
	signoff sim $(CROSSINGS) latency --corner $(CROSSING_CORNERS) --at fullscale=1.2,0.6 -j 2
	signoff sim $(CROSSINGS) kickback --corner $(CROSSING_CORNERS) --at fullscale=1.2,0.6 -j 2

clean:
	rm -rf build
