# ============================================================================
# Makefile  build, test and demonstration targets of ntcsar
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/ntcsar.toml

CELLS   := bias vcm bootstrap cdac_drivers cdac_array topsw preamp latch ctrl_buf
NETLIST := $(foreach cell,$(CELLS),spice/$(cell).spice)

.PHONY: all build stress test unit signoff pending demo tables clean offset300

all: build

include rtl/rtl.mk

# ---------------------------------------------------------------- build
build: rtl stress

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

# ---------------------------------------------------------------- offset at 300 samples
# A missed row is recorded too, so the exit status of the run is not used.
# values.csv then holds the mean minus and the mean plus three sigma; the
# where column is quoted and holds a comma, so the value is counted from the
# end. A crashed run leaves no values of 300 samples, which fails the target.
OFFSET300_CMD := $(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 300 -j 2
OFFSET300_CSV := build/signoff/ntcsar.sim.offset/spec/values.csv

offset300: build
	-$(OFFSET300_CMD) > build/offset300.log 2>&1
	@cat build/offset300.log
	@awk -F, -v cmd='$(OFFSET300_CMD)' -v commit="$$(git describe --always --dirty)" ' \
	    NR > 1 && /of 300 samples/ { n++; v[n] = $$(NF - 2) + 0 } \
	    END { \
	        if (n != 2) { print "offset300: expected 2 values of 300 samples, found " n + 0 > "/dev/stderr"; exit 1 } \
	        low = v[1] < v[2] ? v[1] : v[2]; high = v[1] < v[2] ? v[2] : v[1]; \
	        printf "# Comparator offset from 300 samples\n\n"; \
	        printf "The following table gives the comparator offset at tt over 300 mismatch samples of the offset bench, "; \
	        printf "on the schematic. It was made by `%s` on commit %s.\n\n", cmd, commit; \
	        printf "| Quantity | Value |\n|---|---|\n"; \
	        printf "| Mean | %.3f mV |\n", (low + high) / 2; \
	        printf "| Sigma | %.3f mV |\n", (high - low) / 6; \
	        printf "| Mean - 3 sigma | %.3f mV |\n", low; \
	        printf "| Mean + 3 sigma | %.3f mV |\n", high; \
	    }' $(OFFSET300_CSV) > build/offset300.md
	@mv build/offset300.md doc/offset300.md
	@cat doc/offset300.md

clean:
	rm -rf build
