CONFIG := signoff/vouqa.toml
LONG := benches/long.toml
CORNER ?= tt
BENCHES := modulator tone paths psrr noise stability gmc model agreement logic flow

.PHONY: main test unit layout pex plots sweeps interferer speed crossed power supply_tone noise_power sndr_record $(BENCHES)

# whole modulator converting a -6 dBFS tone at the typical corner
main: tone

# the project's tests, ending in the sign-off run of every configuration
test: unit pex
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

unit:
	python3 -m unittest discover -s tests -v

# the core's layout, drawn from the table in layout/core.py into build/layout/
# The kit's PCell library writes its preprocessed modules into the temporary folder under fixed
# names and removes them, so layouts drawn at once (the fault builds) each get a folder of their own.
layout:
	mkdir -p build/layout
	folder=$$(mktemp -d) && TMPDIR=$$folder klayout -zz -r layout/core.py; status=$$?; rm -rf $$folder; exit $$status

# the core extracted by signoff (Magic, wiring capacitance only), with its parallel fingers merged
# into one instance each and its couplings under 0.5 fF grounded: the netlist that both configurations
# simulate (extracted key)
pex: layout
	signoff extract layout/extract.toml vouqa_core
	python3 layout/reduce_pex.py build/extracted/vouqa_core.spice build/layout/vouqa_core_pex.spice

# one bench at one corner: make paths CORNER=ss_cold
$(BENCHES): pex
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# model sweeps (level, STF, interferer, overload, interferer causes) and the long transistor runs, recorded in runs/
sweeps: pex
	signoff sim $(LONG) sweeps --corner $(CORNER)
	mkdir -p runs/sweeps
	for name in spectrum level stf interferer overload causes; do \
	  cp build/signoff/vouqa-long.sim.sweeps/spec/sweeps/$(CORNER)/sweep_$$name.txt runs/sweeps/$(CORNER)_$$name.txt; done

# transistor modulator at tt: a -20 dBFS tone alone and beside each interferer (4.8 MHz at 0 dBFS,
# 10 MHz at +6 dBFS, both), then the model on the same records
interferer: pex
	signoff sim $(LONG) interferer --corner tt

# each block's shortest bench at the crossed corners, one corner at a time
CROSSED := ss_hot_low ff_cold_low tt_rc_wcs tt_rc_bcs
crossed: pex
	for corner in $(CROSSED); do \
	  for bench in modulator psrr stability gmc startup; do \
	    signoff sim benches/crossed.toml $$bench --corner $$corner --out build/crossed/$$bench.$$corner \
	      > build/crossed.$$bench.$$corner.log 2>&1 & \
	  done; wait; \
	done
	cat build/crossed.*.log

# whole modulator at tt with 50 mV at 1 MHz on VDD beside a -6 dBFS input: the supply tone and its
# products with the input in the bitstream, input referred (4096 counted cycles)
supply_tone: pex
	signoff sim $(LONG) supply_tone --corner tt

# noise at ss_cold and 105 C against power at tt, IBIAS from 0.6 to 2.5 times with the devices as drawn
noise_power: pex
	status=0; \
	signoff sim $(LONG) noise_bias --corner ss_cold --at temp=105 --out build/noise_bias || status=1; \
	signoff sim $(LONG) power_bias --corner tt --out build/power_bias || status=1; \
	exit $$status

# supply and reference power split by block, at tt
power: pex
	signoff sim $(LONG) power --corner tt

speed: pex
	signoff sim $(LONG) speed --corner tt

# datasheet curves from the recorded runs
plots: pex
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	signoff sim $(CONFIG) tone --corner tt
	signoff sim $(CONFIG) paths --corner tt --samples 0
	python3 doc/plots.py build/signoff/vouqa.sim.tone/spec/tone/tt build/signoff/vouqa.sim.paths/spec/paths/tt runs/sweeps
	klayout -zz -r layout/picture.py

# transistor SNDR at one corner, records pooled over the tone's phase, against the model on the same records
sndr_record: pex
	signoff sim $(LONG) sndr_record --corner $(CORNER)
