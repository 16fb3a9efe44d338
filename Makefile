# lemxtalclock
CONFIG := signoff/lemxtalclock.toml
COSIM := build/clock_qualifier_cosim.vvp
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all build test pytest signoff pending restart clean

# main job: the whole core at typical
all: build
	signoff sim $(CONFIG) top --corner tt

build: $(COSIM)

$(COSIM): rtl/clock_qualifier.sv benches/clock_qualifier_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

# what CI runs
test: build pytest signoff pending

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: build
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Full-Q restart from 100 mV, outside CI because it runs for about 25 minutes.
# The deck is wrapped with the kit's typical models, as signoff would do at tt. It runs
# trapezoidal: gear damps a full-Q crystal to about half its Q at a 0.5 ns step.
RESTART := build/restart
restart: build
	mkdir -p $(RESTART)
	{ echo "* lemxtalclock restart run at tt"; \
	  echo ".lib $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt"; \
	  echo ".temp 27"; echo ".param vdd=1.8"; echo ".option method=trap"; \
	  for cell in amplifier regulator squarer ready_comparator powerdown; do echo ".include $(CURDIR)/cells/$$cell.spice"; done; \
	  sed -e '1d' -e 's|\$$ROOT|$(CURDIR)|g' benches/restart.sp; } > $(RESTART)/run.sp
	sed -e 's|\$$ROOT|$(CURDIR)|g' benches/top_harness.spice > $(RESTART)/top_harness.spice
	sed -i 's|^.include $(CURDIR)/benches/top_harness.spice|.include top_harness.spice|' $(RESTART)/run.sp
	cd $(RESTART) && ngspice -b run.sp > run.log 2>&1
	SIGNOFF_VDD=1.8 python3 benches/measure_top.py $(RESTART)/top_waves.txt | tee $(RESTART)/figures.txt

clean:
	rm -rf build
