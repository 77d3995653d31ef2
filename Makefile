# ---------------------------------------------------------------------------
# Makefile   sunode build, characterisation and tests
# ---------------------------------------------------------------------------

SPEC    ?= specs/hd_sample.toml
SUNODE  := target/release/sunode
CARGO   ?= cargo
JOBS    ?=
JOBFLAG := $(if $(JOBS),--jobs $(JOBS))

.PHONY: build characterise sample test unit pending release-plain-tt clean

build:
	$(CARGO) build --release --locked

# Main job: characterise the sample library into build/
characterise: build
	$(SUNODE) characterise --spec $(SPEC) $(JOBFLAG)

# Refresh the committed Liberty sample and run report from the last run
sample: characterise
	cp build/hd_sample/lib/sunode_hd_sample__tt_025C_1v80.lib lib/
	cp build/hd_sample/report.md reports/hd_sample_tt_025C_1v80.md

unit:
	$(CARGO) test --release --locked

# Release library at tt, six cells, outside CI; its sign-off summary is committed
release-plain-tt: build
	$(SUNODE) characterise --spec specs/hd_seq.toml $(JOBFLAG) --report reports/hd_seq_tt_025C_1v80.md
	@status=0; signoff run signoff/hd_seq_plain.toml || status=$$?; \
	python3 scripts/signoff_summary.py build/signoff/hd_seq_plain/report.json "signoff run signoff/hd_seq_plain.toml" \
	    > reports/hd_seq_plain_signoff.md; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Test command: unit tests, the sample and its sign-off; the open rows are
# printed whatever the verdict
test: unit characterise
	@status=0; signoff run signoff/hd_sample_plain.toml || status=$$?; \
	$(MAKE) -s pending; exit $$status

clean:
	rm -rf build
