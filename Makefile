# ============================================================================
# Makefile  build, test and demonstration targets of ntcsar
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ntcsar.toml

CELLS   := bias vcm bootstrap cdac_drivers cdac_array topsw preamp latch ctrl_buf
NETLIST := $(foreach cell,$(CELLS),spice/$(cell).spice)

.PHONY: all build stress test unit signoff pending demo tables alpha-known clean

all: build

include rtl/rtl.mk
include layout/layout.mk

# ---------------------------------------------------------------- build
build: rtl stress layout

spice/cdac_array.spice: spice/cdac_array.py
	$(PYTHON) spice/cdac_array.py $@

# device-stress measurement of the whole channel, included by the channel
# and power-down benches
stress: build/stress/channel.ctl

build/stress/channel.ctl: benches/stress.py spice/channel.spice $(NETLIST)
	$(PYTHON) benches/stress.py channel xch build/stress/channel spice/channel.spice $(NETLIST) \
	    --connect VSS=0 --connect VDDA=vdda --connect VDDD=vddd --connect VREF=vref_pin \
	    --connect VIN=vin --connect CLK=clk --connect RST_N=rst --connect PD=pd \
	    --connect SHIFT_EN=shift

# ---------------------------------------------------------------- tests
test: unit rtl-test signoff pending

unit: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "---- signoff/pending: open items"
	@cat signoff/pending

# ---------------------------------------------------------------- demonstration
demo: build
	$(SIGNOFF) sim $(CONFIG) channel --corner tt | tee build/demo.log
	@for run in build/signoff/ntcsar.sim.channel/spec/channel/tt_*; do \
	    echo "$$run"; grep -h '^\* code' "$$run/post.log"; done

tables:
	$(PYTHON) tables/make_tables.py

# ---------------------------------------------------------------- recorded runs
# Known answers of the shift bench on the schematic array: 61 and 62 shift
# units at three corners, and a reltol of 1e-5 against the default 1e-4.
KNOWN   := build/alpha-known
CORNERS := tt ss_cold ff_hot

alpha-known: build
	@mkdir -p $(KNOWN)/array62
	$(PYTHON) spice/cdac_array.py --shift 62 $(KNOWN)/array62/cdac_array.spice
	for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) shift --schematic --corner $$corner --out $(KNOWN)/units61_$$corner || exit 1; \
	    $(SIGNOFF) sim $(CONFIG) shift --schematic --corner $$corner -D array=$(KNOWN)/array62 \
	        --out $(KNOWN)/units62_$$corner || exit 1; \
	done
	$(SIGNOFF) sim $(CONFIG) shift --schematic --corner tt -D shift_reltol=1e-5 --out $(KNOWN)/reltol
	$(PYTHON) benches/alpha_record.py doc/alpha-known-answer.md $$(git rev-parse --short HEAD) \
	    $(foreach corner,$(CORNERS),"61 units=$(KNOWN)/units61_$(corner)") \
	    $(foreach corner,$(CORNERS),"62 units=$(KNOWN)/units62_$(corner)") \
	    "61 units, reltol 1e-5=$(KNOWN)/reltol"

clean:
	rm -rf build
