# ============================================================================
# Makefile  build, test and demonstration targets of ntcsar
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ntcsar.toml

CELLS   := bias vcm bootstrap cdac_drivers cdac_array topsw preamp latch ctrl_buf
NETLIST := $(foreach cell,$(CELLS),spice/$(cell).spice)

.PHONY: all build stress test unit signoff pending demo tables clean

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

clean:
	rm -rf build
