# aleff: logical-effort characterisation of ASAP7 sequential cells
#
#   make          characterise, fit and write Liberty at every corner
#   make check    the tests, the own checks and signoff, as CI runs them

ALEFF := target/release/aleff
JOBS ?= $(shell nproc)
CHARACTERISE_FLAGS ?=
CPU := scripts/cpu

.PHONY: all build characterise fit liberty playback check test signoff pending bench clean

all: liberty

build:
	cargo build --release --locked

characterise: build
	$(ALEFF) characterise --jobs $(JOBS) $(CHARACTERISE_FLAGS)

fit: characterise
	$(ALEFF) fit

liberty: fit
	$(ALEFF) liberty

playback: build
	$(ALEFF) playback --jobs $(JOBS)

signoff:
	signoff run signoff/aleff.toml

pending:
	$(ALEFF) pending

check:
	mkdir -p build
	$(CPU) "cargo test" cargo test --release --locked
	$(CPU) "make" $(MAKE) --no-print-directory all
	$(CPU) "make again" $(MAKE) --no-print-directory all CHARACTERISE_FLAGS=--cached-only
	$(CPU) "aleff playback" $(ALEFF) playback --jobs $(JOBS)
	$(CPU) "signoff run" signoff run signoff/aleff.toml
	$(ALEFF) pending

bench: build
	$(ALEFF) bench

clean:
	rm -rf build
