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

# Full-Q restart from 100 mV at tt alone, about 13 minutes; signoff run holds it in CI too.
restart: build
	signoff sim $(CONFIG) restart --corner tt --samples 0

clean:
	rm -rf build
