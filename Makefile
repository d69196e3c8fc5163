# tonus-match
CONFIG := signoff/tonus_match.toml
SIM := signoff sim $(CONFIG)
VDD ?= 1.08
SAMPLES ?= 30
TYP := typ_1p20V_27C
CORNERS := typ_1p20V_27C slow_1p08V_0C fast_1p32V_85C
# process corner, supply and temperature of every crossing that the locked corners leave out
CROSSINGS := slow_1p08V_0C:1.08:85 slow_1p08V_0C:1.32:0 slow_1p08V_0C:1.32:85 \
  fast_1p32V_85C:1.08:0 fast_1p32V_85C:1.08:85 fast_1p32V_85C:1.32:0
BLOCK_BENCHES := vga vga_cm peak erramp pwm tdac ped_block stability agc

.PHONY: typ corners crossings mc ped-passives testmode logic agc ped stability restart_strobe restart_gap pwm tdac vga vga_cm peak erramp ped_block pytest test signoff pending clean

typ:
	$(SIM) loop --corner $(TYP)

corners:
	@for corner in $(CORNERS); do \
	  for xt in -346.5 -308.2 -267.8; do \
	    echo "loop at $$corner, xt = $$xt"; \
	    $(SIM) loop --corner $$corner --at xt=$$xt || exit 1; \
	  done; \
	done

# the loop at the nominal reactance and the block benches at each crossing; failures are recorded, not fatal
crossings:
	@for crossing in $(CROSSINGS); do \
	  corner=$${crossing%%:*}; rest=$${crossing#*:}; vdd=$${rest%%:*}; temp=$${rest#*:}; \
	  echo "crossing: $$corner at $$vdd V and $$temp C"; \
	  $(SIM) loop $(BLOCK_BENCHES) --corner $$corner --at vdd=$$vdd --at temp=$$temp --at xt=-308.2 \
	    --out build/crossings/$$corner-$${vdd}V-$${temp}C || echo "crossing: $$corner at $$vdd V and $$temp C failed"; \
	done

# mismatch sets of the phase-error detector at the corner whose supply is VDD
mc:
	@corner=$$(case "$(VDD)" in 1.08) echo slow_1p08V_0C;; 1.2) echo $(TYP);; 1.32) echo fast_1p32V_85C;; *) echo none;; esac); \
	if [ "$$corner" = none ]; then echo "no corner at VDD=$(VDD); use 1.08, 1.2 or 1.32"; exit 1; fi; \
	for vsense in 0.063 0.2; do \
	  echo "ped at $$corner, vsense = $$vsense, $(SAMPLES) samples"; \
	  $(SIM) ped --corner $$corner --samples $(SAMPLES) --at vsense=$$vsense || exit 1; \
	done

testmode:
	$(SIM) testmode --corner $(TYP)

logic:
	$(SIM) logic --corner $(TYP)

agc ped stability restart_strobe restart_gap pwm tdac vga vga_cm peak erramp ped_block:
	$(SIM) $@ --corner $(TYP)

# the detector's mismatch sets with slow transistors and the passives at their best case
ped-passives:
	signoff sim signoff/ped_passives.toml ped

# drawn core: the GDS, its DRC and LVS through signoff, and the extracted netlist
PDK_ROOT ?= /opt/pdk
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
.PHONY: core-gds core-pex lvs pex layout-png

core-gds:
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/tm_ped.py

lvs: core-gds
	signoff run signoff/tm_ped.toml --only drc,lvs

pex: core-gds
	signoff extract signoff/tm_ped.toml tm_ped -D netlist=

# the netlist that the benches simulate: Magic's, with couplings under 1 fF lumped to ground and
# series resistor legs merged
core-pex: pex
	python3 tools/reduce_extracted.py build/extracted/tm_ped.spice build/extracted/tm_ped_reduced.spice --schematic cells/tm_ped.spice

# doc/tm_ped_layout.png is written by this target and committed with its generator
layout-png: core-gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r layout/tm_ped_png.py

pytest:
	python3 -m pytest -q tests

test: pytest signoff

# the models configuration, the drawn core and the passives case side by side; their logs follow the
# main one
signoff: core-pex
	@mkdir -p build; status=0; \
	signoff run signoff/tm_ped.toml > build/tm_ped_signoff.log 2>&1 & core=$$!; \
	signoff run signoff/ped_passives.toml > build/ped_passives_signoff.log 2>&1 & passives=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$core || status=$$?; \
	wait $$passives || status=$$?; \
	echo "== signoff run signoff/tm_ped.toml"; cat build/tm_ped_signoff.log; \
	echo "== signoff run signoff/ped_passives.toml"; cat build/ped_passives_signoff.log; \
	$(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
