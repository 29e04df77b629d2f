# aleff: logical-effort characterisation of ASAP7 sequential cells
#
#   make           characterise, fit and write Liberty at every corner
#   make constraints  setup and hold of every constrained pin at every corner, after make
#   make path      the timed path of designs/shift_register, OpenSTA against ngspice
#   make mismatch  the mismatch Monte Carlo of DFFHQNx1 and ICGx2 at tt, 200 samples a cell
#   make report    reports/summary.md and its plots from the last run of make check
#   make samples   samples/ from the last run of make check, for signoff's rebuilt check
#   make bench     worker memory, then our fit set against the full 7x7 grid in CPU time and error
#   make check     the tests, the own checks (mismatch at 50 samples a cell) and signoff, as CI runs them

ALEFF := target/release/aleff
JOBS ?= $(shell nproc)
CHARACTERISE_FLAGS ?=
CPU := scripts/cpu
MISMATCH_FLAGS := --cell DFFHQNx1_ASAP7_75t_R --cell ICGx2_ASAP7_75t_R --corner tt --seed 1
CONSTRAINT_SAMPLE := --only DFFHQNx1_ASAP7_75t_R/D/tt --only DFFHQNx1_ASAP7_75t_R/D/ss --only ICGx2_ASAP7_75t_R/ENA/tt
CONSTRAINT_BATCH := bisections_match_the_parameter_file clock_gate_setup_matches_the_parameter_file latch_setup_matches_the_committed_parameter_file held_pin_setups_match_the_liberty toggled_pin_holds_match_the_liberty changed_pin_holds_match_the_liberty

.PHONY: all build characterise fit liberty playback constraints path mismatch report samples check test signoff pending bench clean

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

# make must have run first; its fit writes the parameter files afresh
constraints: build
	$(ALEFF) constraints --jobs $(JOBS)

path: build
	$(ALEFF) path --jobs $(JOBS)

mismatch: build
	$(ALEFF) mismatch $(MISMATCH_FLAGS) --samples 200 --jobs $(JOBS)

report: build
	$(ALEFF) report

# the tt parameter file is taken after playback and constraints, which write into it
samples:
	@test -f build/lib/tt/aleff_tt.lib -a -f build/params/tt.toml -a -f build/checks/playback.json \
		|| { echo "samples: run make check first" >&2; exit 1; }
	mkdir -p samples
	cp build/lib/tt/aleff_tt.lib samples/aleff_tt.lib
	cp build/params/tt.toml samples/params_tt.toml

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
	$(CPU) "aleff constraints" $(ALEFF) constraints $(CONSTRAINT_SAMPLE) --jobs $(JOBS)
	$(CPU) "constraint batch" cargo test --release --locked --test constraint_batch -- --ignored --exact $(CONSTRAINT_BATCH)
	$(CPU) "aleff path" $(ALEFF) path --jobs $(JOBS)
	$(CPU) "aleff mismatch" $(ALEFF) mismatch $(MISMATCH_FLAGS) --samples 50 --jobs $(JOBS)
	$(CPU) "signoff run" signoff run signoff/aleff.toml
	$(CPU) "aleff report" $(ALEFF) report
	$(ALEFF) pending

# make must have run first; depending on it here would fit again and drop playback's figures
bench: build
	$(ALEFF) bench

clean:
	rm -rf build
