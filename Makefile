# ============================================================================
# Makefile  build, test and demonstration targets of ntcsar
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ntcsar.toml

CELLS   := bias vcm bootstrap cdac_drivers cdac_array topsw preamp latch ctrl_buf
NETLIST := $(foreach cell,$(CELLS),spice/$(cell).spice)

.PHONY: all build stress test unit signoff pending demo tables datasheet-plots flow alpha-known offset300 crossings bootstrap-temp clean

all: build

include rtl/rtl.mk
include layout/layout.mk
include model/model.mk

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

# Every configuration in signoff/ is run whole; each must end PASS or OPEN.
signoff: build
	$(SIGNOFF) run signoff/cdac.toml | tee build/signoff-cdac.log
	$(SIGNOFF) run signoff/comparator.toml | tee build/signoff-comparator.log
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log
	@tail -n 1 build/signoff-cdac.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 build/signoff-comparator.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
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

# datasheet curves from a whole signoff run (needs matplotlib)
RUN ?= build/signoff/ntcsar
datasheet-plots:
	$(PYTHON) doc/plots.py $(RUN)

# stock OpenROAD flow on the logic, as the flow bench runs it
flow:
	$(PYTHON) flow/flow.py build/flow

# ---------------------------------------------------------------- recorded runs
# Known answers of the shift bench on the schematic array: 61 and 62 shift
# units at three corners, and a reltol of 1e-6 against the default 1e-5.
# signoff sim exits non-zero while the model's rows print nothing, so the
# runs are judged by alpha_record.py, which fails on any missing figure.
KNOWN   := build/alpha-known
CORNERS := tt ss_cold ff_hot

alpha-known: build
	@mkdir -p $(KNOWN)/array62
	$(PYTHON) spice/cdac_array.py --shift 62 $(KNOWN)/array62/cdac_array.spice
	for corner in $(CORNERS); do \
	    { $(SIGNOFF) sim $(CONFIG) shift --schematic --corner $$corner -j 1 --out $(KNOWN)/units61_$$corner; \
	      $(SIGNOFF) sim $(CONFIG) shift --schematic --corner $$corner -j 1 -D array=$(KNOWN)/array62 \
	          --out $(KNOWN)/units62_$$corner; } > $(KNOWN)/$$corner.log 2>&1 & \
	done; \
	$(SIGNOFF) sim $(CONFIG) shift --schematic --corner tt -j 1 -D shift_reltol=1e-6 \
	    --out $(KNOWN)/reltol > $(KNOWN)/reltol.log 2>&1; wait
	$(PYTHON) benches/alpha_record.py doc/alpha-known-answer.md $$(git rev-parse --short HEAD) \
	    $(foreach corner,$(CORNERS),"61 units=$(KNOWN)/units61_$(corner)") \
	    $(foreach corner,$(CORNERS),"62 units=$(KNOWN)/units62_$(corner)") \
	    "61 units, reltol 1e-6=$(KNOWN)/reltol"

# Comparator offset at 300 mismatch samples. A missed row is recorded too, so
# the run's exit status is not used; offset_record.py fails on a missing sample.
offset300: build
	-$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 300 -j 2 --out build/offset300 > build/offset300.log 2>&1
	$(PYTHON) benches/offset_record.py doc/offset300.md $$(git rev-parse --short HEAD) 300 build/offset300

# Each block's shortest bench, once, at the crossings of benches/crossings.toml.
# A missed row or a failed run is recorded, not stopped at.
CROSS         := build/crossings
CROSS_CORNERS := ss_cold_high_supply ff_hot_low_supply ss_passives_low ff_passives_high
CROSS_BENCHES := bias bias_loop comparator topsw_leak logic_smoke channel

crossings: build
	@mkdir -p $(CROSS)
	@touch doc/crossings.md
	awk '/^## Bootstrap resistor at temperature/ { keep = 1 } keep' doc/crossings.md > $(CROSS)/kept.md
	for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do \
	    at=""; [ $$bench = channel ] && at="--at rntc=526.3,80910"; \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner $$at -j 2 \
	        --out $(CROSS)/$${bench}_$$corner > $(CROSS)/$${bench}_$$corner.log 2>&1; \
	done & done; wait
	{ echo "# Crossing runs"; echo; \
	  echo "Generated by \`make crossings\` on commit $$(git rev-parse --short HEAD); do not edit by hand."; echo; \
	  echo "Each block's shortest bench was run once at each crossing of benches/crossings.toml, on the"; \
	  echo "schematic with the extracted DAC array. The following table gives every row that the runs printed."; echo; \
	  echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"; \
	  echo "|---|---|---|---|---|---|---|---|"; \
	  for corner in $(CROSS_CORNERS); do for bench in $(CROSS_BENCHES); do \
	      table=$(CROSS)/$${bench}_$$corner/spec/table.md; \
	      if [ -f $$table ]; then tail -n +3 $$table; \
	      else echo "| $$bench | | | | $$corner | | | no result, the run failed |"; fi; \
	  done; done; \
	  if [ -s $(CROSS)/kept.md ]; then echo; cat $(CROSS)/kept.md; fi; } > doc/crossings.md

# gboost's ramp, the first tracking after wake-up and the stress at ss_cold
# and ff_hot, with the bootstrap's res_xhigh_po sections at the kit's
# temperature coefficient and as ngspice runs them. Its section follows the
# table of doc/crossings.md. A missed row is recorded too, so the runs' exit
# status is not used; the record fails on any missing figure.
TEMP          := build/bootstrap-temp
TEMP_CORNERS  := ss_cold ff_hot

bootstrap-temp: build
	@mkdir -p $(TEMP)
	for corner in $(TEMP_CORNERS); do \
	    $(PYTHON) benches/bootstrap_temp.py $$corner $(TEMP)/netlist_$$corner > $(TEMP)/$$corner.factor || exit 1; \
	    for netlist in kit scaled; do \
	        folder=spice; [ $$netlist = scaled ] && folder=$(TEMP)/netlist_$$corner; \
	        for bench in poweron channel wake_far powerdown; do \
	            at=""; [ $$bench = channel ] && at="--at rntc=526.3,10000,80910"; \
	            [ $$bench = wake_far ] && at="--at far=5,89"; \
	            [ $$bench = powerdown ] && at="--at rntc=80910,10000000 --at entry=0"; \
	            $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner $$at -j 2 -D bootstrap=$$folder \
	                --out $(TEMP)/$${bench}_$${corner}_$$netlist > $(TEMP)/$${bench}_$${corner}_$$netlist.log 2>&1 || true; \
	        done; \
	    done; \
	done
	$(PYTHON) benches/bootstrap_temp_record.py doc/crossings.md $$(git rev-parse --short HEAD) $(TEMP)

clean:
	rm -rf build
