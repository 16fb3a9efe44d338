# lemxtalclock
CONFIG := signoff/lemxtalclock.toml
COSIM := build/clock_qualifier_cosim.vvp
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all build test pytest signoff pending restart layout extracted crossings vref-window low-times clean

# main job: the whole core at typical
all: build extracted
	signoff sim $(CONFIG) top --corner tt

build: $(COSIM)

$(COSIM): rtl/clock_qualifier.sv $(wildcard rtl/sim/*.v) benches/clock_qualifier_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

# What CI runs: pytest beside signoff, whose logs are printed when it ends, then the pending
# list. pytest goes to the background rather than through make -j, which would hand its job
# server to every make below signoff.
test: build
	@status=0; \
	$(MAKE) --no-print-directory pytest & tests=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$tests || status=1; \
	[ $$status -eq 0 ] && $(MAKE) --no-print-directory pending

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

# Every configuration runs at once, each with its own log, printed when all are done. The full-Q
# restart is the longest single ngspice run, so the others yield it a core at a lower priority.
signoff: build extracted
	mkdir -p build/logs
	status=0; pids=""; \
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    case $$name in restart) priority=0 ;; *) priority=10 ;; esac; \
	    nice -n $$priority signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for log in build/logs/*.log; do echo "== $$log"; cat $$log; done; \
	exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# GDS of every drawn block in build/gds
layout:
	$(PYTHON_EXE) layout/draw.py build/gds

# The crossings outside the signed-off corners, three benches at a time; figures in build/crossings.
crossings: build extracted
	mkdir -p build/crossings
	printf '%s\n' top negres startup squarer powerdown ready_trip servo regulator_law | \
	    xargs -P 3 -I BENCH sh -c 'signoff sim sweeps/crossings.toml BENCH --samples 0 \
	        > build/crossings/BENCH.log 2>&1 || echo "BENCH failed, see build/crossings/BENCH.log"'

# The datasheet's curves, about 25 minutes. Every run gets its own --out folder, because a
# signoff sim empties its default one, other corners included. Two runs at a time, longest first.
.PHONY: datasheet
datasheet: build extracted
	mkdir -p build/datasheet/logs
	printf '%s\n' \
	    "sweeps/datasheet.toml top tt_m40" "sweeps/datasheet.toml top tt_0" \
	    "sweeps/datasheet.toml top tt_27" "sweeps/datasheet.toml top tt_55" \
	    "sweeps/datasheet.toml top tt_85" "$(CONFIG) model tt" \
	    "sweeps/datasheet.toml squarer_sweep tt_27" "sweeps/datasheet.toml negres_current tt_27" \
	    "sweeps/datasheet.toml negres tt_27" "sweeps/datasheet.toml phase_noise tt_27" | \
	    xargs -P 2 -L 1 sh -c 'signoff sim $$0 $$1 --corner $$2 --samples 0 -j 1 \
	        --out build/datasheet/$$1_$$2 > build/datasheet/logs/$$1_$$2.log 2>&1 || \
	        { echo "$$1 $$2 failed, see build/datasheet/logs/$$1_$$2.log"; exit 1; }'
	python3 doc/plots/datasheet.py

# Magic's amplifier and regulator with their fingers merged, which the core's benches simulate:
# the flat netlists made the top bench twice as slow.
extracted: layout
	for block in amplifier regulator; do \
	    signoff extract signoff/$$block.toml $$block || exit 1; \
	    python3 layout/merge_fingers.py build/extracted/$$block.spice \
	        build/extracted/$${block}_merged.spice || exit 1; \
	done

# The ready trip at every corner and the top bench at tt with vref at both ends of its window, 190
# and 210 mV, about 20 minutes; figures in build/vref_window. Each deck is its bench with only
# the vref source changed.
vref-window: build extracted
	mkdir -p build/vref_window/logs
	for end in low:0.19 high:0.21; do \
	    name=$${end%%:*}; level=$${end#*:}; \
	    sed 's/^vreference reference 0 0\.2$$/vreference reference 0 '$$level'/' benches/ready_trip.sp \
	        > build/vref_window/ready_trip_$$name.sp; \
	    sed 's/^vref_source vref_source 0 0\.2$$/vref_source vref_source 0 '$$level'/' benches/top.sp \
	        > build/vref_window/top_$$name.sp; \
	    grep -q "^vreference reference 0 $$level$$" build/vref_window/ready_trip_$$name.sp || exit 1; \
	    grep -q "^vref_source vref_source 0 $$level$$" build/vref_window/top_$$name.sp || exit 1; \
	done
	printf '%s\n' "top_low tt" "top_high tt" "ready_trip_low tt" "ready_trip_high tt" \
	    "ready_trip_low ss_cold" "ready_trip_high ss_cold" "ready_trip_low ff_hot" "ready_trip_high ff_hot" | \
	    xargs -P 3 -L 1 sh -c 'signoff sim sweeps/vref_window.toml $$0 --corner $$1 --samples 0 -j 1 \
	        --out build/vref_window/$$0_$$1 > build/vref_window/logs/$$0_$$1.log 2>&1 || \
	        echo "$$0 $$1 failed, see build/vref_window/logs/$$0_$$1.log"'

# The start-up bias after a short power-down, for lows on en from 0.1 to 10 us at every corner, about
# 6 minutes; figures in build/low_times. The deck is the startup_again bench with only its list
# of lows and its length changed.
low-times: build extracted
	mkdir -p build/low_times/logs
	sed -e 's/^foreach low 3 10 11 12$$/foreach low 1 3 5 7 10 11 12 15 20 30 100/' \
	    -e 's/^  tran 2n 42u$$/  tran 2n 50u/' benches/startup_again.sp > build/low_times/startup_again_sweep.sp
	grep -q '^foreach low 1 3 5 7 10 11 12 15 20 30 100$$' build/low_times/startup_again_sweep.sp || exit 1
	grep -q '^  tran 2n 50u$$' build/low_times/startup_again_sweep.sp || exit 1
	printf '%s\n' tt ss_cold ff_hot | \
	    xargs -P 3 -I CORNER sh -c 'signoff sim sweeps/low_times.toml startup_again_sweep --corner CORNER \
	        --samples 0 -j 1 --out build/low_times/CORNER > build/low_times/logs/CORNER.log 2>&1 || \
	        echo "CORNER failed, see build/low_times/logs/CORNER.log"'
	grep -h '^settle_us_low' build/low_times/*/spec/startup_again_sweep/*/run.log

# Full-Q restart from 100 mV at tt alone, about 20 minutes; signoff run holds it in CI too.
restart: build
	signoff sim signoff/restart.toml restart --corner tt --samples 0

clean:
	rm -rf build

.PHONY: logic flow

# the qualifier's logic bench in Icarus and Verilator, about 20 seconds
logic:
	signoff sim $(CONFIG) logic --corner tt

# the stock ORFS flow on the qualifier, about 2 minutes
flow:
	signoff sim $(CONFIG) flow --corner tt
