# ---------------------------------------------------------------------------
# Makefile   sunode build, characterisation and tests
# ---------------------------------------------------------------------------

SPEC    ?= specs/hd_sample.toml
SUNODE  := target/release/sunode
CARGO   ?= cargo
JOBS    ?=
JOBFLAG := $(if $(JOBS),--jobs $(JOBS))

# ---------------------------------------------------------------------------
# Toolchain and kit
# ---------------------------------------------------------------------------

# A login with no Rust set-up of its own uses the machine's under /root
ifeq ($(origin RUSTUP_HOME)$(wildcard $(HOME)/.rustup),undefined)
export RUSTUP_HOME := /root/.rustup
endif
ifeq ($(origin CARGO_HOME)$(wildcard $(HOME)/.cargo),undefined)
export CARGO_HOME  := $(CURDIR)/.cargo-home
endif
ifeq ($(shell command -v $(CARGO)),)
export PATH        := /root/.cargo/bin:$(PATH)
endif
export PDK_ROOT    ?= /opt/pdk

.PHONY: setup build characterise sample test unit pending release-plain-tt release-extracted-tt release-qcrit reduction-study constraint-grid-study clean

# Missing Debian packages are installed; missing tools or kit stop the run
setup:
	@scripts/setup

build: setup
	$(CARGO) build --release --locked

# Main job: characterise the sample library, plain and extracted, into build/.
# The two run side by side, so that each fills the cores that the other
# leaves idle while its last decks of a stage finish.
characterise: build
	$(SUNODE) extract --spec specs/hd_sample_extracted.toml
	@status=0; \
	$(SUNODE) characterise --spec $(SPEC) $(JOBFLAG) & plain=$$!; \
	$(SUNODE) characterise --spec specs/hd_sample_extracted.toml $(JOBFLAG) || status=1; \
	wait $$plain || status=1; \
	exit $$status

# Refresh the committed Liberty samples, run reports and off-grid reports
sample: characterise
	cp build/hd_sample/lib/sunode_hd_sample__tt_025C_1v80.lib lib/
	cp build/hd_sample/report.md reports/hd_sample_tt_025C_1v80.md
	cp build/hd_sample_extracted/lib/sunode_hd_sample_extracted__tt_025C_1v80.lib lib/
	cp build/hd_sample_extracted/report.md reports/hd_sample_extracted_tt_025C_1v80.md
	$(SUNODE) offgrid --spec $(SPEC) $(JOBFLAG)
	$(SUNODE) offgrid --spec specs/hd_sample_extracted.toml $(JOBFLAG)
	cp build/hd_sample/offgrid.md reports/hd_sample_offgrid.md
	cp build/hd_sample_extracted/offgrid.md reports/hd_sample_extracted_offgrid.md

unit: setup
	$(CARGO) fmt --check
	$(CARGO) test --release --locked

# Release library at tt, six cells, outside CI; its off-grid report and
# sign-off summary are committed, and a miss of either fails the target
release-plain-tt: build
	$(SUNODE) characterise --spec specs/hd_seq.toml $(JOBFLAG) --every-twin --report reports/hd_seq_tt_025C_1v80.md
	@status=0; \
	$(SUNODE) offgrid --spec specs/hd_seq.toml $(JOBFLAG) --report reports/hd_seq_offgrid.md || status=1; \
	signoff run signoff/hd_seq_plain.toml || status=1; \
	python3 scripts/signoff_summary.py build/signoff/hd_seq_plain/report.json "signoff run signoff/hd_seq_plain.toml" \
	    > reports/hd_seq_plain_signoff.md; exit $$status

# The same six cells on sunode's own extraction
release-extracted-tt: build
	$(SUNODE) extract --spec specs/hd_seq_extracted.toml
	$(SUNODE) characterise --spec specs/hd_seq_extracted.toml $(JOBFLAG) --every-twin --report reports/hd_seq_extracted_tt_025C_1v80.md
	@status=0; \
	$(SUNODE) offgrid --spec specs/hd_seq_extracted.toml $(JOBFLAG) --report reports/hd_seq_extracted_offgrid.md || status=1; \
	signoff run signoff/hd_seq_extracted.toml || status=1; \
	python3 scripts/signoff_summary.py build/signoff/hd_seq_extracted/report.json "signoff run signoff/hd_seq_extracted.toml" \
	    > reports/hd_seq_extracted_signoff.md; exit $$status

# Critical charge of the six cells, plain and extracted, on reduced decks
# with every full-deck twin, outside CI
release-qcrit: build
	$(SUNODE) extract --spec specs/hd_seq_extracted.toml
	@status=0; \
	$(SUNODE) qcrit --spec specs/hd_seq.toml $(JOBFLAG) --write reports/qcrit || status=1; \
	$(SUNODE) qcrit --spec specs/hd_seq_extracted.toml $(JOBFLAG) --write reports/qcrit/extracted || status=1; \
	exit $$status

# Reduction depth study of the six release cells, dfrbp_1 and dfxbp_1 at tt,
# outside CI
reduction-study: build
	$(SUNODE) study --spec specs/hd_study.toml --depths 0,1,2 $(JOBFLAG) --write reports/reduction.md

# Constraint grid study of the sample at tt, outside CI: the 3-point axis
# against the specification's, every gate point searched in full
constraint-grid-study: build
	$(SUNODE) grid-study --spec specs/hd_sample.toml $(JOBFLAG) --write reports/constraint_grid.md

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Test command: unit tests, the sample, the main job again in a moved copy
# from the cache alone, the off-grid gate, the critical charges of dfrtp_4
# and dlxtp_1 against the committed reports with one full-deck twin of each
# storage net that the reduction cuts, and both sign-offs; the open rows are
# printed whatever the verdicts
test: unit characterise
	@status=0; \
	scripts/cache_copy || status=1; \
	$(SUNODE) offgrid --spec $(SPEC) $(JOBFLAG) || status=1; \
	$(SUNODE) offgrid --spec specs/hd_sample_extracted.toml $(JOBFLAG) || status=1; \
	$(SUNODE) qcrit --spec $(SPEC) sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__dlxtp_1 $(JOBFLAG) --check reports/qcrit || status=1; \
	signoff run signoff/hd_sample_plain.toml || status=1; \
	signoff run signoff/hd_sample_extracted.toml || status=1; \
	$(MAKE) -s pending; exit $$status

clean:
	rm -rf build
